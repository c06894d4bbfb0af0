"""Constraint bench tests"""

import types
from pathlib import Path

import numpy as np
import pytest

from afring.cell import characterise, constraint, kit_tables, liberty, measure, sequence
from afring.spice import kit as kits, runner

CELL = "sg13g2_dfrbp_1"
SAMPLE = Path("liberty/sample/afring_psp_tt.lib")
PS = 1e-12


# Search

def boundary(edge, slope=0.01 / PS, with_metric=True):
    """A check that passes from edge up, with a pushout metric that rises linearly as the value falls."""
    calls = []

    def evaluate(value):
        calls.append(value)
        metric = slope * (edge - value) if with_metric else None
        return constraint.Trial(value, value >= edge, metric)
    return evaluate, calls


def test_seeded_search_closes_in_few_runs():
    evaluate, calls = boundary(118.37 * PS)
    found = constraint.search(evaluate, 117.9 * PS, 118.9 * PS)
    print(f"boundary 118.37 ps, seed bracket 117.9 to 118.9 ps: {found.value / PS:.4f} ps in {found.runs} runs "
          f"{[round(value / PS, 3) for value in calls]}")
    assert found.high - found.low < constraint.RESOLUTION
    assert found.low < 118.37 * PS <= found.value
    assert found.runs <= 4


@pytest.mark.parametrize("width, runs", [(0.2499, 2), (0.2501, 3)])
def test_bracket_just_past_the_resolution(width, runs):
    evaluate, calls = boundary(100 * PS, with_metric=False)
    low = 100 * PS - width * PS / 2
    found = constraint.search(evaluate, low, low + width * PS)
    print(f"bracket of {width} ps: {found.runs} runs, ends {found.low / PS:.4f} to {found.high / PS:.4f} ps")
    assert found.runs == runs
    assert found.high - found.low < constraint.RESOLUTION


def test_run_limit_is_an_error():
    evaluate, calls = boundary(100 * PS, with_metric=False)
    print("a bracket of 1 ns cannot close in 5 runs")
    with pytest.raises(constraint.SearchError, match="5 runs left a bracket"):
        constraint.search(evaluate, 0.0, 1000 * PS, limit=5)
    assert len(calls) == 5


@pytest.mark.parametrize("low, high", [(130 * PS, 131 * PS), (60 * PS, 61 * PS)])
def test_bracket_widens_on_either_side(low, high):
    evaluate, calls = boundary(100 * PS)
    found = constraint.search(evaluate, low, high)
    print(f"seed bracket {low / PS:g} to {high / PS:g} ps: {found.value / PS:.4f} ps in {found.runs} runs")
    assert found.low < 100 * PS <= found.value < 100.25 * PS


def test_empty_bracket_fails():
    evaluate, _ = boundary(100 * PS)
    with pytest.raises(constraint.SearchError, match="empty"):
        constraint.search(evaluate, 101 * PS, 100 * PS)


def test_step_metric_falls_back_to_halving():
    """A metric that jumps at the boundary would stall a secant; the search halves after a step that did not."""
    def evaluate(value):
        return constraint.Trial(value, value >= -101.3 * PS, -0.1 if value >= -101.3 * PS else 0.9)
    found = constraint.search(evaluate, -362 * PS, -40 * PS)
    print(f"step metric: {found.value / PS:.4f} ps in {found.runs} runs")
    assert found.low < -101.3 * PS <= found.value and found.runs <= 20


# Pass criteria

@pytest.mark.parametrize("delay, passes", [(110.01, False), (109.99, True), (90.0, True), (200.0, False)])
def test_pushout_just_past_ten_percent(delay, passes):
    metric = constraint.pushout(delay * PS, 100 * PS)
    print(f"CLK to Q {delay} ps against a far value of 100 ps: metric {metric:+.5f}")
    assert (metric <= 0) is passes


