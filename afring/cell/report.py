"""Ring and Liberty reports"""

import json
from pathlib import Path

import numpy as np

from ..spice import runner
from . import constraint, kit_tables
from .liberty import LIBRARIES
from .measure import BenchError


def ring_markdown(results, run, split_step):
    """Ring periods, trip points and peak currents of both model sets, per supply."""
    out = [f"# Ring and inverter transfer at {run['corner']}", "",
           f"Written by `afring ring` (`{run['command']}`) at commit {run['commit']} on {run['date']}, with {run['workers']} "
           "workers. The ring is the project's own chain of sg13g2_inv_1 cells, run with the kit's PSP netlist and with "
           "the same netlist after substitution of the compact model, from one deck template. The period is the mean "
           "interval between rising crossings of VDD/2 on the first node after the first two rising edges.", "",
           "| VDD (V) | stages | PSP period (ps) | compact period (ps) | period error (%) | PSP edges | compact edges | "
           "PSP trip point (mV) | compact trip point (mV) | trip point error (mV) | PSP peak current (uA) | "
           "compact peak current (uA) | peak current error (%) | PSP ring wall time (s) | compact ring wall time (s) | "
           "PSP / compact time |",
           "|---" * 16 + "|"]
    for entry in results:
        psp, model, figures = entry["psp"], entry["compact"], entry["figures"]
        out.append(f"| {entry['vdd']:.2f} | {figures['stages']} | {psp['ring'].period * 1e12:.2f} | "
                   f"{model['ring'].period * 1e12:.2f} | {figures['period_error_pct']:.3f} | {psp['ring'].edges} | "
                   f"{model['ring'].edges} | {1000 * psp['trip']:.2f} | {1000 * model['trip']:.2f} | "
                   f"{figures['trip_point_error_mv']:.2f} | {1e6 * psp['peak']:.2f} | {1e6 * model['peak']:.2f} | "
                   f"{figures['peak_current_error_pct']:.3f} | {psp['ring_seconds']:.2f} | {model['ring_seconds']:.2f} | "
                   f"{psp['ring_seconds'] / model['ring_seconds']:.1f} |")
    if all("split" in entry for entry in results):
        out += ["", "## Current and charges", "",
                f"Errors of the current and of the charges can cancel in the period. Two more compact rings per supply "
                f"take every drain current, and then every charge, {100 * (split_step - 1):g}% higher (the charge step "
                "raises Cox and the overlap and junction constants and lowers mu0 against Cox, so the current stays). The "
                "charge drawn from the supply per period moves with the charges and hardly with the current, so its error "
                "against PSP, times the period's sensitivity to charge, is the charges' part of the period error. The "
                "current takes the rest, which gives its effective error over the swing. The peak-current error of the "
                "transfer, at the trip point only, is shown beside it.", "",
                "| VDD (V) | period error (%) | period per current (%/%) | period per charge (%/%) | "
                "supply charge error (%) | part of the charges (%) | part of the current (%) | "
                "effective current error (%) | peak current error (%) |",
                "|---" * 9 + "|"]
        for entry in results:
            split = entry["split"]
            out.append(f"| {entry['vdd']:.2f} | {split['total_pct']:+.3f} | {split['current_sensitivity']:+.3f} | "
                       f"{split['charge_sensitivity']:+.3f} | {split['charge_error_pct']:+.3f} | "
                       f"{split['from_charges_pct']:+.3f} | {split['from_current_pct']:+.3f} | "
                       f"{split['current_error_pct']:+.3f} | {split['peak_current_error_pct']:+.3f} |")
    return "\n".join(out) + "\n"


def arc_label(arc):
    return f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"


def is_constraint(arc):
    return "timing_sense" not in arc


