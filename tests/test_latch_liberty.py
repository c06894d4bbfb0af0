"""Latch and clock-gate Liberty tests"""

import copy
import re

import pytest

from afring.cell import characterise, liberty
from test_liberty import (CELL, FLOP, group_body, read_pulse_table, read_table, synthetic_cell, synthetic_described,
                          synthetic_flop, synthetic_header, timing_groups)

LATCH = "sg13g2_dlhq_1"
RESET_LATCH = "sg13g2_dllrq_1"
GATE = "sg13g2_slgcp_1"
PRECONTROL, POSTCONTROL = liberty.CLOCK_GATE_STYLES
KINDS = {CELL: "combinational", FLOP: "flip_flop", LATCH: "latch", RESET_LATCH: "latch", GATE: "clock_gate"}


@pytest.fixture(scope="module")
def descriptions():
    return liberty.load_descriptions()


def synthetic_latch(description):
    """A made-up sg13g2_dlhq_1 result."""
    leakage = [{"when": "!D&!GATE&!Q", "value": 41.7}, {"when": "D&GATE&Q", "value": 53.2}]
    return synthetic_described(LATCH, description, leakage, offset=0.31, capacitance=0.0017)


def synthetic_reset_latch(description, name=RESET_LATCH, **extra):
    """A made-up sg13g2_dllrq_1 result."""
    leakage = [{"when": "!D&GATE_N&RESET_B&!Q", "value": 47.9}, {"when": "D&!GATE_N&RESET_B&Q", "value": 58.6},
               {"when": "!RESET_B&!Q", "value": 44.3}]
    return synthetic_described(name, description, leakage, offset=0.52, capacitance=0.0019, **extra)


def synthetic_gate(description, style=PRECONTROL):
    """A made-up sg13g2_slgcp_1 result of one style."""
    leakage = [{"when": "!CLK&GATE&!SCE&!GCLK", "value": 63.1}, {"when": "CLK&GATE&!SCE&GCLK", "value": 71.4},
               {"when": "!GATE&!SCE&!GCLK", "value": 66.8}]
    return synthetic_described(GATE, description, leakage, offset=0.73, capacitance=0.0023, clock_gate=style)


def gate_cells(descriptions, style=PRECONTROL, names=tuple(KINDS)):
    """Made-up results of the inverter, flip-flop, both latches and the clock gate, or of some of them."""
    cells = {CELL: synthetic_cell(), FLOP: synthetic_flop(), LATCH: synthetic_latch(descriptions[LATCH]),
             RESET_LATCH: synthetic_reset_latch(descriptions[RESET_LATCH]),
             GATE: synthetic_gate(descriptions[GATE], style)}
    return [cells[name] for name in names]


def write_gate_library(folder, descriptions, style=PRECONTROL, names=tuple(KINDS)):
    name = f"synthetic_{style.split('_')[-1]}_tt"
    text = liberty.write(synthetic_header(name), gate_cells(descriptions, style, names), descriptions)
    path = folder / f"{name}.lib"
    path.write_text(text)
    print(f"wrote {len(text.splitlines())} lines with {', '.join(names)} to {path}")
    return path


@pytest.fixture(scope="module", params=liberty.CLOCK_GATE_STYLES)
def gate_written(request, descriptions, tmp_path_factory):
    return write_gate_library(tmp_path_factory.mktemp("liberty"), descriptions, request.param)


def lef_of(folder, name):
    """A LEF with one made-up macro."""
    path = folder / "nokit.lef"
    path.write_text(f"MACRO {name}\n  SIZE 3.84 BY 3.78 ;\nEND {name}\n")
    return path


def garble(name, change):
    cell = copy.deepcopy(liberty.load_descriptions()[name])
    change(cell)
    return cell


def must_fail_description(name, cell, label, message):
    with pytest.raises(liberty.LibertyError, match=message) as error:
        liberty.check_description(name, cell)
    print(f"{label}: {error.value}")


def cell_of(text, name):
    return group_body(text, f"cell ({name})")


