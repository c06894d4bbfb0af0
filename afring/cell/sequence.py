"""Input sequences of sequential cells"""

import dataclasses
from pathlib import Path

import numpy as np

from ..device.sweep import render
from . import liberty, logic, waveform
from .measure import port_nodes

# time resolution of every event, so that no two ramp corners fall closer than ngspice can step
RESOLUTION = 1e-15


class SequenceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Ramp:
    pin: str
    time: float
    rising: bool
    slew: float


class Stimulus:
    """Input edges of a cell's pins, each the thresholds' driver waveform (a straight ramp unless the thresholds carry
    another). An edge is placed by the time at which it crosses the library's input threshold, so that a constraint
    is the difference of two such times."""

    def __init__(self, initial, vdd, thresholds, step):
        self.initial, self.vdd, self.thresholds, self.step = dict(initial), float(vdd), thresholds, float(step)
        self.ramps = []

    def level(self, pin):
        """The pin's level after its last ramp."""
        mine = [ramp for ramp in self.ramps if ramp.pin == pin]
        return int(max(mine, key=lambda ramp: ramp.time).rising) if mine else self.initial[pin]

    def ramp(self, pin, time, rising, slew):
        """Add a ramp of pin crossing the threshold at time; returns the time at which the ramp ends."""
        if pin not in self.initial:
            raise SequenceError(f"{pin} has no initial level")
        if any(ramp.pin == pin and ramp.time >= time for ramp in self.ramps):
            raise SequenceError(f"ramps of {pin} must be added in time order, and {time * 1e9:.4f} ns is not")
        if self.level(pin) == int(rising):
            raise SequenceError(f"{pin} is already {'high' if rising else 'low'} at {time * 1e9:.4f} ns")
        ramp = Ramp(pin, float(time), bool(rising), float(slew))
        self.ramps.append(ramp)
        return self.corners(ramp)[1]

    def corners(self, ramp):
        """(start, end) of a ramp's edge in seconds."""
        lead, tail = waveform.span(ramp.slew, self.thresholds, ramp.rising)
        return ramp.time - lead, ramp.time + tail

    def waveform(self, pin):
        """The pin's pwl() source value. Each edge is the thresholds' driver waveform from the pin's level to the other
        rail; an edge that starts before the one before it ends takes over where the two meet (the lower of the two
        for a falling edge, the higher for a rising one), so that a pulse narrower than its edges turns there."""
        times, values = np.array([0.0]), np.array([self.initial[pin] * self.vdd])
        for ramp in sorted((ramp for ramp in self.ramps if ramp.pin == pin), key=lambda ramp: ramp.time):
            edge_times, edge_values = waveform.levels(ramp.slew, self.thresholds, ramp.rising, ramp.time, self.vdd)
            edge_times = np.round(edge_times / RESOLUTION) * RESOLUTION
            if edge_times[0] < 0:
                raise SequenceError(f"ramp of {pin} at {ramp.time * 1e9:.4f} ns starts before the run")
            times, values = combined(times, values, edge_times, edge_values, ramp.rising)
        for ramp in (ramp for ramp in self.ramps if ramp.pin == pin):
            share = self.thresholds[f"input_threshold_pct_{'rise' if ramp.rising else 'fall'}"] / 100
            if abs(np.interp(ramp.time, times, values) - share * self.vdd) > 1e-3 * self.vdd:
                raise SequenceError(f"ramp of {pin} at {ramp.time * 1e9:.4f} ns does not meet the one before it before "
                                    "its threshold crossing")
        return "pwl(" + " ".join(f"{float(time)!r} {float(value)!r}" for time, value in zip(times, values)) + ")"

    def end(self):
        return max((self.corners(ramp)[1] for ramp in self.ramps), default=0.0)


def combined(times, values, edge_times, edge_values, rising):
    """The points of the higher (rising) or lower (falling) of a piecewise-linear waveform, held at its last value,
    and an edge, held at its first value before it and its last after it."""
    grid = np.unique(np.concatenate([times, edge_times]))
    old, new = np.interp(grid, times, values), np.interp(grid, edge_times, edge_values)
    gap = old - new
    extra = []
    for index in np.nonzero(gap[:-1] * gap[1:] < 0)[0]:
        share = gap[index] / (gap[index] - gap[index + 1])
        extra.append(round(float(grid[index] + share * (grid[index + 1] - grid[index])) / RESOLUTION) * RESOLUTION)
    grid = np.unique(np.concatenate([grid, extra]))
    old, new = np.interp(grid, times, values), np.interp(grid, edge_times, edge_values)
    return simplified(grid, np.maximum(old, new) if rising else np.minimum(old, new))


