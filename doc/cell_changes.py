#!/usr/bin/env python3
"""Change table of the cell region"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from afring.device import extract, katto, sweep
from afring.spice import raw, runner

# (name, switches): weight is the bound whose inverse weights the fit points of the cell region in step 5 (of the
# device type named by device, else of both), low the lower bridge edge in units of 1/beta, body_slope lets eta follow
# the body factor, dibl the VD factor of Eq. 14
CHANGES = [
    ("written form as landed", {}),
    ("step 5 weight 1/17.5% in the cell region", dict(weight=0.175)),
    ("step 5 weight 1/15% in the cell region", dict(weight=0.15)),
    ("step 5 weight 1/12.5% in the cell region", dict(weight=0.125)),
    ("step 5 weight 1/10% in the cell region", dict(weight=0.10)),
    ("step 5 weight 1/15% in the cell region of sg13_lv_nmos only", dict(weight=0.15, device="sg13_lv_nmos")),
    ("step 5 weight 1/5% in the cell region (the stretch bound)", dict(weight=0.05)),
    ("lower bridge edge at -3/beta", dict(low=3.0)),
    ("lower bridge edge at -4/beta", dict(low=4.0)),
    ("slope factor eta following the body factor", dict(body_slope=True)),
    ("Eq. 14 drain factor b0 exp(b1 VD / b0)", dict(dibl="exp")),
]

SLOW = Path(__file__).resolve().parent / "cell_changes_slow.json"
DIFFERENCE = re.compile(r"^(setup_rising|hold_rising) (rise_constraint|fall_constraint) of D: PSP ([-\d.]+) ps, "
                        r"compact ([-\d.]+) ps, difference ([-+\d.]+) ps$", re.M)


class ExtractFailure(RuntimeError):
    pass


def weights(bound):
    """Step 5 weights with the cell region weighted by 1/bound, or the gate's weights where bound is None."""
    if bound is None:
        return extract.gate_weights
    low, high, gate = *extract.CELL_REGION, extract.gate_weights

    def weigh(vgt):
        inside = (vgt >= low) & (vgt < high)
        return np.where(inside, 1 / bound, gate(vgt))
    return weigh


class Form:
    """The written form of katto.written with the changes of one row."""

    def __init__(self, low=2.0, body_slope=False, dibl="linear", weight=None, device=None):
        self.low, self.body_slope, self.dibl = low, body_slope, dibl

    def below(self, ai, p, beta, eta, vgt, vd):
        if self.dibl == "exp":
            b0 = p["b0"]
            return (ai * (p["a_sub"] / beta**2) * b0 * np.exp(p["b1"] * vd / b0) * (1 - np.exp(-beta * vd))
                    * np.exp(beta / eta * vgt))
        return katto.eq14(ai, p["a_sub"], eta, p["b0"], p["b1"], beta, vgt, vd)

    def __call__(self, p, device, vg, vd, vsb=0.0):
        ai, beta = device.ai(p["mu0"]), device.beta
        vg, vd, vsb = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float), np.asarray(vsb, float))
        reverse = vd < 0
        vsb = np.where(reverse, vsb + vd, vsb)
        vgt = np.where(reverse, vg - vd, vg) - p["vt"]
        eta = np.full(vgt.shape, float(p["eta"]))
        if p.get("gamma", 0.0):
            vgt = vgt - katto.body_shift(p["gamma"], p["phi"], vsb)
            if self.body_slope:
                eta = 1 + (p["eta"] - 1) * np.sqrt(katto._floored(p["phi"]) / katto._floored(p["phi"] + vsb))
        vd = np.abs(vd)
        lower, upper = -self.low / beta, 2 / beta
        share = np.clip((vgt - lower) / (upper - lower), 0, 1)
        weak = vgt < lower
        strong = ~weak & (share == 1)
        bridge = ~weak & ~strong
        current = np.empty_like(vgt)
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            current[weak] = self.below(ai, p, beta, eta[weak], vgt[weak], vd[weak])
            current[strong] = katto.written_above(ai, p, beta, vgt[strong], vd[strong])
            near = np.maximum(vd[bridge], katto.RATIO_VD)
            edge = np.full_like(near, lower)
            ratio = np.log(self.below(ai, p, beta, eta[bridge], edge, near) / katto.written_above(ai, p, beta, edge, near))
            fade = share[bridge] * share[bridge] * (3 - 2 * share[bridge])
            current[bridge] = katto.written_above(ai, p, beta, vgt[bridge], vd[bridge]) * np.exp((1 - fade) * ratio)
        return np.where(reverse, -current, current)


