"""Written form by hand"""

import math

from afring.device import katto


def softplus(x):
    return math.log1p(math.exp(x)) if x < 30 else x + math.log1p(math.exp(-x))


def above(ai, p, beta, vgt, vd):
    """Above-threshold current of the written form, with the math module only."""
    scale = katto.CHANNEL_SMOOTHING * p["eta"] / beta
    drive = scale * softplus(vgt / scale)
    vdsat = 2 * drive / (1 + math.sqrt(1 + 2 * p["b"] * drive / (1 + p["theta"] * drive)))
    m = katto.SMOOTH_VDSAT_EXPONENT
    vdeff = vd / (1 + (vd / vdsat) ** m) ** (1 / m)

    def integral(x):
        return scale**2 / 2 * softplus(x / scale) ** 2

    numerator = integral(vgt) - integral(vgt - vdeff)
    saturation = 1 + p["delta"] * (vd - vdeff) / (drive + katto.SATURATION_FLOOR / beta)
    return ai * numerator / (1 + p["theta"] * drive + p["b"] * vdeff) * saturation


def below(ai, p, beta, vgt, vd):
    """Eq. 14 with the math module only."""
    return ai * p["a_sub"] / beta**2 * (p["b0"] + p["b1"] * vd) * (1 - math.exp(-beta * vd)) * math.exp(beta / p["eta"] * vgt)


def written(p, width, length, cox, beta, vg, vd):
    """Written form at one forward bias: Eq. 14 below the bridge, the ratio bridge with a smoothstep, and the current above it."""
    ai = cox * p["mu0"] * width / length
    vgt, edge = vg - p["vt"], 2 / beta
    if vgt < -edge:
        return below(ai, p, beta, vgt, vd)
    ratio = math.log(below(ai, p, beta, -edge, vd) / above(ai, p, beta, -edge, vd))
    share = min((vgt + edge) / (2 * edge), 1.0)
    share = share * share * (3 - 2 * share)
    return above(ai, p, beta, vgt, vd) * math.exp((1 - share) * ratio)
