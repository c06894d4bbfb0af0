"""Cell characterisation with both model sets"""

import datetime
import json
import resource
import time
from pathlib import Path

import numpy as np

from ..spice import kit as kits, runner
from . import constraint, kit_tables, liberty, sequence, substitute, waveform
from .delay import ADD_ROUNDS, DELAY_TABLES, Characteriser, Sequential, cell_nodes
from .liberty import LIBRARIES
from .measure import BenchError, Side, misses, subckt_ports

# the specification's bound on leakage against the transistor-level runs, as a factor either way
LEAKAGE_FACTOR = 1.35


def compare(reference, model):
    """Every delay and slew table point of the model's arcs against the reference at the same point.

    Returns (points compared, points over the bound, {(pin, related_pin, timing_type): worst miss}) where a worst miss
    is (table, slew, load, model value, reference value, relative error) of the point farthest past the bound.
    Constraint tables are compared by their own rule (constraint.compare)."""
    arcs = {liberty.arc_key(arc): arc for arc in reference["arcs"]}
    compared, over, worst = 0, 0, {}
    for arc in model["arcs"]:
        key = liberty.arc_key(arc)
        if key not in arcs:
            raise BenchError(f"{model['name']}: arc {key[1]} to {key[0]} ({key[2]}) has no reference")
        for name, table in arc["tables"].items():
            if name.endswith("_constraint"):
                continue
            other = arcs[key]["tables"].get(name)
            if other is None or other["index_1"] != table["index_1"] or other["index_2"] != table["index_2"]:
                raise BenchError(f"{model['name']}: {name} of {key[1]} to {key[0]} is not on the reference grid")
            values, references = np.array(table["values"]) * 1e-9, np.array(other["values"]) * 1e-9
            missed = misses(values, references)
            compared += values.size
            over += int(missed.sum())
            if missed.any():
                relative = np.where(missed, np.abs(values / references - 1), 0)
                i, j = np.unravel_index(int(np.argmax(relative)), relative.shape)
                candidate = (name, table["index_1"][i], table["index_2"][j], float(values[i, j]), float(references[i, j]),
                             float(values[i, j] / references[i, j] - 1))
                if key not in worst or abs(candidate[-1]) > abs(worst[key][-1]):
                    worst[key] = candidate
    return compared, over, worst


def characterise(kit, descriptions, cells, sides, vdd, thresholds, slews, loads, runs, workers, netlist,
                 constraint_grid=None, seeds=None):
    """Bench results of every cell for every side in the Liberty writer's form, and the between-point misses left.
    constraint_grid is (constrained slews, related slews, pulse slews) of the constraint tables, and seeds the
    committed PSP constraint values of each cell."""
    results, missed, log = {side: [] for side in sides}, [], []
    for cell in cells:
        description = descriptions[cell]
        if any(group in description for group in liberty.STORAGE):
            cell_results, left, cell_log = sequential(kit, cell, description, sides, vdd, thresholds, slews, loads,
                                                      Path(runs) / cell, workers, netlist, constraint_grid,
                                                      (seeds or {}).get(cell))
            for side in sides:
                results[side].append(cell_results[side])
            missed += [(cell, *miss) for miss in left]
            log += [f"{cell}: {line}" for line in cell_log]
            continue
        nodes, input_pin = cell_nodes(cell, description)

        # Grid, between-point checks and added points, shared by every side
        characteriser = Characteriser(kit, sides, cell, nodes, vdd, thresholds, Path(runs) / cell, workers, netlist)
        cell_slews, cell_loads, left = characteriser.tables(slews, loads)
        missed += [(cell, *miss) for miss in left]
        log += [f"{cell}: {line}" for line in characteriser.log]

        # Capacitance at the first slew of the kit's grid and its lightest load, and leakage
        for side in sides:
            rise, fall = characteriser.pin_capacitance(side, slews[0], loads[0])
            leakage = characteriser.leakage(side, "in")
            arcs = [characteriser.result(side, cell_slews, cell_loads, dict(arc)) for arc in description["arcs"]]
            results[side].append({"name": cell,
                                  "pins": {input_pin: {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                                                       "fall_capacitance": fall}},
                                  "leakage": [{"when": f"!{input_pin}", "value": leakage[0]},
                                              {"when": input_pin, "value": leakage[1]}],
                                  "arcs": arcs})
    return results, missed, log


