import subprocess
import sys
from pathlib import Path

import numpy as np

from afring import extract, katto

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import change_table  # noqa: E402


def test_last_step_is_the_written_form():
    """The change table's last step must be exactly the form that the extractor writes."""
    beta = katto.thermal_beta(25)
    device = katto.Device(0.74e-6, 0.13e-6, 0.0127, beta)
    p = extract.with_a_sub(dict(vt=0.45, theta=0.2, b=0.4, mu0=0.03, delta=0.15, eta=1.4, b0=2.0, b1=0.3), device)
    vg, vd = np.meshgrid(np.linspace(0, 1.325, 54), np.linspace(0.02, 1.325, 54))
    table_form = change_table.Form(**change_table.STEPS[-1][1])(p, device, vg, vd)
    difference = np.abs(table_form / katto.written(p, device, vg, vd) - 1).max()
    print(f"last step against katto.written: {difference:.2e}")
    assert difference == 0


def test_fault_patches_apply_without_fuzz():
    for patch in sorted(Path("tests/faults").glob("*.patch")):
        done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], capture_output=True, text=True)
        print(patch.name, done.stdout.strip())
        assert done.returncode == 0, done.stdout + done.stderr
        assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower()
