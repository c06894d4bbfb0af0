"""Extraction report"""

import dataclasses

import numpy as np

BINS = (0, 1, 2, 5, 10, 20, 50, np.inf)
FORMS = ("reference", "written")


@dataclasses.dataclass(frozen=True)
class Limits:
    """The extraction's bounds, regions and bias rows that the report states."""
    regions: tuple
    bounds: dict
    gate_floor: float
    coverage_band: float
    coverage_vd: float
    body_fit_rows: tuple
    body_held_rows: tuple
    cell_biases: tuple
    cell_region: tuple
    plan_cells: tuple
    gate_low_vd: float


def bin_labels():
    return [f"{low:g}-{high:g}%" if np.isfinite(high) else f">{low:g}%" for low, high in zip(BINS[:-1], BINS[1:])]


def histogram(errors):
    counts, _ = np.histogram(100 * np.abs(np.asarray(errors, float)), bins=BINS)
    return [int(count) for count in counts]


def histograms(results, limits):
    """{(device, form, region): counts} over the held-out points of every swept geometry."""
    table = {}
    for device in sorted({result["geometry"].device for result in results}):
        for form in FORMS:
            for region in limits.regions:
                errors = [result[form]["held"]["error"][result[form]["held"]["region"] == region]
                          for result in results if result["geometry"].device == device]
                table[device, form, region] = histogram(np.concatenate(errors) if errors else [])
    return table


def subsets(held, limits):
    """Masks of the held-out points in the threshold band and at drain voltages under the VT line."""
    vgt, vd = held["vgt"], held["vd"]
    return {"band": (vgt >= 0) & (vgt < limits.coverage_band), "low VD": vd < limits.coverage_vd - 1e-9}


def subset_table(results, limits):
    """{(device, subset): (counts, written worst above %, written worst below %)} of the written form."""
    table = {}
    for device in sorted({result["geometry"].device for result in results}):
        mine = [result for result in results if result["geometry"].device == device]
        for name in ("band", "low VD"):
            errors, above, below = [], [], []
            for result in mine:
                held = result["written"]["held"]
                pick = subsets(held, limits)[name]
                errors.append(held["error"][pick])
                if result["written_ok"]:
                    above.append(held["error"][pick & (held["vgt"] >= 0)])
                    below.append(held["error"][pick & (held["vgt"] < 0)])
            worst = [f"{100 * np.abs(np.concatenate(part)).max():.2f}" if np.concatenate(part or [[]]).size else "-"
                     for part in (above, below)]
            table[device, name] = (histogram(np.concatenate(errors)), *worst)
    return table


def body_table(results, limits):
    """{(device, VSB): (counts over every swept geometry, written worst above %, written worst below %)}."""
    table = {}
    for device in sorted({result["geometry"].device for result in results}):
        mine = [result for result in results if result["geometry"].device == device]
        for bias in limits.body_held_rows:
            rows = [(result, result["body"]["held"]["vsb"] == bias) for result in mine]
            errors = np.concatenate([result["body"]["held"]["error"][pick] for result, pick in rows])
            worst = []
            for region in (np.greater_equal, np.less):
                parts = [result["body"]["held"]["error"][pick & region(result["body"]["held"]["vgt"], 0)]
                         for result, pick in rows if result["written_ok"]]
                joined = np.concatenate(parts) if parts else np.array([])
                worst.append(f"{100 * np.abs(joined).max():.2f}" if joined.size else "-")
            table[device, bias] = (histogram(errors), *worst)
    return table


def histogram_lines(results, limits):
    labels = bin_labels()
    lines = [f"{'device':10s} {'form':9s} {'region':13s} " + " ".join(f"{label:>8s}" for label in labels)]
    for (device, form, region), counts in histograms(results, limits).items():
        lines.append(f"{device:10s} {form:9s} {region:13s} " + " ".join(f"{count:8d}" for count in counts))
    return lines


def _region(found):
    return "-" if found is None else f"{100 * found[0]:.2f}"


def _where(found):
    return "-" if found is None else f"{found[1]:+.3f} / {found[3]:.4g}"


def cell_region_lines(results, cells, limits):
    """One printed line per cell geometry: the worst cell-region error on held-out and on fit points at each bias."""
    lines = []
    for result in results:
        name = result["geometry"].name
        if name not in cells:
            continue
        rows = result["cell_region"]
        held = ", ".join(f"{_region(rows[bias]['held'])}% at VSB = {bias:g} V" for bias in limits.cell_biases)
        fit = ", ".join(f"{_region(rows[bias]['fit'])}% at VSB = {bias:g} V" for bias in limits.cell_biases
                        if rows[bias]["fit"] is not None)
        lines.append(f"cell region {name}: held-out {held}; fit {fit}")
    return lines