def sequential(kit, cell, description, sides, vdd, thresholds, slews, loads, runs, workers, netlist, constraint_grid,
               seeds):
    """({side: cell result}, misses left, log) of a cell with an ff, latch or clock_gate group: delay tables on the
    grown grid, constraint tables on constraint_grid, input capacitance at the first slew, leakage of every state
    and a clock gate's style."""
    characteriser = Sequential(kit, sides, cell, description, vdd, thresholds, runs, workers, netlist, slews[0])

    # the benches of a clock gate take the one style that its runs must show
    styles = {}
    if characteriser.ff.kind == "clock_gate":
        for side in sides:
            styles[side] = characteriser.clock_gate_style(side)
            characteriser.log.append(f"{side} clock-gating style {styles[side]}")
            if styles[side] != sequence.ClockGate.STYLE:
                raise BenchError(f"{cell}: the runs with {side} show a {styles[side]} clock gate, and the benches take "
                                 f"{sequence.ClockGate.STYLE} only")
    left = characteriser.tables(slews, loads)

    # constraint tables, PSP first and the compact model seeded from it
    checks = [arc for arc in description["arcs"] if arc["timing_type"] not in DELAY_TABLES]
    constrained, related, pulses = constraint_grid
    benches = {side: constraint.Bench(kit, sides[side], cell, description, vdd, thresholds, Path(runs) / "constraints",
                                      netlist, slews[0]) for side in sides}
    tables = constraint.Tables(benches, checks, workers, characteriser.log)
    tables.build(constrained, related, seeds, pulses)

    results = {}
    for side in sides:
        if characteriser.ff.clear is not None and characteriser.ff.preset is not None:
            characteriser.both[side] = characteriser.clear_preset(side)
        capacitances = characteriser.pin_capacitances(side, slews[0])
        arcs = characteriser.result_arcs(side)
        for arc in checks:
            grid = pulses if constraint.check_kind(arc) == "min_pulse_width" else constrained
            arcs.append(dict(arc, tables={name: tables.table(side, arc, name, grid, related) for name in arc["tables"]}))
        results[side] = {"name": cell,
                         "pins": {pin: {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                                        "fall_capacitance": fall} for pin, (rise, fall) in capacitances.items()},
                         "leakage": characteriser.leakage(side), "arcs": arcs}
        if side in characteriser.both:
            results[side]["clear_preset"] = characteriser.both[side]
        if side in styles:
            results[side]["clock_gate"] = styles[side]
    return results, left, characteriser.log


def leakage_misses(reference, model):
    """[(when, reference pW, model pW, ratio)] of the leakage states of a model cell off the reference's by more than
    LEAKAGE_FACTOR either way."""
    states = {state["when"]: state["value"] for state in reference["leakage"]}
    found = []
    for state in model["leakage"]:
        if state["when"] not in states:
            raise BenchError(f"{model['name']}: leakage state {state['when']} has no reference")
        ratio = state["value"] / states[state["when"]]
        if not 1 / LEAKAGE_FACTOR <= ratio <= LEAKAGE_FACTOR:
            found.append((state["when"], states[state["when"]], state["value"], ratio))
    return found


def left_out_arcs(reference_cells, model_cells, library, run):
    """(points compared, points over the bound, arcs to leave out, pending rows) of a model library against the
    reference, where an arc with any point over the bound is left out and listed with its worst point."""
    compared, over, left_out, rows = 0, 0, [], {}
    for reference, model in zip(reference_cells, model_cells):
        if reference["name"] != model["name"]:
            raise BenchError(f"cell {model['name']} is compared with {reference['name']}")
        cell_compared, cell_over, worst = compare(reference, model)
        compared, over = compared + cell_compared, over + cell_over
        for (pin, related, kind), (table, slew, load, value, target, error) in sorted(worst.items()):
            left_out.append((model["name"], pin, related, kind))
            rows[f"arc:{library}:{model['name']}/{related}/{pin}"] = (
                f"left out of {library}: {table} at {slew:g} ns and {load:g} pF is {value * 1e12:.2f} ps against "
                f"PSP {target * 1e12:.2f} ps ({100 * error:+.2f}%), over 5% and 2 ps ({run})")
    return compared, over, left_out, rows


