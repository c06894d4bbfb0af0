"""Extraction report"""

import numpy as np

from . import extract, ring

BINS = (0, 1, 2, 5, 10, 20, 50, np.inf)
FORMS = ("reference", "written")


def bin_labels():
    return [f"{low:g}-{high:g}%" if np.isfinite(high) else f">{low:g}%" for low, high in zip(BINS[:-1], BINS[1:])]


def histogram(errors):
    counts, _ = np.histogram(100 * np.abs(np.asarray(errors, float)), bins=BINS)
    return [int(count) for count in counts]


def histograms(results):
    """{(device, form, region): counts} over the held-out points of every swept geometry."""
    table = {}
    for device in sorted({result["geometry"].device for result in results}):
        for form in FORMS:
            for region in extract.REGIONS:
                errors = [result[form]["held"]["error"][result[form]["held"]["region"] == region]
                          for result in results if result["geometry"].device == device]
                table[device, form, region] = histogram(np.concatenate(errors) if errors else [])
    return table


def subsets(held):
    """Masks of the held-out points in the threshold band and at drain voltages under the VT line."""
    vgt, vd = held["vgt"], held["vd"]
    return {"band": (vgt >= 0) & (vgt < extract.COVERAGE_BAND), "low VD": vd < extract.COVERAGE_VD - 1e-9}


def subset_table(results):
    """{(device, subset): (counts, written worst above %, written worst below %)} of the written form."""
    table = {}
    for device in sorted({result["geometry"].device for result in results}):
        mine = [result for result in results if result["geometry"].device == device]
        for name in ("band", "low VD"):
            errors, above, below = [], [], []
            for result in mine:
                held = result["written"]["held"]
                pick = subsets(held)[name]
                errors.append(held["error"][pick])
                if result["written_ok"]:
                    above.append(held["error"][pick & (held["vgt"] >= 0)])
                    below.append(held["error"][pick & (held["vgt"] < 0)])
            worst = [f"{100 * np.abs(np.concatenate(part)).max():.2f}" if np.concatenate(part or [[]]).size else "-"
                     for part in (above, below)]
            table[device, name] = (histogram(np.concatenate(errors)), *worst)
    return table


def body_table(results):
    """{(device, VSB): (counts over every swept geometry, written worst above %, written worst below %)}."""
    table = {}
    for device in sorted({result["geometry"].device for result in results}):
        mine = [result for result in results if result["geometry"].device == device]
        for bias in extract.BODY_HELD_ROWS:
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


def histogram_lines(results):
    labels = bin_labels()
    lines = [f"{'device':10s} {'form':9s} {'region':13s} " + " ".join(f"{label:>8s}" for label in labels)]
    for (device, form, region), counts in histograms(results).items():
        lines.append(f"{device:10s} {form:9s} {region:13s} " + " ".join(f"{count:8d}" for count in counts))
    return lines


def markdown(results, run, figures, lines_eq9=()):
    labels = bin_labels()
    out = [f"# Drain-current extraction at {run['corner']}", "",
           f"Written by `afring extract` (`{run['command']}`) at commit {run['commit']} on {run['date']}, "
           f"with {run['workers']} workers in {run['seconds']:.0f} s. "
           "Errors are |I_model - I_PSP| / I_PSP on the held-out points of both DC runs (the 25 mV grid and the band run), "
           "with VGt taken from the step 1 threshold. "
           f"A geometry is written when its written form stays within {100 * extract.BOUNDS['above']:g}% above threshold "
           f"and {100 * extract.BOUNDS['below']:g}% for {extract.GATE_FLOOR:g} V <= VGt < 0.", "",
           "## Geometries", "",
           "| geometry | VT step 1 (V) | reference above (%) | reference below (%) | written above (%) | written below (%) | held-out points | written |",
           "|---|---|---|---|---|---|---|---|"]
    for result in results:
        geometry = result["geometry"]
        out.append(f"| {geometry.name} | {result['signed_vt']:.3f} | {100 * result['reference']['above']:.1f} | "
                   f"{100 * result['reference']['below']:.1f} | {100 * result['written']['above']:.2f} | "
                   f"{100 * result['written']['below']:.2f} | {result['written']['points']} | {'yes' if result['written_ok'] else 'no'} |")
    out += ["", "## Gate figures", "", "| figure | value |", "|---|---|"]
    out += [f"| {name} | {value:g} |" for name, value in figures.items()]
    out += ["", "## Held-out error histograms", "",
            "Point counts by |error| over every swept geometry, written or not.", "",
            "| device | form | region | " + " | ".join(labels) + " |", "|---" * (3 + len(labels)) + "|"]
    for (device, form, region), counts in histograms(results).items():
        out.append(f"| {device} | {form} | {region} | " + " | ".join(str(count) for count in counts) + " |")
    out += ["", "## Threshold band and low drain voltages", "",
            f"Held-out points of the written form with 0 <= VGt < {1000 * extract.COVERAGE_BAND:g} mV (band) and with "
            f"VD < {1000 * extract.COVERAGE_VD:g} mV (low VD), counted over every swept geometry; the worst errors are "
            "over the written geometries. Most of these points come from the band run.", "",
            "| device | points | written worst above (%) | written worst below (%) | " + " | ".join(labels) + " |",
            "|---" * (4 + len(labels)) + "|"]
    for (device, name), (counts, above, below) in subset_table(results).items():
        out.append(f"| {device} | {name} | {above} | {below} | " + " | ".join(str(count) for count in counts) + " |")
    if all("body" in result for result in results):
        gammas = {device: [result["body"]["gamma"] for result in results if result["geometry"].device == device and result["written_ok"]]
                  for device in sorted({result["geometry"].device for result in results})}
        out += ["", "## Body factor", "",
                "The written set of each geometry gets a body factor gamma, fitted on the source-bulk rows "
                f"VSB = {', '.join(f'{bias:g}' for bias in extract.BODY_FIT_ROWS)} V with the eight parameters held, and applied "
                "as the VT shift gamma (sqrt(phi + VSB) - sqrt(phi)) with phi = 2 U_F / beta from the NA of the set. "
                f"The rows VSB = {', '.join(f'{bias:g}' for bias in extract.BODY_HELD_ROWS)} V are held out. Each row's points are "
                "graded against that row's own step 1 threshold. The specification's gate stays at VSB = 0, so these errors "
                "decide nothing about which geometry is written.", "",
                "| device | gamma of the written sets (V^0.5) |", "|---|---|"]
        out += [f"| {device} | {min(values):.3f} to {max(values):.3f} |" for device, values in gammas.items() if values]
        out += ["", "| device | VSB (V) | written worst above (%) | written worst below (%) | " + " | ".join(labels) + " |",
                "|---" * (4 + len(labels)) + "|"]
        for (device, bias), (counts, above, below) in body_table(results).items():
            out.append(f"| {device} | {bias:g} | {above} | {below} | " + " | ".join(str(count) for count in counts) + " |")
    if lines_eq9:
        out += ["", *lines_eq9]
    return "\n".join(out) + "\n"