def statetable(text):
    """Inputs, state and rows of the first statetable of a Liberty text."""
    found = re.search(r'statetable \("([^"]*)", "(\w+)"\) \{\s*table : "(.*?)";\s*\}', text, re.S)
    assert found, "no statetable"
    rows = [re.sub(r"\s+", " ", row.replace("\\", "")).strip() for row in found[3].split(",")]
    return found[1], found[2], rows


# Descriptions

def test_latch_and_gate_descriptions_load(descriptions):
    for name in (LATCH, RESET_LATCH, GATE):
        group = next(key for key in liberty.STORAGE if key in descriptions[name])
        print(f"{name}: {group} {descriptions[name][group]}, pins {list(descriptions[name]['pins'])}")
    assert descriptions[LATCH]["latch"] == {"state": ["IQ", "IQN"], "enable": "GATE", "data_in": "D"}
    assert descriptions[RESET_LATCH]["latch"] == {"state": ["IQ", "IQN"], "enable": "!GATE_N", "data_in": "D",
                                                  "clear": "!RESET_B"}
    assert descriptions[GATE]["clock_gate"] == {"state": "IQ"}
    marked = {key: [pin for pin, group in descriptions[GATE]["pins"].items() if group.get(key)]
              for key in liberty.CLOCK_GATE_PINS}
    assert marked == {"clock_gate_clock_pin": ["CLK"], "clock_gate_enable_pin": ["GATE"],
                      "clock_gate_test_pin": ["SCE"], "clock_gate_out_pin": ["GCLK"]}
    assert "function" not in descriptions[GATE]["pins"]["GCLK"]


@pytest.mark.parametrize("label, name, change, message", [
    ("no enable", LATCH, lambda cell: cell["latch"].pop("enable"), "missing enable"),
    ("enable of two pins", LATCH, lambda cell: cell["latch"].update(enable="GATE&D"), "not one input pin"),
    ("enable of an output", LATCH, lambda cell: cell["latch"].update(enable="Q"), "not input pins"),
    ("enable not a string", LATCH, lambda cell: cell["latch"].update(enable=["GATE"]), "not a Liberty boolean"),
    ("data_in names a state", LATCH, lambda cell: cell["latch"].update(data_in="IQ"), "not input pins"),
    ("clear_preset_var in the description", RESET_LATCH,
     lambda cell: cell["latch"].update(clear_preset_var1="L", clear_preset_var2="H"), "bench results"),
    ("state clashes with a pin", LATCH, lambda cell: cell["latch"].update(state=["IQ", "Q"]), "clashes"),
    ("one state", LATCH, lambda cell: cell["latch"].update(state=["IQ"]), "two different"),
    ("ff key in a latch", LATCH, lambda cell: cell["latch"].update(next_state="D"), "unknown next_state"),
    ("latch and ff", LATCH, lambda cell: cell.update(ff={"state": ["IR", "IRN"], "clocked_on": "GATE",
                                                        "next_state": "D"}), "at most one"),
    ("latch not a table", LATCH, lambda cell: cell.update(latch="GATE"), "expected a table"),
])
def test_garbled_latch_description_fails(label, name, change, message):
    must_fail_description(name, garble(name, change), label, message)


def move(cell, key, source, target):
    cell["pins"][source].pop(key)
    cell["pins"][target][key] = True


