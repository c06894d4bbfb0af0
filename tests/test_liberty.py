"""Liberty writer tests"""

import copy
import re

import numpy as np
import pytest

from afring.cell import liberty

CELL = "sg13g2_inv_1"
FLOP = "sg13g2_dfrbp_1"
SCAN = "sg13g2_sdfbbp_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Non-uniform indexes with more points than the kit's 7x7 grid
SLEWS = [0.004, 0.011, 0.027, 0.06, 0.13, 0.29, 0.61, 1.3]
LOADS = [0.0004, 0.0013, 0.0035, 0.009, 0.024, 0.063, 0.17]

# Transitions of the kit's 4x4 constraint grid, whose first point is the one-point form
TRANSITIONS = [0.0186, 0.51636, 1.263, 2.5074]


def synthetic_table(offset):
    """Made-up delays, linear in slew and load with a cross term; not a characterised figure."""
    values = [[offset + 0.37 * slew + 4.1 * load + 0.93 * slew * load for load in LOADS] for slew in SLEWS]
    return {"index_1": list(SLEWS), "index_2": list(LOADS), "values": values}


def synthetic_header(name="synthetic_inv_tt"):
    thresholds = {key: 50.0 for key in liberty.THRESHOLDS[:4]}
    thresholds.update({key: 20.0 for key in liberty.THRESHOLDS[4:6]})
    thresholds.update({key: 80.0 for key in liberty.THRESHOLDS[6:8]})
    thresholds["slew_derate_from_library"] = 1.0
    return {"name": name, "voltage": 1.2, "temperature": 25.0, "process": 1.0, "thresholds": thresholds,
            "comment": "synthetic numbers made up by the tests"}


def synthetic_cell(name=CELL):
    """A made-up inverter result in the bench's units (pF, pW, ns)."""
    return {"name": name,
            "pins": {"A": {"capacitance": 0.00213, "rise_capacitance": 0.00221, "fall_capacitance": 0.00205}},
            "leakage": [{"when": "!A", "value": 12.3}, {"when": "A", "value": 45.6}],
            "arcs": [{"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
                      "tables": {kind: synthetic_table(0.011 * (number + 1)) for number, kind in enumerate(TABLES)}}]}


def synthetic_constraint(offset, points=4):
    """Made-up setup or hold times, negative in part; not a characterised figure."""
    index = TRANSITIONS[:points]
    values = [[offset + 0.12 * constrained - 0.07 * related for related in index] for constrained in index]
    return {"index_1": list(index), "index_2": list(index), "values": values}


def synthetic_pulse(offset, points=4):
    """Made-up minimum pulse widths; not a characterised figure."""
    index = TRANSITIONS[:points]
    return {"index_1": list(index), "values": [offset + 1.6 * transition for transition in index]}


def synthetic_flop(points=4, pulse_points=4):
    """A made-up sg13g2_dfrbp_1 result in the bench's units (pF, pW, ns), constraints on points x points."""
    def constraints(offset, kinds=("rise_constraint", "fall_constraint")):
        return {kind: synthetic_constraint(offset + 0.01 * number, points) for number, kind in enumerate(kinds)}

    def delays(offset, kinds=TABLES):
        return {kind: synthetic_table(offset + 0.013 * number) for number, kind in enumerate(kinds)}

    pins = {pin: {"capacitance": 0.0028 + step, "rise_capacitance": 0.0030 + step, "fall_capacitance": 0.0026 + step}
            for pin, step in (("CLK", 0.0), ("D", -0.0013), ("RESET_B", 0.0023))}
    leakage = [{"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value": 61.5}, {"when": "!CLK&D&RESET_B&Q&!Q_N", "value": 74.2},
               {"when": "CLK&D&RESET_B&Q&!Q_N", "value": 83.9}, {"when": "CLK&!D&RESET_B&!Q&Q_N", "value": 70.4}]
    arcs = [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
         "tables": delays(0.21)},
        {"pin": "Q_N", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
         "tables": delays(0.25)},
        {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate",
         "tables": delays(0.17, ("cell_fall", "fall_transition"))},
        {"pin": "Q_N", "related_pin": "RESET_B", "timing_type": "preset", "timing_sense": "negative_unate",
         "tables": delays(0.19, ("cell_rise", "rise_transition"))},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "tables": constraints(0.045)},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "tables": constraints(-0.031)},
        {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "recovery_rising",
         "tables": constraints(0.052, ("rise_constraint",))},
        {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "removal_rising",
         "tables": constraints(0.018, ("rise_constraint",))},
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
         "tables": {"rise_constraint": synthetic_pulse(0.112, pulse_points),
                    "fall_constraint": synthetic_pulse(0.131, pulse_points)}},
        {"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
         "tables": {"fall_constraint": synthetic_pulse(0.094, pulse_points)}}]
    return {"name": FLOP, "pins": pins, "leakage": leakage, "arcs": arcs}


@pytest.fixture(scope="module")
def descriptions():
    return liberty.load_descriptions()


@pytest.fixture(scope="module")
def written(descriptions, tmp_path_factory):
    text = liberty.write(synthetic_header(), [synthetic_cell()], descriptions)
    path = tmp_path_factory.mktemp("liberty") / "synthetic_inv_tt.lib"
    path.write_text(text)
    print(f"wrote {len(text.splitlines())} lines to {path}")
    return path


@pytest.fixture(scope="module", params=["4x4", "1x1"])
def flop_written(request, descriptions, tmp_path_factory):
    """Inverter and flip-flop library, with 4x4 constraints or constraints and pulse widths at one point."""
    points = 4 if request.param == "4x4" else 1
    cells = [synthetic_cell(), synthetic_flop(points, points)]
    text = liberty.write(synthetic_header("synthetic_ff_tt"), cells, descriptions)
    path = tmp_path_factory.mktemp("liberty") / f"synthetic_ff_{request.param}.lib"
    path.write_text(text)
    print(f"wrote {len(text.splitlines())} lines with {request.param} constraints to {path}")
    return path


def numbers_of(text):
    return [float(word) for word in text.replace(",", " ").split()]


def read_table(text, kind):
    """index_1, index_2 and values of the first table of a kind in Liberty text."""
    found = re.search(kind + r' \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',
                      text, re.S)
    assert found, f"no {kind} table"
    rows = re.findall(r'"([^"]*)"', found[3])
    return numbers_of(found[1]), numbers_of(found[2]), [numbers_of(row) for row in rows]


