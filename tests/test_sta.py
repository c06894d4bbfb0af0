"""OpenSTA and Yosys side of the timed paths"""

import re
import time
from pathlib import Path

import pytest

from afring.cell import kit_tables, sta

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sta"
SAMPLES = ROOT / "liberty" / "sample"
PIPELINE = ROOT / "designs" / "pipeline.v"
PIPELINE_SPEF = ROOT / "designs" / "pipeline.spef"
COUNTER = ROOT / "designs" / "counter.v"
PATHS = [(f"r{stage}/D", edge) for stage in (2, 3, 4) for edge in sta.EDGES]

REPORT = """Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: r2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk (rise edge)
   0.000000    0.000000   clock network delay (propagated)
   0.000000    0.000000 ^ r1/CLK (sg13g2_dfrbp_1)
   0.166100    0.166100 v r1/Q (sg13g2_dfrbp_1)
   0.022944    0.189043 ^ c1_0/Y (sg13g2_inv_1)
   0.000000    0.189043 ^ r2/D (sg13g2_dfrbp_1)
               0.189043   data arrival time

  10.000000   10.000000   clock clk (rise edge)
              10.000000 ^ r2/CLK (sg13g2_dfrbp_1)
  -0.119197    9.880803   library setup time
               9.880803   data required time
-----------------------------------------------------------------
               9.880803   data required time
              -0.189043   data arrival time
-----------------------------------------------------------------
               9.691760   slack (MET)
"""


def first_slew(library):
    """First input transition of the library's inverter tables, the slew of the transient's clock ramp."""
    return kit_tables.read_cell(library, "sg13g2_inv_1")[("Y", "A", "combinational", None, "cell_rise")]["index_1"][0]


def group_span(text, header, start=0, end=None):
    """(start, end) of the first group at or after start whose header matches, its closing brace included."""
    match = re.compile(header, re.M).search(text, start, len(text) if end is None else end)
    if match is None:
        raise AssertionError(f"no group {header!r} in the text")
    depth, position = 0, text.index("{", match.start())
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return match.start(), position


def cut(text, span):
    """Text with a span removed, along with the rest of its last line."""
    start, end = span
    start = text.rindex("\n", 0, start) + 1
    return text[:start] + text[text.index("\n", end) + 1:]


def without_setup_arc(text):
    """Library text with the setup_rising timing group of pin D of sg13g2_dfrbp_1 removed."""
    cell = group_span(text, r"^\s*cell \(sg13g2_dfrbp_1\)")
    pin = group_span(text, r"^\s*pin \(D\)", *cell)
    position = pin[0]
    while True:
        timing = group_span(text, r"^\s*timing \(\)", position, pin[1])
        if "timing_type : setup_rising;" in text[timing[0]:timing[1]]:
            return cut(text, timing)
        position = timing[1]


def timing_types(text, cell, pin):
    library = kit_tables.parse(text, "cut library")
    cells = [group for group in library.children("cell") if group.arguments == [cell]]
    pins = [group for group in cells[0].children("pin") if group.arguments == [pin]]
    return [timing.attributes.get("timing_type") for timing in pins[0].children("timing")]


# Reports

def test_report_is_parsed():
    arrival = sta.parse_report(REPORT, "r2/D", "rise")
    print(f"parsed {arrival}")
    assert arrival.startpoint == "r1"
    assert arrival.time == pytest.approx(0.189043e-9, abs=1e-18)


@pytest.mark.parametrize("label, text, pin, edge, message", [
    ("garbled arrival", REPORT.replace("0.189043   data arrival time", "0.18#043   data arrival time", 1),
     "r2/D", "rise", "cannot read the arrival line"),
    ("no arrival line", REPORT.replace("data arrival time", "data time"), "r2/D", "rise", "no data arrival time"),
    ("no startpoint", REPORT.replace("Startpoint:", "Start:"), "r2/D", "rise", "no startpoint"),
    ("no path", "No paths found.\n", "r2/D", "fall", "found no path"),
    ("wrong edge", REPORT, "r2/D", "fall", "ends with r2/D rising"),
    ("wrong pin", REPORT, "r3/D", "rise", "does not end at r3/D"),
])
def test_bad_report_fails(label, text, pin, edge, message):
    with pytest.raises(sta.StaError, match=message) as error:
        sta.parse_report(text, pin, edge)
    print(f"{label}: {str(error.value).splitlines()[0]}")
    assert str(error.value).startswith(f"{pin} {edge}")


