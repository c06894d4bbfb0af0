"""Characterisation bench tests"""

import numpy as np
import pytest

from afring.cell import characterise, delay, kit_tables, measure
from afring.spice import kit as kits

THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}


# the kit's header

def test_kit_header():
    kit = kits.Kit()
    thresholds, slews, loads = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    print(thresholds, slews, loads)
    assert thresholds == THRESHOLDS
    assert len(slews) == len(loads) == 7
    assert slews[0] == 0.0186 and slews[-1] == 2.5074 and loads[0] == 0.001 and loads[-1] == 0.3


@pytest.mark.parametrize("drop, message", [("slew_derate_from_library", "no slew_derate"),
                                           ("index_2", "no index_2"), ("lu_table_template", "no lu_table_template")])
def test_kit_header_refuses_gaps(tmp_path, drop, message):
    kit = kits.Kit()
    text = (kit.folder / kits.KIT_LIBERTY).read_text().split("\n  cell (", 1)[0]
    if drop == "lu_table_template":
        text = text.replace(f"lu_table_template ({kit_tables.DELAY_TEMPLATE})", "lu_table_template (OTHER)")
    elif drop == "index_2":
        head, tail = text.split(f"lu_table_template ({kit_tables.DELAY_TEMPLATE})", 1)
        text = head + f"lu_table_template ({kit_tables.DELAY_TEMPLATE})" + tail.replace("index_2", "index_x", 1)
    else:
        text = "\n".join(line for line in text.splitlines() if drop not in line)
    path = tmp_path / "checks.lib"
    path.write_text(text)
    print(f"header without {drop} must raise '{message}'")
    with pytest.raises(measure.BenchError, match=message):
        kit_tables.kit_header(path)
    with pytest.raises(measure.BenchError, match="does not exist"):
        kit_tables.kit_header(tmp_path / "absent.lib")


# one edge by hand

def test_ramp_time():
    print(f"0.1 ns table slew at 20-80%: {measure.ramp_time(0.1, THRESHOLDS, True) * 1e12:.3f} ps")
    assert measure.ramp_time(0.1, THRESHOLDS, True) == pytest.approx(0.1e-9 / 0.6)
    assert measure.ramp_time(0.1, dict(THRESHOLDS, slew_derate_from_library=0.5), False) == pytest.approx(0.05e-9 / 0.6)


