"""Liberty writer"""

import bisect
import collections
import copy
import itertools
import json
import math
import numbers
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from decimal import Decimal
from pathlib import Path

from ..spice import kit as kits
from . import waveform

DESCRIPTIONS = Path(__file__).with_name("cells.toml")
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
GENERATOR = "afring.cell.liberty"

# library names of the two model sets
LIBRARIES = {"psp": "afring_psp", "compact": "afring_katto"}

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
HEADER_KEYS = ("name", "voltage", "temperature", "process", "thresholds", "comment")
UNITS = ('time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1uA";', "capacitive_load_unit (1, pf);",
         'leakage_power_unit : "1pW";', 'pulling_resistance_unit : "1kohm";')

DIRECTIONS = ("input", "output")
PG_TYPES = ("primary_power", "primary_ground")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# Tables of each delay timing type
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_TABLES = {"combinational": DELAY_TABLES, "rising_edge": DELAY_TABLES, "falling_edge": DELAY_TABLES,
                 "clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}

# Constraint timing types, whose tables the description lists
CONSTRAINTS = tuple(f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal")
                    for edge in ("rising", "falling")) + ("min_pulse_width",)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
FF_KEYS = ("clocked_on", "next_state", "clear", "preset")
LATCH_KEYS = ("enable", "data_in", "clear", "preset")
STORAGE = ("ff", "latch", "clock_gate")
CLOCK_GATE_PINS = {"clock_gate_clock_pin": "input", "clock_gate_enable_pin": "input", "clock_gate_test_pin": "input",
                   "clock_gate_out_pin": "output"}
CLOCK_GATE_STYLES = ("latch_posedge_precontrol", "latch_posedge_postcontrol")
CLEAR_PRESET_KEYS = ("clear_preset_var1", "clear_preset_var2")
CLEAR_PRESET_LEVELS = ("L", "H", "N", "T", "X")

# Template prefix and axes of each kind of table
DELAY = ("delay", ("input_net_transition", "total_output_net_capacitance"))
CONSTRAINT = ("constraint", ("constrained_pin_transition", "related_pin_transition"))
PULSE_WIDTH = ("mpw_constraint", ("constrained_pin_transition",))

SIGNIFICANT = 8
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")
EXPRESSION = re.compile(r"^[A-Za-z0-9_!'&*|+^() ]+$")
MESSAGE = re.compile(r"^\s*(warning|error)", re.I | re.M)
CELL_GROUP = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", re.M)

PADDING = "afring_padding_"
YOSYS_TIMEOUT = 600
STA_TIMEOUT = 120


class LibertyError(ValueError):
    pass


def number(value, where):
    """A finite number as a plain decimal with SIGNIFICANT significant digits."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LibertyError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not finite")
    text = format(Decimal(format(value, f".{SIGNIFICANT}g")), "f")
    return "0" if text == "-0" else text


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(float(value)):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return float(value)


def check_keys(group, required, where, optional=()):
    if not isinstance(group, dict):
        raise LibertyError(f"{where}: expected a table, got {type(group).__name__}")
    missing = [key for key in required if key not in group]
    extra = [key for key in group if key not in required and key not in optional]
    if missing or extra:
        problems = ([f"missing {', '.join(missing)}"] if missing else []) + \
                   ([f"unknown {', '.join(map(str, extra))}"] if extra else [])
        raise LibertyError(f"{where}: {' and '.join(problems)}")


def check_expression(text, names, where, what="input pins of the cell"):
    """A Liberty boolean expression over the given names."""
    if not isinstance(text, str) or not EXPRESSION.match(text):
        raise LibertyError(f"{where}: {text!r} is not a Liberty boolean expression")
    unknown = sorted(set(WORD.findall(text)) - set(names))
    if unknown:
        raise LibertyError(f"{where}: {text!r} names {unknown}, which are not {what}")


def when_levels(expression):
    """Level of each pin in a when condition such as "!SCE&!SCD", which must be pins or inverted pins joined by &."""
    if not isinstance(expression, str) or not expression.strip():
        raise LibertyError(f"when {expression!r} is not a condition")
    levels = {}
    for literal in expression.split("&"):
        found = LITERAL.fullmatch(literal)
        if not found:
            raise LibertyError(f"when {expression!r} is not a conjunction of pins and inverted pins")
        if found[2] in levels:
            raise LibertyError(f"when {expression!r} names {found[2]} twice")
        levels[found[2]] = 0 if found[1] else 1
    return levels


# Cell descriptions

def check_description(name, cell, where="cells.toml"):
    where = f"{where}: cell {name}"
    if not NAME.match(name):
        raise LibertyError(f"{where}: not a Liberty name")
    check_keys(cell, ("supplies", "pins", "arcs"), where, optional=STORAGE)
    groups = [group for group in STORAGE if group in cell]
    if len(groups) > 1:
        raise LibertyError(f"{where}: a cell holds at most one of {STORAGE}, this one {groups}")

    # Check the supplies
    supplies = cell["supplies"]
    if not isinstance(supplies, dict) or sorted(supplies.values()) != sorted(PG_TYPES):
        raise LibertyError(f"{where}: supplies must be one of each of {PG_TYPES}, got {supplies!r}")
    for supply in supplies:
        if not NAME.match(supply):
            raise LibertyError(f"{where}: supply {supply!r} is not a Liberty name")

    # Check the signal pins
    pins = cell["pins"]
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"{where}: no pins")
    for pin, group in pins.items():
        if not NAME.match(pin) or pin in supplies:
            raise LibertyError(f"{where}: pin {pin!r} is not a Liberty name or clashes with a supply")
        check_keys(group, ("direction",), f"{where} pin {pin}", optional=("function", "clock", *CLOCK_GATE_PINS))
        if group["direction"] not in DIRECTIONS:
            raise LibertyError(f"{where} pin {pin}: direction {group['direction']!r} is none of {DIRECTIONS}")
        gated = group.get("clock_gate_out_pin") is True
        if gated and "function" in group:
            raise LibertyError(f"{where} pin {pin}: a clock gate's output takes its state_function from the bench "
                               "results, so it has no function")
        if (group["direction"] == "output" and not gated) != ("function" in group):
            raise LibertyError(f"{where} pin {pin}: an output pin must have a function and an input pin none")
        if "clock" in group and (group["direction"] != "input" or group["clock"] is not True):
            raise LibertyError(f"{where} pin {pin}: clock may only be given as true, and only on an input pin")
    inputs = [pin for pin, group in pins.items() if group["direction"] == "input"]

    # Check the storage group and the output functions
    states = []
    if "ff" in cell:
        states = check_ff(cell["ff"], pins, supplies, inputs, where)
    elif "latch" in cell:
        states = check_latch(cell["latch"], pins, supplies, inputs, where)
    check_clock_gate(cell, pins, supplies, where)
    for pin, group in pins.items():
        if "function" in group:
            check_expression(group["function"], inputs + states, f"{where} pin {pin} function",
                             "input pins or states of the cell")

    # Check the timing arcs
    arcs = cell["arcs"]
    if not isinstance(arcs, list):
        raise LibertyError(f"{where}: arcs must be a list")
    seen = set()
    for arc in arcs:
        check_arc(arc, pins, inputs, bool(groups), where)
        key = arc_key(arc)
        if key in seen:
            raise LibertyError(f"{where} arc {arc['related_pin']} to {arc['pin']} ({arc['timing_type']}): "
                               f"described twice")
        seen.add(key)


def check_group(group, required, pins, supplies, where):
    """The two state variables of an ff or latch group, with its keys checked; the clear_preset_var letters come from
    the bench results."""
    if isinstance(group, dict) and any(key in group for key in CLEAR_PRESET_KEYS):
        raise LibertyError(f"{where}: {' and '.join(CLEAR_PRESET_KEYS)} come from the bench results, "
                           f"not from the description")
    check_keys(group, required, where, optional=("clear", "preset"))
    states = group["state"]
    if (not isinstance(states, list) or len(states) != 2 or len(set(map(str, states))) != 2
            or not all(isinstance(state, str) and NAME.match(state) for state in states)):
        raise LibertyError(f"{where}: state must be two different Liberty names, got {states!r}")
    clashes = [state for state in states if state in pins or state in supplies]
    if clashes:
        raise LibertyError(f"{where}: state {clashes} clashes with a pin or supply of the cell")
    return states


def check_ff(ff, pins, supplies, inputs, where):
    """The two state variables of an ff group, checked with its expressions."""
    where = f"{where} ff"
    states = check_group(ff, ("state", "clocked_on", "next_state"), pins, supplies, where)

    # The next state may hold the state itself, as in an enable flip-flop
    for key in FF_KEYS:
        if key in ff:
            names = inputs + states if key == "next_state" else inputs
            check_expression(ff[key], names, f"{where} {key}")
    return states


def check_latch(latch, pins, supplies, inputs, where):
    """The two state variables of a latch group, checked with its expressions; the enable names one input pin."""
    where = f"{where} latch"
    states = check_group(latch, ("state", "enable", "data_in"), pins, supplies, where)
    for key in LATCH_KEYS:
        if key in latch:
            check_expression(latch[key], inputs, f"{where} {key}")
    found = LITERAL.fullmatch(latch["enable"])
    if not found:
        raise LibertyError(f"{where}: enable {latch['enable']!r} is not one input pin or its inverse")
    return states


def check_clock_gate(cell, pins, supplies, where):
    """The clock-gate attributes of a cell's pins, exactly one pin of each in a cell with a clock_gate group and none
    elsewhere, and the group's internal state name."""
    marked = {key: [pin for pin, group in pins.items() if key in group] for key in CLOCK_GATE_PINS}
    if "clock_gate" not in cell:
        found = sorted(key for key, names in marked.items() if names)
        if found:
            raise LibertyError(f"{where}: {found} need a clock_gate group in the cell")
        return
    group = cell["clock_gate"]
    check_keys(group, ("state",), f"{where} clock_gate")
    state = group["state"]
    if not isinstance(state, str) or not NAME.match(state) or state in pins or state in supplies:
        raise LibertyError(f"{where} clock_gate: state {state!r} is not a Liberty name of its own")
    for key, direction in CLOCK_GATE_PINS.items():
        if len(marked[key]) != 1:
            raise LibertyError(f"{where}: a clock gate needs exactly one pin with {key}, has {marked[key]}")
        pin = marked[key][0]
        if pins[pin][key] is not True or pins[pin]["direction"] != direction:
            raise LibertyError(f"{where} pin {pin}: {key} may only be given as true, and only on an {direction} pin")
    if pins[marked["clock_gate_clock_pin"][0]].get("clock") is not True:
        raise LibertyError(f"{where}: the clock gate's clock pin {marked['clock_gate_clock_pin'][0]} needs clock")
    others = [pin for pin, group in pins.items() if not any(key in group for key in CLOCK_GATE_PINS)]
    if others:
        raise LibertyError(f"{where}: pins {others} have no part in the clock gate")


def check_arc(arc, pins, inputs, sequential, where):
    if not isinstance(arc, dict) or "timing_type" not in arc:
        raise LibertyError(f"{where}: arc {arc!r} has no timing_type")
    timing_type = arc["timing_type"]
    if timing_type in TIMING_TABLES:
        check_keys(arc, ("pin", "related_pin", "timing_type", "timing_sense"), f"{where} {timing_type} arc",
                   optional=("when",))
    elif timing_type in CONSTRAINTS:
        check_keys(arc, ("pin", "related_pin", "timing_type", "tables"), f"{where} {timing_type} arc",
                   optional=("when",))
    else:
        raise LibertyError(f"{where}: timing_type {timing_type!r} is none of {tuple(TIMING_TABLES) + CONSTRAINTS}")
    pin, related_pin = arc["pin"], arc["related_pin"]
    label = f"{where} arc {related_pin} to {pin} ({timing_type})"
    if related_pin not in inputs:
        raise LibertyError(f"{label}: {related_pin!r} is not an input pin")
    if timing_type != "combinational" and not sequential:
        raise LibertyError(f"{label}: a {timing_type} arc needs an ff, latch or clock_gate group in the cell")
    if "when" in arc:
        check_when(arc, inputs, label)

    # Check a delay arc
    if timing_type in TIMING_TABLES:
        if pins.get(pin, {}).get("direction") != "output":
            raise LibertyError(f"{label}: {pin!r} is not an output pin")
        if arc["timing_sense"] not in TIMING_SENSES:
            raise LibertyError(f"{label}: timing_sense {arc['timing_sense']!r} is none of {TIMING_SENSES}")
        return

    # Check a constraint arc
    if pin not in inputs:
        raise LibertyError(f"{label}: {pin!r} is not an input pin")
    if (timing_type == "min_pulse_width") != (pin == related_pin):
        raise LibertyError(f"{label}: only a min_pulse_width arc has its related_pin equal to its pin")
    tables = arc["tables"]
    if (not isinstance(tables, list) or not tables or len(set(map(str, tables))) != len(tables)
            or any(kind not in CONSTRAINT_TABLES for kind in tables)):
        raise LibertyError(f"{label}: tables {tables!r} are not one or both of {CONSTRAINT_TABLES}")


def check_when(arc, inputs, label):
    """The when condition of an arc, over input pins other than the arc's own two."""
    try:
        levels = when_levels(arc["when"])
    except LibertyError as error:
        raise LibertyError(f"{label}: {error}") from None
    own = [pin for pin in levels if pin in (arc["pin"], arc["related_pin"])]
    if own:
        raise LibertyError(f"{label}: when {arc['when']!r} names the arc's own pin {own[0]}")
    unknown = [pin for pin in levels if pin not in inputs]
    if unknown:
        raise LibertyError(f"{label}: when {arc['when']!r} names {unknown}, which are not input pins of the cell")


def load_descriptions(path=DESCRIPTIONS):
    """The cell descriptions of a TOML file, checked."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"cell descriptions {path} do not exist")
    try:
        descriptions = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not descriptions:
        raise LibertyError(f"{path} describes no cell")
    descriptions = {name: alike(name, cell, descriptions, str(path)) for name, cell in descriptions.items()}
    for name, cell in descriptions.items():
        check_description(name, cell, str(path))
    return descriptions


def alike(name, cell, descriptions, where):
    """A description given as like = OTHER: a copy of that cell's own description, which may not itself be a copy, with
    no key of its own besides."""
    if "like" not in cell:
        return cell
    other = cell["like"]
    if set(cell) != {"like"}:
        raise LibertyError(f"{where}: cell {name} is like {other!r} and may have no other key")
    if other not in descriptions or "like" in descriptions[other]:
        raise LibertyError(f"{where}: cell {name} is like {other!r}, which is not a cell described in full")
    return copy.deepcopy(descriptions[other])


def arc_key(arc):
    return arc["pin"], arc["related_pin"], arc["timing_type"]


def arc_tables(arc):
    """Table kinds of a described arc, in the order they are written."""
    return TIMING_TABLES.get(arc["timing_type"]) or tuple(arc["tables"])


# Tables

def check_index(index, where, least=2):
    try:
        values = [real(value, where) for value in index]
    except TypeError:
        raise LibertyError(f"{where}: not a list of numbers") from None
    if len(values) < least:
        raise LibertyError(f"{where}: needs at least {least} points, has {len(values)}")
    if values[0] < 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{where}: {values} is not increasing from zero or above")
    return values


def check_table(table, where="table", least=2):
    """index_1, index_2 and values of a table as lists of floats, checked for shape and order."""
    check_keys(table, ("index_1", "index_2", "values"), where)
    index_1 = check_index(table["index_1"], f"{where} index_1", least)
    index_2 = check_index(table["index_2"], f"{where} index_2", least)
    try:
        rows = [list(row) for row in table["values"]]
    except TypeError:
        raise LibertyError(f"{where}: values are not a list of rows") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: values are {len(rows)} rows of {[len(row) for row in rows]}, "
                           f"expected {len(index_1)} rows of {len(index_2)}")
    values = [[real(value, f"{where} values") for value in row] for row in rows]
    return index_1, index_2, values


def check_pulse_table(table, where):
    """index_1 and values of a one-dimensional min_pulse_width table, checked for shape and sign."""
    check_keys(table, ("index_1", "values"), where)
    index_1 = check_index(table["index_1"], f"{where} index_1", 1)
    try:
        values = [real(value, f"{where} values") for value in table["values"]]
    except TypeError:
        raise LibertyError(f"{where}: values are not a list of numbers") from None
    if len(values) != len(index_1):
        raise LibertyError(f"{where}: {len(values)} values for {len(index_1)} index points")
    if min(values) <= 0:
        raise LibertyError(f"{where}: pulse widths {values} are not all positive")
    return index_1, values


def result_table(arc, table, where):
    """Template and checked indexes and rows of one result table of an arc."""
    if arc["timing_type"] == "min_pulse_width":
        index_1, values = check_pulse_table(table, where)
        return PULSE_WIDTH, [index_1], [values]

    # Constraints may be taken at a single point of either transition
    if arc["timing_type"] in CONSTRAINTS:
        index_1, index_2, rows = check_table(table, where, 1)
        return CONSTRAINT, [index_1, index_2], rows
    index_1, index_2, rows = check_table(table, where)
    return DELAY, [index_1, index_2], rows


def bracket(index, point):
    """Lower end of the index interval that holds a point, the first or last interval past the ends."""
    return min(max(bisect.bisect_right(index, point) - 1, 0), len(index) - 2)


def interpolate(table, slew, load):
    """Bilinear interpolation of a table, extrapolated linearly past its ends as STA tools do."""
    index_1, index_2, values = check_table(table)
    slew, load = real(slew, "slew"), real(load, "load")
    i, j = bracket(index_1, slew), bracket(index_2, load)
    t = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - t) * (1 - u) * values[i][j] + t * (1 - u) * values[i + 1][j]
            + (1 - t) * u * values[i][j + 1] + t * u * values[i + 1][j + 1])


# Area from the LEF

def area(cell, lef=None):
    """Cell area in um2, from SIZE W BY H of its MACRO in the kit's LEF."""
    lef = Path(lef) if lef is not None else kits.Kit().folder / LEF
    if not lef.is_file():
        raise LibertyError(f"LEF {lef} does not exist")
    inside = False
    for line in lef.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            found = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width, height = float(found[1]), float(found[2])
            except (TypeError, ValueError):
                raise LibertyError(f"{lef}: MACRO {cell} has an unreadable line {line.strip()!r}") from None
            if not (width > 0 and height > 0 and math.isfinite(width * height)):
                raise LibertyError(f"{lef}: MACRO {cell} has a size of {width} by {height}")
            return width * height
    if inside:
        raise LibertyError(f"{lef}: MACRO {cell} has no SIZE")
    raise LibertyError(f"{lef} has no MACRO {cell}")


# Writer

def check_header(header):
    check_keys(header, HEADER_KEYS, "header")
    if not isinstance(header["name"], str) or not NAME.match(header["name"]):
        raise LibertyError(f"header: library name {header['name']!r} is not a Liberty name")
    if real(header["voltage"], "header voltage") <= 0:
        raise LibertyError(f"header: voltage {header['voltage']} is not positive")
    real(header["temperature"], "header temperature")
    real(header["process"], "header process")
    check_keys(header["thresholds"], THRESHOLDS, "header thresholds")
    for key in THRESHOLDS:
        value = real(header["thresholds"][key], f"header {key}")
        if key.endswith("_pct_rise") or key.endswith("_pct_fall"):
            if not 0 < value < 100:
                raise LibertyError(f"header: {key} of {value} is not a percentage between 0 and 100")
        elif value <= 0:
            raise LibertyError(f"header: {key} of {value} is not positive")
    comment = header["comment"]
    if not isinstance(comment, str) or any(character in comment for character in '\n\r"\\'):
        raise LibertyError(f"header: comment {comment!r} must be one line without quotes or backslashes")


def check_left_out(left_out, descriptions):
    skipped = set()
    for entry in left_out:
        if not isinstance(entry, (tuple, list)) or len(entry) != 4:
            raise LibertyError(f"left-out arc {entry!r} is not (cell, pin, related_pin, timing_type)")
        cell, *key = entry
        arcs = descriptions.get(cell, {}).get("arcs", [])
        if not any(arc_key(arc) == tuple(key) for arc in arcs):
            raise LibertyError(f"left-out arc {key[1]} to {key[0]} ({key[2]}) of {cell} "
                               f"is not in the cell descriptions")
        skipped.add((cell, *key))
    return skipped


def check_pins(cell, inputs, where):
    pins = cell["pins"]
    if not isinstance(pins, dict) or set(pins) != set(inputs):
        found = sorted(pins) if isinstance(pins, dict) else pins
        raise LibertyError(f"{where}: pins {found} differ from the input pins {sorted(inputs)} of the description")
    for pin in inputs:
        check_keys(pins[pin], CAPACITANCES, f"{where} pin {pin}")
        for key in CAPACITANCES:
            if real(pins[pin][key], f"{where} pin {pin} {key}") < 0:
                raise LibertyError(f"{where} pin {pin}: negative {key}")


def check_leakage(cell, description, where):
    """Leakage states of a cell, one per input state, or for a cell with a flip-flop, latch or clock gate any states of
    its pins. An empty list leaves the cell's leakage out of the library."""
    pins = description["pins"]
    inputs = [pin for pin, group in pins.items() if group["direction"] == "input"]
    states = cell["leakage"]
    if states == []:
        return states
    if any(group in description for group in STORAGE):
        names, what = list(pins), "pins of the cell"
        if not isinstance(states, list) or not states:
            raise LibertyError(f"{where}: leakage must be a list of at least one state, got {states!r}")
    else:
        names, what = inputs, "input pins of the cell"
        if not isinstance(states, list) or len(states) != 2 ** len(inputs):
            count = len(states) if isinstance(states, list) else states
            raise LibertyError(f"{where}: {count} leakage states, expected {2 ** len(inputs)}, one per input state")
    seen = set()
    for state in states:
        check_keys(state, ("when", "value"), f"{where} leakage")
        check_expression(state["when"], names, f"{where} leakage when", what)
        condition = state["when"].replace(" ", "")
        if condition in seen:
            raise LibertyError(f"{where}: leakage state {state['when']!r} given twice")
        seen.add(condition)
        if real(state["value"], f"{where} leakage {state['when']}") < 0:
            raise LibertyError(f"{where}: negative leakage {state['value']} when {state['when']}")
    return states


def check_given(cell, key, needed, group, where):
    """A result key must be given exactly where the description has the group that needs it."""
    if key in cell and not needed:
        raise LibertyError(f"{where}: {key} is given, but the cell has no {group}")
    if needed and key not in cell:
        raise LibertyError(f"{where}: {key} is needed for the cell's {group}")


def check_clear_preset(cell, description, where):
    """clear_preset_var1 and clear_preset_var2 of a cell whose ff or latch has both a clear and a preset, else None."""
    kind = "latch" if "latch" in description else "ff"
    group = description.get(kind, {})
    needed = "clear" in group and "preset" in group
    check_given(cell, "clear_preset", needed, f"{kind} group with a clear and a preset", where)
    if not needed:
        return None
    levels = cell["clear_preset"]
    if (not isinstance(levels, (list, tuple)) or len(levels) != 2
            or not all(isinstance(level, str) and level in CLEAR_PRESET_LEVELS for level in levels)):
        raise LibertyError(f"{where}: clear_preset {levels!r} is not two of {CLEAR_PRESET_LEVELS}")
    return dict(zip(CLEAR_PRESET_KEYS, levels))


def check_clock_gate_style(cell, description, where):
    """clock_gating_integrated_cell of a clock gate's results, else None for a cell without a clock_gate group."""
    check_given(cell, "clock_gate", "clock_gate" in description, "clock_gate group", where)
    if "clock_gate" not in description:
        return None
    style = cell["clock_gate"]
    if not isinstance(style, str) or style not in CLOCK_GATE_STYLES:
        raise LibertyError(f"{where}: clock_gate {style!r} is none of {CLOCK_GATE_STYLES}")
    return style


def matched_arcs(cell, description, skipped, where):
    """Result arcs in description order, each checked against its description, with their checked tables."""
    name = cell["name"]
    if not isinstance(cell["arcs"], list):
        raise LibertyError(f"{where}: arcs must be a list")
    results = {}
    for arc in cell["arcs"]:
        if not isinstance(arc, dict) or any(key not in arc for key in ("pin", "related_pin", "timing_type")):
            raise LibertyError(f"{where}: arc {arc!r} lacks a pin, related_pin or timing_type")
        key = arc_key(arc)
        if key in results:
            raise LibertyError(f"{where}: arc {arc['related_pin']} to {arc['pin']} ({arc['timing_type']}) "
                               f"given twice")
        results[key] = arc
    described = {arc_key(arc): arc for arc in description["arcs"]}

    extra = [key for key in results if key not in described]
    if extra:
        pin, related_pin, timing_type = extra[0]
        raise LibertyError(f"{where}: arc {related_pin} to {pin} ({timing_type}) has results "
                           f"but is not in the description")
    matched = []
    for key, arc in described.items():
        pin, related_pin, timing_type = key
        if (name, *key) in skipped:
            continue
        if key not in results:
            raise LibertyError(f"{where}: arc {related_pin} to {pin} ({timing_type}) is described but has no results")
        result = results[key]
        label = f"{where} arc {related_pin} to {pin} ({timing_type})"

        # Check the keys, and the sense of a delay arc
        if "timing_sense" in arc:
            check_keys(result, ("pin", "related_pin", "timing_type", "timing_sense", "tables"), label,
                       optional=("when",))
            if result["timing_sense"] != arc["timing_sense"]:
                raise LibertyError(f"{label}: {result['timing_sense']} in the results "
                                   f"and {arc['timing_sense']} in the description")
        else:
            check_keys(result, ("pin", "related_pin", "timing_type", "tables"), label, optional=("when",))
        if result.get("when") != arc.get("when"):
            raise LibertyError(f"{label}: when {result.get('when')!r} in the results and {arc.get('when')!r} in the "
                               "description")

        kinds = arc_tables(arc)
        check_keys(result["tables"], kinds, f"{label} tables")
        tables = {kind: result_table(arc, result["tables"][kind], f"{label} {kind}") for kind in kinds}
        matched.append((arc, tables))
    return matched


def table_lines(kind, table, templates, indent):
    """Lines of one table, naming its template from its kind and shape."""
    (prefix, variables), indexes, rows = table
    shape = (prefix, *map(len, indexes))
    if shape not in templates:
        templates[shape] = (f"{prefix}_{'x'.join(str(len(index)) for index in indexes)}", variables, indexes)
    pad = " " * indent
    lines = [f"{pad}{kind} ({templates[shape][0]}) {{"]
    for axis, index in enumerate(indexes, 1):
        lines.append(f'{pad}  index_{axis} ("{", ".join(number(value, kind) for value in index)}");')

    # Write one row a line
    rows = ['"' + ", ".join(number(value, f"{kind} values") for value in row) + '"' for row in rows]
    lines.append(f"{pad}  values ({rows[0]}")
    for row in rows[1:]:
        lines[-1] += ", \\"
        lines.append(f"{pad}          {row}")
    lines[-1] += ");"
    return lines + [f"{pad}}}"]


def clock_gate_pins(description):
    """Clock, enable, test and output pins of a clock gate."""
    pins = description["pins"]
    return [next(pin for pin, group in pins.items() if key in group) for key in CLOCK_GATE_PINS]


def statetable_lines(description, style):
    """Statetable and internal pin of a clock gate's latch, which is transparent while the clock is low.

    The precontrol latch takes the enable or the test pin, the postcontrol latch the enable alone.
    """
    clock, enable, test, _ = clock_gate_pins(description)
    state = description["clock_gate"]["state"]
    inputs = [clock, enable, test] if style == "latch_posedge_precontrol" else [clock, enable]

    # Build one row for each level of the latch's own inputs while the clock is low
    rows = [" ".join(["L", *("LH"[level] for level in levels), ":", "-", ":", "LH"[any(levels)]])
            for levels in itertools.product((0, 1), repeat=len(inputs) - 1)]

    # Hold the state while the clock is high
    rows.append(" ".join(["H", *"-" * (len(inputs) - 1), ":", "-", ":", "N"]))

    # Write one row a line
    lines = [f'    statetable ("{" ".join(inputs)}", "{state}") {{', f'      table : "{rows[0]}']
    for row in rows[1:]:
        lines[-1] += ", \\"
        lines.append(f"               {row}")
    lines[-1] += '";'
    lines.append("    }")

    # Write the latch state as an internal pin
    lines += [f"    pin ({state}) {{", "      direction : internal;", f'      internal_node : "{state}";', "    }"]
    return lines


def state_function(description, style):
    """Function of a clock gate's output over its clock, test pin and latch state."""
    clock, _, test, _ = clock_gate_pins(description)
    state = description["clock_gate"]["state"]
    if style == "latch_posedge_precontrol":
        return f"{clock}&{state}"
    return f"{clock}&({state}|{test})"


def cell_lines(cell, description, skipped, templates, lef, shaped=False):
    name = cell["name"]
    where = f"results of {name}"
    check_keys(cell, ("name", "pins", "leakage", "arcs"), where, optional=("clear_preset", "clock_gate"))
    pins = description["pins"]
    inputs = [pin for pin, group in pins.items() if group["direction"] == "input"]
    check_pins(cell, inputs, where)
    states = check_leakage(cell, description, where)
    clear_preset = check_clear_preset(cell, description, where)
    style = check_clock_gate_style(cell, description, where)
    arcs = matched_arcs(cell, description, skipped, where)
    supplies = description["supplies"]
    power = next(supply for supply, kind in supplies.items() if kind == "primary_power")
    ground = next(supply for supply, kind in supplies.items() if kind == "primary_ground")

    # Write area and leakage
    lines = [f"  cell ({name}) {{", f"    area : {number(area(name, lef), 'area')};"]
    if shaped:
        lines += [f'    driver_waveform_rise : "{waveform.NAMES[True]}";',
                  f'    driver_waveform_fall : "{waveform.NAMES[False]}";']
    if style:
        lines.append(f'    clock_gating_integrated_cell : "{style}";')
    if states:
        mean = sum(float(state["value"]) for state in states) / len(states)
        lines.append(f"    cell_leakage_power : {number(mean, 'leakage')};")
    for state in states:
        lines += ["    leakage_power () {",
                  f'      when : "{state["when"]}";',
                  f"      value : {number(state['value'], 'leakage')};",
                  "    }"]

    # Write the supply pins
    for supply, kind in supplies.items():
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};", f"      voltage_name : {supply};", "    }"]

    # Write the flip-flop or latch
    for kind, keys in (("ff", FF_KEYS), ("latch", LATCH_KEYS)):
        if kind in description:
            group = description[kind]
            lines.append(f"    {kind} ({', '.join(group['state'])}) {{")
            lines += [f'      {key} : "{group[key]}";' for key in keys if key in group]
            if clear_preset:
                lines += [f"      {key} : {level};" for key, level in clear_preset.items()]
            lines.append("    }")

    # Write the clock gate's latch
    if style:
        lines += statetable_lines(description, style)

    # Write the signal pins and arcs
    for pin, group in pins.items():
        lines += [f"    pin ({pin}) {{",
                  f"      direction : {group['direction']};"]
        if group.get("clock"):
            lines.append("      clock : true;")
        lines += [f"      {key} : true;" for key in CLOCK_GATE_PINS if group.get(key)]
        lines += [f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};"]
        if group["direction"] == "input":
            lines += [f"      {key} : {number(cell['pins'][pin][key], key)};" for key in CAPACITANCES]
        elif "function" in group:
            lines.append(f'      function : "{group["function"]}";')
        else:
            lines.append(f'      state_function : "{state_function(description, style)}";')
        for arc, tables in arcs:
            if arc["pin"] != pin:
                continue
            lines += ["      timing () {",
                      f'        related_pin : "{arc["related_pin"]}";',
                      f"        timing_type : {arc['timing_type']};"]
            if "when" in arc:
                lines.append(f'        when : "{arc["when"]}";')
            if "timing_sense" in arc:
                lines.append(f"        timing_sense : {arc['timing_sense']};")
            for kind, table in tables.items():
                lines += table_lines(kind, table, templates, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(header, cells, descriptions, left_out=(), lef=None):
    """Liberty text of one library from the bench results of its cells.

    cell_leakage_power is the mean of the leakage states, which weights every state alike. A left-out arc is
    given as (cell, pin, related_pin, timing_type).
    """
    check_header(header)
    skipped = check_left_out(left_out, descriptions)
    if not isinstance(cells, (list, tuple)) or not cells:
        raise LibertyError(f"library {header['name']}: no cell results")
    names = [cell.get("name") if isinstance(cell, dict) else cell for cell in cells]
    for name in names:
        if name not in descriptions:
            raise LibertyError(f"library {header['name']}: cell {name!r} has results but no description")
    if len(set(names)) != len(names):
        raise LibertyError(f"library {header['name']}: a cell has results twice in {names}")

    # Collect the supplies
    supplies = {}
    for name in names:
        for supply, kind in descriptions[name]["supplies"].items():
            if supplies.setdefault(supply, kind) != kind:
                raise LibertyError(f"supply {supply} is {kind} in {name} and {supplies[supply]} in another cell")

    # Write the cells first, which names the table templates
    templates = {}
    body = []
    for cell in cells:
        body += cell_lines(cell, descriptions[cell["name"]], skipped, templates, lef,
                           not waveform.waveform_of(header["thresholds"]).straight)

    name = header["name"]
    lines = [f"/* Written by {GENERATOR} */",
             f"library ({name}) {{",
             f'  comment : "{header["comment"]}";',
             "  delay_model : table_lookup;"]
    lines += [f"  {unit}" for unit in UNITS]
    lines += [f"  {key} : {number(header['thresholds'][key], key)};" for key in THRESHOLDS]
    lines += [f"  nom_process : {number(header['process'], 'process')};",
              f"  nom_voltage : {number(header['voltage'], 'voltage')};",
              f"  nom_temperature : {number(header['temperature'], 'temperature')};"]
    for supply, kind in supplies.items():
        level = header["voltage"] if kind == "primary_power" else 0
        lines.append(f"  voltage_map ({supply}, {number(level, 'voltage')});")
    lines += [f"  operating_conditions ({name}) {{",
              f"    process : {number(header['process'], 'process')};",
              f"    voltage : {number(header['voltage'], 'voltage')};",
              f"    temperature : {number(header['temperature'], 'temperature')};",
              "  }",
              f"  default_operating_conditions : {name};"]
    for template, variables, indexes in templates.values():
        lines.append(f"  lu_table_template ({template}) {{")
        lines += [f"    variable_{axis} : {variable};" for axis, variable in enumerate(variables, 1)]
        lines += [f'    index_{axis} ("{", ".join(number(value, template) for value in index)}");'
                  for axis, index in enumerate(indexes, 1)]
        lines.append("  }")
    slews = sorted({value for _, variables, indexes in templates.values()
                    if variables[0] == "input_net_transition" for value in indexes[0]})
    lines += waveform.liberty_lines(header["thresholds"], slews)
    return "\n".join(lines + body + ["}"]) + "\n"


# Reading back with OpenSTA and Yosys

def library_cells(text):
    """Names of the cell groups of a Liberty text."""
    return CELL_GROUP.findall(text)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LibertyError(f"{name} is not on PATH")
    return path


def tool_environment(folder):
    """Environment of a tool run in a short temporary folder.

    ABC fails on long temporary paths and can hang on a dumb terminal. Yosys also keeps its Liberty cache
    under TMPDIR, so the cache is removed with the folder.
    """
    env = dict(os.environ, TMPDIR=str(folder))
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


def run_tool(command, folder, timeout):
    try:
        run = subprocess.run(command, cwd=folder, env=tool_environment(folder), capture_output=True, text=True,
                             timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LibertyError(f"{command[0]} did not finish in {timeout} s") from None
    return run.returncode, run.stdout + run.stderr


def existing_library(path):
    """Resolved path and cell names of a library file, which must exist."""
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"library {path} does not exist")
    return path, library_cells(path.read_text(errors="replace"))


def run_sta(script, subject, timeout, quiet=True):
    """Output of an OpenSTA script, which must exit cleanly, and warn of nothing unless quiet is False, where the
    caller counts the warnings."""
    with tempfile.TemporaryDirectory(prefix="afring-sta-", dir="/tmp") as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(script + "exit\n")
        status, output = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(path)], folder, timeout)
    if status != 0 or (quiet and MESSAGE.search(output)):
        raise LibertyError(f"OpenSTA on {subject} exited {status}:\n{output.strip()}")
    return output


