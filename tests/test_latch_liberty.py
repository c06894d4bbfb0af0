"""Latch and clock-gate Liberty tests"""

import copy

import pytest

from afring import liberty
from test_liberty import FLOP

LATCH = "sg13g2_dlhq_1"
RESET_LATCH = "sg13g2_dllrq_1"
GATE = "sg13g2_slgcp_1"


@pytest.fixture(scope="module")
def descriptions():
    return liberty.load_descriptions()


def garble(name, change):
    cell = copy.deepcopy(liberty.load_descriptions()[name])
    change(cell)
    return cell


def must_fail_description(name, cell, label, message):
    with pytest.raises(liberty.LibertyError, match=message) as error:
        liberty.check_description(name, cell)
    print(f"{label}: {error.value}")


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
    ("style in the description", lambda cell: cell["clock_gate"].update(style="latch_posedge_precontrol"), "unknown style"),
    ("attributes without a clock_gate group", lambda cell: cell.pop("clock_gate"), "need a clock_gate group"),
    ("latch and clock_gate", lambda cell: cell.update(latch={"state": ["IL", "ILN"], "enable": "CLK",
                                                             "data_in": "GATE"}), "at most one"),
])
def test_garbled_gate_description_fails(label, change, message):
    must_fail_description(GATE, garble(GATE, change), label, message)


def test_gate_attribute_in_a_flop_fails():
    cell = garble(FLOP, lambda cell: cell["pins"]["CLK"].update(clock_gate_clock_pin=True))
    must_fail_description(FLOP, cell, "clock_gate_clock_pin in a flip-flop", "need a clock_gate group")
