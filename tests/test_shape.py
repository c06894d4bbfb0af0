import numpy as np
import pytest

from afring.device import extract, katto

BETA = katto.thermal_beta(25)
DEVICE = katto.Device(0.74e-6, 0.13e-6, 0.0127, BETA)
SET = extract.with_a_sub(dict(vt=0.5, theta=0.1, b=0.3, mu0=0.03, delta=0.15, eta=1.5, b0=2.0, b1=0.5), DEVICE)


@pytest.mark.parametrize("vg", [0.0, 0.3, 0.47, 0.5, 0.53, 1.3])
def test_zero_drain_voltage(vg):
    """The written form carries no current at VD = 0, and I/VD has a finite limit there."""
    at_zero = katto.written(SET, DEVICE, vg, 0.0)
    slope_small = katto.written(SET, DEVICE, vg, 1e-9) / 1e-9
    slope_larger = katto.written(SET, DEVICE, vg, 1e-5) / 1e-5
    print(f"VG {vg} V: I(0) = {at_zero}, I/VD at 1 nV {slope_small:.4e} S, at 10 uV {slope_larger:.4e} S")
    assert at_zero == 0
    assert np.isfinite(slope_small) and abs(slope_small / slope_larger - 1) < 1e-3


def test_odd_in_drain_voltage():
    """A negative VD exchanges source and drain: I(VG, -VD) = -I(VG + VD, VD)."""
    vg, vd = np.meshgrid(np.linspace(0, 1.3, 27), np.linspace(0.02, 1.3, 27))
    reverse = katto.written(SET, DEVICE, vg - vd, -vd)
    forward = katto.written(SET, DEVICE, vg, vd)
    print(f"largest mismatch {np.abs(reverse + forward).max():.2e} A")
    assert np.all(np.isfinite(reverse)) and np.allclose(reverse, -forward, rtol=1e-12, atol=0)


def test_shape_check():
    """A sound set passes; a slightly negative delta makes the current fall with VD and is refused."""
    assert extract.shape_faults(SET, DEVICE) == []
    assert extract.shape_faults(dict(SET, delta=0.0), DEVICE) == []
    falling = extract.shape_faults(dict(SET, delta=-0.002), DEVICE)
    print("delta = -0.002:", falling)
    assert "the current falls as VD rises" in falling
    assert extract.shape_faults(dict(SET, mu0=float("nan")), DEVICE) == ["a current is not finite"]


@pytest.mark.parametrize("start_delta", [0.0, -0.02])
def test_refinement_recovers_delta_from_below_zero(start_delta):
    """delta enters step 5 as a square, yet a true positive delta comes back from a start at or under zero."""
    from afring.device import sweep

    vg = 0.025 * np.arange(54)
    vd = np.concatenate([[0.02], 0.025 + 0.025 * np.arange(53)])
    grid_vg, grid_vd = np.meshgrid(vg, vd)
    truth = dict(SET, delta=0.01)
    current = katto.written(truth, DEVICE, grid_vg, grid_vd) + 1e-13
    measured = sweep.Sweep(sweep.Geometry("sg13_lv_nmos", 0.74, 0.13), vg, vd, current, "synthetic")
    four = extract.four_steps(measured, DEVICE)
    data = extract.points(measured, extract.fit_mask(measured), four["vt"])
    refined, worst = extract.refine(dict(four, delta=start_delta), data, DEVICE)
    print(f"start {start_delta}: refined delta {refined['delta']:.5f} against 0.01, worst weighted fit error {worst:.4f}")
    assert abs(refined["delta"] / 0.01 - 1) < 0.02


@pytest.mark.parametrize("truth_b1", [0.3, -0.05])
def test_refinement_keeps_b1_at_or_above_zero(truth_b1):
    """b1 enters step 5 as a square: a true positive b1 comes back from a start under zero, and data that a negative
    b1 would fit best still give b1 >= 0, whose Eq. 14 current cannot fall as VD rises."""
    from afring.device import sweep

    vg = 0.025 * np.arange(54)
    vd = np.concatenate([[0.02], 0.025 + 0.025 * np.arange(53)])
    grid_vg, grid_vd = np.meshgrid(vg, vd)
    current = np.abs(katto.written(dict(SET, b1=truth_b1), DEVICE, grid_vg, grid_vd)) + 1e-13
    measured = sweep.Sweep(sweep.Geometry("sg13_lv_nmos", 0.74, 0.13), vg, vd, current, "synthetic")
    four = extract.four_steps(measured, DEVICE)
    data = extract.points(measured, extract.fit_mask(measured), four["vt"])
    refined, worst = extract.refine(dict(four, b1=-0.06), data, DEVICE)
    print(f"true b1 {truth_b1}: refined b1 {refined['b1']:.4f}, worst weighted fit error {worst:.4f}")
    assert refined["b1"] >= 0
    if truth_b1 > 0:
        assert abs(refined["b1"] / truth_b1 - 1) < 0.05


@pytest.mark.xfail(strict=True, reason="miss:bridge-gm-step: d ln I / dVG steps at the lower bridge edge, VGt = -2/beta")
def test_slope_continuous_at_lower_bridge_edge():
    """Release 2 plays the form back in Verilog-A, whose Newton steps want a continuous gm."""
    edge = SET["vt"] - 2 / BETA
    step = 1e-6
    below = np.log(katto.written(SET, DEVICE, edge - step, 1.2) / katto.written(SET, DEVICE, edge - 2 * step, 1.2)) / step
    above = np.log(katto.written(SET, DEVICE, edge + 2 * step, 1.2) / katto.written(SET, DEVICE, edge + step, 1.2)) / step
    print(f"gm/I below the edge {below:.2f} /V, above it {above:.2f} /V")
    assert abs(above / below - 1) < 0.05