def read_with_sta(path, timeout=STA_TIMEOUT):
    """Read a library with OpenSTA, which must list every cell and warn of nothing; returns the cells."""
    path, expected = existing_library(path)
    output = run_sta(f"read_liberty {{{path}}}\n"
                     "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n", path, timeout)
    found = re.findall(r"^cell (\S+)$", output, re.M)
    if not expected or sorted(found) != sorted(expected):
        raise LibertyError(f"OpenSTA read cells {found} from {path}, which holds {expected}")
    return found


def read_with_yosys(path, timeout=STA_TIMEOUT):
    """Read a library with Yosys as black boxes, which must hold every cell and raise no warning; returns the cells."""
    path, expected = existing_library(path)
    with tempfile.TemporaryDirectory(prefix="afring-yosys-", dir="/tmp") as folder:
        command = [tool("yosys"), "-q", "-p", f'read_liberty -lib "{path}"; write_json boxes.json']
        status, output = run_tool(command, folder, timeout)
        boxes = Path(folder) / "boxes.json"
        found = list(json.loads(boxes.read_text()).get("modules", {})) if boxes.is_file() else []
    if status != 0 or MESSAGE.search(output):
        raise LibertyError(f"Yosys on {path} exited {status}:\n{output.strip()}")
    if not expected or sorted(found) != sorted(expected):
        raise LibertyError(f"Yosys read cells {found} from {path}, which holds {expected}")
    return found