def test_pushout_of_a_slower_far_value():
    print("a far value of 110 ps and a delay of 100 ps pass; the two exchanged fail by 11%")
    assert constraint.pushout(100 * PS, 110 * PS) < 0
    assert constraint.pushout(121.1 * PS, 110 * PS) > 0
    with pytest.raises(constraint.ConstraintError):
        constraint.pushout(100 * PS, 0.0)


# Keep rule

@pytest.mark.parametrize("differences, kept", [
    ([2.5], True), ([-2.5], True), ([2.5001], False), ([-2.5001], False),
    ([1.0, 2.6], False), ([2.6, 1.0], False), ([0.3, -2.4], True),
])
def test_keep_rule_just_past_two_and_a_half(differences, kept):
    print(f"differences {differences} ps: kept {kept}")
    assert constraint.keeps([value * PS for value in differences]) is kept


@pytest.mark.parametrize("differences", [[], [float("nan")], [1.0, float("inf")]])
def test_keep_rule_refuses_garbage(differences):
    with pytest.raises(constraint.ConstraintError):
        constraint.keeps([value * PS for value in differences])


def arc(kind, values, index_2=(0.0186,)):
    table = {"index_1": [0.0186], "index_2": list(index_2), "values": [list(values)]}
    return {"pin": "D", "related_pin": "CLK", "timing_type": kind,
            "tables": {"rise_constraint": table, "fall_constraint": dict(table)}}


@pytest.mark.parametrize("order", [1, -1])
def test_left_out_names_the_worst_point(order):
    values = [0.1190 + 0.0026, 0.2000 - 0.0010][::order]
    reference = [0.1190, 0.2000][::order]
    psp = {"name": CELL, "arcs": [arc("setup_rising", reference, (0.0186, 0.5))]}
    compact = {"name": CELL, "arcs": [arc("setup_rising", values, (0.0186, 0.5))]}
    removed, rows, found = constraint.left_out(psp, compact, "afring_katto_tt", "run x")
    print(removed, rows)
    assert removed == [(CELL, "D", "CLK", "setup_rising")]
    row = rows[f"arc:afring_katto_tt:{CELL}/CLK/D/setup_rising"]
    assert "+2.60 ps" in row and "run x" in row
    assert len(found[("D", "CLK", "setup_rising")]) == 4


def test_left_out_keeps_an_arc_inside_the_margin():
    psp = {"name": CELL, "arcs": [arc("hold_rising", [-0.0220])]}
    compact = {"name": CELL, "arcs": [arc("hold_rising", [-0.0220 - 0.0024])]}
    removed, rows, _ = constraint.left_out(psp, compact, "afring_katto_tt", "run x")
    print(f"hold off by -2.4 ps: left out {removed}")
    assert removed == [] and rows == {}


def test_left_out_refuses_other_grids():
    psp = {"name": CELL, "arcs": [arc("hold_rising", [-0.0220], (0.5,))]}
    compact = {"name": CELL, "arcs": [arc("hold_rising", [-0.0220])]}
    with pytest.raises(constraint.ConstraintError, match="not on the PSP grid"):
        constraint.left_out(psp, compact, "afring_katto_tt", "run x")


# Runs with PSP

def psp_constraints(cell, folder):
    """A PSP constraint bench of one cell of the kit at tt, with its checks by (timing type, pin)."""
    kit = kits.Kit()
    netlist = kit.folder / kits.KIT_CELLS
    thresholds, slews, _ = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    side = measure.Side("psp", kit.header("tt", 25), f'.include "{netlist}"')
    description = liberty.load_descriptions()[cell]
    return types.SimpleNamespace(
        kit=kit, thresholds=thresholds, fast=slews[0], folder=folder, description=description,
        bench=constraint.Bench(kit, side, cell, description, 1.2, thresholds, folder, netlist, slews[0]),
        arcs={(arc["timing_type"], arc["pin"]): arc for arc in description["arcs"] if "tables" in arc})


@pytest.fixture(scope="module")
def psp_bench(tmp_path_factory):
    return psp_constraints(CELL, tmp_path_factory.mktemp("constraint"))


