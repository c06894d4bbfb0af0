"""Katto 2006 channel-current model"""

import dataclasses
import functools

import numpy as np

Q = 1.602176634e-19
K_BOLTZMANN = 1.380649e-23
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0
EPS_OX = 3.9 * EPS0

# Intrinsic carrier density, held at its 300 K value for the 25 C corner
NI = 1.0e16

# Exponent of the smooth minimum that replaces min(VD, VDsat) in the written form. A value of 3
# gives the softer knee of the short-channel devices.
SMOOTH_VDSAT_EXPONENT = 3.0

# Softplus width of the written form in units of eta/beta. It is wider than the value of 2 that
# would match the Eq. 14 slope, because the slope factor rises from about VT - 0.15 V upwards.
# It is fixed for every geometry.
CHANNEL_SMOOTHING = 2.5

# Floor added to VGe in the saturation factor, in units of 1/beta. Without it the output
# conductance delta/VGe grows too steeply as VGe falls towards threshold.
SATURATION_FLOOR = 1.0

# Drain voltage below which the bridge ratio is held, far under the 20 mV of the lowest swept VD
RATIO_VD = 1e-6

# Floor and rounding of phi + VSB under forward body bias, in volts
BODY_FLOOR, BODY_ROUNDING = 0.05, 0.01

PARAMETERS = ("vt", "theta", "b", "mu0", "delta", "eta", "b0", "b1")


def thermal_beta(temp_celsius):
    """q/kT in 1/V."""
    return Q / (K_BOLTZMANN * (temp_celsius + 273.15))


@dataclasses.dataclass
class Device:
    """Geometry and constants that are not fitted: W and L in m, Cox in F/m2."""
    width: float
    length: float
    cox: float
    beta: float

    def ai(self, mu0):
        return self.cox * mu0 * self.width / self.length


# Section 2.5 and Section 4: body factor, eta, a_sub and NA

def body_factor(na, cox, beta):
    """Non-dimensional body factor G = beta * 2 q eps_Si NA / Cox^2 (NA in 1/m3)."""
    return beta * 2 * Q * EPS_SI * na / cox**2


def fermi_potential(na):
    """U_F = ln(NA / ni), in units of kT/q."""
    return np.log(na / NI)


def eta_from_na(na, cox, beta):
    return 1 + np.sqrt(body_factor(na, cox, beta) / fermi_potential(na)) / 2


def a_sub_from_na(na, cox, beta):
    g, uf = body_factor(na, cox, beta), fermi_potential(na)
    eta = 1 + np.sqrt(g / uf) / 2
    return (2 * uf) ** (1 / eta) * np.sqrt(g / uf) / 4


def na_from_eta(eta, cox, beta, iterations=60):
    """NA that gives this eta, by bisection in log NA over 1e20 to 1e27 1/m3."""
    return _na_from_eta(float(eta), cox, beta, iterations)


# keep the bisections of a fit, whose Jacobian steps repeat the same eta for every other parameter
@functools.lru_cache(maxsize=4096)
def _na_from_eta(eta, cox, beta, iterations):
    if not eta > 1:
        raise ValueError(f"eta must exceed 1 to give a doping density, got {eta}")
    low, high = np.log(1e20), np.log(1e27)
    if not eta_from_na(np.exp(low), cox, beta) < eta < eta_from_na(np.exp(high), cox, beta):
        raise ValueError(f"eta {eta} lies outside the range of NA from 1e14 to 1e21 cm-3")
    for _ in range(iterations):
        middle = (low + high) / 2
        if eta_from_na(np.exp(middle), cox, beta) < eta:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def surface_potential(na, beta):
    """Strong-inversion surface potential 2 U_F / beta of the square-root body law, in volts."""
    return 2 * fermi_potential(na) / beta


def _floored(x):
    return BODY_FLOOR + 0.5 * ((x - BODY_FLOOR) + np.sqrt((x - BODY_FLOOR) ** 2 + 4 * BODY_ROUNDING**2))


def body_shift(gamma, phi, vsb):
    """VT shift gamma (sqrt(phi + VSB) - sqrt(phi)), with phi + VSB held smoothly above BODY_FLOOR under forward bias."""
    return gamma * (np.sqrt(_floored(phi + np.asarray(vsb, float))) - np.sqrt(_floored(phi)))


# Reference form: the paper's equations as printed

def eq8(ai, theta, b, vgt, vd):
    """Linear region, Eq. 8."""
    return ai * (vgt * vd - vd**2 / 2) / (1 + theta * vgt + b * vd)


def eq10(theta, b, vgt):
    """VDsat, Eq. 10."""
    return 2 * vgt / (1 + np.sqrt(1 + 2 * b * vgt / (1 + theta * vgt)))


def eq11(ai, theta, b, delta, vgt, vd):
    """Saturation region, Eq. 11 with IDsat from Eq. 8 at VDsat."""
    vdsat = eq10(theta, b, vgt)
    return eq8(ai, theta, b, vgt, vdsat) * (1 + delta * (vd - vdsat) / vgt)


