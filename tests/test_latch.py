"""Latch and clock-gate bench tests"""

import copy
import types

import numpy as np
import pytest

from afring.cell import constraint, delay, liberty, measure, sequence
from afring.spice import kit as kits

THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}
LATCH, RESET_LATCH, GATE = "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"
FAST = 0.0186
PS = 1e-12


@pytest.fixture(scope="module")
def descriptions():
    return liberty.load_descriptions()


# Storage groups

def test_latch_reads_as_a_flip_flop_clocked_by_its_enable(descriptions):
    latch = sequence.storage(LATCH, descriptions[LATCH])
    print(f"{LATCH}: clock {latch.clock} rising {latch.clock_rising}, stores at rising {latch.capture_rising}, "
          f"data {latch.data}")
    assert (latch.kind, latch.clock, latch.clock_rising, latch.capture_rising, latch.data) == \
        ("latch", "GATE", True, False, "D")
    assert latch.transparent({"GATE": 1, "D": 0}) and not latch.transparent({"GATE": 0, "D": 1})
    assert latch.idle() == {"D": 0, "GATE": 0}


def test_active_low_latch_with_clear(descriptions):
    latch = sequence.storage(RESET_LATCH, descriptions[RESET_LATCH])
    print(f"{RESET_LATCH}: clock {latch.clock} rising {latch.clock_rising}, clear {latch.clear}")
    assert (latch.clock, latch.clock_rising, latch.capture_rising, latch.clear) == ("GATE_N", False, True, ("RESET_B", 0))
    assert latch.idle() == {"D": 0, "GATE_N": 1, "RESET_B": 1}
    assert latch.transparent({"GATE_N": 0, "D": 1, "RESET_B": 1})


def test_clock_gate_reads_its_pin_attributes(descriptions):
    gate = sequence.storage(GATE, descriptions[GATE])
    print(f"{GATE}: clock {gate.clock}, enable {gate.enable}, test {gate.test}, outputs {gate.outputs}")
    assert (gate.clock, gate.enable, gate.test, gate.outputs, gate.capture) == ("CLK", "GATE", "SCE", {"GCLK": 0}, "!SCE")
    assert gate.next_state({"GATE": 0, "SCE": 1}) == 1 and gate.next_state({"GATE": 0, "SCE": 0}) == 0
    assert gate.output_level("GCLK", 1) == 1
    assert gate.output_level("GCLK", 1, {"CLK": 0, "GATE": 1, "SCE": 0}) == 0
    assert gate.storing(1) == {"CLK": 0, "GATE": 1, "SCE": 0}


@pytest.mark.parametrize("cell, group", [(LATCH, "latch"), (GATE, "clock_gate")])
def test_storage_without_its_group_fails(descriptions, cell, group):
    description = copy.deepcopy(descriptions[cell])
    del description[group]
    print(f"{cell} without its {group} group must fail")
    with pytest.raises(sequence.SequenceError, match="has no ff, latch or clock_gate group"):
        sequence.storage(cell, description)


def test_clock_gate_with_two_enables_fails(descriptions):
    description = copy.deepcopy(descriptions[GATE])
    description["pins"]["SCE"]["clock_gate_enable_pin"] = True
    with pytest.raises(sequence.SequenceError, match="clock_gate_enable_pin"):
        sequence.ClockGate(GATE, description)


# Delay benches and leakage states

def sequential(cell, folder="unused"):
    kit = kits.Kit()
    netlist = kit.folder / kits.KIT_CELLS
    side = measure.Side("psp", kit.header("tt", 25), f'.include "{netlist}"')
    return delay.Sequential(kit, {"psp": side}, cell, liberty.load_descriptions()[cell], 1.2, THRESHOLDS, folder, 2,
                            netlist, FAST)


