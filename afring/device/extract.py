"""Parameter extraction"""

import dataclasses
import datetime
import json
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import lmfit
import numpy as np
from scipy import optimize

from ..spice import kit as kits, runner
from . import katto, lengths, report, sweep

# the seven cells of the cell-region figure
PLAN_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
              "sg13g2_slgcp_1")

LATTICE = 0.05
VT_LINE = 0.02

# band run: fit lattice of the gate inside the band, and the one fit row under the VT line
BAND_LATTICE = 0.01
LOW_FIT_VD = 0.01

# body run: fit and held-out rows of VSB, search range of gamma and its iteration count
BODY_FIT_ROWS = (0.2, 0.4, 0.6)
BODY_HELD_ROWS = (0.1, 0.3, 0.5)
GAMMA_RANGE = (0.0, 1.5)
BODY_ITERATIONS = 60

# coverage of the gate: the band just above threshold, and the drain rows under the VT line
COVERAGE_BAND = 0.05
COVERAGE_VD = 0.02

GATE_FLOOR = -0.3

# The gate below threshold takes the held-out rows from 5 mV up; the band's rows under it (0.5 and 1 mV) are judged
# apart, on their own figure and the pending row r1:gate-low-vd, and leave no geometry out
GATE_LOW_VD = 0.005

# Cell region (plan, Device budget for cell timing): the window below threshold where the device of a cell that is
# turning on decides a slow-slew hold, at VSB = 0 and on the body-biased rows of a stacked upper device
CELL_REGION = (-0.25, 0.0)
CELL_BIASES = (0.0, 0.1, 0.2)

BOUNDS = {"above": 0.05, "below": 0.20}
REGIONS = ("linear", "saturation", "bridge", "sub-threshold")

# One lattice pitch below the gate's floor, so that the held-out points at that floor lie between fit points
FIT_FLOOR = GATE_FLOOR - LATTICE

# Grid of the shape check, past the 1.32 V supplies that the cell benches use
SHAPE_STOP, SHAPE_STEP = 1.4, 0.005

# Step 5 and lmfit limits, by count
REFINE_ITERATIONS = 100
REFINE_EVALUATIONS = 400
LMFIT_EVALUATIONS = 2000

# Parameters that step 5 keeps at zero or above, because a negative value lets the current fall as VD rises,
# with the start for a value that steps 1 to 4 left at or below zero
SQUARED = ("delta", "b1")
SQUARED_START = 1e-3


class ExtractError(ValueError):
    pass


def on_lattice(values, pitch=LATTICE):
    steps = np.asarray(values) / pitch
    return np.abs(steps - np.round(steps)) < 1e-6


def fit_mask(sweep):
    """Fit points: VG and VD both on the 50 mV lattice, or the 20 mV VT line."""
    vg, vd = np.meshgrid(sweep.vg, sweep.vd)
    return (on_lattice(vg) & on_lattice(vd)) | (np.abs(vd - VT_LINE) < 1e-9)


def fit_row(vd):
    """Drain rows that carry fit points: the 50 mV lattice, the VT line and the 10 mV row."""
    vd = np.asarray(vd, float)
    return on_lattice(vd) | (np.abs(vd - VT_LINE) < 1e-9) | (np.abs(vd - LOW_FIT_VD) < 1e-9)


def band_fit_masks(band):
    """Fit points of the band run: every fourth band point of a fit row, and the 10 mV row's lattice points outside the band."""
    from .sweep import band_start, in_band

    fine_vg, fine_vd = np.meshgrid(band.fine.vg, band.fine.vd)
    fine = fit_row(fine_vd) & on_lattice(fine_vg - band_start(band.vt), BAND_LATTICE)
    low_vg, low_vd = np.meshgrid(band.low.vg, band.low.vd)
    low = (np.abs(low_vd - LOW_FIT_VD) < 1e-9) & on_lattice(low_vg) & ~in_band(low_vg, band.vt)
    return fine, low


