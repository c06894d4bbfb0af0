"""C-V runs and the charge-model fit"""

import dataclasses
import datetime
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from ..spice import kit as kits, runner
from . import charge, report, sweep

# sweeps in volts, as magnitudes
VG_START, VG_STOP, VG_STEP = -0.2, 1.32, 0.02
VD_SATURATION = 1.2
DRAIN_GATES = (0.5, 0.8, 1.2)
VD_STOP, VD_STEP = 1.32, 0.04
VR_STOP, VR_STEP = 1.32, 0.04
FREQUENCIES = (1e6, 1e7, 1e8)
RAWS = ("gate.raw", "drain.raw", "junction.raw")

# cells' length, one width per type that the fit never sees, and a length series outside the fit
CELL_LENGTH = 0.13
HELD_OUT_WIDTHS = {"sg13_lv_nmos": 0.55, "sg13_lv_pmos": 0.84}
CHECK_WIDTHS = {"sg13_lv_nmos": 0.74, "sg13_lv_pmos": 1.12}
CHECK_LENGTHS = (0.26, 0.5, 1.0, 2.0)

FIT_EVALUATIONS = 200
KIT_LIBRARY = "sg13g2_moslv_mod.lib"

# gate voltage from which the length series is compared in strong inversion
STRONG_GATE = 1.0

GROUPS = ("VD = 0", "VD = 1.2 V", "drain sweeps", "junctions")
KINDS = {"Cgg": ("cgg",), "Cgs": ("cgs",), "Cgd": ("cgd",), "Cdg": ("cdg",), "junction": ("cbd", "cbs")}


class ChargeError(sweep.SweepError):
    pass


# Diffusions of the kit's device subcircuit

DIFFUSION_NAMES = ("w", "ng", "z1", "z2", "wmin", "max", "floor")


@dataclasses.dataclass(frozen=True)
class DiffusionRule:
    """as, ad, ps and pd of the kit's subcircuit when the instance gives none, read from the kit file."""
    path: str
    defaults: dict
    odd_condition: str
    odd: dict
    even: dict

    def __call__(self, width, fingers):
        """(AD, AS, PD, PS) in m2 and m for a total width in m."""
        names = dict(self.defaults, w=float(width), ng=float(fingers), max=max, floor=math.floor)
        branch = self.odd if _evaluate(self.odd_condition, names) else self.even
        return tuple(float(_evaluate(branch[key], names)) for key in ("ad", "as", "pd", "ps"))


def _evaluate(expression, names):
    if not re.fullmatch(r"[\w\s.+\-*/(),<>=!]*", expression) or set(re.findall(r"[A-Za-z_]\w*", expression)) - set(DIFFUSION_NAMES):
        raise ChargeError(f"diffusion expression {expression!r} uses more than {', '.join(DIFFUSION_NAMES)}")
    return eval(expression, {"__builtins__": {}}, names)


def diffusion_rule(kit, model):
    path = kit.models / KIT_LIBRARY
    if not path.is_file():
        raise ChargeError(f"kit file missing: {path}")
    text = path.read_text(errors="replace")
    block = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\s[^\n]*\n(.*?)^\.ends", text)
    if not block:
        raise ChargeError(f"{path}: no subcircuit {model}")
    body = block[1]

    # read the defaults of the parameter line, then the first branch for an instance without as
    defaults = {name: _number(value) for name, value in re.findall(r"(?<![\w.])(z1|z2|wmin)\s*=\s*(\S+)", body)}
    branch = re.search(r"(?is)\.if\s*\(\s*as\s*<=\s*1e-50\s*\)\s*\n\s*\.if\s*\((.*?)\)\s*\n(.*?)\n\s*\.else\s*\n(.*?)\n\s*\.endif", body)
    if len(defaults) != 3 or not branch:
        raise ChargeError(f"{path}: subcircuit {model} has no z1, z2, wmin or no diffusion branch for an instance without as")
    odd, even = (dict(re.findall(r"\b(as|ad|ps|pd)\s*=\s*'([^']*)'", part)) for part in (branch[2], branch[3]))
    if len(odd) != 4 or len(even) != 4:
        raise ChargeError(f"{path}: subcircuit {model} lacks one of as, ad, ps, pd in its diffusion branch")
    return DiffusionRule(str(path), defaults, branch[1].strip(), odd, even)


