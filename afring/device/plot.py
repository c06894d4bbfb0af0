"""Model against PSP plots"""

import json
from pathlib import Path

import numpy as np

from ..spice import runner
from . import katto, lengths, sweep


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("afring plot needs matplotlib: pip install -e '.[plot]'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def load(models):
    path = Path(models) / "extraction.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run afring extract first")
    return json.loads(path.read_text())


def measured(entry):
    geometry = sweep.Geometry(entry["model"], entry["w_um"], entry["l_um"], entry["ng"])
    folder = Path(entry["run_folder"])
    plots = {name: runner.raw.read(folder / name) for name in ("lin.raw", "out.raw")}
    return geometry, sweep.read_dc(geometry, plots, folder)


def geometry_figure(pyplot, entry, beta, folder):
    """Output characteristics in linear current (Fig. 5) and in log current below threshold (Fig. 6)."""
    geometry, data = measured(entry)
    device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, entry["cox_f_per_m2"], beta)
    vt = entry["four_step"]["vt"]
    figure, (linear, logarithmic) = pyplot.subplots(1, 2, figsize=(11, 4.5))

    # above threshold, every 0.2 V of VGt
    for vgt in np.arange(0.1, data.vg.max() - vt, 0.2):
        column = int(np.argmin(np.abs(data.vg - vt - vgt)))
        vg = data.vg[column]
        linear.plot(data.vd, 1e6 * data.current[:, column], "k.", markersize=3)
        for form, style in (("reference", "--"), ("written", "-")):
            current = katto.FORMS[form](entry["refined" if form == "written" else "four_step"], device, vg, data.vd)
            linear.plot(data.vd, 1e6 * current, style, linewidth=1, color="C0" if form == "written" else "C3")
    linear.set(xlabel="|VD| (V)", ylabel="|ID| (uA)", title=f"{entry['name']}: dots PSP, solid written, dashed reference")

    # below threshold, every 0.1 V of VGt
    for vgt in (-0.3, -0.2, -0.1, 0.0):
        column = int(np.argmin(np.abs(data.vg - vt - vgt)))
        vg = data.vg[column]
        logarithmic.semilogy(data.vd, data.current[:, column], "k.", markersize=3)
        for form, style in (("reference", "--"), ("written", "-")):
            current = katto.FORMS[form](entry["refined" if form == "written" else "four_step"], device, vg, data.vd)
            logarithmic.semilogy(data.vd, current, style, linewidth=1, color="C0" if form == "written" else "C3")
    logarithmic.set(xlabel="|VD| (V)", ylabel="|ID| (A)", title="VGt = -0.3, -0.2, -0.1 and 0 V")
    figure.tight_layout()
    path = folder / f"{entry['name']}.png"
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return path


def length_figure(pyplot, entries, folder):
    """theta and b of steps 1 to 4 against 1/LG with their Eq. 9 lines (Fig. 3)."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry["model"], entry["w_um"], entry["ng"]), []).append(entry)
    paths = []
    for (model, width, fingers), mine in sorted(groups.items()):
        inverse = np.array([1 / entry["l_um"] for entry in mine])
        theta = np.array([entry["four_step"]["theta"] for entry in mine])
        b = np.array([entry["four_step"]["b"] for entry in mine])
        line = lengths.eq9_lines([entry["l_um"] * 1e-6 for entry in mine], theta, b,
                                 [entry["four_step"]["mu0"] for entry in mine], mine[0]["cox_f_per_m2"], width * 1e-6)
        figure, axes = pyplot.subplots(figsize=(6, 4.5))
        span = np.linspace(0, inverse.max() * 1.05, 50)
        axes.plot(inverse, theta, "o", label="theta")
        axes.plot(span, line.theta_intercept + line.theta_slope * 1e6 * span, "-", color="C0")
        axes.plot(inverse, b, "s", label="b")
        axes.plot(span, line.b_intercept + line.b_slope * 1e6 * span, "-", color="C1")
        axes.set(xlabel="1/LG (1/um)", ylabel="theta, b (1/V)",
                 title=f"{model} W = {width:g} um: theta0 {line.theta0:.3f} /V, R {line.r_ohm:.0f} ohm, vsat {line.vsat:.2g} m/s")
        axes.legend()
        path = folder / f"eq9_{model}_w{width:g}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=90)
        pyplot.close(figure)
        paths.append(path)
    return paths


def main(models, output, temp):
    pyplot = _pyplot()
    data = load(models)
    folder = Path(output)
    folder.mkdir(parents=True, exist_ok=True)
    beta = katto.thermal_beta(temp)
    paths = [geometry_figure(pyplot, entry, beta, folder) for entry in data["geometries"]]
    paths += length_figure(pyplot, data["geometries"], folder)
    return paths


def command(args):
    """Draw the model against PSP and the Eq. 9 lines as PNG files."""
    paths = main(Path(args.models) / args.corner, args.output, args.temp)
    runner.progress(f"wrote {len(paths)} plots to {args.output}")
    return 0
