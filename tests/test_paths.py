"""Timed paths against the transient"""

import argparse
from pathlib import Path

import pytest

from afring.cell import paths, waveform
from test_waveform import BENT, THRESHOLDS

PS = 1e-12


# the 10% bound

@pytest.mark.parametrize("computed_ps, passed", [(220.2, False), (219.8, True), (179.8, False), (180.2, True)])
def test_path_just_past_and_inside_the_bound(computed_ps, passed):
    rows, unmatched = paths.compare({("r2/D", "rise"): [200 * PS]}, {("r2/D", "rise"): computed_ps * PS})
    print(rows)
    assert not unmatched and paths.passes(rows[0]) == passed
    assert rows[0][4] == pytest.approx(100 * (computed_ps - 200) / 200)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_of_unequal_paths_in_both_orders(order):
    transient = {("r2/D", "rise"): [200 * PS], ("r3/D", "fall"): [300 * PS]}
    computed = {("r2/D", "rise"): 190 * PS, ("r3/D", "fall"): 318 * PS}
    rows, _ = paths.compare(transient, computed)
    found = paths.worst(rows[::order])
    print(found)
    assert found[:2] == ("r3/D", "fall") and found[4] == pytest.approx(6.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_takes_the_magnitude(order):
    rows, _ = paths.compare({("a", "rise"): [100 * PS], ("b", "rise"): [100 * PS]},
                            {("a", "rise"): 93 * PS, ("b", "rise"): 105 * PS})
    assert paths.worst(rows[::order])[0] == "a"


def test_every_occurrence_of_an_edge_is_compared():
    rows, _ = paths.compare({("r2/D", "fall"): [200 * PS, 230 * PS]}, {("r2/D", "fall"): 205 * PS})
    assert [round(row[4], 6) for row in rows] == [2.5, round(100 * (205 - 230) / 230, 6)]


# edges that one side lacks

def test_edge_that_the_transient_never_makes_is_unmatched():
    rows, unmatched = paths.compare({("r2/D", "rise"): [200 * PS], ("r2/D", "fall"): []},
                                    {("r2/D", "rise"): 201 * PS, ("r2/D", "fall"): 220 * PS})
    assert unmatched == [("r2/D", "fall")] and len(rows) == 1


def test_edge_that_opensta_lacks_is_unmatched():
    _, unmatched = paths.compare({("r2/D", "rise"): [200 * PS], ("r3/D", "rise"): [300 * PS]},
                                 {("r2/D", "rise"): 201 * PS})
    assert unmatched == [("r3/D", "rise")]


def test_no_compared_edge_fails():
    with pytest.raises(paths.PathError, match="no path edge"):
        paths.worst([])


@pytest.mark.parametrize("arrival", [0.0, -1e-12, float("nan")])
def test_garbled_transient_arrival_fails(arrival):
    with pytest.raises(paths.PathError, match="arrival"):
        paths.compare({("r2/D", "rise"): [arrival]}, {("r2/D", "rise"): 200 * PS})


# command inputs

def arguments(tmp_path, **changes):
    values = dict(kit="ihp-sg13g2", corner="tt", temp=25.0, vdd=1.2, workers=1, netlist=None, header=None,
                  runs=str(tmp_path / "runs"), design="designs/pipeline.v", spef="designs/pipeline.spef",
                  library=["psp=liberty/sample/afring_psp_tt.lib", "katto=liberty/sample/afring_katto_tt.lib"],
                  counter="designs/counter.v", buffered="designs/pipeline_buffered.v", report=None, argv=[])
    values.update(changes)
    return argparse.Namespace(**values)


@pytest.mark.parametrize("change", [{"spef": "designs/missing.spef"},
                                    {"library": ["psp=build/missing/afring_psp_tt.lib"]},
                                    {"counter": "designs/missing.v"}])
def test_missing_input_fails_before_any_run(tmp_path, change):
    with pytest.raises(paths.PathError, match="does not exist"):
        paths.command(arguments(tmp_path, **change))
    assert not (tmp_path / "runs").exists()


def test_buffered_design_needs_its_spef(tmp_path):
    verilog = tmp_path / "pipeline_buffered.v"
    verilog.write_text(Path("designs/pipeline_buffered.v").read_text())
    with pytest.raises(paths.PathError, match="pipeline_buffered.spef does not exist"):
        paths.command(arguments(tmp_path, buffered=str(verilog)))
    assert not (tmp_path / "runs").exists()


def test_libraries_with_different_waveforms_fail(tmp_path):
    """One transient serves every library, so their driver waveforms must be the same."""
    text = Path("liberty/sample/afring_psp_tt.lib").read_text()
    lines = waveform.liberty_lines(waveform.Thresholds(THRESHOLDS, BENT), [0.0186])
    bent = tmp_path / "bent.lib"
    bent.write_text(text.replace("  cell (", "\n".join(lines) + "\n  cell (", 1))
    with pytest.raises(paths.PathError, match="different driver waveforms"):
        paths.command(arguments(tmp_path, library=[f"psp={bent}", "katto=liberty/sample/afring_katto_tt.lib"]))
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("value", [["psp"], ["=x.lib"], ["psp=a.lib", "psp=b.lib"]])
def test_garbled_library_argument_fails(value):
    with pytest.raises(paths.PathError, match="NAME=PATH"):
        paths.library_arguments(value)
