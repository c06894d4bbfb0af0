"""Extraction check tests."""

import numpy as np
import pytest

from afring.device import extract, sweep

GRID = np.round(np.arange(54) * 0.025, 12)


# gate bounds

@pytest.mark.parametrize("above, below, expected", [
    (0.0499, 0.10, True),
    (0.0500, 0.10, True),
    (0.0501, 0.10, False),
    (0.01, 0.1999, True),
    (0.01, 0.2000, True),
    (0.01, 0.2001, False),
])
def test_passes_at_each_bound(above, below, expected):
    print(f"passes({above}, {below}) against {extract.BOUNDS}, expect {expected}")
    assert extract.passes(above, below) is expected


def test_worst_feeds_the_bound():
    vgt = np.array([0.1, 0.3, -0.1])
    for error, expected in ((0.0501, False), (0.0499, True)):
        above, below = extract.worst([error, 0.01, 0.15], vgt)
        print(f"above error {error}: worst {above:.4f} / {below:.4f}, passes {extract.passes(above, below)}")
        assert above == pytest.approx(error)
        assert extract.passes(above, below) is expected
    above, below = extract.worst([0.01, 0.02, -0.2001], vgt)
    print(f"below error -0.2001: worst {above:.4f} / {below:.4f}")
    assert below == pytest.approx(0.2001)
    assert not extract.passes(above, below)


@pytest.mark.parametrize("errors, expected", [
    ([0.01, 0.03, 0.02, 0.04], (0.03, 0.04)),
    ([0.03, 0.01, 0.04, 0.02], (0.03, 0.04)),
    ([-0.04, 0.02, 0.10, -0.15], (0.04, 0.15)),
    ([0.02, -0.04, -0.15, 0.10], (0.04, 0.15)),
])
def test_worst_picks_largest_magnitude(errors, expected):
    vgt = [0.2, 0.4, -0.1, -0.2]
    above, below = extract.worst(errors, vgt)
    print(f"errors {errors}: worst {above:g} above, {below:g} below, expect {expected}")
    assert (above, below) == pytest.approx(expected)


def test_worst_ignores_points_under_the_floor():
    floor = extract.GATE_FLOOR
    vgt = [0.1, floor, floor - 1e-9, -0.8]
    errors = [0.01, 0.12, 50.0, -1e6]
    above, below = extract.worst(errors, vgt)
    print(f"floor {floor}: VGt {vgt} errors {errors} give {above:g} / {below:g}")
    assert (above, below) == pytest.approx((0.01, 0.12))


def test_worst_counts_zero_vgt_above():
    above, below = extract.worst([0.045, 0.01, 0.02], [0.0, 0.2, -0.1])
    print(f"VGt 0 with error 0.045: worst {above:g} above, {below:g} below")
    assert (above, below) == pytest.approx((0.045, 0.02))

    # a lone point at VGt 0 still fills the above region
    above, below = extract.worst([0.03, 0.02], [0.0, -1e-9])
    print(f"lone VGt 0 point: worst {above:g} above, {below:g} below")
    assert (above, below) == pytest.approx((0.03, 0.02))


@pytest.mark.parametrize("errors, vgt, message", [
    ([0.01, 0.02], [0.1, 0.2], "no held-out point"),
    ([0.01, 0.02], [-0.1, -0.2], "no held-out point"),
    ([0.01, 0.02], [0.1, -0.31], "no held-out point"),
    ([0.01, np.nan], [0.1, -0.1], "not finite"),
    ([np.inf, 0.01], [0.1, -0.1], "not finite"),
    ([0.01, 0.02, 0.03], [0.1, -0.1], "shape"),
])
def test_worst_refuses_bad_input(errors, vgt, message):
    print(f"errors {errors} at VGt {vgt} must raise '{message}'")
    with pytest.raises(extract.ExtractError, match=message):
        extract.worst(errors, vgt)


# device figures

def result(model, width, length, above, below, points=40, signed_vt=0.4, cc_vt=0.4):
    return {
        "geometry": sweep.Geometry(model, width, length),
        "written": {"above": above, "below": below, "points": points, "band_points": points // 4, "low_vd_points": points // 8,
                    "low_vd": None},
        "body": {"above": 0.05, "below": 0.2, "points": points},
        "written_ok": extract.passes(above, below),
        "signed_vt": signed_vt,
        "cc_vt": cc_vt,
    }