def _number(word):
    scale = {"u": 1e-6, "n": 1e-9}
    word = word.strip("'").lower()
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


# Thresholds and Cox of the DC extraction

def dc_models(folder, model):
    """(Cox, {geometry name: step 1 VT magnitude}) of one device type from its DC model file."""
    path = Path(folder) / f"{model}.json"
    try:
        data = json.loads(path.read_text())
        return float(data["cox_f_per_m2"]), {entry["name"]: float(entry["four_step"]["vt"]) for entry in data["geometries"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ChargeError(f"{path}: no readable DC model file ({error}); run 'make extract' first") from None


def instance(geometry, rule, vt, cox):
    ad, source_area, pd, ps = rule(geometry.width * 1e-6, geometry.fingers)
    return charge.Instance(geometry.width * 1e-6, geometry.length * 1e-6, geometry.fingers, ad, source_area, pd, ps, vt, cox)


# Decks and raw files

def grid(start, stop, step):
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def charge_job(geometry, header, netlist, folder):
    s = geometry.polarity
    deck = sweep.render("charge.cir", subckt=geometry.name, header=header, netlist=netlist,
                        vd_low=0.0, vd_high=float(s * VD_SATURATION), gate_points=grid(VG_START, VG_STOP, VG_STEP).size,
                        vg_start=float(s * VG_START), vg_step=float(s * VG_STEP),
                        drain_gates=" ".join(str(float(s * gate)) for gate in DRAIN_GATES),
                        drain_points=grid(0, VD_STOP, VD_STEP).size, vd_step=float(s * VD_STEP),
                        junction_points=grid(0, VR_STOP, VR_STEP).size, vr_step=float(s * VR_STEP),
                        frequency=float(FREQUENCIES[0]), high_frequency=float(FREQUENCIES[-1]))
    return (Path(folder) / geometry.name, deck, list(RAWS))


@dataclasses.dataclass
class Points:
    """PSP capacitances of one geometry, one row per figure and bias, at magnitudes of the node voltages."""
    geometry: sweep.Geometry
    group: np.ndarray
    index: np.ndarray
    figure: np.ndarray
    vg: np.ndarray
    vd: np.ndarray
    vs: np.ndarray
    vb: np.ndarray
    value: np.ndarray
    run: str
    gate_resistance: float = 0.0
    gate_resistance_term: float = 0.0

    def __len__(self):
        return self.value.size

    def take(self, mask):
        fields = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        for name in ("group", "index", "figure", "vg", "vd", "vs", "vb", "value"):
            fields[name] = fields[name][mask]
        return Points(**fields)


def _vectors(plots, name, names, folder):
    try:
        table = {key: np.array([plot[key] for plot in plots]) for key in names}
    except KeyError as error:
        raise ChargeError(f"{folder}: {name} lacks a vector ({error.args[0]})") from None
    if any(vector.ndim != 2 or vector.shape[1] != len(FREQUENCIES) for vector in table.values()):
        raise ChargeError(f"{folder}: {name} does not hold {len(FREQUENCIES)} frequencies per plot")
    frequency = np.array([plot["frequency"].real for plot in plots])
    if np.abs(frequency / np.array(FREQUENCIES) - 1).max() > 1e-9:
        raise ChargeError(f"{folder}: {name} is not at {', '.join(f'{f:g}' for f in FREQUENCIES)} Hz")
    return table


def _gate_figures(geometry, plots, name, folder):
    """Cgg, Cgs, Cgd and Cdg of the gate or drain sweep plots, with the gate-resistance term taken out of Cdg."""
    table = _vectors(plots, name, ("i(vg_g)", "i(vd_g)", "i(vg_d)", "i(vg_s)", "bias_vg", "bias_vd"), folder)
    low, high = 2 * np.pi * FREQUENCIES[0], 2 * np.pi * FREQUENCIES[-1]

    # turn the currents into the sources into currents into the device terminals
    gate, drain = -table["i(vg_g)"], -table["i(vd_g)"]
    cgg = gate[:, 0].imag / low

    # PSP puts a gate resistance in series, so the drain follows a delayed gate and the AC Cdg carries gm Rg Cgg.
    # Take Rg from the rise of the gate conductance with frequency and subtract the term.
    resistance = (gate[:, -1].real - gate[:, 0].real) / ((high**2 - low**2) * cgg**2)
    term = drain[:, 0].real * resistance * cgg
    figures = {"cgg": cgg, "cgs": table["i(vg_s)"][:, 0].imag / low, "cgd": table["i(vg_d)"][:, 0].imag / low,
               "cdg": -drain[:, 0].imag / low - term}
    vg, vd, _ = sweep.mirror(geometry, table["bias_vg"][:, 0].real, table["bias_vd"][:, 0].real, 0.0)
    return figures, vg, vd, resistance, term


def _check(figures, folder, name):
    for figure, values in figures.items():
        if not np.all(np.isfinite(values)) or values.min() <= 0:
            raise ChargeError(f"{folder}: {name} gives a {figure} that is not finite and positive")


def read_charge(geometry, plots, folder):
    """Points of the three C-V sweeps of one geometry."""
    parts = []

    def add(group, index, figure, vg, vd, vs, values):
        parts.append({"group": np.asarray(group), "index": index, "figure": np.full(values.size, charge.FIGURES.index(figure)),
                      "vg": vg, "vd": vd, "vs": vs, "value": values})

    # check the gate sweeps, where VG runs fastest and VD = 0 comes first
    gate_vg = grid(VG_START, VG_STOP, VG_STEP)
    figures, vg, vd, resistance, term = _gate_figures(geometry, plots["gate.raw"], "gate.raw", folder)
    expected_vg, expected_vd = np.tile(gate_vg, 2), np.repeat([0.0, VD_SATURATION], gate_vg.size)
    if vg.size != expected_vg.size or np.abs(vg - expected_vg).max() > 1e-9 or np.abs(vd - expected_vd).max() > 1e-9:
        raise ChargeError(f"{folder}: gate.raw is not the {gate_vg.size}-point gate sweep at VD = 0 and {VD_SATURATION} V")
    _check(figures, folder, "gate.raw")
    for figure, values in figures.items():
        add(np.repeat(GROUPS[:2], gate_vg.size), np.tile(np.arange(gate_vg.size), 2), figure, vg, vd, 0 * vg, values)
    resistances, terms = [resistance], [term / figures["cdg"]]

    # check the drain sweeps, where VD runs fastest
    drain_vd = grid(0, VD_STOP, VD_STEP)
    figures, vg, vd, resistance, term = _gate_figures(geometry, plots["drain.raw"], "drain.raw", folder)
    expected_vg, expected_vd = np.repeat(DRAIN_GATES, drain_vd.size), np.tile(drain_vd, len(DRAIN_GATES))
    if vg.size != expected_vg.size or np.abs(vg - expected_vg).max() > 1e-9 or np.abs(vd - expected_vd).max() > 1e-9:
        raise ChargeError(f"{folder}: drain.raw is not the {drain_vd.size}-point drain sweep at VG = "
                          f"{', '.join(f'{gate:g}' for gate in DRAIN_GATES)} V")
    _check(figures, folder, "drain.raw")
    for figure, values in figures.items():
        add(np.full(vg.size, GROUPS[2]), np.tile(np.arange(drain_vd.size), len(DRAIN_GATES)), figure, vg, vd, 0 * vg, values)
    resistances.append(resistance)
    terms.append(term / figures["cdg"])

    # take the junctions from the bulk current with one diffusion excited
    junction_vr = grid(0, VR_STOP, VR_STEP)
    table = _vectors(plots["junction.raw"], "junction.raw", ("i(vb_jd)", "i(vb_js)", "bias_vr"), folder)
    _, reverse, _ = sweep.mirror(geometry, 0.0, table["bias_vr"][:, 0].real, 0.0)
    if reverse.size != junction_vr.size or np.abs(reverse - junction_vr).max() > 1e-9:
        raise ChargeError(f"{folder}: junction.raw is not the {junction_vr.size}-point reverse-bias sweep")
    low = 2 * np.pi * FREQUENCIES[0]
    figures = {"cbd": table["i(vb_jd)"][:, 0].imag / low, "cbs": table["i(vb_js)"][:, 0].imag / low}
    _check(figures, folder, "junction.raw")
    zero, index = 0 * reverse, np.arange(reverse.size)
    add(np.full(reverse.size, GROUPS[3]), index, "cbd", zero, reverse, zero, figures["cbd"])
    add(np.full(reverse.size, GROUPS[3]), index, "cbs", zero, zero, reverse, figures["cbs"])

    joined = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    return Points(geometry, joined["group"], joined["index"].astype(int), joined["figure"], joined["vg"], joined["vd"],
                  joined["vs"], 0 * joined["vg"], joined["value"], str(folder),
                  float(np.median(np.concatenate(resistances))), float(np.abs(np.concatenate(terms)).max()))


# Fit and held-out points

def held_out_width(geometry):
    return abs(geometry.width - HELD_OUT_WIDTHS[geometry.model]) < 1e-9


def fit_mask(points):
    """Fit points: every second point of each sweep (even indices), never a point of the held-out width."""
    if held_out_width(points.geometry):
        return np.zeros(len(points), bool)
    return points.index % 2 == 0


def stacked(tables):
    """One instance and one bias per row over several geometries."""
    def column(name):
        return np.concatenate([np.full(len(table), getattr(table.instance, name)) for table in tables])
    fields = [field.name for field in dataclasses.fields(charge.Instance)]
    bias = [np.concatenate([getattr(table.points, name) for table in tables]) for name in ("vg", "vd", "vs", "vb")]
    figure = np.concatenate([table.points.figure for table in tables])
    value = np.concatenate([table.points.value for table in tables])
    return charge.Instance(*(column(name) for name in fields)), bias, figure, value


@dataclasses.dataclass
class Table:
    """Points of one geometry with the instance that the model sees."""
    points: Points
    instance: charge.Instance

    def __len__(self):
        return len(self.points)


def model_values(constants, instance, bias, figure):
    values = charge.capacitances(constants, instance, *bias)
    return np.stack([values[name] for name in charge.FIGURES])[figure, np.arange(figure.size)]


def relative_errors(constants, table):
    model = model_values(constants, table.instance, [getattr(table.points, name) for name in ("vg", "vd", "vs", "vb")],
                         table.points.figure)
    return (model - table.points.value) / table.points.value


def fit(tables, evaluations=FIT_EVALUATIONS):
    """Constants of one device type by least squares on the relative capacitance errors of the fit points only."""
    chosen = [Table(table.points.take(fit_mask(table.points)), table.instance) for table in tables]
    chosen = [table for table in chosen if len(table)]
    if not chosen:
        raise ChargeError("no fit points")
    instance, bias, figure, value = stacked(chosen)
    names = list(charge.CONSTANTS)
    scale = np.array([charge.CONSTANTS[name][2] for name in names])

    def unpack(x):
        return {name: float(v) for name, v in zip(names, x * scale)}

    def residual(x):
        return (model_values(unpack(x), instance, bias, figure) - value) / value

    start = np.array([charge.CONSTANTS[name][1] for name in names]) / scale
    lower = np.array([charge.CONSTANTS[name][3] for name in names]) / scale
    upper = np.array([charge.CONSTANTS[name][4] for name in names]) / scale
    result = optimize.least_squares(residual, start, bounds=(lower, upper), max_nfev=evaluations,
                                    ftol=1e-12, xtol=1e-12, gtol=1e-12)
    return unpack(result.x), {"evaluations": int(result.nfev), "status": int(result.status), "fit_points": int(value.size),
                              "rms_pct": float(100 * np.sqrt(np.mean(result.fun**2)))}


def worst(errors):
    """(position, error) of the largest |error|."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ChargeError("no finite errors to pick the worst of")
    position = int(np.argmax(np.abs(errors)))
    return position, float(errors[position])


def _fit_one(item):
    model, tables, evaluations = item
    constants, summary = fit(tables, evaluations)
    return model, constants, summary


# Report

def held_out_errors(constants, tables):
    """{kind: errors} over the held-out points of the fit widths and every point of the held-out width."""
    collected = {kind: [] for kind in KINDS}
    for table in tables:
        errors = relative_errors(constants, table)
        held = ~fit_mask(table.points)
        for kind, figures in KINDS.items():
            pick = held & np.isin(table.points.figure, [charge.FIGURES.index(name) for name in figures])
            collected[kind].append(errors[pick])
    return {kind: np.concatenate(parts) for kind, parts in collected.items()}


def _worst_pct(errors):
    return f"{100 * abs(worst(errors)[1]):.2f}" if np.size(errors) else "-"


def markdown(run, results):
    labels = report.bin_labels()
    out = [f"# Charge model at {run['corner']}", "",
           f"Written by `afring charge` (`{run['command']}`) at commit {run['commit']} on {run['date']}, "
           f"with {run['workers']} workers in {run['seconds']:.0f} s. No transient was run with the charge model. "
           f"The PSP capacitances come from AC runs at {FREQUENCIES[0] / 1e6:g} MHz of each instance of the devices netlist, "
           "with the kit computing as, ad, ps and pd from w and ng. "
           "Cgg = dQg/dVg and Cij = -dQi/dVj otherwise, for PSP and for the model alike, and Cdg of PSP is taken without "
           "the gm Rg Cgg term of its gate resistance. Errors are (C_model - C_PSP) / C_PSP.", "",
           "Held-out points are the odd points of every sweep of the fit widths (the odd VG points at VD = 0 and 1.2 V, "
           "the odd VD points of the drain sweeps and the odd reverse biases of the junctions) and every point of "
           f"the held-out width ({', '.join(f'{model} {width:g} um' for model, width in HELD_OUT_WIDTHS.items())}). "
           "The junction figure covers the drain and source junctions.", "",
           "## Worst held-out errors", "",
           "| device | " + " | ".join(f"{kind} (%)" for kind in KINDS) + " | held-out points | fit points |",
           "|---" * (3 + len(KINDS)) + "|"]
    for model, result in results.items():
        errors = result["held_out"]
        out.append(f"| {model} | " + " | ".join(_worst_pct(errors[kind]) for kind in KINDS) +
                   f" | {sum(values.size for values in errors.values())} | {result['summary']['fit_points']} |")

    out += ["", "## Held-out error histograms", "", "Point counts by |error|.", "",
            "| device | figure | " + " | ".join(labels) + " |", "|---" * (2 + len(labels)) + "|"]
    for model, result in results.items():
        for kind, errors in result["held_out"].items():
            out.append(f"| {model} | {kind} | " + " | ".join(str(count) for count in report.histogram(errors)) + " |")

    out += ["", "## Held-out errors by sweep", "", "Worst |error| in percent.", "",
            "| device | sweep | " + " | ".join(f"{kind}" for kind in KINDS) + " |", "|---" * (2 + len(KINDS)) + "|"]
    for model, result in results.items():
        for group in GROUPS:
            cells = []
            for kind, figures in KINDS.items():
                parts = [relative_errors(result["constants"], table)[
                    ~fit_mask(table.points) & (table.points.group == group)
                    & np.isin(table.points.figure, [charge.FIGURES.index(name) for name in figures])]
                    for table in result["tables"]]
                cells.append(_worst_pct(np.concatenate(parts)))
            out.append(f"| {model} | {group} | " + " | ".join(cells) + " |")

    out += ["", "## Geometries", "",
            "Worst |error| in percent over every point of the geometry, fit and held-out alike. "
            "The length series lies outside the fit and shows how far the constants carry beyond the cells' length.", "",
            f"The column Cgg at VG >= {STRONG_GATE:g} V is the worst error of Cgg at VD = 0 in strong inversion, where the "
            "effective length sets the channel charge.", "",
            "| geometry | role | VT step 1 (V) | " + " | ".join(KINDS) + f" | Cgg at VG >= {STRONG_GATE:g} V | Rg (ohm) | "
            "largest gm Rg Cgg / Cdg (%) |",
            "|---" * (6 + len(KINDS)) + "|"]
    for model, result in results.items():
        for table, role in [(table, "held-out width" if held_out_width(table.points.geometry) else "fit")
                            for table in result["tables"]] + [(table, "length series") for table in result["checks"]]:
            errors = relative_errors(result["constants"], table)
            cells = [_worst_pct(errors[np.isin(table.points.figure, [charge.FIGURES.index(name) for name in figures])])
                     for figures in KINDS.values()]
            strong = ((table.points.figure == charge.FIGURES.index("cgg")) & (table.points.group == GROUPS[0])
                      & (table.points.vg >= STRONG_GATE - 1e-9))
            geometry = table.points.geometry
            out.append(f"| {geometry.name} | {role} | {sweep.signed_threshold(geometry, table.instance.vt):.3f} | "
                       + " | ".join(cells) + f" | {_worst_pct(errors[strong])} | {table.points.gate_resistance:.1f} | "
                       f"{100 * table.points.gate_resistance_term:.1f} |")

    out += ["", "## Constants", "",
            "Least squares on the relative errors of the fit points, at most "
            f"{FIT_EVALUATIONS} evaluations per device type.", "",
            "| constant | unit | " + " | ".join(results) + " |", "|---" * (2 + len(results)) + "|"]
    for name, (unit, *_) in charge.CONSTANTS.items():
        out.append(f"| {name} | {unit or '-'} | " + " | ".join(f"{result['constants'][name]:.5g}" for result in results.values()) + " |")
    out.append("| evaluations | - | " + " | ".join(str(result["summary"]["evaluations"]) for result in results.values()) + " |")
    out.append("| rms fit error (%) | - | " + " | ".join(f"{result['summary']['rms_pct']:.3f}" for result in results.values()) + " |")
    return "\n".join(out) + "\n"


def model_file(path, model, result, run, cox):
    data = {"device": model, "corner": run["corner"], "temp": run["temp"], "run": run, "cox_f_per_m2": cox,
            "vt": f"four_step.vt of each geometry in {model}.json (step 1, magnitude)",
            "constants": result["constants"], "units": {name: value[0] for name, value in charge.CONSTANTS.items()},
            "fixed": {"abs_rounding_v": charge.ABS_ROUNDING, "pinch_rounding_v": charge.PINCH_ROUNDING,
                      "accumulation_rounding_v": charge.ACCUMULATION_ROUNDING,
                      "junction_rounding_v": charge.JUNCTION_ROUNDING, "charge_floor_v": charge.CHARGE_FLOOR,
                      "surface_potential_v": charge.SURFACE_POTENTIAL, "saturation_exponent": charge.SATURATION_EXPONENT},
            "fit": result["summary"],
            "held_out_worst_pct": {kind: 100 * abs(worst(errors)[1]) for kind, errors in result["held_out"].items()}}
    path.write_text(json.dumps(data, indent=1) + "\n")


# Command

def geometries(netlist):
    """(fit and held-out geometries at the cells' length, length series) per device model, from the devices netlist."""
    swept, _ = sweep.read_netlist(netlist)
    chosen = {}
    for model in HELD_OUT_WIDTHS:
        mine = [geometry for geometry in swept if geometry.model == model]
        cells = [geometry for geometry in mine if abs(geometry.length - CELL_LENGTH) < 1e-9]
        series = [geometry for geometry in mine if abs(geometry.width - CHECK_WIDTHS[model]) < 1e-9
                  and any(abs(geometry.length - length) < 1e-9 for length in CHECK_LENGTHS)]
        if not any(held_out_width(geometry) for geometry in cells) or len(cells) < 2 or len(series) != len(CHECK_LENGTHS):
            raise ChargeError(f"{netlist}: {model} lacks the held-out width, a fit width or the length series at L = {CELL_LENGTH} um")
        chosen[model] = (cells, series)
    return chosen


def main(args, run, progress):
    started = time.time()
    kit = kits.Kit(args.kit)
    header = kit.header(args.corner, args.temp)
    netlist = Path(args.netlist)
    include = f'.include "{netlist.resolve()}"'
    models_folder = Path(args.models) / args.corner
    chosen = geometries(netlist)

    # Read the kit's diffusions and the DC thresholds before any run
    instances, coxes = {}, {}
    for model, (cells, series) in chosen.items():
        rule = diffusion_rule(kit, model)
        cox, thresholds = dc_models(models_folder, model)
        coxes[model] = cox
        missing = [geometry.name for geometry in cells + series if geometry.name not in thresholds]
        if missing:
            raise ChargeError(f"{models_folder / (model + '.json')} has no step 1 threshold for {', '.join(missing)}")
        instances |= {geometry: instance(geometry, rule, thresholds[geometry.name], cox) for geometry in cells + series}

    # Run the C-V sweeps
    runs = Path(args.runs or f"build/runs/charge-{args.corner}")
    order = list(instances)
    jobs = [charge_job(geometry, header, include, runs) for geometry in order]
    progress(f"running {len(jobs)} C-V decks on {args.workers} workers in {runs}")
    plots = runner.run_all(kit, jobs, args.workers)
    tables = {geometry: Table(read_charge(geometry, plot, job[0]), instances[geometry])
              for geometry, plot, job in zip(order, plots, jobs)}
    tables = {model: ([tables[geometry] for geometry in cells], [tables[geometry] for geometry in series])
              for model, (cells, series) in chosen.items()}
    simulated = time.time() - started

    # Fit both device types
    progress(f"fitting {len(tables)} device types")
    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(tables)))) as pool:
        fitted = list(pool.map(_fit_one, [(model, cells, FIT_EVALUATIONS) for model, (cells, _) in tables.items()]))
    results = {}
    for model, constants, summary in fitted:
        cells, series = tables[model]
        results[model] = {"constants": constants, "summary": summary, "tables": cells, "checks": series,
                          "held_out": held_out_errors(constants, cells)}
        progress(f"  {model}: {summary['evaluations']} evaluations, rms fit error {summary['rms_pct']:.3f}%, "
                 f"status {summary['status']}")

    # Write the constants and the report
    run = dict(run, seconds=round(time.time() - started, 1), simulation_seconds=round(simulated, 1))
    models_folder.mkdir(parents=True, exist_ok=True)
    for model, result in results.items():
        model_file(models_folder / f"charge-{model}.json", model, result, run, coxes[model])
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(markdown(run, results))

    # Print the worst held-out errors and the histograms
    labels = report.bin_labels()
    print(f"{'device':14s} {'figure':9s} {'worst %':>8s} " + " ".join(f"{label:>8s}" for label in labels))
    for model, result in results.items():
        for kind, errors in result["held_out"].items():
            print(f"{model:14s} {kind:9s} {100 * abs(worst(errors)[1]):8.2f} "
                  + " ".join(f"{count:8d}" for count in report.histogram(errors)))
    progress(f"charge fit took {time.time() - started:.1f} s, of which {simulated:.1f} s simulation")
    return 0


def command(args):
    """Run the C-V sweeps of the cell geometries and fit the charge model."""
    run = {"command": "afring " + " ".join(args.argv), "commit": runner.commit(), "corner": args.corner, "temp": args.temp,
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers}
    return main(args, run, runner.progress)
