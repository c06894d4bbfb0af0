"""Cell characterisation benches"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import liberty
from .sweep import render

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"

# transient: fixed maximum step, ramp start, and settling time after the ramp per pF of load and in all
MAX_STEP = 1e-12
RAMP_START = 50e-12
SETTLE, SETTLE_PER_PF = 0.5e-9, 25e-9

# bounds between model sets and between table points: a point misses when it is off by more than both
BOUND_RELATIVE, BOUND_ABSOLUTE = 0.05, 2e-12

# rounds of added index points, and the output level that counts as settled at the end of a run
ADD_ROUNDS = 4
SETTLED = 0.01


class BenchError(ValueError):
    pass


def kit_header(path):
    """Thresholds, slew derating and the delay template's index grid from the header of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"Liberty file {path} does not exist")
    text = path.read_text(errors="replace")
    first_cell = re.search(r"(?m)^\s*cell\s*\(", text)
    header = text[:first_cell.start()] if first_cell else text
    thresholds = {}
    for name in THRESHOLDS:
        found = re.search(rf"(?m)^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", header)
        if not found:
            raise BenchError(f"{path}: the header has no {name}")
        thresholds[name] = float(found[1])
    template = re.search(rf"lu_table_template\s*\(\s*{DELAY_TEMPLATE}\s*\)\s*\{{(.*?)\}}", header, re.S)
    if not template:
        raise BenchError(f"{path}: the header has no lu_table_template {DELAY_TEMPLATE}")
    grid = {}
    for axis in ("index_1", "index_2"):
        found = re.search(rf'{axis}\s*\(\s*"([^"]+)"\s*\)', template[1])
        if not found:
            raise BenchError(f"{path}: {DELAY_TEMPLATE} has no {axis}")
        grid[axis] = [float(word) for word in found[1].split(",")]
    return thresholds, grid["index_1"], grid["index_2"]


def subckt_ports(netlist, cell):
    """Port names of a cell's subcircuit line."""
    from .substitute import logical_lines

    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise BenchError(f"{netlist} holds no subcircuit {cell}")


def port_nodes(ports, nodes):
    """The instance's node list in port order; every port needs a node."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"no bench node for port {', '.join(missing)}")
    return " ".join(nodes[port] for port in ports)


@dataclasses.dataclass(frozen=True)
class Side:
    """One model set of a bench: its header, the include of its cells and the line that loads a compiled model."""
    name: str
    header: str
    cells: str
    load_model: str = ""


def ramp_time(slew, thresholds, rising):
    """Full 0-100% time of a straight ramp whose table slew is slew (ns), in seconds."""
    edge = "rise" if rising else "fall"
    share = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return thresholds["slew_derate_from_library"] * slew * 1e-9 / share


def snapped_slew(slew, thresholds):
    """The table slew nearest slew (ns) whose full ramp lasts a whole number of maximum steps for both edges.

    ngspice can stop with a time step too small at a ramp corner or a stop time that falls between two steps, so a
    slew that the benches choose themselves (a point between grid points) is moved to such a ramp; the kit's slews
    already are, and the stop time is rounded up to a whole step."""
    ramp = round(ramp_time(slew, thresholds, True) / MAX_STEP) * MAX_STEP
    snapped = slew * ramp / ramp_time(slew, thresholds, True)
    if abs(ramp_time(snapped, thresholds, False) / MAX_STEP - round(ramp_time(snapped, thresholds, False) / MAX_STEP)) > 1e-6:
        raise BenchError(f"slew {slew:g} ns has no ramp of whole steps for both edges")
    return float(round(snapped, 9))


def edge_job(folder, side, cell, ports, nodes, rising, slew, load, vdd, thresholds, max_step=MAX_STEP):
    """A transient of one input edge at table slew slew (ns) and load (pF)."""
    ramp = ramp_time(slew, thresholds, rising)
    stop = np.ceil((RAMP_START + ramp + SETTLE + SETTLE_PER_PF * load) / max_step) * max_step
    levels = (0.0, float(vdd)) if rising else (float(vdd), 0.0)
    deck = render("edge.cir", edge="rising" if rising else "falling", cell=cell, slew=float(slew), load=float(load),
                  header=side.header, cells=side.cells, ports=port_nodes(ports, nodes), vdd=float(vdd),
                  start_level=levels[0], end_level=levels[1], ramp_start=RAMP_START, ramp_end=RAMP_START + ramp,
                  load_model=side.load_model, step=float(max_step), stop=float(stop), max_step=float(max_step))
    return (Path(folder), deck, ["edge.raw"])


def crossing(time, voltage, level, rising, after=0.0):
    """First time after after at which the waveform crosses level in the given sense, interpolated."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if rising:
        index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level) & (time[1:] > after))[0]
    else:
        index = np.nonzero((voltage[:-1] > level) & (voltage[1:] <= level) & (time[1:] > after))[0]
    if index.size == 0:
        return None
    i = index[0]
    return float(time[i] + (level - voltage[i]) / (voltage[i + 1] - voltage[i]) * (time[i + 1] - time[i]))