def nmos(length, above, below, **fields):
    return result("sg13_lv_nmos", 0.74, length, above, below, **fields)


def pmos(length, above, below, **fields):
    return result("sg13_lv_pmos", 1.12, length, above, below, **fields)


# a left-out geometry with a huge error must not enter the worst or the point count
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("second, above, below, points, left_out, band, low", [
    ((0.5, 0.03, 0.05, 50), 3.0, 12.0, 80, 0, 7 + 12, 3 + 6),
    ((1.0, 0.90, 3.0, 70), 1.0, 12.0, 30, 1, 7, 3),
])
def test_figures_take_worst_of_written(order, second, above, below, points, left_out, band, low):
    length, worst_above, worst_below, count = second
    results = [nmos(0.13, 0.01, 0.12, points=30), nmos(length, worst_above, worst_below, points=count)][::order]
    values = extract.figures(results)
    print("figures", values)
    assert values["lv_nmos_above_vt_worst_pct"] == above
    assert values["lv_nmos_below_vt_worst_pct"] == below
    assert values["lv_nmos_held_out_points"] == points
    assert values["lv_nmos_band_held_out_points"] == band
    assert values["lv_nmos_low_vd_held_out_points"] == low
    assert values["lv_nmos_geometries_swept"] == 2
    assert values["lv_nmos_geometries_left_out"] == left_out


@pytest.mark.parametrize("order", [1, -1])
def test_low_vd_figure_takes_the_worst_written_geometry(order):
    """The figure under 5 mV takes the worst written geometry, and neither a left-out one nor one without such rows."""
    results = [nmos(0.13, 0.01, 0.12), nmos(0.18, 0.01, 0.12), nmos(0.26, 0.01, 0.12), nmos(5, 0.06, 0.12)]
    for item, low in zip(results, [(0.2136, 0.0005), (0.2056, 0.001), None, (0.5, 0.0005)]):
        item["written"]["low_vd"] = low
    values = extract.figures(results[::order])
    print("figures", values)
    assert values["lv_nmos_low_vd_below_vt_worst_pct"] == 21.36
    assert "lv_pmos_low_vd_below_vt_worst_pct" not in extract.figures([pmos(0.13, 0.01, 0.12)])


def test_figures_device_with_nothing_written():
    results = [nmos(0.13, 0.01, 0.02), pmos(0.13, 0.0501, 0.1), pmos(0.5, 0.01, 0.2001)]
    values = extract.figures(results)
    print("figures with no PMOS written", values)
    assert "lv_pmos_above_vt_worst_pct" not in values
    assert "lv_pmos_below_vt_worst_pct" not in values
    assert values["lv_pmos_held_out_points"] == 0
    assert values["lv_pmos_geometries_left_out"] == 2
    assert values["lv_pmos_geometries_swept"] == 2
    assert values["lv_nmos_above_vt_worst_pct"] == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_figures_vt_agreement(order):
    results = [pmos(0.13, 0.01, 0.02, signed_vt=-0.40, cc_vt=-0.45),
               pmos(0.5, 0.01, 0.02, signed_vt=-0.40, cc_vt=-0.38)][::order]
    values = extract.figures(results)
    print(f"VT against constant-current VT: {values['lv_pmos_vt_cc_worst_mv']} mV, expect 50")
    assert values["lv_pmos_vt_cc_worst_mv"] == 50.0


def test_left_out_rows():
    run = {"corner": "tt", "commit": "abc1234"}
    results = [nmos(0.13, 0.01, 0.02), pmos(0.13, 0.0612, 0.05), pmos(5.0, 0.01, 0.2345), pmos(1.0, 0.02, 0.03)]
    rows = extract.left_out_rows(results, run)
    for key, row in rows.items():
        print(key, "->", row)
    assert rows["extract:spec:lv_nmos_left_out"] is None
    row = rows["extract:spec:lv_pmos_left_out"]
    assert row.startswith("2 geometries")
    assert "lv_pmos_w1p12_l0p13 6.12% above, 5.00% below" in row
    assert "lv_pmos_w1p12_l5 1.00% above, 23.45% below" in row
    assert "lv_pmos_w1p12_l1" not in row
    assert "tt" in row and "abc1234" in row


