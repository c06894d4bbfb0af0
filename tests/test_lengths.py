"""Eq. 9 length line tests"""

import math

import numpy as np
import pytest

from afring.device.lengths import eq9_lines

EPS0 = 8.8541878128e-12
UM = 1e-6


def test_paper_lines():
    """The stated Fig. 3 lines of Katto 2006, Section 4.2, give theta0 0.08 /V, R 21 ohm and vsat 1.2e5 m/s."""
    cox = 3.9 * EPS0 / 5.5e-9
    width = 15 * UM
    lengths_um = np.array([15, 4, 2, 0.7, 0.5, 0.375])

    # sample the stated lines, LG in um
    thetas = 0.119 / lengths_um + 0.081
    bs = 0.190 / lengths_um + 0.062
    lines = eq9_lines(lengths_um * UM, thetas, bs, 0.03, cox, width)

    # work R and vsat out by hand
    # Cox = 3.9 * 8.854e-12 / 5.5e-9 = 6.2784e-3 F/m2
    # R = 0.119e-6 / (2 * 6.2784e-3 * 0.03 * 15e-6) = 0.119e-6 / 5.6506e-9 = 21.06 ohm
    # vsat = 1 / (0.190e-6 / 0.03 + 21.06 * 6.2784e-3 * 15e-6) = 1 / (6.333e-6 + 1.983e-6) = 1.202e5 m/s
    print(f"theta0 {lines.theta0:.4f} /V (paper 0.08), R {lines.r_ohm:.2f} ohm (hand 21.06, paper 21), "
          f"vsat {lines.vsat:.4g} m/s (hand 1.202e5, paper 1.2e5), mu0 {lines.mu0}, {lines.length_count} lengths")
    assert lines.length_count == 6
    assert lines.mu0 == pytest.approx(0.03, rel=1e-12)
    assert lines.theta_slope == pytest.approx(0.119e-6, rel=1e-9)
    assert lines.b_slope == pytest.approx(0.190e-6, rel=1e-9)
    assert lines.theta_intercept == lines.theta0 == pytest.approx(0.081, abs=1e-9)
    assert lines.b_intercept == pytest.approx(0.062, abs=1e-9)
    assert abs(lines.r_ohm - 21.06) <= 0.5
    assert lines.vsat == pytest.approx(1.202e5, rel=0.02)


def test_hand_inversion():
    """A made-up device with W = 10 um, Cox = 0.01 F/m2 and mu0 = 0.02 m2/Vs, built from R = 50 ohm and vsat = 1e5 m/s."""
    width = 10 * UM
    cox = 0.01
    lengths = np.array([1, 2, 5]) * UM

    # build the slopes from Eq. 9
    # theta slope = 2 R Cox mu0 W = 2 * 50 * 0.01 * 0.02 * 10e-6 = 2e-7 m/V
    # b slope = mu0 (1/vsat - R Cox W) = 0.02 * (1e-5 - 50 * 0.01 * 10e-6) = 0.02 * 5e-6 = 1e-7 m/V
    thetas = 2e-7 / lengths + 0.1
    bs = 1e-7 / lengths + 0.05
    lines = eq9_lines(lengths, thetas, bs, [0.018, 0.020, 0.022], cox, width)

    # invert by hand
    # mu0 = (0.018 + 0.020 + 0.022) / 3 = 0.02 m2/Vs
    # R = 2e-7 / (2 * 0.01 * 0.02 * 10e-6) = 2e-7 / 4e-9 = 50 ohm
    # vsat = 1 / (1e-7 / 0.02 + 50 * 0.01 * 10e-6) = 1 / (5e-6 + 5e-6) = 1e5 m/s
    print(f"slopes {lines.theta_slope:.6g} {lines.b_slope:.6g} m/V, intercepts {lines.theta_intercept:.6g} "
          f"{lines.b_intercept:.6g} /V, theta0 {lines.theta0:.6g} /V, R {lines.r_ohm:.6g} ohm, vsat {lines.vsat:.6g} m/s")
    assert lines.mu0 == pytest.approx(0.02, rel=1e-12)
    assert lines.theta_slope == pytest.approx(2e-7, rel=1e-9)
    assert lines.b_slope == pytest.approx(1e-7, rel=1e-9)
    assert lines.theta0 == pytest.approx(0.1, rel=1e-9)
    assert lines.b_intercept == pytest.approx(0.05, rel=1e-9)
    assert lines.r_ohm == pytest.approx(50, rel=1e-9)
    assert lines.vsat == pytest.approx(1e5, rel=1e-9)


def test_negative_vsat_is_returned():
    """A b slope below -mu0 R Cox W gives a negative vsat, which comes back as computed."""
    lengths = np.array([1, 2, 5]) * UM

    # vsat = 1 / (-2e-7 / 0.02 + 50 * 0.01 * 10e-6) = 1 / (-1e-5 + 5e-6) = -2e5 m/s
    lines = eq9_lines(lengths, 2e-7 / lengths + 0.1, -2e-7 / lengths + 0.5, 0.02, 0.01, 10 * UM)
    print(f"R {lines.r_ohm:.6g} ohm, vsat {lines.vsat:.6g} m/s (hand -2e5)")
    assert lines.r_ohm == pytest.approx(50, rel=1e-9)
    assert lines.vsat == pytest.approx(-2e5, rel=1e-9)
    assert math.isfinite(lines.vsat)


BAD_INPUTS = {
    "zero lengths": ([], [], [], 0.03),
    "one length": ([1e-6], [0.2], [0.1], 0.03),
    "one distinct length": ([1e-6, 1e-6], [0.2, 0.3], [0.1, 0.2], 0.03),
    "mismatched thetas": ([1e-6, 2e-6, 5e-6], [0.2, 0.15], [0.1, 0.08, 0.07], 0.03),
    "mismatched mu0": ([1e-6, 2e-6, 5e-6], [0.2, 0.15, 0.12], [0.1, 0.08, 0.07], [0.03, 0.03]),
    "nan theta": ([1e-6, 2e-6, 5e-6], [0.2, float("nan"), 0.12], [0.1, 0.08, 0.07], 0.03),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_raises(case):
    lengths, thetas, bs, mu0 = BAD_INPUTS[case]
    with pytest.raises(ValueError) as caught:
        eq9_lines(lengths, thetas, bs, mu0, 0.01, 10 * UM)
    print(f"{case}: ValueError {caught.value}")
