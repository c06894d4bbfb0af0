"""Timed paths against a PSP transient"""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..spice import kit as kits
from ..spice import runner
from . import design, sta

# a path passes when OpenSTA's arrival lies within this share of the transient's
BOUND_PCT = 10.0

DEFAULT_LIBRARIES = ["psp=build/liberty/sample/afring_psp_tt.lib", "katto=build/liberty/sample/afring_katto_tt.lib"]


class PathError(RuntimeError):
    pass


def compare(transient, sta):
    """Rows (pin, edge, transient arrival, OpenSTA arrival, error in %) of every edge that both sides make, one for each
    time the transient makes it, and the edges that only one side makes. Arrivals are in seconds, keyed by (pin, edge)."""
    rows, unmatched = [], []
    for key in sorted(set(transient) | set(sta)):
        arrivals = transient.get(key, [])
        if key not in sta or not arrivals:
            unmatched.append(key)
            continue
        for arrival in arrivals:
            if not arrival > 0 or not math.isfinite(sta[key]):
                raise PathError(f"{key[0]} {key[1]}: arrival {arrival!r} s in the transient against {sta[key]!r} s")
            rows.append((*key, arrival, sta[key], 100 * (sta[key] - arrival) / arrival))
    return rows, unmatched


def worst(rows):
    """The row of the greatest error magnitude; the first of equal ones."""
    if not rows:
        raise PathError("no path edge was compared")
    return max(rows, key=lambda row: abs(row[4]))


def passes(row):
    return abs(row[4]) <= BOUND_PCT


# Command

def library_arguments(values):
    """{name: path} of NAME=PATH arguments, each name once."""
    libraries = {}
    for value in values:
        name, _, path = value.partition("=")
        if not name or not path or name in libraries:
            raise PathError(f"--library takes NAME=PATH with each name once, not {value!r}")
        libraries[name] = Path(path)
    return libraries


