import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from afring.device import extract, katto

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
    for patch in sorted(Path("tests/cases/faults").glob("*.patch")):
        done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], capture_output=True, text=True)
        print(patch.name, done.stdout.strip())
        assert done.returncode == 0, done.stdout + done.stderr
        assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower()


import cell_changes  # noqa: E402


def test_cell_changes_landed_row_is_the_written_form():
    """The first row of the cell-region table must be exactly the form that the extractor writes, body factor included."""
    beta = katto.thermal_beta(25)
    device = katto.Device(0.74e-6, 0.13e-6, 0.0127, beta)
    p = extract.with_a_sub(dict(vt=0.45, theta=0.2, b=0.4, mu0=0.03, delta=0.15, eta=1.4, b0=2.0, b1=0.3), device)
    p.update(gamma=0.3, phi=1.0)
    vg, vd = np.meshgrid(np.linspace(0, 1.325, 54) + 0.0013, np.linspace(0.02, 1.325, 54))
    name, switches = cell_changes.CHANGES[0]
    assert switches == {}
    for vsb in (0.0, 0.2):
        difference = np.abs(cell_changes.Form(**switches)(p, device, vg, vd, vsb) / katto.written(p, device, vg, vd, vsb) - 1).max()
        print(f"{name} against katto.written at VSB {vsb} V: {difference:.2e}")
        assert difference < 1e-12
    assert cell_changes.weights(None) is extract.gate_weights


@pytest.mark.parametrize("bound", [0.15, 0.10])
def test_cell_changes_weights_only_the_cell_region(bound):
    low, high = extract.CELL_REGION
    vgt = np.array([low - 1e-4, low, high - 1e-4, high, -0.28, 0.2])
    weigh = cell_changes.weights(bound)(vgt)
    print(f"VGt {vgt}: weights {weigh}")
    assert list(weigh) == [1 / 0.2, 1 / bound, 1 / bound, 1 / 0.05, 1 / 0.2, 1 / 0.05]


@pytest.mark.parametrize("text, expected", [
    ("hold_rising fall_constraint of D: PSP -318.98 ps, compact -328.48 ps, difference -9.49 ps\n", 1),
    ("hold_rising fall_constraint of D: PSP -318.98 ps, compact -328.48 ps, difference -9.49 ps (late)\n", 0),
    ("hold_rising fall_constraint of D: PSP nan ps, compact -328.48 ps, difference -9.49 ps\n", 0)])
def test_cell_changes_reads_only_whole_difference_lines(text, expected):
    found = cell_changes.DIFFERENCE.findall(text)
    print(text.strip(), "->", found)
    assert len(found) == expected


def test_cell_changes_slow_columns():
    """Hold columns are stored 1 (fall_constraint) then stored 0; setup columns stored 0 (fall) then stored 1."""
    slow = {"a": {"differences_ps": {"hold_rising fall_constraint": -9.49, "hold_rising rise_constraint": -5.17,
                                     "setup_rising fall_constraint": 1.48, "setup_rising rise_constraint": 0.5}},
            "b": {"not_measured": "the extraction failed"}}
    print(cell_changes.slow_cells("a", slow), cell_changes.slow_cells("b", slow), cell_changes.slow_cells("c", slow))
    assert cell_changes.slow_cells("a", slow) == ["-9.49 / -5.17", "+1.48 / +0.50"]
    assert cell_changes.slow_cells("b", slow) == ["not measured: the extraction failed", "-"]
    assert cell_changes.slow_cells("c", slow) == ["not run", "not run"]
    with pytest.raises(KeyError):
        cell_changes.slow_cells("d", {"d": {"differences_ps": {"hold_rising fall_constraint": -9.49}}})


def test_cell_changes_weights_survive_taking_the_gate_place(monkeypatch):
    """--slow puts the change's weights in the place of extract.gate_weights; they must not call themselves."""
    weigh = cell_changes.weights(0.15)
    monkeypatch.setattr(extract, "gate_weights", weigh)
    print(extract.gate_weights(np.array([-0.28, -0.1, 0.1])))
    assert list(extract.gate_weights(np.array([-0.28, -0.1, 0.1]))) == [1 / 0.2, 1 / 0.15, 1 / 0.05]