# The characterisation stage

def bench_sides(kit, args, runs, cells):
    """The PSP side and the compact side of a cell bench, the compact one on the substituted cells."""
    header = kits.model_header(kit, args.corner, args.temp, args.header)
    netlist = Path(args.netlist or kit.folder / kits.KIT_CELLS)
    runs.mkdir(parents=True, exist_ok=True)
    compact = runs / "compact_cells.spice"
    compact.write_text(substitute.substitute(netlist, cells, substitute.Models(Path(args.models) / args.corner)))
    if not Path(args.osdi).is_file():
        raise BenchError(f"compiled model {args.osdi} does not exist; run make osdi")
    sides = {"psp": Side("psp", header, f'.include "{netlist.resolve()}"'),
             "compact": Side("compact", header, f'.include "{compact.resolve()}"',
                             f"pre_osdi {Path(args.osdi).resolve()}")}
    return sides, netlist


SAMPLE_CELLS = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


def input_edge(kit, sides, netlist, vdd, thresholds, slews, runs):
    """The thresholds with the driver waveform of every input edge of the benches, from one PSP run of the driver
    cell at the kit's second slew index; both model sets take the same edges."""
    ports = subckt_ports(netlist, waveform.DRIVER_CELL)
    driver = waveform.driver_waveform(kit, sides["psp"], ports, vdd, slews[1], thresholds, Path(runs) / "driver")
    runner.progress(f"input edges: {driver.source}")
    return waveform.Thresholds(thresholds, driver)


def stored_edge(thresholds, data):
    """The thresholds with the driver waveform that a characterisation's results hold, which must be there."""
    found = data.get("run", {}).get("waveform")
    if not isinstance(found, dict) or set(found) != {"rise", "fall", "source"}:
        raise BenchError("the results hold no driver waveform of the characterisation's input edges (run.waveform)")
    try:
        driver = waveform.Waveform(tuple(map(tuple, found["rise"])), tuple(map(tuple, found["fall"])), found["source"])
    except (TypeError, ValueError) as error:
        raise BenchError(f"the results' driver waveform can't be read: {error}") from None
    return waveform.Thresholds(thresholds, driver)


def constraint_grid(kit, args, slews):
    """(constrained slews, related slews, pulse slews): the fast corner of the grid in the sample, else the kit's."""
    if args.constraints == "full":
        return kit_tables.kit_constraint_grid(kit.folder / kits.KIT_LIBERTY)
    return [slews[0]], [slews[0]], [slews[0]]


def committed_seeds(args, cells):
    """PSP constraint values of the committed sample library, which seed the PSP searches of the sample."""
    if args.constraints == "full":
        return {}
    path = args.seeds or f"liberty/sample/afring_psp_{args.corner}.lib"
    return {cell: constraint.committed(path, cell) for cell in cells}


def without_runs(cells):
    """Cell results as the Liberty writer takes them, without the runs of each constraint point."""
    return [dict(cell, arcs=[dict(arc, tables={name: {key: value for key, value in table.items() if key != "runs"}
                                               for name, table in arc["tables"].items()}) for arc in cell["arcs"]])
            for cell in cells]