def command(args):
    """Time a design's paths with each library against one PSP transient, write and read back each SDF and map the
    counter onto each library; prints the figures that signoff's spec rows bound and returns (status, figures)."""
    started, source = time.time(), runner.commit()
    kit = kits.Kit(args.kit)
    libraries = library_arguments(args.library or DEFAULT_LIBRARIES)
    for path in [*libraries.values(), Path(args.spef), Path(args.counter)]:
        if not path.is_file():
            raise PathError(f"{path} does not exist")
    chip = design.read_verilog(args.design)
    pins = [(f"{instance}/{pin}", edge) for instance, pin in design.compared_pins(chip) for edge in sta.EDGES]
    runs = Path(args.runs or f"build/runs/paths-{args.corner}")
    runs.mkdir(parents=True, exist_ok=True)
    slew, _ = design.clock_slew(kit)

    # Run the transient beside the OpenSTA and Yosys runs
    runner.progress(f"timing {len(pins)} path edges of {args.design} with {', '.join(map(str, libraries.values()))} "
                    f"against one PSP transient in {runs}")
    with ThreadPoolExecutor(max_workers=max(1, int(args.workers))) as pool:
        transient = pool.submit(design.simulate, kit, chip, runs / "transient", args.corner, args.temp, args.header,
                                args.netlist, args.vdd)
        timed, mappings = {}, {}
        for name, library in libraries.items():
            timed[name] = sta.sdf_round_trip(library, args.design, chip.module, args.spef, runs / f"{name}.sdf", pins,
                                             slew)
            runner.progress(f"  OpenSTA with {library}: SDF written and read back")
            mappings[name] = sta.map_counter(args.counter, library)
            runner.progress(f"  {args.counter} mapped onto {library}: "
                            + ", ".join(f"{count} {cell}" for cell, count in mappings[name].cells.items()))
        run = transient.result()
    runner.progress(f"  PSP transient took {run.wall:.1f} s")

    # Compare each library with the transient
    measured = {(f"{instance}/{pin}", edge): times for (instance, pin), edges in run.arrivals.items()
                for edge, times in edges.items()}
    unpaired = sum(len(times) for edges in run.unpaired.values() for times in edges.values())
    figures, rows = {}, {}
    for name, trip in timed.items():
        computed = {key: arrival.time for key, arrival in trip.library.arrivals.items()}
        rows[name], unmatched = compare(measured, computed)
        compared = {row[:2] for row in rows[name]}
        figures[f"{name}_worst_error_pct"] = abs(worst(rows[name])[4]) if rows[name] else math.nan
        figures[f"{name}_edges_compared"] = len(compared)
        figures.setdefault("unmatched_edges", 0)
        figures["unmatched_edges"] += len(unmatched)
        for pin, edge in unmatched:
            runner.progress(f"  {pin} {edge}: no arrival in the transient or in OpenSTA with {name}")
    figures["unmatched_edges"] += unpaired
    figures["read_warnings"] = sum(len(trip.library.messages) + len(trip.annotated.messages) for trip in timed.values())
    moved = {name: max(map(abs, sta.differences(trip.library.arrivals, trip.annotated.arrivals).values()))
             for name, trip in timed.items()}
    figures["sdf_worst_difference_ps"] = max(moved.values()) * 1e12
    figures["sdf_files_read"] = sum(trip.sdf.is_file() for trip in timed.values())
    figures["unmapped_cells"] = sum(sum(mapping.unmapped.values()) for mapping in mappings.values())
    figures["libraries_mapped"] = len(mappings)

    # Print the paths, the messages and the figures
    for line in path_lines(rows):
        runner.progress(line)
    for name, trip in timed.items():
        for message in trip.library.messages + trip.annotated.messages:
            runner.progress(f"  OpenSTA with {name}, {message.step}: {message.text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.report:
        record = {"command": "afring " + " ".join(args.argv), "commit": source, "seconds": round(time.time() - started, 1),
                  "transient_seconds": round(run.wall, 1)}
        Path(args.report).write_text(report_text(args.design, rows, timed, moved, mappings, figures, record))
    if figures["unmatched_edges"]:
        raise PathError(f"{figures['unmatched_edges']} path edges were not made by both the transient and OpenSTA")
    return 0, figures


def path_table(rows):
    """Markdown lines of every path edge: the transient's arrivals and each library's arrival and worst error."""
    names = list(rows)
    head = "| Pin | Edge | PSP transient (ps) | " + " | ".join(f"{name} OpenSTA (ps) | {name} error (%)" for name in names)
    lines = [head + " |", "|---|---|---|" + "---|---|" * len(names)]
    keys = dict.fromkeys(row[:2] for name in names for row in rows[name])
    for key in keys:
        measured = [row[2] for row in rows[names[0]] if row[:2] == key]
        cells = [f"| {key[0]} | {key[1]} | {', '.join(f'{arrival * 1e12:.2f}' for arrival in measured)}"]
        for name in names:
            found = [row for row in rows[name] if row[:2] == key]
            cells.append(f"{found[0][3] * 1e12:.2f} | {worst(found)[4]:+.2f}" if found else "none | none")
        lines.append(" | ".join(cells) + " |")
    return lines


def path_lines(rows):
    return ["paths, arrival from the CLK port's 50% crossing to the D pin's:", *path_table(rows)]


def report_text(verilog, rows, timed, moved, mappings, figures, record):
    lines = ["# Timed paths at tt", "",
             f"The paths of `{verilog}` were timed by OpenSTA with each library and the design's SPEF, and compared with "
             f"one PSP transient of the whole design (`{record['command']}`, commit {record['commit']}, "
             f"{record['seconds']:.0f} s of which {record['transient_seconds']:.0f} s for the transient). Each arrival is "
             "taken from the clock port's 50% crossing to the D pin's, and a path passes within "
             f"{BOUND_PCT:g}% of the transient's arrival.", "", *path_table(rows), "",
             "## SDF and mapping", "",
             "| Library | Worst SDF difference (ps) | OpenSTA messages | Counter cells | Unmapped cells |",
             "|---|---|---|---|---|"]
    for name, trip in timed.items():
        cells = ", ".join(f"{count} {cell}" for cell, count in mappings[name].cells.items())
        lines.append(f"| {name} | {moved[name] * 1e12:.4f} | {len(trip.library.messages) + len(trip.annotated.messages)} | "
                     f"{cells} | {sum(mappings[name].unmapped.values())} |")
    lines += ["", "## Figures", "", "| Figure | Value |", "|---|---|",
              *(f"| {name} | {value:.6g} |" for name, value in figures.items())]
    return "\n".join(lines) + "\n"
