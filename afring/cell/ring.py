"""Inverter ring and DC transfer"""

import dataclasses
import datetime
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..device.sweep import render
from ..spice import kit as kits, runner
from . import report, substitute

STAGES = 11
CELL = "sg13g2_inv_1"
SUPPLIES = (1.08, 1.14, 1.20, 1.26, 1.32)

# ten full periods after start-up, where start-up is the first two rising edges
START_EDGES = 2
MIN_PERIODS = 10


class RingError(ValueError):
    pass


def ring_netlist(stages=STAGES, cell=CELL):
    """The project's ring: a chain of inverters whose last output drives the first input."""
    lines = [f"* {stages}-stage ring of {cell}", f".subckt afring_ring vdd vss"]
    for stage in range(stages):
        node_in, node_out = f"n{stage + 1}", f"n{(stage + 1) % stages + 1}"
        lines.append(f"x{stage + 1} {node_out} {node_in} vdd vss {cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def count_stages(text, cell=CELL):
    """Instances of the inverter cell inside the afring_ring subcircuit of a netlist."""
    found = re.search(r"(?ims)^\.subckt\s+afring_ring\b(.*?)^\.ends", text)
    if not found:
        raise RingError("no afring_ring subcircuit in the ring netlist")
    return sum(1 for line in found[1].splitlines() if line.split() and line.split()[-1].lower() == cell.lower())


def rising_crossings(time, voltage, level):
    """Times at which the waveform rises through level, by linear interpolation between points."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2 or not np.all(np.isfinite(voltage)) or np.any(np.diff(time) <= 0):
        raise RingError("waveform is too short, not finite or not increasing in time")
    below = voltage[:-1] < level
    index = np.nonzero(below & (voltage[1:] >= level))[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


@dataclasses.dataclass
class Period:
    period: float
    edges: int
    oscillates: int
    charge: float = 0.0


def period(time, voltage, level):
    """Mean period over the rising edges after start-up; a ring with fewer than ten full periods gives 0."""
    edges = rising_crossings(time, voltage, level)
    counted = edges[START_EDGES:]
    if counted.size < MIN_PERIODS + 1:
        return Period(0.0, int(edges.size), 0)
    return Period(float((counted[-1] - counted[0]) / (counted.size - 1)), int(edges.size), 1)


def charge_per_period(time, voltage, current, level):
    """Charge drawn from the supply per period, between the first and last counted rising edges; 0 for a stopped ring.

    It moves with every charge of the ring and hardly with the drain current, so it measures the charges alone."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise RingError("supply current is not finite or not on the time grid")
    edges = rising_crossings(time, voltage, level)[START_EDGES:]
    if edges.size < MIN_PERIODS + 1:
        return 0.0
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    values = np.interp(grid, time, current)
    return float(abs(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))) / (edges.size - 1))


