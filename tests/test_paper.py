"""Katto 2006 paper checks"""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from afring.device import katto
from afring.device.lengths import eq9_lines

TABLE1 = Path(__file__).parent / "fixtures" / "katto2006_table1.csv"
UM = 1e-6

# Section 2.4 and Fig. 1
FIG1_B = 1.0
FIG1_THETA = 0.8
FIG1_VD = 0.1
FIG1_STEP = 0.05
FIG1_STATED_OFFSET = 0.047

# Stated Fig. 3 lines, LG in um
STATED_THETA_LINE = (0.119, 0.081)
STATED_B_LINE = (0.190, 0.062)

# Section 2.5 puts a_sub at about 2.8 for these devices
STATED_A_SUB = 2.8

# Devices of Section 3
TOX = 5.5e-9
WIDTH = 15 * UM
NA_LONG = 5.4e23


def read_table1():
    with TABLE1.open(encoding="utf-8") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def fig1_marks(theta, count=12):
    vgt = FIG1_STEP * np.arange(count)
    return vgt, katto.eq8(1.0, theta, FIG1_B, vgt, FIG1_VD)


def axis_intercept(vgt, current):
    slope, intercept = np.polyfit(vgt, current, 1)
    return -intercept / slope


def drawn_marks(vgt, current):
    # Keep the zero-current mark at VGt = VD/2, which rounding can push just below zero.
    drawn = current >= -1e-12 * np.max(np.abs(current))
    return vgt[drawn], current[drawn]


# Equations at one point each

def test_eq8_hand():
    # Katto 2006, Section 2.1, Eq. 8
    # I = Ai (VGt VD - VD^2/2) / (1 + theta VGt + b VD)
    #   = 1e-3 * (1.0 * 0.5 - 0.25 / 2) / (1 + 0.6 * 1.0 + 1.0 * 0.5) = 1e-3 * 0.375 / 2.1
    # Swapping theta and b gives 1e-3 * 0.375 / 2.3.
    expected = 1e-3 * 0.375 / 2.1
    current = katto.eq8(1e-3, 0.6, 1.0, 1.0, 0.5)
    print(f"Eq. 8: {current:.10e} A, hand {expected:.10e} A (1.7857142857e-4)")
    assert current == pytest.approx(1.7857142857e-4, rel=1e-9)
    assert current == pytest.approx(expected, rel=1e-12)


def test_eq10_hand():
    # Katto 2006, Section 2.2, Eq. 10
    # VDsat = 2 VGt / (1 + sqrt(1 + 2 b VGt / (1 + theta VGt)))
    #       = 2 / (1 + sqrt(1 + 2.0 / 1.6)) = 2 / (1 + sqrt(2.25)) = 2 / 2.5 = 0.8 V
    vdsat = katto.eq10(0.6, 1.0, 1.0)
    print(f"Eq. 10: VDsat {vdsat:.10f} V, hand 0.8 V")
    assert vdsat == pytest.approx(0.8, rel=1e-12)


def test_eq11_hand():
    # Katto 2006, Section 2.3, Eq. 11
    # VDsat = 0.8 V as in Eq. 10 above
    # IDsat = 1e-3 * (1.0 * 0.8 - 0.64 / 2) / (1 + 0.6 + 0.8) = 1e-3 * 0.48 / 2.4 = 2e-4 A
    # I = IDsat (1 + delta (VD - VDsat) / VGt) = 2e-4 * (1 + 0.1 * (1.8 - 0.8) / 1.0) = 2.2e-4 A
    current = katto.eq11(1e-3, 0.6, 1.0, 0.1, 1.0, 1.8)
    print(f"Eq. 11: {current:.10e} A, hand 2.2e-4 A")
    assert current == pytest.approx(2.2e-4, rel=1e-12)


def test_eq14_hand():
    # Katto 2006, Section 2.5, Eq. 14
    # I = Ai (a_sub / beta^2) (b0 + b1 VD) (1 - exp(-beta VD)) exp(beta VGt / eta)
    # at Ai 1e-3, a_sub 2.8, eta 1.5, b0 2.0, b1 0.1, beta 40 /V, VGt -0.15 V, VD 0.05 V:
    # a_sub / beta^2 = 2.8 / 1600 = 1.75e-3
    # b0 + b1 VD = 2.0 + 0.005 = 2.005
    # 1 - exp(-40 * 0.05) = 1 - exp(-2) = 0.8646647168
    # exp(40 * -0.15 / 1.5) = exp(-4) = 0.0183156389
    expected = 1e-3 * 1.75e-3 * 2.005 * (1 - math.exp(-2)) * math.exp(-4)
    current = katto.eq14(1e-3, 2.8, 1.5, 2.0, 0.1, 40.0, -0.15, 0.05)
    print(f"Eq. 14: {current:.10e} A, hand {expected:.10e} A (5.5567676e-8)")
    assert current == pytest.approx(5.5567676e-8, rel=1e-6)
    assert current == pytest.approx(expected, rel=1e-12)