def simplified(times, values, volts=1e-9):
    """The points of a piecewise-linear waveform less those that lie on the line through their neighbours."""
    kept = [0]
    for index in range(1, len(times) - 1):
        before, after = kept[-1], index + 1
        line = values[before] + (values[after] - values[before]) * (times[index] - times[before]) / (times[after] - times[before])
        if abs(values[index] - line) > volts:
            kept.append(index)
    kept.append(len(times) - 1)
    return times[kept], values[kept]


def sequence_job(folder, side, cell, ports, nodes, stimulus, loads, stop, title, vectors=None):
    """A transient of a stimulus; loads maps output pins to pF. Every input source is named v<pin node>."""
    sources = "\n".join(f"v{nodes[pin]} {nodes[pin]}_source 0 {stimulus.waveform(pin)}\n"
                        f"r{nodes[pin]} {nodes[pin]}_source {nodes[pin]} 1m" for pin in stimulus.initial)
    lines = "\n".join(f"c{nodes[pin]} {nodes[pin]} 0 {float(load)!r}p" for pin, load in loads.items())
    vectors = vectors or " ".join([f"v({nodes[pin]})" for pin in list(stimulus.initial) + list(loads)]
                                  + [f"i(v{nodes[pin]})" for pin in stimulus.initial] + ["i(vdd)"])
    max_step = stimulus.step
    stop = float(np.ceil(stop / max_step) * max_step)
    deck = render("sequence.cir", title=title, header=side.header, cells=side.cells, cell=cell,
                  ports=port_nodes(ports, nodes), vdd=float(stimulus.vdd), sources=sources, loads=lines,
                  load_model=side.load_model, step=float(max_step), stop=stop, max_step=float(max_step), vectors=vectors)
    return (Path(folder), deck, ["sequence.raw"])


def bench_nodes(description):
    """A node for every pin, named by the pin in lower case, and the supplies."""
    nodes = {pin: pin.lower() for pin in description["pins"]}
    nodes |= {supply: "vdd" if kind == "primary_power" else "0" for supply, kind in description["supplies"].items()}
    return nodes


class FlipFlop:
    """The pins of a cell's ff group by their part: clock, data, clear and preset, and the outputs' stored sense.

    capture_rising is the sense of the clock edge after which the stored value no longer follows the data, the edge
    that setup and hold are taken to."""

    kind = "ff"

    def __init__(self, name, description):
        if "ff" not in description:
            raise SequenceError(f"{name} has no ff group")
        ff = description["ff"]
        self._read(name, description, ff["state"], ff["clocked_on"], ff["next_state"], ff.get("clear"), ff.get("preset"))
        self.capture_rising = self.clock_rising

    def _read(self, name, description, state, clock, next_state, clear, preset):
        self.name = name
        self.inputs = [pin for pin, group in description["pins"].items() if group["direction"] == "input"]
        self.outputs = {}
        for pin, group in description["pins"].items():
            if group["direction"] != "output":
                continue
            if group["function"] not in state:
                raise SequenceError(f"{name}: output {pin} is {group['function']!r}, not a state variable")
            self.outputs[pin] = state.index(group["function"])
        self.clock, clock_level = logic.active_level(clock)
        self.clock_rising = clock_level == 1
        self.next_state = logic.Expression(next_state)
        unknown = self.next_state.pins() - set(self.inputs)
        if unknown:
            raise SequenceError(f"{name}: next_state names {sorted(unknown)}, which are not input pins")
        self.clear = logic.active_level(clear) if clear is not None else None
        self.preset = logic.active_level(preset) if preset is not None else None
        self.asynchronous = [pin for pin, _ in filter(None, (self.clear, self.preset))]
        self.data = next((pin for pin in self.inputs if pin in self.next_state.pins() and pin != self.clock), None)
        if self.data is None:
            raise SequenceError(f"{name}: next_state names no data pin")

        # the side inputs of a capture through the data pin come from the when of the clock arcs
        captures = {arc.get("when") for arc in description.get("arcs", []) if arc["timing_type"].endswith("_edge")}
        if len(captures) > 1:
            raise SequenceError(f"{name}: the clock arcs name different when conditions {sorted(map(str, captures))}")
        self.capture = captures.pop() if captures else None

    def output_level(self, pin, stored, levels=None):
        """Level of an output with stored in the ff: IQ follows it and IQN is its complement."""
        return stored if self.outputs[pin] == 0 else 1 - stored

    def transparent(self, levels):
        """Whether the stored value follows the data at these input levels."""
        return False

    def quiet(self):
        """Levels of the asynchronous pins that leave the ff to its clock."""
        return {pin: 1 - level for pin, level in filter(None, (self.clear, self.preset))}

    def idle(self):
        """Input levels with the clock inactive, clear and preset released and every other input low."""
        levels = {pin: 0 for pin in self.inputs} | self.quiet()
        levels[self.clock] = 0 if self.clock_rising else 1
        return levels

    def storing(self, stored, when=None):
        """Idle levels with the other synchronous inputs at the levels of when (by default the clock arcs' when), and
        the data pin at the level that stores stored."""
        levels, _ = self.sensitised(self.data, when or self.capture)
        return self.idle() | levels | {self.data: self.data_level(self.data, stored, levels)}

    def sensitised(self, data, when=None):
        """Levels of the other synchronous inputs, read from when, and whether next_state follows data inverted
        there. A cell whose next_state names other synchronous inputs needs a when that gives every one of them."""
        others = [pin for pin in self.inputs if pin not in (self.clock, data) and pin not in self.asynchronous]
        try:
            levels = liberty.when_levels(when) if when is not None else {}
        except liberty.LibertyError as error:
            raise SequenceError(f"{self.name}: when of {data}: {error}") from None
        if set(levels) != set(others):
            raise SequenceError(f"{self.name}: the runs of {data} need levels of {sorted(others)}, and when "
                                f"{when!r} gives {sorted(levels)}")
        low, high = self.next_state(dict(levels, **{data: 0})), self.next_state(dict(levels, **{data: 1}))
        if low == high:
            raise SequenceError(f"{self.name}: next_state does not depend on {data} at {when!r}")
        return levels, bool(low)

    def data_level(self, data, stored, levels):
        """Level of data that makes next_state equal stored at the given levels of the others."""
        for level in (0, 1):
            if self.next_state(dict(levels, **{data: level})) == stored:
                return level
        raise SequenceError(f"{self.name}: {data} cannot store {stored}")


