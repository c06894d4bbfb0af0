"""Kit timing tables"""

import math
import re
import statistics
from pathlib import Path

from ..spice import kit as kits
from . import liberty
from .measure import BenchError

DELAY_TABLES = liberty.DELAY_TABLES
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TIME_UNIT, LOAD_UNIT = (1.0, "ns"), (1.0, "pf")

TOKEN = re.compile(r"""
    (?P<space>\s+|\\[ \t]*\r?\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.S | re.X)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
UNIT = re.compile(r"\s*([-+\d.eE]+)\s*([A-Za-z]+)\s*")

# header of the kit's typical library: thresholds and the templates of the grids
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE, PULSE_TEMPLATE = "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"


class KitTableError(ValueError):
    pass


class Group:
    """A Liberty group with its simple attributes, complex attributes and inner groups, in file order."""

    def __init__(self, name, arguments, line):
        self.name, self.arguments, self.line = name, arguments, line
        self.attributes, self.complex, self.groups = {}, {}, []

    def children(self, name):
        return [group for group in self.groups if group.name == name]


def kit_liberty():
    """The kit's typical Liberty file."""
    return kits.Kit().folder / kits.KIT_LIBERTY


def tokens(text, where):
    """(kind, text, line) of every token, strings unquoted and line continuations dropped."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise KitTableError(f"{where}: line {line}: cannot read {text[position:position + 20]!r}")
        kind, piece = match.lastgroup, match[0]
        if kind == "string":
            found.append((kind, CONTINUATION.sub("", piece[1:-1]), line))
        elif kind != "space":
            found.append((kind, piece, line))
        line += piece.count("\n")
        position = match.end()
    return found


def parse(text, where):
    """The outermost group of a Liberty text."""
    stream = tokens(text, where)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise KitTableError(f"{where}: the text ends inside a group")
        token = stream[position]
        if expected is not None and token[1] != expected:
            raise KitTableError(f"{where}: line {token[2]}: expected {expected!r}, found {token[1]!r}")
        position += 1
        return token

    def peek():
        return stream[position][1] if position < len(stream) else None

    def arguments():
        found, words = [], []
        while peek() != ")":
            kind, piece, line = take()
            if kind == "mark" and piece == ",":
                found.append(" ".join(words))
                words = []
            elif kind == "mark":
                raise KitTableError(f"{where}: line {line}: unexpected {piece!r} in an argument list")
            else:
                words.append(piece)
        take(")")
        if words or found:
            found.append(" ".join(words))
        return found

    def body(group):
        while peek() != "}":
            kind, name, line = take()
            if kind != "word":
                raise KitTableError(f"{where}: line {line}: expected a name, found {name!r}")
            if peek() == ":":
                take(":")
                words = []
                while peek() != ";":
                    words.append(take()[1])
                take(";")
                group.attributes[name] = " ".join(words)
                continue
            take("(")
            values = arguments()
            if peek() == "{":
                take("{")
                inner = Group(name, values, line)
                body(inner)
                group.groups.append(inner)
            else:
                if peek() == ";":
                    take(";")
                group.complex[name] = values
        take("}")

    # read the outermost group
    kind, name, line = take()
    take("(")
    top = Group(name, arguments(), line)
    take("{")
    body(top)
    return top


def numbers(pieces, where):
    """Floats of a comma list spread over one or more quoted strings."""
    found = []
    for piece in ",".join(pieces).split(","):
        try:
            value = float(piece)
        except ValueError:
            raise KitTableError(f"{where}: {piece.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise KitTableError(f"{where}: {piece.strip()!r} is not a finite number")
        found.append(value)
    return found


def unit(text, where):
    found = UNIT.fullmatch(text)
    if not found:
        raise KitTableError(f"{where}: unit {text!r} is not a number and a unit")
    return float(found[1]), found[2].lower()


def check_units(library, where):
    """Refuse a library whose time is not in ns or whose load is not in pF."""
    time = library.attributes.get("time_unit")
    load = library.complex.get("capacitive_load_unit")
    if time is None or load is None:
        raise KitTableError(f"{where}: the header has no time_unit or no capacitive_load_unit")
    if unit(time, where) != TIME_UNIT or unit(" ".join(load), where) != LOAD_UNIT:
        raise KitTableError(f"{where}: units are {time} and {','.join(load)}, the tables need 1ns and 1,pf")


def templates(library, where):
    """Variables and indexes of every lu_table_template, by name."""
    found = {}
    for group in library.children("lu_table_template"):
        name = group.arguments[0] if group.arguments else ""
        label = f"{where}: lu_table_template {name}"
        found[name] = {"variables": (group.attributes.get("variable_1"), group.attributes.get("variable_2")),
                       **{index: numbers(group.complex[index], f"{label} {index}")
                          for index in ("index_1", "index_2") if index in group.complex}}
    return found


def delay_table(group, known, where):
    """index_1, index_2 and values of a delay or transition table, indexes from the template where the table has
    none."""
    name = group.arguments[0] if group.arguments else ""
    where = f"{where} {group.name} ({name}) at line {group.line}"
    if name not in known:
        raise KitTableError(f"{where}: template {name!r} is not in the library")
    template = known[name]
    if template["variables"] != DELAY_VARIABLES:
        raise KitTableError(f"{where}: template variables are {template['variables']}, expected {DELAY_VARIABLES}")

    # take each index from the table, else from the template
    table = {}
    for index in ("index_1", "index_2"):
        if index in group.complex:
            table[index] = numbers(group.complex[index], f"{where} {index}")
        elif index in template:
            table[index] = template[index]
        else:
            raise KitTableError(f"{where}: no {index} in the table or its template")

    # check rows against the indexes
    if "values" not in group.complex:
        raise KitTableError(f"{where}: no values")
    rows = [numbers([row], f"{where} values") for row in group.complex["values"]]
    shape = [len(row) for row in rows]
    if shape != [len(table["index_2"])] * len(table["index_1"]):
        raise KitTableError(f"{where}: values are {len(rows)} rows of {shape}, "
                            f"expected {len(table['index_1'])} rows of {len(table['index_2'])}")
    table["values"] = rows
    return table


def read_cell(path, cell):
    """Delay and transition tables of a cell of a Liberty file in ns and pF, by (pin, related_pin, timing_type, when
    or None, table name)."""
    return read_cells(path, [cell])[cell]


def read_cells(path, cells):
    """{cell: tables of read_cell} of several cells, from one reading of the file."""
    path = Path(path)
    where = f"{path}: cells {', '.join(cells)}"
    if not path.is_file():
        raise KitTableError(f"{where}: the Liberty file does not exist")
    library = parse(path.read_text(errors="replace"), where)
    if library.name != "library":
        raise KitTableError(f"{where}: the outermost group is {library.name}, not library")
    check_units(library, where)
    known = templates(library, where)
    return {cell: cell_tables(library, known, cell, f"{path}: cell {cell}") for cell in cells}


def cell_tables(library, known, cell, where):
    # find the cell
    groups = [group for group in library.children("cell") if group.arguments == [cell]]
    if not groups:
        raise KitTableError(f"{where}: the library has no such cell")

    # collect the tables of every timing group
    tables = {}
    for pin_group in groups[0].children("pin"):
        for timing in pin_group.children("timing"):
            related_pins = timing.attributes.get("related_pin", "").split()
            timing_type = timing.attributes.get("timing_type", "combinational")
            when = timing.attributes.get("when")
            for group in timing.groups:
                if group.name not in DELAY_TABLES:
                    continue
                table = delay_table(group, known, where)
                for pin in pin_group.arguments:
                    for related_pin in related_pins:
                        key = (pin, related_pin, timing_type, when, group.name)
                        if key in tables:
                            raise KitTableError(f"{where}: two {group.name} tables of {key[:4]}")
                        tables[key] = table
    return tables


def spaceless(when):
    return None if when is None else "".join(when.split())


def median_error(cell_result, kit_tables):
    """(median in percent, points, skipped arcs) of |project - kit| / |kit| with the project's tables interpolated at
    the kit's grid points. An arc is skipped when a delay table of it has no kit table to compare with."""
    name = cell_result.get("name", "?")
    kit_whens = {}
    for pin, related_pin, timing_type, when, _ in kit_tables:
        kit_whens.setdefault((pin, related_pin, timing_type), set()).add(when)

    errors, skipped = [], []
    for arc in cell_result["arcs"]:
        key = liberty.arc_key(arc)
        arc_when = arc.get("when")
        kinds = [kind for kind in arc["tables"] if kind in DELAY_TABLES]
        if not kinds:
            continue

        # choose the kit group without when, else the one with the arc's when
        whens = kit_whens.get(key, set())
        if None in whens:
            chosen = [None]
        else:
            chosen = [when for when in whens if spaceless(when) == spaceless(arc_when)]

        # compare at the kit's grid points
        missed = False
        for kind in kinds:
            kit_table = kit_tables.get(key + (chosen[0], kind)) if chosen else None
            if kit_table is None:
                missed = True
                continue
            for slew, row in zip(kit_table["index_1"], kit_table["values"]):
                for load, reference in zip(kit_table["index_2"], row):
                    if reference == 0:
                        raise KitTableError(f"cell {name}: kit {kind} of {key} is zero at {slew} ns, {load} pF")
                    value = liberty.interpolate(arc["tables"][kind], slew, load)
                    errors.append(abs(value - reference) / abs(reference))
        if missed:
            skipped.append(key + (arc_when,))

    if not errors:
        raise KitTableError(f"cell {name}: no delay or transition table has a kit table to compare with")
    return 100 * statistics.median(errors), len(errors), skipped


def library_header(path):
    """The text of a Liberty file before its first cell group."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"Liberty file {path} does not exist")
    text = path.read_text(errors="replace")
    first_cell = re.search(r"(?m)^\s*cell\s*\(", text)
    return text[:first_cell.start()] if first_cell else text


def template_axes(path, header, name, axes):
    """The index lists of a lu_table_template of a header."""
    template = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", header, re.S)
    if not template:
        raise BenchError(f"{path}: the header has no lu_table_template {name}")
    found = []
    for axis in axes:
        index = re.search(rf'{axis}\s*\(\s*"([^"]+)"\s*\)', template[1])
        if not index:
            raise BenchError(f"{path}: {name} has no {axis}")
        found.append([float(word) for word in index[1].split(",")])
    return found


def kit_header(path):
    """Thresholds, slew derating and the delay template's index grid from the header of a Liberty file."""
    header = library_header(path)
    thresholds = {}
    for name in THRESHOLDS:
        found = re.search(rf"(?m)^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", header)
        if not found:
            raise BenchError(f"{path}: the header has no {name}")
        thresholds[name] = float(found[1])
    slews, loads = template_axes(path, header, DELAY_TEMPLATE, ("index_1", "index_2"))
    return thresholds, slews, loads


def kit_constraint_grid(path):
    """(constrained slews, related slews, pulse slews) in ns from the constraint and pulse-width templates of the header
    of a Liberty file."""
    header = library_header(path)
    constrained, related = template_axes(path, header, CONSTRAINT_TEMPLATE, ("index_1", "index_2"))
    pulses, = template_axes(path, header, PULSE_TEMPLATE, ("index_1",))
    return constrained, related, pulses