def piecewise(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


TIME = np.linspace(0, 2e-9, 20001)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_by_hand(rising):
    """A 100 ps input ramp from 100 ps and a 200 ps output ramp from 150 ps: delay 100 ps, transition 120 ps."""
    vdd = 1.2
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    vin = piecewise(TIME, [(0, low), (100e-12, low), (200e-12, high), (2e-9, high)])
    vout = piecewise(TIME, [(0, high), (150e-12, high), (350e-12, low), (2e-9, low)])
    current = np.where((TIME > 100e-12) & (TIME < 200e-12), 3e-6, 0.0) * (1 if rising else -1)
    edge = measure.measure_edge(TIME, vin, vout, current, vdd, THRESHOLDS, rising)
    print(f"input {'rise' if rising else 'fall'}: delay {edge.delay * 1e12:.4f} ps, transition {edge.transition * 1e12:.4f} ps, "
          f"output rising {edge.output_rising}, input charge {edge.input_charge * 1e15:.4f} fC")
    assert edge.delay == pytest.approx(100e-12, abs=1e-15)
    assert edge.transition == pytest.approx(120e-12, abs=1e-15)
    assert edge.output_rising is (not rising)
    assert abs(edge.input_charge) == pytest.approx(0.3e-15, rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_pin_capacitance_by_hand(rising):
    """A linear 3 fF pin on a 100 ps ramp from 100 ps, and 2 fC more drawn from 160 ps to 200 ps, while the edge goes
    on, as a cell's own switching would draw: 1.8 fC by the 50% crossing at 150 ps, 5.6 fC by the edge's end at 200 ps
    and 8.6 fC in all, with 3 fC more after the edge. The capacitance is the mean of 1.8 fC over 0.6 V and 5.6 fC over
    1.2 V: (3 + 4.667) / 2 = 3.833 fF."""
    vdd = 1.2
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    vin = piecewise(TIME, [(0, low), (100e-12, low), (200e-12, high), (2e-9, high)])
    vout = piecewise(TIME, [(0, high), (150e-12, high), (350e-12, low), (2e-9, low)])
    ramp = np.where((TIME > 100e-12) & (TIME < 200e-12), 3e-15 * vdd / 100e-12, 0.0)
    miller = np.where((TIME > 160e-12) & (TIME < 200e-12), 2e-15 / 40e-12, 0.0)
    after = np.where((TIME > 300e-12) & (TIME < 400e-12), 3e-15 / 100e-12, 0.0)
    current = (ramp + miller + after) * (1 if rising else -1)
    edge = measure.measure_edge(TIME, vin, vout, current, vdd, THRESHOLDS, rising, edge_end=200e-12)
    found = delay.capacitance(edge.charge_to_threshold, edge.charge_over_edge, THRESHOLDS, rising, vdd)
    print(f"{'rise' if rising else 'fall'}: {edge.charge_to_threshold * 1e15:.4f} fC to 50%, "
          f"{edge.charge_over_edge * 1e15:.4f} fC over the edge, {edge.input_charge * 1e15:.4f} fC in all: {found * 1e3:.4f} fF")
    assert abs(edge.charge_to_threshold) == pytest.approx(1.8e-15, rel=2e-3)
    assert abs(edge.charge_over_edge) == pytest.approx(5.6e-15, rel=2e-3)
    assert abs(edge.input_charge) == pytest.approx(8.6e-15, rel=2e-3)
    assert found == pytest.approx(3.8333e-3, rel=2e-3)


def test_capacitance_takes_the_swing_made_by_the_threshold():
    """At a 40% falling threshold the edge has made 60% of its swing: 1.8 fC over 0.72 V is 2.5 fF, and with 3.6 fC
    over the edge the capacitance is (2.5 + 3) / 2 = 2.75 fF."""
    thresholds = dict(THRESHOLDS, input_threshold_pct_fall=40.0)
    assert delay.capacitance(-1.8e-15, -3.6e-15, thresholds, False, 1.2) == pytest.approx(2.75e-3, rel=1e-9)
    assert delay.capacitance(1.8e-15, 3.6e-15, thresholds, True, 1.2) == pytest.approx(3.0e-3, rel=1e-9)


def test_charge_before_refuses_a_moment_outside_the_run():
    assert measure.charge_before(TIME, np.full_like(TIME, 1e-6), 1e-9) == pytest.approx(1e-15, rel=1e-9)
    with pytest.raises(measure.BenchError, match="outside the run"):
        measure.charge_before(TIME, np.zeros_like(TIME), 3e-9)


def test_edge_refuses_bad_waveforms():
    vin = piecewise(TIME, [(0, 0.0), (100e-12, 0.0), (200e-12, 1.2), (2e-9, 1.2)])
    unsettled = piecewise(TIME, [(0, 1.2), (150e-12, 1.2), (2e-9, 0.05)])
    print("an output that ends 50 mV off its rail must raise")
    with pytest.raises(measure.BenchError, match="rail to rail"):
        measure.measure_edge(TIME, vin, unsettled, np.zeros_like(TIME), 1.2, THRESHOLDS, True)
    print("an input that never crosses its threshold must raise")
    with pytest.raises(measure.BenchError, match="crossing"):
        measure.measure_edge(TIME, np.zeros_like(TIME), piecewise(TIME, [(0, 1.2), (150e-12, 1.2), (350e-12, 0.0), (2e-9, 0.0)]),
                           np.zeros_like(TIME), 1.2, THRESHOLDS, True)
    with pytest.raises(measure.BenchError, match="not finite"):
        measure.measure_edge(TIME, np.where(TIME > 1e-9, np.nan, vin), vin, np.zeros_like(TIME), 1.2, THRESHOLDS, True)


# bounds and comparison

@pytest.mark.parametrize("value, reference, expected", [
    (105.1e-12, 100e-12, True),       # 5.1% and 5.1 ps
    (104.9e-12, 100e-12, False),      # under 5%
    (20.0e-12 + 2.1e-12, 20e-12, True),
    (20.0e-12 + 1.9e-12, 20e-12, False),  # 9.5% but under 2 ps
    (100e-12, 105.1e-12, False),      # 4.85% of the reference
    (100e-12, 105.4e-12, True),
])
def test_bound(value, reference, expected):
    print(f"{value * 1e12:.2f} ps against {reference * 1e12:.2f} ps: miss {measure.misses(value, reference)}")
    assert bool(measure.misses(value, reference)) is expected


def cell(values_rise, values_fall):
    table = lambda values: {"index_1": [0.1, 0.2], "index_2": [0.01, 0.02], "values": values}
    return {"name": "inv", "arcs": [{"pin": "Y", "related_pin": "A", "timing_type": "combinational",
                                     "tables": {"cell_rise": table(values_rise), "cell_fall": table(values_fall)}}]}


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_worst(order):
    reference = cell([[0.100, 0.200], [0.300, 0.400]], [[0.100, 0.200], [0.300, 0.400]])
    misses = [[[0.100, 0.200], [0.330, 0.400]], [[0.100, 0.250], [0.300, 0.400]]][::order]
    model = cell(*misses)
    compared, over, worst = characterise.compare(reference, model)
    print(f"compared {compared}, over {over}, worst {worst}")
    assert (compared, over) == (8, 2)
    name, slew, load, value, ref, error = worst["Y", "A", "combinational"]
    assert error == pytest.approx(0.25) and (slew, load) == (0.1, 0.02)
    assert name == ("cell_fall" if order == 1 else "cell_rise")


def test_compare_refuses_other_grids():
    reference = cell([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3, 0.4]])
    model = cell([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3, 0.4]])
    model["arcs"][0]["tables"]["cell_rise"]["index_2"] = [0.01, 0.03]
    with pytest.raises(measure.BenchError, match="grid"):
        characterise.compare(reference, model)