# step 1 threshold

def ramp(vg, start, knee, slope):
    """Zero, then a quadratic from start to knee, then a line that meets the quadratic with equal slope."""
    curvature = slope / (2 * (knee - start))
    quadratic = curvature * (vg - start) ** 2
    line = curvature * (knee - start) ** 2 + slope * (vg - knee)
    return np.where(vg < start, 0.0, np.where(vg < knee, quadratic, line))


def test_threshold_from_ramp():
    # the line crosses zero halfway between start and knee, here off the 25 mV grid
    current = ramp(GRID, 0.41, 0.51, 2e-4)
    vt = extract.threshold_from_gm(GRID, current)
    print(f"ramp threshold {vt:.9f} V, expect 0.46 V")
    assert vt == pytest.approx(0.46, abs=1e-9)


def test_threshold_in_last_interval():
    # a parabola has its steepest one-sided slope at the last point, 2a - h
    vg = GRID[:41]
    current = np.maximum(vg - 0.3, 0) ** 2
    reach, step = vg[-1] - 0.3, 0.025
    expected = vg[-1] - reach**2 / (2 * reach - step)
    vt = extract.threshold_from_gm(vg, current)
    print(f"parabola threshold {vt:.9f} V, expect {expected:.9f} V")
    assert vt == pytest.approx(expected, abs=1e-12)


def test_threshold_three_points():
    vt = extract.threshold_from_gm([0.0, 0.1, 0.2], [0.0, 0.0, 0.1])
    print(f"three-point threshold {vt:g} V, expect 0.1 V")
    assert vt == pytest.approx(0.1)


@pytest.mark.parametrize("vg, current, message", [
    (GRID, np.where(GRID == 0.5, np.nan, ramp(GRID, 0.41, 0.51, 2e-4)), "non-finite"),
    ([0.0, 0.1], [0.0, 0.1], "too few"),
    (GRID, ramp(GRID, 0.41, 0.51, 2e-4)[:-1], "too few"),
    (GRID, 1e-4 * (1.4 - GRID), "no positive"),
    (GRID, np.zeros_like(GRID), "no positive"),
])
def test_threshold_refuses_bad_curve(vg, current, message):
    print(f"{len(vg)} VG points, {len(current)} currents must raise '{message}'")
    with pytest.raises(extract.ExtractError, match=message):
        extract.threshold_from_gm(vg, current)


# constant-current threshold

LEAK, SWING = 1e-12, 0.08


def exponential(vg):
    return LEAK * np.exp(np.abs(vg) / SWING)


@pytest.mark.parametrize("crossing", [0.4371, 0.0125, 1.31, 1.325])
def test_constant_current_exact_on_exponential(crossing):
    level = exponential(crossing)
    found = extract.constant_current_threshold(GRID, exponential(GRID), level)
    print(f"level {level:.4e} A: crossing {found:.12f} V, expect {crossing} V")
    assert found == pytest.approx(crossing, abs=1e-12)


def test_constant_current_pmos_is_negative():
    signed_vg = -GRID
    signed_current = -exponential(signed_vg)
    level = exponential(0.4371)
    found = extract.constant_current_threshold(signed_vg, signed_current, level)
    print(f"PMOS crossing {found:.12f} V, expect -0.4371 V")
    assert found == pytest.approx(-0.4371, abs=1e-12)


@pytest.mark.parametrize("level, where", [
    (exponential(GRID[-1]) * (1 + 1e-9), "just past the last point"),
    (1.0, "far past the sweep"),
    (exponential(GRID[0]), "at the first point"),
    (LEAK / 10, "under the first point"),
])
def test_constant_current_level_outside_sweep(level, where):
    print(f"level {level:.6e} A ({where}) must raise")
    with pytest.raises(extract.ExtractError, match="never crosses"):
        extract.constant_current_threshold(GRID, exponential(GRID), level)


def test_constant_current_refuses_nan():
    current = exponential(GRID)
    current[17] = np.nan
    level = exponential(0.4371)
    print(f"NaN current at VG {GRID[17]} V, level {level:.4e} A must raise")
    with pytest.raises(extract.ExtractError):
        found = extract.constant_current_threshold(GRID, current, level)
        print(f"  returned {found}")