@pytest.mark.parametrize("cell, count", [(LATCH, 6), (RESET_LATCH, 10), (GATE, 12)])
def test_leakage_states_of_an_open_latch_follow_the_data(cell, count):
    characteriser = sequential(cell)
    states = characteriser.leakage_states()
    print(f"{cell}: {len(states)} leakage states {states}")
    assert len(states) == count
    assert len({(tuple(levels.items()), stored) for levels, stored in states}) == count
    for levels, stored in states:
        if characteriser.ff.transparent(levels) and levels.get("RESET_B", 1):
            assert stored == characteriser.ff.next_state(levels)


def test_clear_side_states_leave_out_an_open_latch_at_the_cleared_level():
    states = sequential(RESET_LATCH).side_states("clear")
    print(f"clear side states {states}")
    assert {"D": 0, "GATE_N": 0} not in states and len(states) == 3


def test_latch_without_clear_starts_open():
    characteriser = sequential(LATCH)
    stimulus, stop, captures = characteriser.clock_run(0.5, 0.1)
    print(f"initial {stimulus.initial}, captures {[(ramp.pin, ramp.rising, levels) for ramp, levels, _ in captures]}")
    assert stimulus.initial["GATE"] == 1
    assert [(ramp.pin, ramp.rising, levels) for ramp, levels, _ in captures] == [("GATE", True, {"Q": 1}),
                                                                                ("GATE", True, {"Q": 0})]


def test_transparent_run_moves_the_data_of_an_open_latch():
    characteriser = sequential(RESET_LATCH)
    stimulus, stop, captures = characteriser.transparent_run(0.5, 0.1)
    assert stimulus.initial["GATE_N"] == 0 and stimulus.initial["RESET_B"] == 1
    assert [(ramp.pin, ramp.rising, ramp.slew, levels) for ramp, levels, _ in captures] == [
        ("D", True, 0.5, {"Q": 1}), ("D", False, 0.5, {"Q": 0})]
    assert not [ramp for ramp in stimulus.ramps if ramp.pin == "GATE_N"]


def test_gated_clock_run_latches_the_enable_high():
    characteriser = sequential(GATE)
    stimulus, stop, captures = characteriser.clock_run(0.5, 0.1)
    print(f"initial {stimulus.initial}, captures {[(ramp.pin, ramp.rising, levels) for ramp, levels, _ in captures]}")
    assert stimulus.initial == {"CLK": 0, "GATE": 1, "SCE": 0}
    assert [(ramp.pin, ramp.rising, levels) for ramp, levels, _ in captures] == [("CLK", True, {"GCLK": 1}),
                                                                                ("CLK", False, {"GCLK": 0})]


def test_arc_groups(descriptions):
    for cell, expected in ((LATCH, {"GATE": "clock", "D": "transparent"}), (GATE, {"CLK": "clock"}),
                           (RESET_LATCH, {"GATE_N": "clock", "D": "transparent", "RESET_B": "clear"})):
        characteriser = sequential(cell)
        found = {arc["related_pin"]: characteriser.arc_group(arc) for arc in descriptions[cell]["arcs"]
                 if arc["timing_type"] in delay.DELAY_TABLES}
        print(f"{cell}: {found}")
        assert found == expected


# Clock-gate style

POSEDGE = dict(delay.POSEDGE)


@pytest.mark.parametrize("test_level, style", [(0, "latch_posedge_precontrol"), (1, "latch_posedge_postcontrol")])
def test_style_of_the_output_levels(test_level, style):
    levels = POSEDGE | {"test high in the high phase": test_level}
    assert delay.style_of(levels, "levels") == style


@pytest.mark.parametrize("name", sorted(delay.POSEDGE))
def test_style_refuses_a_level_off_the_posedge_pattern(name):
    levels = POSEDGE | {"test high in the high phase": 0, name: 1 - POSEDGE[name]}
    print(f"{name} at {levels[name]} must fail")
    with pytest.raises(measure.BenchError, match="fit no latch_posedge"):
        delay.style_of(levels, "levels")


def test_style_refuses_a_missing_read():
    with pytest.raises(measure.BenchError, match="no output level read"):
        delay.style_of(POSEDGE, "levels")