# Sub-threshold coefficients

def test_eta_and_a_sub_hand():
    """eta and a_sub of Katto 2006, Section 2.5, at NA = 5.4e17 cm-3, tOX = 5.5 nm and 25 C."""
    cox = katto.EPS_OX / TOX
    beta = katto.thermal_beta(25.0)

    # work it out by hand
    # beta = 1.602176634e-19 / (1.380649e-23 * 298.15) = 38.921744 /V
    # Cox = 3.9 * 8.8541878128e-12 / 5.5e-9 = 6.2784241e-3 F/m2
    # G = beta * 2 q * 11.7 eps0 * NA / Cox^2 = 17.699449
    # UF = ln(5.4e23 / 1e16) = ln(5.4e7) = 17.804495
    # sqrt(G / UF) = sqrt(0.99410004) = 0.99704566
    # eta = 1 + 0.99704566 / 2 = 1.4985228
    # a_sub = (2 UF)^(1/eta) sqrt(G / UF) / 4 = 35.608989^0.66732383 * 0.99704566 / 4 = 10.849076 * 0.24926141 = 2.7042559
    eta = katto.eta_from_na(NA_LONG, cox, beta)
    a_sub = katto.a_sub_from_na(NA_LONG, cox, beta)
    print(f"beta {beta:.6f} /V, Cox {cox:.7e} F/m2, G {katto.body_factor(NA_LONG, cox, beta):.6f}, "
          f"UF {katto.fermi_potential(NA_LONG):.6f}")
    print(f"eta {eta:.7f} (hand 1.4985228), a_sub {a_sub:.7f} (hand 2.7042559)")
    assert beta == pytest.approx(38.921744, rel=1e-6)
    assert cox == pytest.approx(6.2784241e-3, rel=1e-6)
    assert katto.body_factor(NA_LONG, cox, beta) == pytest.approx(17.699449, rel=1e-6)
    assert katto.fermi_potential(NA_LONG) == pytest.approx(17.804495, rel=1e-6)
    assert eta == pytest.approx(1.4985228, rel=1e-6)
    assert a_sub == pytest.approx(2.7042559, rel=1e-6)

    # show the paper beside ours
    table = read_table1()
    paper_eta = table["eta"][np.argmax(table["lg_um"])]
    print(f"paper: eta {paper_eta} at LG = {table['lg_um'].max():g} um (ours {eta:.4f}), "
          f"a_sub about {STATED_A_SUB} (ours {a_sub:.3f})")


def test_na_from_eta_round_trip():
    cox = katto.EPS_OX / TOX
    beta = katto.thermal_beta(25.0)
    eta = katto.eta_from_na(NA_LONG, cox, beta)
    na = katto.na_from_eta(eta, cox, beta)
    print(f"NA {NA_LONG:.6e} -> eta {eta:.9f} -> NA {na:.6e} /m3")
    assert na == pytest.approx(NA_LONG, rel=1e-9)


def test_repeated_na_from_eta_is_the_first_bisection():
    cox = katto.EPS_OX / TOX
    beta = katto.thermal_beta(25.0)
    eta = np.float64(katto.eta_from_na(NA_LONG * 1.37, cox, beta))
    first = katto.na_from_eta(eta, cox, beta)
    print(f"eta {eta:.9f}: NA {first:.9e} /m3, then from the cache {katto.na_from_eta(float(eta), cox, beta):.9e} /m3")
    assert katto.na_from_eta(float(eta), cox, beta) == first == katto.na_from_eta(eta, cox, beta)
    assert first == katto._na_from_eta.__wrapped__(float(eta), cox, beta, 60)
    with pytest.raises(ValueError, match="must exceed 1"):
        katto.na_from_eta(1.0, cox, beta)
    with pytest.raises(ValueError, match="must exceed 1"):
        katto.na_from_eta(1.0, cox, beta)