# against ngspice's own measure and a finer time step

def psp_side(kit):
    return measure.Side("psp", kit.header("tt", 25), f'.include "{kit.folder / kits.KIT_CELLS}"')


NODES = {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "0"}


def test_delay_against_ngspice_measure(tmp_path):
    from afring.spice import runner

    kit = kits.Kit()
    ports = measure.subckt_ports(kit.folder / kits.KIT_CELLS, "sg13g2_inv_1")
    folder, deck, raws = delay.edge_job(tmp_path / "edge", psp_side(kit), "sg13g2_inv_1", ports, NODES, True, 0.0966,
                                        0.0234, 1.2, THRESHOLDS)
    deck = deck.replace("write edge.raw", "meas tran t_in when v(in)=0.6 rise=1\nmeas tran t_out when v(out)=0.6 fall=1\n"
                        "meas tran t_high when v(out)=0.96 fall=1\nmeas tran t_low when v(out)=0.24 fall=1\n"
                        "let delay = t_out - t_in\nlet transition = t_low - t_high\nprint delay transition\nwrite edge.raw")
    edge = delay.read_edge(runner.run(kit, folder, deck, raws), 1.2, THRESHOLDS, True, folder)
    log = (folder / "ngspice.log").read_text()
    measured, transition = (float(log.split(f"{name} = ")[1].split()[0]) for name in ("delay", "transition"))
    print(f"input rise at 0.0966 ns, 23.4 fF: delay {edge.delay * 1e12:.4f} ps against ngspice {measured * 1e12:.4f} ps, "
          f"transition {edge.transition * 1e12:.4f} ps against {transition * 1e12:.4f} ps")
    assert abs(edge.delay - measured) < 0.01e-12 and abs(edge.transition - transition) < 0.01e-12