# Mapping with Yosys and ABC

def padding_cell(name, inputs, function, sense):
    table = ['index_1 ("0.01, 1");', 'index_2 ("0.001, 1");', 'values ("100, 100", "100, 100");']
    lines = [f"  cell ({PADDING}{name}) {{", "    area : 1000;"]
    lines += [f"    pin ({pin}) {{ direction : input; capacitance : 0.01; }}" for pin in inputs]
    lines += ["    pin (Y) {", "      direction : output;", f'      function : "{function}";']
    for pin in inputs:
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};"]
        for kind in TIMING_TABLES["combinational"]:
            lines += [f"        {kind} ({PADDING}2x2) {{"] + [f"          {line}" for line in table] + ["        }"]
        lines.append("      }")
    return lines + ["    }", "  }"]


def padded(text):
    """A copy of a library with four costly padding cells, which ABC needs to accept a library this small.

    ABC's read_lib refuses a library of fewer than three cell functions, and ABC crashes on a library that
    lacks an inverter or a buffer. The padding cells make up a complete set at 1000 um2 and 100 ns each, so the
    mapper takes a library cell wherever one fits, and any padding cell left in the netlist fails the mapping.
    """
    body = text.rstrip()
    if not body.endswith("}"):
        raise LibertyError("library text does not end with the closing brace of its library group")
    lines = [f"  lu_table_template ({PADDING}2x2) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             '    index_1 ("0.01, 1");',
             '    index_2 ("0.001, 1");',
             "  }"]
    lines += padding_cell("inv", "A", "!A", "negative_unate")
    lines += padding_cell("buf", "A", "A", "positive_unate")
    lines += padding_cell("nand2", "AB", "!(A&B)", "negative_unate")
    lines += padding_cell("nor2", "AB", "!(A|B)", "negative_unate")
    return body[:-1] + "\n".join(lines) + "\n}\n"