def group_body(text, head):
    """Text inside the braces of the first group that begins with head."""
    start = text.index(head + " {") + len(head) + 2
    depth = 1
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position]
    raise AssertionError(f"{head} is not closed")


def group_bodies(text, head):
    """Bodies of every group that begins with head, in text order."""
    bodies, position = [], 0
    while (found := text.find(head + " {", position)) >= 0:
        bodies.append(group_body(text[found:], head))
        position = found + len(head) + len(bodies[-1])
    return bodies


def timing_groups(text, cell):
    """(pin, related_pin, timing_type) of every timing group of a cell, with the group's body."""
    groups = {}
    body = group_body(text, f"cell ({cell})")
    for pin in re.findall(r"^\s*pin \((\w+)\) \{", body, re.M):
        for timing in group_bodies(group_body(body, f"pin ({pin})"), "timing ()"):
            related_pin = re.search(r'related_pin : "(\w+)";', timing)[1]
            timing_type = re.search(r"timing_type : (\w+);", timing)[1]
            groups[(pin, related_pin, timing_type)] = timing
    return groups


def read_pulse_table(text, kind):
    """index_1 and values of the first one-dimensional table of a kind in Liberty text."""
    found = re.search(kind + r' \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);', text)
    assert found, f"no one-dimensional {kind} table"
    return numbers_of(found[1]), numbers_of(found[2])


# Cell descriptions