def threshold_from_gm(vg, current):
    """Step 1: tangent at maximum transconductance, extrapolated to zero current."""
    vg, current = np.asarray(vg, float), np.asarray(current, float)
    if vg.size < 3 or vg.shape != current.shape or not np.all(np.isfinite(current)):
        raise ExtractError("VT line has too few points or non-finite current")
    gm = np.gradient(current, vg)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise ExtractError("VT line has no positive transconductance")
    return float(vg[peak] - current[peak] / gm[peak])


def constant_current_threshold(vg, current, level):
    """Gate voltage at which |I| first reaches level, by linear interpolation in log current on a signed sweep."""
    vg, magnitude = np.asarray(vg, float), np.abs(np.asarray(current, float))
    if vg.shape != magnitude.shape or not np.all(np.isfinite(vg)) or not np.all(np.isfinite(magnitude)):
        raise ExtractError("constant-current line has non-finite or mismatched values")
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ExtractError(f"current never crosses {level:g} A inside the sweep")
    i = above[0]
    if magnitude[i - 1] <= 0:
        raise ExtractError(f"current is zero just below the crossing of {level:g} A")
    x0, x1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    return float(vg[i - 1] + (np.log(level) - x0) / (x1 - x0) * (vg[i] - vg[i - 1]))


@dataclasses.dataclass
class Points:
    vg: np.ndarray
    vd: np.ndarray
    current: np.ndarray
    vgt: np.ndarray  # against the step 1 threshold, fixed for the geometry


def points(sweep, mask, vt):
    vg, vd = np.meshgrid(sweep.vg, sweep.vd)
    keep = mask & (vd > 0)

    # round VGt to 1 nV, so that the band point at the threshold is exactly 0 and counts above it
    return Points(vg[keep], vd[keep], sweep.current[keep], np.round(vg[keep] - vt, 9))


def joined(parts):
    return Points(*(np.concatenate([getattr(part, name) for part in parts]) for name in ("vg", "vd", "current", "vgt")))


def split(sweep, band, vt):
    """(fit points, held-out points) of the first run and, where given, the band run."""
    first = fit_mask(sweep)
    fit, held = [points(sweep, first, vt)], [points(sweep, ~first, vt)]
    if band is not None:
        for grid, mask in zip((band.fine, band.low), band_fit_masks(band)):
            fit.append(points(grid, mask, vt))
            held.append(points(grid, ~mask, vt))
    return joined(fit), joined(held)


def coverage(vgt, vd):
    """(points with 0 <= VGt < 50 mV, points with VD < 20 mV) among points inside the gate's domain."""
    vgt, vd = np.asarray(vgt, float), np.asarray(vd, float)
    inside = (vgt >= GATE_FLOOR) & (vd > 0)
    band = inside & (vgt >= 0) & (vgt < COVERAGE_BAND)
    low = inside & (vd < COVERAGE_VD - 1e-9)
    return int(band.sum()), int(low.sum())


def step2_linear(data, device, vt):
    """theta, b and Ai from the linear region: a linear start and a relative lmfit refinement."""
    beta = device.beta
    pick = (beta * data.vgt > 2) & (data.vd <= 0.5 * data.vgt)
    if pick.sum() < 10:
        raise ExtractError(f"only {pick.sum()} linear-region fit points")
    vgt, vd, current = data.vgt[pick], data.vd[pick], data.current[pick]

    # I = Ai N - theta VGt I - b VD I, solved on relative rows
    n = vgt * vd - vd**2 / 2
    matrix = np.column_stack([n, -vgt * current, -vd * current]) / current[:, None]
    (ai, theta, b), *_ = np.linalg.lstsq(matrix, np.ones_like(current), rcond=None)

    params = lmfit.Parameters()
    params.add("ai", value=ai, min=0)
    params.add("theta", value=theta)
    params.add("b", value=b)

    def residual(p):
        return katto.eq8(p["ai"].value, p["theta"].value, p["b"].value, vgt, vd) / current - 1

    result = lmfit.minimize(residual, params, max_nfev=LMFIT_EVALUATIONS)
    values = result.params.valuesdict()
    return values["ai"], values["theta"], values["b"]


