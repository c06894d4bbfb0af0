"""SPICE netlist reading"""

import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


class NetlistError(ValueError):
    pass


def value(word, where):
    """A SPICE number with an optional scale letter, in SI units."""
    found = NUMBER.match(word.strip("'"))
    if not found:
        raise NetlistError(f"{where}: {word!r} is not a number")
    suffix = found[2].lower()
    if suffix.startswith("meg"):
        return float(found[1]) * 1e6
    if suffix and suffix[0] not in SCALE:
        raise NetlistError(f"{where}: {word!r} has an unknown scale")
    return float(found[1]) * (SCALE[suffix[0]] if suffix else 1.0)


def logical_lines(text):
    """Lines with the continuation lines (leading +) joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path, cell):
    """The lines of one subcircuit of a netlist file, from .subckt to .ends."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    lines, inside = [], False
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return lines
    raise NetlistError(f"{path} holds no complete subcircuit {cell}")