@dataclasses.dataclass
class Edge:
    delay: float
    transition: float
    output_rising: bool
    input_charge: float


def measure_edge(time, vin, vout, iin, vdd, thresholds, rising, folder="edge"):
    """Delay and output transition of one edge in seconds, by the library's thresholds, and the charge into the input."""
    time, vin, vout = (np.asarray(vector, float) for vector in (time, vin, vout))
    if time.size < 3 or not all(np.all(np.isfinite(vector)) for vector in (vin, vout)):
        raise BenchError(f"{folder}: waveform is too short or not finite")
    output_rising = vout[-1] > vout[0]
    start, end = (0.0, vdd) if output_rising else (vdd, 0.0)
    if abs(vout[0] - start) > SETTLED * vdd or abs(vout[-1] - end) > SETTLED * vdd:
        raise BenchError(f"{folder}: output does not go from rail to rail within {100 * SETTLED:g}% "
                         f"({vout[0]:.4f} V to {vout[-1]:.4f} V)")
    in_edge, out_edge = ("rise" if rising else "fall"), ("rise" if output_rising else "fall")
    t_in = crossing(time, vin, thresholds[f"input_threshold_pct_{in_edge}"] / 100 * vdd, rising)
    t_out = crossing(time, vout, thresholds[f"output_threshold_pct_{out_edge}"] / 100 * vdd, output_rising)
    low = thresholds[f"slew_lower_threshold_pct_{out_edge}"] / 100 * vdd
    high = thresholds[f"slew_upper_threshold_pct_{out_edge}"] / 100 * vdd
    first, second = (low, high) if output_rising else (high, low)
    t_first = crossing(time, vout, first, output_rising)
    t_second = crossing(time, vout, second, output_rising, after=t_first or 0.0)
    if None in (t_in, t_out, t_first, t_second):
        raise BenchError(f"{folder}: a threshold crossing is missing")
    transition = (t_second - t_first) / thresholds["slew_derate_from_library"]
    current = np.asarray(iin, float)
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))
    return Edge(t_out - t_in, transition, bool(output_rising), charge)


def read_edge(plots, vdd, thresholds, rising, folder):
    plot = plots["edge.raw"][0]
    return measure_edge(plot["time"], plot["v(in)"], plot["v(out)"], plot["i(vin)"], vdd, thresholds, rising, folder)


def leakage_job(folder, side, cell, ports, nodes, inputs, vdd):
    """An operating point at one input state: inputs maps each input node to 0 or 1."""
    lines = "\n".join(f"v{node} {node} 0 {float(vdd) if level else 0.0}" for node, level in inputs.items())
    state = " ".join(f"{node}={level}" for node, level in inputs.items())
    deck = render("leakage.cir", cell=cell, state=state, header=side.header, cells=side.cells,
                  ports=port_nodes(ports, nodes), vdd=float(vdd), inputs=lines, load_model=side.load_model)
    return (Path(folder), deck, ["leakage.raw"])


def read_leakage(plots, sources, folder):
    """Leakage power in watts: the power that every source delivers at an operating point, the input drivers too,
    because the gate current of the input devices flows from them. sources maps each source to its voltage."""
    plot = plots["leakage.raw"][0]
    power = 0.0
    for source, voltage in sources.items():
        current = float(np.asarray(plot[f"i({source})"])[0])
        if not np.isfinite(current):
            raise BenchError(f"{folder}: current of {source} is not finite")
        power -= voltage * current
    if power < 0:
        raise BenchError(f"{folder}: the sources take {-power:.3g} W instead of delivering it")
    return power


def misses(value, reference):
    """True where value is off reference by more than 5% and by more than 2 ps (seconds)."""
    value, reference = np.asarray(value, float), np.asarray(reference, float)
    difference = np.abs(value - reference)
    return (difference > BOUND_RELATIVE * np.abs(reference)) & (difference > BOUND_ABSOLUTE)


def midpoints(index):
    index = np.asarray(index, float)
    return (index[:-1] + index[1:]) / 2


TABLE_NAMES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}