def step3_saturation(data, device, ai, theta, b):
    """delta from the saturation region with theta, b and Ai held."""
    beta = device.beta
    vdsat = katto.eq10(theta, b, np.maximum(data.vgt, 1e-9))
    pick = (beta * data.vgt > 2) & (data.vd >= vdsat)
    if pick.sum() < 5:
        raise ExtractError(f"only {pick.sum()} saturation-region fit points")
    vgt, vd, current = data.vgt[pick], data.vd[pick], data.current[pick]

    params = lmfit.Parameters()
    params.add("delta", value=0.1)

    def residual(p):
        return katto.eq11(ai, theta, b, p["delta"].value, vgt, vd) / current - 1

    result = lmfit.minimize(residual, params, max_nfev=LMFIT_EVALUATIONS)
    return result.params["delta"].value


def step4_subthreshold(data, device, ai):
    """eta from the slope of ln I, then NA and a_sub, then b0 and b1 from the VD dependence."""
    beta = device.beta
    pick = (beta * data.vgt < -2) & (data.vgt >= FIT_FLOOR)
    if pick.sum() < 6:
        raise ExtractError(f"only {pick.sum()} sub-threshold fit points")
    vgt, vd, current = data.vgt[pick], data.vd[pick], data.current[pick]

    # common slope of ln I against VG, one intercept per VD
    levels, column = np.unique(vd, return_inverse=True)
    matrix = np.zeros((vgt.size, 1 + levels.size))
    matrix[:, 0] = vgt
    matrix[np.arange(vgt.size), 1 + column] = 1
    solution, *_ = np.linalg.lstsq(matrix, np.log(current), rcond=None)
    slope = solution[0]
    if slope <= 0:
        raise ExtractError("sub-threshold current does not rise with VG")
    eta = beta / slope
    na = katto.na_from_eta(eta, device.cox, beta)
    a_sub = katto.a_sub_from_na(na, device.cox, beta)

    # b0 + b1 VD on relative rows
    shape = ai * (a_sub / beta**2) * (1 - np.exp(-beta * vd)) * np.exp(beta / eta * vgt)
    ratio = current / shape
    matrix = np.column_stack([np.ones_like(vd), vd]) / ratio[:, None]
    (b0, b1), *_ = np.linalg.lstsq(matrix, np.ones_like(vd), rcond=None)
    return eta, na, a_sub, b0, b1


def with_a_sub(values, device):
    """Parameters with NA and a_sub that follow from eta."""
    p = dict(values)
    p["na"] = katto.na_from_eta(p["eta"], device.cox, device.beta)
    p["a_sub"] = katto.a_sub_from_na(p["na"], device.cox, device.beta)
    return p


def four_steps(sweep, device):
    mask = fit_mask(sweep)
    vt = step_one(sweep)
    data = points(sweep, mask, vt)
    ai, theta, b = step2_linear(data, device, vt)
    delta = step3_saturation(data, device, ai, theta, b)
    eta, na, a_sub, b0, b1 = step4_subthreshold(data, device, ai)
    mu0 = ai * device.length / (device.cox * device.width)
    p = dict(vt=vt, theta=theta, b=b, mu0=mu0, delta=delta, eta=eta, b0=b0, b1=b1)
    return with_a_sub(p, device)


def gate_weights(vgt):
    """Inverse bound for each point: 1/5% above threshold, 1/20% below."""
    return np.where(vgt >= 0, 1 / BOUNDS["above"], 1 / BOUNDS["below"])


