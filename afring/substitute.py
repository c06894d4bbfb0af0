"""Compact-model substitution"""

import json
import re
from pathlib import Path

from . import katto, playback, sweep

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


class SubstituteError(ValueError):
    pass


def value(word, where):
    """A SPICE number with an optional scale letter, in SI units."""
    found = NUMBER.match(word.strip("'"))
    if not found:
        raise SubstituteError(f"{where}: {word!r} is not a number")
    suffix = found[2].lower()
    if suffix.startswith("meg"):
        return float(found[1]) * 1e6
    if suffix and suffix[0] not in SCALE:
        raise SubstituteError(f"{where}: {word!r} has an unknown scale")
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
        raise SubstituteError(f"netlist {path} does not exist")
    lines, inside = [], False
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return lines
    raise SubstituteError(f"{path} holds no complete subcircuit {cell}")


# The cells of the plan (Cells and benches)
PLAN_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
              "sg13g2_slgcp_1")


def cell_geometries(path, cells):
    """{geometry name: [cells that use it]} of the kit transistors of the cells in a netlist."""
    found = {}
    for cell in cells:
        for line in read_cell(path, cell):
            if (item := instance(line, f"{path}, {cell}")) is not None:
                found.setdefault(item[2].name, []).append(cell)
    if not found:
        raise SubstituteError(f"{path}: the cells {', '.join(cells)} hold no kit transistor")
    return {name: sorted(set(users)) for name, users in sorted(found.items())}


# Charge constants in which every charge of the model is linear, besides Cox
LINEAR_CHARGES = ("cov", "cov_bias", "cfr", "cjb", "cjs")


class Models:
    """Written parameter sets and charge constants of one corner, by geometry name.

    current and charge scale every drain current and every charge of the cards by a known step, for the split of the
    ring period error: Cox moves with the charges and mu0 moves against it, so the charge step leaves the current alone."""

    def __init__(self, folder, current=1.0, charge=1.0):
        self.folder = Path(folder)
        self.current, self.charge = float(current), float(charge)
        self.sets = {}
        for device in DEVICES:
            path = self.folder / f"{device}.json"
            if not path.is_file():
                raise SubstituteError(f"model file {path} does not exist; run afring extract")
            try:
                constants = playback.charge_constants(self.folder / f"charge-{device}.json")
            except playback.CardError as error:
                raise SubstituteError(str(error)) from None
            data = json.loads(path.read_text())
            beta = katto.thermal_beta(data["temp"])

            # pair every set with the charge constants of its type and its own step 1 VT
            for entry in data["geometries"]:
                if "vt" not in entry.get("four_step", {}):
                    raise SubstituteError(f"model file {path}: {entry['name']} has no four_step vt for the charge model")
                charges = dict(constants, vt=entry["four_step"]["vt"])
                self.sets[entry["name"]] = (entry, data["cox_f_per_m2"], beta, charges)

    def card(self, geometry, instance):
        if geometry.name not in self.sets:
            raise SubstituteError(f"instance {instance} is {geometry.name}, which has no written parameter set in {self.folder}")
        entry, cox, beta, charges = self.sets[geometry.name]
        p = dict(entry["refined"], mu0=entry["refined"]["mu0"] * self.current / self.charge)
        device = katto.Device(geometry.width * 1e-6, geometry.length * 1e-6, cox * self.charge, beta)
        if self.charge != 1.0:
            missing = [key for key in LINEAR_CHARGES if key not in charges]
            if missing:
                raise SubstituteError(f"charge constants lack {', '.join(missing)}, so the charges cannot be scaled")
            charges = dict(charges, **{key: charges[key] * self.charge for key in LINEAR_CHARGES})
        try:
            return playback.card(model_name(geometry), p, device, geometry.polarity, charges)
        except playback.CardError as error:
            raise SubstituteError(f"instance {instance} is {geometry.name}: {error}") from None


def model_name(geometry):
    return f"katto_{geometry.name}"


def instance(line, where):
    """(name, nodes, geometry, parameters) of a kit transistor line, or None for any other line."""
    words = line.split()
    devices = [index for index, word in enumerate(words) if word.lower() in DEVICES]
    if not words or not words[0].lower().startswith("x") or not devices:
        return None
    at = devices[0]
    if at != 5:
        raise SubstituteError(f"{where}: {words[0]} has {at - 1} nodes, expected drain, gate, source and bulk")
    parameters = {}
    for word in words[at + 1:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise SubstituteError(f"{where}: {words[0]} has an unreadable parameter {word!r}")
        parameters[key.lower()] = value(text, f"{where}: {words[0]}")
    for key in ("w", "l"):
        if key not in parameters:
            raise SubstituteError(f"{where}: {words[0]} has no {key}")
    if parameters.get("m", 1.0) != 1.0:
        raise SubstituteError(f"{where}: {words[0]} has m = {parameters['m']:g}, which the compact model does not take")
    geometry = sweep.Geometry(words[at].lower(), round(parameters["w"] * 1e6, 6), round(parameters["l"] * 1e6, 6),
                              int(parameters.get("ng", 1)))
    return words[0], words[1:5], geometry, parameters


def substitute(path, cells, models):
    """Netlist text of the cells with every kit transistor replaced by a katto_mos instance of its own geometry."""
    cards, body = {}, []
    for cell in cells:
        for number, line in enumerate(read_cell(path, cell)):
            found = instance(line, f"{path}: {cell} line {number + 1}")
            if found is None:
                body.append(line)
                continue
            name, nodes, geometry, parameters = found
            cards.setdefault(geometry.name, models.card(geometry, name))

            # carry the instance's own diffusions, which the charge model needs
            missing = [key for key in DIFFUSIONS if key not in parameters]
            if missing:
                raise SubstituteError(f"{path}: {cell}: instance {name} has no {', '.join(missing)}")
            diffusions = " ".join(f"{key}={parameters[key]!r}" for key in DIFFUSIONS)
            body.append(f"n{name[1:]} {' '.join(nodes)} {model_name(geometry)} {diffusions} ng={geometry.fingers}")
        body.append("")
    header = [f"* {', '.join(cells)} from {path} with the compact model of {models.folder}",
              "* Generated by 'afring substitute'; do not edit.", ""]
    return "\n".join(header + [cards[name] for name in sorted(cards)] + body)