def run_mapping(verilog, liberty, top, steps, timeout):
    """Library cells and output files of a Yosys run that maps a design onto a library.

    The steps run between synth and ABC, which maps onto the padded copy. The run writes mapped.v and mapped.json,
    and any file the steps write.
    """
    verilog, liberty = Path(verilog).resolve(), Path(liberty).resolve()
    for path in (verilog, liberty):
        if not path.is_file():
            raise LibertyError(f"{path} does not exist")
    if not NAME.match(top):
        raise LibertyError(f"top module {top!r} is not a Verilog name")
    text = liberty.read_text(errors="replace")
    cells = library_cells(text)
    if not cells:
        raise LibertyError(f"{liberty} holds no cell")
    if any(cell.startswith(PADDING) for cell in cells):
        raise LibertyError(f"{liberty} has a cell named {PADDING}*, which the mapping keeps for its own padding")

    # Map onto a padded copy
    with tempfile.TemporaryDirectory(prefix="afring-map-", dir="/tmp") as folder:
        folder = Path(folder)
        (folder / "padded.lib").write_text(padded(text))
        script = [f'read_liberty -lib "{liberty}"', f'read_verilog "{verilog}"', f"synth -flatten -top {top}", *steps,
                  'abc -liberty "padded.lib"', "opt_clean", "stat", 'write_verilog -noattr "mapped.v"',
                  'write_json "mapped.json"']
        (folder / "map.ys").write_text("\n".join(script) + "\n")
        status, output = run_tool([tool("yosys"), "-s", "map.ys"], folder, timeout)
        if status != 0:
            errors = [line for line in output.splitlines() if line.startswith("ERROR")]
            detail = "\n".join(errors or output.strip().splitlines()[-20:])
            raise LibertyError(f"Yosys mapping of {top} in {verilog} onto {liberty} exited {status}:\n{detail}")
        files = {path.name: path.read_text() for path in folder.iterdir() if path.suffix in (".v", ".json")}
    return cells, files


