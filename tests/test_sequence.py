"""Input sequence tests"""

import copy
import re

import numpy as np
import pytest

from afring.cell import liberty, logic, measure, sequence
from afring.spice import runner
from afring.cell.sequence import FlipFlop, SequenceError, Stimulus

THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}

FLOP = "sg13g2_dfrbp_1"
VDD = 1.2
STEP = 1e-12
PS = 1e-12

# table slew of a 16.667 ps full ramp at 20-80%
FAST = 0.01


@pytest.fixture(scope="module")
def flop():
    return liberty.load_descriptions()[FLOP]


@pytest.fixture
def scan_flop(flop):
    """The dfrbp description made into a scan flip-flop with a preset."""
    description = copy.deepcopy(flop)
    description["pins"] |= {pin: {"direction": "input"} for pin in ("SCD", "SCE", "SET_B")}
    description["ff"] |= {"next_state": "(SCE&SCD)|(!SCE&D)", "preset": "!SET_B"}
    return description


def points(waveform):
    """The (time, value) rows of a pwl() source value."""
    found = re.fullmatch(r"pwl\((.*)\)", waveform)
    assert found, f"{waveform!r} is no pwl()"
    return np.array([float(word) for word in found.group(1).split()]).reshape(-1, 2)


def crossings(waveform, level):
    """Times at which a pwl() value passes level, interpolated on its straight pieces."""
    rows = points(waveform)
    found = []
    for (start, low), (end, high) in zip(rows[:-1], rows[1:]):
        if (low - level) * (high - level) < 0:
            found.append(start + (level - low) / (high - low) * (end - start))
    return found


# one ramp by hand

