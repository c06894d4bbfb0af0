"""Band run tests"""

import numpy as np
import pytest

import hand
from afring.device import extract, katto, sweep
from afring.spice import raw

NMOS = sweep.Geometry("sg13_lv_nmos", 0.74, 0.13)
PMOS = sweep.Geometry("sg13_lv_pmos", 1.12, 0.13)
VT = 0.4613
COARSE = np.round(np.arange(54) * sweep.VG_STEP, 12)
TINY = np.array([0.0005, 0.001])
LOW = np.array([0.005, 0.010, 0.015])
UPPER = np.round(sweep.VD_START + np.arange(53) * sweep.VD_STEP, 12)
FINE = sweep.band_start(VT) + sweep.BAND_STEP * np.arange(101)


def magnitude(vg, vd):
    return 1e-12 * np.exp(vg / 0.08) * (1 - np.exp(-vd / 0.026)) + 1e-4 * np.maximum(vg - 0.4, 0) * vd


def nested(geometry, vg, vd):
    s = geometry.polarity
    gate, drain = np.tile(vg, vd.size), np.repeat(vd, vg.size)
    return {"v(g)": s * gate, "v(d)": s * drain, "i(vd)": -s * magnitude(gate, drain)}


def plots(geometry, vt=VT):
    fine = sweep.band_start(vt) + sweep.BAND_STEP * np.arange(101)
    return {"band_tiny.raw": [nested(geometry, fine, TINY)],
            "band_low.raw": [nested(geometry, fine, np.r_[LOW, sweep.VD_LIN])],
            "band.raw": [nested(geometry, fine, UPPER)],
            "low.raw": [nested(geometry, COARSE, LOW)]}


# band membership and coverage counts

def test_band_edges():
    inside = [VT - 0.15, VT + 0.10, VT]
    outside = [VT - 0.15 - 1e-6, VT + 0.10 + 1e-6]
    print(f"VT {VT}: inside {sweep.in_band(inside, VT)}, outside {sweep.in_band(outside, VT)}")
    assert sweep.in_band(inside, VT).all()
    assert not sweep.in_band(outside, VT).any()


def test_coverage_counts():
    vgt = np.array([0.0, 0.0499, 0.05, -1e-9, 0.02, 0.02, 0.02, -0.29, -0.31])
    vd = np.array([0.5, 0.5, 0.5, 0.5, 0.02, 0.0199, 0.005, 0.005, 0.005])
    band, low = extract.coverage(vgt, vd)
    print(f"band points {band} (expect 5), low-VD points {low} (expect 3)")

    # VGt 0, 20 and 49.9 mV are in the band, 50 mV and just under 0 are not; 20 mV is no low-VD row, and under the floor counts nothing
    assert band == 5
    assert low == 3


def test_zero_vgt_counts_above_on_the_band_grid():
    """The band point nominally at VT lands at VGt exactly 0 after rounding, and the gate takes it above threshold."""
    measured = sweep.Sweep(NMOS, FINE, np.array([0.5]), magnitude(FINE, 0.5)[None, :], "grid")
    data = extract.points(measured, np.ones((1, FINE.size), bool), VT)
    at_vt = data.vgt[60]
    print(f"band point 60: VG {FINE[60]!r}, VGt {at_vt!r}")
    assert at_vt == 0.0
    errors = np.where(data.vgt == 0, 0.06, 0.01)
    above, below = extract.worst(errors, data.vgt)
    assert (above, below) == (0.06, 0.01)


def test_gate_below_threshold_starts_at_five_millivolts():
    """A point below threshold just under 5 mV goes to the low-VD figure, one at 5 mV stays in the gate."""
    vgt = np.array([0.1, -0.1, -0.1, -0.2, -0.1])
    vd = np.array([0.0005, 0.005, 0.00499, 0.0005, 0.001])
    errors = np.array([0.04, 0.15, 0.25, -0.21, 0.205])
    above, below = extract.worst(errors, vgt, vd)
    low = extract.low_vd_worst(errors, vgt, vd)
    print(f"gate {above} / {below}, under 5 mV {low}")
    assert (above, below) == (0.04, 0.15)
    assert low == (0.25, 0.00499)
    assert extract.low_vd_worst(errors[::-1], vgt[::-1], vd[::-1]) == (0.25, 0.00499)
    assert extract.worst(errors, vgt) == (0.04, 0.25)