class Latch(FlipFlop):
    """The pins of a cell's latch group, read as a flip-flop whose clock is the enable: the active edge of the enable
    opens the latch, and the value is stored at the edge that closes it."""

    kind = "latch"

    def __init__(self, name, description):
        if "latch" not in description:
            raise SequenceError(f"{name} has no latch group")
        latch = description["latch"]
        self._read(name, description, latch["state"], latch["enable"], latch["data_in"], latch.get("clear"),
                   latch.get("preset"))
        self.capture_rising = not self.clock_rising

    def transparent(self, levels):
        return levels[self.clock] == int(self.clock_rising)


class ClockGate(FlipFlop):
    """The pins of a clock gate whose latch is transparent while the clock is low and takes the enable OR the test
    input, so that the output is the clock ANDed with the latched value (latch_posedge_precontrol). The output's level
    while the clock is high is the stored value; with the clock low it is low."""

    kind = "clock_gate"
    STYLE = "latch_posedge_precontrol"
    ROLES = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")

    def __init__(self, name, description):
        if "clock_gate" not in description:
            raise SequenceError(f"{name} has no clock_gate group")
        pins = description["pins"]
        roles = {}
        for role in self.ROLES:
            marked = [pin for pin, group in pins.items() if group.get(role) is True]
            if len(marked) != 1:
                raise SequenceError(f"{name}: a clock gate needs one pin with {role}, has {marked}")
            roles[role] = marked[0]
        clock, self.enable, self.test, output = (roles[role] for role in self.ROLES)
        self.name = name
        self.inputs = [pin for pin, group in pins.items() if group["direction"] == "input"]
        self.outputs = {output: 0}
        self.clock, self.clock_rising, self.capture_rising = clock, True, True
        self.next_state = logic.Expression(f"{self.enable}|{self.test}")
        self.clear = self.preset = None
        self.asynchronous = []
        self.data = self.enable

        # the runs through the enable hold the test input low
        self.capture = f"!{self.test}"

    def output_level(self, pin, stored, levels=None):
        """Level of the output with stored in the latch, with the clock high unless levels give it."""
        return stored if levels is None or levels[self.clock] == 1 else 0

    def transparent(self, levels):
        return levels[self.clock] == 0


def storage(name, description):
    """The storage group of a cell: a flip-flop, a latch or a clock gate."""
    for key, kind in (("ff", FlipFlop), ("latch", Latch), ("clock_gate", ClockGate)):
        if key in description:
            return kind(name, description)
    raise SequenceError(f"{name} has no ff, latch or clock_gate group")