def read_runs(entry):
    geometry = sweep.Geometry(entry["model"], entry["w_um"], entry["l_um"], entry["ng"])
    folder, band_folder, body_folder = (Path(entry[key]) for key in ("run_folder", "band_folder", "body_folder"))
    measured = sweep.read_dc(geometry, {name: raw.read(folder / name) for name in ("lin.raw", "out.raw")}, folder)
    vt = extract.step_one(measured)
    band = sweep.read_band(geometry, {name: raw.read(band_folder / name) for name in ("band_low.raw", "band.raw", "low.raw")},
                           band_folder, vt)
    body = sweep.read_body(geometry, {"body.raw": raw.read(body_folder / "body.raw")}, body_folder)
    return geometry, measured, band, body


def fit_figures(item):
    """Per change: (worst weighted fit error, worst fit error above, below, shape faults, cell region at VSB = 0 and at
    the first body fit row) of one geometry on fit points."""
    entry, changes = item
    geometry, measured, band, body = read_runs(entry)
    device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, entry["cox_f_per_m2"], katto.thermal_beta(25))
    four = extract.four_steps(measured, device)
    vt = extract.step_one(measured)
    data, _ = extract.split(measured, band, vt)
    row_bias = extract.BODY_FIT_ROWS[0]
    row = body[row_bias]
    row_points = extract.points(row, extract.fit_mask(row), extract.step_one(row))
    values = []
    for _, switches in changes:
        mine = switches.get("device", entry["model"]) == entry["model"]
        form, weigh = Form(**switches), weights(switches.get("weight") if mine else None)
        refined, worst = extract.refine(four, data, device, form, weigh)
        gamma, phi, _, _ = extract.fit_body(refined, device, body, form, weigh)
        refined = dict(refined, gamma=gamma, phi=phi)
        error = form(refined, device, data.vg, data.vd) / data.current - 1
        inside = data.vgt >= extract.GATE_FLOOR
        above = float(np.abs(error[inside & (data.vgt >= 0)]).max())
        below = float(np.abs(error[inside & (data.vgt < 0)]).max())
        row_error = form(refined, device, row_points.vg, row_points.vd, row_bias) / row_points.current - 1
        values.append((worst, above, below, len(extract.shape_faults(refined, device, form)),
                       extract.region_worst(error, data.vgt, data.vg, data.vd)[0],
                       extract.region_worst(row_error, row_points.vgt, row_points.vg, row_points.vd)[0]))
    return values


def slow_run(name, args):
    """Extract with the change's weights, play the model back in the slow-slew point of sg13g2_dfrbp_1 and record the
    setup and hold differences."""
    switches = dict(CHANGES)[name]
    if set(switches) - {"weight", "device"}:
        raise SystemExit(f"{name}: only a change of the step 5 weights plays back in the Verilog-A model as it is")
    from afring import cli
    changed, gate, original = weights(switches.get("weight")), extract.gate_weights, extract.extract

    # the change's weights for the geometries of its device type, the gate's for the others
    def extract_one(measured, *rest):
        mine = switches.get("device", measured.geometry.model) == measured.geometry.model
        extract.gate_weights = changed if mine else gate
        return original(measured, *rest)
    extract.extract = extract_one

    # every refined set with no shape fault is written, so that the held-out gate plays no part in choosing a change
    extract.passes = lambda above, below: True
    folder = Path(args.build) / re.sub(r"\W+", "_", name).strip("_")
    if cli.main(["extract", "--corner", args.corner, "--workers", str(args.workers), "--out", str(folder / "models"),
                 "--runs", str(folder / "runs-extract")]) != 0:
        raise ExtractFailure(f"{name}: the extraction failed")
    for charge in sorted(Path(args.models).glob("charge-*.json")):
        shutil.copy(charge, folder / "models" / args.corner / charge.name)
    done = subprocess.run([sys.executable, "-m", "afring", "constraints", "--cell", "sg13g2_dfrbp_1", "--timing-type",
                           "setup_rising", "--timing-type", "hold_rising", "--point", "-1", "0", "--workers",
                           str(args.workers), "--models", str(folder / "models"), "--runs", str(folder / "runs"),
                           "--seeds", args.seeds], capture_output=True, text=True)
    found = {f"{kind} {table}": float(difference) for kind, table, _, _, difference in DIFFERENCE.findall(done.stdout)}
    if len(found) == 4:
        result = {"differences_ps": found}
    else:
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "no difference printed"
        result = {"not_measured": reason}
    data = json.loads(SLOW.read_text()) if SLOW.is_file() else {}
    data[name] = dict(result, commit=runner.commit(), command=f"doc/cell_changes.py --slow '{name}'")
    SLOW.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    print(json.dumps(data[name], indent=1))
    return 0


