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


# slow-slew constraint points

RUN = {"command": "afring constraints --cell cell_a --point -1 -1", "commit": "abc1234", "corner": "tt",
       "date": "2026-12-21", "edge": "a driver run"}


def point(pin, kind, table, psp, compact, related=2.5074):
    return {"pin": pin, "related_pin": "CLK", "timing_type": kind, "table": table, "constrained": 2.5074,
            "related": related, "psp": psp * PS, "compact": compact * PS, "difference": (compact - psp) * PS}


def record(folder, name, points, cell="cell_a", run=RUN):
    folder.mkdir(exist_ok=True)
    data = {"run": run, "cell": cell, "point": [-1, -1], "points": points}
    (folder / f"{name}.json").write_text(report.json.dumps(data))
    return data


def rows(*keys):
    return {key: "left out of katto: a measured figure" for key in keys}


def test_slow_point_just_past_the_bound_misses(tmp_path):
    record(tmp_path, "a", [point("D", "setup_rising", "rise_constraint", 100, 103),
                           point("D", "setup_rising", "fall_constraint", 100, 103.01),
                           point("D", "hold_rising", "fall_constraint", -100, -103.01)])
    found = report.slow_points(report.slow_records(tmp_path), {})
    print([(item[1]["table"], item[2]) for item in found])
    assert [verdict for _, _, verdict in found] == ["holds", "misses", "misses"]


def test_slow_miss_on_a_listed_arc_is_marked_and_left_out_of_the_row(tmp_path):
    record(tmp_path, "a", [point("D", "setup_rising", "fall_constraint", 289.35, 293.47),
                           point("D", "hold_rising", "fall_constraint", -241.09, -245.09)])
    records = report.slow_records(tmp_path)
    listed = rows("arc:katto:cell_a/CLK/D/hold_rising", "arc:katto:cell_b/CLK/D/setup_rising")
    found = report.slow_points(records, listed)
    assert [verdict for _, _, verdict in found] == ["misses", "arc left out"]
    row = report.slow_row(records, listed)
    print(row)
    assert row.startswith("the compact setup and hold miss PSP's by more than 3 ps at 1 slow-slew points")
    assert "cell_a setup_rising fall_constraint of D at 2.5074 by 2.5074 ns +4.12 ps" in row
    assert "hold_rising" not in row and "commit abc1234" in row
    lines = report.slow_lines(records, listed)
    print("\n".join(lines))
    assert "| cell_a | CLK to D (setup_rising) | fall_constraint | 2.5074 by 2.5074 ns | 289.35 | 293.47 | +4.12 | no |" in lines
    assert lines[-1] == "1 of 2 points miss on arcs that the full compact library keeps, and 1 on arcs that it leaves out."
    assert report.slow_row(records, listed | rows("arc:katto:cell_a/CLK/D/setup_rising")) is None


def test_slow_row_is_dropped_when_every_point_holds(tmp_path):
    record(tmp_path, "a", [point("D", "setup_rising", "fall_constraint", 100, 97)])
    assert report.slow_row(report.slow_records(tmp_path), {}) is None


@pytest.mark.parametrize("garble", ["text", "no points", "swapped difference", "key missing", "no edge"])
def test_garbled_slow_record_fails(tmp_path, garble):
    good = point("D", "setup_rising", "fall_constraint", 100, 104)
    if garble == "text":
        (tmp_path / "a.json").write_text("{not json")
    elif garble == "no points":
        record(tmp_path, "a", [])
    elif garble == "swapped difference":
        record(tmp_path, "a", [dict(good, difference=-good["difference"])])
    elif garble == "key missing":
        record(tmp_path, "a", [{key: value for key, value in good.items() if key != "table"}])
    else:
        record(tmp_path, "a", [good], run={key: value for key, value in RUN.items() if key != "edge"})
    with pytest.raises(BenchError, match="is no record"):
        report.slow_records(tmp_path)


def test_slow_records_of_two_commits_or_none_fail(tmp_path):
    with pytest.raises(BenchError, match="holds no constraint records"):
        report.slow_records(tmp_path)
    record(tmp_path, "a", [point("D", "setup_rising", "fall_constraint", 100, 104)])
    record(tmp_path, "b", [point("D", "setup_rising", "fall_constraint", 100, 104)], run=dict(RUN, commit="def5678"))
    with pytest.raises(BenchError, match="more than one commit"):
        report.slow_records(tmp_path)


def test_listed_arc_row_that_names_no_arc_fails():
    with pytest.raises(BenchError, match="does not name"):
        report.listed_arcs(rows("arc:katto:cell_a/CLK/D"))


def test_slow_section_is_kept_between_its_heading_and_the_full_tables(tmp_path):
    earlier = tmp_path / "liberty-tt.md"
    section = "\n## Slow-slew constraint points\n\n| a | b |\n\n1 of 8 points miss.\n"
    earlier.write_text("# Libraries at tt\n\n## Grid\n\nsample part\n" + section + "\n## Full tables\n\nfull part\n")
    kept = report.slow_section(earlier)
    print(repr(kept))
    assert kept == section + "\n"
    earlier.write_text("# Libraries at tt\n\n## Grid\n\nno slow points\n\n## Full tables\n")
    with pytest.raises(BenchError, match="no slow-slew section"):
        report.slow_section(earlier)


def test_point_record_holds_every_compared_point_and_refuses_none():
    from afring.cell import characterise
    found = {("D", "GATE_N", "setup_rising"): [("fall_constraint", 2.5074, 0.0186, 289.35 * PS, 293.47 * PS, 4.12 * PS)],
             ("D", "GATE_N", "hold_rising"): [("rise_constraint", 2.5074, 0.0186, -104.39 * PS, -104.14 * PS, 0.25 * PS)]}
    data = characterise.point_results("sg13g2_dllrq_1", [-1, 0], RUN, found)
    print(data)
    assert [(item["timing_type"], item["table"], item["difference"]) for item in data["points"]] == [
        ("setup_rising", "fall_constraint", 4.12 * PS), ("hold_rising", "rise_constraint", 0.25 * PS)]
    assert set(data["points"][0]) == report.RECORD_KEYS and data["point"] == [-1, 0]
    with pytest.raises(BenchError, match="compared no constraint point"):
        characterise.point_results("sg13g2_dllrq_1", [-1, 0], RUN, {})


def test_pending_row_needs_fresh_slow_records(tmp_path):
    from types import SimpleNamespace
    results = tmp_path / "results.json"
    results.write_text("{}")
    for name in ("sample_psp", "sample_katto"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "report.json").write_text("{}")
    args = SimpleNamespace(results=str(results), signoff=str(tmp_path), corner="tt", slow=None, keep_slow="x.md",
                           pending=str(tmp_path / "pending"), full=None, keep_full=None, report=str(tmp_path / "r.md"))
    with pytest.raises(BenchError, match="needs --slow"):
        report.liberty_report_command(args)