@pytest.mark.parametrize("label, change, message", [
    ("two enable pins", lambda cell: cell["pins"]["SCE"].update(clock_gate_enable_pin=True),
     r"exactly one pin with clock_gate_enable_pin, has \['GATE', 'SCE'\]"),
    ("output pin attribute false", lambda cell: cell["pins"]["GCLK"].update(clock_gate_out_pin=False,
                                                                             function="CLK"),
     "clock_gate_out_pin may only be given as true"),
    ("output pin attribute left out", lambda cell: [cell["pins"]["GCLK"].pop("clock_gate_out_pin"),
                                                    cell["pins"]["GCLK"].update(function="CLK")],
     r"exactly one pin with clock_gate_out_pin, has \[\]"),
    ("test pin attribute on the output", lambda cell: move(cell, "clock_gate_test_pin", "SCE", "GCLK"),
     "clock_gate_test_pin may only be given as true, and only on an input pin"),
    ("output pin attribute on an input", lambda cell: [move(cell, "clock_gate_out_pin", "GCLK", "SCE"),
                                                       cell["pins"]["GCLK"].update(function="CLK")],
     "clock_gate_out_pin may only be given as true, and only on an output pin"),
    ("enable attribute as a string", lambda cell: cell["pins"]["GATE"].update(clock_gate_enable_pin="true"),
     "may only be given as true"),
    ("function on the output", lambda cell: cell["pins"]["GCLK"].update(function="CLK&GATE"), "no function"),
    ("pin with no part in the gate", lambda cell: cell["pins"].update(D={"direction": "input"}),
     r"pins \['D'\] have no part in the clock gate"),
    ("clock pin without clock", lambda cell: cell["pins"]["CLK"].pop("clock"), "needs clock"),
    ("state clashes with a pin", lambda cell: cell["clock_gate"].update(state="GCLK"), "of its own"),
    ("state clashes with a supply", lambda cell: cell["clock_gate"].update(state="VDD"), "of its own"),
    ("style in the description", lambda cell: cell["clock_gate"].update(style=PRECONTROL), "unknown style"),
    ("attributes without a clock_gate group", lambda cell: cell.pop("clock_gate"), "need a clock_gate group"),
    ("latch and clock_gate", lambda cell: cell.update(latch={"state": ["IL", "ILN"], "enable": "CLK",
                                                             "data_in": "GATE"}), "at most one"),
])
def test_garbled_gate_description_fails(label, change, message):
    must_fail_description(GATE, garble(GATE, change), label, message)


def test_gate_attribute_in_a_flop_fails():
    cell = garble(FLOP, lambda cell: cell["pins"]["CLK"].update(clock_gate_clock_pin=True))
    must_fail_description(FLOP, cell, "clock_gate_clock_pin in a flip-flop", "need a clock_gate group")


# Latch groups

