"""afring command line"""

import argparse
import datetime
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench, constraint, extract, katto, kit as kits, lengths, liberty, logic, pending, report, ring, \
    runner, sequence, substitute, sweep

DEVICES_NETLIST = "signoff/devices.spice"
CONSTANT_CURRENT = 1e-7  # A per square, for the constant-current threshold


def progress(message):
    print(message, file=sys.stderr, flush=True)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
        return head + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "outside git"


def model_header(kit, args):
    """The header that a command's decks include: signoff's or the given file, else the kit's corner library."""
    if not args.header:
        return kit.header(args.corner, args.temp)
    if not Path(args.header).is_file():
        raise kits.KitError(f"header {args.header} does not exist")
    return f'.include "{Path(args.header).resolve()}"'


def _extract_one(item):
    measured, band, body, cox, beta = item
    geometry = measured.geometry
    device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, cox, beta)
    result = extract.extract(measured, device, band, body)
    result["geometry"] = geometry
    result["cox"] = cox
    result["signed_vt"] = sweep.signed_threshold(geometry, result["four_step"]["vt"])
    result["cc_vt"] = extract.constant_current_threshold(measured.signed_vg, measured.signed_lin,
                                                         CONSTANT_CURRENT * geometry.width / geometry.length)
    result["shape_faults"] = extract.shape_faults(result["refined"], device)
    result["written_ok"] = extract.passes(result["written"]["above"], result["written"]["below"]) and not result["shape_faults"]
    result["run_folder"] = measured.run
    result["band_folder"] = band.run
    result["body_folder"] = next(iter(body.values())).run
    return result


def figures(results):
    """The figures that the extract spec rows bound, per device type."""
    values = {}
    for device in sorted({result["geometry"].device for result in results}):
        mine = [result for result in results if result["geometry"].device == device]
        written = [result for result in mine if result["written_ok"]]
        if written:
            values[f"{device}_above_vt_worst_pct"] = round(100 * max(result["written"]["above"] for result in written), 3)
            values[f"{device}_below_vt_worst_pct"] = round(100 * max(result["written"]["below"] for result in written), 3)
        values[f"{device}_held_out_points"] = sum(result["written"]["points"] for result in written)
        values[f"{device}_band_held_out_points"] = sum(result["written"]["band_points"] for result in written)
        values[f"{device}_low_vd_held_out_points"] = sum(result["written"]["low_vd_points"] for result in written)
        if written:
            values[f"{device}_body_above_vt_worst_pct"] = round(100 * max(result["body"]["above"] for result in written), 3)
            values[f"{device}_body_below_vt_worst_pct"] = round(100 * max(result["body"]["below"] for result in written), 3)
        values[f"{device}_body_held_out_points"] = sum(result["body"]["points"] for result in written)
        values[f"{device}_geometries_swept"] = len(mine)
        values[f"{device}_geometries_left_out"] = len(mine) - len(written)
        values[f"{device}_vt_cc_worst_mv"] = round(1000 * max(abs(result["signed_vt"] - result["cc_vt"]) for result in mine), 1)
    return values


def cell_region_figures(results, cells):
    """Worst cell-region errors of the geometries that the plan's cells use, per device type, in percent: held-out points
    over the three rows, and fit points over the rows that have them."""
    swept = {result["geometry"].name for result in results}
    missing = sorted(set(cells) - swept)
    if missing:
        raise extract.ExtractError(f"cell geometries {', '.join(missing)} were not swept")
    values = {}
    for device in sorted({result["geometry"].device for result in results if result["geometry"].name in cells}):
        mine = [result for result in results if result["geometry"].device == device and result["geometry"].name in cells]
        for kind, name in (("held", "cell_region_worst_pct"), ("fit", "cell_region_fit_worst_pct")):
            worst = [row[kind][0] for result in mine for row in result["cell_region"].values() if row[kind] is not None]
            values[f"{device}_{name}"] = round(100 * max(worst), 3)
        values[f"{device}_cell_geometries"] = len(mine)
    return values


def eq9_study(results):
    """Eq. 9 lines of the step 1 to 4 theta and b for each device and width."""
    groups = {}
    for result in results:
        geometry = result["geometry"]
        groups.setdefault((geometry.device, geometry.width, geometry.fingers), []).append(result)
    studies = []
    for (device, width, fingers), mine in sorted(groups.items()):
        if len({result["geometry"].length for result in mine}) < 2:
            continue
        four = [result["four_step"] for result in mine]
        line = lengths.eq9_lines([result["geometry"].length * 1e-6 for result in mine], [p["theta"] for p in four],
                                 [p["b"] for p in four], [p["mu0"] for p in four], mine[0]["cox"], width * 1e-6)
        studies.append(((device, width, fingers), line))
    return studies