def cell_region_markdown(results, cells, limits):
    low, high = limits.cell_region
    out = ["## Cell region", "",
           f"Worst |I_model - I_PSP| / I_PSP of the written form for {low:g} V <= VGt < {high:g} at VSB = "
           f"{', '.join(f'{bias:g}' for bias in limits.cell_biases)} V, on the geometries that the transistors of the "
           f"plan's seven cells ({', '.join(limits.plan_cells)}) use, read from the kit's cell netlist. Each row's VGt "
           "comes from its own step 1 threshold. The VSB = 0 points are those of the first run and the band run; the body "
           f"row at {limits.body_held_rows[0]:g} V is a held-out row with no fit point, and the row at "
           f"{limits.body_fit_rows[0]:g} V a fit row of the body factor, whose lattice points are fit points. "
           "The stretch row of the specification bounds the held-out figure at 5%; it decides nothing about which "
           "geometry is written. 'Where' gives VGt / VD in volts of the worst held-out point.", "",
           "| geometry | cells using it | " + " | ".join(f"held-out {bias:g} V (%)" for bias in limits.cell_biases) + " | "
           + " | ".join(f"where at {bias:g} V" for bias in limits.cell_biases) + " | fit 0 V (%) | fit "
           f"{limits.body_fit_rows[0]:g} V (%) |", "|---" * (4 + 2 * len(limits.cell_biases)) + "|"]
    for result in results:
        name = result["geometry"].name
        if name not in cells:
            continue
        rows = result["cell_region"]
        out.append(f"| {name} | {len(cells[name])} | "
                   + " | ".join(_region(rows[bias]["held"]) for bias in limits.cell_biases) + " | "
                   + " | ".join(_where(rows[bias]["held"]) for bias in limits.cell_biases) + " | "
                   f"{_region(rows[0.0]['fit'])} | {_region(rows[limits.body_fit_rows[0]]['fit'])} |")
    return out


def markdown(results, run, figures, limits, lines_eq9=(), cells=None):
    labels = bin_labels()
    out = [f"# Drain-current extraction at {run['corner']}", "",
           f"Written by `afring extract` (`{run['command']}`) at commit {run['commit']} on {run['date']}, "
           f"with {run['workers']} workers in {run['seconds']:.0f} s. "
           "Errors are |I_model - I_PSP| / I_PSP on the held-out points of both DC runs (the 25 mV grid and the band run), "
           "with VGt taken from the step 1 threshold. "
           f"A geometry is written when its written form stays within {100 * limits.bounds['above']:g}% above threshold "
           f"and {100 * limits.bounds['below']:g}% for {limits.gate_floor:g} V <= VGt < 0 on the rows from "
           f"{1000 * limits.gate_low_vd:g} mV up. Below threshold the held-out rows under {1000 * limits.gate_low_vd:g} mV "
           "are judged apart: they decide nothing about which geometry is written, and the written geometries that "
           "miss the bound there stand in the pending row `r1:gate-low-vd`.", "",
           "## Geometries", "",
           "| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | "
           f"written below, VD < {1000 * limits.gate_low_vd:g} mV (%) | held-out points | written |",
           "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        geometry = result["geometry"]
        low = result["written"]["low_vd"]
        out.append(f"| {geometry.name} | {result['signed_vt']:.3f} | {100 * result['reference']['above']:.1f} | "
                   f"{100 * result['reference']['below']:.1f} | {100 * result['written']['above']:.2f} | "
                   f"{100 * result['written']['below']:.2f} | {'-' if low is None else f'{100 * low[0]:.2f}'} | "
                   f"{result['written']['points']} | {'yes' if result['written_ok'] else 'no'} |")
    out += ["", "## Gate figures", "", "| figure | value |", "|---|---|"]
    out += [f"| {name} | {value:g} |" for name, value in figures.items()]
    out += ["", "## Held-out error histograms", "",
            "Point counts by |error| over every swept geometry, written or not.", "",
            "| device | form | region | " + " | ".join(labels) + " |", "|---" * (3 + len(labels)) + "|"]
    for (device, form, region), counts in histograms(results, limits).items():
        out.append(f"| {device} | {form} | {region} | " + " | ".join(str(count) for count in counts) + " |")
    out += ["", "## Threshold band and low drain voltages", "",
            f"Held-out points of the written form with 0 <= VGt < {1000 * limits.coverage_band:g} mV (band) and with "
            f"VD < {1000 * limits.coverage_vd:g} mV (low VD), counted over every swept geometry; the worst errors are "
            "over the written geometries. Most of these points come from the band run.", "",
            "| device | points | written worst above (%) | written worst below (%) | " + " | ".join(labels) + " |",
            "|---" * (4 + len(labels)) + "|"]
    for (device, name), (counts, above, below) in subset_table(results, limits).items():
        out.append(f"| {device} | {name} | {above} | {below} | " + " | ".join(str(count) for count in counts) + " |")
    if all("body" in result for result in results):
        gammas = {device: [result["body"]["gamma"] for result in results if result["geometry"].device == device and result["written_ok"]]
                  for device in sorted({result["geometry"].device for result in results})}
        out += ["", "## Body factor", "",
                "The written set of each geometry gets a body factor gamma, fitted on the source-bulk rows "
                f"VSB = {', '.join(f'{bias:g}' for bias in limits.body_fit_rows)} V with the eight parameters held, and applied "
                "as the VT shift gamma (sqrt(phi + VSB) - sqrt(phi)) with phi = 2 U_F / beta from the NA of the set. "
                f"The rows VSB = {', '.join(f'{bias:g}' for bias in limits.body_held_rows)} V are held out. Each row's points are "
                "graded against that row's own step 1 threshold. The specification's gate stays at VSB = 0, so these errors "
                "decide nothing about which geometry is written.", "",
                "| device | gamma of the written sets (V^0.5) |", "|---|---|"]
        out += [f"| {device} | {min(values):.3f} to {max(values):.3f} |" for device, values in gammas.items() if values]
        out += ["", "| device | VSB (V) | written worst above (%) | written worst below (%) | " + " | ".join(labels) + " |",
                "|---" * (4 + len(labels)) + "|"]
        for (device, bias), (counts, above, below) in body_table(results, limits).items():
            out.append(f"| {device} | {bias:g} | {above} | {below} | " + " | ".join(str(count) for count in counts) + " |")
    if cells is not None:
        out += ["", *cell_region_markdown(results, cells, limits)]
    if lines_eq9:
        out += ["", *lines_eq9]
    return "\n".join(out) + "\n"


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