def module_cells(netlist, top, verilog):
    """Cells of the top module of a Yosys JSON netlist."""
    module = json.loads(netlist).get("modules", {}).get(top)
    if module is None:
        raise LibertyError(f"Yosys left no module {top} after mapping {verilog}")
    return list(module.get("cells", {}).values())


def mapped_counts(netlist, top, cells, verilog, liberty):
    """Count of each cell of a mapped top module, which must hold nothing but cells of the library."""
    counts = collections.Counter(cell["type"] for cell in module_cells(netlist, top, verilog))
    internal = sorted(kind for kind in counts if kind.startswith("$"))
    padding = sorted(kind for kind in counts if kind.startswith(PADDING))
    foreign = sorted(kind for kind in counts if kind not in cells and kind not in internal + padding)
    problems = [f"{label} {kinds}" for label, kinds in (("unmapped cells", internal),
                                                          ("padding for functions the library lacks", padding),
                                                          ("cells of no library", foreign)) if kinds]
    if problems:
        raise LibertyError(f"mapping of {top} onto {Path(liberty).name} left {', '.join(problems)}")
    return dict(sorted(counts.items()))


def map_with_yosys(verilog, liberty, top, timeout=YOSYS_TIMEOUT):
    """Synthesize a design onto a library with Yosys and ABC; returns the count of each cell."""
    cells, files = run_mapping(verilog, liberty, top, [], timeout)
    return mapped_counts(files["mapped.json"], top, cells, verilog, liberty)


