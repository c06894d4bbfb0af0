"""ngspice runner"""

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import raw

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"unable to open|undefined parameter|unrecognized parameter|could not find|not found", re.I | re.M)


# a transient that ngspice gives up within one maximum step of its stop time has run in full, and batch mode then
# reports the abort and an empty netlist
STOPPED = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)(?:\s+\S+\s+(\S+))?", re.I | re.M)
ABORT_LINES = re.compile(r"^.*(timestep too small|simulation\(s\) aborted|incomplete or empty netlist|"
                         r"no simulations run).*$", re.I | re.M)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class RunError(RuntimeError):
    pass


def spice_number(word):
    """A SPICE number with an optional scale suffix, or None where the word is none."""
    found = SPICE_NUMBER.match(word)
    if not found:
        return None
    return float(found[1]) * (SCALE[found[2].lower()] if found[2] else 1.0)


def tran_stop(deck):
    """(stop time, maximum step) of the deck's tran line, or None where it has none."""
    tran = TRAN.search(deck)
    if not tran:
        return None
    stop, step = spice_number(tran[2]), spice_number(tran[3] or tran[1])
    if stop is None or step is None:
        raise RunError(f"tran line {tran[0].strip()!r} has an unreadable stop time or step")
    return stop, step


def stopped_at_end(deck, log):
    """True where the log's time step too small falls within one maximum step of the deck's tran stop time."""
    found, stop = STOPPED.search(log), tran_stop(deck)
    moment = spice_number(found[1]) if found else None
    if moment is None or stop is None:
        return False
    return moment >= stop[0] - stop[1]


def run(kit, folder, deck, raws):
    """Run one deck in its own folder and read the raw files that it must write."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")

    # one thread per run, so that workers share the cores
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=kit.environment(),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "ngspice.log").write_text(done.stdout)
    complete = stopped_at_end(deck, done.stdout)
    if done.returncode != 0 and not complete:
        raise RunError(f"ngspice exited with {done.returncode} in {folder}; see {folder / 'ngspice.log'}")
    log = ABORT_LINES.sub("", done.stdout) if complete else done.stdout
    if found := ERROR_LINE.search(log):
        line = done.stdout[found.start():].split("\n", 1)[0].strip()
        raise RunError(f"ngspice reported '{line}' in {folder}")

    plots = {}
    for name in raws:
        path = folder / name
        if not path.is_file():
            raise RunError(f"ngspice left no {name} in {folder}")
        try:
            plots[name] = raw.read(path)
        except raw.RawError as error:
            raise RunError(f"{error} (run folder {folder})") from None
    check_stop(deck, plots, folder)
    return plots


def check_stop(deck, plots, folder):
    """Fail a transient whose written time ends more than one maximum step before the tran stop time."""
    if tran_stop(deck) is None:
        return
    stop, step = tran_stop(deck)
    for name, found in plots.items():
        for plot in found:
            if "time" in plot.vectors and float(plot.vectors["time"][-1]) < stop - step:
                raise RunError(f"{folder}: {name} ends at {float(plot.vectors['time'][-1]):.6g} s, before the stop "
                               f"time {stop:.6g} s")


def run_all(kit, jobs, workers, label=None):
    """Run (folder, deck, raws) jobs on a fixed number of workers, in order of the list; with a label, print the runs
    done out of those planned as they finish."""
    workers = max(1, int(workers))
    counter = Progress(label, len(jobs)) if label else None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, kit, *job) for job in jobs]
        for future in futures if counter else ():
            future.add_done_callback(counter.done)
        return [future.result() for future in futures]


# finished runs between two progress lines, so that a log on two workers speaks about twice a minute
PROGRESS_RUNS = 20


class Progress:
    """Counts the finished items of a group and prints a line every so many and at the last."""

    def __init__(self, label, planned, every=PROGRESS_RUNS, unit="runs"):
        self.label, self.planned, self.every, self.unit = label, int(planned), max(1, int(every)), unit
        self.count = 0
        self.lock = threading.Lock()

    def done(self, _=None):
        with self.lock:
            self.count += 1
            if self.count % self.every == 0 or self.count == self.planned:
                progress(f"{self.label}: {self.count} of {self.planned} {self.unit} done")


def default_workers():
    return len(os.sched_getaffinity(0))


def timed(kit, job):
    """(wall time, processor time of ngspice, plots) of one run; the processor time is right only when no other run
    of this process goes on at the same time."""
    start, used = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)
    plots = run(kit, *job)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = finished.ru_utime + finished.ru_stime - used.ru_utime - used.ru_stime
    return time.perf_counter() - start, processor, plots


def progress(message):
    print(message, file=sys.stderr, flush=True)

    # copy the line to a file that the CI log follows, because signoff keeps a bench's output until the bench ends
    if os.environ.get("AFRING_PROGRESS"):
        with open(os.environ["AFRING_PROGRESS"], "a") as log:
            log.write(message + "\n")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
        return head + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