def test_ramp_time():
    print(f"0.1 ns table slew at 20-80%: {measure.ramp_time(0.1, THRESHOLDS, True) / PS:.3f} ps")
    assert measure.ramp_time(0.1, THRESHOLDS, True) == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert measure.ramp_time(0.1, dict(THRESHOLDS, slew_derate_from_library=0.5), True) == \
        pytest.approx(0.05e-9 / 0.6, rel=1e-12)

    # give the fall its own 10-90% so that a swapped edge shows
    wide_fall = dict(THRESHOLDS, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    print(f"0.1 ns at 20-80% rise and 10-90% fall: {measure.ramp_time(0.1, wide_fall, True) / PS:.3f} ps, "
          f"{measure.ramp_time(0.1, wide_fall, False) / PS:.3f} ps")
    assert measure.ramp_time(0.1, wide_fall, True) == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert measure.ramp_time(0.1, wide_fall, False) == pytest.approx(0.1e-9 / 0.8, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_crosses_at_its_time(rising):
    """A 16.667 ps ramp placed at 100 ps runs from 91.667 ps to 108.333 ps and crosses 0.6 V at 100 ps."""
    stimulus = Stimulus({"A": 0 if rising else 1}, VDD, THRESHOLDS, STEP)
    end = stimulus.ramp("A", 100 * PS, rising, FAST)
    rows = points(stimulus.waveform("A"))
    print(f"{'rising' if rising else 'falling'} ramp at 100 ps: {stimulus.waveform('A')}, 0.6 V at "
          f"{[round(float(time) / PS, 4) for time in crossings(stimulus.waveform('A'), 0.5 * VDD)]} ps")
    half = 0.01e-9 / 0.6 / 2
    assert stimulus.ramps[-1].time == 100 * PS
    assert end == pytest.approx(100 * PS + half, abs=1e-18)

    # allow for the 1 fs rounding of the pwl corners
    assert rows[:, 0] == pytest.approx([0.0, 100 * PS - half, 100 * PS + half], abs=sequence.RESOLUTION)
    assert list(rows[:, 1]) == ([0.0, 0.0, VDD] if rising else [VDD, VDD, 0.0])
    assert crossings(stimulus.waveform("A"), 0.5 * VDD) == [pytest.approx(100 * PS, abs=2e-15)]


@pytest.mark.parametrize("rising", [True, False])
def test_threshold_moves_the_corners(rising):
    """At a 30% input threshold a rise starts 0.3 of its 16.667 ps before its time and a fall 0.7 of it, so a ramp at
    100 ps crosses 0.6 V at 103.333 ps (rise) or 96.667 ps (fall)."""
    edge = "rise" if rising else "fall"
    thresholds = dict(THRESHOLDS, **{f"input_threshold_pct_{edge}": 30.0})
    stimulus = Stimulus({"A": 0 if rising else 1}, VDD, thresholds, STEP)
    stimulus.ramp("A", 100 * PS, rising, FAST)
    waveform = stimulus.waveform("A")
    start, end = stimulus.corners(stimulus.ramps[-1])
    print(f"{edge} at a 30% threshold: corners {start / PS:.4f} ps and {end / PS:.4f} ps, "
          f"0.36 V at {[round(float(time) / PS, 4) for time in crossings(waveform, 0.3 * VDD)]} ps")
    full = 0.01e-9 / 0.6
    expected = (0.3, 0.7) if rising else (0.7, 0.3)
    assert (start, end) == pytest.approx((100 * PS - expected[0] * full, 100 * PS + expected[1] * full), abs=1e-18)
    assert crossings(waveform, 0.3 * VDD) == [pytest.approx(100 * PS, abs=2e-15)]
    middle = 100 * PS + (0.2 if rising else -0.2) * full
    assert crossings(waveform, 0.5 * VDD) == [pytest.approx(middle, abs=2e-15)]


# levels

def test_ramp_refuses_the_level_it_has():
    stimulus = Stimulus({"A": 1, "B": 0}, VDD, THRESHOLDS, STEP)
    print("a rise of a high pin and a fall of a low pin must raise")
    with pytest.raises(SequenceError, match="A is already high"):
        stimulus.ramp("A", 100 * PS, True, FAST)
    with pytest.raises(SequenceError, match="B is already low"):
        stimulus.ramp("B", 100 * PS, False, FAST)

    print("a second rise after a rise must raise")
    stimulus.ramp("B", 100 * PS, True, FAST)
    with pytest.raises(SequenceError, match="B is already high"):
        stimulus.ramp("B", 200 * PS, True, FAST)
    assert len(stimulus.ramps) == 1


def test_ramp_refuses_an_unknown_pin():
    stimulus = Stimulus({"A": 0}, VDD, THRESHOLDS, STEP)
    print("a ramp of a pin without an initial level must raise")
    with pytest.raises(SequenceError, match="no initial level"):
        stimulus.ramp("Z", 100 * PS, True, FAST)


def test_level_follows_the_ramps():
    stimulus = Stimulus({"A": 0, "B": 1}, VDD, THRESHOLDS, STEP)
    seen = [stimulus.level("A")]
    for time, rising in ((100, True), (200, False), (300, True)):
        stimulus.ramp("A", time * PS, rising, FAST)
        seen.append(stimulus.level("A"))
    print(f"A after each ramp: {seen}, B untouched at {stimulus.level('B')}")
    assert seen == [0, 1, 0, 1]
    assert stimulus.level("B") == 1


def test_ramp_refuses_a_fall_of_a_low_pin_before_its_last_ramp():
    stimulus = Stimulus({"A": 0}, VDD, THRESHOLDS, STEP)
    stimulus.ramp("A", 200 * PS, True, FAST)
    print("a fall at 100 ps of a pin that is low until 200 ps must raise")
    with pytest.raises(SequenceError):
        stimulus.ramp("A", 100 * PS, False, FAST)


def test_two_ramps_at_one_time_fail():
    stimulus = Stimulus({"A": 0}, VDD, THRESHOLDS, STEP)
    stimulus.ramp("A", 200 * PS, True, FAST)
    print("a fall at the time of the rise before it must raise")
    with pytest.raises(SequenceError, match="time order"):
        stimulus.ramp("A", 200 * PS, False, FAST)


# pulses narrower than their ramps

@pytest.mark.parametrize("rising", [True, False])
def test_narrow_pulse_turns_where_the_ramps_meet(rising):
    """Two 20 ps ramps at 100 ps and 106 ps: the lines meet at 103 ps, 0.65 of the swing from the start level."""
    initial = 0 if rising else 1
    stimulus = Stimulus({"A": initial}, VDD, THRESHOLDS, STEP)
    stimulus.ramp("A", 100 * PS, rising, 0.012)
    stimulus.ramp("A", 106 * PS, not rising, 0.012)
    waveform = stimulus.waveform("A")
    rows = points(waveform)
    print(f"{'high' if rising else 'low'} pulse of 6 ps with 20 ps ramps: {waveform}")
    turn = 0.65 * VDD if rising else 0.35 * VDD
    assert rows[:, 0] == pytest.approx([0.0, 90 * PS, 103 * PS, 116 * PS], abs=1e-16)
    assert rows[:, 1] == pytest.approx([initial * VDD, initial * VDD, turn, initial * VDD], abs=1e-9)
    assert crossings(waveform, 0.5 * VDD) == [pytest.approx(100 * PS, abs=2e-15), pytest.approx(106 * PS, abs=2e-15)]


@pytest.mark.parametrize("width, expected", [
    (20.0, [(0.0, 0.0), (90.0, 0.0), (110.0, VDD), (130.0, 0.0)]),
    (19.9, [(0.0, 0.0), (90.0, 0.0), (109.95, 0.9975 * VDD), (129.9, 0.0)]),
])
def test_pulse_is_cut_only_where_ramps_overlap(width, expected):
    """A 20 ps pulse of 20 ps ramps runs its rise out, and one 0.1 ps narrower turns at 109.95 ps."""
    stimulus = Stimulus({"A": 0}, VDD, THRESHOLDS, STEP)
    stimulus.ramp("A", 100 * PS, True, 0.012)
    stimulus.ramp("A", (100 + width) * PS, False, 0.012)
    rows = points(stimulus.waveform("A"))
    print(f"pulse of {width} ps with 20 ps ramps: {stimulus.waveform('A')}")
    assert rows[:, 0] == pytest.approx([time * PS for time, _ in expected], abs=sequence.RESOLUTION)
    assert rows[:, 1] == pytest.approx([value for _, value in expected], abs=1e-9)


def test_ramp_that_cannot_meet_fails():
    """At a 70% rising threshold a rise at 100 ps and a fall at 101 ps (10 ps each) turn at 99.5 ps. A slow 40 ps
    rise at 101.2 ps meets the fall at 99.44 ps, before that turn."""
    thresholds = dict(THRESHOLDS, input_threshold_pct_rise=70.0)
    stimulus = Stimulus({"A": 0}, VDD, thresholds, STEP)
    stimulus.ramp("A", 100 * PS, True, 0.006)
    stimulus.ramp("A", 101 * PS, False, 0.006)
    stimulus.ramp("A", 101.2 * PS, True, 0.024)
    print("a third ramp that meets the second before the second turns must raise")
    with pytest.raises(SequenceError, match="does not meet the one before it"):
        stimulus.waveform("A")


def test_ramp_before_zero_fails():
    stimulus = Stimulus({"A": 0}, VDD, THRESHOLDS, STEP)
    stimulus.ramp("A", 10 * PS, True, 0.1)
    print(f"a ramp from {stimulus.corners(stimulus.ramps[-1])[0] / PS:.3f} ps must raise")
    with pytest.raises(SequenceError):
        stimulus.waveform("A")


# end of a stimulus

@pytest.mark.parametrize("order", [1, -1])
def test_end_takes_the_last_corner(order):
    """A 166.7 ps ramp at 100 ps ends at 183.33 ps, after a 16.7 ps one at 150 ps that ends at 158.33 ps."""
    stimulus = Stimulus({"A": 0, "B": 0}, VDD, THRESHOLDS, STEP)
    assert stimulus.end() == 0.0
    for pin, time, slew in [("A", 100 * PS, 0.1), ("B", 150 * PS, FAST)][::order]:
        stimulus.ramp(pin, time, True, slew)
    print(f"end with the slow ramp {'first' if order == 1 else 'last'}: {stimulus.end() / PS:.4f} ps")
    assert stimulus.end() == pytest.approx(183.3333 * PS, abs=1e-16)


# flip-flop roles

def test_flip_flop_of_the_kit(flop):
    ff = FlipFlop(FLOP, flop)
    print(f"{FLOP}: clock {ff.clock} rising {ff.clock_rising}, clear {ff.clear}, preset {ff.preset}, "
          f"outputs {ff.outputs}, inputs {ff.inputs}")
    assert (ff.clock, ff.clock_rising) == ("CLK", True)
    assert ff.clear == ("RESET_B", 0) and ff.preset is None
    assert ff.asynchronous == ["RESET_B"]
    assert ff.inputs == ["CLK", "D", "RESET_B"]
    assert ff.outputs == {"Q": 0, "Q_N": 1}
    assert [ff.output_level(pin, stored) for pin in ("Q", "Q_N") for stored in (0, 1)] == [0, 1, 1, 0]
    assert ff.quiet() == {"RESET_B": 1}
    assert ff.sensitised("D") == ({}, False)
    assert (ff.data_level("D", 0, {}), ff.data_level("D", 1, {})) == (0, 1)


def test_scan_flip_flop(scan_flop):
    ff = FlipFlop("nokit_sdff_1", scan_flop)
    print(f"nokit_sdff_1: D sensitised by {ff.sensitised('D', '!SCE&!SCD')}, SCD by {ff.sensitised('SCD', 'SCE&!D')}, "
          f"SCE by {ff.sensitised('SCE', '!SCD&D')}, quiet {ff.quiet()}")
    assert ff.preset == ("SET_B", 0)
    assert ff.quiet() == {"RESET_B": 1, "SET_B": 1}
    assert ff.sensitised("D", "!SCE&!SCD") == ({"SCD": 0, "SCE": 0}, False)
    assert ff.sensitised("SCD", "SCE&!D") == ({"D": 0, "SCE": 1}, False)
    assert ff.sensitised("SCE", "D&!SCD") == ({"D": 1, "SCD": 0}, True)
    assert ff.sensitised("SCE", "!SCD&D") == ({"D": 1, "SCD": 0}, True)
    assert ff.data_level("D", 1, {"SCD": 0, "SCE": 0}) == 1
    assert ff.data_level("SCD", 0, {"D": 1, "SCE": 1}) == 0

    print("D cannot store 1 while SCE selects SCD")
    with pytest.raises(SequenceError, match="D cannot store 1"):
        ff.data_level("D", 1, {"SCD": 0, "SCE": 1})


def test_inverted_data_and_falling_clock(flop):
    description = copy.deepcopy(flop)
    description["ff"] |= {"next_state": "!D", "clocked_on": "!CLK"}
    ff = FlipFlop("nokit_dff_1", description)
    print(f"next_state !D on a falling CLK: sensitised {ff.sensitised('D')}, rising {ff.clock_rising}")
    assert ff.sensitised("D") == ({}, True)
    assert ff.clock == "CLK" and ff.clock_rising is False
    assert (ff.data_level("D", 0, {}), ff.data_level("D", 1, {})) == (1, 0)


def test_flip_flop_refuses_gaps(flop):
    print("an output that is no state variable must raise")
    description = copy.deepcopy(flop)
    description["pins"]["Q"]["function"] = "D"
    with pytest.raises(SequenceError, match="output Q is 'D', not a state variable"):
        FlipFlop("nokit_dff_1", description)

    print("a cell without an ff group must raise")
    description = copy.deepcopy(flop)
    del description["ff"]
    with pytest.raises(SequenceError, match="no ff group"):
        FlipFlop("nokit_dff_1", description)

    print("a pin that next_state does not depend on must raise")
    ff = FlipFlop(FLOP, flop)
    for pin in ("RESET_B", "CLK"):
        with pytest.raises(SequenceError, match=f"does not depend on {pin}"):
            ff.sensitised(pin, "D")

    print("a next_state that names a pin the cell lacks must raise")
    description = copy.deepcopy(flop)
    description["ff"]["next_state"] = "DX"
    with pytest.raises(SequenceError, match="not input pins"):
        FlipFlop("nokit_dff_1", description)


@pytest.mark.parametrize("data, when, message", [
    ("D", None, r"need levels of \['SCD', 'SCE'\]"),
    ("D", "!SCE", r"need levels of \['SCD', 'SCE'\]"),
    ("D", "!SCE&!SCD&CLK", r"gives \['CLK', 'SCD', 'SCE'\]"),
    ("D", "SCE&!SCD", "does not depend on D"),
    ("D", "!SCE|!SCD", "not a conjunction"),
    ("D", "!SCE&(", "when of D")])
def test_scan_side_inputs_left_open_fail(scan_flop, data, when, message):
    """A when that leaves a side input open, names one too many, blocks the pin or is garbled must raise."""
    ff = FlipFlop("nokit_sdff_1", scan_flop)
    print(f"{data} at when {when!r} must raise matching {message!r}")
    with pytest.raises(SequenceError, match=message):
        ff.sensitised(data, when)


def test_capture_comes_from_the_clock_arcs(scan_flop):
    description = copy.deepcopy(scan_flop)
    for arc in description["arcs"]:
        if arc["timing_type"] == "rising_edge":
            arc["when"] = "!SCE&!SCD"
    ff = FlipFlop("nokit_sdff_1", description)
    storing = ff.storing(1)
    print(f"capture {ff.capture!r}, storing 1 at {storing}, storing 0 at {ff.storing(0, '!SCD&!SCE')}")
    assert ff.capture == "!SCE&!SCD"
    assert storing == ff.idle() | {"SCE": 0, "SCD": 0, "D": 1}
    assert ff.storing(0, "!SCD&!SCE")["D"] == 0
    with pytest.raises(SequenceError, match="need levels"):
        ff.storing(0, "SCE&!D")

    print("clock arcs with two different when conditions must raise")
    description["arcs"][0]["when"] = "SCE&!SCD"
    with pytest.raises(SequenceError, match="different when"):
        FlipFlop("nokit_sdff_1", description)

    print("a scan flip-flop without a when on its clock arcs cannot store")
    with pytest.raises(SequenceError, match="need levels"):
        FlipFlop("nokit_sdff_1", scan_flop).storing(1)


# the deck

def test_bench_nodes(flop):
    nodes = sequence.bench_nodes(flop)
    print(f"nodes of {FLOP}: {nodes}")
    assert nodes == {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q", "Q_N": "q_n", "VDD": "vdd", "VSS": "0"}


def test_sequence_job(flop, tmp_path):
    nodes = sequence.bench_nodes(flop)
    ports = ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS"]
    side = measure.Side("psp", "* header", "* cells")
    stimulus = Stimulus({"CLK": 0, "D": 1, "RESET_B": 1}, VDD, THRESHOLDS, STEP)
    stimulus.ramp("CLK", 100 * PS, True, FAST)

    # stop 20.4 ps after the clock ramp ends at 108.333 ps, which rounds up to 129 steps
    folder, deck, outputs = sequence.sequence_job(tmp_path / "run", side, FLOP, ports, nodes, stimulus, {"Q": 0.005},
                                                  stimulus.end() + 20.4 * PS, "clock edge")
    lines = deck.splitlines()
    print(deck)
    assert (folder, outputs) == (tmp_path / "run", ["sequence.raw"])
    assert lines[0] == "* afring clock edge"
    assert lines[1:3] == ["* header", "* cells"]
    assert f"xdut clk d q q_n reset_b vdd 0 {FLOP}" in lines
    assert "vdd supply 0 1.2" in lines
    assert "rvdd supply vdd 1m" in lines

    for pin, node in (("CLK", "clk"), ("D", "d"), ("RESET_B", "reset_b")):
        sources = [line for line in lines if line.startswith(f"v{node} ")]
        resistors = [line for line in lines if line.startswith(f"r{node} ")]
        assert sources == [f"v{node} {node}_source 0 {stimulus.waveform(pin)}"]
        assert resistors == [f"r{node} {node}_source {node} 1m"]
    assert [line for line in lines if line.startswith("c")] == ["cq q 0 0.005p"]

    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    step, stop, start, max_step = (float(word) for word in tran[0][1:])
    print(f"tran step {step}, stop {stop}, max step {max_step}")
    assert (step, start, max_step) == (STEP, 0.0, STEP)
    assert stop == pytest.approx(129 * PS, abs=1e-18)
    assert [line for line in lines if line.startswith("write ")] == [
        "write sequence.raw v(clk) v(d) v(reset_b) v(q) i(vclk) i(vd) i(vreset_b) i(vdd)"]


@pytest.mark.parametrize("stop, steps", [(128.01, 129), (128.99, 129), (129.0, 129)])
def test_sequence_job_stop_in_whole_steps(flop, tmp_path, stop, steps):
    stimulus = Stimulus({"CLK": 0, "D": 1, "RESET_B": 1}, VDD, THRESHOLDS, STEP)
    _, deck, _ = sequence.sequence_job(tmp_path, measure.Side("psp", "* header", "* cells"), FLOP,
                                       ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS"], sequence.bench_nodes(flop),
                                       stimulus, {}, stop * PS, "stop")
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    print(f"stop {stop} ps: {tran}")
    assert float(tran.split()[2]) == pytest.approx(steps * PS, abs=1e-18)


def test_sequence_job_refuses_a_port_without_node(flop, tmp_path):
    stimulus = Stimulus({"CLK": 0, "D": 1, "RESET_B": 1}, VDD, THRESHOLDS, STEP)
    print("a port without a bench node must raise")
    with pytest.raises(measure.BenchError, match="no bench node for port VPW"):
        sequence.sequence_job(tmp_path, measure.Side("psp", "* header", "* cells"), FLOP,
                              ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS", "VPW"], sequence.bench_nodes(flop),
                              stimulus, {"Q": 0.005}, 1e-9, "missing port")


# transients that end at their stop time

DECK = "* title\ntran 2e-12 1e-08 0 2e-12\n"


@pytest.mark.parametrize("time, complete", [("9.999e-09", True), ("9.9981e-09", True), ("9.9979e-09", False),
                                            ("1e-08", True), ("5e-09", False)])
def test_time_step_too_small_at_the_stop_time(time, complete):
    """A run given up within one maximum step (2 ps) of the stop time is complete, one earlier is not."""
    log = f"doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 1.25e-24: trouble with node \"q\"\n"
    print(f"stopped at {time} s of 10 ns: complete {runner.stopped_at_end(DECK, log)}")
    assert runner.stopped_at_end(DECK, log) is complete


def test_garbled_stop_is_no_completion():
    print("a log without the message, a deck without tran and a garbled time are not complete")
    assert not runner.stopped_at_end(DECK, "tran simulation ended\n")
    assert not runner.stopped_at_end("* title\nop\n", "Timestep too small; time = 1e-08")
    assert not runner.stopped_at_end(DECK, "Timestep too small; time = 1e-08e5")


def test_written_time_short_of_the_stop_fails(tmp_path):
    class Plot:
        def __init__(self, end):
            self.vectors = {"time": [0.0, end]}
    print("a raw file ending 2.1 ps before the stop fails, one ending 1.9 ps before passes")
    runner.check_stop(DECK, {"sequence.raw": [Plot(1e-08 - 1.9e-12)]}, tmp_path)
    with pytest.raises(runner.RunError, match="before the stop time"):
        runner.check_stop(DECK, {"sequence.raw": [Plot(1e-08 - 2.1e-12)]}, tmp_path)


@pytest.mark.parametrize("deck, expected", [("tran 1p 2n 0 1p\n", (2e-9, 1e-12)), (".tran 2n 400n\n", (400e-9, 2e-9)),
                                            ("tran 1n 1u\n", (1e-6, 1e-9)), ("op\n", None)])
def test_tran_stop_with_scale_suffixes(deck, expected):
    print(f"{deck.strip()!r}: {runner.tran_stop(deck)}")
    found = runner.tran_stop(deck)
    assert found == (None if expected is None else pytest.approx(expected))


def test_unreadable_tran_line_fails():
    with pytest.raises(runner.RunError, match="unreadable"):
        runner.tran_stop("tran 1p {stop}\n")