def ring_markdown(results, run):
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
                f"take every drain current, and then every charge, {100 * (ring.SPLIT_STEP - 1):g}% higher (the charge step "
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


def liberty_markdown(results, reports, corner):
    """Median errors against the kit's tables from signoff's reports, and the compact library against PSP."""
    run = results["run"]
    out = [f"# Sample libraries at {corner}", "",
           f"The libraries under `liberty/sample/` are written by `afring characterise` (`{run['command']}`) at commit "
           f"{run['commit']} on {run['date']}, with {run['workers']} workers in {run['seconds']:.0f} s. Every table comes "
           "from the project's own ngspice runs of the kit's cell netlist, once with the PSP devices and once with the "
           "compact model. The kit's typical Liberty file gives the thresholds, the slew derating and the 7x7 index grid "
           "of its delay template, and nothing else.", "",
           "## Against the kit's tables", "",
           "signoff's `reference` check compares every delay and slew of a library with the kit's typical tables at the "
           "same points and reports the median error. The figures below are read from the `report.json` of the "
           "signoff runs that `make liberty-sample-update` makes right after this characterisation.", "",
           "| library | configuration | verdict | median error against the kit (%) | bound (%) |", "|---|---|---|---|---|"]
    for name, (library, data) in reports.items():
        figure = data["figures"].get(f"kit_median_error_{corner}_plain_pct")
        if figure is None:
            raise ValueError(f"signoff report of {name} has no kit_median_error_{corner}_plain_pct")
        out.append(f"| {library} | {name} | {data['verdict']} | {figure:.2f} | 25 |")
    out += ["", "## Compact model against PSP", "",
            f"Before the compact library is written, every table point of every compact arc is compared with the PSP value "
            f"at the same point. A point misses when it is off by more than 5% and by more than 2 ps, and an arc with a "
            f"miss is left out of the compact library. {results['points_over_bound']} of {results['points_compared']} "
            f"points miss, and {len(results['left_out'])} arcs are left out.", "",
            "| cell | table | points | worst error (%) | at slew (ns) | at load (pF) | worst difference (ps) |",
            "|---|---|---|---|---|---|---|"]
    for psp, compact in zip(results["results"]["psp"], results["results"]["compact"]):
        for arc_psp, arc_compact in zip(psp["arcs"], compact["arcs"]):
            for name, table in arc_compact["tables"].items():
                values = np.array(table["values"])
                reference = np.array(arc_psp["tables"][name]["values"])
                relative = values / reference - 1
                i, j = np.unravel_index(int(np.argmax(np.abs(relative))), relative.shape)
                out.append(f"| {compact['name']} | {name} | {values.size} | {100 * relative[i, j]:+.2f} | "
                           f"{table['index_1'][i]:g} | {table['index_2'][j]:g} | "
                           f"{1000 * np.abs(values - reference).max():.2f} |")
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
    grid = results["results"]["psp"][0]["arcs"][0]["tables"]["cell_rise"]
    out += ["", "## Grid", "",
            f"The tables start from the kit's 7x7 grid and gained points where bilinear interpolation between points "
            f"missed a simulated point between them by more than 5% and 2 ps, loads in one round and slews in the next. "
            f"sg13g2_inv_1 ended with {len(grid['index_1'])} slews and {len(grid['index_2'])} loads.",
            f"{len(results['between_point_misses'])} between-point misses were left after the last round."]
    return "\n".join(out) + "\n"
