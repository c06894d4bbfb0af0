"""Charge model"""

import dataclasses

import numpy as np

# Fixed smoothing constants, in volts
ABS_ROUNDING = 0.01
PINCH_ROUNDING = 1e-3
ACCUMULATION_ROUNDING = 0.05
JUNCTION_ROUNDING = 0.02
CHARGE_FLOOR = 1e-12

# Surface potential of strong inversion, which places the flat band below the threshold
SURFACE_POTENTIAL = 0.9

# Exponent of the smooth limit of the channel voltage at the saturation voltage
SATURATION_EXPONENT = 2.0

# Step of the central differences that give the capacitances, in volts
STEP = 1e-5

FIGURES = ("cgg", "cgs", "cgd", "cdg", "cbd", "cbs")

# Constants of one device type: unit, start of the fit, scale of the fit variable, lower and upper bound
CONSTANTS = {
    "dl": ("m", 5e-8, 1e-8, -5e-8, 1.2e-7),
    "dvt": ("V", 0.0, 0.1, -0.5, 0.5),
    "n": ("", 1.3, 1.0, 1.0, 4.0),
    "onset": ("V", 0.05, 0.05, 0.005, 0.5),
    "centroid": ("V", 0.05, 0.05, 1e-4, 1.0),
    "dibl": ("", 0.05, 0.1, -0.5, 0.5),
    "gamma": ("V^0.5", 0.3, 1.0, 0.05, 3.0),
    "esat": ("V/m", 2e7, 1e7, 1e5, 1e9),
    "cov": ("F/m", 4e-10, 1e-10, 0.0, 2e-9),
    "cov_bias": ("F/m", 1e-10, 1e-10, -1e-9, 2e-9),
    "vov": ("V", 0.0, 1.0, -3.0, 3.0),
    "wov": ("V", 0.3, 0.3, 0.02, 3.0),
    "cfr": ("F/m", 1e-10, 1e-10, 0.0, 1e-9),
    "cjb": ("F/m^2", 1e-3, 1e-3, 0.0, 1e-2),
    "vjb": ("V", 0.7, 1.0, 0.2, 3.0),
    "mjb": ("", 0.35, 1.0, 0.05, 0.95),
    "cjs": ("F/m", 5e-11, 1e-11, 0.0, 1e-9),
    "vjs": ("V", 0.7, 1.0, 0.2, 3.0),
    "mjs": ("", 0.35, 1.0, 0.05, 0.95),
}


@dataclasses.dataclass
class Instance:
    """One transistor in SI units: W, L and the diffusions as drawn, VT the step 1 threshold magnitude of its geometry.
    Every field may be an array that broadcasts with the bias."""
    width: float
    length: float
    fingers: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float
    vt: float
    cox: float


def softplus(x):
    return np.logaddexp(0.0, x)


