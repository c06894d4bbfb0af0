import numpy as np

import hand
from afring.device import extract, katto, sweep


def test_fit_and_held_out_counts():
    """27 lattice gate voltages on 26 lattice drain rows, plus the whole 20 mV line, are fit points."""
    vg = sweep.VG_STEP * np.arange(54)
    vd = np.concatenate([[sweep.VD_LIN], sweep.VD_START + sweep.VD_STEP * np.arange(53)])
    measured = sweep.Sweep(sweep.Geometry("sg13_lv_nmos", 0.74, 0.13), vg, vd, np.ones((54, 54)), "grid")
    mask = extract.fit_mask(measured)
    fit, held = int(mask.sum()), int((~mask).sum())
    print(f"fit points {fit}, held-out points {held}")
    assert fit == 27 * 26 + 54
    assert held == 54 * 54 - fit == 2160


def test_written_form_by_hand():
    """One strong-inversion point of the written form, computed again with the math module."""
    beta = katto.thermal_beta(25)
    device = katto.Device(1e-6, 0.5e-6, 0.012, beta)
    p = dict(vt=0.3, theta=0.4, b=0.15, mu0=0.03, delta=0.08, eta=1.3, b0=2.0, b1=0.3, a_sub=2.5)
    vg, vd = 1.0, 0.9

    by_hand = hand.written(p, 1e-6, 0.5e-6, 0.012, beta, vg, vd)
    model = float(katto.written(p, device, vg, vd))
    swapped = float(katto.written(dict(p, theta=0.15, b=0.4), device, vg, vd))
    print(f"written form {model:.6e} A, hand {by_hand:.6e} A, theta and b swapped {swapped:.6e} A")
    assert abs(model / by_hand - 1) < 1e-12
    assert abs(swapped / by_hand - 1) > 0.01


def test_devices_netlist_is_generated():
    """signoff/devices.spice is exactly what 'afring devices' writes from the geometry table."""
    from pathlib import Path

    swept, cox = sweep.table()
    committed = Path("signoff/devices.spice").read_text()
    print(f"{len(swept)} geometries and {len(cox)} Cox devices in the table")
    assert committed == sweep.netlist_text(swept, cox)