class Characteriser:
    """Delay, transition, input charge and leakage of one single-input cell with one or more model sets, on a grid of
    input slews (ns) and loads (pF) that gains points where interpolation between the points would miss the bound."""

    def __init__(self, kit, sides, cell, nodes, vdd, thresholds, runs, workers, netlist):
        self.kit, self.sides, self.cell, self.nodes = kit, sides, cell, nodes
        self.vdd, self.thresholds, self.runs, self.workers = float(vdd), thresholds, Path(runs), workers
        self.ports = subckt_ports(netlist, cell)
        self.edges = {}
        self.log = []

    def run(self, points):
        """Simulate every (side, input rising, slew, load) not simulated yet."""
        from . import runner

        wanted = [point for point in points if point not in self.edges]
        jobs = []
        for side, rising, slew, load in wanted:
            name = f"{side}-{'rise' if rising else 'fall'}-s{slew:.6g}-l{load:.6g}".replace(".", "p")
            jobs.append(edge_job(self.runs / name, self.sides[side], self.cell, self.ports, self.nodes, rising, slew,
                                 load, self.vdd, self.thresholds))
        for point, job, plots in zip(wanted, jobs, runner.run_all(self.kit, jobs, self.workers)):
            self.edges[point] = read_edge(plots, self.vdd, self.thresholds, point[1], job[0])
        return len(wanted)

    def grid(self, side, rising, slews, loads, figure):
        return np.array([[getattr(self.edges[side, rising, slew, load], figure) for load in loads] for slew in slews])

    def tables(self, slews, loads):
        """Grid runs of every side and edge, then between-point checks that add index points where needed."""
        slews, loads = sorted(slews), sorted(loads)
        for round_number in range(ADD_ROUNDS + 1):
            points = [(side, rising, slew, load) for side in self.sides for rising in (True, False)
                      for slew in slews for load in loads]
            self.run(points)
            centres = [(side, rising, snapped_slew(slew, self.thresholds), load) for side in self.sides
                       for rising in (True, False) for slew in midpoints(slews) for load in midpoints(loads)]
            self.run(centres)
            added_slews, added_loads, missed = set(), set(), []
            for side, rising, slew, load in centres:
                for figure in ("delay", "transition"):
                    table = {"index_1": slews, "index_2": loads, "values": self.grid(side, rising, slews, loads, figure).tolist()}
                    guess = liberty.interpolate(table, slew, load)
                    value = getattr(self.edges[side, rising, slew, load], figure)
                    if misses(guess, value):
                        missed.append((side, rising, slew, load, figure, guess, value))
                        added_slews.add(float(slew))
                        added_loads.add(float(load))
            for side, rising, slew, load, figure, guess, value in missed:
                self.log.append(f"round {round_number}: {side} input {'rise' if rising else 'fall'} {figure} at "
                                f"{slew:.5g} ns, {load:.5g} pF interpolates to {guess * 1e12:.2f} ps against "
                                f"{value * 1e12:.2f} ps")
            if not missed:
                return slews, loads, []
            if round_number == ADD_ROUNDS:
                return slews, loads, missed

            # add loads in even rounds and slews in odd ones, since a light load bends the tables most
            if round_number % 2 == 0:
                loads = sorted(set(loads) | added_loads)
            else:
                slews = sorted(set(slews) | added_slews)

    def result(self, side, slews, loads, arc):
        """Tables of one side in Liberty's units (ns, pF) for the arc's pin and related pin."""
        tables = {}
        for rising in (True, False):
            output_rising = self.edges[side, rising, slews[0], loads[0]].output_rising
            delay_name, transition_name = TABLE_NAMES[output_rising]
            for name, figure in ((delay_name, "delay"), (transition_name, "transition")):
                values = self.grid(side, rising, slews, loads, figure) * 1e9
                tables[name] = {"index_1": list(map(float, slews)), "index_2": list(map(float, loads)),
                                "values": [[float(value) for value in row] for row in values]}
        return dict(arc, tables=tables)

    def pin_capacitance(self, side, slew, load):
        """(rise, fall) input capacitance in pF as charge over swing, from the runs at slew and load."""
        self.run([(side, True, slew, load), (side, False, slew, load)])
        rise = abs(self.edges[side, True, slew, load].input_charge) / self.vdd * 1e12
        fall = abs(self.edges[side, False, slew, load].input_charge) / self.vdd * 1e12
        return rise, fall

    def leakage(self, side, input_node):
        """{state: leakage power in pW} with the input low and high."""
        from . import runner

        jobs = [leakage_job(self.runs / f"{side}-leakage-{level}", self.sides[side], self.cell, self.ports, self.nodes,
                            {input_node: level}, self.vdd) for level in (0, 1)]
        plots = runner.run_all(self.kit, jobs, self.workers)
        return {level: read_leakage(plot, {"vdd": self.vdd, f"v{input_node}": level * self.vdd}, job[0]) * 1e12
                for level, plot, job in zip((0, 1), plots, jobs)}