def test_low_vd_figure_is_none_without_such_rows_and_refuses_garble():
    vgt, vd = np.array([0.1, -0.1]), np.array([0.02, 0.005])
    assert extract.low_vd_worst(np.array([0.01, 0.3]), vgt, vd) is None
    with pytest.raises(extract.ExtractError, match="differ in shape"):
        extract.low_vd_worst(np.array([0.01]), vgt, vd)
    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.low_vd_worst(np.array([0.01, np.nan]), vgt, np.array([0.02, 0.001]))
    with pytest.raises(extract.ExtractError, match="no held-out point"):
        extract.worst(np.array([0.01, 0.3]), vgt, np.array([0.02, 0.001]))


# fit points of the band run

def band_of(vt=VT):
    return sweep.read_band(NMOS, plots(NMOS, vt), "band", vt)


def test_ten_millivolt_row_on_its_lattices():
    band = band_of()
    fine, low = extract.band_fit_masks(band)
    row = int(np.argmin(np.abs(band.fine.vd - 0.01)))
    fit_vg = band.fine.vg[fine[row]]
    print(f"10 mV row in the band: {fit_vg.size} fit points from {fit_vg[0]:.4f} V to {fit_vg[-1]:.4f} V")
    assert fit_vg.size == 26
    assert np.allclose(np.diff(fit_vg), 0.01)
    assert fit_vg[0] == pytest.approx(VT - 0.15) and fit_vg[-1] == pytest.approx(VT + 0.10)

    # outside the band the 10 mV row keeps the 50 mV lattice, and inside the band its coarse points are held out
    coarse = band.low.vg[low[1]]
    print(f"10 mV row outside the band: fit at {coarse}")
    assert extract.on_lattice(coarse).all() and not sweep.in_band(coarse, VT).any()
    assert coarse.size == 27 - 5
    assert not low[[0, 2]].any()
    assert not low[1][~extract.on_lattice(band.low.vg)].any()
    rows = {round(float(vd), 4): index for index, vd in enumerate(band.fine.vd)}
    assert not fine[[rows[0.0005], rows[0.001], rows[0.005], rows[0.015]]].any()
    assert not fine[row][~extract.on_lattice(band.fine.vg - sweep.band_start(VT), extract.BAND_LATTICE)].any()


def test_band_fit_rows():
    band = band_of()
    fine, _ = extract.band_fit_masks(band)
    rows = {round(vd, 4): int(mask.sum()) for vd, mask in zip(band.fine.vd, fine)}
    print(f"band fit points per row: {rows}")
    assert rows[0.01] == rows[0.02] == rows[0.05] == rows[1.3] == 26
    assert rows[0.0005] == rows[0.001] == rows[0.005] == rows[0.015] == 0
    assert rows[0.025] == rows[0.075] == rows[1.325] == 0
    assert sum(rows.values()) == 28 * 26


def test_fit_and_held_out_split_counts():
    band = band_of()
    first = sweep.Sweep(NMOS, COARSE, np.r_[sweep.VD_LIN, UPPER], magnitude(*np.meshgrid(COARSE, np.r_[sweep.VD_LIN, UPPER])), "first")
    fit, held = extract.split(first, band, VT)
    total = 54 * 54 + 101 * 59 + 54 * 3
    print(f"fit {fit.vg.size}, held out {held.vg.size}, of {total}")
    assert fit.vg.size == 756 + 28 * 26 + 22
    assert fit.vg.size + held.vg.size == total


# reading the band run