def refine(start, data, device, form=katto.written, weights=None):
    """Step 5: joint minimax refinement of the written set on fit points, weighted by the bounds (or by the given
    function of VGt)."""
    keep = data.vgt >= FIT_FLOOR
    vg, vd, current = data.vg[keep], data.vd[keep], data.current[keep]
    weight = (weights or gate_weights)(data.vgt[keep])
    names = katto.PARAMETERS
    floor = dict(vt=0.1, theta=0.1, b=0.1, mu0=0.005, delta=0.05, eta=0.2, b0=0.5, b1=0.5)
    scale = np.array([max(abs(start[name]), floor[name]) for name in names])
    slots = [names.index(name) for name in SQUARED]

    # delta and b1 enter as squares of their variables, so that the output conductance cannot turn negative
    def unpack(x):
        values = x * scale
        values[slots] = values[slots] ** 2 / scale[slots]
        return dict(zip(names, values))

    x0 = np.array([start[name] for name in names]) / scale
    for slot, name in zip(slots, SQUARED):
        x0[slot] = np.sqrt(max(start[name], SQUARED_START) / scale[slot])

    def errors(x):
        try:
            p = with_a_sub(unpack(x), device)
        except ValueError:
            return np.full(current.size, 1e3)
        model = form(p, device, vg, vd)
        error = weight * (model / current - 1)
        return np.where(np.isfinite(error), error, 1e3)

    # least squares, then rising powers towards the minimax
    x = x0
    for power in (2, 4, 8, 16):
        def lifted(x, power=power):
            error = errors(x)
            return np.sign(error) * np.abs(error) ** (power / 2)
        x = optimize.least_squares(lifted, x, method="lm", max_nfev=REFINE_EVALUATIONS).x

    # epigraph polish: minimise t with -t <= error <= t
    worst_start = np.abs(errors(x)).max()
    z0 = np.append(x, worst_start)
    constraints = [{"type": "ineq", "fun": lambda z: z[-1] - errors(z[:-1])},
                   {"type": "ineq", "fun": lambda z: z[-1] + errors(z[:-1])}]
    result = optimize.minimize(lambda z: z[-1], z0, method="SLSQP", constraints=constraints,
                               options={"maxiter": REFINE_ITERATIONS, "ftol": 1e-9})
    best = result.x[:-1] if np.abs(errors(result.x[:-1])).max() < worst_start else x
    return with_a_sub(unpack(best), device), float(np.abs(errors(best)).max())


def classify(vgt, vd, p, beta):
    """Region of each point for the histograms, with VGt from the step 1 threshold."""
    vdsat = katto.eq10(p["theta"], p["b"], np.maximum(vgt, 1e-9))
    return np.select([beta * vgt < -2, beta * vgt <= 2, vd < vdsat], ["sub-threshold", "bridge", "linear"], "saturation")


def held_out_errors(data, device, p, form):
    """Relative errors of one form on the held-out points inside the gate's domain."""
    keep = data.vgt >= GATE_FLOOR
    vg, vd, current, vgt = data.vg[keep], data.vd[keep], data.current[keep], data.vgt[keep]
    model = katto.FORMS[form](p, device, vg, vd)
    return dict(vg=vg, vd=vd, vgt=vgt, error=model / current - 1)


def worst(errors, vgt, vd=None):
    """(worst above threshold, worst below) as fractions, from errors on the gate's domain; given VD, the points below
    threshold under GATE_LOW_VD are left to low_vd_worst."""
    errors, vgt = np.asarray(errors, float), np.asarray(vgt, float)
    if errors.shape != vgt.shape or (vd is not None and np.shape(vd) != vgt.shape):
        raise ExtractError("errors, VGt and VD differ in shape")
    if not np.all(np.isfinite(errors)):
        raise ExtractError("a model current is not finite")
    above, below = vgt >= 0, (vgt < 0) & (vgt >= GATE_FLOOR)
    if vd is not None:
        below &= np.asarray(vd, float) >= GATE_LOW_VD - 1e-9
    if not above.any() or not below.any():
        raise ExtractError("a region of the gate has no held-out point")
    return float(np.abs(errors[above]).max()), float(np.abs(errors[below]).max())


def low_vd_worst(errors, vgt, vd):
    """(worst error below threshold as a fraction, its VD) over the held-out points under GATE_LOW_VD, or None where
    there is no such point."""
    errors, vgt, vd = (np.asarray(values, float) for values in (errors, vgt, vd))
    if not errors.shape == vgt.shape == vd.shape:
        raise ExtractError("errors, VGt and VD differ in shape")
    pick = (vgt < 0) & (vgt >= GATE_FLOOR) & (vd < GATE_LOW_VD - 1e-9)
    if not pick.any():
        return None
    if not np.all(np.isfinite(errors[pick])):
        raise ExtractError("a model current is not finite")
    index = np.flatnonzero(pick)[int(np.argmax(np.abs(errors[pick])))]
    return float(abs(errors[index])), float(vd[index])