# Table 1

def test_table1_lines():
    """Fit theta and b of Table 1 against 1/LG and print them beside the stated Fig. 3 lines.

    The lines are printed and not asserted, because the stated theta line leaves out a device.
    Section 4.2 names it as LG = 0.2 um, which is not in Table 1, but dropping the LG = 2 um
    row is what reproduces the stated line, so that fit is printed as well.
    """
    table = read_table1()
    print(f"read {TABLE1.name}: {len(table['lg_um'])} rows, LG {table['lg_um']} um")
    assert len(table["lg_um"]) == 6
    assert all(len(values) == 6 and np.all(np.isfinite(values)) for values in table.values())

    # fit the lines, LG in um
    inverse = 1 / table["lg_um"]
    theta_line = np.polyfit(inverse, table["theta_per_v"], 1)
    b_line = np.polyfit(inverse, table["b_per_v"], 1)
    print(f"theta: Table 1 fit {theta_line[0]:.3f}/LG + {theta_line[1]:.3f}, "
          f"stated {STATED_THETA_LINE[0]:.3f}/LG + {STATED_THETA_LINE[1]:.3f}")
    print(f"b:     Table 1 fit {b_line[0]:.3f}/LG + {b_line[1]:.3f}, "
          f"stated {STATED_B_LINE[0]:.3f}/LG + {STATED_B_LINE[1]:.3f}")

    # refit theta without the LG = 2 um row
    kept = table["lg_um"] != 2
    partial_line = np.polyfit(inverse[kept], table["theta_per_v"][kept], 1)
    print(f"theta: Table 1 fit without LG = 2 um {partial_line[0]:.3f}/LG + {partial_line[1]:.3f}")

    # invert Eq. 9 on the same rows
    lines = eq9_lines(table["lg_um"] * UM, table["theta_per_v"], table["b_per_v"],
                      table["mu0_m2_per_vs"], katto.EPS_OX / TOX, WIDTH)
    print(f"Eq. 9 from Table 1: theta0 {lines.theta0:.3f} /V, R {lines.r_ohm:.1f} ohm, "
          f"vsat {lines.vsat:.3g} m/s at mean mu0 {lines.mu0:.4f} (paper 0.08, 21, 1.2e5 at 0.03)")


# Fig. 1 offset

@pytest.mark.xfail(strict=True, reason="miss:fig1-offset 44.5 mV from the first six drawn marks, stated 47 mV")
def test_fig1_offset():
    """VGt axis intercept of a line through the first six marks of Fig. 1 (Katto 2006, Section 2.4).

    The first six marks are read as the first six drawn with non-negative current,
    from VGt = 50 mV, because the current axis of the figure starts at zero.
    Six marks from VGt = 0 give 51.4 mV instead, and that reading is printed too.
    """
    vgt, current = fig1_marks(FIG1_THETA)
    drawn_vgt, drawn_current = drawn_marks(vgt, current)
    offset = axis_intercept(drawn_vgt[:6], drawn_current[:6])
    from_zero = axis_intercept(vgt[:6], current[:6])
    print(f"Fig. 1 theta {FIG1_THETA}, b {FIG1_B}, VD {FIG1_VD * 1e3:g} mV: marks from {drawn_vgt[0] * 1e3:g} mV "
          f"give {offset * 1e3:.2f} mV, marks from 0 mV give {from_zero * 1e3:.2f} mV, stated {FIG1_STATED_OFFSET * 1e3:g} mV")
    assert abs(offset - FIG1_STATED_OFFSET) <= 1e-3


def test_fig1_offset_without_theta():
    """With theta = 0 the current is linear in VGt, so every line through the marks meets the axis at VD/2."""
    vgt, current = fig1_marks(0.0)
    drawn_vgt, drawn_current = drawn_marks(vgt, current)
    offsets = [axis_intercept(vgt[:6], current[:6]), axis_intercept(drawn_vgt[:6], drawn_current[:6])]
    print(f"Fig. 1 theta 0, b {FIG1_B}, VD {FIG1_VD * 1e3:g} mV: offsets "
          f"{offsets[0] * 1e3:.6f} and {offsets[1] * 1e3:.6f} mV, VD/2 {FIG1_VD / 2 * 1e3:g} mV")
    assert offsets == pytest.approx([FIG1_VD / 2] * 2, abs=1e-9)