def test_style_run_reads_each_phase():
    stimulus, stop, reads = sequential(GATE).style_run()
    names = [name for name, _ in reads]
    print(f"reads {[(name, round(time * 1e9, 3)) for name, time in reads]}, stop {stop * 1e9:.3f} ns")
    assert sorted(names) == sorted(set(delay.POSEDGE) | {"test high in the high phase"})
    assert all(stimulus.end() <= stop for _ in reads)
    for name, time in reads:
        assert not [ramp for ramp in stimulus.ramps if stimulus.corners(ramp)[0] <= time <= stimulus.corners(ramp)[1]]


@pytest.mark.parametrize("level, message", [(0.5, "at neither rail"), (None, None)])
def test_style_levels_off_the_rails_fail(monkeypatch, tmp_path, level, message):
    from afring.spice import runner

    characteriser = sequential(GATE, tmp_path)
    stimulus, stop, reads = characteriser.style_run()
    time = np.linspace(0, stop, 20001)
    gclk = np.zeros_like(time)
    for name, moment in reads:
        high = POSEDGE.get(name, 0) * 1.2
        gclk[np.abs(time - moment) < 0.05e-9] = high if level is None or name != "disabled" else level * 1.2
    monkeypatch.setattr(runner, "run", lambda *args, **kwargs: {"sequence.raw": [{"time": time, "v(gclk)": gclk}]})
    if message is None:
        assert characteriser.clock_gate_style("psp") == "latch_posedge_precontrol"
        return
    with pytest.raises(measure.BenchError, match=message):
        characteriser.clock_gate_style("psp")


# Constraint criteria on made-up waveforms

def constraint_bench(cell):
    kit = kits.Kit()
    netlist = kit.folder / kits.KIT_CELLS
    side = measure.Side("psp", kit.header("tt", 25), f'.include "{netlist}"')
    return constraint.Bench(kit, side, cell, liberty.load_descriptions()[cell], 1.2, THRESHOLDS, "unused", netlist, FAST)


def arc_of(description, timing_type, pin):
    return next(arc for arc in description["arcs"] if arc["timing_type"] == timing_type and arc["pin"] == pin)


@pytest.mark.parametrize("cell, timing_type, pin, table, stored, criterion", [
    (LATCH, "setup_falling", "D", "rise_constraint", 1, "transparent"),
    (LATCH, "hold_falling", "D", "rise_constraint", 0, "glitch"),
    (RESET_LATCH, "recovery_rising", "RESET_B", "rise_constraint", 1, "transparent"),
    (RESET_LATCH, "removal_rising", "RESET_B", "rise_constraint", 0, "glitch"),
    (GATE, "setup_rising", "GATE", "rise_constraint", 1, "pushout"),
    (GATE, "setup_rising", "GATE", "fall_constraint", 0, "glitch"),
    (GATE, "hold_rising", "GATE", "fall_constraint", 1, "held"),
    (GATE, "hold_rising", "SCE", "rise_constraint", 0, "glitch")])
def test_criterion_of_each_check(descriptions, cell, timing_type, pin, table, stored, criterion):
    check = constraint_bench(cell)
    found = check.check(arc_of(descriptions[cell], timing_type, pin), table)
    print(f"{cell} {timing_type} {table} of {pin}: stores {found[0]}, judged by {found[1]}")
    assert found == (stored, criterion)


@pytest.mark.parametrize("cell, timing_type, pin, table", [
    (LATCH, "setup_falling", "D", "fall_constraint"), (RESET_LATCH, "hold_rising", "D", "rise_constraint"),
    (RESET_LATCH, "recovery_rising", "RESET_B", "rise_constraint"), (GATE, "setup_rising", "SCE", "rise_constraint")])
