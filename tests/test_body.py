"""Body factor tests"""

import math

import numpy as np
import pytest

import hand
from afring.device import extract, katto, sweep
from afring.spice import raw

NMOS = sweep.Geometry("sg13_lv_nmos", 0.74, 0.13)
PMOS = sweep.Geometry("sg13_lv_pmos", 1.12, 0.13)
BETA = katto.thermal_beta(25)
DEVICE = katto.Device(0.74e-6, 0.13e-6, 0.0127, BETA)
VG = np.round(np.arange(54) * sweep.VG_STEP, 12)
VD = np.r_[sweep.VD_LIN, np.round(sweep.VD_START + np.arange(53) * sweep.VD_STEP, 12)]


# square-root law

def test_shift_by_hand():
    gamma, phi = 0.27, 1.0
    for vsb in (0.0, 0.3, 0.6):
        by_hand = gamma * (math.sqrt(phi + vsb) - math.sqrt(phi))
        shift = float(katto.body_shift(gamma, phi, vsb))
        print(f"VSB {vsb} V: shift {1000 * shift:.4f} mV, hand {1000 * by_hand:.4f} mV")
        assert abs(shift - by_hand) < 1e-5
    assert katto.body_shift(gamma, phi, 0.0) == 0.0


def test_shift_under_forward_bias():
    """Forward bias lowers VT, and the floor keeps the shift finite and monotonic past phi."""
    vsb = np.linspace(-1.5, 0.6, 2101)
    shift = katto.body_shift(0.27, 1.0, vsb)
    print(f"shift at VSB -0.3 V {1000 * float(katto.body_shift(0.27, 1.0, -0.3)):.2f} mV, at -1.5 V {1000 * shift[0]:.2f} mV")
    assert np.all(np.isfinite(shift)) and np.all(np.diff(shift) > 0)
    assert float(katto.body_shift(0.27, 1.0, -0.3)) == pytest.approx(0.27 * (math.sqrt(0.7) - 1), abs=1e-4)


def test_reverse_drain_takes_the_bulk_on_the_real_terminals():
    """At VD < 0 the exchanged source is the drain node, so its VSB is VSB + VD, and the current is not odd in VD."""
    p = extract.with_a_sub(dict(vt=0.45, theta=0.3, b=0.4, mu0=0.03, delta=0.1, eta=1.4, b0=2.0, b1=0.3), DEVICE)
    p.update(gamma=0.3, phi=1.0)
    forward = float(katto.written(p, DEVICE, 0.5, 0.1, 0.0))
    reverse = float(katto.written(p, DEVICE, 0.6, -0.1, 0.0))
    exchanged = float(katto.written(p, DEVICE, 0.7, 0.1, -0.1))
    print(f"VG 0.6 VD -0.1: {reverse:.6e} A; exchanged by hand (VGS 0.7, VDS 0.1, VSB -0.1): {exchanged:.6e} A; "
          f"bulk following the source: {-float(katto.written(p, DEVICE, 0.7, 0.1, 0.0)):.6e} A")
    assert reverse == pytest.approx(-exchanged, rel=1e-12)
    assert abs(reverse / -katto.written(p, DEVICE, 0.7, 0.1, 0.0) - 1) > 0.01
    assert forward > 0


# body rows, thresholds and the fit

def truth():
    p = extract.with_a_sub(dict(vt=0.45, theta=0.3, b=0.4, mu0=0.03, delta=0.1, eta=1.4, b0=2.0, b1=0.3), DEVICE)
    p.update(gamma=0.3, phi=katto.surface_potential(p["na"], BETA))
    return p


def synthetic_body(p, geometry=NMOS):
    grid_vg, grid_vd = np.meshgrid(VG, VD)
    return {bias: sweep.Sweep(geometry, VG, VD, katto.written(p, DEVICE, grid_vg, grid_vd, bias) + 1e-13, f"row {bias}")
            for bias in sweep.BODY_BIASES}


def test_fit_recovers_gamma():
    p = truth()
    gamma, phi, worst, thresholds = extract.fit_body(dict(p, gamma=0.0), DEVICE, synthetic_body(p))
    print(f"gamma {gamma:.5f} against 0.3, phi {phi:.4f} V, worst weighted fit error {worst:.2e}, thresholds {thresholds}")
    assert abs(gamma - 0.3) < 1e-3
    assert sorted(thresholds) == list(extract.BODY_FIT_ROWS)


def test_rows_are_graded_by_their_own_threshold():
    """A point between the unbiased VT and its row's higher VT counts below threshold, whatever gamma is."""
    p = truth()
    body = synthetic_body(p)
    held, thresholds = extract.body_held_out(p, DEVICE, body)
    row = held["vsb"] == 0.5
    between = row & (held["vg"] > p["vt"] + 0.01) & (held["vg"] < thresholds[0.5] - 0.01)
    print(f"VT {p['vt']:.4f} V, row 0.5 V threshold {thresholds[0.5]:.4f} V, {int(between.sum())} points between")
    assert thresholds[0.5] > p["vt"] + 0.05
    assert between.any() and np.all(held["vgt"][between] < 0)
    assert np.allclose(held["vgt"][row], np.round(held["vg"][row] - thresholds[0.5], 9))

    # the held-out points come only from the held-out rows
    assert set(np.unique(held["vsb"])) == set(extract.BODY_HELD_ROWS)
    assert held["vgt"].min() >= extract.GATE_FLOOR