def eq9_lines_text(studies):
    lines = ["## Eq. 9 lines", "",
             "theta and b of steps 1 to 4 against 1/LG (LG in um), and theta0, R and vsat from Eq. 9 with mu0 the mean over lengths.", "",
             "| device | W (um) | theta line | b line | theta0 (1/V) | R (ohm) | vsat (m/s) | mu0 (m2/Vs) |", "|---|---|---|---|---|---|---|---|"]
    for (device, width, fingers), line in studies:
        finger = f" ng={fingers}" if fingers > 1 else ""
        lines.append(f"| {device} | {width:g}{finger} | {line.theta_slope * 1e6:.4f}/LG + {line.theta_intercept:.4f} | "
                     f"{line.b_slope * 1e6:.4f}/LG + {line.b_intercept:.4f} | {line.theta0:.4f} | {line.r_ohm:.1f} | "
                     f"{line.vsat:.3g} | {line.mu0:.5f} |")
    return lines


def model_files(results, folder, corner, temp, run):
    folder.mkdir(parents=True, exist_ok=True)
    for model in sorted({result["geometry"].model for result in results}):
        mine = [result for result in results if result["geometry"].model == model]
        entries = []
        for result in mine:
            if not result["written_ok"]:
                continue
            geometry = result["geometry"]
            entries.append({
                "name": geometry.name, "w_um": geometry.width, "l_um": geometry.length, "ng": geometry.fingers,
                "refined": {key: float(value) for key, value in result["refined"].items()},
                "four_step": {key: float(value) for key, value in result["four_step"].items()},
                "fitted_by": {"vt": "step 1", "theta": "step 2", "b": "step 2", "mu0": "step 2", "delta": "step 3",
                              "eta": "step 4", "b0": "step 4", "b1": "step 4", "na": "from eta", "a_sub": "from eta",
                              "refined": "step 5", "gamma": "body run, eight parameters held", "phi": "from na"},
                "body": {"gamma": result["body"]["gamma"], "phi": result["body"]["phi"],
                         "held_out": {"above_pct": 100 * result["body"]["above"], "below_pct": 100 * result["body"]["below"],
                                      "points": result["body"]["points"]},
                         "thresholds": {f"{bias:g}": sweep.signed_threshold(geometry, vt)
                                        for bias, vt in sorted(result["body"]["thresholds"].items())}},
                "signed_vt": float(result["signed_vt"]),
                "signed_refined_vt": float(sweep.signed_threshold(geometry, result["refined"]["vt"])),
                "held_out": {form: {"above_pct": 100 * result[form]["above"], "below_pct": 100 * result[form]["below"],
                                    "points": result[form]["points"]} for form in report.FORMS},
            })
        data = {"device": model, "corner": corner, "temp": temp, "cox_f_per_m2": float(mine[0]["cox"]),
                "run": run, "geometries": entries}
        (folder / f"{model}.json").write_text(json.dumps(data, indent=1) + "\n")


def summary(results, path, run):
    """Every swept geometry, written or not, with its run folder, for plots and later stages."""
    entries = [{"name": result["geometry"].name, "model": result["geometry"].model, "w_um": result["geometry"].width,
                "l_um": result["geometry"].length, "ng": result["geometry"].fingers, "cox_f_per_m2": float(result["cox"]),
                "run_folder": str(Path(result["run_folder"]).resolve()),
                "band_folder": str(Path(result["band_folder"]).resolve()),
                "body_folder": str(Path(result["body_folder"]).resolve()), "written": bool(result["written_ok"]),
                "four_step": {key: float(value) for key, value in result["four_step"].items()},
                "refined": {key: float(value) for key, value in result["refined"].items()},
                "held_out": {form: {"above_pct": 100 * result[form]["above"], "below_pct": 100 * result[form]["below"]}
                             for form in report.FORMS}} for result in results]
    path.write_text(json.dumps({"run": run, "geometries": entries}, indent=1) + "\n")


LISTED = re.compile(r"(?<![\w])(lv_[np]mos_\S+) ([-\d.]+)% above, ([-\d.]+)% below((?:, [^;()]+)?)")

# Two decimals in the row, so a measured error may differ from it by rounding
LISTED_TOLERANCE_PCT = 0.006


def listed_figures(results, path):
    """1 for each device whose left-out geometries, errors and shape faults are exactly those of its pending row, else 0."""
    rows = {row.key: row.reason for row in pending.read(path)}
    values = {}
    for device in sorted({result["geometry"].device for result in results}):
        listed = {name: (float(above), float(below), faults.removeprefix(", ").strip())
                  for name, above, below, faults in LISTED.findall(rows.get(f"extract:spec:{device}_left_out", ""))
                  if name.startswith(device + "_")}
        measured = {result["geometry"].name: (100 * result["written"]["above"], 100 * result["written"]["below"],
                                              ", ".join(result.get("shape_faults", [])))
                    for result in results if result["geometry"].device == device and not result["written_ok"]}
        stale = sorted(name for name in set(listed) & set(measured)
                       if abs(listed[name][0] - measured[name][0]) > LISTED_TOLERANCE_PCT
                       or abs(listed[name][1] - measured[name][1]) > LISTED_TOLERANCE_PCT or listed[name][2] != measured[name][2])
        values[f"{device}_left_out_listed"] = int(set(listed) == set(measured) and not stale)
        if values[f"{device}_left_out_listed"] == 0:
            progress(f"{device}: left out but not listed {sorted(set(measured) - set(listed))}, "
                     f"listed but written {sorted(set(listed) - set(measured))}, listed with other errors {stale}")
    return values