@pytest.mark.parametrize("slew, load", [(0.0186, 0.001), (2.5074, 0.3)])
def test_halved_time_step(tmp_path, slew, load):
    """A delay moves by less than 0.1 ps when the fixed maximum step is halved."""
    from afring.spice import runner

    kit = kits.Kit()
    ports = measure.subckt_ports(kit.folder / kits.KIT_CELLS, "sg13g2_inv_1")
    jobs = [delay.edge_job(tmp_path / f"{name}-{rising}", psp_side(kit), "sg13g2_inv_1", ports, NODES, rising, slew, load,
                           1.2, THRESHOLDS, max_step=step)
            for name, step in (("stated", measure.MAX_STEP), ("halved", measure.MAX_STEP / 2)) for rising in (True, False)]
    edges = [delay.read_edge(plots, 1.2, THRESHOLDS, job[0].name.endswith("True"), job[0])
             for plots, job in zip(runner.run_all(kit, jobs, 2), jobs)]
    for stated, halved, rising in zip(edges[:2], edges[2:], (True, False)):
        print(f"{slew} ns, {load} pF, input {'rise' if rising else 'fall'}: delay {stated.delay * 1e12:.4f} ps at "
              f"{measure.MAX_STEP * 1e12:g} ps, {halved.delay * 1e12:.4f} ps at half; transition {stated.transition * 1e12:.4f} "
              f"and {halved.transition * 1e12:.4f} ps")
        assert abs(stated.delay - halved.delay) < 0.1e-12
        assert abs(stated.transition - halved.transition) < 0.1e-12


def test_left_out_arc_and_its_row():
    reference = cell([[0.100, 0.200], [0.300, 0.400]], [[0.100, 0.200], [0.300, 0.400]])
    model = cell([[0.100, 0.200], [0.300, 0.400]], [[0.100, 0.200], [0.300, 0.460]])
    compared, over, left_out, rows = characterise.left_out_arcs([reference], [model], "afring_katto_tt", "run x")
    print(compared, over, left_out, rows)
    assert (compared, over, left_out) == (8, 1, [("inv", "Y", "A", "combinational")])
    row = rows["arc:afring_katto_tt:inv/A/Y"]
    assert "cell_fall at 0.2 ns and 0.02 pF is 460.00 ps against PSP 400.00 ps (+15.00%)" in row and "run x" in row

    # an arc within the bound is written
    compared, over, left_out, rows = characterise.left_out_arcs([reference], [reference], "afring_katto_tt", "run x")
    assert (over, left_out, rows) == (0, [], {})
    with pytest.raises(measure.BenchError, match="compared with"):
        characterise.left_out_arcs([reference], [dict(model, name="other")], "afring_katto_tt", "run x")


def test_leakage_from_every_source():
    """The supply and the input driver both deliver power; a source that takes power in fails."""
    plots = {"leakage.raw": [{"i(vdd)": np.array([-45e-12]), "i(vin)": np.array([-21e-12])}]}
    power = delay.read_leakage(plots, {"vdd": 1.2, "vin": 1.2}, "leak")
    print(f"45 pA from VDD and 21 pA from the input at 1.2 V: {power * 1e12:.2f} pW, expect 79.20 pW")
    assert power == pytest.approx(1.2 * 66e-12)
    assert delay.read_leakage(plots, {"vdd": 1.2, "vin": 0.0}, "leak") == pytest.approx(54e-12)
    with pytest.raises(measure.BenchError, match="instead of delivering"):
        delay.read_leakage({"leakage.raw": [{"i(vdd)": np.array([45e-12])}]}, {"vdd": 1.2}, "leak")
    with pytest.raises(measure.BenchError, match="not finite"):
        delay.read_leakage({"leakage.raw": [{"i(vdd)": np.array([np.nan])}]}, {"vdd": 1.2}, "leak")


