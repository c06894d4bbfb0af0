"""Liberty report tests"""

import pytest

from afring.cell import report
from afring.cell.measure import BenchError

PS = 1e-12


def full(differences):
    return {"results": {"psp": [{"name": "cell_a"}, {"name": "cell_b"}]}, "constraint_differences": differences}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_constraint_of_each_kind_takes_the_largest_magnitude(order):
    rows = [["cell_a", "D", "CLK", "setup_rising", "rise_constraint", 0.0186, 0.0186, 100 * PS, 102 * PS, 2 * PS],
            ["cell_a", "D", "CLK", "setup_rising", "fall_constraint", 2.5074, 0.0186, 500 * PS, 496.5 * PS, -3.5 * PS],
            ["cell_a", "RESET_B", "CLK", "removal_rising", "rise_constraint", 0.0186, 1.263, 10 * PS, 11 * PS, 1 * PS],
            ["cell_b", "CLK", "CLK", "min_pulse_width", "fall_constraint", 0.5, None, 80 * PS, 84 * PS, 4 * PS]]
    worst = report.worst_constraints(full(rows[::order]))
    print(f"worst by kind: {worst}")
    assert worst["cell_a"]["setup"] == (-3.5 * PS, "D", "fall_constraint", 2.5074, 0.0186)
    assert worst["cell_a"]["removal"][0] == 1 * PS and "hold" not in worst["cell_a"]
    lines = report.worst_constraint_lines(full(rows[::order]))
    print("\n".join(lines))
    assert lines[-2] == ("| cell_a | -3.50 ps (D, fall, 2.5074 by 0.0186) | none | none | "
                         "+1.00 ps (RESET_B, rise, 0.0186 by 1.263) | none |")
    assert lines[-1] == "| cell_b | none | none | none | none | +4.00 ps (CLK, fall, 0.5) |"


def test_worst_constraint_refuses_a_delay_arc():
    rows = [["cell_a", "Q", "CLK", "rising_edge", "cell_rise", 0.0186, 0.001, 100 * PS, 102 * PS, 2 * PS]]
    with pytest.raises(ValueError, match="no constraint"):
        report.worst_constraints(full(rows))


# kept full-table section

def test_full_section_is_kept_as_it_stands(tmp_path):
    earlier = tmp_path / "liberty-tt.md"
    section = "\n## Full tables\n\n`make liberty` at commit 6e56156.\n\n### a table\n\n| a | b |\n"
    earlier.write_text("# Libraries at tt\n\nold sample part\n" + section)
    kept = report.full_section(earlier)
    print(repr(kept[:40]))
    assert kept == section


@pytest.mark.parametrize("text", [None, "# Libraries at tt\n\n## Grid\n\nno full tables\n", "## Full tables heading only"])
def test_missing_full_section_fails(tmp_path, text):
    earlier = tmp_path / "liberty-tt.md"
    if text is not None:
        earlier.write_text(text)
    with pytest.raises(BenchError, match="full-table section"):
        report.full_section(earlier)


def test_edge_source_is_read_from_the_results():
    assert report.edge_source({"run": {"waveform": {"source": "a driver run"}}}) == "a driver run"
    for results in ({}, {"run": {}}, {"run": {"waveform": {"rise": []}}}):
        with pytest.raises(ValueError, match="no driver waveform"):
            report.edge_source(results)