def test_missing_spef_fails(tmp_path):
    library = SAMPLES / "afring_katto_tt.lib"
    with pytest.raises(sta.StaError, match="SPEF .* does not exist") as error:
        sta.arrivals(library, PIPELINE, "pipeline", tmp_path / "absent.spef", PATHS, first_slew(library))
    print(error.value)


def test_spef_without_resistors_fails(tmp_path):
    """A lumped net whose loads no resistor reaches loses its wire capacitance in OpenSTA without a warning."""
    library = SAMPLES / "afring_katto_tt.lib"
    spef = tmp_path / "lumped.spef"
    spef.write_text(re.sub(r"\*RES\n(?:\d+ .*\n)+", "", PIPELINE_SPEF.read_text()))
    with pytest.raises(sta.StaError, match="unreached by any \\*RES resistor") as error:
        sta.arrivals(library, PIPELINE, "pipeline", spef, PATHS, first_slew(library))
    print(str(error.value)[:160])


# Arrivals

def test_arrival_needs_no_setup_arc(tmp_path):
    whole = SAMPLES / "afring_katto_tt.lib"
    text = without_setup_arc(whole.read_text())
    assert timing_types(text, "sg13g2_dfrbp_1", "D") == ["hold_rising"]
    cut_library = tmp_path / "afring_katto_tt.lib"
    cut_library.write_text(text)
    print(f"setup_rising of sg13g2_dfrbp_1 D removed in {cut_library}")

    # Time r2/D with both libraries
    paths = [("r2/D", edge) for edge in sta.EDGES]
    found = {}
    for label, library in (("whole", whole), ("cut", cut_library)):
        timing = sta.arrivals(library, PIPELINE, "pipeline", PIPELINE_SPEF, paths, first_slew(whole))
        found[label] = timing.arrivals
        print(f"{label} library: " + ", ".join(f"{pin} {edge} {arrival.time * 1e12:.3f} ps from {arrival.startpoint}"
                                               for (pin, edge), arrival in timing.arrivals.items()))
        assert not timing.messages
    assert found["cut"] == found["whole"]


def by_hand(table, slew, load):
    """A table (ns) interpolated in s between its four points around slew and load, both inside the grid."""
    i = max(index for index, value in enumerate(table["index_1"]) if value < slew)
    j = max(index for index, value in enumerate(table["index_2"]) if value < load)
    x0, x1 = table["index_1"][i:i + 2]
    y0, y1 = table["index_2"][j:j + 2]
    t, u = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    values = table["values"]
    return ((1 - t) * (1 - u) * values[i][j] + t * (1 - u) * values[i + 1][j]
            + (1 - t) * u * values[i][j + 1] + t * u * values[i + 1][j + 1]) * 1e-9


def test_inverter_arrival_matches_hand_interpolation():
    library = SAMPLES / "afring_katto_tt.lib"
    tables = kit_tables.read_cell(library, "sg13g2_inv_1")
    rise, fall = (tables[("Y", "A", "combinational", None, kind)] for kind in ("cell_rise", "cell_fall"))

    # Choose a slew and a load that fall between the grid points
    slew, external = 0.075, 0.015
    wire = float(re.search(r"^\*D_NET y (\S+)$", (CASES / "inverter.spef").read_text(), re.M)[1])
    load = external + wire
    i = max(index for index, value in enumerate(rise["index_1"]) if value < slew)
    j = max(index for index, value in enumerate(rise["index_2"]) if value < load)
    assert rise["index_1"][i] < slew < rise["index_1"][i + 1] and rise["index_2"][j] < load < rise["index_2"][j + 1]

    # Interpolate each table between its four neighbouring points
    assert fall["index_1"] == rise["index_1"] and fall["index_2"] == rise["index_2"]
    expected = {edge: by_hand(table, slew, load) for edge, table in (("rise", rise), ("fall", fall))}
    print(f"slew {slew} ns, load {load:.4f} pF: hand rise {expected['rise'] * 1e12:.4f} ps, "
          f"fall {expected['fall'] * 1e12:.4f} ps")
    assert abs(expected["rise"] - expected["fall"]) > 1e-12

    # Time the output edges, each launched by the opposite input edge
    constraints = ["set_input_delay 0 -clock clk [get_ports a]", f"set_load {external} [get_ports y]"]
    timing = sta.arrivals(library, CASES / "inverter.v", "inverter", CASES / "inverter.spef",
                          [("y", edge) for edge in sta.EDGES], slew, constraints=constraints)
    for edge in sta.EDGES:
        arrival = timing.arrivals[("y", edge)]
        print(f"OpenSTA y {edge}: {arrival.time * 1e12:.4f} ps from {arrival.startpoint}")
        assert arrival.startpoint == "a"
        assert arrival.time == pytest.approx(expected[edge], abs=0.01e-12)
    assert not timing.messages