@pytest.mark.parametrize("geometry", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_read_band_grid(geometry):
    band = sweep.read_band(geometry, plots(geometry), "band", VT)
    print(f"{geometry.name}: fine {band.fine.current.shape}, low {band.low.current.shape}, VD {band.fine.vd[:5]}")
    assert band.fine.current.shape == (59, 101) and band.low.current.shape == (3, 54)
    assert np.allclose(band.fine.vd[:7], [0.0005, 0.001, 0.005, 0.01, 0.015, 0.02, 0.025])
    row, column = 30, 37
    assert band.fine.current[row, column] == pytest.approx(magnitude(band.fine.vg[column], band.fine.vd[row]), rel=1e-12)


def drop_last(plot):
    for name in plot:
        plot[name] = plot[name][:-1]


def shift_one(plot, s):
    plot["v(g)"] = plot["v(g)"].copy()
    plot["v(g)"][123] += s * 0.001


GARBLED = {
    "band short by a point": ("band.raw", lambda plot, s: drop_last(plot), "points"),
    "low short by a point": ("low.raw", lambda plot, s: drop_last(plot), "points"),
    "band point off by 1 mV": ("band.raw", shift_one, "grid"),
    "low-VD band point off by 1 mV": ("band_low.raw", shift_one, "grid"),
    "band drain row off": ("band_low.raw", lambda plot, s: plot.update({"v(d)": plot["v(d)"] + s * 0.001}), "grid"),
    "negative current": ("low.raw", lambda plot, s: plot.update({"i(vd)": -plot["i(vd)"]}), "not positive"),
}


@pytest.mark.parametrize("geometry", [NMOS, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("case", GARBLED)
def test_read_band_refuses_garbled(geometry, case):
    name, change, message = GARBLED[case]
    data = plots(geometry)
    change(data[name][0], geometry.polarity)
    print(f"{geometry.name}: {case} must raise '{message}' naming the run folder")
    with pytest.raises(sweep.SweepError, match=f"build/runs/x-band.*{message}"):
        sweep.read_band(geometry, data, "build/runs/x-band", VT)


def test_band_of_another_threshold_fails():
    print("a band read against a threshold 1 mV away must raise")
    with pytest.raises(sweep.SweepError, match="grid"):
        sweep.read_band(NMOS, plots(NMOS, VT + 0.001), "band", VT)


def test_extract_refuses_band_of_another_threshold():
    beta = katto.thermal_beta(25)
    device = katto.Device(0.74e-6, 0.13e-6, 0.0127, beta)
    first = sweep.Sweep(NMOS, COARSE, np.r_[sweep.VD_LIN, UPPER], magnitude(*np.meshgrid(COARSE, np.r_[sweep.VD_LIN, UPPER])), "first")
    band = band_of(extract.step_one(first) + 0.002)
    print("band centred 2 mV off step 1 must raise")
    with pytest.raises(extract.ExtractError, match="centred"):
        extract.extract(first, device, band)


# one held-out band error again from the raw file

def test_band_error_by_hand(inverter_nmos):
    run, p, device = inverter_nmos, inverter_nmos.p, inverter_nmos.device
    plot = raw.read(run.folder / "band.raw")[0]
    vt = run.result["gate_vt"]

    # take the held-out row VD = 0.975 V at the band point nearest VGt = 25 mV
    vg, vd, current = plot["v(g)"], plot["v(d)"], -plot["i(vd)"]
    index = int(np.argmin(np.abs(vd - 0.975) + np.abs(vg - vt - 0.025)))
    model = hand.written(p, device.width, device.length, run.cox, device.beta, float(vg[index]), float(vd[index]))
    error = model / current[index] - 1

    held = run.result["written"]["held"]
    match = np.nonzero((np.abs(held["vg"] - vg[index]) < 1e-12) & (np.abs(held["vd"] - vd[index]) < 1e-12))[0]
    print(f"VG {vg[index]:.4f} V, VD {vd[index]:.3f} V, VGt {1000 * (vg[index] - vt):.2f} mV: PSP {current[index]:.6e} A, "
          f"hand {model:.6e} A, error {100 * error:+.4f}%, extractor {100 * held['error'][match[0]]:+.4f}%")
    assert match.size == 1
    assert 0 <= vg[index] - vt < 0.05
    assert abs(held["error"][match[0]] - error) < 1e-9