def delay_rows(results):
    """Markdown rows of the worst compact delay and slew error of every table against PSP."""
    rows = []
    for psp, compact in zip(results["results"]["psp"], results["results"]["compact"]):
        for arc_psp, arc_compact in zip(psp["arcs"], compact["arcs"]):
            if is_constraint(arc_compact):
                continue
            for name, table in arc_compact["tables"].items():
                values = np.array(table["values"])
                reference = np.array(arc_psp["tables"][name]["values"])
                relative = values / reference - 1
                i, j = np.unravel_index(int(np.argmax(np.abs(relative))), relative.shape)
                rows.append(f"| {compact['name']} | {arc_label(arc_compact)} | {name} | {values.size} | "
                            f"{100 * relative[i, j]:+.2f} | {table['index_1'][i]:g} | {table['index_2'][j]:g} | "
                            f"{1000 * np.abs(values - reference).max():.2f} |")
    return rows


def constraint_points(psp_table, compact_table):
    """(constrained slew, related slew or None, PSP, compact, PSP runs, compact runs) in ns of every point."""
    points = []
    for i, constrained in enumerate(compact_table["index_1"]):
        for j, related in enumerate(compact_table.get("index_2", [None])):
            if related is None:
                picks = [table["values"][i] for table in (psp_table, compact_table)]
                runs = [table.get("runs", [None] * (i + 1))[i] for table in (psp_table, compact_table)]
            else:
                picks = [table["values"][i][j] for table in (psp_table, compact_table)]
                runs = [table["runs"][i][j] if "runs" in table else None for table in (psp_table, compact_table)]
            points.append((constrained, related, *picks, *runs))
    return points


def constraint_sections(results, level):
    """A markdown table of every point of every constraint arc, with the runs of each search."""
    out, runs = [], []
    left_out = {tuple(item) for item in results["left_out"]}
    for psp, compact in zip(results["results"]["psp"], results["results"]["compact"]):
        for arc_psp, arc_compact in zip(psp["arcs"], compact["arcs"]):
            if not is_constraint(arc_compact):
                continue
            key = (compact["name"], arc_compact["pin"], arc_compact["related_pin"], arc_compact["timing_type"])
            verdict = "left out of the compact library" if key in left_out else "kept"
            for name, table in arc_compact["tables"].items():
                points = constraint_points(arc_psp["tables"][name], table)
                out += ["", f"{level} {compact['name']} {arc_label(arc_compact)} {name}", "",
                        f"Arc {verdict}.", "",
                        "| constrained slew (ns) | related slew (ns) | PSP (ps) | compact (ps) | difference (ps) | "
                        "PSP runs | compact runs |", "|---|---|---|---|---|---|---|"]
                for constrained, related, value_psp, value_compact, runs_psp, runs_compact in points:
                    runs += [count for count in (runs_psp, runs_compact) if count is not None]
                    out.append(f"| {constrained:g} | {'' if related is None else f'{related:g}'} | "
                               f"{1000 * value_psp:.2f} | {1000 * value_compact:.2f} | "
                               f"{1000 * (value_compact - value_psp):+.2f} | {runs_psp} | {runs_compact} |")
    return out, runs


def run_line(results):
    run = results["run"]
    return (f"`{run['command']}` at commit {run['commit']} on {run['date']}, with {run['workers']} workers in "
            f"{run['seconds']:.0f} s")


def kit_median_lines(full, path=None):
    """Median error of each full-run cell's delays and transitions against the kit's typical tables, at the kit's
    own grid points, for both model sets."""
    path = path or kit_tables.kit_liberty()
    found = kit_tables.read_cells(path, [cell["name"] for cell in full["results"]["psp"]])
    out = ["Median |afring - kit| / kit of every delay and transition table at the grid points of the kit's typical "
           "tables, the afring table interpolated there (project's own comparison; signoff's `reference` check judges "
           "the sample only):", "", "| cell | PSP median (%) | compact median (%) | points | arcs without a kit table |",
           "|---|---|---|---|---|"]
    for psp, compact in zip(full["results"]["psp"], full["results"]["compact"]):
        tables = found[psp["name"]]
        psp_median, points, skipped = kit_tables.median_error(psp, tables)
        compact_median, _, _ = kit_tables.median_error(compact, tables)
        missing = ", ".join(f"{related} to {pin} ({kind})" for pin, related, kind, _ in skipped) or "none"
        out.append(f"| {psp['name']} | {psp_median:.2f} | {compact_median:.2f} | {points} | {missing} |")
    return out


