"""Delay, capacitance and leakage benches"""

import re
from pathlib import Path

import numpy as np

from ..device.sweep import render
from ..spice import runner
from . import liberty, logic, sequence, waveform
from .measure import (BOUND_ABSOLUTE, BOUND_RELATIVE, MAX_STEP, RAIL_SHARE, RAMP_START, SEQUENTIAL_STEP, SETTLE, SETTLE_PER_PF, SETTLED,
                      BenchError, charge_before, crossing, measure_edge, misses, port_nodes, ramp_time, snapped_slew, subckt_ports)

# rounds of added index points
ADD_ROUNDS = 4


def edge_job(folder, side, cell, ports, nodes, rising, slew, load, vdd, thresholds, max_step=MAX_STEP):
    """A transient of one input edge at table slew slew (ns) and load (pF)."""
    lead, tail = waveform.span(slew, thresholds, rising)
    stop = np.ceil((RAMP_START + lead + tail + SETTLE + SETTLE_PER_PF * load) / max_step) * max_step
    times, volts = waveform.levels(slew, thresholds, rising, RAMP_START + lead, vdd)
    source = " ".join(f"{float(moment)!r} {float(level)!r}" for moment, level in [(0.0, float(volts[0])), *zip(times, volts)])
    deck = render("edge.cir", edge="rising" if rising else "falling", cell=cell, slew=float(slew), load=float(load),
                  header=side.header, cells=side.cells, ports=port_nodes(ports, nodes), vdd=float(vdd),
                  source=f"pwl({source})", shape=waveform.waveform_of(thresholds).source,
                  load_model=side.load_model, step=float(max_step), stop=float(stop), max_step=float(max_step))
    return (Path(folder), deck, ["edge.raw"])


def read_edge(plots, vdd, thresholds, rising, folder, slew=None):
    """The edge of an edge run; with the run's table slew (ns), the charge over the input edge is taken up to the
    edge's end."""
    plot = plots["edge.raw"][0]
    end = None if slew is None else RAMP_START + ramp_time(slew, thresholds, rising)
    return measure_edge(plot["time"], plot["v(in)"], plot["v(out)"], plot["i(vin)"], vdd, thresholds, rising, folder, end)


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


def midpoints(index):
    index = np.asarray(index, float)
    return (index[:-1] + index[1:]) / 2


def excess(guess, found):
    """|guess - found| over the larger of 5% of found and 2 ps, so that a miss is an excess above 1."""
    return abs(guess - found) / max(BOUND_RELATIVE * abs(found), BOUND_ABSOLUTE)