@pytest.mark.xfail(strict=True, reason="miss:gate-leakage: the compact model carries no gate current")
def test_compact_input_draws_gate_current(tmp_path):
    """At A = 1 the input driver of sg13g2_inv_1 delivers the gate current of PSP; the compact model must draw it too."""
    from pathlib import Path

    from afring.cell import substitute
    from afring.spice import runner
    from test_substitute import models

    kit = kits.Kit()
    netlist = kit.folder / kits.KIT_CELLS
    models(tmp_path)
    compact = tmp_path / "compact.spice"
    compact.write_text(substitute.substitute(netlist, ["sg13g2_inv_1"], substitute.Models(tmp_path / "models")))
    osdi = Path("build/osdi/katto_mos.osdi").resolve()
    assert osdi.is_file(), "run make osdi first"
    sides = {"psp": psp_side(kit),
             "compact": measure.Side("compact", kit.header("tt", 25), f'.include "{compact}"', f"pre_osdi {osdi}")}
    ports = measure.subckt_ports(netlist, "sg13g2_inv_1")
    currents = {}
    for name, side in sides.items():
        job = delay.leakage_job(tmp_path / name, side, "sg13g2_inv_1", ports, NODES, {"in": 1}, 1.2)
        currents[name] = abs(float(runner.run(kit, *job)["leakage.raw"][0]["i(vin)"][0]))
    print(f"input current at A = 1: PSP {currents['psp'] * 1e12:.2f} pA, compact {currents['compact'] * 1e12:.4f} pA")
    assert currents["compact"] > 0.5 * currents["psp"]


# Sequential cells

def test_window_edge_by_hand():
    """A clock ramp through 1 ns and an output ramp from 1.1 to 1.3 ns: delay 200 ps, transition 120 ps."""
    time = np.linspace(0, 3e-9, 30001)
    clock = piecewise(time, [(0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.2), (3e-9, 1.2)])
    output = piecewise(time, [(0, 1.2), (1.1e-9, 1.2), (1.3e-9, 0.0), (3e-9, 0.0)])
    measured, transition = delay.window_edge(time, clock, output, 0.9e-9, 2.5e-9, True, False, 1.2, THRESHOLDS, "hand")
    print(f"delay {measured * 1e12:.4f} ps, transition {transition * 1e12:.4f} ps")
    assert measured == pytest.approx(200e-12, abs=1e-15)
    assert transition == pytest.approx(120e-12, abs=1e-15)

    # an output that has not settled at either end of the window, or an edge of the other sense, fails
    for start, end in ((0.9e-9, 1.25e-9), (1.2e-9, 2.5e-9)):
        with pytest.raises(measure.BenchError, match="rail to rail"):
            delay.window_edge(time, clock, output, start, end, True, False, 1.2, THRESHOLDS, "hand")
    with pytest.raises(measure.BenchError, match="rail to rail"):
        delay.window_edge(time, clock, output, 0.9e-9, 2.5e-9, True, True, 1.2, THRESHOLDS, "hand")


def test_kit_constraint_grid(tmp_path):
    kit = kits.Kit()
    constrained, related, pulses = kit_tables.kit_constraint_grid(kit.folder / kits.KIT_LIBERTY)
    print(constrained, related, pulses)
    assert constrained == related == pulses == [0.0186, 0.51636, 1.263, 2.5074]
    text = (kit.folder / kits.KIT_LIBERTY).read_text().split("\n  cell (", 1)[0]
    path = tmp_path / "no_pulse.lib"
    path.write_text(text.replace(f"lu_table_template ({kit_tables.PULSE_TEMPLATE})", "lu_table_template (OTHER)"))
    with pytest.raises(measure.BenchError, match="no lu_table_template mpw_CONSTRAINT_4x4"):
        kit_tables.kit_constraint_grid(path)
    with pytest.raises(measure.BenchError, match="does not exist"):
        kit_tables.kit_constraint_grid(tmp_path / "absent.lib")