CHECK_KINDS = (("setup", "setup"), ("hold", "hold"), ("recovery", "recovery"), ("removal", "removal"),
               ("min_pulse_width", "pulse width"))


def worst_constraints(full):
    """{cell: {check kind: (difference, pin, table, constrained slew, related slew)}} of the compact constraint point
    farthest from PSP, in seconds, over every arc compared before writing, kept or left out."""
    worst = {}
    for cell, pin, _, timing_type, table, constrained, related, _, _, difference in full["constraint_differences"]:
        kind = next((kind for kind, _ in CHECK_KINDS if timing_type.startswith(kind)), None)
        if kind is None:
            raise ValueError(f"{cell}: {timing_type} of {pin} is no constraint")
        found = worst.setdefault(cell, {})
        if kind not in found or abs(difference) > abs(found[kind][0]):
            found[kind] = (difference, pin, table, constrained, related)
    return worst


def worst_constraint_lines(full):
    """A markdown table of each cell's largest compact constraint difference from PSP by check kind."""
    worst = worst_constraints(full)
    out = ["The largest compact minus PSP difference of each check kind, over every point of every constraint arc, "
           "kept or left out (pin, table and constrained by related slew in ns):", "",
           "| cell | " + " | ".join(label for _, label in CHECK_KINDS) + " |", "|---" * (len(CHECK_KINDS) + 1) + "|"]
    for cell in full_cells(full):
        entries = []
        for kind, _ in CHECK_KINDS:
            if kind not in worst.get(cell, {}):
                entries.append("none")
                continue
            difference, pin, table, constrained, related = worst[cell][kind]
            where = f"{constrained:g}" + ("" if related is None else f" by {related:g}")
            entries.append(f"{difference * 1e12:+.2f} ps ({pin}, {table.split('_')[0]}, {where})")
        out.append(f"| {cell} | " + " | ".join(entries) + " |")
    return out


def full_cells(full):
    """Names of the cells of a full run, in the order characterised."""
    return [cell["name"] for cell in full["results"]["psp"]]


def edge_source(results):
    """The source of the driver waveform of a characterisation's input edges, which its results must hold."""
    found = results.get("run", {}).get("waveform", {}).get("source")
    if not found:
        raise ValueError("the characterisation's results hold no driver waveform (run.waveform)")
    return found