def test_inverter_description(descriptions):
    cell = descriptions[CELL]
    print(f"{CELL}: {cell}")
    assert cell["pins"] == {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A"}}
    assert cell["arcs"] == [{"pin": "Y", "related_pin": "A", "timing_type": "combinational",
                             "timing_sense": "negative_unate"}]
    assert cell["supplies"] == {"VDD": "primary_power", "VSS": "primary_ground"}


def test_flop_description(descriptions):
    cell = descriptions[FLOP]
    print(f"{FLOP}: ff {cell['ff']}, {len(cell['arcs'])} arcs")
    assert cell["ff"] == {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert list(cell["pins"]) == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    assert [pin for pin, group in cell["pins"].items() if group.get("clock")] == ["CLK"]
    assert [arc["timing_type"] for arc in cell["arcs"]] == [
        "rising_edge", "rising_edge", "clear", "preset", "setup_rising", "hold_rising", "recovery_rising",
        "removal_rising", "min_pulse_width", "min_pulse_width"]


def garble(change, name=CELL):
    cell = copy.deepcopy(liberty.load_descriptions()[name])
    change(cell)
    return cell


@pytest.mark.parametrize("label, change", [
    ("output without function", lambda cell: cell["pins"]["Y"].pop("function")),
    ("input with function", lambda cell: cell["pins"]["A"].update(function="A")),
    ("unknown direction", lambda cell: cell["pins"]["A"].update(direction="inout")),
    ("function names no pin", lambda cell: cell["pins"]["Y"].update(function="!B")),
    ("function is not an expression", lambda cell: cell["pins"]["Y"].update(function="not A;")),
    ("arc from an output", lambda cell: cell["arcs"][0].update(related_pin="Y")),
    ("arc to an input", lambda cell: cell["arcs"][0].update(pin="A")),
    ("unknown timing type", lambda cell: cell["arcs"][0].update(timing_type="three_state_enable")),
    ("edge arc without an ff", lambda cell: cell["arcs"][0].update(timing_type="rising_edge")),
    ("function names a state without an ff", lambda cell: cell["pins"]["Y"].update(function="IQ")),
    ("unknown timing sense", lambda cell: cell["arcs"][0].update(timing_sense="negative")),
    ("arc given twice", lambda cell: cell["arcs"].append(dict(cell["arcs"][0]))),
    ("unknown key", lambda cell: cell.update(footprint="inv")),
    ("two power supplies", lambda cell: cell["supplies"].update(VSS="primary_power")),
    ("no ground", lambda cell: cell["supplies"].pop("VSS")),
    ("pin named as a supply", lambda cell: cell["pins"].update(VDD={"direction": "input"})),
    ("no pins", lambda cell: cell.update(pins={})),
])
def test_garbled_description_fails(label, change):
    cell = garble(change)
    print(f"{label}: must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.check_description(CELL, cell)


def arc_of(cell, pin, related_pin, timing_type):
    return next(arc for arc in cell["arcs"] if liberty.arc_key(arc) == (pin, related_pin, timing_type))


def setup_arc(cell):
    return arc_of(cell, "D", "CLK", "setup_rising")


@pytest.mark.parametrize("label, change", [
    ("ff names an unknown pin", lambda cell: cell["ff"].update(clocked_on="CK")),
    ("clear names a state", lambda cell: cell["ff"].update(clear="!IQ")),
    ("state clashes with a pin", lambda cell: cell["ff"].update(state=["Q", "IQN"])),
    ("state clashes with a supply", lambda cell: cell["ff"].update(state=["IQ", "VDD"])),
    ("one state", lambda cell: cell["ff"].update(state=["IQ"])),
    ("state named twice", lambda cell: cell["ff"].update(state=["IQ", "IQ"])),
    ("ff without next_state", lambda cell: cell["ff"].pop("next_state")),
    ("unknown ff key", lambda cell: cell["ff"].update(enable="D")),
    ("clock on an output", lambda cell: cell["pins"]["Q"].update(clock=True)),
    ("clock not true", lambda cell: cell["pins"]["CLK"].update(clock="yes")),
    ("function names an unknown state", lambda cell: cell["pins"]["Q"].update(function="IQX")),
    ("constraint arc with a timing_sense", lambda cell: setup_arc(cell).update(timing_sense="non_unate")),
    ("constraint arc without tables", lambda cell: setup_arc(cell).pop("tables")),
    ("unknown table name", lambda cell: setup_arc(cell).update(tables=["rise_constraint", "cell_rise"])),
    ("no table", lambda cell: setup_arc(cell).update(tables=[])),
    ("table named twice", lambda cell: setup_arc(cell).update(tables=["rise_constraint", "rise_constraint"])),
    ("setup to its own pin", lambda cell: setup_arc(cell).update(related_pin="D")),
    ("setup of an output", lambda cell: setup_arc(cell).update(pin="Q")),
    ("pulse width to another pin", lambda cell: arc_of(cell, "CLK", "CLK", "min_pulse_width").update(related_pin="D")),
    ("edge arc without a sense", lambda cell: arc_of(cell, "Q", "CLK", "rising_edge").pop("timing_sense")),
    ("edge arc with tables", lambda cell: arc_of(cell, "Q", "CLK", "rising_edge").update(tables=["cell_rise"])),
    ("no ff", lambda cell: cell.pop("ff")),
])
def test_garbled_flop_description_fails(label, change):
    cell = garble(change, FLOP)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.check_description(FLOP, cell)
    print(f"{label}: {error.value}")


def test_enable_flop_description_passes():
    cell = garble(lambda cell: cell["ff"].update(next_state="(D&CLK)|(IQ&!CLK)", preset="!RESET_B"), FLOP)
    liberty.check_description(FLOP, cell)
    print(f"next_state {cell['ff']['next_state']!r} may hold the state, and a preset is accepted")


def test_missing_or_garbled_description_file_fails(tmp_path):
    print("missing, empty and unparsable description files must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.load_descriptions(tmp_path / "absent.toml")
    (tmp_path / "empty.toml").write_text("")
    with pytest.raises(liberty.LibertyError):
        liberty.load_descriptions(tmp_path / "empty.toml")
    (tmp_path / "broken.toml").write_text("[sg13g2_inv_1\npins = 1\n")
    with pytest.raises(liberty.LibertyError):
        liberty.load_descriptions(tmp_path / "broken.toml")


def test_like_copies_a_cell_described_in_full(tmp_path):
    full = liberty.DESCRIPTIONS.read_text()
    descriptions = liberty.load_descriptions()
    print(f"sg13g2_dfrbp_2 is like sg13g2_dfrbp_1: {descriptions['sg13g2_dfrbp_2'] == descriptions['sg13g2_dfrbp_1']}")
    assert descriptions["sg13g2_dfrbp_2"] == descriptions["sg13g2_dfrbp_1"]
    assert descriptions["sg13g2_dfrbp_2"] is not descriptions["sg13g2_dfrbp_1"]
    for extra, message in (('[nokit_a]\nlike = "sg13g2_nokit"\n', "not a cell described in full"),
                           ('[nokit_a]\nlike = "sg13g2_dfrbp_2"\n', "not a cell described in full"),
                           ('[nokit_a]\nlike = "sg13g2_dfrbp_1"\n[nokit_a.pins.A]\ndirection = "input"\n', "no other key")):
        path = tmp_path / "cells.toml"
        path.write_text(full + "\n" + extra)
        print(extra.split("\n")[1], "must fail with", message)
        with pytest.raises(liberty.LibertyError, match=message):
            liberty.load_descriptions(path)


# Numbers

@pytest.mark.parametrize("value, text", [
    (1.2, "1.2"), (25, "25"), (0.0, "0"), (-0.0, "0"), (1.23456789e-5, "0.000012345679"),
    (123456789.0, "123456790"), (np.float64(0.1), "0.1"), (np.float32(0.5), "0.5"), (-3.25e-3, "-0.00325"),
])
def test_numbers_are_plain_decimals(value, text):
    print(f"{value!r} -> {liberty.number(value, 'test')}")
    assert liberty.number(value, "test") == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0", True, None])
def test_non_numbers_fail(value):
    print(f"{value!r} must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.number(value, "test")


# Writer

def test_table_reads_back(written):
    text = written.read_text()
    for number, kind in enumerate(TABLES):
        expected = synthetic_table(0.011 * (number + 1))
        index_1, index_2, values = read_table(text, kind)
        print(f"{kind}: {len(index_1)}x{len(index_2)} read back")
        assert index_1 == pytest.approx(expected["index_1"], rel=1e-7)
        assert index_2 == pytest.approx(expected["index_2"], rel=1e-7)
        assert len(values) == len(SLEWS)
        for row, expected_row in zip(values, expected["values"]):
            assert row == pytest.approx(expected_row, rel=1e-7)


def test_library_header(written):
    text = written.read_text()
    lines = [line.strip() for line in text.splitlines()]
    print("\n".join(lines[:40]))
    assert lines[0] == "/* Written by afring.cell.liberty */"
    assert lines[1] == "library (synthetic_inv_tt) {"
    for line in ['comment : "synthetic numbers made up by the tests";', "delay_model : table_lookup;",
                 'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1uA";', "capacitive_load_unit (1, pf);",
                 'leakage_power_unit : "1pW";', 'pulling_resistance_unit : "1kohm";',
                 "input_threshold_pct_rise : 50;", "slew_lower_threshold_pct_fall : 20;",
                 "slew_upper_threshold_pct_rise : 80;", "slew_derate_from_library : 1;",
                 "nom_process : 1;", "nom_voltage : 1.2;", "nom_temperature : 25;",
                 "operating_conditions (synthetic_inv_tt) {", "default_operating_conditions : synthetic_inv_tt;",
                 "voltage_map (VDD, 1.2);", "voltage_map (VSS, 0);", "lu_table_template (delay_8x7) {"]:
        assert line in lines, line
    for key in liberty.THRESHOLDS:
        assert sum(line.startswith(key + " :") for line in lines) == 1, key


def test_cell_groups(written):
    lines = [line.strip() for line in written.read_text().splitlines()]
    leakage = [lines[number + 2] for number, line in enumerate(lines) if line == "leakage_power () {"]
    print(f"area {[line for line in lines if line.startswith('area')]}, leakage {leakage}")
    assert "area : 5.4432;" in lines
    assert "cell_leakage_power : 28.95;" in lines
    assert leakage == ["value : 12.3;", "value : 45.6;"]
    for line in ['when : "!A";', 'when : "A";', "capacitance : 0.00213;", "rise_capacitance : 0.00221;",
                 "fall_capacitance : 0.00205;", 'function : "!A";', 'related_pin : "A";',
                 "timing_type : combinational;", "timing_sense : negative_unate;",
                 "pg_type : primary_power;", "pg_type : primary_ground;", "direction : input;", "direction : output;"]:
        assert line in lines, line
    assert sum(line.startswith("timing ()") for line in lines) == 1


def test_no_exponents_or_numpy_reprs(descriptions):
    cell = synthetic_cell()
    for table in cell["arcs"][0]["tables"].values():
        table["values"] = np.array(table["values"]) * 1e-3
        table["index_1"] = np.array(table["index_1"])
    text = liberty.write(synthetic_header(), [cell], descriptions)
    first = read_table(text, "cell_rise")[2][0][0]
    print(f"first cell_rise value written as {liberty.number(first, 'test')}")
    assert not re.search(r"\d[eE][-+]?\d|float64|array|np\.", text)


def test_missing_arc_fails(descriptions):
    cell = synthetic_cell()
    cell["arcs"] = []
    with pytest.raises(liberty.LibertyError, match=r"sg13g2_inv_1.*A to Y.*no results") as error:
        liberty.write(synthetic_header(), [cell], descriptions)
    print(error.value)


def test_extra_arc_fails(descriptions):
    cell = synthetic_cell()
    cell["arcs"].append(dict(cell["arcs"][0], related_pin="B"))
    with pytest.raises(liberty.LibertyError, match=r"sg13g2_inv_1.*B to Y.*not in the description") as error:
        liberty.write(synthetic_header(), [cell], descriptions)
    print(error.value)


@pytest.mark.parametrize("with_results", [True, False])
def test_left_out_arc_is_skipped(descriptions, with_results):
    cell = synthetic_cell()
    if not with_results:
        cell["arcs"] = []
    text = liberty.write(synthetic_header(), [cell], descriptions, left_out=[(CELL, "Y", "A", "combinational")])
    print(f"left out, results {'given' if with_results else 'absent'}: {text.count('timing ()')} timing groups")
    assert "timing ()" not in text and "cell_rise" not in text and "lu_table_template" not in text
    assert 'function : "!A";' in text


@pytest.mark.parametrize("entry", [(CELL, "Y", "B", "combinational"), ("nokit_inv_1", "Y", "A", "combinational"),
                                   (CELL, "Y", "A", "rising_edge"), (CELL, "Y", "A"), (CELL, "Y"), "sg13g2_inv_1/Y/A"])
def test_unknown_left_out_arc_fails(descriptions, entry):
    print(f"left out {entry!r} must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.write(synthetic_header(), [synthetic_cell()], descriptions, left_out=[entry])


def change_cell(cell, label):
    arc = cell["arcs"][0]
    changes = {
        "sense differs": lambda: arc.update(timing_sense="positive_unate"),
        "table missing": lambda: arc["tables"].pop("fall_transition"),
        "extra table": lambda: arc["tables"].update(rise_constraint=synthetic_table(0.1)),
        "index not increasing": lambda: arc["tables"]["cell_rise"]["index_1"].reverse(),
        "row too short": lambda: arc["tables"]["cell_fall"]["values"][3].pop(),
        "value not finite": lambda: arc["tables"]["rise_transition"]["values"][0].__setitem__(0, float("nan")),
        "pin missing": lambda: cell["pins"].clear(),
        "extra pin": lambda: cell["pins"].update(B=dict(cell["pins"]["A"])),
        "capacitance missing": lambda: cell["pins"]["A"].pop("rise_capacitance"),
        "negative capacitance": lambda: cell["pins"]["A"].update(capacitance=-1e-6),
        "leakage state missing": lambda: cell["leakage"].pop(),
        "leakage state twice": lambda: cell["leakage"].__setitem__(1, {"when": " !A", "value": 1.0}),
        "leakage names no pin": lambda: cell["leakage"].__setitem__(1, {"when": "B", "value": 1.0}),
        "negative leakage": lambda: cell["leakage"][0].update(value=-0.1),
        "arc given twice": lambda: cell["arcs"].append(copy.deepcopy(arc)),
        "unknown key": lambda: cell.update(footprint="inv"),
    }
    changes[label]()


@pytest.mark.parametrize("label", [
    "sense differs", "table missing", "extra table", "index not increasing", "row too short", "value not finite",
    "pin missing", "extra pin", "capacitance missing", "negative capacitance", "leakage state missing",
    "leakage state twice", "leakage names no pin", "negative leakage", "arc given twice", "unknown key",
])
def test_garbled_result_fails(descriptions, label):
    cell = synthetic_cell()
    change_cell(cell, label)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.write(synthetic_header(), [cell], descriptions)
    print(f"{label}: {error.value}")


@pytest.mark.parametrize("label, change", [
    ("threshold missing", lambda header: header["thresholds"].pop("slew_upper_threshold_pct_fall")),
    ("threshold at 100", lambda header: header["thresholds"].update(input_threshold_pct_rise=100.0)),
    ("threshold at 0", lambda header: header["thresholds"].update(slew_lower_threshold_pct_rise=0.0)),
    ("derate at 0", lambda header: header["thresholds"].update(slew_derate_from_library=0.0)),
    ("voltage at 0", lambda header: header.update(voltage=0.0)),
    ("name not a Liberty name", lambda header: header.update(name="tt 1p20v")),
    ("comment of two lines", lambda header: header.update(comment="one\ntwo")),
    ("comment with a quote", lambda header: header.update(comment='a "b"')),
    ("unknown key", lambda header: header.update(corner="tt")),
])
def test_garbled_header_fails(descriptions, label, change):
    header = synthetic_header()
    change(header)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.write(header, [synthetic_cell()], descriptions)
    print(f"{label}: {error.value}")


def test_thresholds_just_inside_the_limits_pass(descriptions):
    header = synthetic_header()
    header["thresholds"].update(slew_lower_threshold_pct_rise=0.01, slew_upper_threshold_pct_rise=99.99)
    text = liberty.write(header, [synthetic_cell()], descriptions)
    print("thresholds of 0.01 and 99.99 % are written")
    assert "slew_lower_threshold_pct_rise : 0.01;" in text and "slew_upper_threshold_pct_rise : 99.99;" in text


@pytest.mark.parametrize("cells", [[], [synthetic_cell("nokit_inv_1")], [synthetic_cell(), synthetic_cell()]])
def test_wrong_cell_list_fails(descriptions, cells):
    print(f"cells {[cell['name'] for cell in cells]} must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.write(synthetic_header(), cells, descriptions)


# Flip-flop

def test_ff_group_and_pins(flop_written):
    cell = group_body(flop_written.read_text(), f"cell ({FLOP})")
    ff = re.search(r"^\s*ff \((\w+), (\w+)\) \{(.*?)\}", cell, re.S | re.M)
    attributes = dict(re.findall(r'(\w+) : "([^"]*)";', ff[3]))
    clocks = [pin for pin in ("CLK", "D", "RESET_B", "Q", "Q_N") if "clock : true;" in group_body(cell, f"pin ({pin})")]
    functions = dict(re.findall(r'pin \((\w+)\) \{[^{}]*?function : "([^"]*)";', cell))
    print(f"ff ({ff[1]}, {ff[2]}) {attributes}, clock pins {clocks}, functions {functions}")
    assert (ff[1], ff[2]) == ("IQ", "IQN")
    assert attributes == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert clocks == ["CLK"]
    assert functions == {"Q": "IQ", "Q_N": "IQN"}
    assert re.findall(r"^\s*pin \((\w+)\)", cell, re.M) == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    assert "area : 52.6176;" in cell and "cell_leakage_power : 72.5;" in cell


def test_every_timing_type_reads_back(flop_written, descriptions):
    groups = timing_groups(flop_written.read_text(), FLOP)
    arcs = {liberty.arc_key(arc): arc for arc in descriptions[FLOP]["arcs"]}
    assert list(groups) == sorted(arcs, key=lambda key: list(descriptions[FLOP]["pins"]).index(key[0]))
    for key, body in groups.items():
        sense = re.search(r"timing_sense : (\w+);", body)
        tables = re.findall(r"(\w+) \(\w+\) \{", body)
        print(f"{key[1]} to {key[0]}: {key[2]}, {sense[1] if sense else 'no sense'}, tables {tables}")
        assert (sense[1] if sense else None) == arcs[key].get("timing_sense")
        assert tables == list(liberty.arc_tables(arcs[key]))


def test_constraint_tables_read_back(flop_written):
    text = flop_written.read_text()
    points = 1 if "1x1" in flop_written.name else 4
    expected = {liberty.arc_key(arc): arc["tables"] for arc in synthetic_flop(points, points)["arcs"]}
    groups = timing_groups(text, FLOP)

    # Read a setup table back
    index_1, index_2, values = read_table(groups[("D", "CLK", "setup_rising")], "fall_constraint")
    table = expected[("D", "CLK", "setup_rising")]["fall_constraint"]
    print(f"setup fall_constraint {len(index_1)}x{len(index_2)}: {values}")
    assert index_1 == pytest.approx(table["index_1"], rel=1e-7)
    assert index_2 == pytest.approx(table["index_2"], rel=1e-7)
    assert len(values) == points
    for row, expected_row in zip(values, table["values"]):
        assert row == pytest.approx(expected_row, rel=1e-7)

    # Read a pulse width table back
    index_1, values = read_pulse_table(groups[("RESET_B", "RESET_B", "min_pulse_width")], "fall_constraint")
    table = expected[("RESET_B", "RESET_B", "min_pulse_width")]["fall_constraint"]
    print(f"RESET_B min_pulse_width fall_constraint at {index_1}: {values}")
    assert index_1 == pytest.approx(table["index_1"], rel=1e-7)
    assert values == pytest.approx(table["values"], rel=1e-7)


def test_templates_are_named_by_shape(flop_written):
    text = flop_written.read_text()
    points = 1 if "1x1" in flop_written.name else 4
    templates = {name: dict(re.findall(r"(variable_\d) : (\w+);", body))
                 for name, body in re.findall(r"lu_table_template \((\w+)\) \{([^}]*)\}", text)}
    print(f"templates {templates}")
    assert templates == {
        "delay_8x7": {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"},
        f"constraint_{points}x{points}": {"variable_1": "constrained_pin_transition",
                                          "variable_2": "related_pin_transition"},
        f"mpw_constraint_{points}": {"variable_1": "constrained_pin_transition"}}
    assert len(re.findall(r"lu_table_template", text)) == 3


def test_mixed_shapes_get_their_own_templates(descriptions):
    cell = synthetic_flop()
    setup_arc(cell)["tables"]["rise_constraint"] = synthetic_constraint(0.04, 2)
    text = liberty.write(synthetic_header("synthetic_ff_tt"), [cell], descriptions)
    names = re.findall(r"lu_table_template \((\w+)\)", text)
    print(f"templates {names}")
    assert sorted(names) == ["constraint_2x2", "constraint_4x4", "delay_8x7", "mpw_constraint_4"]


def test_left_out_constraint_keeps_its_neighbour(descriptions):
    cell = synthetic_flop()
    cell["arcs"].remove(setup_arc(cell))
    text = liberty.write(synthetic_header("synthetic_ff_tt"), [cell], descriptions,
                         left_out=[(FLOP, "D", "CLK", "setup_rising")])
    groups = timing_groups(text, FLOP)
    print(f"setup of D left out, D keeps {[key for key in groups if key[0] == 'D']}")
    assert [key for key in groups if key[0] == "D"] == [("D", "CLK", "hold_rising")]


def change_flop(cell, label):
    setup = setup_arc(cell)["tables"]
    pulse = arc_of(cell, "CLK", "CLK", "min_pulse_width")["tables"]
    changes = {
        "constraint table missing": lambda: setup.pop("fall_constraint"),
        "extra constraint table": lambda: arc_of(cell, "RESET_B", "CLK", "recovery_rising")["tables"].update(
            fall_constraint=synthetic_constraint(0.05)),
        "clear arc with cell_rise": lambda: arc_of(cell, "Q", "RESET_B", "clear")["tables"].update(
            cell_rise=synthetic_table(0.1)),
        "pulse table too long": lambda: pulse["rise_constraint"]["values"].append(0.5),
        "pulse table too short": lambda: pulse["fall_constraint"]["values"].pop(),
        "pulse table of two dimensions": lambda: pulse.update(rise_constraint=synthetic_constraint(0.1)),
        "negative pulse width": lambda: pulse["rise_constraint"]["values"].__setitem__(0, -0.1),
        "constraint value not finite": lambda: setup["rise_constraint"]["values"][1].__setitem__(2, float("inf")),
        "pulse width not finite": lambda: pulse["fall_constraint"]["values"].__setitem__(0, float("nan")),
        "constraint index not increasing": lambda: setup["rise_constraint"]["index_2"].reverse(),
        "constraint with a timing_sense": lambda: setup_arc(cell).update(timing_sense="non_unate"),
        "edge arc without a timing_sense": lambda: arc_of(cell, "Q", "CLK", "rising_edge").pop("timing_sense"),
        "edge table of one point": lambda: arc_of(cell, "Q", "CLK", "rising_edge")["tables"].update(
            cell_rise={"index_1": [0.01], "index_2": [0.001], "values": [[0.2]]}),
        "leakage names an unknown pin": lambda: cell["leakage"][1].update(when="!CLK&D&RESET_B&IQ"),
        "leakage state twice": lambda: cell["leakage"][2].update(when=" !CLK & D&RESET_B&Q&!Q_N"),
    }
    changes[label]()


@pytest.mark.parametrize("label", [
    "constraint table missing", "extra constraint table", "clear arc with cell_rise", "pulse table too long",
    "pulse table too short", "pulse table of two dimensions", "negative pulse width", "constraint value not finite",
    "pulse width not finite", "constraint index not increasing", "constraint with a timing_sense",
    "edge arc without a timing_sense", "edge table of one point", "leakage names an unknown pin",
    "leakage state twice",
])
def test_garbled_flop_result_fails(descriptions, label):
    cell = synthetic_flop()
    change_flop(cell, label)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.write(synthetic_header("synthetic_ff_tt"), [synthetic_cell(), cell], descriptions)
    print(f"{label}: {error.value}")


# Scan flip-flop with set and reset

def synthetic_described(name, description, leakage, offset=0.04, capacitance=0.0021, **extra):
    """Made-up results of a described cell in the bench's units (pF, pW, ns), with a table for every described arc.

    Each table of an arc starts 0.001 above the one before, so no two tables of a cell are alike.
    """
    inputs = [pin for pin, group in description["pins"].items() if group["direction"] == "input"]
    pins = {}
    for number, pin in enumerate(inputs):
        value = capacitance + 0.0002 * number
        pins[pin] = {"capacitance": value, "rise_capacitance": value + 0.0001, "fall_capacitance": value - 0.0001}
    arcs = []
    for number, arc in enumerate(description["arcs"]):
        if arc["timing_type"] == "min_pulse_width":
            table = synthetic_pulse
        elif arc["timing_type"] in liberty.CONSTRAINTS:
            table = synthetic_constraint
        else:
            table = synthetic_table
        kinds = liberty.arc_tables(arc)
        tables = {kind: table(offset + 0.01 * number + 0.001 * step) for step, kind in enumerate(kinds)}
        result = {key: arc[key] for key in ("pin", "related_pin", "timing_type", "timing_sense", "when") if key in arc}
        arcs.append(dict(result, tables=tables))
    return dict({"name": name, "pins": pins, "leakage": leakage, "arcs": arcs}, **extra)


def synthetic_scan_flop(description):
    """A made-up sg13g2_sdfbbp_1 result."""
    leakage = [{"when": "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N", "value": 702.5},
               {"when": "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N", "value": 815.0}]
    return synthetic_described(SCAN, description, leakage, clear_preset=["L", "H"])


def test_result_when_must_match_the_description(descriptions):
    """The benches carry each arc's when into its results; one that differs from the description must fail."""
    cell = synthetic_scan_flop(descriptions[SCAN])
    liberty.write(synthetic_header("synthetic_sdff_tt"), [cell], descriptions)
    for changed in ("SCE&!SCD", None):
        broken = copy.deepcopy(cell)
        arc = next(arc for arc in broken["arcs"] if arc.get("when") == "!SCE&!SCD")
        if changed is None:
            del arc["when"]
        else:
            arc["when"] = changed
        print(f"result when {changed!r} against the description's '!SCE&!SCD' must fail")
        with pytest.raises(liberty.LibertyError, match="when"):
            liberty.write(synthetic_header("synthetic_sdff_tt"), [broken], descriptions)


@pytest.fixture(scope="module")
def scan_written(descriptions, tmp_path_factory):
    cells = [synthetic_cell(), synthetic_scan_flop(descriptions[SCAN])]
    text = liberty.write(synthetic_header("synthetic_sdff_tt"), cells, descriptions)
    path = tmp_path_factory.mktemp("liberty") / "synthetic_sdff_tt.lib"
    path.write_text(text)
    print(f"wrote {len(text.splitlines())} lines to {path}")
    return path


def test_scan_flop_description(descriptions):
    cell = descriptions[SCAN]
    conditions = sorted({arc["when"] for arc in cell["arcs"] if "when" in arc})
    print(f"{SCAN}: ff {cell['ff']}, {len(cell['arcs'])} arcs, conditions {conditions}")
    assert cell["ff"]["clear"] == "!RESET_B" and cell["ff"]["preset"] == "!SET_B"
    assert conditions == ["!SCE&!SCD", "D&!SCD", "SCE&!D"]


def test_when_is_accepted_on_every_arc_kind(descriptions):
    flop = copy.deepcopy(descriptions[FLOP])
    for arc in flop["arcs"]:
        arc["when"] = next(f"!{pin}" for pin in ("D", "RESET_B") if pin not in liberty.arc_key(arc)[:2])
    liberty.check_description(FLOP, flop)
    gate = {"supplies": {"VDD": "primary_power", "VSS": "primary_ground"},
            "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                     "Y": {"direction": "output", "function": "!(A&B)"}},
            "arcs": [{"pin": "Y", "related_pin": "A", "timing_type": "combinational",
                      "timing_sense": "negative_unate", "when": "B"}]}
    liberty.check_description("nokit_nand2_1", gate)
    kinds = sorted({arc["timing_type"] for arc in flop["arcs"] + gate["arcs"]})
    print(f"when is accepted on {kinds}")


@pytest.mark.parametrize("label, when", [
    ("an or", "SCE|SCD"),
    ("a pin twice", "!SCE&SCE"),
    ("an unknown pin", "!SCE&!SCX"),
    ("the arc's own pin", "!SCE&D"),
    ("the arc's related pin", "!SCE&CLK"),
    ("no string", ["!SCE", "!SCD"]),
])
def test_garbled_when_fails(label, when):
    cell = garble(lambda cell: arc_of(cell, "D", "CLK", "setup_rising").update(when=when), SCAN)
    with pytest.raises(liberty.LibertyError, match=rf"{SCAN} arc CLK to D \(setup_rising\)") as error:
        liberty.check_description(SCAN, cell)
    print(f"when with {label}: {error.value}")


@pytest.mark.parametrize("expression", ["!SCE&SCD", "SCD & !SCE"])
def test_when_levels_of_a_conjunction(expression):
    levels = liberty.when_levels(expression)
    print(f"{expression!r}: {levels}")
    assert levels == {"SCE": 0, "SCD": 1}


@pytest.mark.parametrize("expression", ["SCE|SCD", "SCE&!SCE", "!(SCE)", "SCE^SCD", "SCE&", "", None])
def test_when_levels_of_other_expressions_fail(expression):
    with pytest.raises(liberty.LibertyError) as error:
        liberty.when_levels(expression)
    print(error.value)


def test_when_follows_timing_type(scan_written, descriptions):
    groups = timing_groups(scan_written.read_text(), SCAN)
    arcs = descriptions[SCAN]["arcs"]
    assert sorted(groups) == sorted(liberty.arc_key(arc) for arc in arcs)
    for arc in arcs:
        body = groups[liberty.arc_key(arc)]
        found = re.search(r'timing_type : \w+;\s*when : "([^"]*)";', body)
        assert (found[1] if found else None) == arc.get("when"), liberty.arc_key(arc)
        assert body.count("when :") == ("when" in arc)
    print(f"{sum('when' in arc for arc in arcs)} of {len(arcs)} timing groups carry their when after timing_type")


def test_scan_flop_ff_group_reads_back(scan_written):
    cell = group_body(scan_written.read_text(), f"cell ({SCAN})")
    ff = group_body(cell, "ff (IQ, IQN)")
    quoted = dict(re.findall(r'(\w+) : "([^"]*)";', ff))
    levels = dict(re.findall(r"(clear_preset_var\d) : (\w+);", ff))
    print(f"ff (IQ, IQN) {quoted} {levels}")
    assert quoted == {"clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)", "clear": "!RESET_B",
                      "preset": "!SET_B"}
    assert levels == {"clear_preset_var1": "L", "clear_preset_var2": "H"}
    assert ff.index("preset :") < ff.index("clear_preset_var1") < ff.index("clear_preset_var2")


def test_flop_without_preset_has_no_clear_preset(flop_written):
    ff = group_body(group_body(flop_written.read_text(), f"cell ({FLOP})"), "ff (IQ, IQN)")
    print(f"{FLOP} ff: {ff.split()}")
    assert "clear_preset_var" not in ff and "preset" not in ff


@pytest.mark.parametrize("reader", [liberty.read_with_sta, liberty.read_with_yosys])
def test_tools_read_the_scan_flop_library(scan_written, reader):
    cells = reader(scan_written)
    print(f"{reader.__name__} read {cells} from {scan_written.name} with no warning")
    assert sorted(cells) == [CELL, SCAN]


@pytest.mark.parametrize("label, name, levels", [
    ("missing", SCAN, None),
    ("on a flip-flop with a clear only", FLOP, ["L", "H"]),
    ("an unknown letter", SCAN, ["L", "Z"]),
    ("one letter", SCAN, ["L"]),
])
def test_garbled_clear_preset_fails(descriptions, label, name, levels):
    cell = synthetic_scan_flop(descriptions[SCAN]) if name == SCAN else synthetic_flop()
    cell.pop("clear_preset", None)
    if levels is not None:
        cell["clear_preset"] = levels
    with pytest.raises(liberty.LibertyError, match=rf"results of {name}: .*clear_preset") as error:
        liberty.write(synthetic_header("synthetic_sdff_tt"), [cell], descriptions)
    print(f"clear_preset {label}: {error.value}")


def test_clear_preset_in_the_description_fails():
    cell = garble(lambda cell: cell["ff"].update(clear_preset_var1="L", clear_preset_var2="H"), SCAN)
    with pytest.raises(liberty.LibertyError, match="bench results") as error:
        liberty.check_description(SCAN, cell)
    print(f"clear_preset_var in the description: {error.value}")


# Interpolation

HAND_TABLE = {"index_1": [0.01, 0.05, 0.2], "index_2": [0.001, 0.004, 0.02],
              "values": [[1.0, 2.0, 5.0], [1.5, 3.0, 7.0], [2.5, 4.0, 11.0]]}


@pytest.mark.parametrize("slew, load, expected", [
    (0.02, 0.002, 1.5),          # first interval of both axes
    (0.125, 0.012, 6.25),        # last interval of both axes
    (0.125, 0.002, 2.5),         # last interval of the slew, first of the load
    (0.02, 0.012, 3.875),        # first interval of the slew, last of the load
    (0.35, 0.028, 20.0),         # past the upper ends
    (0.0, 0.0, 7 / 12),          # below the lower ends
])
def test_interpolation_by_hand(slew, load, expected):
    found = liberty.interpolate(HAND_TABLE, slew, load)
    print(f"slew {slew} ns, load {load} pF: {found:.12g}, by hand {expected:.12g}")
    assert found == pytest.approx(expected, rel=1e-12)


def test_grid_points_return_the_table_value():
    for i, slew in enumerate(HAND_TABLE["index_1"]):
        for j, load in enumerate(HAND_TABLE["index_2"]):
            assert liberty.interpolate(HAND_TABLE, slew, load) == HAND_TABLE["values"][i][j]
    table = synthetic_table(0.02)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert liberty.interpolate(table, slew, load) == table["values"][i][j]
    print("every grid point returns its table value")


@pytest.mark.parametrize("label, table", [
    ("slew index not increasing", dict(HAND_TABLE, index_1=[0.01, 0.2, 0.05])),
    ("load index repeats a point", dict(HAND_TABLE, index_2=[0.001, 0.001, 0.02])),
    ("negative index", dict(HAND_TABLE, index_1=[-0.01, 0.05, 0.2])),
    ("one point", {"index_1": [0.01], "index_2": [0.001, 0.004, 0.02], "values": [[1.0, 2.0, 5.0]]}),
    ("a row too many", dict(HAND_TABLE, values=HAND_TABLE["values"] + [[1.0, 1.0, 1.0]])),
    ("a short row", dict(HAND_TABLE, values=[[1.0, 2.0], [1.5, 3.0, 7.0], [2.5, 4.0, 11.0]])),
    ("a text value", dict(HAND_TABLE, values=[["1", 2.0, 5.0], [1.5, 3.0, 7.0], [2.5, 4.0, 11.0]])),
    ("no values", {"index_1": [0.01, 0.05], "index_2": [0.001, 0.004]}),
])
def test_garbled_table_fails(label, table):
    print(f"{label}: must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.interpolate(table, 0.02, 0.002)


# Area

def test_inverter_area_from_the_lef():
    found = liberty.area(CELL)
    print(f"{CELL}: {found} um2, LEF line SIZE 1.44 BY 3.78")
    assert found == pytest.approx(1.44 * 3.78, rel=1e-12)


def test_absent_cell_fails():
    print("nokit_inv_1 is no MACRO of the LEF and must fail")
    with pytest.raises(liberty.LibertyError, match="no MACRO nokit_inv_1"):
        liberty.area("nokit_inv_1")


@pytest.mark.parametrize("size", ["SIZE 1.44 3.78 ;", "SIZE 1.44 BY x ;", "SIZE 0 BY 3.78 ;", None])
def test_garbled_lef_fails(tmp_path, size):
    lef = tmp_path / "cells.lef"
    lines = ["MACRO nokit_inv_1", "  CLASS CORE ;"] + ([f"  {size}"] if size else []) + ["END nokit_inv_1"]
    lef.write_text("\n".join(lines) + "\n")
    print(f"LEF with {size!r} must fail")
    with pytest.raises(liberty.LibertyError):
        liberty.area("nokit_inv_1", lef)
    with pytest.raises(liberty.LibertyError):
        liberty.area("nokit_inv_1", tmp_path / "absent.lef")


# Reading back with the tools

def test_opensta_reads_the_library(written):
    cells = liberty.read_with_sta(written)
    print(f"OpenSTA read {cells} with no warning")
    assert cells == [CELL]


def test_yosys_reads_the_library(written):
    cells = liberty.read_with_yosys(written)
    print(f"Yosys read {cells} with no warning")
    assert cells == [CELL]


@pytest.mark.parametrize("reader", [liberty.read_with_sta, liberty.read_with_yosys])
def test_tools_read_the_flop_library(flop_written, reader):
    cells = reader(flop_written)
    print(f"{reader.__name__} read {cells} from {flop_written.name} with no warning")
    assert sorted(cells) == [FLOP, CELL]


@pytest.mark.parametrize("reader", [liberty.read_with_sta, liberty.read_with_yosys])
def test_tools_reject_a_truncated_library(written, tmp_path, reader):
    text = written.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:text.index("cell (")] + "cell (sg13g2_inv_1) {\n  area : 5.4432\n}\n")
    with pytest.raises(liberty.LibertyError) as error:
        reader(broken)
    print(f"{reader.__name__} on a truncated library: {str(error.value).splitlines()[0]}")


def test_opensta_warning_fails(written, tmp_path):
    warned = tmp_path / "warned.lib"
    warned.write_text(written.read_text().replace("negative_unate", "sideways_unate"))
    with pytest.raises(liberty.LibertyError, match="Warning") as error:
        liberty.read_with_sta(warned)
    warning = next(line for line in str(error.value).splitlines() if "Warning" in line)
    print(f"OpenSTA warning fails the read: {warning}")


@pytest.mark.parametrize("reader", [liberty.read_with_sta, liberty.read_with_yosys])
def test_missing_tool_or_file_fails(written, tmp_path, monkeypatch, reader):
    with pytest.raises(liberty.LibertyError):
        reader(tmp_path / "absent.lib")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match="not on PATH"):
        reader(written)
    print(f"{reader.__name__} fails without a file and without its tool")


# Committed sample libraries

@pytest.mark.parametrize("library", ["liberty/sample/afring_psp_tt.lib", "liberty/sample/afring_katto_tt.lib"])
def test_committed_flip_flop_reads_back(library):
    """The written ff group, pins and timing types of sg13g2_dfrbp_1 as the description gives them."""
    from pathlib import Path

    text = Path(library).read_text()
    cell = text[text.index("cell (sg13g2_dfrbp_1)"):]
    ff = re.search(r"ff \((\w+), (\w+)\) \{(.*?)\}", cell, re.S)
    print(f"{library}: ff ({ff[1]}, {ff[2]}) {ff[3].split()}")
    assert (ff[1], ff[2]) == ("IQ", "IQN")
    assert dict(re.findall(r'(\w+) : "([^"]+)";', ff[3])) == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    pins = dict(re.findall(r"(?<!pg_)pin \((\w+)\) \{(.*?)\n    \}", cell, re.S))
    assert list(pins) == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    assert "clock : true;" in pins["CLK"] and "clock" not in pins["D"]
    assert 'function : "IQ";' in pins["Q"] and 'function : "IQN";' in pins["Q_N"]
    kinds = {pin: re.findall(r'related_pin : "(\w+)";\s*timing_type : (\w+);', body) for pin, body in pins.items()}
    print(kinds)
    assert set(kinds["Q"]) == {("CLK", "rising_edge"), ("RESET_B", "clear")}
    assert set(kinds["Q_N"]) == {("CLK", "rising_edge"), ("RESET_B", "preset")}
    assert ("CLK", "min_pulse_width") in kinds["CLK"] and ("RESET_B", "min_pulse_width") in kinds["RESET_B"]
    if "katto" not in library:
        assert set(kinds["D"]) == {("CLK", "setup_rising"), ("CLK", "hold_rising")}
        assert {("CLK", "recovery_rising"), ("CLK", "removal_rising")} <= set(kinds["RESET_B"])


def test_empty_leakage_leaves_leakage_out(descriptions):
    cell = synthetic_cell()
    cell["leakage"] = []
    text = liberty.write(synthetic_header(), [cell], descriptions)
    print("a cell with an empty leakage list is written without leakage")
    assert "cell_leakage_power" not in text and "leakage_power ()" not in text and "cell (sg13g2_inv_1)" in text
