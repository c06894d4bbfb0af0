"""Shared runs of the tests"""

import types
from pathlib import Path

import pytest

from afring.device import extract, katto, sweep
from afring.spice import kit as kits, runner


@pytest.fixture(scope="session")
def inverter_nmos(tmp_path_factory):
    """sg13_lv_nmos 0.74/0.13 um swept, band run and extracted at tt."""
    folder = tmp_path_factory.mktemp("inverter_nmos")
    kit = kits.Kit()
    header = kit.header("tt", 25)
    geometry = sweep.Geometry("sg13_lv_nmos", 0.74, 0.13)
    include = f'.include "{Path("signoff/devices.spice").resolve()}"'
    cox_device = sweep.Geometry("sg13_lv_nmos", 5.0, 5.0)

    # first run, Cox and body run
    jobs = [sweep.dc_job(geometry, header, include, folder), sweep.cv_job(cox_device, header, include, folder),
            sweep.body_job(geometry, header, include, folder)]
    print(f"sweeping {geometry.name} in {folder}")
    plots = runner.run_all(kit, jobs, 2)
    measured = sweep.read_dc(geometry, plots[0], jobs[0][0])
    cox = sweep.read_cv(cox_device, plots[1], jobs[1][0])
    body = sweep.read_body(geometry, plots[2], jobs[2][0])

    # band run around the step 1 threshold
    vt = extract.step_one(measured)
    job = sweep.band_job(geometry, vt, header, include, folder)
    band = sweep.read_band(geometry, runner.run(kit, *job), job[0], vt)

    device = katto.Device(0.74e-6, 0.13e-6, cox, katto.thermal_beta(25))
    result = extract.extract(measured, device, band, body)
    return types.SimpleNamespace(measured=measured, band=band, body=body, device=device, result=result,
                                 p=result["refined"], cox=cox, folder=job[0], body_folder=jobs[2][0])