def command(args):
    started, source = time.time(), runner.commit()
    kit = kits.Kit(args.kit)
    args.cell = args.cell or SAMPLE_CELLS
    thresholds, slews, loads = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    descriptions = liberty.load_descriptions()
    runs = Path(args.runs or f"build/runs/characterise-{args.corner}")
    sides, netlist = bench_sides(kit, args, runs, args.cell)
    thresholds = input_edge(kit, sides, netlist, args.vdd, thresholds, slews, runs)
    grid = constraint_grid(kit, args, slews)
    seeds = committed_seeds(args, args.cell)
    runner.progress(f"characterising {', '.join(args.cell)} with PSP and the compact model on {args.workers} workers in {runs}")
    results, missed, log = characterise(kit, descriptions, args.cell, sides, args.vdd, thresholds, slews, loads,
                                        runs, args.workers, netlist, grid, seeds)
    simulated = time.time() - started
    for line in log:
        runner.progress(f"  {line}")

    # Compare every compact table point with PSP and leave out the arcs that miss; the rows name the configuration
    configuration = "sample_katto" if args.constraints == "one" else "katto"
    label = (f"{LIBRARIES['compact']}_{args.corner} of afring characterise --constraints {args.constraints} at "
             f"{args.corner}, commit {source}")
    compared, over, left_out, rows = left_out_arcs(results["psp"], results["compact"], configuration, label)
    differences = []
    for psp, compact in zip(results["psp"], results["compact"]):
        removed, constraint_rows, found = constraint.left_out(psp, compact, configuration, label)
        left_out += removed
        rows |= constraint_rows
        differences += [[psp["name"], *key, *point] for key, points in found.items() for point in points]
    # leave out the compact leakage of a cell whose states miss PSP's by more than the bound
    leakage_left_out = {}
    for psp, compact in zip(results["psp"], results["compact"]):
        states = leakage_misses(psp, compact)
        if states:
            leakage_left_out[compact["name"]] = states
            runner.progress(f"  leakage of {compact['name']} left out of the compact library: "
                            + ", ".join(f"{when} {value:.1f} pW against PSP {target:.1f} pW ({100 * (ratio - 1):+.1f}%)"
                                      for when, target, value, ratio in states))
    runner.progress(f"compact against PSP: {over} of {compared} delay and slew points over the bound, "
                    f"{len(differences)} constraint points compared, {len(left_out)} arcs left out")
    for cell, *miss in missed:
        runner.progress(f"  between-point miss left after {ADD_ROUNDS} rounds: {cell} {miss}")
    for key, reason in rows.items():
        runner.progress(f"  {key}  {reason}")

    # Write both libraries and the bench results
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for side, name in LIBRARIES.items():
        header = {"name": f"{name}_{args.corner}", "voltage": args.vdd, "temperature": args.temp, "process": 1.0,
                  "thresholds": thresholds,
                  "comment": f"afring characterise, ngspice runs of the kit netlist with the "
                             f"{'PSP devices' if side == 'psp' else 'compact model'} at {args.corner}"}
        cells = [dict(cell, leakage=[]) if side == "compact" and cell["name"] in leakage_left_out else cell
                 for cell in without_runs(results[side])]
        text = liberty.write(header, cells, descriptions, left_out if side == "compact" else ())
        (out / f"{name}_{args.corner}.lib").write_text(text)
    run = {"command": "afring " + " ".join(args.argv), "commit": source, "corner": args.corner,
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers,
           "seconds": round(time.time() - started, 1), "simulation_seconds": round(simulated, 1),
           "constraints": args.constraints,
           "waveform": {"rise": thresholds.waveform.rise, "fall": thresholds.waveform.fall,
                        "source": thresholds.waveform.source}}
    (out / f"results_{args.corner}.json").write_text(json.dumps(
        {"run": run, "results": results, "left_out": left_out, "points_compared": compared, "points_over_bound": over,
         "constraint_differences": differences, "rows": rows, "leakage_left_out": leakage_left_out,
         "between_point_misses": [list(map(str, miss)) for miss in missed], "log": log}, indent=1) + "\n")
    # Read both libraries back with OpenSTA and Yosys, which must list every cell with its group and warn of nothing
    for name in LIBRARIES.values():
        path = out / f"{name}_{args.corner}.lib"
        liberty.read_with_sta(path)
        liberty.read_with_yosys(path)
        read_back_kinds(path, descriptions)
        runner.progress(f"  {path} read by OpenSTA and Yosys with every cell and its group and no warning")
        map_gated(path, descriptions, out / f"{GATED_TOP}_{name}_{args.corner}.v")
    print(f"points_compared = {compared}")
    print(f"points_over_bound = {over}")
    print(f"constraint_points_compared = {len(differences)}")
    print(f"arcs_left_out = {len(left_out)}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice = children.ru_utime + children.ru_stime
    runner.progress(f"characterisation took {run['seconds']:.1f} s on {args.workers} workers; ngspice used {ngspice:.1f} s of "
                    f"processor time, {100 * ngspice / (ngspice + own.ru_utime + own.ru_stime):.0f}% of the run's")
    return 0, rows, f"arc:{configuration}:"


GATED_DESIGN, GATED_TOP, GATED_CLOCK = "designs/gated_latch.v", "gated_latch", "clk"


KINDS = {"ff": "flip_flop", "latch": "latch", "clock_gate": "clock_gate"}


def read_back_kinds(path, descriptions):
    """Check that OpenSTA reads each cell of a written library as the flip-flop, latch, clock gate or combinational
    cell that its description makes it."""
    for cell, kind in liberty.cell_kinds_with_sta(path).items():
        wanted = next((KINDS[group] for group in liberty.STORAGE if group in descriptions[cell]), "combinational")
        if kind != wanted:
            raise liberty.LibertyError(f"OpenSTA reads {cell} of {path} as {kind}, and its description makes it {wanted}")


def map_gated(path, descriptions, mapped):
    """Map the gated design onto a written library that holds a clock gate and a latch, and read the mapped netlist with
    OpenSTA; a library without them is named and left unmapped."""
    cells = liberty.library_cells(Path(path).read_text(errors="replace"))
    groups = {group for cell in cells for group in liberty.STORAGE if group in descriptions[cell]}
    if not {"latch", "clock_gate"} <= groups:
        runner.progress(f"  {GATED_DESIGN} not mapped onto {path}, which holds no latch or no clock gate")
        return None
    counts = liberty.map_gated_with_yosys(GATED_DESIGN, path, GATED_TOP, mapped)
    liberty.check_mapped_with_sta(mapped, path, GATED_TOP, GATED_CLOCK)
    used = ", ".join(f"{count} {cell}" for cell, count in counts.items())
    runner.progress(f"  {GATED_DESIGN} mapped onto {path} with no unmapped cell ({used}), and read by OpenSTA with no warning")
    return counts


def grid_point(kit, point):
    """([constrained slew], [related slew], [pulse slew]) in ns at grid indices (constrained, related) of the kit's
    constraint template; the pulse width takes the constrained index of the kit's pulse-width template."""
    constrained, related, pulses = kit_tables.kit_constraint_grid(kit.folder / kits.KIT_LIBERTY)
    first, second = point
    for index, axis, name in ((first, constrained, "constrained"), (second, related, "related")):
        if not -len(axis) <= index < len(axis):
            raise BenchError(f"{name} slew index {index} lies outside the kit's {len(axis)}-point grid")
    if not -len(pulses) <= first < len(pulses):
        raise BenchError(f"constrained slew index {first} lies outside the kit's {len(pulses)}-point pulse grid")
    return [constrained[first]], [related[second]], [pulses[first]]


def constraints_command(args):
    """Search the constraint point of the given timing types at one point of the kit's grid (by default its fast corner)
    with both model sets and apply the keep rule; exits 1 when an arc would be left out of the compact library."""
    kit = kits.Kit(args.kit)
    thresholds, slews, _ = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    descriptions = liberty.load_descriptions()
    runs = Path(args.runs or f"build/runs/constraints-{args.corner}")
    sides, netlist = bench_sides(kit, args, runs, [args.cell])
    thresholds = input_edge(kit, sides, netlist, args.vdd, thresholds, slews, runs)
    description = descriptions[args.cell]
    arcs = [arc for arc in description["arcs"] if arc["timing_type"] in args.timing_type]
    if not arcs or len({arc["timing_type"] for arc in arcs}) != len(set(args.timing_type)):
        raise BenchError(f"{args.cell} has no constraint arc of every type in {args.timing_type}")
    seeds = constraint.committed(args.seeds, args.cell) if args.seeds else {}
    constrained, related, pulses = grid_point(kit, args.point)
    benches = {side: constraint.Bench(kit, sides[side], args.cell, description, args.vdd, thresholds, runs, netlist,
                                      slews[0]) for side in sides}
    log = []
    tables = constraint.Tables(benches, arcs, args.workers, log).build(constrained, related, seeds, pulses)
    for line in log:
        runner.progress(f"  {line}")
    cells = {side: {"name": args.cell, "arcs": [dict(arc, tables={name: tables.table(side, arc, name, pulses if
                                                                                       constraint.check_kind(arc) == "min_pulse_width"
                                                                                       else constrained, related)
                                                                   for name in arc["tables"]}) for arc in arcs]}
             for side in sides}
    removed, rows, found = constraint.left_out(cells["psp"], cells["compact"], "sample_katto",
                                               f"afring constraints at {args.corner}, commit {runner.commit()}")
    for key, points in found.items():
        for name, constrained, related, psp, compact, difference in points:
            print(f"{key[2]} {name} of {key[0]}: PSP {psp * 1e12:.2f} ps, compact {compact * 1e12:.2f} ps, "
                  f"difference {difference * 1e12:+.2f} ps")
    for cell, pin, related, kind in removed:
        print(f"left out: {cell} {kind} of {pin} to {related}")
    for key, reason in rows.items():
        print(f"{key}  {reason}")
    if args.results:
        run = {"command": "afring " + " ".join(args.argv), "commit": runner.commit(), "corner": args.corner,
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
               "edge": thresholds.waveform.source}
        Path(args.results).parent.mkdir(parents=True, exist_ok=True)
        Path(args.results).write_text(json.dumps(point_results(args.cell, list(args.point), run, found), indent=1) + "\n")
    return 1 if removed else 0


def point_results(cell, point, run, found):
    """The record of one grid point's constraint searches: every compared point of each arc, values in seconds and
    slews in ns, with the run that made them."""
    points = [{"pin": pin, "related_pin": related_pin, "timing_type": kind, "table": name, "constrained": constrained,
               "related": related, "psp": psp, "compact": compact, "difference": difference}
              for (pin, related_pin, kind), found_points in found.items()
              for name, constrained, related, psp, compact, difference in found_points]
    if not points:
        raise BenchError(f"{cell}: the searches at grid point {point} compared no constraint point")
    return {"run": run, "cell": cell, "point": point, "points": points}


def compare_command(args):
    """Simulate PSP again at every point of the compact library's written arcs: delays and slews against 5% or 2 ps,
    constraints against 3 ps."""
    kit = kits.Kit(args.kit)
    data = json.loads(Path(args.results).read_text())
    thresholds, _, _ = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    thresholds = stored_edge(thresholds, data)
    descriptions = liberty.load_descriptions()
    left_out = {tuple(item) for item in data["left_out"]}
    runs = Path(args.runs or f"build/runs/compare-{args.corner}")
    header = kits.model_header(kit, args.corner, args.temp, args.header)
    netlist = Path(args.netlist or kit.folder / kits.KIT_CELLS)
    sides = {"psp": Side("psp", header, f'.include "{netlist.resolve()}"')}
    compared, over = 0, 0
    checks = {kind: [0, 0] for kind in ("setup", "hold", "recovery_removal", "pulse_width")}
    for cell, psp_cell in zip(data["results"]["compact"], data["results"]["psp"]):
        name = cell["name"]
        written = dict(cell, arcs=[arc for arc in cell["arcs"] if (name, *liberty.arc_key(arc)) not in left_out])
        description = descriptions[name]
        if any(group in description for group in liberty.STORAGE):
            arcs = compare_sequential(kit, sides, name, description, written, psp_cell, args, thresholds,
                                      runs / name, netlist, checks)
        else:
            nodes, _ = cell_nodes(name, description)
            characteriser = Characteriser(kit, sides, name, nodes, args.vdd, thresholds, runs / name,
                                          args.workers, netlist)
            arcs = []
            for arc in written["arcs"]:
                table = next(iter(arc["tables"].values()))
                characteriser.run(longest_first([("psp", rising, slew, load) for rising in (True, False)
                                                 for slew in table["index_1"] for load in table["index_2"]]))
                arcs.append(characteriser.result("psp", table["index_1"], table["index_2"],
                                                 {key: arc[key] for key in ("pin", "related_pin", "timing_type",
                                                                            "timing_sense")}))
        delays = dict(written, arcs=[arc for arc in written["arcs"] if "timing_sense" in arc])
        cell_compared, cell_over, worst = compare(dict(cell, arcs=arcs), delays)
        compared, over = compared + cell_compared, over + cell_over
        for (pin, related, kind), miss in worst.items():
            runner.progress(f"  {name} {related} to {pin} ({kind}): worst {miss}")
    print(f"points_compared = {compared}")
    print(f"points_over_bound = {over}")
    for kind, (points, beyond) in checks.items():
        print(f"{kind}_points_compared = {points}")
        print(f"{kind}_points_over_bound = {beyond}")
    return 0


def longest_first(points):
    """Runs ordered by falling slew, then load (the last two items of each), so that no worker waits alone on a long
    run at the end."""
    return sorted(points, key=lambda point: (point[-2], point[-1]), reverse=True)


def constraint_groups(arcs):
    """(slews, related slews, pulse slews, arcs) of constraint searches that can share one pool: every arc whose table
    grid is that of the first check or of the first pulse width, then one group for each other arc."""
    def grid(arc):
        table = next(iter(arc["tables"].values()))
        return list(table["index_1"]), list(table.get("index_2", [None]))

    checks = [arc for arc in arcs if constraint.check_kind(arc) != "min_pulse_width"]
    pulses = [arc for arc in arcs if constraint.check_kind(arc) == "min_pulse_width"]
    slews, related_slews = grid(checks[0]) if checks else ([], [None])
    pulse_slews = grid(pulses[0])[0] if pulses else []
    shared = [arc for arc in checks if grid(arc) == (slews, related_slews)]
    shared += [arc for arc in pulses if grid(arc)[0] == pulse_slews]
    groups = [(slews, related_slews, pulse_slews, shared)] if shared else []
    for arc in arcs:
        if arc not in shared:
            index_1, index_2 = grid(arc)
            groups.append((index_1, index_2, index_1, [arc]))
    return groups


def compare_sequential(kit, sides, name, description, written, psp_cell, args, thresholds, runs, netlist, checks):
    """PSP delay arcs of a cell with an ff, latch or clock_gate group on the written grid, with the constraint
    comparison counted into checks: every written compact constraint point against a fresh PSP search seeded from the
    characterisation's."""
    delays = [arc for arc in written["arcs"] if "timing_sense" in arc]
    arcs = []
    if delays:
        table = next(iter(delays[0]["tables"].values()))
        characteriser = Sequential(kit, sides, name, description, args.vdd, thresholds, runs, args.workers,
                                   netlist, table["index_1"][0])
        chosen = characteriser.groups(table["index_1"], table["index_2"])
        characteriser.grids = {}
        for arc in delays:
            table = next(iter(arc["tables"].values()))
            characteriser.grids[characteriser.arc_group(arc)] = (table["index_1"], table["index_2"])
        characteriser.run(longest_first([("psp", group, state, slew, load) for group, state in chosen
                                         if group in characteriser.grids for slew in characteriser.grids[group][0]
                                         for load in characteriser.grids[group][1]]))
        arcs = characteriser.result_arcs("psp", delays)

    # constraints, each point searched again with PSP
    constraints = [arc for arc in written["arcs"] if "timing_sense" not in arc]
    if constraints:
        first = next(iter(constraints[0]["tables"].values()))
        bench_psp = constraint.Bench(kit, sides["psp"], name, description, args.vdd, thresholds, runs / "constraints",
                                     netlist, first["index_1"][0])
        log = []
        tables = constraint.Tables({"psp": bench_psp}, constraints, args.workers, log)
        seeds = constraint.cell_values(psp_cell)
        for slews, related_slews, pulse_slews, searched in constraint_groups(constraints):
            tables.build(slews, related_slews, seeds, pulse_slews, searched)
        for line in log:
            runner.progress(f"  {line}")
        fresh = dict(written, arcs=[dict(arc, tables={table_name: tables.table("psp", arc, table_name, table["index_1"],
                                                                               table.get("index_2", [None]))
                                                      for table_name, table in arc["tables"].items()})
                                    for arc in constraints])
        _, _, found = constraint.left_out(fresh, dict(written, arcs=constraints), "compare", "compare")
        for (pin, related, kind), points in found.items():
            group = {"setup": "setup", "hold": "hold", "recovery": "recovery_removal", "removal": "recovery_removal",
                     "min_pulse_width": "pulse_width"}[constraint.check_kind({"timing_type": kind})]
            for table_name, constrained, related_slew, psp, compact, difference in points:
                checks[group][0] += 1
                beyond = abs(difference) > constraint.BOUND
                checks[group][1] += int(beyond)
                runner.progress(f"  {name} {kind} {table_name} of {pin} at {constrained:g} ns: PSP again {psp * 1e12:.2f} ps, "
                                f"compact {compact * 1e12:.2f} ps, {difference * 1e12:+.2f} ps"
                                + (" over 3 ps" if beyond else ""))
    return arcs