def grow(keys, slews, loads, run, value, label, thresholds, log):
    """(slews, loads, misses left) of tables that start on a grid and gain index points where bilinear interpolation
    misses a run at the centre of a grid cell. run(points) simulates (slew, load) points for every key, value(key, slew,
    load) is a table's figure in seconds, and label(key) names a table in the log.

    A missed cell gains an index point on one axis only, the axis whose edge midpoints interpolate worse: the load
    midpoint at the cell's two slews is run first, since the next grid holds it when a load is added, and the slew
    midpoint at its two loads only when no load edge misses."""
    slews, loads = sorted(slews), sorted(loads)

    def table(key):
        return {"index_1": slews, "index_2": loads,
                "values": [[value(key, slew, load) for load in loads] for slew in slews]}

    def worst(points, tables):
        return max(excess(liberty.interpolate(tables[key], slew, load), value(key, slew, load))
                   for key in keys for slew, load in points)

    for round_number in range(ADD_ROUNDS + 1):
        run([(slew, load) for slew in slews for load in loads])
        cells = [(low, high, snapped_slew(slew, thresholds), near, far, load)
                 for low, high, slew in zip(slews, slews[1:], midpoints(slews))
                 for near, far, load in zip(loads, loads[1:], midpoints(loads))]
        run([(slew, load) for _, _, slew, _, _, load in cells])
        tables = {key: table(key) for key in keys}
        missed, missed_cells = [], []
        for cell in cells:
            slew, load = cell[2], cell[5]
            found = [(label(key), slew, load, guess, value(key, slew, load)) for key in keys
                     for guess in [liberty.interpolate(tables[key], slew, load)] if misses(guess, value(key, slew, load))]
            if found:
                missed += found
                missed_cells.append(cell)
        for name, slew, load, guess, found in missed:
            log.append(f"round {round_number}: {name} at {slew:.5g} ns, {load:.5g} pF interpolates to "
                       f"{guess * 1e12:.2f} ps against {found * 1e12:.2f} ps")
        if not missed:
            return slews, loads, []
        if round_number == ADD_ROUNDS:
            return slews, loads, missed

        # find the axis of each miss on the edges of its cell
        run(sorted({(slew, cell[5]) for cell in missed_cells for slew in cell[:2]}))
        on_loads = {cell: worst([(slew, cell[5]) for slew in cell[:2]], tables) for cell in missed_cells}
        rest = [cell for cell, score in on_loads.items() if score <= 1]
        run(sorted({(cell[2], load) for cell in rest for load in cell[3:5]}))
        on_slews = {cell: worst([(cell[2], load) for load in cell[3:5]], tables) for cell in rest}
        grow_slews = {cell for cell, score in on_slews.items() if score > on_loads[cell]}
        loads = sorted(set(loads) | {float(cell[5]) for cell in missed_cells if cell not in grow_slews})
        slews = sorted(set(slews) | {float(cell[2]) for cell in grow_slews})
        log.append(f"round {round_number}: {len(missed_cells)} cells missed, {len(missed_cells) - len(grow_slews)} "
                   f"gain a load and {len(grow_slews)} a slew")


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
        wanted = [point for point in points if point not in self.edges]
        jobs = []
        for side, rising, slew, load in wanted:
            name = f"{side}-{'rise' if rising else 'fall'}-s{slew:.6g}-l{load:.6g}".replace(".", "p")
            jobs.append(edge_job(self.runs / name, self.sides[side], self.cell, self.ports, self.nodes, rising, slew,
                                 load, self.vdd, self.thresholds))
        done = runner.run_all(self.kit, jobs, self.workers, f"{self.cell} delay runs")
        for point, job, plots in zip(wanted, jobs, done):
            self.edges[point] = read_edge(plots, self.vdd, self.thresholds, point[1], job[0], point[2])
        return len(wanted)

    def grid(self, side, rising, slews, loads, figure):
        return np.array([[getattr(self.edges[side, rising, slew, load], figure) for load in loads] for slew in slews])

    def tables(self, slews, loads):
        """Grid runs of every side and edge, then between-point checks that add index points where needed."""
        keys = [(side, rising, figure) for side in self.sides for rising in (True, False)
                for figure in ("delay", "transition")]

        def run(points):
            self.run([(side, rising, slew, load) for side in self.sides for rising in (True, False)
                      for slew, load in points])

        def value(key, slew, load):
            return getattr(self.edges[key[0], key[1], slew, load], key[2])

        def label(key):
            return f"{key[0]} input {'rise' if key[1] else 'fall'} {key[2]}"

        return grow(keys, slews, loads, run, value, label, self.thresholds, self.log)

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
        """(rise, fall) input capacitance in pF from the runs at slew and load (capacitance)."""
        self.run([(side, True, slew, load), (side, False, slew, load)])
        return tuple(capacitance(self.edges[side, rising, slew, load].charge_to_threshold,
                                 self.edges[side, rising, slew, load].charge_over_edge, self.thresholds, rising,
                                 self.vdd) for rising in (True, False))

    def leakage(self, side, input_node):
        """{state: leakage power in pW} with the input low and high."""
        jobs = [leakage_job(self.runs / f"{side}-leakage-{level}", self.sides[side], self.cell, self.ports, self.nodes,
                            {input_node: level}, self.vdd) for level in (0, 1)]
        plots = runner.run_all(self.kit, jobs, self.workers)
        return {level: read_leakage(plot, {"vdd": self.vdd, f"v{input_node}": level * self.vdd}, job[0]) * 1e12
                for level, plot, job in zip((0, 1), plots, jobs)}


def capacitance(to_threshold, over_edge, thresholds, rising, vdd):
    """An input pin's capacitance in pF from the charge (C) that it draws from the start of its input edge to the
    edge's input-threshold crossing and to the edge's end: the mean of the first over the swing made by the crossing,
    the load that a driving cell sees up to its own delay threshold, and the second over the whole swing, which holds
    the charge that the cell's own switching draws through its gate-drain overlap while the edge goes on and that
    slows the driver's edge after its threshold. A table lookup takes one capacitance for both the driver's delay and
    its output slew, and the mean serves both; the charge that flows after the edge has ended is left out."""
    share = thresholds[f"input_threshold_pct_{'rise' if rising else 'fall'}"] / 100
    made = share if rising else 1 - share
    return (abs(to_threshold) / made + abs(over_edge)) / 2 / vdd * 1e12