def liberty_markdown(results, reports, corner, full=None, slow=""):
    """Median errors against the kit's tables from signoff's reports, the compact sample library against PSP, and the
    constraint tables of the full run where one is given."""
    out = [f"# Libraries at {corner}", "",
           f"The sample libraries under `liberty/sample/` are written by {run_line(results)}. Every table comes "
           "from the project's own ngspice runs of the kit's cell netlist, once with the PSP devices and once with the "
           "compact model. The kit's typical Liberty file gives the thresholds, the slew derating and the index grids "
           "of its delay, constraint and pulse-width templates, and nothing else. Every input edge of the benches is "
           f"the driver waveform that both libraries carry in their `normalized_driver_waveform` groups, "
           f"{edge_source(results)}, scaled to each slew. A pin's capacitance is the mean of the charge that it "
           "draws up to its input edge's 50% crossing over half the swing and the charge over the whole edge over the "
           "swing, at the first slew and the lightest load (user guide, Characterisation and Liberty). The sample "
           "holds the delays of both cells in full and the constraints of `sg13g2_dfrbp_1` at the fast corner of the "
           "grid.", "",
           "## Against the kit's tables", "",
           "signoff's `reference` check compares every delay and slew of a library with the kit's typical tables at the "
           "same points and reports the median error. The figures below are read from the `report.json` of the "
           "signoff runs that `make ci` or `make liberty-sample-update` makes right after this characterisation.", "",
           "| library | configuration | verdict | median error against the kit (%) | bound (%) |", "|---|---|---|---|---|"]
    for name, (library, data) in reports.items():
        figure = data["figures"].get(f"kit_median_error_{corner}_plain_pct")
        if figure is None:
            raise ValueError(f"signoff report of {name} has no kit_median_error_{corner}_plain_pct")
        out.append(f"| {library} | {name} | {data['verdict']} | {figure:.2f} | 25 |")
    extra = [(name, key, value) for name, (_, data) in reports.items() for key, value in sorted(data["figures"].items())
             if key.startswith(f"kit_median_error_{corner}_") and not key.endswith("_plain_pct")]
    if extra:
        out += ["", "| configuration | figure | value |", "|---|---|---|"]
        out += [f"| {name} | {key} | {value:.2f} |" for name, key, value in extra]

    out += ["", "## Compact sample against PSP", "",
            f"Before the compact library is written, every delay and slew point of every compact arc is compared with "
            f"the PSP value at the same point. A point misses when it is off by more than 5% and by more than 2 ps. "
            f"{results['points_over_bound']} of {results['points_compared']} points miss.", "",
            "| cell | arc | table | points | worst error (%) | at slew (ns) | at load (pF) | worst difference (ps) |",
            "|---|---|---|---|---|---|---|---|"]
    out += delay_rows(results)
    sections, runs = constraint_sections(results, "###")
    out += ["", "## Sample constraints against PSP", "",
            "Each constraint point is searched with PSP and then with the compact model, seeded from the PSP value. "
            "An arc is kept in the compact library when the difference plus 0.5 ps (the two searches' brackets) is "
            "within 3 ps at every point."] + sections
    out += ["", "| cell | figure | PSP | compact | difference (%) |", "|---|---|---|---|---|"]
    for psp, compact in zip(results["results"]["psp"], results["results"]["compact"]):
        for pin, figures in psp["pins"].items():
            for key, value in figures.items():
                other = compact["pins"][pin][key]
                out.append(f"| {psp['name']} | {pin} {key} (fF) | {1000 * value:.3f} | {1000 * other:.3f} | "
                           f"{100 * (other / value - 1):+.2f} |")
        for state, other in zip(psp["leakage"], compact["leakage"]):
            out.append(f"| {psp['name']} | leakage at {state['when']} (pW) | {state['value']:.2f} | {other['value']:.2f} | "
                       f"{100 * (other['value'] / state['value'] - 1):+.2f} |")
    states = {cell["name"]: len(cell["leakage"]) for cell in results["results"]["psp"]}
    for name, misses in results.get("leakage_left_out", {}).items():
        out.append(f"\nThe compact library carries no leakage of {name}, whose compact leakage misses PSP's by more "
                   f"than a factor of 1.35 in {len(misses)} of its {states[name]} states, because the compact model has "
                   f"no gate current (`miss:gate-leakage`).")
    out += ["", "## Grid", "",
            "The delay tables start from the kit's 7x7 grid and gained points where bilinear interpolation between "
            "points missed a simulated point between them by more than 5% and 2 ps. A missed grid cell gains a point "
            "only on the axis of its miss, which the midpoints of its edges show, and on both axes when neither edge "
            "misses alone. The clock or enable arcs, the data arcs of a latch and the clear arcs grow their grids "
            "apart.", "",
            "| cell | arc | slews | loads |", "|---|---|---|---|"]
    for cell in results["results"]["psp"]:
        for arc in cell["arcs"]:
            if not is_constraint(arc):
                table = next(iter(arc["tables"].values()))
                out.append(f"| {cell['name']} | {arc_label(arc)} | {len(table['index_1'])} | {len(table['index_2'])} |")
    out.append(f"\n{len(results['between_point_misses'])} between-point misses were left after the last round.")
    if slow:
        out.append(slow.rstrip("\n"))

    if full is not None:
        sections, runs = constraint_sections(full, "###")
        left = sorted(full["rows"].items())
        out += ["", "## Full tables", "",
                f"`make liberty` writes the full tables of {', '.join(f'`{cell}`' for cell in full_cells(full))} "
                f"with both model sets: {run_line(full)}. The "
                f"delay tables hold {full['points_compared']} compact points, of which {full['points_over_bound']} "
                f"miss PSP by more than 5% and 2 ps. The constraint tables are on the kit's 4x4 grid (constrained "
                f"slew by the slew of the clock or the latch enable) and the pulse widths at each slew of its grid. "
                f"A PSP search is seeded from the points before it along its column, and a compact search from the "
                f"PSP value at the same point.", "",
                f"The searches took {np.mean(runs):.1f} runs per point on average (PSP and compact together, the "
                f"far-value reference run of a point included), {min(runs)} at the least and {max(runs)} at the most.",
                "", "Arcs left out of the full compact library:", ""]
        out += [f"- `{key}` {reason}" for key, reason in left] or ["- none"]
        out += ["", *worst_constraint_lines(full)]
        out += ["", *kit_median_lines(full)]
        out += sections
    return "\n".join(out) + "\n"


