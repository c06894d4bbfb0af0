"""Compact-model playback in ngspice"""

import argparse
import json
import math
import statistics
import sys
from pathlib import Path

from ..spice import kit as kits, runner
from . import charge, katto, sweep

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "veriloga/katto_mos.va"
COMPILED = ROOT / "build/osdi/katto_mos.osdi"
MODULE = "katto_mos"

# Parameter of katto_mos for each key of a parameter set. The module calls b "bv", because b is its bulk terminal.
CARD_NAMES = {"vt": "vt", "theta": "theta", "b": "bv", "mu0": "mu0", "delta": "delta", "eta": "eta",
              "b0": "b0", "b1": "b1", "a_sub": "a_sub", "gamma": "gamma", "phi": "phi"}
BODY_KEYS = ("gamma", "phi")

# Parameter of katto_mos for each charge constant and the charge threshold. The charge's own body factor is "qgamma".
CHARGE_NAMES = {key: "qgamma" if key == "gamma" else key for key in charge.CONSTANTS} | {"vt": "qvt"}

BENCH_GEOMETRY = sweep.Geometry("sg13_lv_nmos", 0.74, 0.13)
BENCH_REPEATS = 5


class CardError(ValueError):
    pass


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CardError(f"parameter {name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise CardError(f"parameter {name} is {number}")
    return number


def card(name, p, device, polarity, charges=None):
    """A .model card of katto_mos for the parameter set p on device, with every number written as a plain float.
    charges holds the charge constants of the device type and the step 1 VT magnitude of the geometry as "vt"."""
    if polarity not in (1, -1):
        raise CardError(f"polarity must be 1 or -1, got {polarity!r}")
    missing = [key for key in CARD_NAMES if key not in BODY_KEYS and key not in p]
    if missing:
        raise CardError(f"parameter set has no {', '.join(missing)}")

    # Write gamma = 0 for a set without a body factor, as katto.written takes it; phi then has no effect and is left out.
    keys = [key for key in CARD_NAMES if key not in BODY_KEYS]
    if p.get("gamma", 0.0):
        if "phi" not in p:
            raise CardError("parameter set has gamma but no phi")
        keys += list(BODY_KEYS)
    values = {"w": device.width, "l": device.length, "cox": device.cox, "beta": device.beta}
    values.update({CARD_NAMES[key]: p[key] for key in keys})
    if "gamma" not in keys:
        values["gamma"] = 0.0

    # add the charge model, which falls back to the module defaults when it is left out
    if charges is not None:
        missing = [key for key in CHARGE_NAMES if key not in charges]
        if missing:
            raise CardError(f"charge set has no {', '.join(missing)}")
        values.update({CHARGE_NAMES[key]: charges[key] for key in CHARGE_NAMES})

    fields = [f"type={polarity}"] + [f"{key}={_number(key, value)!r}" for key, value in values.items()]
    lines = [f".model {name} {MODULE} " + " ".join(fields[:5])]
    lines += ["+ " + " ".join(fields[start:start + 6]) for start in range(5, len(fields), 6)]
    return "\n".join(lines) + "\n"


def charge_constants(path):
    """The charge constants of one device type from a file written by 'afring charge'."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"charge file {path} does not exist; run 'make charge'")
    try:
        constants = json.loads(path.read_text())["constants"]
        return {key: _number(key, constants[key]) for key in charge.CONSTANTS}
    except (ValueError, KeyError, TypeError) as error:
        raise CardError(f"charge file {path} is unreadable or incomplete ({error!r})") from None


def charge_set(folder, geometry):
    """Charge constants of the geometry's type with its step 1 VT magnitude as "vt", from a corner folder of model files."""
    folder = Path(folder)
    constants = charge_constants(folder / f"charge-{geometry.model}.json")
    path = folder / f"{geometry.model}.json"
    if not path.is_file():
        raise CardError(f"model file {path} does not exist; run 'make extract'")
    try:
        data = json.loads(path.read_text())
        entry = next((item for item in data["geometries"] if item["name"] == geometry.name), None)
        vt = None if entry is None else entry["four_step"]["vt"]
    except (ValueError, KeyError, TypeError) as error:
        raise CardError(f"model file {path} is unreadable or incomplete ({error!r})") from None
    if entry is None:
        raise KeyError(f"{path} holds no {geometry.name}")
    return dict(constants, vt=_number("vt", vt))


def load_control(path=COMPILED):
    """A .control block that loads the compiled model before the circuit is read."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"compiled model {path} does not exist; run 'make osdi'")
    return f".control\npre_osdi {Path(path).resolve()}\n.endc\n"


def geometry_netlist(geometry, p, device):
    """The sweep subcircuit of a geometry, with the compiled model in place of the PSP device."""
    model = f"katto_{geometry.name}"
    return (card(model, p, device, geometry.polarity)
            + f".subckt {geometry.name} d g s b\nnm d g s b {model}\n.ends\n")


def refined_set(models, geometry):
    """(parameter set, device) of one geometry in a model file written by 'afring extract'."""
    data = json.loads(Path(models).read_text())
    for entry in data["geometries"]:
        if entry["name"] == geometry.name:
            device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, data["cox_f_per_m2"],
                                  katto.thermal_beta(data["temp"]))
            p = dict(entry["refined"])
            if "body" in entry:
                p.update(gamma=entry["body"]["gamma"], phi=entry["body"]["phi"])
            return p, device
    raise KeyError(f"{models} holds no {geometry.name}")


def startup_job(job):
    """The job with its analyses replaced by one operating point, which times ngspice start-up and deck reading."""
    folder, deck, _ = job
    head, found, _ = deck.rpartition(".control")
    if not found:
        raise ValueError(f"deck of {folder} has no .control block")
    return (Path(f"{folder}-startup"), head + ".control\nset num_threads=1\nop\n.endc\n.end\n", [])


def bench(models, folder, corner="tt", temp=25):
    """{(wall or processor, whole or net): (PSP, compiled model, ratio)} of the first-run DC sweep of BENCH_GEOMETRY.
    A net time is that of the run less that of a run that only reads the deck and solves one operating point."""
    kit = kits.Kit()
    geometry = BENCH_GEOMETRY
    p, device = refined_set(models, geometry)
    include = f'.include "{ROOT / "signoff/devices.spice"}"'
    jobs = {"PSP": sweep.dc_job(geometry, kit.header(corner, temp), include, Path(folder) / "psp"),
            "compiled model": sweep.dc_job(geometry, f".temp {temp}\n" + load_control(),
                                           geometry_netlist(geometry, p, device), Path(folder) / "compiled")}

    # alternate the runs, so that both models see the same machine load
    figures = {(kind, part): {name: [] for name in jobs} for kind in ("wall", "processor") for part in ("whole", "net")}
    for repeat in range(BENCH_REPEATS):
        for name, job in jobs.items():
            wall, processor, plots = runner.timed(kit, job)
            measured = sweep.read_dc(geometry, plots, job[0])
            startup_wall, startup_processor, _ = runner.timed(kit, startup_job(job))
            figures["wall", "whole"][name].append(wall)
            figures["wall", "net"][name].append(wall - startup_wall)
            figures["processor", "whole"][name].append(processor)
            figures["processor", "net"][name].append(processor - startup_processor)
            print(f"run {repeat + 1} of {BENCH_REPEATS}, {name}: {measured.current.size} points in {wall:.3f} s wall, "
                  f"{processor:.3f} s processor; start-up and one operating point {startup_wall:.3f} s wall, "
                  f"{startup_processor:.3f} s processor", flush=True)

    return {key: summary(times) for key, times in figures.items()}


def summary(times):
    """(PSP median, compiled-model median, PSP / compiled model) of the wall times of the bench."""
    psp, compiled = statistics.median(times["PSP"]), statistics.median(times["compiled model"])
    return psp, compiled, psp / compiled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m afring.device.playback",
                                     description="Time the first-run DC sweep with PSP and with the compiled model")
    parser.add_argument("--models", default="build/models/tt/sg13_lv_nmos.json")
    parser.add_argument("--runs", default="build/runs/bench-osdi")
    args = parser.parse_args(argv)
    try:
        figures = bench(args.models, args.runs)
    except (OSError, KeyError, ValueError, runner.RunError, kits.KitError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"{BENCH_GEOMETRY.name} first-run sweep, medians of {BENCH_REPEATS} runs:")
    for (kind, part), (psp, compiled, ratio) in figures.items():
        label = f"{kind} time, {'whole run' if part == 'whole' else 'net of start-up'}"
        print(f"  {label:<34} PSP {psp:.3f} s, compiled model {compiled:.3f} s, PSP / compiled {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