def map_gated_with_yosys(verilog, liberty, top, mapped, timeout=YOSYS_TIMEOUT):
    """Synthesize a design onto a library's clock gate, flip-flops, latches and gates, and write the mapped Verilog to
    the path mapped; returns the count of each cell.

    Every flip-flop with an enable must be taken by a clock gate, so a library without one fails.
    """
    liberty = Path(liberty).resolve()
    steps = [f'clockgate -liberty "{liberty}"', 'write_json "gated.json"', f'dfflibmap -liberty "{liberty}"']
    cells, files = run_mapping(verilog, liberty, top, steps, timeout)

    # Find the internal flip-flops with an enable that no clock gate took
    ungated = sorted({cell["type"] for cell in module_cells(files["gated.json"], top, verilog)
                      if cell["type"].startswith("$") and "DFF" in cell["type"].upper()
                      and {"E", "EN"} & set(cell.get("connections", {}))})
    if ungated:
        raise LibertyError(f"mapping of {top} onto {liberty.name} left unmapped enable flip-flops {ungated}, "
                           "which need a clock gate in the library")
    counts = mapped_counts(files["mapped.json"], top, cells, verilog, liberty)
    Path(mapped).write_text(files["mapped.v"])
    return counts


# Cell kinds with OpenSTA

KINDS_TCL = """set latches [all_registers -level_sensitive -cells]
set flops [all_registers -edge_triggered -cells]
foreach inst [get_cells *] {
  set kind combinational
  if {[get_property $inst is_clock_gate]} {
    set kind clock_gate
  } elseif {[lsearch $latches $inst] >= 0} {
    set kind latch
  } elseif {[lsearch $flops $inst] >= 0} {
    set kind flip_flop
  }
  puts "kind [get_name $inst] [get_property $inst ref_name] $kind"
}
"""