def trip_point(vin, vout):
    """Input voltage at which the output equals the input, interpolated on a DC sweep."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.shape != vout.shape or vin.size < 2 or not np.all(np.isfinite(vout)):
        raise RingError("transfer sweep is too short or not finite")
    difference = vout - vin
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if index.size != 1:
        raise RingError(f"the output crosses the input {index.size} times, expected once")
    i = index[0]
    share = difference[i] / (difference[i] - difference[i + 1])
    return float(vin[i] + share * (vin[i + 1] - vin[i]))


# benches

RING_STEP, RING_STOP = 1e-12, 12e-9
DC_STEP = 0.001


def ring_job(folder, vdd, header, cells, load, max_step=RING_STEP, stages=STAGES, measures=""):
    deck = render("ring.cir", vdd=float(vdd), header=header, cells=cells, ring=ring_netlist(stages), load=load,
                  step=RING_STEP, stop=RING_STOP, max_step=float(max_step), measures=measures)
    return (Path(folder), deck, ["ring.raw"])


def dc_job(folder, vdd, header, cells, load):
    deck = render("inverter_dc.cir", vdd=float(vdd), header=header, cells=cells, load=load, step=DC_STEP)
    return (Path(folder), deck, ["transfer.raw"])


def read_ring(plots, vdd, folder):
    plot = plots["ring.raw"][0]
    try:
        found = period(plot["time"], plot["v(xring.n1)"], vdd / 2)
        found.charge = charge_per_period(plot["time"], plot["v(xring.n1)"], plot["i(vdd)"], vdd / 2)
        return found
    except RingError as error:
        raise RingError(f"{folder}: {error}") from None


def read_transfer(plots, folder):
    """(trip point in V, peak supply current in A) of a DC transfer run."""
    plot = plots["transfer.raw"][0]
    try:
        trip = trip_point(plot["v(in)"], plot["v(out)"])
    except RingError as error:
        raise RingError(f"{folder}: {error}") from None
    current = np.abs(plot["i(vdd)"])
    if not np.all(np.isfinite(current)):
        raise RingError(f"{folder}: supply current is not finite")
    return trip, float(current.max())


def error_pct(model, reference):
    """|model - reference| / reference in percent; a ring that stopped on either side counts as 100%."""
    if model <= 0 or reference <= 0:
        return 100.0
    return 100 * abs(model - reference) / reference


# Step of the current and of the charges in the split of the period error
SPLIT_STEP = 1.01

# ring runs between two progress lines; a ring run takes up to half a minute on one core
RING_PROGRESS_RUNS = 4


def bench(kit, supplies, header, netlist, models, osdi, runs, workers, split=False):
    """Rings and transfer sweeps of sg13g2_inv_1 with PSP and with the compact model, one dict per supply. With split,
    two more compact rings per supply take every drain current, and then every charge, one step higher."""
    jobs, sides = bench_jobs(supplies, header, netlist, models, osdi, runs, split)
    counter = runner.Progress("ring and transfer runs", len(jobs), every=RING_PROGRESS_RUNS)

    def run(job):
        found = runner.timed(kit, job)[::2]
        counter.done()
        return found

    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        done = dict(zip(jobs, pool.map(run, jobs.values())))
    return bench_results(supplies, jobs, sides, done, split)


def bench_jobs(supplies, header, netlist, models, osdi, runs, split=False):
    """The run of every side and supply, with the substituted cell netlists written into the runs folder."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise RingError(f"compiled model {osdi} does not exist; run make osdi")
    load = f"pre_osdi {Path(osdi).resolve()}"
    sides = {"psp": (f'.include "{Path(netlist).resolve()}"', "")}
    steps = {"compact": {}}
    if split:
        steps |= {"current step": {"current": SPLIT_STEP}, "charge step": {"charge": SPLIT_STEP}}
    for side, step in steps.items():
        compact = runs / f"{side.replace(' ', '_')}_cells.spice"
        compact.write_text(substitute.substitute(netlist, [CELL], substitute.Models(models, **step)))
        sides[side] = (f'.include "{compact.resolve()}"', load)

    # one ring and one transfer per side and supply
    jobs = {}
    for vdd in supplies:
        tag = f"{vdd:.2f}".replace(".", "p")
        for side, (cells, load) in sides.items():
            folder = side.replace(" ", "_")
            jobs[vdd, side, "ring"] = ring_job(runs / f"ring-{folder}-{tag}", vdd, header, cells, load)
            if side in ("psp", "compact"):
                jobs[vdd, side, "dc"] = dc_job(runs / f"dc-{folder}-{tag}", vdd, header, cells, load)
    return jobs, sides


def bench_results(supplies, jobs, sides, done, split):
    results = []
    for vdd in supplies:
        entry = {"vdd": vdd, "stages": count_stages(jobs[vdd, "psp", "ring"][1])}
        for side in sides:
            seconds, plots = done[vdd, side, "ring"]
            entry[side] = dict(ring=read_ring(plots, vdd, jobs[vdd, side, "ring"][0]), ring_seconds=seconds)
            if (vdd, side, "dc") in done:
                entry[side]["trip"], entry[side]["peak"] = read_transfer(done[vdd, side, "dc"][1], jobs[vdd, side, "dc"][0])
        psp, model = entry["psp"], entry["compact"]
        if split:
            entry["split"] = split_error(psp, model, entry["current step"], entry["charge step"])
        entry["figures"] = {
            "period_error_pct": round(error_pct(model["ring"].period, psp["ring"].period), 4),
            "stages": entry["stages"],
            "psp_oscillates": psp["ring"].oscillates,
            "compact_oscillates": model["ring"].oscillates,
            "psp_edges": psp["ring"].edges,
            "compact_edges": model["ring"].edges,
            "peak_current_error_pct": round(error_pct(model["peak"], psp["peak"]), 4),
            "trip_point_error_mv": round(1000 * abs(model["trip"] - psp["trip"]), 4),
        }
        results.append(entry)
    return results