def left_out_rows(results, run):
    rows = {}
    for device in sorted({result["geometry"].device for result in results}):
        missed = [result for result in results if result["geometry"].device == device and not result["written_ok"]]
        key = f"extract:spec:{device}_left_out"
        if not missed:
            rows[key] = None
            continue
        names = "; ".join(f"{result['geometry'].name} {100 * result['written']['above']:.2f}% above, "
                          f"{100 * result['written']['below']:.2f}% below"
                          + "".join(f", {fault}" for fault in result.get("shape_faults", [])) for result in missed)
        rows[key] = (f"{len(missed)} geometries miss a held-out bound and are left out of the model file: {names} "
                     f"(afring extract at {run['corner']}, commit {run['commit']})")
    return rows


def cmd_extract(args):
    started, source = time.time(), commit()
    kit = kits.Kit(args.kit)
    header = model_header(kit, args)
    netlist = Path(args.netlist)
    swept, cox_devices = sweep.read_netlist(netlist)
    types = {geometry.type for geometry in swept}
    if not types <= {geometry.type for geometry in cox_devices}:
        raise sweep.SweepError(f"{netlist} lacks a Cox device for every device type")
    include = f'.include "{netlist.resolve()}"'

    # Run the sweeps
    runs = Path(args.runs or f"build/runs/extract-{args.corner}")
    jobs = [sweep.dc_job(geometry, header, include, runs) for geometry in swept]
    jobs += [sweep.cv_job(geometry, header, include, runs) for geometry in cox_devices]
    progress(f"running {len(jobs)} ngspice decks on {args.workers} workers in {runs}")
    plots = runner.run_all(kit, jobs, args.workers)
    measured = [sweep.read_dc(geometry, plot, job[0]) for geometry, plot, job in zip(swept, plots, jobs)]
    coxes = {geometry.type: sweep.read_cv(geometry, plot, job[0])
             for geometry, plot, job in zip(cox_devices, plots[len(swept):], jobs[len(swept):])}

    # Run the band around each step 1 threshold
    thresholds = [extract.step_one(item) for item in measured]
    jobs = [sweep.band_job(geometry, vt, header, include, runs) for geometry, vt in zip(swept, thresholds)]
    progress(f"running {len(jobs)} band decks on {args.workers} workers")
    plots = runner.run_all(kit, jobs, args.workers)
    bands = [sweep.read_band(geometry, plot, job[0], vt) for geometry, plot, job, vt in zip(swept, plots, jobs, thresholds)]

    # Run the source-bulk sweeps
    jobs = [sweep.body_job(geometry, header, include, runs) for geometry in swept]
    progress(f"running {len(jobs)} body decks on {args.workers} workers")
    plots = runner.run_all(kit, jobs, args.workers)
    bodies = [sweep.read_body(geometry, plot, job[0]) for geometry, plot, job in zip(swept, plots, jobs)]
    simulated = time.time() - started

    # Fit every geometry
    beta = katto.thermal_beta(args.temp)
    progress(f"fitting {len(measured)} geometries")
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(_extract_one, [(item, band, body, coxes[item.geometry.type], beta)
                                                for item, band, body in zip(measured, bands, bodies)]))
    for result in results:
        progress(f"  {result['geometry'].name:24s} written {100 * result['written']['above']:5.2f}% / "
                 f"{100 * result['written']['below']:5.2f}%  {'written' if result['written_ok'] else 'left out'}, "
                 f"gamma {result['body']['gamma']:.3f} V^0.5 with {100 * result['body']['above']:5.2f}% / "
                 f"{100 * result['body']['below']:5.2f}% at VSB = {', '.join(f'{bias:g}' for bias in extract.BODY_HELD_ROWS)} V")

    # Write the model files and the report
    run = {"command": "afring " + " ".join(args.argv), "commit": source, "corner": args.corner, "temp": args.temp,
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers,
           "seconds": round(time.time() - started, 1), "simulation_seconds": round(simulated, 1)}
    cells = substitute.cell_geometries(args.cells or kit.folder / bench.KIT_CELLS, substitute.PLAN_CELLS)
    values = figures(results) | cell_region_figures(results, cells)
    if args.listed:
        values |= listed_figures(results, args.listed)
    studies = eq9_study(results)
    model_files(results, Path(args.out) / args.corner, args.corner, args.temp, run)
    summary(results, Path(args.out) / args.corner / "extraction.json", run)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report.markdown(results, run, values, eq9_lines_text(studies), cells))
    if args.pending:
        for key, reason in left_out_rows(results, run).items():
            pending.set_row(args.pending, key, reason)

    # Print the histograms and the figures
    for line in report.histogram_lines(results):
        print(line)
    for line in report.cell_region_lines(results, cells):
        print(line)
    for (device, width, fingers), line in studies:
        print(f"eq9 {device} W {width:g} um ng {fingers}: theta {line.theta_slope * 1e6:.4f}/LG + {line.theta_intercept:.4f}, "
              f"b {line.b_slope * 1e6:.4f}/LG + {line.b_intercept:.4f}, theta0 {line.theta0:.4f} /V, R {line.r_ohm:.1f} ohm, "
              f"vsat {line.vsat:.3g} m/s")
    for name, value in values.items():
        print(f"{name} = {value:g}")
    progress(f"extraction took {time.time() - started:.1f} s, of which {simulated:.1f} s simulation")
    return 0