def crossing_of(plot, node, after, vdd=1.2):
    """Time of the first 50% crossing of a node after a time, either way."""
    time, wave = np.asarray(plot["time"]), np.asarray(plot[f"v({node})"])
    found = [measure.crossing(time, wave, vdd / 2, rising, after=after) for rising in (True, False)]
    found = [moment for moment in found if moment is not None]
    return min(found) if found else None


@pytest.mark.parametrize("kind, pin, table, value", [
    ("setup_rising", "D", "rise_constraint", 125e-12),
    ("hold_rising", "D", "fall_constraint", -15e-12),
    ("recovery_rising", "RESET_B", "rise_constraint", 140e-12),
    ("removal_rising", "RESET_B", "rise_constraint", -120e-12),
    ("min_pulse_width", "CLK", "rise_constraint", 120e-12),
    ("min_pulse_width", "RESET_B", "fall_constraint", 120e-12),
])
def test_halved_time_step(psp_bench, kind, pin, table, value):
    """Half the stated maximum step moves the crossing of Q that the checked edge causes by less than 0.1 ps."""
    arc = psp_bench.arcs[kind, pin]
    state = psp_bench.bench.side_states(arc, table)[-1]
    crossings = []
    for step in (measure.SEQUENTIAL_STEP, measure.SEQUENTIAL_STEP / 2):
        check = constraint.Bench(psp_bench.kit, psp_bench.bench.side, CELL, psp_bench.description, 1.2,
                                 psp_bench.thresholds, psp_bench.folder, psp_bench.kit.folder / kits.KIT_CELLS, psp_bench.fast,
                                 step=step)
        plot, _, _, edge, _ = check.simulate(psp_bench.folder / f"{kind}-{pin}-{step:g}", arc, table, state,
                                             psp_bench.fast, psp_bench.fast, value)
        crossings.append(crossing_of(plot, "q", edge))
    print(f"{kind} {table} of {pin} at {value / PS:g} ps: Q crosses at {crossings[0] / PS:.4f} ps with "
          f"{measure.SEQUENTIAL_STEP / PS:g} ps and {crossings[1] / PS:.4f} ps with half")
    assert None not in crossings
    assert abs(crossings[0] - crossings[1]) < 0.1 * PS


def test_found_setup_against_two_more_runs(psp_bench):
    """The found setup passes in a run of its own, and a run 0.25 ps before it fails."""
    arc = psp_bench.arcs["setup_rising", "D"]
    value, runs, _ = psp_bench.bench.find(arc, "rise_constraint", psp_bench.fast, psp_bench.fast)
    reference = psp_bench.bench.reference(arc, "rise_constraint", psp_bench.fast, psp_bench.fast, psp_bench.folder)
    at, before = (psp_bench.bench.trial(psp_bench.folder / name, arc, "rise_constraint", (), psp_bench.fast,
                                        psp_bench.fast, moment, reference)
                  for name, moment in (("at", value), ("before", value - constraint.RESOLUTION)))
    print(f"setup of a stored 1: {value / PS:.3f} ps in {runs} runs; passes there {at.passed}, "
          f"0.25 ps before {before.passed}")
    assert at.passed and not before.passed


def test_reference_that_does_not_store_fails(psp_bench, monkeypatch):
    arc = psp_bench.arcs["setup_rising", "D"]
    stimulus = sequence.Stimulus({"CLK": 0, "D": 0, "RESET_B": 1}, 1.2, psp_bench.thresholds, 2e-12)
    stimulus.ramp("CLK", 1e-9, True, psp_bench.fast)
    time = np.linspace(0, 3e-9, 3001)
    flat = {"time": time, "v(q)": np.zeros_like(time), "v(clk)": np.interp(time, [0, 0.98e-9, 1.02e-9, 3e-9], [0, 0, 1.2, 1.2])}
    monkeypatch.setattr(psp_bench.bench, "simulate", lambda *args: (flat, stimulus, 1, 1e-9, "pushout"))
    print("a reference run whose Q stays low must fail")
    with pytest.raises(constraint.ConstraintError, match="does not store 1"):
        psp_bench.bench.reference(arc, "rise_constraint", 0.5, 0.5, psp_bench.folder / "flat")