def compare(reference, model):
    """Every table point of the model's arcs against the reference at the same point.

    Returns (points compared, points over the bound, {(pin, related_pin): worst miss}) where a worst miss is
    (table, slew, load, model value, reference value, relative error) of the point farthest past the bound."""
    arcs = {(arc["pin"], arc["related_pin"]): arc for arc in reference["arcs"]}
    compared, over, worst = 0, 0, {}
    for arc in model["arcs"]:
        key = (arc["pin"], arc["related_pin"])
        if key not in arcs:
            raise BenchError(f"{model['name']}: arc {key[1]} to {key[0]} has no reference")
        for name, table in arc["tables"].items():
            other = arcs[key]["tables"].get(name)
            if other is None or other["index_1"] != table["index_1"] or other["index_2"] != table["index_2"]:
                raise BenchError(f"{model['name']}: {name} of {key[1]} to {key[0]} is not on the reference grid")
            values, references = np.array(table["values"]) * 1e-9, np.array(other["values"]) * 1e-9
            missed = misses(values, references)
            compared += values.size
            over += int(missed.sum())
            if missed.any():
                relative = np.where(missed, np.abs(values / references - 1), 0)
                i, j = np.unravel_index(int(np.argmax(relative)), relative.shape)
                candidate = (name, table["index_1"][i], table["index_2"][j], float(values[i, j]), float(references[i, j]),
                             float(values[i, j] / references[i, j] - 1))
                if key not in worst or abs(candidate[-1]) > abs(worst[key][-1]):
                    worst[key] = candidate
    return compared, over, worst


def cell_nodes(cell, description):
    """(bench node of every port, the input pin) of a cell of one input and one output."""
    inputs = [pin for pin, group in description["pins"].items() if group["direction"] == "input"]
    outputs = [pin for pin, group in description["pins"].items() if group["direction"] == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise BenchError(f"{cell}: the benches take cells of one input and one output so far")
    nodes = {inputs[0]: "in", outputs[0]: "out"}
    nodes |= {supply: "vdd" if kind == "primary_power" else "0" for supply, kind in description["supplies"].items()}
    return nodes, inputs[0]


def characterise(kit, descriptions, cells, sides, vdd, thresholds, slews, loads, runs, workers, netlist):
    """Bench results of every cell for every side in the Liberty writer's form, and the between-point misses left."""
    results, missed, log = {side: [] for side in sides}, [], []
    for cell in cells:
        description = descriptions[cell]
        nodes, input_pin = cell_nodes(cell, description)

        # Grid, between-point checks and added points, shared by every side
        characteriser = Characteriser(kit, sides, cell, nodes, vdd, thresholds, Path(runs) / cell, workers, netlist)
        cell_slews, cell_loads, left = characteriser.tables(slews, loads)
        missed += [(cell, *miss) for miss in left]
        log += [f"{cell}: {line}" for line in characteriser.log]

        # Capacitance at the middle slew of the kit's grid and its lightest load, and leakage
        for side in sides:
            rise, fall = characteriser.pin_capacitance(side, slews[len(slews) // 2], loads[0])
            leakage = characteriser.leakage(side, "in")
            arcs = [characteriser.result(side, cell_slews, cell_loads, dict(arc)) for arc in description["arcs"]]
            results[side].append({"name": cell,
                                  "pins": {input_pin: {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                                                       "fall_capacitance": fall}},
                                  "leakage": [{"when": f"!{input_pin}", "value": leakage[0]},
                                              {"when": input_pin, "value": leakage[1]}],
                                  "arcs": arcs})
    return results, missed, log


def left_out_arcs(reference_cells, model_cells, library, run):
    """(points compared, points over the bound, arcs to leave out, pending rows) of a model library against the
    reference, where an arc with any point over the bound is left out and listed with its worst point."""
    compared, over, left_out, rows = 0, 0, [], {}
    for reference, model in zip(reference_cells, model_cells):
        if reference["name"] != model["name"]:
            raise BenchError(f"cell {model['name']} is compared with {reference['name']}")
        cell_compared, cell_over, worst = compare(reference, model)
        compared, over = compared + cell_compared, over + cell_over
        for (pin, related), (table, slew, load, value, target, error) in sorted(worst.items()):
            left_out.append((model["name"], pin, related))
            rows[f"arc:{library}:{model['name']}/{related}/{pin}"] = (
                f"left out of {library}: {table} at {slew:g} ns and {load:g} pF is {value * 1e12:.2f} ps against "
                f"PSP {target * 1e12:.2f} ps ({100 * error:+.2f}%), over 5% and 2 ps ({run})")
    return compared, over, left_out, rows