def region_worst(errors, vgt, vg, vd):
    """(worst |error|, VGt, VG, VD) over the points of the cell region, from errors on one row's points."""
    errors, vgt = np.asarray(errors, float), np.asarray(vgt, float)
    if errors.shape != vgt.shape:
        raise ExtractError("errors and VGt differ in shape")
    inside = (vgt >= CELL_REGION[0]) & (vgt < CELL_REGION[1])
    if not inside.any():
        raise ExtractError("the cell region has no point")
    if not np.all(np.isfinite(errors[inside])):
        raise ExtractError("a model current in the cell region is not finite")
    index = np.flatnonzero(inside)[np.argmax(np.abs(errors[inside]))]
    return float(abs(errors[index])), float(vgt[index]), float(np.asarray(vg)[index]), float(np.asarray(vd)[index])


def cell_region(p, device, unbiased, body):
    """Worst error of the written set in the cell region, on fit and on held-out points, at each bias of CELL_BIASES.

    unbiased is the (fit, held-out) split of the first run and the band run at VSB = 0. Each row's VGt comes from its
    own step 1 threshold. A body-biased row of the fit rows has its lattice points as fit points and the rest held out,
    and a row of the held-out rows has no fit point. The figure of a missing kind is None."""
    rows = {}
    for bias in CELL_BIASES:
        if bias == 0:
            fit, held = unbiased
        else:
            measured = body[bias]
            vt, mask = step_one(measured), fit_mask(measured)
            if bias in BODY_FIT_ROWS:
                fit, held = points(measured, mask, vt), points(measured, ~mask, vt)
            elif bias in BODY_HELD_ROWS:
                fit, held = None, points(measured, np.ones(mask.shape, bool), vt)
            else:
                raise ExtractError(f"VSB = {bias:g} V is neither a fit row nor a held-out row of the body run")
        rows[bias] = {}
        for kind, data in (("fit", fit), ("held", held)):
            if data is None:
                rows[bias][kind] = None
                continue
            error = katto.written(p, device, data.vg, data.vd, bias) / data.current - 1
            rows[bias][kind] = region_worst(error, data.vgt, data.vg, data.vd)
    return rows


def shape_faults(p, device, form="written", stop=SHAPE_STOP, step=SHAPE_STEP):
    """Places where the current falls as VG or VD rises, on a grid finer than the sweep and a little beyond it; form is
    a name of katto.FORMS or a function of the same arguments."""
    grid = np.arange(0, stop + step / 2, step)
    vg, vd = np.meshgrid(grid, grid)
    current = (katto.FORMS[form] if isinstance(form, str) else form)(p, device, vg, vd)
    if not np.all(np.isfinite(current)):
        return ["a current is not finite"]
    faults = []
    tolerance = 1e-12 * np.abs(current).max()
    if (np.diff(current[1:], axis=1) <= 0).any():
        faults.append("the current does not rise with VG")
    if (np.diff(current, axis=0) < -tolerance).any():
        faults.append("the current falls as VD rises")
    return faults


def passes(above, below):
    return above <= BOUNDS["above"] and below <= BOUNDS["below"]


def step_one(sweep):
    """Step 1 threshold of a first run, from its VT line."""
    return threshold_from_gm(sweep.vg, sweep.current[int(np.argmin(np.abs(sweep.vd - VT_LINE)))])


def body_rows(body, rows, mask):
    """Points of the body run's rows, each with VGt from its own step 1 threshold and its VSB."""
    parts, biases, thresholds = [], [], {}
    for bias in rows:
        measured = body[bias]
        thresholds[bias] = step_one(measured)
        part = points(measured, mask(measured), thresholds[bias])
        parts.append(part)
        biases.append(np.full(part.vg.size, bias))
    return joined(parts), np.concatenate(biases), thresholds


def body_errors(p, device, data, vsb, form=None):
    return (form or katto.written)(p, device, data.vg, data.vd, vsb) / data.current - 1