@pytest.mark.parametrize("drop", ["v(q)", "v(clk)", "time"])
def test_missing_vector_fails(psp_bench, drop):
    stimulus = sequence.Stimulus({"CLK": 0, "D": 0, "RESET_B": 1}, 1.2, psp_bench.thresholds, 2e-12)
    stimulus.ramp("CLK", 1e-9, True, psp_bench.fast)
    time = np.linspace(0, 3e-9, 3001)
    plot = {"time": time, "v(q)": np.interp(time, [0, 1.1e-9, 1.2e-9, 3e-9], [0, 0, 1.2, 1.2]),
            "v(clk)": np.interp(time, [0, 0.98e-9, 1.02e-9, 3e-9], [0, 0, 1.2, 1.2])}

    class Plot(dict):
        def __getitem__(self, name):
            if name == drop:
                raise KeyError(name)
            return dict.__getitem__(self, name)
    print(f"a run without {drop} must fail")
    with pytest.raises(constraint.ConstraintError, match="wrote no"):
        psp_bench.bench.measure(Plot(plot), stimulus, 1, 1e-9, "pushout", 100 * PS, "garbled")


def test_garbled_raw_file_fails(psp_bench, tmp_path):
    folder = tmp_path / "garbled"
    arc = psp_bench.arcs["setup_rising", "D"]
    stimulus, stored, edge, criterion = psp_bench.bench.stimulus(arc, "rise_constraint", (), psp_bench.fast,
                                                                 psp_bench.fast, 200 * PS)
    job = sequence.sequence_job(folder, psp_bench.bench.side, CELL, psp_bench.bench.ports, psp_bench.bench.nodes,
                                stimulus, {"Q": 0.005, "Q_N": 0.005}, stimulus.end() + 1e-9, "garbled")
    deck = job[1].replace("write sequence.raw", "shell echo garbage > sequence.raw\n*")
    print("a raw file that ngspice did not write must fail")
    with pytest.raises(runner.RunError):
        runner.run(psp_bench.kit, folder, deck, job[2])


def test_hold_rise_constraint_is_data_rising_after_the_clock(psp_bench):
    """Runs built here from the definition, with D rising after the clock edge: 1 ps after the committed hold
    rise_constraint the flip-flop stores 0 within the pushout, and 1 ps before it it does not. The margin covers the
    different history of these runs, and an exchange with the fall_constraint (about 22 ps apart) fails."""
    written = constraint.committed(SAMPLE, CELL)
    value = written["D", "CLK", "hold_rising", "rise_constraint", psp_bench.fast, psp_bench.fast]
    fast, thresholds = psp_bench.fast, psp_bench.thresholds
    bench_ = psp_bench.bench

    def run(name, delay):
        stimulus = sequence.Stimulus({"CLK": 0, "D": 1, "RESET_B": 1}, 1.2, thresholds, measure.SEQUENTIAL_STEP)
        stimulus.ramp("CLK", 0.1e-9, True, fast)
        stimulus.ramp("CLK", 0.5e-9, False, fast)
        stimulus.ramp("D", 0.8e-9, False, fast)
        stimulus.ramp("CLK", 1.2e-9, True, fast)
        stimulus.ramp("D", 1.2e-9 + delay, True, fast)
        job = sequence.sequence_job(psp_bench.folder / name, bench_.side, CELL, bench_.ports, bench_.nodes, stimulus,
                                    {"Q": constraint.LOAD, "Q_N": constraint.LOAD}, 3.0e-9, "hold by hand")
        plot = runner.run(psp_bench.kit, *job)["sequence.raw"][0]
        time, q, clk = (np.asarray(plot[name]) for name in ("time", "v(q)", "v(clk)"))
        t_clock = measure.crossing(time, clk, 0.6, True, after=1.0e-9)
        t_q = measure.crossing(time, q, 0.6, False, after=1.0e-9)
        stored_zero = q[-1] < 0.12
        return None if t_q is None or not stored_zero else t_q - t_clock

    far = run("far", 1.0e-9)
    at, before = run("after", value + PS), run("before", value - PS)
    print(f"committed hold rise_constraint {value / PS:.3f} ps: CLK to Q far {far / PS:.3f} ps, 1 ps after it "
          f"{at and at / PS}, 1 ps before it {before and before / PS}")
    assert far is not None and at is not None and at <= 1.1 * far
    assert before is None or before > 1.1 * far