@pytest.fixture(scope="module")
def flip_flop():
    from afring.cell import liberty

    kit = kits.Kit()
    description = liberty.load_descriptions()["sg13g2_dfrbp_1"]
    return delay.Sequential(kit, {"psp": psp_side(kit)}, "sg13g2_dfrbp_1", description, 1.2, THRESHOLDS, "unused", 2,
                            kit.folder / kits.KIT_CELLS, 0.0186)


def test_flip_flop_leakage_states(flip_flop):
    states = flip_flop.leakage_states()
    print(f"{len(states)} leakage states: {states}")
    assert len(states) == 12
    assert all(stored == 0 for levels, stored in states if levels["RESET_B"] == 0)
    assert len({(tuple(levels.items()), stored) for levels, stored in states}) == 12


def test_clock_run_stores_one_then_zero(flip_flop):
    stimulus, stop, captures = flip_flop.clock_run(0.5, 0.1)
    print(f"clock edges {[(ramp.time * 1e9, value) for ramp, value, _ in captures]} ns, stop {stop * 1e9:.3f} ns")
    assert [levels for _, levels, _ in captures] == [{"Q": 1, "Q_N": 0}, {"Q": 0, "Q_N": 1}]
    assert all(ramp.pin == "CLK" and ramp.rising and ramp.slew == 0.5 for ramp, _, _ in captures)
    assert stimulus.initial["RESET_B"] == 0 and stimulus.level("RESET_B") == 1
    data = sorted((ramp for ramp in stimulus.ramps if ramp.pin == "D"), key=lambda ramp: ramp.time)
    assert [ramp.rising for ramp in data] == [True, False]
    assert data[0].time < captures[0][0].time < data[1].time < captures[1][0].time
    assert captures[1][2] == stop


@pytest.mark.parametrize("slew, load", [(0.0186, 0.001), (2.5074, 0.3)])
def test_flip_flop_halved_time_step(tmp_path, slew, load):
    """Every clock-arc and clear-arc delay and transition moves by less than 0.1 ps when the flip-flop's maximum step is
    halved."""
    from afring.cell import liberty

    kit = kits.Kit()
    description = liberty.load_descriptions()["sg13g2_dfrbp_1"]
    figures = []
    for step in (measure.SEQUENTIAL_STEP, measure.SEQUENTIAL_STEP / 2):
        characteriser = delay.Sequential(kit, {"psp": psp_side(kit)}, "sg13g2_dfrbp_1", description, 1.2, THRESHOLDS,
                                         tmp_path / f"{step:g}", 2, kit.folder / kits.KIT_CELLS, 0.0186, step=step)
        points = [("psp", "clock", (), slew, load), ("psp", "clear", (("CLK", 1), ("D", 0)), slew, load)]
        characteriser.run(points)
        figures.append({(group, *key): value for group in points
                        for key, value in characteriser.figures[group].items()})
    for key in figures[0]:
        print(f"{slew} ns, {load} pF, {key[0][1]} {key[1]} {key[2]}: {figures[0][key] * 1e12:.4f} ps at "
              f"{measure.SEQUENTIAL_STEP * 1e12:g} ps, {figures[1][key] * 1e12:.4f} ps at half")
        assert abs(figures[0][key] - figures[1][key]) < 0.1e-12