def fit_body(p, device, body, form=None, weights=None):
    """Body factor gamma of the square-root law, with the eight parameters held, on the fit points of the fit rows.

    The minimax weighted error is searched over GAMMA_RANGE by a bounded scalar search with a fixed iteration count.
    """
    data, vsb, thresholds = body_rows(body, BODY_FIT_ROWS, fit_mask)
    keep = data.vgt >= FIT_FLOOR
    data = Points(data.vg[keep], data.vd[keep], data.current[keep], data.vgt[keep])
    vsb, weight = vsb[keep], (weights or gate_weights)(data.vgt)
    phi = katto.surface_potential(p["na"], device.beta)

    def worst_weighted(gamma):
        return float(np.abs(weight * body_errors(dict(p, gamma=gamma, phi=phi), device, data, vsb, form)).max())

    result = optimize.minimize_scalar(worst_weighted, bounds=GAMMA_RANGE, method="bounded",
                                      options={"maxiter": BODY_ITERATIONS, "xatol": 1e-5})
    return float(result.x), float(phi), float(result.fun), thresholds


def body_held_out(p, device, body):
    """Held-out errors of the body-biased rows inside the gate's domain, graded by each row's own threshold."""
    data, vsb, thresholds = body_rows(body, BODY_HELD_ROWS, lambda measured: np.ones(measured.current.shape, bool))
    keep = data.vgt >= GATE_FLOOR
    error = body_errors(p, device, Points(data.vg[keep], data.vd[keep], data.current[keep], data.vgt[keep]), vsb[keep])
    return dict(vg=data.vg[keep], vd=data.vd[keep], vgt=data.vgt[keep], vsb=vsb[keep], error=error), thresholds


def extract(sweep, device, band=None, body=None):
    """Both parameter sets of one geometry, with their held-out errors over the first run and the band run."""
    vt = step_one(sweep)
    if band is not None and abs(band.vt - vt) > 1e-12:
        raise ExtractError(f"{band.run}: band run was centred on VT {band.vt:.6f} V, but step 1 gives {vt:.6f} V")
    four = four_steps(sweep, device)
    fit, held_points = split(sweep, band, vt)
    refined, fit_worst = refine(four, fit, device)
    result = dict(four_step=four, refined=refined, fit_worst_weighted=fit_worst, gate_vt=vt,
                  fit_points=int(fit.vg.size))
    for name, p in (("reference", four), ("written", refined)):
        held = held_out_errors(held_points, device, p, name)
        above, below = worst(held["error"], held["vgt"], held["vd"])
        held["region"] = classify(held["vgt"], held["vd"], four, device.beta)
        band_points, low_vd_points = coverage(held["vgt"], held["vd"])
        result[name] = dict(above=above, below=below, points=int(held["error"].size), held=held,
                            band_points=band_points, low_vd_points=low_vd_points,
                            low_vd=low_vd_worst(held["error"], held["vgt"], held["vd"]))

    # body factor on the written set
    if body is not None:
        gamma, phi, fit_worst_body, fit_thresholds = fit_body(refined, device, body)
        refined.update(gamma=gamma, phi=phi)
        held, held_thresholds = body_held_out(refined, device, body)
        above, below = worst(held["error"], held["vgt"])
        result["body"] = dict(gamma=gamma, phi=phi, fit_worst_weighted=fit_worst_body, above=above, below=below,
                              points=int(held["error"].size), held=held, thresholds=fit_thresholds | held_thresholds)
        result["cell_region"] = cell_region(refined, device, (fit, held_points), body)
    return result


# The extraction stage

# the bounds, regions and bias rows that the report states
LIMITS = report.Limits(regions=REGIONS, bounds=BOUNDS, gate_floor=GATE_FLOOR, coverage_band=COVERAGE_BAND,
                       coverage_vd=COVERAGE_VD, body_fit_rows=BODY_FIT_ROWS, body_held_rows=BODY_HELD_ROWS,
                       cell_biases=CELL_BIASES, cell_region=CELL_REGION, plan_cells=PLAN_CELLS,
                       gate_low_vd=GATE_LOW_VD)

CONSTANT_CURRENT = 1e-7  # A per square, for the constant-current threshold