# Seeds

def synthetic_flip_flop():
    """A made-up sg13g2_dfrbp_1 result with constraint tables whose values all differ; no characterised figure."""
    description = liberty.load_descriptions()[CELL]
    delay = {"index_1": [0.0186, 0.5], "index_2": [0.001, 0.3], "values": [[0.1, 0.2], [0.3, 0.4]]}
    arcs = []
    for number, arc in enumerate(description["arcs"]):
        if "tables" not in arc:
            names = {"rising_edge": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                     "clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}
            arcs.append(dict(arc, tables={name: delay for name in names[arc["timing_type"]]}))
        elif arc["timing_type"] == "min_pulse_width":
            arcs.append(dict(arc, tables={name: {"index_1": [0.0186, 0.5], "values": [0.1 + number / 100, 0.3]}
                                          for name in arc["tables"]}))
        else:
            arcs.append(dict(arc, tables={name: {"index_1": [0.0186, 0.5], "index_2": [0.0186, 1.2],
                                                 "values": [[number / 100 + offset, 0.02], [-0.03, 0.04]]}
                                          for offset, name in enumerate(arc["tables"])}))
    pins = {pin: {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002} for pin in ("CLK", "D", "RESET_B")}
    return {"name": CELL, "pins": pins, "leakage": [{"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value": 450.0}], "arcs": arcs}


def test_committed_values_read_back(tmp_path):
    from test_liberty import synthetic_header

    cell = synthetic_flip_flop()
    path = tmp_path / "seeds.lib"
    path.write_text(liberty.write(synthetic_header("synthetic_dff_tt"), [cell], liberty.load_descriptions()))
    values = constraint.committed(path, CELL)
    print(f"{len(values)} constraint values read back")
    for arc in cell["arcs"]:
        for name, table in arc["tables"].items():
            if not name.endswith("_constraint"):
                continue
            for i, constrained in enumerate(table["index_1"]):
                for j, related in enumerate(table.get("index_2", [None])):
                    expected = table["values"][i][j] if related is not None else table["values"][i]
                    key = (arc["pin"], arc["related_pin"], arc["timing_type"], name, constrained, related)
                    assert values[key] == pytest.approx(expected * 1e-9, abs=1e-18), key
    assert len(values) == 6 * 4 + 3 * 2
    assert values == pytest.approx(constraint.cell_values(cell), abs=1e-18)

    # a table whose values do not fill its grid fails, and a missing library or cell seeds nothing
    text = path.read_text().replace('"-0.03, 0.04"', '"-0.03"', 1)
    (tmp_path / "garbled.lib").write_text(text)
    with pytest.raises(constraint.ConstraintError, match="values"):
        constraint.committed(tmp_path / "garbled.lib", CELL)
    assert constraint.committed(tmp_path / "absent.lib", CELL) == {}
    assert constraint.committed(path, "nokit_dff_1") == {}


@pytest.mark.parametrize("known, expected", [({0: 100e-12}, 100e-12), ({0: 100e-12, 1: 150e-12}, 250e-12)])
def test_neighbour_seed(known, expected):
    """Seeds along a column: the point before, or a line through the two before it (slews 0.1, 0.5 and 1.3 ns)."""
    slews = [0.1, 0.5, 1.3]
    index = len(known)
    print(f"known {known}: seed {constraint.extrapolated(known, slews, index) / PS:.2f} ps")
    assert constraint.extrapolated(known, slews, index) == pytest.approx(expected)


def test_table_seeds_follow_the_rows():
    """The seed of an inner point is the left point moved by the step above it; the first row and column
    extrapolate; a committed value wins."""
    seen = {}
    values = {(0.1, 0.1): 100e-12, (0.1, 0.5): 90e-12, (0.1, 1.3): 85e-12, (0.5, 0.1): 150e-12,
              (0.5, 0.5): 141e-12, (0.5, 1.3): 137e-12}

    class Recorder(constraint.Tables):
        def point(self, arc, table, constrained, related, seed, step):
            seen[constrained, related] = (seed, step)
            self.values["psp", arc["pin"], arc["related_pin"], arc["timing_type"], table, constrained, related] = \
                values[constrained, related]
            return values[constrained, related]

    tables = Recorder({"psp": None}, [], 1, [])
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
    tables.chain(arc, "rise_constraint", [0.1, 0.5], [0.1, 0.5, 1.3], {(0.1, 0.5): 91e-12})
    print({point: (seed and round(seed / PS, 3), round(step / PS, 3)) for point, (seed, step) in seen.items()})
    assert seen[0.1, 0.1] == (None, constraint.SEED_STEP)
    assert seen[0.1, 0.5] == (91e-12, constraint.SEED_STEP)
    assert seen[0.1, 1.3][0] == pytest.approx(90e-12 + (90e-12 - 100e-12) / 0.4 * 0.8)
    assert seen[0.5, 0.1] == (100e-12, constraint.NEIGHBOUR_STEP)
    assert seen[0.5, 0.5][0] == pytest.approx(150e-12 + 90e-12 - 100e-12)
    assert seen[0.5, 1.3] == (pytest.approx(141e-12 + 85e-12 - 90e-12), constraint.NEIGHBOUR_STEP)


# one point of the kit's grid for the constraints command

@pytest.mark.parametrize("point, expected", [((0, 0), (0, 0, 0)), ((-1, 0), (3, 0, 3)), ((3, -1), (3, 3, 3))])
def test_grid_point_picks_by_index(point, expected, monkeypatch):
    constrained, related, pulses = [0.01, 0.1, 1.0, 2.5], [0.02, 0.2, 1.2, 2.6], [0.03, 0.3, 1.3, 2.7]
    monkeypatch.setattr(kit_tables, "kit_constraint_grid", lambda path: (constrained, related, pulses))
    kit = type("K", (), {"folder": Path("/nokit")})()
    found = characterise.grid_point(kit, point)
    print(point, found)
    assert found == ([constrained[expected[0]]], [related[expected[1]]], [pulses[expected[2]]])


@pytest.mark.parametrize("point", [(4, 0), (0, 4), (-5, 0), (0, -5)])
def test_grid_point_refuses_an_index_past_the_grid(point, monkeypatch):
    monkeypatch.setattr(kit_tables, "kit_constraint_grid", lambda path: ([0.01, 0.1, 1.0, 2.5], [0.02, 0.2, 1.2, 2.6],
                                                                     [0.03, 0.3, 1.3, 2.7]))
    kit = type("K", (), {"folder": Path("/nokit")})()
    with pytest.raises(measure.BenchError, match="outside"):
        characterise.grid_point(kit, point)


# side inputs of a scan flip-flop

@pytest.fixture(scope="module")
def scan_bench(tmp_path_factory):
    return psp_constraints("sg13g2_sdfbbp_1", tmp_path_factory.mktemp("scan"))


@pytest.mark.parametrize("kind, pin, table, stored, sides", [
    ("setup_rising", "SCD", "rise_constraint", 1, {"SCE": 1, "D": 0}),
    ("setup_rising", "SCE", "rise_constraint", 0, {"D": 1, "SCD": 0}),
    ("hold_rising", "D", "fall_constraint", 1, {"SCE": 0, "SCD": 0})])
def test_scan_check_holds_the_side_inputs_of_its_when(scan_bench, kind, pin, table, stored, sides):
    """The side inputs are at the arc's when before the checked edges, and the check stores the value that
    next_state gives there."""
    arc = scan_bench.arcs[kind, pin]
    stimulus, expected, clock, criterion = scan_bench.bench.stimulus(arc, table, (), scan_bench.fast, scan_bench.fast,
                                                                    100e-12)
    first_clock = min(ramp.time for ramp in stimulus.ramps if ramp.pin == "CLK")
    print(f"{kind} {table} of {pin} at when {arc['when']!r}: stores {expected}, initial {stimulus.initial}, "
          f"ramps {[(ramp.pin, round(ramp.time * 1e12, 1), ramp.rising) for ramp in stimulus.ramps]}")
    assert expected == stored and criterion == "pushout"
    for side, level in sides.items():
        moves = [ramp for ramp in stimulus.ramps if ramp.pin == side]
        assert stimulus.level(side) == level
        assert all(first_clock < ramp.time < clock - 200e-12 for ramp in moves)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_pulse_of_no_width_fails(scan_bench, value):
    arc = scan_bench.arcs["min_pulse_width", "CLK"]
    print(f"a pulse of {value * 1e12:g} ps must raise")
    with pytest.raises(constraint.ConstraintError, match="does not depend on the pulse"):
        scan_bench.bench.stimulus(arc, "rise_constraint", (("stored", 0),), scan_bench.fast, scan_bench.fast, value)


def test_forced_start_holds_its_value_at_the_data_pin(scan_bench):
    """A value forced by the preset keeps D at the level that stores it, so that a clock edge before the check does
    not change it (a low pulse of CLK starts with a rising edge)."""
    arc = scan_bench.arcs["min_pulse_width", "CLK"]
    stimulus, stored, edge, criterion = scan_bench.bench.stimulus(arc, "fall_constraint", (("stored", 0),),
                                                                  scan_bench.fast, scan_bench.fast, 300e-12)
    print(f"initial {stimulus.initial}, ramps {[(ramp.pin, round(ramp.time * 1e12), ramp.rising) for ramp in stimulus.ramps]}")
    first_clock = min(ramp.time for ramp in stimulus.ramps if ramp.pin == "CLK")
    data_before = [ramp for ramp in stimulus.ramps if ramp.pin == "D" and ramp.time < first_clock]
    assert stimulus.initial["SET_B"] == 0 and stimulus.initial["D"] == 1 and not data_before


@pytest.mark.parametrize("kind, pin, table, seed", [
    ("setup_rising", "SCE", "rise_constraint", 207e-12),
    ("hold_rising", "SCD", "fall_constraint", -127e-12),
    ("recovery_rising", "SET_B", "rise_constraint", 32e-12),
    ("removal_rising", "SET_B", "rise_constraint", 28e-12),
    ("min_pulse_width", "SET_B", "fall_constraint", 93e-12)])
def test_scan_check_found_against_two_more_runs(scan_bench, tmp_path, kind, pin, table, seed):
    """A found point of each check kind new with the scan flip-flop passes in a run of its own at its side state, and
    a run 0.25 ps before it fails."""
    arc, check = scan_bench.arcs[kind, pin], scan_bench.bench
    value, runs, state = check.find(arc, table, scan_bench.fast, scan_bench.fast, seed)
    reference = None
    if constraint.check_kind(arc) in ("setup", "hold", "recovery"):
        reference = check.reference(arc, table, scan_bench.fast, scan_bench.fast, tmp_path)
    at, before = (check.trial(tmp_path / name, arc, table, state, scan_bench.fast, scan_bench.fast, moment, reference)
                  for name, moment in (("at", value), ("before", value - constraint.RESOLUTION)))
    print(f"{kind} {table} of {pin} at when {arc.get('when')!r}: {value / PS:.3f} ps in {runs} runs at {state}; "
          f"passes there {at.passed}, 0.25 ps before {before.passed}")
    assert at.passed and not before.passed
