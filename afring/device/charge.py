"""Charge model"""

import dataclasses

import numpy as np

# Fixed smoothing constants, in volts
ABS_ROUNDING = 0.01
PINCH_ROUNDING = 1e-3
ACCUMULATION_ROUNDING = 0.01
JUNCTION_ROUNDING = 0.01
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
    "vj": ("V", 0.7, 1.0, 0.2, 3.0),
    "mjb": ("", 0.35, 1.0, 0.05, 0.95),
    "cjs": ("F/m", 5e-11, 1e-11, 0.0, 1e-9),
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
    """(cov + cfr / ng) v + cov_bias (v - vov + sqrt((v - vov)^2 + 4 wov^2)) / 2: gate charge of one overlap per metre
    of width at the gate-to-diffusion voltage v. The kit divides its outer fringe by ng, so cfr is divided by ng too."""
    shifted = v - c["vov"]
    transition = 0.5 * (shifted + np.sqrt(shifted**2 + 4 * c["wov"] ** 2))
    return (c["cov"] + c["cfr"] / fingers) * v + c["cov_bias"] * transition


def junction_charge(v, area, perimeter, c):
    """Charge of a diffusion at the reverse bias v over the bulk, A J(v; cjb, mjb) + P J(v; cjs, mjs) with
    J = Cj vj / (1 - m) ((u / vj)^(1 - m) - 1) and u = j softplus((vj + v) / j), the graded law held finite in forward
    bias. Bottom and sidewall share the built-in potential vj."""
    logarithm = np.log(JUNCTION_ROUNDING * softplus((c["vj"] + v) / JUNCTION_ROUNDING) / c["vj"])

    def graded(zero_bias, grading):
        return zero_bias * c["vj"] / (1 - grading) * (np.exp((1 - grading) * logarithm) - 1)
    return area * graded(c["cjb"], c["mjb"]) + perimeter * graded(c["cjs"], c["mjs"])


def intrinsic(c, instance, vg, vd, vs, vb):
    """Channel charges (gate, drain, source, bulk) in coulombs, in the device's own magnitudes.

    C = Cox W (L - dl) and T = VT + dvt - dibl |VD - VS|. The pinch-off charge r(V) = s softplus((VGB - T - n VB') / s)
    at channel voltage V (VB' = V - VB, s = onset) is taken at the lower end VL = (VD + VS - E) / 2 and at the upper end
    VL + E - D + D / (1 + (D / Vsat)^2)^(1/2), with E = ((VD - VS)^2 + p^2)^(1/2), D = |VD - VS|,
    Vsat = Vp Vc / (Vp + Vc), Vp = r(VL) / n and Vc = esat (L - dl). q = r - t ln(1 + r/t) at each end (t = centroid),
    and the source takes the lower end as VD rises above VS: qs = qu + f (ql - qu), qd = ql + qu - qs with
    f = (1 + (VD - VS) / (D + a)) / 2. With h = s
    qi = [3h(qs + qd) + 2(qs^2 + qs qd + qd^2)] / [3(2h + qs + qd)],
    qdr = [20h^2(qs + 2qd) + 5h(5qs^2 + 10qs qd + 9qd^2) + 4(2qs^3 + 4qs^2 qd + 6qs qd^2 + 3qd^3)] / [30(2h + qs + qd)^2],
    qb = B(VGB - VFB - qi), VFB = T(0) - phi - gamma sqrt(phi).
    Qg = C (qb + qi), Qd = -C qdr, Qs = -C (qi - qdr), Qb = -C qb."""
    vg, vd, vs, vb = (np.asarray(v, float) for v in (vg, vd, vs, vb))
    leff = instance.length - c["dl"]
    ceff = instance.cox * instance.width * leff
    difference = vd - vs
    span = smooth_abs(difference)
    threshold = instance.vt + c["dvt"] - c["dibl"] * span

    def pinch(v):
        return c["onset"] * softplus((vg - vb - threshold - c["n"] * (v - vb)) / c["onset"]) + CHARGE_FLOOR

    # take the lower end at the lower of VD and VS, and the upper end the limited span above it
    separation = np.sqrt(difference**2 + PINCH_ROUNDING**2)
    lower = 0.5 * (vd + vs - separation)
    low_end = pinch(lower)
    velocity = c["esat"] * leff
    saturation = low_end * velocity / (low_end + c["n"] * velocity)
    limited = span / (1 + (span / saturation) ** SATURATION_EXPONENT) ** (1 / SATURATION_EXPONENT)
    high_end = pinch(lower + separation - span + limited)

    # give the lower end to the source when VD > VS, and to the drain otherwise
    low_charge = centroid_charge(low_end, c["centroid"]) + CHARGE_FLOOR
    high_charge = centroid_charge(high_end, c["centroid"]) + CHARGE_FLOOR
    forward = 0.5 * (1 + difference / (span + ABS_ROUNDING))
    qs = high_charge + forward * (low_charge - high_charge)
    qd = low_charge + high_charge - qs

    # take the inversion charge and its drain share, with the diffusion shift h expanded so that nothing cancels
    h, total = c["onset"], 2 * c["onset"] + qs + qd
    inversion = (3 * h * (qs + qd) + 2 * (qs * qs + qs * qd + qd * qd)) / (3 * total)
    drain_share = (20 * h * h * (qs + 2 * qd) + 5 * h * (5 * qs * qs + 10 * qs * qd + 9 * qd * qd)
                   + 4 * (2 * qs**3 + 4 * qs * qs * qd + 6 * qs * qd * qd + 3 * qd**3)) / (30 * total * total)

    # take the depletion charge at the mean inversion charge
    flat_band = instance.vt + c["dvt"] - SURFACE_POTENTIAL - c["gamma"] * np.sqrt(SURFACE_POTENTIAL)
    depletion = depletion_charge(vg - vb - flat_band - inversion, c["gamma"])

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