@pytest.mark.parametrize("value, missed", [(134.9, False), (135.1, True), (100 / 1.349, False), (100 / 1.351, True)])
def test_leakage_bound_either_way(value, missed):
    reference = {"name": "inv", "leakage": [{"when": "!A", "value": 100.0}, {"when": "A", "value": 50.0}]}
    model = {"name": "inv", "leakage": [{"when": "!A", "value": value}, {"when": "A", "value": 50.0}]}
    found = characterise.leakage_misses(reference, model)
    print(f"{value:.2f} pW against 100 pW: {found}")
    assert bool(found) is missed
    with pytest.raises(measure.BenchError, match="no reference"):
        characterise.leakage_misses(reference, dict(model, leakage=[{"when": "B", "value": 1.0}]))


# clear and preset together

@pytest.fixture
def scan_flip_flop(tmp_path):
    from afring.cell import liberty

    kit = kits.Kit()
    description = liberty.load_descriptions()["sg13g2_sdfbbp_1"]
    return delay.Sequential(kit, {"psp": psp_side(kit)}, "sg13g2_sdfbbp_1", description, 1.2, THRESHOLDS, tmp_path,
                            2, kit.folder / kits.KIT_CELLS, 0.0186)


def ended_at(monkeypatch, ends):
    """Make the two clear-and-preset runs end with the given (Q, Q_N) voltages, one pair per order."""
    from afring.spice import runner

    def run_all(kit, jobs, workers):
        return [{"sequence.raw": [{"v(q)": np.array([0.0, q]), "v(q_n)": np.array([0.0, q_n])}]} for q, q_n in ends]
    monkeypatch.setattr(runner, "run_all", run_all)


@pytest.mark.parametrize("ends, expected", [
    (((1.2, 0.0), (1.2, 0.0)), ["H", "L"]),
    (((0.0, 0.0), (0.0, 0.0)), ["L", "L"]),
    (((1.2 * 0.901, 1.2 * 0.099), (1.2, 0.0)), ["H", "L"])])
def test_clear_preset_letters(scan_flip_flop, monkeypatch, ends, expected):
    ended_at(monkeypatch, ends)
    found = scan_flip_flop.clear_preset("psp")
    print(f"Q and Q_N end at {ends} V: clear_preset {found}")
    assert found == expected


@pytest.mark.parametrize("ends, message", [
    (((1.2 * 0.899, 0.0), (1.2, 0.0)), "at neither rail"),
    (((0.0, 1.2 * 0.101), (0.0, 1.2)), "at neither rail"),
    (((1.2, 0.0), (0.0, 1.2)), "by the order"),
    (((0.0, 1.2), (1.2, 0.0)), "by the order")])
def test_clear_preset_refuses_a_level_off_the_rails_or_orders_that_differ(scan_flip_flop, monkeypatch, ends, message):
    ended_at(monkeypatch, ends)
    print(f"Q and Q_N end at {ends} V: must raise {message!r}")
    with pytest.raises(measure.BenchError, match=message):
        scan_flip_flop.clear_preset("psp")


def test_leakage_state_with_both_asserted_needs_the_letters(scan_flip_flop):
    states = scan_flip_flop.leakage_states()
    both = [levels for levels, stored in states if stored is None]
    print(f"{len(states)} leakage states, {len(both)} with RESET_B and SET_B low")
    assert len(states) == 80 and len(both) == 16
    assert all(levels["RESET_B"] == 0 and levels["SET_B"] == 0 for levels in both)
    with pytest.raises(measure.BenchError, match="needs clear_preset first"):
        scan_flip_flop.held_level("psp", "Q", None)
    scan_flip_flop.both["psp"] = ["H", "L"]
    assert (scan_flip_flop.held_level("psp", "Q", None), scan_flip_flop.held_level("psp", "Q_N", None)) == (1, 0)
    assert scan_flip_flop.held_level("psp", "Q", 0) == 0
    scan_flip_flop.both["psp"] = ["X", "L"]
    with pytest.raises(measure.BenchError, match="no level"):
        scan_flip_flop.held_level("psp", "Q", None)
