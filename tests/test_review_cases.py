import re
import shutil
import subprocess
from pathlib import Path

import pytest

from afring.device import katto
from afring.spice import kit as kits


def printed(deck, name, folder):
    """Run one deck of tests/cases with the kit and read the value that it prints under name."""
    kit = kits.Kit()
    shutil.copy(f"tests/cases/{deck}", folder / "deck.cir")
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=kit.environment(), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return float(re.search(rf"{name} = (\S+)", done.stdout)[1])


def test_body_bias_moves_current(tmp_path):
    """Second design review, case 1: 0.1 V of source-bulk bias moves the PSP current well past 5% near threshold."""
    change = printed("body_bias.cir", "change", tmp_path)
    print(f"PSP current change at VSB = 0.1 V: {100 * change:.1f}%")
    assert change < -0.05


def test_gate_threshold_is_step_one():
    """Second design review, case 3: the gate and the fit weights use the step 1 VT, whatever the refinement does to VT."""
    import numpy as np

    from afring.device import extract, katto, sweep

    beta = katto.thermal_beta(25)
    device = katto.Device(0.74e-6, 0.5e-6, 0.0127, beta)
    truth = extract.with_a_sub(dict(vt=0.35, theta=0.3, b=0.2, mu0=0.03, delta=0.1, eta=1.3, b0=2.0, b1=0.3), device)
    vg = sweep.VG_STEP * np.arange(54)
    vd = np.concatenate([[sweep.VD_LIN], sweep.VD_START + sweep.VD_STEP * np.arange(53)])
    grid_vg, grid_vd = np.meshgrid(vg, vd)
    current = katto.written(truth, device, grid_vg, grid_vd) + 1e-13
    measured = sweep.Sweep(sweep.Geometry("sg13_lv_nmos", 0.74, 0.5), vg, vd, current, "synthetic")

    result = extract.extract(measured, device)
    step_one, refined = result["four_step"]["vt"], result["refined"]["vt"]
    print(f"step 1 VT {step_one:.4f} V, refined VT {refined:.4f} V, gate VT {result['gate_vt']:.4f} V")
    assert result["gate_vt"] == step_one
    held = result["written"]["held"]
    assert np.allclose(held["vgt"], held["vg"] - step_one)
    assert held["vgt"].min() >= extract.GATE_FLOOR
    assert abs(refined - truth["vt"]) < 2e-3
    print(f"written form on its own synthetic data: {100 * result['written']['above']:.3f}% above, {100 * result['written']['below']:.3f}% below")
    assert result["written"]["above"] < 0.005 and result["written"]["below"] < 0.02


def test_body_bias_against_psp(inverter_nmos, tmp_path):
    """Second design review, case 1: the fitted body factor follows PSP's loss of current at VSB = 0.1 V."""
    device, p = inverter_nmos.device, inverter_nmos.p
    psp = printed("body_bias.cir", "change", tmp_path)
    model = float(katto.written(p, device, 0.66, 0.6, 0.1) / katto.written(p, device, 0.66, 0.6, 0.0)) - 1
    print(f"gamma {p['gamma']:.4f} V^0.5, phi {p['phi']:.3f} V: change at VSB = 0.1 V {100 * model:.2f}% against PSP {100 * psp:.2f}%")
    assert abs(model - psp) < 0.02


def test_body_shift_from_na_overshoots(inverter_nmos):
    """The VT shift from the NA solved from eta overshoots the PSP body effect, so the body factor is fitted instead."""
    import numpy as np

    device, p, cox = inverter_nmos.device, inverter_nmos.p, inverter_nmos.cox
    gamma = np.sqrt(2 * katto.Q * katto.EPS_SI * p["na"]) / cox
    predicted = float(katto.written(dict(p, gamma=gamma), device, 0.66, 0.6, 0.1) / katto.written(p, device, 0.66, 0.6, 0.0)) - 1
    print(f"NA {p['na'] * 1e-6:.3g} cm-3, gamma from NA {gamma:.3f} V^0.5 against fitted {p['gamma']:.3f}: "
          f"predicted change {100 * predicted:.1f}% against PSP -10.5%")
    assert predicted < -0.2


@pytest.mark.xfail(strict=True, reason="miss:off-current: the written form misses the PSP off current at VG = 0 by more than a factor 1.35")
def test_off_current(inverter_nmos):
    """Off current at VG = 0, VD = 1.2 V lies below the gate's floor, but Release 2 reports leakage from it."""
    import numpy as np

    from afring.device import katto

    measured, device, p = inverter_nmos.measured, inverter_nmos.device, inverter_nmos.p
    row = int(np.argmin(np.abs(measured.vd - 1.2)))
    psp = measured.current[row, 0]
    model = float(katto.written(p, device, 0.0, 1.2))
    print(f"off current at VD = 1.2 V: PSP {psp:.3e} A, written form {model:.3e} A, ratio {model / psp:.2f}")
    assert 1 / 1.35 <= model / psp <= 1.35


def test_reverse_drain_voltage(inverter_nmos, tmp_path):
    """At VD = -0.1 V the bulk stays on the original source, so the exchanged source sees 0.1 V of forward body bias,
    which the body factor takes on the real terminals."""
    from afring.device import katto

    device, p = inverter_nmos.device, inverter_nmos.p
    psp = printed("reverse_drain.cir", "drain", tmp_path)
    model = float(katto.written(p, device, 0.6, -0.1))
    print(f"VG = 0.6 V, VD = -0.1 V: PSP {psp:.4e} A, written form {model:.4e} A, {100 * (model / psp - 1):+.1f}%")
    assert abs(model / psp - 1) < 0.05