def test_latch_groups_read_back(gate_written):
    text = gate_written.read_text()
    expected = {LATCH: {"enable": "GATE", "data_in": "D"},
                RESET_LATCH: {"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}}
    for name, attributes in expected.items():
        cell = cell_of(text, name)
        latch = group_body(cell, "latch (IQ, IQN)")
        print(f"{name}: latch (IQ, IQN) {latch.split()}")
        assert dict(re.findall(r'(\w+) : "([^"]*)";', latch)) == attributes
        assert re.findall(r"(\w+) :", latch) == list(attributes)
        assert "clear_preset_var" not in latch and "ff (" not in cell and "statetable" not in cell


def latch_with_preset(descriptions):
    """sg13g2_dllrq_1 with a made-up SET_B pin that presets the latch."""
    description = copy.deepcopy(descriptions[RESET_LATCH])
    pins = description["pins"]
    description["pins"] = {"D": pins["D"], "GATE_N": pins["GATE_N"], "RESET_B": pins["RESET_B"],
                           "SET_B": {"direction": "input"}, "Q": pins["Q"]}
    description["latch"]["preset"] = "!SET_B"
    liberty.check_description("nokit_dllsrq_1", description)
    return description


def test_latch_clear_preset_reads_back(descriptions, tmp_path):
    description = latch_with_preset(descriptions)
    cell = synthetic_reset_latch(description, "nokit_dllsrq_1", clear_preset=["H", "L"])
    text = liberty.write(synthetic_header("synthetic_latch_tt"), [cell], {"nokit_dllsrq_1": description},
                         lef=lef_of(tmp_path, "nokit_dllsrq_1"))
    latch = group_body(text, "latch (IQ, IQN)")
    print(f"latch with clear and preset: {latch.split()}")
    assert re.findall(r"(\w+) :", latch) == ["enable", "data_in", "clear", "preset", "clear_preset_var1",
                                             "clear_preset_var2"]
    assert dict(re.findall(r"(clear_preset_var\d) : (\w+);", latch)) == {"clear_preset_var1": "H",
                                                                          "clear_preset_var2": "L"}


@pytest.mark.parametrize("label, preset, levels", [
    ("clear_preset missing", True, None),
    ("an unknown letter", True, ["H", "Z"]),
    ("clear_preset on a latch with a clear only", False, ["H", "L"]),
])
def test_garbled_latch_clear_preset_fails(descriptions, tmp_path, label, preset, levels):
    description = latch_with_preset(descriptions) if preset else descriptions[RESET_LATCH]
    extra = {"clear_preset": levels} if levels else {}
    cell = synthetic_reset_latch(description, "nokit_dllsrq_1", **extra)
    with pytest.raises(liberty.LibertyError, match="clear_preset") as error:
        liberty.write(synthetic_header("synthetic_latch_tt"), [cell], {"nokit_dllsrq_1": description},
                      lef=lef_of(tmp_path, "nokit_dllsrq_1"))
    print(f"{label}: {error.value}")


# Clock gate

@pytest.mark.parametrize("style, inputs, rows, function", [
    (PRECONTROL, "CLK GATE SCE", ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"],
     "CLK&IQ"),
    (POSTCONTROL, "CLK GATE", ["L L : - : L", "L H : - : H", "H - : - : N"], "CLK&(IQ|SCE)"),
])
def test_gate_style_reads_back(descriptions, style, inputs, rows, function):
    text = liberty.write(synthetic_header(), [synthetic_gate(descriptions[GATE], style)], descriptions)
    cell = cell_of(text, GATE)
    found = statetable(cell)
    print(f"{style}: statetable ({found[0]}, {found[1]}) {found[2]}")
    assert f'clock_gating_integrated_cell : "{style}";' in cell
    assert found == (inputs, "IQ", rows)
    assert f'state_function : "{function}";' in group_body(cell, "pin (GCLK)")


def test_gate_pins_read_back(gate_written):
    cell = cell_of(gate_written.read_text(), GATE)
    pins = re.findall(r"^\s*pin \((\w+)\) \{", cell, re.M)
    internal = group_body(cell, "pin (IQ)")
    print(f"pins {pins}, internal pin {internal.split()}")
    assert pins == ["IQ", "CLK", "GATE", "SCE", "GCLK"]
    assert internal.split() == ["direction", ":", "internal;", "internal_node", ":", '"IQ";']
    for pin, key in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"),
                     ("SCE", "clock_gate_test_pin"), ("GCLK", "clock_gate_out_pin")):
        body = group_body(cell, f"pin ({pin})")
        assert re.findall(r"(clock_gate_\w+) : true;", body) == [key], pin
    output = group_body(cell, "pin (GCLK)")
    assert "function :" not in output.replace("state_function :", "")
    assert output.count("state_function :") == 1 and cell.count("clock_gating_integrated_cell") == 1


def renamed_gate(descriptions):
    """sg13g2_slgcp_1 with its pins and state renamed, and no arcs."""
    names = {"CLK": "CK", "GATE": "EN", "SCE": "TE", "GCLK": "ECK"}
    description = copy.deepcopy(descriptions[GATE])
    description["pins"] = {names[pin]: group for pin, group in description["pins"].items()}
    description["clock_gate"]["state"] = "LATCHED"
    description["arcs"] = []
    liberty.check_description("nokit_icg_1", description)
    return description


@pytest.mark.parametrize("style, header, rows, function", [
    (PRECONTROL, "CK EN TE", 5, "CK&LATCHED"),
    (POSTCONTROL, "CK EN", 3, "CK&(LATCHED|TE)"),
])
def test_gate_follows_the_pin_names(descriptions, tmp_path, style, header, rows, function):
    description = renamed_gate(descriptions)
    pins = {pin: {"capacitance": 0.0031, "rise_capacitance": 0.0032, "fall_capacitance": 0.0030}
            for pin in ("CK", "EN", "TE")}
    cell = {"name": "nokit_icg_1", "pins": pins, "leakage": [], "arcs": [], "clock_gate": style}
    text = liberty.write(synthetic_header(), [cell], {"nokit_icg_1": description}, lef=lef_of(tmp_path, "nokit_icg_1"))
    inputs, state, found = statetable(text)
    print(f"{style}: statetable ({inputs}, {state}) of {len(found)} rows, ECK {function}")
    assert (inputs, state, len(found)) == (header, "LATCHED", rows)
    assert f'state_function : "{function}";' in text and "pin (LATCHED) {" in text


@pytest.mark.parametrize("label, name, style", [
    ("style missing", GATE, None),
    ("negative-edge style", GATE, "latch_negedge_precontrol"),
    ("style without test control", GATE, "latch_posedge"),
    ("style not a string", GATE, ["latch_posedge_precontrol"]),
    ("style on a latch", LATCH, PRECONTROL),
    ("style on an inverter", CELL, PRECONTROL),
])
def test_garbled_gate_style_fails(descriptions, label, name, style):
    cell = {GATE: synthetic_gate(descriptions[GATE]), LATCH: synthetic_latch(descriptions[LATCH]),
            CELL: synthetic_cell()}[name]
    cell.pop("clock_gate", None)
    if style is not None:
        cell["clock_gate"] = style
    with pytest.raises(liberty.LibertyError, match=rf"results of {name}: clock_gate") as error:
        liberty.write(synthetic_header(), [cell], descriptions)
    print(f"{label}: {error.value}")


# Leakage and arcs

@pytest.mark.parametrize("name, when", [(LATCH, "GATE&Q"), (RESET_LATCH, "!RESET_B&!Q"), (GATE, "CLK&GCLK")])
def test_leakage_may_name_every_pin(descriptions, name, when):
    cell = gate_cells(descriptions, names=(name,))[0]
    cell["leakage"] = [{"when": when, "value": 12.5}]
    text = liberty.write(synthetic_header(), [cell], descriptions)
    print(f"{name}: leakage when {when!r} written")
    assert f'when : "{when}";' in text


@pytest.mark.parametrize("name, when", [(LATCH, "GATE&IQ"), (GATE, "CLK&IQ"), (RESET_LATCH, "RESET_B&Q_N")])
def test_leakage_naming_no_pin_fails(descriptions, name, when):
    cell = gate_cells(descriptions, names=(name,))[0]
    cell["leakage"][0]["when"] = when
    with pytest.raises(liberty.LibertyError, match="leakage when") as error:
        liberty.write(synthetic_header(), [cell], descriptions)
    print(f"{name}: {error.value}")


@pytest.mark.parametrize("name", [LATCH, RESET_LATCH, GATE])
def test_every_arc_reads_back(gate_written, descriptions, name):
    groups = timing_groups(gate_written.read_text(), name)
    arcs = {liberty.arc_key(arc): arc for arc in descriptions[name]["arcs"]}
    assert sorted(groups) == sorted(arcs)
    for key, body in groups.items():
        sense = re.search(r"timing_sense : (\w+);", body)
        when = re.search(r'when : "([^"]*)";', body)
        tables = re.findall(r"(\w+) \(\w+\) \{", body)
        print(f"{name} {key[1]} to {key[0]}: {key[2]}, {sense[1] if sense else 'no sense'}, tables {tables}")
        assert (sense[1] if sense else None) == arcs[key].get("timing_sense")
        assert (when[1] if when else None) == arcs[key].get("when")
        assert tables == list(liberty.arc_tables(arcs[key]))


def test_tables_read_back(gate_written, descriptions):
    text = gate_written.read_text()
    expected = {(cell["name"], *liberty.arc_key(arc)): arc["tables"]
                for cell in gate_cells(descriptions) for arc in cell["arcs"]}
    read = []
    for name, key, kind in ((RESET_LATCH, ("Q", "RESET_B", "clear"), "cell_fall"),
                            (LATCH, ("Q", "D", "combinational"), "rise_transition"),
                            (GATE, ("GCLK", "CLK", "combinational"), "cell_rise"),
                            (GATE, ("SCE", "CLK", "hold_rising"), "fall_constraint"),
                            (RESET_LATCH, ("D", "GATE_N", "setup_rising"), "rise_constraint")):
        table = expected[(name, *key)][kind]
        index_1, index_2, values = read_table(timing_groups(text, name)[key], kind)
        print(f"{name} {key[1]} to {key[0]} {kind}: first row {values[0][:3]}")
        assert index_1 == pytest.approx(table["index_1"], rel=1e-7)
        assert index_2 == pytest.approx(table["index_2"], rel=1e-7)
        for row, expected_row in zip(values, table["values"], strict=True):
            assert row == pytest.approx(expected_row, rel=1e-7)
        read.append(values[0][0])
    index_1, values = read_pulse_table(timing_groups(text, LATCH)[("GATE", "GATE", "min_pulse_width")],
                                       "rise_constraint")
    assert values == pytest.approx(expected[(LATCH, "GATE", "GATE", "min_pulse_width")]["rise_constraint"]["values"])
    read.append(values[0])
    print(f"first values read back {read}")
    assert len(set(read)) == len(read)


# Reading back with the tools

@pytest.mark.parametrize("reader", [liberty.read_with_sta, liberty.read_with_yosys])
def test_tools_read_the_gate_library(gate_written, reader):
    cells = reader(gate_written)
    print(f"{reader.__name__} read {cells} from {gate_written.name} with no warning")
    assert sorted(cells) == sorted(KINDS)


def test_opensta_sees_latches_and_the_clock_gate(gate_written):
    kinds = liberty.cell_kinds_with_sta(gate_written)
    print(f"OpenSTA kinds in {gate_written.name}: {kinds}")
    assert kinds == dict(sorted(KINDS.items()))


def test_opensta_kinds_without_the_gate_attribute(gate_written, tmp_path):
    """A clock gate written without clock_gating_integrated_cell is no clock gate to OpenSTA."""
    plain = tmp_path / "plain.lib"
    plain.write_text(re.sub(r"\n\s*clock_gating_integrated_cell : \"\w+\";", "", gate_written.read_text()))
    kinds = liberty.cell_kinds_with_sta(plain)
    print(f"without clock_gating_integrated_cell: {kinds[GATE]}")
    assert kinds[GATE] == "combinational" and kinds[LATCH] == "latch"


def test_opensta_kinds_fail_on_a_warning_or_a_missing_input(gate_written, tmp_path, monkeypatch):
    warned = tmp_path / "warned.lib"
    warned.write_text(gate_written.read_text().replace('statetable ("CLK GATE', 'statetable ("CK GATE'))
    with pytest.raises(liberty.LibertyError, match="Warning") as error:
        liberty.cell_kinds_with_sta(warned)
    print(f"statetable naming no pin: {next(line for line in str(error.value).splitlines() if 'Warning' in line)}")
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.cell_kinds_with_sta(tmp_path / "absent.lib")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match="not on PATH"):
        liberty.cell_kinds_with_sta(gate_written)
    print("a missing library or OpenSTA fails")


# Reading back in afring characterise

def test_characterise_reads_every_group_back(gate_written, descriptions):
    characterise.read_back_kinds(gate_written, descriptions)
    wrong = copy.deepcopy(descriptions)
    wrong[LATCH] = dict(wrong[LATCH], ff=wrong[LATCH].pop("latch"))
    print("a latch described as a flip-flop must fail")
    with pytest.raises(liberty.LibertyError, match=f"reads {LATCH} .* as latch, and its description makes it flip_flop"):
        characterise.read_back_kinds(gate_written, wrong)


def test_characterise_maps_the_gated_design(gate_written, descriptions, tmp_path):
    counts = characterise.map_gated(gate_written, descriptions, tmp_path / "mapped.v")
    print(f"gated design mapped to {counts}")
    assert {GATE, LATCH, RESET_LATCH, FLOP} <= set(counts) and (tmp_path / "mapped.v").is_file()


def test_characterise_names_a_library_without_a_latch(descriptions, tmp_path, capsys):
    path = write_gate_library(tmp_path, descriptions, names=(CELL, FLOP, GATE))
    assert characterise.map_gated(path, descriptions, tmp_path / "mapped.v") is None
    assert "not mapped" in capsys.readouterr().err and not (tmp_path / "mapped.v").exists()
