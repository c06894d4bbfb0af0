#!/usr/bin/env python3
"""Change table of the written form"""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from afring.device import extract, katto, sweep
from afring.spice import raw

# Steps from the paper's form to the written form, each adding one change to the one before
STEPS = [
    ("paper's form, refined jointly (step 5)", dict(numerator="paper", vdsat="clamp", bridge="log", width=2.0, fade="linear")),
    ("forward minus reverse numerator", dict(numerator="integral", vdsat="clamp", bridge="log", width=2.0, fade="linear")),
    (f"smooth VDsat (exponent {katto.SMOOTH_VDSAT_EXPONENT:g})", dict(numerator="integral", vdsat="smooth", bridge="log", width=2.0, fade="linear")),
    ("ratio bridge", dict(numerator="integral", vdsat="smooth", bridge="ratio", width=2.0, fade="linear")),
    (f"softplus width {katto.CHANNEL_SMOOTHING:g} eta/beta", dict(numerator="integral", vdsat="smooth", bridge="ratio", width=katto.CHANNEL_SMOOTHING, fade="linear")),
    ("smoothstep across the bridge", dict(numerator="integral", vdsat="smooth", bridge="ratio", width=katto.CHANNEL_SMOOTHING, fade="smoothstep")),
    (f"saturation floor {katto.SATURATION_FLOOR:g}/beta", dict(numerator="integral", vdsat="smooth", bridge="ratio", width=katto.CHANNEL_SMOOTHING, fade="smoothstep", floor=katto.SATURATION_FLOOR)),
]


class Form:
    """A written form assembled from the changes that a step has."""

    def __init__(self, numerator, vdsat, bridge, width, fade, floor=0.0):
        self.numerator, self.vdsat, self.bridge, self.width, self.fade, self.floor = numerator, vdsat, bridge, width, fade, floor

    def above(self, ai, p, beta, vgt, vd):
        theta, b, delta, eta = p["theta"], p["b"], p["delta"], p["eta"]
        if self.numerator == "paper":
            return katto._above_reference(ai, p, vgt, vd)
        scale = self.width * eta / beta
        drive = scale * katto.softplus(vgt / scale)
        vdsat = katto.eq10(theta, b, drive)
        if self.vdsat == "smooth":
            m = katto.SMOOTH_VDSAT_EXPONENT
            vdeff = vd / (1 + (vd / vdsat) ** m) ** (1 / m)
        else:
            vdeff = np.minimum(vd, vdsat)

        def integral(x):
            return scale**2 / 2 * katto.softplus(x / scale) ** 2

        numerator = integral(vgt) - integral(vgt - vdeff)
        return ai * numerator / (1 + theta * drive + b * vdeff) * (1 + delta * (vd - vdeff) / (drive + self.floor / beta))

    def __call__(self, p, device, vg, vd):
        ai, beta = device.ai(p["mu0"]), device.beta
        vgt, vd = np.broadcast_arrays(np.asarray(vg, float) - p["vt"], np.asarray(vd, float))

        def above(x, y):
            return self.above(ai, p, beta, x, y)

        def below(x, y):
            return katto.eq14(ai, p["a_sub"], p["eta"], p["b0"], p["b1"], beta, x, y)

        edge = 2 / beta
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            share = np.clip((vgt + edge) / (2 * edge), 0, 1)
            if self.fade == "smoothstep":
                share = share * share * (3 - 2 * share)
            low = below(np.full_like(vgt, -edge), vd)
            if self.bridge == "ratio":
                current = above(vgt, vd) * np.exp((1 - share) * np.log(low / above(np.full_like(vgt, -edge), vd)))
            else:
                high = above(np.full_like(vgt, edge), vd)
                current = np.exp((1 - share) * np.log(low) + share * np.log(high))
                current = np.where(beta * vgt > 2, above(vgt, vd), current)
            return np.where(beta * vgt < -2, below(vgt, vd), current)


def fit_worst(item):
    entry, steps = item
    geometry = sweep.Geometry(entry["model"], entry["w_um"], entry["l_um"], entry["ng"])
    folder, band_folder = Path(entry["run_folder"]), Path(entry["band_folder"])
    measured = sweep.read_dc(geometry, {name: raw.read(folder / name) for name in ("lin.raw", "out.raw")}, folder)
    vt = extract.step_one(measured)
    band = sweep.read_band(geometry, {name: raw.read(band_folder / name) for name in ("band_low.raw", "band.raw", "low.raw")},
                           band_folder, vt)
    device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, entry["cox_f_per_m2"], katto.thermal_beta(25))
    four = extract.four_steps(measured, device)
    data, _ = extract.split(measured, band, vt)
    values = []
    for _, switches in steps:
        form = Form(**switches)
        _, worst = extract.refine(four, data, device, form)
        values.append(worst)
    return values


def main():
    parser = argparse.ArgumentParser(description="Measure each change of the written form on fit points.")
    parser.add_argument("--models", default="build/models/tt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--output", default="doc/change_table.rst")
    args = parser.parse_args()

    summary = json.loads((Path(args.models) / "extraction.json").read_text())
    entries = summary["geometries"]
    print(f"refining {len(entries)} geometries with {len(STEPS)} forms on {args.workers} workers", file=sys.stderr)
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        table = np.array(list(pool.map(fit_worst, [(entry, STEPS) for entry in entries])))

    lines = [".. Generated by doc/change_table.py from the extraction run of commit "
             f"{summary['run']['commit']} ({summary['run']['date']}); do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Change (each step keeps the ones above)", "     - Worst weighted fit error, worst geometry",
             "     - Mean over geometries", "     - Worst at L = 0.13 um", "     - Geometries under 1"]
    shortest = np.array([entry["l_um"] == min(item["l_um"] for item in entries) for entry in entries])
    for (name, _), column in zip(STEPS, table.T):
        lines += [f"   * - {name}", f"     - {column.max():.4f}", f"     - {column.mean():.4f}",
                  f"     - {column[shortest].max():.4f}", f"     - {int((column < 1).sum())} of {column.size}"]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