def _extract_one(item):
    measured, band, body, cox, beta = item
    geometry = measured.geometry
    device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, cox, beta)
    result = extract(measured, device, band, body)
    result["geometry"] = geometry
    result["cox"] = cox
    result["signed_vt"] = sweep.signed_threshold(geometry, result["four_step"]["vt"])
    result["cc_vt"] = constant_current_threshold(measured.signed_vg, measured.signed_lin,
                                                 CONSTANT_CURRENT * geometry.width / geometry.length)
    result["shape_faults"] = shape_faults(result["refined"], device)
    result["written_ok"] = passes(result["written"]["above"], result["written"]["below"]) and not result["shape_faults"]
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
        below_gate = [result["written"]["low_vd"][0] for result in written if result["written"]["low_vd"] is not None]
        if below_gate:
            values[f"{device}_low_vd_below_vt_worst_pct"] = round(100 * max(below_gate), 3)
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
        raise ExtractError(f"cell geometries {', '.join(missing)} were not swept")
    values = {}
    for device in sorted({result["geometry"].device for result in results if result["geometry"].name in cells}):
        mine = [result for result in results if result["geometry"].device == device and result["geometry"].name in cells]
        for kind, name in (("held", "cell_region_worst_pct"), ("fit", "cell_region_fit_worst_pct")):
            worst = [row[kind][0] for result in mine for row in result["cell_region"].values() if row[kind] is not None]
            values[f"{device}_{name}"] = round(100 * max(worst), 3)
        values[f"{device}_cell_geometries"] = len(mine)
    return values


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


def listed_figures(results, rows):
    """1 for each device whose left-out geometries, errors and shape faults are exactly those of its pending row, else 0.
    rows maps each key of the pending list to its reason."""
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
            runner.progress(f"{device}: left out but not listed {sorted(set(measured) - set(listed))}, "
                            f"listed but written {sorted(set(listed) - set(measured))}, listed with other errors {stale}")
        low = {name: (float(figure), float(vd)) for name, figure, vd in LOW_VD_LISTED.findall(rows.get(LOW_VD_ROW, ""))
               if name.startswith(device + "_")}
        missed = {result["geometry"].name: (100 * result["written"]["low_vd"][0], 1000 * result["written"]["low_vd"][1])
                  for result in low_vd_misses(results, device)}
        stale = sorted(name for name in set(low) & set(missed)
                       if abs(low[name][0] - missed[name][0]) > LISTED_TOLERANCE_PCT or abs(low[name][1] - missed[name][1]) > 1e-6)
        values[f"{device}_low_vd_listed"] = int(set(low) == set(missed) and not stale)
        if values[f"{device}_low_vd_listed"] == 0:
            runner.progress(f"{device}: past the bound under {1000 * GATE_LOW_VD:g} mV but not listed "
                            f"{sorted(set(missed) - set(low))}, listed but within it {sorted(set(low) - set(missed))}, "
                            f"listed with other errors {stale}")
    return values


# the pending row of the written geometries that miss the bound below threshold on the rows under GATE_LOW_VD
LOW_VD_ROW = "r1:gate-low-vd"
LOW_VD_LISTED = re.compile(r"(?<![\w])(lv_[np]mos_\S+) ([\d.]+)% at ([\d.]+) mV")


def low_vd_misses(results, device):
    """Written geometries of a device whose worst error below threshold under GATE_LOW_VD passes the bound."""
    return [result for result in results if result["geometry"].device == device and result["written_ok"]
            and result["written"]["low_vd"] is not None and result["written"]["low_vd"][0] > BOUNDS["below"]]


def low_vd_row(results, run):
    """The reason of the pending row r1:gate-low-vd, or None when every written geometry holds the bound there."""
    missed = [result for device in sorted({result["geometry"].device for result in results})
              for result in low_vd_misses(results, device)]
    if not missed:
        return None
    names = "; ".join(f"{result['geometry'].name} {100 * result['written']['low_vd'][0]:.2f}% at "
                      f"{1000 * result['written']['low_vd'][1]:g} mV" for result in missed)
    return (f"the written form misses {100 * BOUNDS['below']:g}% below threshold on the held-out rows under "
            f"{1000 * GATE_LOW_VD:g} mV on {len(missed)} written geometries, which stay in the model file: {names} "
            f"(afring extract at {run['corner']}, commit {run['commit']})")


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


