"""Eq. 9 length lines"""

import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Eq9:
    """Lines of theta and b against 1/LG and the Eq. 9 quantities taken from them.

    Slopes are in m/V and intercepts in 1/V, with lengths in m. theta0 is in 1/V,
    r_ohm in ohm, vsat in m/s and mu0 in m2/Vs.
    """
    theta_slope: float
    theta_intercept: float
    b_slope: float
    b_intercept: float
    theta0: float
    r_ohm: float
    vsat: float
    mu0: float
    length_count: int


def _column(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value: {array}")
    return array


def _positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def eq9_lines(lengths_m, thetas, bs, mu0, cox, width_m):
    """Fit theta and b against 1/LG and invert Eq. 9 (Katto 2006, Section 2.1).

    Eq. 9 reads theta = theta0 + 2 R Cox mu0 W / LG and b = mu0 (1/vsat - R Cox W) / LG,
    so theta0 is the theta intercept, R = theta_slope / (2 Cox mu0 W) and
    vsat = 1 / (b_slope / mu0 + R Cox W). Both lines are ordinary least squares fits.
    mu0 is either one value per length, of which the mean is used, or a scalar.

    A b slope below -mu0 R Cox W gives a negative vsat. It is returned as computed
    and not raised, because the caller must report it against the device. A b slope
    of exactly -mu0 R Cox W gives an infinite vsat.

    ValueError is raised for fewer than two distinct lengths, arrays of unequal size,
    non-positive lengths, Cox or W, and non-finite input.
    """
    lengths = _column(lengths_m, "lengths_m")
    thetas = _column(thetas, "thetas")
    bs = _column(bs, "bs")
    cox = _positive(cox, "cox")
    width = _positive(width_m, "width_m")

    # check the sizes and the lengths
    if not len(lengths) == len(thetas) == len(bs):
        raise ValueError(f"lengths, thetas and bs differ in size: {len(lengths)}, {len(thetas)}, {len(bs)}")
    if np.any(lengths <= 0):
        raise ValueError(f"lengths must be positive, got {lengths}")
    if len(np.unique(lengths)) < 2:
        raise ValueError(f"at least two distinct lengths are needed for a line, got {lengths}")

    # average the mobility
    mobilities = np.atleast_1d(np.asarray(mu0, dtype=float))
    if mobilities.ndim != 1 or len(mobilities) not in (1, len(lengths)):
        raise ValueError(f"mu0 must be a scalar or one value per length, got shape {np.shape(mu0)}")
    mobility = _positive(_column(mobilities, "mu0").mean(), "mean mu0")

    # fit both lines against 1/LG
    inverse = 1 / lengths
    theta_slope, theta_intercept = np.polyfit(inverse, thetas, 1)
    b_slope, b_intercept = np.polyfit(inverse, bs, 1)

    # invert Eq. 9
    r_ohm = theta_slope / (2 * cox * mobility * width)
    with np.errstate(divide="ignore"):
        vsat = np.float64(1.0) / (b_slope / mobility + r_ohm * cox * width)

    return Eq9(
        theta_slope=float(theta_slope),
        theta_intercept=float(theta_intercept),
        b_slope=float(b_slope),
        b_intercept=float(b_intercept),
        theta0=float(theta_intercept),
        r_ohm=float(r_ohm),
        vsat=float(vsat),
        mu0=mobility,
        length_count=len(lengths),
    )


def eq9_study(results):
    """Eq. 9 lines of the step 1 to 4 theta and b for each device and width."""
    groups = {}
    for result in results:
        geometry = result["geometry"]
        groups.setdefault((geometry.device, geometry.width, geometry.fingers), []).append(result)
    studies = []
    for (device, width, fingers), mine in sorted(groups.items()):
        if len({result["geometry"].length for result in mine}) < 2:
            continue
        four = [result["four_step"] for result in mine]
        line = eq9_lines([result["geometry"].length * 1e-6 for result in mine], [p["theta"] for p in four],
                         [p["b"] for p in four], [p["mu0"] for p in four], mine[0]["cox"], width * 1e-6)
        studies.append(((device, width, fingers), line))
    return studies