def test_port_path_without_spef_matches_hand_interpolation():
    """A path from its own start port with no SPEF: the inverter's tables at the external load alone."""
    library = SAMPLES / "afring_psp_tt.lib"
    tables = kit_tables.read_cell(library, "sg13g2_inv_1")
    slew, load = 0.075, 0.015
    expected = {edge: by_hand(tables[("Y", "A", "combinational", None, kind)], slew, load)
                for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall"))}
    constraints = ["set_input_delay 0 -clock clk [get_ports a]", f"set_load {load} [get_ports y]"]
    timing = sta.arrivals(library, CASES / "inverter.v", "inverter", None, [("y", edge, "a") for edge in sta.EDGES],
                          slew, constraints=constraints)
    for edge in sta.EDGES:
        print(f"y {edge} from port a, no SPEF: {timing.arrivals[('y', edge)].time * 1e12:.4f} ps, hand "
              f"{expected[edge] * 1e12:.4f} ps")
        assert timing.arrivals[("y", edge)].time == pytest.approx(expected[edge], abs=0.01e-12)
    assert expected["rise"] != pytest.approx(expected["fall"], abs=1e-12)


@pytest.mark.parametrize("paths, message", [([("y", "rise"), ("y", "rise", "a")], "asked for twice"),
                                            ([("y", "rise", "a b")], "needs a pin name"),
                                            ([("y", "up")], "needs a pin name")])
def test_bad_paths_fail(paths, message):
    library = SAMPLES / "afring_psp_tt.lib"
    with pytest.raises(sta.StaError, match=message):
        sta.arrivals(library, CASES / "inverter.v", "inverter", None, paths, 0.075)


# SDF

def test_sdf_round_trip(tmp_path):
    library = SAMPLES / "afring_psp_tt.lib"
    start = time.monotonic()
    trip = sta.sdf_round_trip(library, PIPELINE, "pipeline", PIPELINE_SPEF, tmp_path / "pipeline.sdf", PATHS,
                              first_slew(library))
    differences = sta.differences(trip.library.arrivals, trip.annotated.arrivals)
    for path, difference in differences.items():
        print(f"{path[0]} {path[1]}: {trip.library.arrivals[path].time * 1e12:.3f} ps, "
              f"annotated {difference * 1e15:+.1f} fs")
    worst = max(abs(difference) for difference in differences.values())
    print(f"worst {worst * 1e15:.1f} fs in {time.monotonic() - start:.2f} s, SDF {trip.sdf}")
    assert trip.sdf.is_file()
    assert not trip.library.messages and not trip.annotated.messages
    assert worst <= 0.1e-12


# Mapping

@pytest.mark.parametrize("library", sorted(SAMPLES.glob("*.lib")), ids=lambda path: path.stem)
def test_counter_maps_onto_sample_library(library):
    mapping = sta.map_counter(COUNTER, library)
    print(f"counter onto {library.name}: {mapping.cells}, unmapped {mapping.unmapped}")
    assert not mapping.unmapped
    assert mapping.cells.get("sg13g2_dfrbp_1") == 4


def test_counter_needs_a_flip_flop(tmp_path):
    text = (SAMPLES / "afring_psp_tt.lib").read_text()
    library = tmp_path / "inverter_only.lib"
    library.write_text(cut(text, group_span(text, r"^\s*cell \(sg13g2_dfrbp_1\)")))
    cells = kit_tables.parse(library.read_text(), "cut library").children("cell")
    assert [cell.arguments for cell in cells] == [["sg13g2_inv_1"]]
    with pytest.raises(sta.StaError, match="holds no flip-flop") as error:
        sta.map_counter(COUNTER, library)
    print(error.value)