def report_fit(result):
    """Print one fitted geometry's held-out errors and body factor."""
    runner.progress(f"  {result['geometry'].name:24s} written {100 * result['written']['above']:5.2f}% / "
                    f"{100 * result['written']['below']:5.2f}%  {'written' if result['written_ok'] else 'left out'}, "
                    f"gamma {result['body']['gamma']:.3f} V^0.5 with {100 * result['body']['above']:5.2f}% / "
                    f"{100 * result['body']['below']:5.2f}% at VSB = {', '.join(f'{bias:g}' for bias in BODY_HELD_ROWS)} V")


def command(args, listed=None):
    started, source = time.time(), runner.commit()
    kit = kits.Kit(args.kit)
    header = kits.model_header(kit, args.corner, args.temp, args.header)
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
    runner.progress(f"running {len(jobs)} ngspice decks on {args.workers} workers in {runs}")
    plots = runner.run_all(kit, jobs, args.workers, "DC sweeps")
    measured = [sweep.read_dc(geometry, plot, job[0]) for geometry, plot, job in zip(swept, plots, jobs)]
    coxes = {geometry.type: sweep.read_cv(geometry, plot, job[0])
             for geometry, plot, job in zip(cox_devices, plots[len(swept):], jobs[len(swept):])}

    # Run the band around each step 1 threshold
    thresholds = [step_one(item) for item in measured]
    jobs = [sweep.band_job(geometry, vt, header, include, runs) for geometry, vt in zip(swept, thresholds)]
    runner.progress(f"running {len(jobs)} band decks on {args.workers} workers")
    plots = runner.run_all(kit, jobs, args.workers, "band runs")
    bands = [sweep.read_band(geometry, plot, job[0], vt) for geometry, plot, job, vt in zip(swept, plots, jobs, thresholds)]

    # Run the source-bulk sweeps
    jobs = [sweep.body_job(geometry, header, include, runs) for geometry in swept]
    runner.progress(f"running {len(jobs)} body decks on {args.workers} workers")
    plots = runner.run_all(kit, jobs, args.workers, "body runs")
    bodies = [sweep.read_body(geometry, plot, job[0]) for geometry, plot, job in zip(swept, plots, jobs)]
    simulated = time.time() - started

    # Fit every geometry
    beta = katto.thermal_beta(args.temp)
    runner.progress(f"fitting {len(measured)} geometries")
    results = []
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for result in pool.map(_extract_one, [(item, band, body, coxes[item.geometry.type], beta)
                                              for item, band, body in zip(measured, bands, bodies)]):
            results.append(result)
            report_fit(result)

    # Write the model files and the report
    run = {"command": "afring " + " ".join(args.argv), "commit": source, "corner": args.corner, "temp": args.temp,
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "workers": args.workers,
           "seconds": round(time.time() - started, 1), "simulation_seconds": round(simulated, 1)}
    cells = sweep.cell_geometries(args.cells or kit.folder / kits.KIT_CELLS, PLAN_CELLS)
    values = figures(results) | cell_region_figures(results, cells)
    if listed is not None:
        values |= listed_figures(results, listed)
    studies = lengths.eq9_study(results)
    model_files(results, Path(args.out) / args.corner, args.corner, args.temp, run)
    summary(results, Path(args.out) / args.corner / "extraction.json", run)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report.markdown(results, run, values, LIMITS, report.eq9_lines_text(studies), cells))

    # Print the histograms and the figures
    for line in report.histogram_lines(results, LIMITS):
        print(line)
    for line in report.cell_region_lines(results, cells, LIMITS):
        print(line)
    for (device, width, fingers), line in studies:
        print(f"eq9 {device} W {width:g} um ng {fingers}: theta {line.theta_slope * 1e6:.4f}/LG + {line.theta_intercept:.4f}, "
              f"b {line.b_slope * 1e6:.4f}/LG + {line.b_intercept:.4f}, theta0 {line.theta0:.4f} /V, R {line.r_ohm:.1f} ohm, "
              f"vsat {line.vsat:.3g} m/s")
    for name, value in values.items():
        print(f"{name} = {value:g}")
    runner.progress(f"extraction took {time.time() - started:.1f} s, of which {simulated:.1f} s simulation")
    return 0, left_out_rows(results, run) | {LOW_VD_ROW: low_vd_row(results, run)}