def test_check_edges_come_in_order(descriptions, cell, timing_type, pin, table):
    """An open latch sees the data or release edge and then the closing edge of its enable, and a clock gate's enable
    moves with the clock low; the edges of the check lie where its value puts them."""
    check = constraint_bench(cell)
    arc = arc_of(descriptions[cell], timing_type, pin)
    value = 100 * PS
    stimulus, stored, edge, criterion = check.stimulus(arc, table, (), FAST, FAST, value)
    ramps = sorted(stimulus.ramps, key=lambda ramp: ramp.time)
    print(f"{cell} {timing_type} {table}: initial {stimulus.initial}, "
          f"ramps {[(ramp.pin, round(ramp.time / PS, 1), ramp.rising) for ramp in ramps]}")
    closing = ramps[-1] if ramps[-1].pin == check.ff.clock else ramps[-2]
    moved = next(ramp for ramp in reversed(ramps) if ramp.pin == pin)
    assert closing.rising == timing_type.endswith("_rising")
    offset = closing.time - moved.time if timing_type.split("_")[0] in ("setup", "recovery") else moved.time - closing.time
    assert offset == pytest.approx(value, abs=1e-18)
    if check.ff.kind == "latch":
        opening = [ramp for ramp in ramps if ramp.pin == check.ff.clock and ramp.rising == check.ff.clock_rising]
        assert opening and opening[-1].time < moved.time and opening[-1].time < closing.time
        assert stimulus.level(check.ff.clock) == 1 - int(check.ff.clock_rising)


def test_check_at_the_opening_edge_fails(descriptions):
    description = copy.deepcopy(descriptions[LATCH])
    arc = arc_of(description, "setup_falling", "D")
    arc["timing_type"] = "setup_rising"
    check = constraint.Bench(kits.Kit(), None, LATCH, description, 1.2, THRESHOLDS, "unused",
                             kits.Kit().folder / kits.KIT_CELLS, FAST)
    print("a latch setup taken to the opening edge must fail")
    with pytest.raises(constraint.ConstraintError, match="stores at its falling edge"):
        check.stimulus(arc, "rise_constraint", (), FAST, FAST, 100 * PS)


def test_pulse_side_states(descriptions):
    gate, latch = constraint_bench(GATE), constraint_bench(RESET_LATCH)
    clock = arc_of(descriptions[GATE], "min_pulse_width", "CLK")
    reset = arc_of(descriptions[RESET_LATCH], "min_pulse_width", "RESET_B")
    print(f"high clock pulse {gate.side_states(clock, 'rise_constraint')}, low {gate.side_states(clock, 'fall_constraint')}, "
          f"reset pulse {latch.side_states(reset, 'fall_constraint')}")
    assert gate.side_states(clock, "rise_constraint") == [(("stored", 1),)]
    assert gate.side_states(clock, "fall_constraint") == [(("stored", 0),), (("stored", 1),)]
    assert latch.side_states(reset, "fall_constraint") == [(("D", 0),), (("D", 1),)]


def waveform(points, step=1 * PS):
    """A piecewise-linear waveform on a fine grid: points are (time, volts)."""
    times, volts = zip(*points)
    time = np.arange(0, times[-1] + step / 2, step)
    return time, np.interp(time, times, volts)


def made_up_run(check, arc, table, value, output_points, state=()):
    """A run whose inputs follow the check's stimulus and whose output follows output_points, shifted to the edge."""
    stimulus, stored, edge, criterion = check.stimulus(arc, table, state, FAST, FAST, value)
    stop = stimulus.end() + 1e-9
    time = np.arange(0, stop, 1 * PS)
    plot = {"time": time}
    for pin in stimulus.initial:
        levels = np.full_like(time, stimulus.initial[pin] * 1.2)
        for ramp in sorted((ramp for ramp in stimulus.ramps if ramp.pin == pin), key=lambda ramp: ramp.time):
            begin, end = stimulus.corners(ramp)
            target = 1.2 if ramp.rising else 0.0
            inside = (time >= begin) & (time <= end)
            levels[inside] = (1.2 - target) + (target - (1.2 - target)) * (time[inside] - begin) / (end - begin)
            levels[time > end] = target
        plot[f"v({check.nodes[pin]})"] = levels
    out_times, out_volts = zip(*[(edge + moment, volts) for moment, volts in output_points])
    output = next(iter(check.ff.outputs))
    plot[f"v({check.nodes[output]})"] = np.interp(time, (0.0, *out_times, stop), (output_points[0][1], *out_volts,
                                                                                 output_points[-1][1]))
    return plot, stimulus, stored, edge, criterion


