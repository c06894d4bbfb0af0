"""Port paths: the cases of the port design, their arrivals and their comparison"""

from pathlib import Path

import numpy as np
import pytest

from afring.cell import design, paths, ports, sta

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ports"
PS = 1e-12
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}


def test_cases_of_the_port_design():
    found = {case.port: case for case in ports.cases(design.read_verilog(ROOT / ports.PORT_DESIGN))}
    for case in found.values():
        print(case)
    assert sorted(found) == ["a_a1", "a_a4", "a_d1", "a_d4", "a_r1", "a_r4"]
    assert found["a_d4"].endpoint == "l_d4_0/D" and found["a_d4"].fanout == 4
    assert found["a_d4"].edges == {"rise": "rise", "fall": "fall"}
    assert found["a_r1"].edges == {"rise": "rise"} and found["a_r1"].load == "sg13g2_dfrbp_1/RESET_B"
    assert found["a_a4"].endpoint == "y_a4_0" and found["a_a4"].edges == {"rise": "fall", "fall": "rise"}
    edges = sum(len(case.edges) for case in found.values())
    assert edges * len(ports.SLEW_INDICES) == 20


@pytest.mark.parametrize("name, message", [("two_cells.v", "drives 2 pins"), ("mixed_loads.v", "2 kinds of pin"),
                                           ("no_output.v", "drives no output port"), ("no_hold.v", "no input port hold"),
                                           ("flop_driver.v", "does not invert")])
def test_bad_port_design_fails(name, message):
    chip = design.read_verilog(CASES / name)
    with pytest.raises(ports.PortError, match=message) as error:
        found = ports.cases(chip)
        ports.port_edges(chip, [case.port for case in found])
    print(f"{name}: {error.value}")


def plot_of(port, node, moments):
    """A transient of one port rising at 0.5 ns and falling at 1.5 ns (50 ps ramps) and an endpoint that crosses
    50% at the given moments."""
    time = np.linspace(0, 3e-9, 30001)
    edge = [(0.0, 0.0), (ports.FIRST - 25 * PS, 0.0), (ports.FIRST + 25 * PS, 1.2), (ports.SECOND - 25 * PS, 1.2),
            (ports.SECOND + 25 * PS, 0.0), (3e-9, 0.0)]
    end = [(0.0, 1.2), (moments[0] - 10 * PS, 1.2), (moments[0] + 10 * PS, 0.0), (moments[1] - 10 * PS, 0.0),
           (moments[1] + 10 * PS, 1.2), (3e-9, 1.2)]
    return {"time": time, f"v({design.node(port)})": np.interp(time, *zip(*edge)),
            f"v({design.node(node)})": np.interp(time, *zip(*end))}


def test_arrivals_by_hand():
    """The load pin falls 30 ps after the port rises and rises 45 ps after it falls."""
    case = ports.Case("a_d1", "sg13g2_dfrbp_1/D", 1, "l_d1_0/D", "n_d1", {"rise": "rise", "fall": "fall"})
    plot = plot_of("a_d1", "n_d1", (ports.FIRST + 30 * PS, ports.SECOND + 45 * PS))
    found = ports.arrivals(plot, [case], 1.2, THRESHOLDS)
    print({key: f"{value / PS:.3f} ps" for key, value in found.items()})
    assert found[("l_d1_0/D", "fall")] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert found[("l_d1_0/D", "rise")] == pytest.approx(45 * PS, abs=0.01 * PS)


def test_missing_crossing_fails():
    case = ports.Case("a_d1", "sg13g2_dfrbp_1/D", 1, "l_d1_0/D", "n_d1", {"rise": "rise", "fall": "fall"})
    plot = plot_of("a_d1", "n_d1", (ports.FIRST + 30 * PS, ports.SECOND + 45 * PS))
    plot["v(n_n_d1)"] = np.full_like(plot["time"], 1.2)
    with pytest.raises(ports.PortError, match="makes no (rise|fall) edge"):
        ports.arrivals(plot, [case], 1.2, THRESHOLDS)


def timed(values):
    return {key: sta.Arrival("a_d1", value) for key, value in values.items()}


def test_compare_gives_the_sign_and_refuses_a_gap():
    case = ports.Case("a_d1", "sg13g2_dfrbp_1/D", 1, "l_d1_0/D", "n_d1", {"rise": "rise", "fall": "fall"})
    transient = {("l_d1_0/D", "rise"): 20 * PS, ("l_d1_0/D", "fall"): 40 * PS}
    rows = ports.compare([case], 0.0186, transient, timed({("l_d1_0/D", "rise"): 22 * PS, ("l_d1_0/D", "fall"): 38 * PS}))
    print(rows)
    assert [row[4] for row in rows] == ["rise", "fall"]
    assert [row[7] for row in rows] == pytest.approx([10.0, -5.0])
    with pytest.raises(ports.PortError, match="no arrival"):
        ports.compare([case], 0.0186, transient, timed({("l_d1_0/D", "rise"): 22 * PS}))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude(order):
    rows = [("a", "x", 1, 0.0186, "rise", 1.0, 1.1, 9.5), ("b", "x", 1, 0.0186, "fall", 1.0, 0.9, -10.5)][::order]
    assert ports.worst(rows)[0] == "b"
    with pytest.raises(ports.PortError):
        ports.worst([])


@pytest.mark.parametrize("error, missed", [(10.0, False), (10.01, True), (-10.01, True)])
def test_buffered_bound(error, missed):
    figures = {"buffered_psp_worst_error_pct": abs(error), "buffered_katto_worst_error_pct": 1.0}
    assert bool(paths.buffered_misses(figures, ["psp", "katto"])) == missed
    assert paths.buffered_misses({"buffered_psp_worst_error_pct": float("nan")}, ["psp"])


def test_port_transient_against_the_library_table(tmp_path):
    """A second simulation at one point: the PSP transient of one port path against the committed PSP sample library's
    sg13g2_inv_1 table at the first slew and the D pin's capacitance, within 5%."""
    from afring.cell import kit_tables, liberty, waveform
    from afring.spice import kit as kits
    import types
    library = ROOT / "liberty" / "sample" / "afring_psp_tt.lib"
    chip = design.read_verilog(CASES / "one_d.v")
    found = ports.cases(chip)
    args = types.SimpleNamespace(corner="tt", temp=25, header=None, netlist=None, vdd=1.2)
    measured, wall = ports.simulate(kits.Kit(), chip, found, tmp_path / "run", 0.0186, waveform.read(library),
                                    args.corner, args.temp, args.header, args.netlist, args.vdd)
    tables = kit_tables.read_cell(library, "sg13g2_inv_1")
    text = library.read_text()
    pin = text[text.index("cell (sg13g2_dfrbp_1)"):]
    pin = pin[pin.index("pin (D)"):]
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        load = float(pin.split(f"{edge}_capacitance : ", 1)[1].split(";", 1)[0])
        table = tables[("Y", "A", "combinational", None, kind)]
        expected = liberty.interpolate(table, 0.0186, load) * 1e-9
        print(f"D {edge}: transient {measured[('l_d1_0/D', edge)] / PS:.2f} ps, table {expected / PS:.2f} ps "
              f"at {load * 1e3:.4f} fF ({wall:.1f} s)")
        assert measured[("l_d1_0/D", edge)] == pytest.approx(expected, rel=0.05)