def sta_kinds(liberty, verilog, top, commands, timeout):
    """Kind of each cell of a netlist as OpenSTA sees it (flip_flop, latch, clock_gate or combinational), from a run
    that must warn of nothing."""
    liberty, verilog = Path(liberty).resolve(), Path(verilog).resolve()
    for path in (liberty, verilog):
        if not path.is_file():
            raise LibertyError(f"{path} does not exist")
    script = (f"read_liberty {{{liberty}}}\nread_verilog {{{verilog}}}\nlink_design {top}\n"
              + "".join(f"{command}\n" for command in commands) + KINDS_TCL)
    output = run_sta(script, f"{verilog} with {liberty}", timeout)
    kinds = {}
    for cell, kind in re.findall(r"^kind \S+ (\S+) (\w+)$", output, re.M):
        if kinds.setdefault(cell, kind) != kind:
            raise LibertyError(f"OpenSTA sees {cell} as both {kinds[cell]} and {kind}")
    if not kinds:
        raise LibertyError(f"OpenSTA found no instance in {verilog}:\n{output.strip()}")
    return dict(sorted(kinds.items()))


def cell_kinds_with_sta(liberty, timeout=STA_TIMEOUT):
    """Kind of every cell of a library as OpenSTA sees it, from a netlist of one unconnected instance of each."""
    liberty, cells = existing_library(liberty)
    with tempfile.TemporaryDirectory(prefix="afring-cells-", dir="/tmp") as folder:
        netlist = Path(folder) / "cells.v"
        netlist.write_text("module afring_cells ();\n" + "".join(f"  {cell} {cell} ();\n" for cell in cells) +
                           "endmodule\n")
        kinds = sta_kinds(liberty, netlist, "afring_cells", [], timeout)
    if sorted(kinds) != sorted(cells):
        raise LibertyError(f"OpenSTA linked cells {sorted(kinds)} of {liberty}, which holds {cells}")
    return kinds


def check_mapped_with_sta(verilog, liberty, top, clock, timeout=STA_TIMEOUT):
    """Read a mapped netlist with OpenSTA, clock it at one port and report its checks, with no warning; returns the kind
    of each cell of the netlist."""
    if not NAME.match(top) or not NAME.match(clock):
        raise LibertyError(f"top module {top!r} or clock port {clock!r} is not a Verilog name")

    # Set zero port delays only so that report_checks has paths to report. The slacks are not judged.
    commands = [f"create_clock -name {clock} -period 10 [get_ports {clock}]",
                f"set_input_delay 0 -clock {clock} [delete_from_list [all_inputs] [get_ports {clock}]]",
                f"set_output_delay 0 -clock {clock} [all_outputs]",
                "report_checks -path_delay min_max"]
    return sta_kinds(liberty, verilog, top, commands, timeout)