def eq14(ai, a_sub, eta, b0, b1, beta, vgt, vd):
    """Sub-threshold region, Eq. 14."""
    return ai * (a_sub / beta**2) * (b0 + b1 * vd) * (1 - np.exp(-beta * vd)) * np.exp(beta / eta * vgt)


def _above_reference(ai, p, vgt, vd):
    vdsat = eq10(p["theta"], p["b"], vgt)
    return np.where(vd < vdsat, eq8(ai, p["theta"], p["b"], vgt, vd), eq11(ai, p["theta"], p["b"], p["delta"], vgt, vd))


def _bridged(above, below, beta, vgt, vd):
    """Join the sub-threshold and above-threshold currents by logarithmic averaging over |beta VGt| <= 2."""
    edge = 2 / beta
    vgt, vd = np.broadcast_arrays(np.asarray(vgt, float), np.asarray(vd, float))
    low, high = below(np.full_like(vgt, -edge), vd), above(np.full_like(vgt, edge), vd)
    share = (vgt + edge) / (2 * edge)
    with np.errstate(divide="ignore", invalid="ignore"):
        bridge = np.exp((1 - share) * np.log(low) + share * np.log(high))
        result = np.where(beta * vgt > 2, above(np.maximum(vgt, edge), vd),
                          np.where(beta * vgt < -2, below(vgt, vd), bridge))
    return result


def reference(p, device, vg, vd):
    """Drain current of the paper's form: Eq. 8, 10, 11, 14 and the logarithmic bridge."""
    ai, beta = device.ai(p["mu0"]), device.beta
    vgt = np.asarray(vg, float) - p["vt"]

    def above(x, y):
        return _above_reference(ai, p, x, y)

    def below(x, y):
        return eq14(ai, p["a_sub"], p["eta"], p["b0"], p["b1"], beta, x, y)

    return _bridged(above, below, beta, vgt, vd)


# Written form

def softplus(x):
    return np.logaddexp(0.0, x)


def channel_integral(x, eta, beta):
    """F(x): x^2/2 in strong inversion, decaying exponentially below threshold."""
    scale = CHANNEL_SMOOTHING * eta / beta
    return scale**2 / 2 * softplus(x / scale) ** 2


def written_above(ai, p, beta, vgt, vd):
    """Above-threshold current of the written form, defined at every VGt."""
    theta, b, delta, eta = p["theta"], p["b"], p["delta"], p["eta"]

    # VGe is VGt in strong inversion and positive everywhere, and shares its softplus with F(VGt)
    scale = CHANNEL_SMOOTHING * eta / beta
    ramp = softplus(vgt / scale)
    drive = scale * ramp
    m = SMOOTH_VDSAT_EXPONENT
    vdsat = eq10(theta, b, drive)
    vdeff = vd / (1 + (vd / vdsat) ** m) ** (1 / m)
    numerator = scale**2 / 2 * ramp**2 - channel_integral(vgt - vdeff, eta, beta)
    saturation = 1 + delta * (vd - vdeff) / (drive + SATURATION_FLOOR / beta)
    return ai * numerator / (1 + theta * drive + b * vdeff) * saturation


def written(p, device, vg, vd, vsb=0.0):
    """Drain current of the written form at VGS, VDS and VSB: Eq. 14 below threshold, a ratio bridge, and the written
    above-threshold current, with the threshold moved by the body factor gamma where the set has one."""
    ai, beta = device.ai(p["mu0"]), device.beta
    vg, vd, vsb = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float), np.asarray(vsb, float))

    # exchange source and drain for a negative VD on the real terminals, so the bulk stays where it is
    reverse = vd < 0
    vsb = np.where(reverse, vsb + vd, vsb)
    vgt = np.where(reverse, vg - vd, vg) - p["vt"]
    if p.get("gamma", 0.0):
        vgt = vgt - body_shift(p["gamma"], p["phi"], vsb)
    vd = np.abs(vd)

    def above(x, y):
        return written_above(ai, p, beta, x, y)

    def below(x, y):
        return eq14(ai, p["a_sub"], p["eta"], p["b0"], p["b1"], beta, x, y)

    # evaluate each region on its own points only, which keeps the refinement fast
    edge = 2 / beta
    share = np.clip((vgt + edge) / (2 * edge), 0, 1)
    weak = beta * vgt < -2
    strong = ~weak & (share == 1)
    bridge = ~weak & ~strong
    current = np.empty_like(vgt)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        current[weak] = below(vgt[weak], vd[weak])
        current[strong] = above(vgt[strong], vd[strong])

        # take the bridge ratio at no less than RATIO_VD, where both currents still carry their VD -> 0 limit
        near = np.maximum(vd[bridge], RATIO_VD)
        lower = np.full_like(near, -edge)
        ratio = np.log(below(lower, near) / above(lower, near))

        # fade the correction with a smoothstep so that ln I meets the above-threshold current with a continuous slope
        fade = share[bridge] * share[bridge] * (3 - 2 * share[bridge])
        current[bridge] = above(vgt[bridge], vd[bridge]) * np.exp((1 - fade) * ratio)
    return np.where(reverse, -current, current)


FORMS = {"reference": reference, "written": written}