@pytest.mark.parametrize("delay, passes", [(109.9, True), (110.1, False)])
def test_latch_setup_pushout_of_the_data_just_past_ten_percent(descriptions, delay, passes):
    """The data-to-output delay of an open latch against a far value of 100 ps: 10% over it is the limit."""
    check = constraint_bench(LATCH)
    arc = arc_of(descriptions[LATCH], "setup_falling", "D")
    plot, stimulus, stored, edge, criterion = made_up_run(check, arc, "rise_constraint", 300 * PS,
                                                          [(0, 0.0), (delay * PS - 5 * PS, 0.0), (delay * PS + 5 * PS, 1.2)])
    metric = check.measure(plot, stimulus, stored, edge, criterion, 100 * PS, "made up")
    print(f"D to Q {delay} ps against a far value of 100 ps: metric {metric:+.5f}")
    assert (metric <= 0) is passes


@pytest.mark.parametrize("dip, passes", [(0.119, True), (0.121, False)])
def test_latch_hold_glitch_just_past_ten_percent(descriptions, dip, passes):
    """A stored 0 that rises 0.119 V of a 1.2 V supply after the closing edge passes, and 0.121 V fails."""
    check = constraint_bench(LATCH)
    arc = arc_of(descriptions[LATCH], "hold_falling", "D")
    points = [(0, 0.0), (100 * PS, 0.0), (110 * PS, dip), (130 * PS, dip), (140 * PS, 0.0)]
    plot, stimulus, stored, edge, criterion = made_up_run(check, arc, "rise_constraint", 50 * PS, points)
    trial_passed = check.measure(plot, stimulus, stored, edge, criterion, None, "made up") <= 0
    print(f"stored 0 disturbed by {dip} V: passes {trial_passed}")
    assert trial_passed is passes


@pytest.mark.parametrize("points, passes", [
    ([(0, 0.0), (50 * PS, 1.2), (150 * PS, 1.2), (160 * PS, 1.081), (180 * PS, 1.081), (190 * PS, 1.2)], True),
    ([(0, 0.0), (50 * PS, 1.2), (150 * PS, 1.2), (160 * PS, 1.079), (180 * PS, 1.079), (190 * PS, 1.2)], False),
    ([(0, 0.0), (50 * PS, 1.079), (190 * PS, 1.079)], False),
    ([(0, 0.0), (500 * PS, 0.0)], False)])
def test_clock_gate_hold_of_a_pulse_just_past_ten_percent(descriptions, points, passes):
    """The output of an enabled clock gate rises with the clock and must stay within 0.12 V of the supply from when it
    gets there; one that never gets there fails."""
    check = constraint_bench(GATE)
    arc = arc_of(descriptions[GATE], "hold_rising", "GATE")
    plot, stimulus, stored, edge, criterion = made_up_run(check, arc, "fall_constraint", 50 * PS, points)
    metric = check.measure(plot, stimulus, stored, edge, criterion, None, "made up")
    print(f"GCLK {points}: metric {metric:+.5f}")
    assert criterion == "held" and (metric <= 0) is passes


@pytest.mark.parametrize("peak, end, passes", [(1.081, 0.0, True), (1.079, 0.0, False), (1.2, 0.121, False)])
def test_clock_gate_high_pulse_must_reach_the_supply(descriptions, peak, end, passes):
    check = constraint_bench(GATE)
    arc = arc_of(descriptions[GATE], "min_pulse_width", "CLK")
    plot, stimulus, stored, edge, criterion = made_up_run(
        check, arc, "rise_constraint", 80 * PS, [(0, 0.0), (60 * PS, peak), (100 * PS, peak), (160 * PS, end)],
        (("stored", 1),))
    metric = check.measure(plot, stimulus, stored, edge, criterion, None, "made up")
    print(f"GCLK peak {peak} V, end {end} V: metric {metric}")
    assert criterion == "reach" and (metric is not None) is passes