# reading the body run

def plots(geometry):
    s = geometry.polarity
    found = []
    for bias in sweep.BODY_BIASES:
        lin = {"v(g)": s * VG, "v(d)": np.full(VG.size, s * sweep.VD_LIN), "v(b)": np.full(VG.size, -s * bias),
               "i(vd)": -s * (1e-6 + VG * 1e-5)}
        gate, drain = np.tile(VG, 53), np.repeat(VD[1:], 54)
        out = {"v(g)": s * gate, "v(d)": s * drain, "v(b)": np.full(gate.size, -s * bias), "i(vd)": -s * (1e-6 + gate * drain * 1e-5)}
        found += [lin, out]
    return {"body.raw": found}


@pytest.mark.parametrize("geometry", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_read_body(geometry):
    rows = sweep.read_body(geometry, plots(geometry), "build/runs/x-body")
    print(f"{geometry.name}: rows {list(rows)}, shape {rows[0.3].current.shape}")
    assert list(rows) == list(sweep.BODY_BIASES)
    assert rows[0.3].current.shape == (54, 54)


@pytest.mark.parametrize("case, message", [("a plot missing", "plots"), ("a row at the wrong bias", "VSB = 0.3"),
                                           ("a row short by a point", "points")])
def test_read_body_refuses_garbled(case, message):
    data = plots(NMOS)
    if case == "a plot missing":
        data["body.raw"].pop()
    elif case == "a row at the wrong bias":
        data["body.raw"][4]["v(b)"] = data["body.raw"][4]["v(b)"] - 0.01
    else:
        for name in data["body.raw"][5]:
            data["body.raw"][5][name] = data["body.raw"][5][name][:-1]
    print(f"{case} must raise '{message}' naming the run folder")
    with pytest.raises(sweep.SweepError, match=f"build/runs/x-body.*{message}"):
        sweep.read_body(NMOS, data, "build/runs/x-body")


# figures

def result(length, above, below, written=True, points=100):
    return {"geometry": sweep.Geometry("sg13_lv_nmos", 0.74, length), "written_ok": written,
            "written": {"above": 0.01, "below": 0.1, "points": 10, "band_points": 2, "low_vd_points": 1, "low_vd": None},
            "body": {"above": above, "below": below, "points": points}, "signed_vt": 0.5, "cc_vt": 0.5}


@pytest.mark.parametrize("order", [1, -1])
def test_body_figures_take_worst_of_written(order):
    results = [result(0.13, 0.04, 0.30), result(0.5, 0.09, 0.20), result(1.0, 0.50, 0.90, written=False)][::order]
    values = extract.figures(results)
    print({key: value for key, value in values.items() if "body" in key})
    assert values["lv_nmos_body_above_vt_worst_pct"] == 9.0
    assert values["lv_nmos_body_below_vt_worst_pct"] == 30.0
    assert values["lv_nmos_body_held_out_points"] == 200


# one held-out body error again from the raw file

def test_body_error_by_hand(inverter_nmos):
    run, p, device = inverter_nmos, inverter_nmos.p, inverter_nmos.device
    plot = raw.read(run.body_folder / "body.raw")[5]
    assert abs(plot["v(b)"][0] + 0.3) < 1e-12

    # take VSB = 0.3 V, VD = 0.6 V at the point nearest VGS = 0.7 V
    vg, vd, current = plot["v(g)"], plot["v(d)"], -plot["i(vd)"]
    index = int(np.argmin(np.abs(vd - 0.6) + np.abs(vg - 0.7)))
    shift = p["gamma"] * (math.sqrt(p["phi"] + 0.3) - math.sqrt(p["phi"]))
    model = hand.written(dict(p, vt=p["vt"] + shift), device.width, device.length, run.cox, device.beta, float(vg[index]), float(vd[index]))
    error = model / current[index] - 1

    held = run.result["body"]["held"]
    match = np.nonzero((held["vsb"] == 0.3) & (np.abs(held["vg"] - vg[index]) < 1e-12) & (np.abs(held["vd"] - vd[index]) < 1e-12))[0]
    print(f"VSB 0.3 V, VG {vg[index]:.3f} V, VD {vd[index]:.3f} V: shift {1000 * shift:.2f} mV, PSP {current[index]:.6e} A, "
          f"hand {model:.6e} A, error {100 * error:+.3f}%, extractor {100 * held['error'][match[0]]:+.3f}%")
    assert match.size == 1
    assert abs(held["error"][match[0]] - error) < 1e-4