def split_error(psp, model, current, charge):
    """Period error of the compact ring in percent, its part from the charges and the rest from the drain current.

    The sensitivities are the period changes, in percent per percent, when every current and then every charge moves
    one SPLIT_STEP up. The supply charge per period follows the charges and not the current, so the charges' part is
    the charge sensitivity times its error against PSP, and the current takes the rest, from which its effective error
    follows. The peak-current error of the transfer is kept beside it for comparison."""
    periods = [side["ring"].period for side in (psp, model, current, charge)]
    if min(periods) <= 0 or min(psp["ring"].charge, model["ring"].charge) <= 0:
        raise RingError("a ring of the split did not oscillate, so the period error cannot be split")
    base, step = periods[1], 100 * (SPLIT_STEP - 1)
    current_sensitivity = 100 * (periods[2] / base - 1) / step
    charge_sensitivity = 100 * (periods[3] / base - 1) / step
    total = 100 * (base / periods[0] - 1)
    charge_error = 100 * (model["ring"].charge / psp["ring"].charge - 1)
    from_charges = charge_sensitivity * charge_error
    return {"total_pct": total, "current_sensitivity": current_sensitivity, "charge_sensitivity": charge_sensitivity,
            "charge_error_pct": charge_error, "from_charges_pct": from_charges, "from_current_pct": total - from_charges,
            "current_error_pct": (total - from_charges) / current_sensitivity,
            "peak_current_error_pct": 100 * (model["peak"] / psp["peak"] - 1)}


def timing(kit, jobs, repeats):
    """Median wall and processor times of ring runs, alternating between the jobs, one at a time."""
    times = {name: ([], []) for name in jobs}
    for _ in range(repeats):
        for name, job in jobs.items():
            wall, processor, _ = runner.timed(kit, job)
            times[name][0].append(wall)
            times[name][1].append(processor)
    return {name: (statistics.median(wall), statistics.median(processor)) for name, (wall, processor) in times.items()}


def command(args):
    """Run the ring and the transfer of the inverter at each supply with PSP and with the compact model."""
    kit = kits.Kit(args.kit)
    header = kits.model_header(kit, args.corner, args.temp, args.header)
    netlist = args.netlist or str(kit.folder / kits.KIT_CELLS)
    supplies = args.vdd or list(SUPPLIES)
    runs = Path(args.runs or f"build/runs/ring-{args.corner}")
    if args.timing:
        jobs, _ = bench_jobs(supplies[:1], header, netlist, Path(args.models) / args.corner, args.osdi, runs)
        rings = {side: jobs[supplies[0], side, "ring"] for side in ("psp", "compact")}
        runner.progress(f"timing the rings at {supplies[0]:g} V, {args.timing} alternating runs each on one worker")
        medians = timing(kit, rings, args.timing)
        for side, (wall, processor) in medians.items():
            print(f"{side}_ring_wall_s = {wall:.3f}")
            print(f"{side}_ring_processor_s = {processor:.3f}")
        print(f"wall_ratio = {medians['psp'][0] / medians['compact'][0]:.2f}")
        print(f"processor_ratio = {medians['psp'][1] / medians['compact'][1]:.2f}")
        return 0
    runner.progress(f"running the ring and the transfer of {CELL} at {', '.join(f'{vdd:g}' for vdd in supplies)} V "
                    f"on {args.workers} workers in {runs}")
    results = bench(kit, supplies, header, netlist, Path(args.models) / args.corner, args.osdi, runs, args.workers,
                    split=args.split)
    for entry in results:
        runner.progress(f"  {entry['vdd']:.2f} V: period PSP {entry['psp']['ring'].period * 1e12:.2f} ps, "
                        f"compact {entry['compact']['ring'].period * 1e12:.2f} ps; trip point PSP {1000 * entry['psp']['trip']:.2f} mV, "
                        f"compact {1000 * entry['compact']['trip']:.2f} mV; ring wall time PSP {entry['psp']['ring_seconds']:.1f} s, "
                        f"compact {entry['compact']['ring_seconds']:.1f} s")
        for name, value in entry["figures"].items():
            print(f"{name} = {value:g}")
    if args.report:
        run = {"command": "afring " + " ".join(args.argv), "commit": runner.commit(), "corner": args.corner,
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers}
        Path(args.report).write_text(report.ring_markdown(results, run, SPLIT_STEP))
    return 0