def liberty_report_command(args, listed=None):
    """Write the library report from the bench results and signoff's reports of both sample libraries; returns the exit
    status and the pending row of the slow-slew misses (None to drop it) where fresh records are given. listed maps each
    key of the pending list to its reason."""
    results = json.loads(Path(args.results).read_text())
    reports = {}
    for name, library in (("sample_psp", LIBRARIES["psp"]), ("sample_katto", LIBRARIES["compact"])):
        path = Path(args.signoff) / name / "report.json"
        if not path.is_file():
            raise BenchError(f"{path} does not exist; run signoff run signoff/{name}.toml first")
        reports[name] = (f"{library}_{args.corner}", json.loads(path.read_text()))
    if args.pending and not args.slow:
        raise BenchError("--pending sets the row of the slow-slew records, so it needs --slow")
    rows = {}
    if args.slow:
        records = slow_records(args.slow)
        slow = "\n".join(slow_lines(records, listed or {}))
        rows[SLOW_ROW] = slow_row(records, listed or {})
    else:
        slow = slow_section(args.keep_slow) if args.keep_slow else ""
    full, kept = None, ""
    if args.full:
        if not Path(args.full).is_file():
            raise BenchError(f"{args.full} does not exist; run make liberty first")
        full = json.loads(Path(args.full).read_text())
    elif args.keep_full:
        kept = full_section(args.keep_full)
    Path(args.report).write_text(liberty_markdown(results, reports, args.corner, full, slow) + kept)
    runner.progress(f"wrote {args.report}")
    return 0, rows


def kept_section(path, heading, what, until=None):
    """One section of an earlier report, from its heading to the heading until or to the end, as it stands, with the
    run that it names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist, so it has no {what} section to keep")
    text = path.read_text()
    start = text.find(f"\n{heading}\n")
    if start < 0:
        raise BenchError(f"{path} holds no {what} section to keep")
    end = text.find(f"\n{until}\n", start) if until else -1
    return text[start:] if end < 0 else text[start:end + 1]


def full_section(path):
    """The full-table section of an earlier report."""
    return kept_section(path, FULL_HEADING, "full-table")


# Slow-slew constraint points of make constraints-slow

SLOW_HEADING = "## Slow-slew constraint points"
SLOW_ROW = "miss:slow-constraints"
FULL_HEADING = "## Full tables"
RECORD_KEYS = {"pin", "related_pin", "timing_type", "table", "constrained", "related", "psp", "compact", "difference"}


def slow_records(folder):
    """The records that 'afring constraints --results' wrote into a folder, all of one run's commit and corner."""
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise BenchError(f"{folder} holds no constraint records; run make constraints-slow")
    records = []
    for path in paths:
        try:
            data = json.loads(path.read_text())
            run, points = data["run"], data["points"]
            if not points or any(set(point) != RECORD_KEYS for point in points):
                raise KeyError("points")
            for point in points:
                if abs(point["compact"] - point["psp"] - point["difference"]) > 1e-15:
                    raise ValueError(f"difference {point['difference']!r} is not compact minus PSP")
            for key in ("command", "commit", "corner", "date", "edge"):
                run[key]
            data["cell"], data["point"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path} is no record of afring constraints ({error})") from None
        records.append(data)
    runs = {(record["run"]["commit"], record["run"]["corner"]) for record in records}
    if len(runs) != 1:
        raise BenchError(f"{folder} holds records of more than one commit or corner: {sorted(runs)}")
    return records