def sigmoid(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def smooth_abs(x):
    return np.sqrt(x * x + ABS_ROUNDING**2) - ABS_ROUNDING


def centroid_charge(r, t):
    """Inversion charge in volts left after the drop across the inversion-layer capacitance, r - t ln(1 + r/t)."""
    return r - t * np.log1p(r / t)


def depletion_charge(y, gamma):
    """B(y) = (gamma^2 / 2)(sqrt(1 + 4y+ / gamma^2) - 1) + (y - y+), y+ = c softplus(y / c): depletion charge in volts
    for the gate voltage y above flat band, and the accumulation charge below it."""
    positive = ACCUMULATION_ROUNDING * softplus(y / ACCUMULATION_ROUNDING)
    return gamma**2 / 2 * (np.sqrt(1 + 4 * positive / gamma**2) - 1) + (y - positive)


def overlap_charge(v, c, fingers):
    """(cov + cfr / ng) v + cov_bias wov softplus((v - vov) / wov): gate charge of one overlap per metre of width at the
    gate-to-diffusion voltage v. The kit divides its outer fringe by ng, so cfr is divided by ng too."""
    return (c["cov"] + c["cfr"] / fingers) * v + c["cov_bias"] * c["wov"] * softplus((v - c["vov"]) / c["wov"])


def junction_charge(v, area, perimeter, c):
    """Charge of a diffusion at the reverse bias v over the bulk, A J(v; cjb, vjb, mjb) + P J(v; cjs, vjs, mjs) with
    J = Cj Vj / (1 - m) ((u / Vj)^(1 - m) - 1) and u = j softplus((Vj + v) / j), the graded law held finite in forward bias."""
    def graded(zero_bias, built_in, grading):
        u = JUNCTION_ROUNDING * softplus((built_in + v) / JUNCTION_ROUNDING)
        return zero_bias * built_in / (1 - grading) * ((u / built_in) ** (1 - grading) - 1)
    return area * graded(c["cjb"], c["vjb"], c["mjb"]) + perimeter * graded(c["cjs"], c["vjs"], c["mjs"])


def intrinsic(c, instance, vg, vd, vs, vb):
    """Channel charges (gate, drain, source, bulk) in coulombs, in the device's own magnitudes.

    C = Cox W (L - dl) and T = VT + dvt - dibl |VD - VS|. The pinch-off charge r(V) = s softplus((VGB - T - n VB') / s)
    at channel voltage V (VB' = V - VB, s = onset) is taken at the source and at the drain end, with the drain moved to
    VS + D / (1 + (D / Vsat)^2)^(1/2), D = |VD - VS|, Vsat = Vp Vc / (Vp + Vc), Vp = max(r) / n and Vc = esat (L - dl).
    q = r - t ln(1 + r/t) at each end (t = centroid), and with h = s
    qi = [3h(qs + qd) + 2(qs^2 + qs qd + qd^2)] / [3(2h + qs + qd)],
    qdr = [20h^2(qs + 2qd) + 5h(5qs^2 + 10qs qd + 9qd^2) + 4(2qs^3 + 4qs^2 qd + 6qs qd^2 + 3qd^3)] / [30(2h + qs + qd)^2],
    qb = [B(VGB - VFB - qs)(2qs + qd) + B(VGB - VFB - qd)(qs + 2qd)] / [3(qs + qd)], VFB = T(0) - phi - gamma sqrt(phi).
    Qg = C (qb + qi), Qd = -C qdr, Qs = -C (qi - qdr), Qb = -C qb."""
    vg, vd, vs, vb = (np.asarray(v, float) for v in (vg, vd, vs, vb))
    leff = instance.length - c["dl"]
    ceff = instance.cox * instance.width * leff
    threshold = instance.vt + c["dvt"] - c["dibl"] * smooth_abs(vd - vs)

    def pinch(v):
        return c["onset"] * softplus((vg - vb - threshold - c["n"] * (v - vb)) / c["onset"]) + CHARGE_FLOOR

    # limit the channel voltage at the saturation voltage, for either end as the drain
    source_end, drain_end = pinch(vs), pinch(vd)
    highest = 0.5 * (source_end + drain_end + np.sqrt((source_end - drain_end) ** 2 + PINCH_ROUNDING**2))
    pinch_off = highest / c["n"]
    velocity = c["esat"] * leff
    saturation = pinch_off * velocity / (pinch_off + velocity)
    difference = vd - vs
    span = smooth_abs(difference)
    limited = span / (1 + (span / saturation) ** SATURATION_EXPONENT) ** (1 / SATURATION_EXPONENT)
    forward = sigmoid(difference / ABS_ROUNDING)
    source_end = pinch(vs - (span - limited) * (1 - forward))
    drain_end = pinch(vd - (span - limited) * forward)

    # take the inversion charge at each end and its drain share, with the diffusion shift h expanded so that nothing cancels
    qs = centroid_charge(source_end, c["centroid"]) + CHARGE_FLOOR
    qd = centroid_charge(drain_end, c["centroid"]) + CHARGE_FLOOR
    h, total = c["onset"], 2 * c["onset"] + qs + qd
    inversion = (3 * h * (qs + qd) + 2 * (qs * qs + qs * qd + qd * qd)) / (3 * total)
    drain_share = (20 * h * h * (qs + 2 * qd) + 5 * h * (5 * qs * qs + 10 * qs * qd + 9 * qd * qd)
                   + 4 * (2 * qs**3 + 4 * qs * qs * qd + 6 * qs * qd * qd + 3 * qd**3)) / (30 * total * total)

    # pin the depletion charge at each end by the inversion charge there
    flat_band = instance.vt + c["dvt"] - SURFACE_POTENTIAL - c["gamma"] * np.sqrt(SURFACE_POTENTIAL)
    gate = vg - vb - flat_band
    source_depletion = depletion_charge(gate - qs, c["gamma"])
    drain_depletion = depletion_charge(gate - qd, c["gamma"])
    depletion = (source_depletion * (2 * qs + qd) + drain_depletion * (qs + 2 * qd)) / (3 * (qs + qd))

    return (ceff * (depletion + inversion), -ceff * drain_share, -ceff * (inversion - drain_share), -ceff * depletion)


def charges(c, instance, vg, vd, vs, vb):
    """Terminal charges (gate, drain, source, bulk) of one instance, in the device's own magnitudes: the channel charges,
    W times the overlap charge at VGS and at VGD, and the junction charges at VSB and VDB. They sum to zero."""
    gate, drain, source, bulk = intrinsic(c, instance, vg, vd, vs, vb)
    vg, vd, vs, vb = (np.asarray(v, float) for v in (vg, vd, vs, vb))
    gate_source = instance.width * overlap_charge(vg - vs, c, instance.fingers)
    gate_drain = instance.width * overlap_charge(vg - vd, c, instance.fingers)
    drain_junction = junction_charge(vd - vb, instance.drain_area, instance.drain_perimeter, c)
    source_junction = junction_charge(vs - vb, instance.source_area, instance.source_perimeter, c)
    return (gate + gate_source + gate_drain,
            drain - gate_drain + drain_junction,
            source - gate_source + source_junction,
            bulk - drain_junction - source_junction)


def signed_charges(c, instance, polarity, vg, vd, vs, vb):
    """Terminal charges at signed node voltages: a PMOS is the mirror of its magnitudes."""
    mirrored = charges(c, instance, *(polarity * np.asarray(v, float) for v in (vg, vd, vs, vb)))
    return tuple(polarity * q for q in mirrored)


def capacitances(c, instance, vg, vd, vs, vb, charge=charges):
    """Cgg = dQg/dVg and Cij = -dQi/dVj for the other pairs, by central differences, in farads."""
    bias = [np.asarray(v, float) for v in (vg, vd, vs, vb)]
    slopes = {}
    for column, terminal in enumerate("gdsb"):
        up = [v + STEP if index == column else v for index, v in enumerate(bias)]
        down = [v - STEP if index == column else v for index, v in enumerate(bias)]
        for row, (high, low) in enumerate(zip(charge(c, instance, *up), charge(c, instance, *down))):
            slopes["gdsb"[row] + terminal] = (high - low) / (2 * STEP)
    return {"cgg": slopes["gg"], "cgs": -slopes["gs"], "cgd": -slopes["gd"], "cdg": -slopes["dg"],
            "cbd": -slopes["bd"], "cbs": -slopes["bs"]}