def slow_cells(name, slow):
    found = slow.get(name)
    if found is None:
        return ["not run"] * 2
    if "not_measured" in found:
        return [f"not measured: {found['not_measured']}", "-"]
    values = {key: f"{value:+.2f}" for key, value in found["differences_ps"].items()}
    return [f"{values['hold_rising fall_constraint']} / {values['hold_rising rise_constraint']}",
            f"{values['setup_rising fall_constraint']} / {values['setup_rising rise_constraint']}"]


def main():
    parser = argparse.ArgumentParser(description="Measure each change for the cell region on fit points.")
    parser.add_argument("--models", default="build/models/tt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--kit-cells", help="cell netlist (default the kit's sg13g2_stdcell.spice)")
    parser.add_argument("--output", default="doc/cell_changes.rst")
    parser.add_argument("--slow", help="name of a change kept on fit points: run its slow-slew point of sg13g2_dfrbp_1")
    parser.add_argument("--build", default="build/cell_changes", help="model sets and runs of --slow")
    parser.add_argument("--seeds", default="build/liberty/full/afring_psp_tt.lib", help="PSP library that seeds --slow")
    args = parser.parse_args()
    if args.slow:
        return slow_run(args.slow, args)

    from afring.spice import kit as kits
    from afring.spice.kit import KIT_CELLS
    cells = sweep.cell_geometries(args.kit_cells or kits.Kit().folder / KIT_CELLS, extract.PLAN_CELLS)
    summary = json.loads((Path(args.models) / "extraction.json").read_text())
    entries = summary["geometries"]
    print(f"refining {len(entries)} geometries with {len(CHANGES)} changes on {args.workers} workers", file=sys.stderr)
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        table = np.array(list(pool.map(fit_figures, [(entry, CHANGES) for entry in entries])))
    in_cells = np.array([entry["name"] in cells for entry in entries])
    slow = json.loads(SLOW.read_text()) if SLOW.is_file() else {}
    landed = None
    lines = [f".. Generated by doc/cell_changes.py from the extraction run of commit {summary['run']['commit']} "
             f"({summary['run']['date']}) and doc/cell_changes_slow.json; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Change (each alone)", "     - Worst weighted fit error", "     - Worst fit error above / below (%)",
             "     - Geometries with a fit point past a bound or a shape fault",
             f"     - Cell region on fit points, VSB = 0 / {extract.BODY_FIT_ROWS[0]:g} V (%)", "     - Kept on fit points",
             "     - Slow hold, stored 1 / stored 0 (ps)", "     - Slow setup, stored 0 / stored 1 (ps)"]
    for index, (name, _) in enumerate(CHANGES):
        worst, above, below, faults, cell0, cell2 = (table[:, index, column] for column in range(6))
        outside = int(((above > extract.BOUNDS["above"]) | (below > extract.BOUNDS["below"]) | (faults > 0)).sum())
        region = max(cell0[in_cells].max(), cell2[in_cells].max())
        if landed is None:
            landed, verdict = region, "as landed"
        elif outside:
            verdict = "no: fit points past a bound"
        elif region >= landed:
            verdict = "no: cell region not lower"
        else:
            verdict = "yes"
        hold, setup = slow_cells(name, slow)
        lines += [f"   * - {name}", f"     - {worst.max():.4f}", f"     - {100 * above.max():.2f} / {100 * below.max():.2f}",
                  f"     - {outside} of {len(entries)}", f"     - {100 * cell0[in_cells].max():.2f} / {100 * cell2[in_cells].max():.2f}",
                  f"     - {verdict}", f"     - {hold}", f"     - {setup}"]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