def listed_arcs(listed):
    """{(cell, related pin, pin, timing type)} of the arcs that stand left out of the full compact library, from the
    keys of the pending list."""
    found = set()
    for key in listed:
        if key.startswith("arc:katto:"):
            parts = key.removeprefix("arc:katto:").split("/")
            if len(parts) != 4:
                raise BenchError(f"pending row {key} does not name cell/related pin/pin/timing type")
            found.add(tuple(parts))
    return found


def slow_points(records, listed):
    """[(cell, point, verdict)] of every record's points; the verdict is 'holds', 'misses' or 'arc left out', the last
    for a miss on an arc that stands left out of the full compact library."""
    arcs = listed_arcs(listed)
    found = []
    for record in records:
        for point in record["points"]:
            if abs(point["difference"]) <= constraint.BOUND:
                verdict = "holds"
            elif (record["cell"], point["related_pin"], point["pin"], point["timing_type"]) in arcs:
                verdict = "arc left out"
            else:
                verdict = "misses"
            found.append((record["cell"], point, verdict))
    return found


def slow_where(point):
    return f"{point['constrained']:g} by {point['related']:g} ns"


def slow_lines(records, listed):
    """The report's section of the slow-slew constraint points."""
    found = slow_points(records, listed)
    cells = sorted({record["cell"] for record in records})
    runs = sorted({(record["cell"], tuple(record["point"]), record["run"]["command"]) for record in records})
    run = records[0]["run"]
    words = {"holds": "yes", "misses": "no", "arc left out": "no, arc left out of the full compact library"}
    out = ["", SLOW_HEADING, "",
           f"The constraint points of {' and '.join(f'`{cell}`' for cell in cells)} below were searched by the runs "
           f"below (`make constraints-slow`), with PSP and with the written sets of the model file, at commit "
           f"{run['commit']} on {run['date']} at {run['corner']}. "
           f"Every input edge is the driver waveform, {run['edge']}, scaled to each slew. A point misses when the "
           f"compact value is more than {constraint.BOUND * 1e12:g} ps from PSP's. The runs:", ""]
    out += [f"- `{command}`" for _, _, command in runs]
    out += ["", "| cell | arc | table | constrained by related slew | PSP (ps) | compact (ps) | difference (ps) | "
            f"within {constraint.BOUND * 1e12:g} ps |", "|---|---|---|---|---|---|---|---|"]
    for cell, point, verdict in found:
        out.append(f"| {cell} | {point['related_pin']} to {point['pin']} ({point['timing_type']}) | {point['table']} | "
                   f"{slow_where(point)} | {point['psp'] * 1e12:.2f} | {point['compact'] * 1e12:.2f} | "
                   f"{point['difference'] * 1e12:+.2f} | {words[verdict]} |")
    misses = sum(verdict == "misses" for _, _, verdict in found)
    left = sum(verdict == "arc left out" for _, _, verdict in found)
    out += ["", f"{misses} of {len(found)} points miss on arcs that the full compact library keeps"
            + (f", and {left} on arcs that it leaves out." if left else ".")]
    return out


def slow_row(records, listed):
    """The reason of the pending row of the slow-slew misses on arcs that the full compact library keeps, or None."""
    missed = [(cell, point) for cell, point, verdict in slow_points(records, listed) if verdict == "misses"]
    if not missed:
        return None
    run = records[0]["run"]
    names = "; ".join(f"{cell} {point['timing_type']} {point['table']} of {point['pin']} at {slow_where(point)} "
                      f"{point['difference'] * 1e12:+.2f} ps" for cell, point in missed)
    return (f"the compact setup and hold miss PSP's by more than {constraint.BOUND * 1e12:g} ps at {len(missed)} "
            f"slow-slew points of arcs that the full compact library keeps: {names} (make constraints-slow at "
            f"{run['corner']}, commit {run['commit']}, reports/liberty-tt.md)")


def slow_section(path):
    """The slow-slew section of an earlier report, which ends where the full-table section starts."""
    return kept_section(path, SLOW_HEADING, "slow-slew", FULL_HEADING)