def test_unknown_criterion_fails(descriptions):
    check = constraint_bench(GATE)
    arc = arc_of(descriptions[GATE], "setup_rising", "GATE")
    plot, stimulus, stored, edge, _ = made_up_run(check, arc, "rise_constraint", 50 * PS, [(0, 0.0), (100 * PS, 0.0)])
    with pytest.raises(constraint.ConstraintError, match="no criterion"):
        check.measure(plot, stimulus, stored, edge, "stretch", None, "made up")


# Runs with PSP

def psp_bench(cell, folder, step=measure.SEQUENTIAL_STEP):
    kit = kits.Kit()
    netlist = kit.folder / kits.KIT_CELLS
    side = measure.Side("psp", kit.header("tt", 25), f'.include "{netlist}"')
    return constraint.Bench(kit, side, cell, liberty.load_descriptions()[cell], 1.2, THRESHOLDS, folder, netlist, FAST,
                            step=step)


# one point of every new check kind, seeded near the value that a PSP search found at the fast corner
FOUND = [(LATCH, "setup_falling", "D", "rise_constraint", 96.7), (LATCH, "hold_falling", "D", "rise_constraint", -87.8),
         (LATCH, "min_pulse_width", "GATE", "rise_constraint", 72.4),
         (RESET_LATCH, "recovery_rising", "RESET_B", "rise_constraint", -4.4),
         (RESET_LATCH, "removal_rising", "RESET_B", "rise_constraint", 36.8),
         (RESET_LATCH, "min_pulse_width", "GATE_N", "fall_constraint", 96.0),
         (RESET_LATCH, "min_pulse_width", "RESET_B", "fall_constraint", 77.1),
         (GATE, "setup_rising", "GATE", "rise_constraint", 87.8), (GATE, "setup_rising", "GATE", "fall_constraint", 93.8),
         (GATE, "hold_rising", "GATE", "fall_constraint", -87.5), (GATE, "hold_rising", "SCE", "rise_constraint", -54.3),
         (GATE, "min_pulse_width", "CLK", "rise_constraint", 85.9), (GATE, "min_pulse_width", "CLK", "fall_constraint", 99.6)]


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    """Each point of FOUND searched with PSP, then run again at the found value and 0.25 ps before it."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    folder = tmp_path_factory.mktemp("found")
    descriptions = liberty.load_descriptions()

    def search(case):
        cell, timing_type, pin, table, seed = case
        name = f"{cell}-{timing_type}-{pin}-{table}"
        check = psp_bench(cell, folder / name)
        arc = arc_of(descriptions[cell], timing_type, pin)
        value, runs, state = check.find(arc, table, FAST, FAST, seed * PS)
        reference = None
        if constraint.check_kind(arc) != "min_pulse_width" and check.check(arc, table)[1] in ("pushout", "transparent"):
            reference = check.reference(arc, table, FAST, FAST, folder / name)
        state = tuple(sorted(state.items()))
        at, before = (check.trial(folder / name / label, arc, table, state, FAST, FAST, moment, reference)
                      for label, moment in (("at", value), ("before", value - constraint.RESOLUTION)))
        print(f"{cell} {timing_type} {table} of {pin}: {value / PS:.3f} ps in {runs} runs at {dict(state)}; passes "
              f"there {at.passed}, 0.25 ps before {before.passed}")
        return case, (value, at.passed, before.passed)

    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        return dict(pool.map(search, FOUND))


@pytest.mark.parametrize("case", FOUND, ids=lambda case: f"{case[0]}-{case[1]}-{case[2]}-{case[3]}")
def test_found_point_against_two_more_runs(found, case):
    """A found point of each check kind of the latches and the clock gate passes in a run of its own at its side state,
    and a run 0.25 ps before it fails."""
    value, at, before = found[case]
    print(f"{case}: {value / PS:.3f} ps, passes there {at}, 0.25 ps before {before}")
    assert at and not before


def test_clock_gate_style_of_the_kit_cell(tmp_path):
    style = sequential(GATE, tmp_path).clock_gate_style("psp")
    print(f"{GATE} with PSP: {style}")
    assert style == "latch_posedge_precontrol"


def test_latch_hold_rise_constraint_is_data_rising_after_the_closing_edge(tmp_path, found):
    """Runs built here from the definition, with D rising after GATE falls: 1 ps after the found hold rise_constraint
    the stored 0 stays within 10% of its rail, and 1 ps before it it does not. The fall_constraint lies about 55 ps
    away, so an exchange of the two tables fails. The latch is opened, closed and opened again first, as in the bench,
    because a node between two series devices of the feedback floats while the latch is open and keeps its level from
    the last close; from an operating point with the latch open the same point moves by about 2 ps."""
    from afring.spice import runner

    value = found[FOUND[1]][0]
    check = psp_bench(LATCH, tmp_path)

    def run(name, delay):
        stimulus = sequence.Stimulus({"D": 0, "GATE": 0}, 1.2, THRESHOLDS, measure.SEQUENTIAL_STEP)
        for moment, rising in ((0.1e-9, True), (0.4e-9, False), (0.7e-9, True), (1.2e-9, False)):
            stimulus.ramp("GATE", moment, rising, FAST)
        stimulus.ramp("D", 1.2e-9 + delay, True, FAST)
        job = sequence.sequence_job(tmp_path / name, check.side, LATCH, check.ports, check.nodes, stimulus,
                                    {"Q": constraint.LOAD}, 2.5e-9, "latch hold by hand")
        plot = runner.run(check.kit, *job)["sequence.raw"][0]
        time, q = np.asarray(plot["time"]), np.asarray(plot["v(q)"])
        return float(np.max(q[time >= 1.1e-9]))

    after, before = run("after", value + PS), run("before", value - PS)
    print(f"found hold rise_constraint {value / PS:.3f} ps: Q rises to {after:.4f} V 1 ps after it and {before:.4f} V "
          f"1 ps before it")
    assert after <= 0.12 < before


def test_clock_gate_setup_rise_constraint_by_hand(tmp_path, found):
    """Runs built here from the definition, with GATE rising before CLK rises: 1 ps before the found setup
    rise_constraint GCLK follows CLK within 10% of its far delay, and 1 ps after it it does not. A clock pulse with
    the enable low comes first, as in the bench, which sets the floating nodes of the latch."""
    from afring.spice import runner

    value = found[FOUND[7]][0]
    check = psp_bench(GATE, tmp_path)

    def run(name, lead):
        stimulus = sequence.Stimulus({"CLK": 0, "GATE": 0, "SCE": 0}, 1.2, THRESHOLDS, measure.SEQUENTIAL_STEP)
        stimulus.ramp("CLK", 0.1e-9, True, FAST)
        stimulus.ramp("CLK", 0.4e-9, False, FAST)
        stimulus.ramp("GATE", 2.0e-9 - lead, True, FAST)
        stimulus.ramp("CLK", 2.0e-9, True, FAST)
        job = sequence.sequence_job(tmp_path / name, check.side, GATE, check.ports, check.nodes, stimulus,
                                    {"GCLK": constraint.LOAD}, 3.0e-9, "clock-gate setup by hand")
        plot = runner.run(check.kit, *job)["sequence.raw"][0]
        time, gclk, clk = (np.asarray(plot[name]) for name in ("time", "v(gclk)", "v(clk)"))
        t_clock = measure.crossing(time, clk, 0.6, True, after=1.9e-9)
        t_out = measure.crossing(time, gclk, 0.6, True, after=1.9e-9)
        return None if t_out is None or gclk[-1] < 1.08 else t_out - t_clock

    far = run("far", 1.0e-9)
    early, late = run("early", value + PS), run("late", value - PS)
    print(f"found setup rise_constraint {value / PS:.3f} ps: CLK to GCLK far {far / PS:.3f} ps, 1 ps earlier "
          f"{early and early / PS}, 1 ps later {late and late / PS}")
    assert far is not None and early is not None and early <= 1.1 * far
    assert late is None or late > 1.1 * far


@pytest.mark.parametrize("cell, group, slew, load", [(LATCH, "transparent", 0.0186, 0.001),
                                                      (LATCH, "transparent", 2.5074, 0.3),
                                                      (GATE, "clock", 0.0186, 0.001), (GATE, "clock", 2.5074, 0.3)])
def test_delay_halved_time_step(tmp_path, cell, group, slew, load):
    """Every delay and transition of a latch's data arc and a clock gate's clock arc moves by less than 0.1 ps when
    the maximum step is halved."""
    figures = []
    for step in (measure.SEQUENTIAL_STEP, measure.SEQUENTIAL_STEP / 2):
        kit = kits.Kit()
        netlist = kit.folder / kits.KIT_CELLS
        side = measure.Side("psp", kit.header("tt", 25), f'.include "{netlist}"')
        characteriser = delay.Sequential(kit, {"psp": side}, cell, liberty.load_descriptions()[cell], 1.2, THRESHOLDS,
                                         tmp_path / f"{step:g}", 2, netlist, FAST, step=step)
        point = ("psp", group, (), slew, load)
        characteriser.run([point])
        figures.append(characteriser.figures[point])
    for key in figures[0]:
        print(f"{cell} {group} {slew} ns, {load} pF, {key}: {figures[0][key] / PS:.4f} ps, half step "
              f"{figures[1][key] / PS:.4f} ps")
        assert abs(figures[0][key] - figures[1][key]) < 0.1 * PS


@pytest.mark.parametrize("cell, timing_type, pin, table, value", [
    (LATCH, "setup_falling", "D", "rise_constraint", 100 * PS),
    (RESET_LATCH, "recovery_rising", "RESET_B", "rise_constraint", 0.0),
    (GATE, "setup_rising", "GATE", "rise_constraint", 90 * PS)])
def test_constraint_halved_time_step(tmp_path, cell, timing_type, pin, table, value):
    """Half the stated maximum step moves the output crossing of a check run by less than 0.1 ps."""
    crossings = []
    for step in (measure.SEQUENTIAL_STEP, measure.SEQUENTIAL_STEP / 2):
        check = psp_bench(cell, tmp_path / f"{step:g}", step)
        arc = arc_of(check.description, timing_type, pin)
        plot, stimulus, stored, edge, criterion = check.simulate(tmp_path / f"{step:g}", arc, table, (), FAST, FAST,
                                                                 value)
        output = next(iter(check.ff.outputs))
        crossings.append(measure.crossing(np.asarray(plot["time"]), np.asarray(plot[f"v({check.nodes[output]})"]), 0.6,
                                        stored == 1, after=edge - 0.2e-9))
    print(f"{cell} {timing_type} {table} at {value / PS:g} ps: output crosses at {crossings[0] / PS:.4f} ps, half step "
          f"{crossings[1] / PS:.4f} ps")
    assert None not in crossings and abs(crossings[0] - crossings[1]) < 0.1 * PS


@pytest.mark.parametrize("end, passes", [(1.081, True), (1.079, False)])
def test_latch_enable_pulse_must_leave_the_new_value_just_past_ten_percent(descriptions, end, passes):
    """A pulse of GATE that stores a 1 passes when Q ends within 0.12 V of the supply, and fails just outside."""
    check = constraint_bench(LATCH)
    arc = arc_of(descriptions[LATCH], "min_pulse_width", "GATE")
    plot, stimulus, stored, edge, criterion = made_up_run(check, arc, "rise_constraint", 80 * PS,
                                                          [(0, 0.0), (150 * PS, end), (300 * PS, end)], (("stored", 1),))
    metric = check.measure(plot, stimulus, stored, edge, criterion, None, "made up")
    print(f"Q ends at {end} V: metric {metric}")
    assert criterion == "pulse" and (metric is not None) is passes