def cell_nodes(cell, description):
    """(bench node of every port, the input pin) of a cell of one input and one output."""
    inputs = [pin for pin, group in description["pins"].items() if group["direction"] == "input"]
    outputs = [pin for pin, group in description["pins"].items() if group["direction"] == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise BenchError(f"{cell}: the benches take cells of one input and one output so far")
    nodes = {inputs[0]: "in", outputs[0]: "out"}
    nodes |= {supply: "vdd" if kind == "primary_power" else "0" for supply, kind in description["supplies"].items()}
    return nodes, inputs[0]


# Sequential cells

# gap before a measured edge and after a fast set-up edge, and the settling time after the ramp of an edge of a
# sequential cell; the outputs settle within 1% by 4 ns at 0.3 pF, and window_edge checks it on every run
LEAD = 0.3e-9
SEQUENTIAL_SETTLE, SEQUENTIAL_SETTLE_PER_PF = 0.5e-9, 12e-9
STATE_LOAD = 0.001


def window_edge(time, vin, vout, start, end, in_rising, out_rising, vdd, thresholds, where):
    """Delay and transition (s) of an output edge that an input edge causes between start and end, with the output
    settled within 1% of its rails at both ends of the window."""
    time, vin, vout = (np.asarray(vector, float) for vector in (time, vin, vout))
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3 or not np.all(np.isfinite(vout[inside])):
        raise BenchError(f"{where}: the window from {start * 1e9:.4f} to {end * 1e9:.4f} ns holds too few points")
    before, after = (np.interp(moment, time, vout) for moment in (start, end))
    low, high = (0.0, vdd) if out_rising else (vdd, 0.0)
    if abs(before - low) > SETTLED * vdd or abs(after - high) > SETTLED * vdd:
        raise BenchError(f"{where}: output does not go from rail to rail within {100 * SETTLED:g}% between "
                         f"{start * 1e9:.4f} and {end * 1e9:.4f} ns ({before:.4f} V to {after:.4f} V)")
    in_edge, out_edge = ("rise" if in_rising else "fall"), ("rise" if out_rising else "fall")
    t_in = crossing(time, vin, thresholds[f"input_threshold_pct_{in_edge}"] / 100 * vdd, in_rising, after=start)
    t_out = crossing(time, vout, thresholds[f"output_threshold_pct_{out_edge}"] / 100 * vdd, out_rising, after=start)
    lower = thresholds[f"slew_lower_threshold_pct_{out_edge}"] / 100 * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{out_edge}"] / 100 * vdd
    first, second = (lower, upper) if out_rising else (upper, lower)
    t_first = crossing(time, vout, first, out_rising, after=start)
    t_second = crossing(time, vout, second, out_rising, after=t_first or start)
    if None in (t_in, t_out, t_first, t_second) or max(t_in, t_out, t_second) > end:
        raise BenchError(f"{where}: a threshold crossing is missing between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    return t_out - t_in, (t_second - t_first) / thresholds["slew_derate_from_library"]


# events of the clock-gate style run, (read name or None, pin role, rising), and the style of the levels read
STYLE_EVENTS = (("disabled", "clock", True), ("enabled in the high phase", "enable", True), (None, "clock", False),
                ("after a low phase with the enable high", "clock", True),
                ("disabled in the high phase", "enable", False), (None, "clock", False),
                ("after a low phase with both low", "clock", True), ("test high in the high phase", "test", True),
                (None, "clock", False), ("after a low phase with the test high", "clock", True))
POSEDGE = {"disabled": 0, "enabled in the high phase": 0, "after a low phase with the enable high": 1,
           "disabled in the high phase": 1, "after a low phase with both low": 0,
           "after a low phase with the test high": 1}


def style_of(levels, where):
    """latch_posedge_precontrol or latch_posedge_postcontrol from the output levels of the style run: the enable must
    pass only through a latch that is open while the clock is low, and the test input enters before that latch when
    the output stays low as it rises in the high phase."""
    missing = sorted((set(POSEDGE) | {"test high in the high phase"}) - set(levels))
    if missing:
        raise BenchError(f"{where}: no output level read when {', '.join(missing)}")
    wrong = [name for name, level in POSEDGE.items() if levels[name] != level]
    if wrong:
        raise BenchError(f"{where}: the output levels {levels} fit no latch_posedge clock gate (off when "
                         f"{', '.join(wrong)})")
    return "latch_posedge_postcontrol" if levels["test high in the high phase"] else "latch_posedge_precontrol"


def settle_time(load):
    return SEQUENTIAL_SETTLE + SEQUENTIAL_SETTLE_PER_PF * load


DELAY_TABLES = {"rising_edge": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                "falling_edge": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                "combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                "clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}


class Sequential:
    """Delay, transition, input charge and leakage of a cell with an ff, latch or clock_gate group, with one or more
    model sets.

    The clock arcs come from one run per slew and load that clears the ff, stores a 1 and then a 0 with two clock
    edges at the table slew. A latch's enable arcs come from the same run, its edge opening the latch, and a latch
    without clear or preset starts open. A latch's data arc comes from a run with the latch open and two data edges at
    the table slew, and a clock gate's clock arc from a run with the enable latched and two clock edges. A clear or
    preset arc comes from a run that stores the other value with a fast clock edge and then asserts the pin at the
    table slew, at the side state of the other inputs that is slowest at the grid's first point. Every output carries
    the table's load."""

    def __init__(self, kit, sides, cell, description, vdd, thresholds, runs, workers, netlist, fast_slew,
                 step=SEQUENTIAL_STEP):
        self.kit, self.sides, self.cell, self.description, self.step = kit, sides, cell, description, step
        self.vdd, self.thresholds, self.runs, self.workers = float(vdd), thresholds, Path(runs), workers
        self.fast = float(fast_slew)
        self.ff = sequence.storage(cell, description)
        self.nodes = sequence.bench_nodes(description)
        self.ports = subckt_ports(netlist, cell)
        self.figures = {}
        self.log = []
        self.both = {}

    def stimulus(self, initial):
        return sequence.Stimulus(initial, self.vdd, self.thresholds, self.step)

    def ramp_time(self, slew, rising=True):
        return ramp_time(slew, self.thresholds, rising)

    def lead(self, slew, rising):
        """Time from the start of an input edge at table slew slew (ns) to its threshold crossing, in seconds."""
        return waveform.span(slew, self.thresholds, rising)[0]

    # Clock arcs

    def clock_run(self, slew, load):
        """(stimulus, stop, [(clock ramp, output levels after it, window end)]) of the clock arcs at one slew and
        load."""
        ff = self.ff
        settle = settle_time(load)
        if ff.kind == "clock_gate":
            return self.gated_clock_run(slew, settle)
        data = ff.data
        levels, _ = ff.sensitised(data, ff.capture)
        if ff.kind == "latch" and ff.clear is None and ff.preset is None:
            stored = 0
            start = self.stimulus(ff.storing(stored) | {ff.clock: int(ff.clock_rising)})
            time = start.ramp(ff.clock, 0.05e-9, not ff.clock_rising, self.fast)
        elif ff.clear is None and ff.preset is None:
            raise BenchError(f"{self.cell}: the clock arcs need a clear or a preset to start from a known state")
        else:
            pin, level = ff.clear if ff.clear is not None else ff.preset
            stored = 0 if ff.clear is not None else 1
            start = self.stimulus(ff.storing(stored) | {pin: level})
            time = start.ramp(pin, 0.05e-9, level == 0, self.fast)

        # store the other value and then the first again, each with a clock edge at the table slew
        captures = []
        for number, value in enumerate((1 - stored, stored)):
            if number:
                start.ramp(ff.clock, time, not ff.clock_rising, self.fast)
            time = start.ramp(data, time + LEAD, ff.data_level(data, value, levels) == 1, self.fast)
            clock_time = time + LEAD + self.lead(slew, ff.clock_rising)
            time = start.ramp(ff.clock, clock_time, ff.clock_rising, slew) + settle
            captures.append((start.ramps[-1], {pin: ff.output_level(pin, value) for pin in ff.outputs}, time))
        return start, time, captures

    def gated_clock_run(self, slew, settle):
        """A rising and a falling clock edge at the table slew with the enable latched high."""
        ff = self.ff
        start = self.stimulus(ff.storing(1))
        captures, time = [], 0.0
        for rising in (True, False):
            time = start.ramp(ff.clock, time + LEAD + self.lead(slew, rising), rising, slew) + settle
            captures.append((start.ramps[-1], {pin: int(rising) for pin in ff.outputs}, time))
        return start, time, captures

    def transparent_run(self, slew, load):
        """(stimulus, stop, captures) of a latch's data arcs: the latch is open from the start, and the data rises and
        falls at the table slew."""
        ff = self.ff
        levels, _ = ff.sensitised(ff.data, ff.capture)
        start = self.stimulus(ff.storing(0) | {ff.clock: int(ff.clock_rising)})
        captures, time, settle = [], 0.0, settle_time(load)
        for value in (1, 0):
            rising = ff.data_level(ff.data, value, levels) == 1
            time = start.ramp(ff.data, time + LEAD + self.lead(slew, rising), rising, slew) + settle
            captures.append((start.ramps[-1], {pin: ff.output_level(pin, value) for pin in ff.outputs}, time))
        return start, time, captures

    def measure_captures(self, plots, stimulus, captures, folder):
        """Delay and transition of every output edge that a measured input ramp causes, by the output's table names."""
        plot = plots["sequence.raw"][0]
        figures = {}
        for ramp, levels, end in captures:
            start = stimulus.corners(ramp)[0]
            for pin, level in levels.items():
                rising = level == 1
                delay, transition = window_edge(plot["time"], plot[f"v({self.nodes[ramp.pin]})"],
                                                plot[f"v({self.nodes[pin]})"], start, end, ramp.rising, rising,
                                                self.vdd, self.thresholds, f"{folder} {pin}")
                delay_name, transition_name = TABLE_NAMES[rising]
                figures[pin, delay_name], figures[pin, transition_name] = delay, transition
        return figures

    # Clear and preset arcs

    def asynchronous_run(self, kind, state, slew, load):
        """(stimulus, stop, window start) of a clear or preset edge at the table slew from the other value, stored
        by a fast clock edge, with the other inputs then at state."""
        ff = self.ff
        pin, level = ff.clear if kind == "clear" else ff.preset
        stored = 1 if kind == "clear" else 0
        start = self.stimulus(ff.storing(stored))
        time = start.ramp(ff.clock, 0.1e-9, ff.clock_rising, self.fast) + settle_time(load)
        if ff.kind == "latch":
            time = start.ramp(ff.clock, time, not ff.clock_rising, self.fast)

        # other inputs to the side state, then the measured edge
        for name, value in state.items():
            if start.level(name) != value:
                time = start.ramp(name, time + LEAD / 3, value == 1, self.fast)
        window = time + LEAD / 3
        time = start.ramp(pin, window + LEAD + self.lead(slew, level == 1), level == 1, slew)
        return start, time + settle_time(load), window

    def side_states(self, kind):
        """Levels of the other inputs at a clear or preset edge, leaving out those at which an open latch would already
        hold the value that the edge forces."""
        pin = (self.ff.clear if kind == "clear" else self.ff.preset)[0]
        others = [name for name in self.ff.inputs if name != pin and name not in self.ff.asynchronous]
        kept = 1 if kind == "clear" else 0
        return [levels for levels in logic.assignments(others)
                if not self.ff.transparent(levels) or self.ff.next_state(levels) == kept]

    def measure_asynchronous(self, plots, kind, state, slew, load, folder):
        plot = plots["sequence.raw"][0]
        stimulus, stop, window = self.asynchronous_run(kind, state, slew, load)
        pin, level = self.ff.clear if kind == "clear" else self.ff.preset
        stored_after = 0 if kind == "clear" else 1
        figures = {}
        for output in self.ff.outputs:
            rising = self.ff.output_level(output, stored_after) == 1
            delay, transition = window_edge(plot["time"], plot[f"v({self.nodes[pin]})"], plot[f"v({self.nodes[output]})"],
                                            window, stop, level == 1, rising, self.vdd, self.thresholds,
                                            f"{folder} {output}")
            delay_name, transition_name = TABLE_NAMES[rising]
            figures[output, delay_name], figures[output, transition_name] = delay, transition
        return figures

    # Runs

    def run(self, points):
        """Simulate every (side, group, state, slew, load) not simulated yet; group is clock, clear or preset and
        state a tuple of (pin, level) pairs."""
        wanted = [point for point in dict.fromkeys(points) if point not in self.figures]
        jobs = []
        for side, group, state, slew, load in wanted:
            if group == "clock":
                stimulus, stop, _ = self.clock_run(slew, load)
            elif group == "transparent":
                stimulus, stop, _ = self.transparent_run(slew, load)
            else:
                stimulus, stop, _ = self.asynchronous_run(group, dict(state), slew, load)
            name = "-".join([side, group] + [f"{pin}{level}" for pin, level in state]
                            + [f"s{slew:.6g}", f"l{load:.6g}"]).replace(".", "p")
            loads = {pin: load for pin in self.ff.outputs}
            jobs.append(sequence.sequence_job(self.runs / name, self.sides[side], self.cell, self.ports, self.nodes,
                                              stimulus, loads, stop, f"{group} arcs of {self.cell}"))
        done = runner.run_all(self.kit, jobs, self.workers, f"{self.cell} delay runs")
        for point, job, plots in zip(wanted, jobs, done):
            side, group, state, slew, load = point
            if group in ("clock", "transparent"):
                stimulus, _, captures = (self.clock_run if group == "clock" else self.transparent_run)(slew, load)
                self.figures[point] = self.measure_captures(plots, stimulus, captures, job[0])
            else:
                self.figures[point] = self.measure_asynchronous(plots, group, dict(state), slew, load, job[0])
        return len(wanted)

    def groups(self, slews, loads):
        """(group, side state) of every run that the described delay arcs need. A clear or preset arc is run at every
        state of the other inputs at the grid's four corners, and on the whole grid at each state that is the
        slowest at a corner; its table takes the slowest of those at each point."""
        kinds = {arc["timing_type"] for arc in self.description["arcs"] if arc["timing_type"] in DELAY_TABLES}
        self.chosen = [("clock", ())] if kinds & {"rising_edge", "falling_edge"} else []
        if "combinational" in kinds:
            self.chosen.append(("clock" if self.ff.kind == "clock_gate" else "transparent", ()))
        corners = [(slew, load) for slew in (min(slews), max(slews)) for load in (min(loads), max(loads))]
        for kind in ("clear", "preset"):
            if getattr(self.ff, kind) is None or not kinds & {"clear", "preset"}:
                continue
            states = [tuple(sorted(state.items())) for state in self.side_states(kind)]
            self.run([(side, kind, state, slew, load) for side in self.sides for state in states
                      for slew, load in corners])
            slowest = set()
            for side in self.sides:
                for slew, load in corners:
                    for pin, name in self.figures[side, kind, states[0], slew, load]:
                        if name.startswith("cell_"):
                            slowest.add(max(states, key=lambda state: self.figures[side, kind, state, slew, load][pin, name]))
            self.chosen += [(kind, state) for state in states if state in slowest]
            self.log.append(f"{kind}: side states {[dict(state) for state in states if state in slowest]} are the "
                            f"slowest at a corner of the grid")
        return self.chosen

    def arc_group(self, arc):
        """The run group of a delay arc: the clock, a latch's open data path, or the asynchronous pin that drives the
        output to its level."""
        if arc["timing_type"].endswith("_edge"):
            return "clock"
        if arc["timing_type"] == "combinational":
            return "clock" if self.ff.kind == "clock_gate" else "transparent"
        level = 0 if arc["timing_type"] == "clear" else 1
        for kind in ("clear", "preset"):
            if getattr(self.ff, kind) is not None and self.ff.output_level(arc["pin"], 0 if kind == "clear" else 1) == level:
                return kind
        raise BenchError(f"{self.cell}: no clear or preset drives {arc['pin']} to {level}")

    def figure(self, side, group, pin, name, slew, load):
        """A table's figure at one point; for a clear or preset arc the largest over the side states run, each table
        on its own, because the slowest state changes across the grid and a transition taken from the slowest
        delay's state would step there."""
        return max(self.figures[side, kind, state, slew, load][pin, name] for kind, state in self.chosen
                   if kind == group)

    def tables(self, slews, loads):
        """Grid of each run group (clock, clear, preset), grown on its own, and the misses left in all."""
        groups = self.groups(slews, loads)
        self.grids, left = {}, []
        for group in dict.fromkeys(kind for kind, _ in groups):
            keys = [(side, group, arc["pin"], name) for arc in self.description["arcs"]
                    if arc["timing_type"] in DELAY_TABLES and self.arc_group(arc) == group
                    for side in self.sides for name in DELAY_TABLES[arc["timing_type"]]]
            states = [state for kind, state in groups if kind == group]

            def run(points, group=group, states=states):
                self.run([(side, group, state, slew, load) for side in self.sides for state in states
                          for slew, load in points])

            def value(key, slew, load):
                return self.figure(*key, slew, load)

            def label(key):
                return " ".join(key)

            *self.grids[group], missed = grow(keys, slews, loads, run, value, label, self.thresholds, self.log)
            left += missed
        return left

    def result_arcs(self, side, described=None):
        """Delay arcs of one side in Liberty's units (ns, pF), each on the grid of its run group: every described arc
        or those given."""
        arcs = []
        for arc in described or self.description["arcs"]:
            kind = arc["timing_type"]
            if kind not in DELAY_TABLES:
                continue
            group = self.arc_group(arc)
            slews, loads = self.grids[group]
            tables = {}
            for name in DELAY_TABLES[kind]:
                values = [[self.figure(side, group, arc["pin"], name, slew, load) * 1e9 for load in loads]
                          for slew in slews]
                tables[name] = {"index_1": list(map(float, slews)), "index_2": list(map(float, loads)),
                                "values": [[float(value) for value in row] for row in values]}
            arcs.append(dict(arc, tables=tables))
        return arcs

    # Clock-gate style

    def style_run(self):
        """(stimulus, stop, [(name, time)]) of the run that tells a clock gate's style: the enable and then the test
        input move while the clock is high, each followed by a low and a high phase, and the output is read at the end
        of every phase."""
        ff = self.ff
        stimulus = self.stimulus(ff.idle())
        pins = {"clock": ff.clock, "enable": ff.enable, "test": ff.test}
        reads, time = [], LEAD
        for name, role, rising in STYLE_EVENTS:
            end = stimulus.ramp(pins[role], time, rising, self.fast)
            if name:
                reads.append((name, end + LEAD))
            time = end + 2 * LEAD
        return stimulus, time, reads

    def clock_gate_style(self, side):
        """The clock-gating style that the output's levels in the style run show."""
        ff = self.ff
        if ff.kind != "clock_gate":
            raise BenchError(f"{self.cell} is no clock gate")
        stimulus, stop, reads = self.style_run()
        output = next(iter(ff.outputs))
        job = sequence.sequence_job(self.runs / f"{side}-style", self.sides[side], self.cell, self.ports, self.nodes,
                                    stimulus, {output: 0.0}, stop, f"clock-gating style of {self.cell}")
        plot = runner.run(self.kit, *job)["sequence.raw"][0]
        levels = {}
        for name, time in reads:
            level = float(np.interp(time, plot["time"], plot[f"v({self.nodes[output]})"])) / self.vdd
            if abs(level) > RAIL_SHARE and abs(level - 1) > RAIL_SHARE:
                raise BenchError(f"{job[0]}: {output} is at {level * self.vdd:.3f} V when {name}, at neither rail")
            levels[name] = int(level > 0.5)
        return style_of(levels, f"{job[0]}")

    # Clear and preset together

    def clear_preset(self, side):
        """[clear_preset_var1, clear_preset_var2]: the Liberty letters of the two state variables with clear and
        preset both asserted, read from the outputs at the end of one run for each order of asserting them, which
        must agree."""
        ff = self.ff
        if ff.clear is None or ff.preset is None:
            raise BenchError(f"{self.cell}: clear_preset needs both a clear and a preset")
        jobs = []
        for first, second in ((ff.clear, ff.preset), (ff.preset, ff.clear)):
            stimulus = self.stimulus(ff.idle() | {first[0]: first[1]})
            time = stimulus.ramp(second[0], LEAD, second[1] == 1, self.fast)
            stop = time + settle_time(0.0)
            name = f"{side}-clear-preset-{first[0]}-first"
            jobs.append(sequence.sequence_job(self.runs / name, self.sides[side], self.cell, self.ports, self.nodes,
                                              stimulus, {pin: 0.0 for pin in ff.outputs}, stop,
                                              f"clear and preset of {self.cell}"))
        found = []
        for job, plots in zip(jobs, runner.run_all(self.kit, jobs, self.workers)):
            plot = plots["sequence.raw"][0]
            letters = [None, None]
            for pin, state in ff.outputs.items():
                level = float(plot[f"v({self.nodes[pin]})"][-1]) / self.vdd
                if abs(level) > RAIL_SHARE and abs(level - 1) > RAIL_SHARE:
                    raise BenchError(f"{job[0]}: {pin} ends at {level * self.vdd:.3f} V, at neither rail")
                letter = "H" if level > 0.5 else "L"
                if letters[state] not in (None, letter):
                    raise BenchError(f"{job[0]}: two outputs of one state variable end at different levels")
                letters[state] = letter
            if None in letters:
                raise BenchError(f"{self.cell}: no output shows both state variables")
            found.append(letters)
        if found[0] != found[1]:
            raise BenchError(f"{self.cell}: clear and preset together leave {found[0]} or {found[1]} by the order of "
                             "asserting them")
        return found[0]

    # Input capacitance and leakage

    def pin_capacitances(self, side, slew):
        """{pin: (rise, fall)} input capacitance in pF of one edge each way at slew (capacitance), with the other
        inputs quiet and the lightest load."""
        jobs, windows = [], []
        for pin in self.ff.inputs:
            initial = self.ff.idle()
            stimulus = self.stimulus(initial)
            rising = initial[pin] == 0
            first = stimulus.ramp(pin, LEAD + self.ramp_time(slew), rising, slew) + LEAD
            stimulus.ramp(pin, first + self.lead(slew, not rising), not rising, slew)
            stop = stimulus.end() + LEAD
            windows.append((rising, [(*stimulus.corners(ramp), ramp.time, ramp.rising) for ramp in stimulus.ramps]))
            name = f"{side}-capacitance-{pin}-s{slew:.6g}".replace(".", "p")
            jobs.append(sequence.sequence_job(self.runs / name, self.sides[side], self.cell, self.ports, self.nodes,
                                              stimulus, {pin: 0.0 for pin in self.ff.outputs}, stop,
                                              f"input charge of {pin}"))
        capacitances = {}
        for pin, (rising, edges), job, plots in zip(self.ff.inputs, windows, jobs, runner.run_all(self.kit, jobs, self.workers)):
            plot = plots["sequence.raw"][0]
            time, current = np.asarray(plot["time"], float), np.asarray(plot[f"i(v{self.nodes[pin]})"], float)
            if not np.all(np.isfinite(current)):
                raise BenchError(f"{job[0]}: current of {pin} is not finite")
            charges = []
            for start, end, crossing_time, edge_rising in edges:
                before = charge_before(time, current, start)
                charges.append(capacitance(charge_before(time, current, crossing_time) - before,
                                           charge_before(time, current, end) - before, self.thresholds, edge_rising,
                                           self.vdd))
            capacitances[pin] = tuple(charges) if rising else tuple(reversed(charges))
        return capacitances

    def leakage_states(self):
        """(input levels, stored value) of every leakage state: each input state with either stored value, with only
        the forced one where a clear or preset is asserted, and with the one it follows where a latch is open."""
        states = []
        for levels in logic.assignments(self.ff.inputs):
            forced = [value for kind, value in (("clear", 0), ("preset", 1))
                      if getattr(self.ff, kind) is not None and levels[getattr(self.ff, kind)[0]] == getattr(self.ff, kind)[1]]
            if len(forced) == 2:
                states.append((levels, None))
            elif forced:
                states.append((levels, forced[0]))
            elif self.ff.transparent(levels):
                states.append((levels, self.ff.next_state(levels)))
            else:
                states += [(levels, stored) for stored in (0, 1)]
        return states

    def held_level(self, side, pin, stored, levels=None):
        """Level of an output in a leakage state: that of the stored value at the input levels, or with clear and
        preset both asserted (stored None) that of the side's clear_preset letters."""
        if stored is not None:
            return self.ff.output_level(pin, stored, levels)
        if side not in self.both:
            raise BenchError(f"{self.cell}: the state with clear and preset asserted needs clear_preset first")
        letter = self.both[side][self.ff.outputs[pin]]
        if letter not in ("H", "L"):
            raise BenchError(f"{self.cell}: clear_preset letter {letter!r} has no level")
        return int(letter == "H")

    def state_stimulus(self, levels, stored):
        """A stimulus that stores a value with a fast clock edge and then moves every input to its level."""
        ff = self.ff
        stimulus = self.stimulus(ff.storing(0 if stored is None else stored))
        time = stimulus.ramp(ff.clock, 0.1e-9, ff.clock_rising, self.fast) + LEAD
        order = [ff.clock] + [pin for pin in ff.inputs if pin != ff.clock and pin not in ff.asynchronous] + ff.asynchronous
        for pin in order:
            if stimulus.level(pin) != levels[pin]:
                time = stimulus.ramp(pin, time, levels[pin] == 1, self.fast) + LEAD
        return stimulus, time + LEAD

    def leakage(self, side):
        """[{when, value in pW}] of every leakage state, from an operating point held in the state that a transient
        reached, by node sets of the cell's own nets at the transient's end."""
        states = self.leakage_states()
        jobs = []
        for levels, stored in states:
            stimulus, stop = self.state_stimulus(levels, stored)
            name = "-".join([side, "state"] + [f"{pin}{level}" for pin, level in levels.items()]
                            + ["both" if stored is None else f"s{stored}"])
            jobs.append(sequence.sequence_job(self.runs / name, self.sides[side], self.cell, self.ports, self.nodes,
                                              stimulus, {pin: STATE_LOAD for pin in self.ff.outputs}, stop,
                                              f"state of {self.cell}", vectors="all"))
        ends = runner.run_all(self.kit, jobs, self.workers, f"{self.cell} leakage state runs")

        # hold each state at an operating point
        operating = []
        for (levels, stored), job, plots in zip(states, jobs, ends):
            plot = plots["sequence.raw"][0]
            outputs = {self.nodes[pin]: self.held_level(side, pin, stored, levels) for pin in self.ff.outputs}
            for node, level in outputs.items():
                if abs(float(plot[f"v({node})"][-1]) - level * self.vdd) > SETTLED * self.vdd:
                    raise BenchError(f"{job[0]}: {node} is not at {level} at the end of the transient")
            nets = [name for name in plot.vectors if re.fullmatch(r"v\(xdut\.[^.()]+\)", name, re.I)]
            nodesets = "\n".join(f".nodeset {name}={float(plot[name][-1])!r}" for name in
                                 nets + [f"v({node})" for node in outputs])
            sources = "\n".join(f"v{self.nodes[pin]} {self.nodes[pin]} 0 {float(levels[pin] * self.vdd)!r}"
                                for pin in self.ff.inputs)
            state = " ".join(f"{pin}={level}" for pin, level in levels.items()) + (
                " clear and preset" if stored is None else f" stored {stored}")
            deck = render("state.cir", cell=self.cell, state=state, header=self.sides[side].header,
                          cells=self.sides[side].cells, ports=port_nodes(self.ports, self.nodes), vdd=self.vdd,
                          sources=sources, nodesets=nodesets, load_model=self.sides[side].load_model)
            operating.append((Path(f"{job[0]}-op"), deck, ["state.raw"]))
        results = []
        done = runner.run_all(self.kit, operating, self.workers, f"{self.cell} leakage runs")
        for (levels, stored), job, plots in zip(states, operating, done):
            plot = plots["state.raw"][0]
            for pin in self.ff.outputs:
                level = self.held_level(side, pin, stored, levels)
                if abs(float(plot[f"v({self.nodes[pin]})"][0]) - level * self.vdd) > SETTLED * self.vdd:
                    raise BenchError(f"{job[0]}: the operating point left the state with {pin} at {level}")
            sources = {"vdd": self.vdd} | {f"v{self.nodes[pin]}": levels[pin] * self.vdd for pin in self.ff.inputs}
            power = read_leakage({"leakage.raw": [plot]}, sources, job[0]) * 1e12
            terms = [pin if level else f"!{pin}" for pin, level in levels.items()]
            terms += [pin if self.held_level(side, pin, stored, levels) else f"!{pin}" for pin in self.ff.outputs]
            results.append({"when": "&".join(terms), "value": power})
        return results