def cmd_devices(args):
    swept, cox = sweep.table()
    Path(args.output).write_text(sweep.netlist_text(swept, cox))
    progress(f"wrote {len(swept)} geometries and {len(cox)} Cox devices to {args.output}")
    return 0


def cmd_ring(args):
    kit = kits.Kit(args.kit)
    header = model_header(kit, args)
    netlist = args.netlist or str(kit.folder / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    supplies = args.vdd or list(ring.SUPPLIES)
    runs = Path(args.runs or f"build/runs/ring-{args.corner}")
    if args.timing:
        jobs, _ = ring.bench_jobs(supplies[:1], header, netlist, Path(args.models) / args.corner, args.osdi, runs)
        rings = {side: jobs[supplies[0], side, "ring"] for side in ("psp", "compact")}
        progress(f"timing the rings at {supplies[0]:g} V, {args.timing} alternating runs each on one worker")
        medians = ring.timing(kit, rings, args.timing)
        for side, (wall, processor) in medians.items():
            print(f"{side}_ring_wall_s = {wall:.3f}")
            print(f"{side}_ring_processor_s = {processor:.3f}")
        print(f"wall_ratio = {medians['psp'][0] / medians['compact'][0]:.2f}")
        print(f"processor_ratio = {medians['psp'][1] / medians['compact'][1]:.2f}")
        return 0
    progress(f"running the ring and the transfer of {ring.CELL} at {', '.join(f'{vdd:g}' for vdd in supplies)} V "
             f"on {args.workers} workers in {runs}")
    results = ring.bench(kit, supplies, header, netlist, Path(args.models) / args.corner, args.osdi, runs, args.workers,
                         split=args.split)
    for entry in results:
        progress(f"  {entry['vdd']:.2f} V: period PSP {entry['psp']['ring'].period * 1e12:.2f} ps, "
                 f"compact {entry['compact']['ring'].period * 1e12:.2f} ps; trip point PSP {1000 * entry['psp']['trip']:.2f} mV, "
                 f"compact {1000 * entry['compact']['trip']:.2f} mV; ring wall time PSP {entry['psp']['ring_seconds']:.1f} s, "
                 f"compact {entry['compact']['ring_seconds']:.1f} s")
        for name, value in entry["figures"].items():
            print(f"{name} = {value:g}")
    if args.report:
        run = {"command": "afring " + " ".join(args.argv), "commit": commit(), "corner": args.corner,
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers}
        Path(args.report).write_text(report.ring_markdown(results, run))
    return 0


def cmd_charge(args):
    from . import cv

    run = {"command": "afring " + " ".join(args.argv), "commit": commit(), "corner": args.corner, "temp": args.temp,
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers}
    return cv.main(args, run, progress)


def bench_sides(kit, args, runs, cells):
    """The PSP side and the compact side of a cell bench, the compact one on the substituted cells."""
    header = model_header(kit, args)
    netlist = Path(args.netlist or kit.folder / bench.KIT_CELLS)
    runs.mkdir(parents=True, exist_ok=True)
    compact = runs / "compact_cells.spice"
    compact.write_text(substitute.substitute(netlist, cells, substitute.Models(Path(args.models) / args.corner)))
    if not Path(args.osdi).is_file():
        raise bench.BenchError(f"compiled model {args.osdi} does not exist; run make osdi")
    sides = {"psp": bench.Side("psp", header, f'.include "{netlist.resolve()}"'),
             "compact": bench.Side("compact", header, f'.include "{compact.resolve()}"',
                                   f"pre_osdi {Path(args.osdi).resolve()}")}
    return sides, netlist


LIBRARIES = {"psp": "afring_psp", "compact": "afring_katto"}


SAMPLE_CELLS = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


def constraint_grid(kit, args, slews):
    """(constrained slews, related slews, pulse slews): the fast corner of the grid in the sample, else the kit's."""
    if args.constraints == "full":
        return bench.kit_constraint_grid(kit.folder / bench.KIT_LIBERTY)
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


def cmd_characterise(args):
    started, source = time.time(), commit()
    kit = kits.Kit(args.kit)
    args.cell = args.cell or SAMPLE_CELLS
    thresholds, slews, loads = bench.kit_header(kit.folder / bench.KIT_LIBERTY)
    descriptions = liberty.load_descriptions()
    runs = Path(args.runs or f"build/runs/characterise-{args.corner}")
    sides, netlist = bench_sides(kit, args, runs, args.cell)
    grid = constraint_grid(kit, args, slews)
    seeds = committed_seeds(args, args.cell)
    progress(f"characterising {', '.join(args.cell)} with PSP and the compact model on {args.workers} workers in {runs}")
    results, missed, log = bench.characterise(kit, descriptions, args.cell, sides, args.vdd, thresholds, slews, loads,
                                              runs, args.workers, netlist, grid, seeds)
    simulated = time.time() - started
    for line in log:
        progress(f"  {line}")

    # Compare every compact table point with PSP and leave out the arcs that miss; the rows name the configuration
    configuration = "sample_katto" if args.constraints == "one" else "katto"
    label = (f"{LIBRARIES['compact']}_{args.corner} of afring characterise --constraints {args.constraints} at "
             f"{args.corner}, commit {source}")
    compared, over, left_out, rows = bench.left_out_arcs(results["psp"], results["compact"], configuration, label)
    differences = []
    for psp, compact in zip(results["psp"], results["compact"]):
        removed, constraint_rows, found = constraint.left_out(psp, compact, configuration, label)
        left_out += removed
        rows |= constraint_rows
        differences += [[psp["name"], *key, *point] for key, points in found.items() for point in points]
    # leave out the compact leakage of a cell whose states miss PSP's by more than the bound
    leakage_left_out = {}
    for psp, compact in zip(results["psp"], results["compact"]):
        misses = bench.leakage_misses(psp, compact)
        if misses:
            leakage_left_out[compact["name"]] = misses
            progress(f"  leakage of {compact['name']} left out of the compact library: "
                     + ", ".join(f"{when} {value:.1f} pW against PSP {target:.1f} pW ({100 * (ratio - 1):+.1f}%)"
                                 for when, target, value, ratio in misses))
    progress(f"compact against PSP: {over} of {compared} delay and slew points over the bound, "
             f"{len(differences)} constraint points compared, {len(left_out)} arcs left out")
    for cell, *miss in missed:
        progress(f"  between-point miss left after {bench.ADD_ROUNDS} rounds: {cell} {miss}")
    for key, reason in rows.items():
        progress(f"  {key}  {reason}")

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
           "constraints": args.constraints}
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
        progress(f"  {path} read by OpenSTA and Yosys with every cell and its group and no warning")
        map_gated(path, descriptions, out / f"{GATED_TOP}_{name}_{args.corner}.v")
    if args.pending:
        for key in [row.key for row in pending.read(args.pending) if row.key.startswith(f"arc:{configuration}:")]:
            pending.set_row(args.pending, key, None)
        for key, reason in rows.items():
            pending.set_row(args.pending, key, reason)
    print(f"points_compared = {compared}")
    print(f"points_over_bound = {over}")
    print(f"constraint_points_compared = {len(differences)}")
    print(f"arcs_left_out = {len(left_out)}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice = children.ru_utime + children.ru_stime
    progress(f"characterisation took {run['seconds']:.1f} s on {args.workers} workers; ngspice used {ngspice:.1f} s of "
             f"processor time, {100 * ngspice / (ngspice + own.ru_utime + own.ru_stime):.0f}% of the run's")
    return 0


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
        progress(f"  {GATED_DESIGN} not mapped onto {path}, which holds no latch or no clock gate")
        return None
    counts = liberty.map_gated_with_yosys(GATED_DESIGN, path, GATED_TOP, mapped)
    liberty.check_mapped_with_sta(mapped, path, GATED_TOP, GATED_CLOCK)
    used = ", ".join(f"{count} {cell}" for cell, count in counts.items())
    progress(f"  {GATED_DESIGN} mapped onto {path} with no unmapped cell ({used}), and read by OpenSTA with no warning")
    return counts


def grid_point(kit, point):
    """([constrained slew], [related slew], [pulse slew]) in ns at grid indices (constrained, related) of the kit's
    constraint template; the pulse width takes the constrained index of the kit's pulse-width template."""
    constrained, related, pulses = bench.kit_constraint_grid(kit.folder / bench.KIT_LIBERTY)
    first, second = point
    for index, axis, name in ((first, constrained, "constrained"), (second, related, "related")):
        if not -len(axis) <= index < len(axis):
            raise bench.BenchError(f"{name} slew index {index} lies outside the kit's {len(axis)}-point grid")
    if not -len(pulses) <= first < len(pulses):
        raise bench.BenchError(f"constrained slew index {first} lies outside the kit's {len(pulses)}-point pulse grid")
    return [constrained[first]], [related[second]], [pulses[first]]


def cmd_constraints(args):
    """Search the constraint point of the given timing types at one point of the kit's grid (by default its fast corner)
    with both model sets and apply the keep rule; exits 1 when an arc would be left out of the compact library."""
    kit = kits.Kit(args.kit)
    thresholds, slews, _ = bench.kit_header(kit.folder / bench.KIT_LIBERTY)
    descriptions = liberty.load_descriptions()
    runs = Path(args.runs or f"build/runs/constraints-{args.corner}")
    sides, netlist = bench_sides(kit, args, runs, [args.cell])
    description = descriptions[args.cell]
    arcs = [arc for arc in description["arcs"] if arc["timing_type"] in args.timing_type]
    if not arcs or len({arc["timing_type"] for arc in arcs}) != len(set(args.timing_type)):
        raise bench.BenchError(f"{args.cell} has no constraint arc of every type in {args.timing_type}")
    seeds = constraint.committed(args.seeds, args.cell) if args.seeds else {}
    constrained, related, pulses = grid_point(kit, args.point)
    benches = {side: constraint.Bench(kit, sides[side], args.cell, description, args.vdd, thresholds, runs, netlist,
                                      slews[0]) for side in sides}
    log = []
    tables = constraint.Tables(benches, arcs, args.workers, log).build(constrained, related, seeds, pulses)
    for line in log:
        progress(f"  {line}")
    cells = {side: {"name": args.cell, "arcs": [dict(arc, tables={name: tables.table(side, arc, name, pulses if
                                                                                       constraint.check_kind(arc) == "min_pulse_width"
                                                                                       else constrained, related)
                                                                   for name in arc["tables"]}) for arc in arcs]}
             for side in sides}
    removed, rows, found = constraint.left_out(cells["psp"], cells["compact"], "sample_katto",
                                               f"afring constraints at {args.corner}, commit {commit()}")
    for key, points in found.items():
        for name, constrained, related, psp, compact, difference in points:
            print(f"{key[2]} {name} of {key[0]}: PSP {psp * 1e12:.2f} ps, compact {compact * 1e12:.2f} ps, "
                  f"difference {difference * 1e12:+.2f} ps")
    for cell, pin, related, kind in removed:
        print(f"left out: {cell} {kind} of {pin} to {related}")
    for key, reason in rows.items():
        print(f"{key}  {reason}")
    return 1 if removed else 0


def cmd_compare(args):
    """Simulate PSP again at every point of the compact library's written arcs: delays and slews against 5% or 2 ps,
    constraints against 3 ps."""
    kit = kits.Kit(args.kit)
    data = json.loads(Path(args.results).read_text())
    thresholds, _, _ = bench.kit_header(kit.folder / bench.KIT_LIBERTY)
    descriptions = liberty.load_descriptions()
    left_out = {tuple(item) for item in data["left_out"]}
    runs = Path(args.runs or f"build/runs/compare-{args.corner}")
    header = model_header(kit, args)
    netlist = Path(args.netlist or kit.folder / bench.KIT_CELLS)
    sides = {"psp": bench.Side("psp", header, f'.include "{netlist.resolve()}"')}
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
            nodes, _ = bench.cell_nodes(name, description)
            characteriser = bench.Characteriser(kit, sides, name, nodes, args.vdd, thresholds, runs / name,
                                                args.workers, netlist)
            arcs = []
            for arc in written["arcs"]:
                table = next(iter(arc["tables"].values()))
                characteriser.run([("psp", rising, slew, load) for rising in (True, False)
                                   for slew in table["index_1"] for load in table["index_2"]])
                arcs.append(characteriser.result("psp", table["index_1"], table["index_2"],
                                                 {key: arc[key] for key in ("pin", "related_pin", "timing_type",
                                                                            "timing_sense")}))
        delays = dict(written, arcs=[arc for arc in written["arcs"] if "timing_sense" in arc])
        cell_compared, cell_over, worst = bench.compare(dict(cell, arcs=arcs), delays)
        compared, over = compared + cell_compared, over + cell_over
        for (pin, related, kind), miss in worst.items():
            progress(f"  {name} {related} to {pin} ({kind}): worst {miss}")
    print(f"points_compared = {compared}")
    print(f"points_over_bound = {over}")
    for kind, (points, beyond) in checks.items():
        print(f"{kind}_points_compared = {points}")
        print(f"{kind}_points_over_bound = {beyond}")
    return 0


def compare_sequential(kit, sides, name, description, written, psp_cell, args, thresholds, runs, netlist, checks):
    """PSP delay arcs of a cell with an ff, latch or clock_gate group on the written grid, with the constraint
    comparison counted into checks: every written compact constraint point against a fresh PSP search seeded from the
    characterisation's."""
    delays = [arc for arc in written["arcs"] if "timing_sense" in arc]
    arcs = []
    if delays:
        table = next(iter(delays[0]["tables"].values()))
        characteriser = bench.Sequential(kit, sides, name, description, args.vdd, thresholds, runs, args.workers,
                                         netlist, table["index_1"][0])
        chosen = characteriser.groups(table["index_1"], table["index_2"])
        characteriser.grids = {}
        for arc in delays:
            table = next(iter(arc["tables"].values()))
            characteriser.grids[characteriser.arc_group(arc)] = (table["index_1"], table["index_2"])
        characteriser.run([("psp", group, state, slew, load) for group, state in chosen
                           if group in characteriser.grids for slew in characteriser.grids[group][0]
                           for load in characteriser.grids[group][1]])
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
        for arc in constraints:
            table = next(iter(arc["tables"].values()))
            tables.build(table["index_1"], table.get("index_2", [None]), seeds, table["index_1"], [arc])
        for line in log:
            progress(f"  {line}")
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
                progress(f"  {name} {kind} {table_name} of {pin} at {constrained:g} ns: PSP again {psp * 1e12:.2f} ps, "
                         f"compact {compact * 1e12:.2f} ps, {difference * 1e12:+.2f} ps"
                         + (" over 3 ps" if beyond else ""))
    return arcs


def cmd_liberty_report(args):
    results = json.loads(Path(args.results).read_text())
    reports = {}
    for name, library in (("sample_psp", LIBRARIES["psp"]), ("sample_katto", LIBRARIES["compact"])):
        path = Path(args.signoff) / name / "report.json"
        if not path.is_file():
            raise bench.BenchError(f"{path} does not exist; run signoff run signoff/{name}.toml first")
        reports[name] = (f"{library}_{args.corner}", json.loads(path.read_text()))
    full = None
    if args.full:
        if not Path(args.full).is_file():
            raise bench.BenchError(f"{args.full} does not exist; run make liberty first")
        full = json.loads(Path(args.full).read_text())
    Path(args.report).write_text(report.liberty_markdown(results, reports, args.corner, full))
    progress(f"wrote {args.report}")
    return 0


def cmd_substitute(args):
    kit = kits.Kit(args.kit)
    netlist = args.netlist or str(kit.folder / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = substitute.substitute(netlist, args.cell, substitute.Models(Path(args.models) / args.corner))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    progress(f"wrote {', '.join(args.cell)} with the compact model to {args.output}")
    return 0


def cmd_plot(args):
    from . import plot

    paths = plot.main(Path(args.models) / args.corner, args.output, args.temp)
    progress(f"wrote {len(paths)} plots to {args.output}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="afring")
    commands = parser.add_subparsers(dest="command", required=True)

    def simulating(parser_, netlist_help, netlist_default=None):
        parser_.add_argument("--kit", default="ihp-sg13g2")
        parser_.add_argument("--corner", default="tt")
        parser_.add_argument("--temp", type=float, default=25.0)
        parser_.add_argument("--workers", type=int, default=runner.default_workers())
        parser_.add_argument("--netlist", default=netlist_default, help=netlist_help)
        parser_.add_argument("--header", help="model header to include in place of the kit's corner library")
        parser_.add_argument("--runs", help="folder for the run folders (default under build/runs)")

    run = commands.add_parser("extract", help="sweep the kit's devices and extract both parameter sets")
    simulating(run, "devices netlist, one subcircuit per geometry", DEVICES_NETLIST)
    run.add_argument("--out", default="build/models", help="model files go to OUT/CORNER/DEVICE.json")
    run.add_argument("--report", help="write the markdown report here")
    run.add_argument("--pending", help="rewrite the left-out rows of this pending list")
    run.add_argument("--listed", help="print whether the left-out geometries are exactly those that this pending list names")
    run.add_argument("--cells", help="cell netlist whose transistors of the plan's seven cells name the geometries of the "
                                     "cell-region figure (default the kit's sg13g2_stdcell.spice)")

    devices = commands.add_parser("devices", help="write the devices netlist from the geometry table")
    devices.add_argument("--output", default=DEVICES_NETLIST)

    rings = commands.add_parser("ring", help="run the inverter ring and transfer with PSP and with the compact model")
    simulating(rings, "cell netlist holding sg13g2_inv_1 (default the kit's)")
    rings.add_argument("--vdd", type=float, action="append", help="supply in V, repeated (default the five of the plan)")
    rings.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    rings.add_argument("--osdi", default="build/osdi/katto_mos.osdi")
    rings.add_argument("--report", help="write the markdown report here")
    rings.add_argument("--timing", type=int, default=0,
                       help="only time the PSP and compact rings at the first supply, this many alternating runs each")
    rings.add_argument("--split", action="store_true",
                       help="split the period error into the parts of the current and the charges by two more rings")

    fitting = commands.add_parser("charge", help="run the C-V sweeps of the cell geometries and fit the charge model")
    fitting.add_argument("--kit", default="ihp-sg13g2")
    fitting.add_argument("--corner", default="tt")
    fitting.add_argument("--temp", type=float, default=25.0)
    fitting.add_argument("--workers", type=int, default=2)
    fitting.add_argument("--netlist", default=DEVICES_NETLIST, help="devices netlist, one subcircuit per geometry")
    fitting.add_argument("--models", default="build/models",
                         help="reads MODELS/CORNER/DEVICE.json and writes MODELS/CORNER/charge-DEVICE.json")
    fitting.add_argument("--runs", help="folder for the run folders (default build/runs/charge-CORNER)")
    fitting.add_argument("--report", help="write the markdown report here")

    characterising = commands.add_parser("characterise", help="characterise cells with PSP and the compact model and write Liberty")
    comparing = commands.add_parser("compare", help="run PSP again at every point of the compact library's arcs")
    for parser_ in (characterising, comparing):
        simulating(parser_, "cell netlist (default the kit's sg13g2_stdcell.spice)")
        parser_.add_argument("--vdd", type=float, default=1.2)
    characterising.add_argument("--cell", action="append",
                                help="cell of afring/cells.toml, repeated (default sg13g2_inv_1 and sg13g2_dfrbp_1)")
    characterising.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    characterising.add_argument("--osdi", default="build/osdi/katto_mos.osdi")
    characterising.add_argument("--out", default="build/liberty/sample", help="folder of the libraries and bench results")
    characterising.add_argument("--pending", help="rewrite the arc rows of the compact library in this pending list")
    characterising.add_argument("--constraints", choices=("one", "full"), default="one",
                                help="constraint tables at the fast corner of the grid only (the sample) or on the kit's grid")
    characterising.add_argument("--seeds", help="committed PSP library whose constraint values seed the PSP searches of "
                                                "the sample (default liberty/sample/afring_psp_CORNER.lib)")

    checking = commands.add_parser("constraints", help="search constraint points at one grid point with both model "
                                                        "sets and fail when the keep rule leaves an arc out")
    simulating(checking, "cell netlist (default the kit's sg13g2_stdcell.spice)")
    checking.add_argument("--vdd", type=float, default=1.2)
    checking.add_argument("--cell", default="sg13g2_dfrbp_1")
    checking.add_argument("--timing-type", action="append", required=True, help="constraint timing type, repeated")
    checking.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    checking.add_argument("--osdi", default="build/osdi/katto_mos.osdi")
    checking.add_argument("--seeds", help="committed PSP library whose constraint values seed the PSP searches")
    checking.add_argument("--point", type=int, nargs=2, default=(0, 0), metavar=("CONSTRAINED", "RELATED"),
                          help="indices into the kit's constraint grid, -1 the last (default 0 0, the fast corner)")
    comparing.add_argument("--results", default="build/liberty/sample/results_tt.json")

    reporting = commands.add_parser("liberty-report", help="write the sample library report from signoff's reports")
    reporting.add_argument("--corner", default="tt")
    reporting.add_argument("--results", default="build/liberty/sample/results_tt.json")
    reporting.add_argument("--signoff", default="build/signoff", help="folder of signoff's configuration folders")
    reporting.add_argument("--report", default="reports/liberty-tt.md")
    reporting.add_argument("--full", help="results of the full tables of 'make liberty'")

    substituting = commands.add_parser("substitute", help="replace the kit's transistors of cells with the compact model")
    substituting.add_argument("--kit", default="ihp-sg13g2")
    substituting.add_argument("--corner", default="tt")
    substituting.add_argument("--netlist", help="cell netlist (default the kit's sg13g2_stdcell.spice)")
    substituting.add_argument("--cell", action="append", required=True, help="subcircuit to substitute, repeated")
    substituting.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    substituting.add_argument("--output", required=True)

    drawing = commands.add_parser("plot", help="draw model against PSP and the Eq. 9 lines as PNG files")
    drawing.add_argument("--models", default="build/models")
    drawing.add_argument("--corner", default="tt")
    drawing.add_argument("--temp", type=float, default=25.0)
    drawing.add_argument("--output", default="build/plots")

    listing = commands.add_parser("pending", help="print the pending list and refuse accuracy gates on it")
    listing.add_argument("rest", nargs=argparse.REMAINDER)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        if args.command == "pending":
            return pending.main(args.rest)
        return {"extract": cmd_extract, "devices": cmd_devices, "plot": cmd_plot, "ring": cmd_ring,
                "charge": cmd_charge, "substitute": cmd_substitute, "characterise": cmd_characterise,
                "compare": cmd_compare, "liberty-report": cmd_liberty_report,
                "constraints": cmd_constraints}[args.command](args)
    except (kits.KitError, sweep.SweepError, runner.RunError, extract.ExtractError, pending.PendingError,
            ring.RingError, substitute.SubstituteError, bench.BenchError, liberty.LibertyError,
            constraint.ConstraintError, sequence.SequenceError, logic.LogicError) as problem:
        print(f"afring {args.command}: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
