"""Waveform measurement of the cell benches"""

import dataclasses
from pathlib import Path

import numpy as np

from ..spice.netlist import logical_lines
from . import waveform

# transient: fixed maximum step of the single-input cells and of the sequential cells, ramp start, and settling time
# after the ramp per pF of load and in all
MAX_STEP = 1e-12
SEQUENTIAL_STEP = 2e-12
RAMP_START = 50e-12
SETTLE, SETTLE_PER_PF = 0.5e-9, 25e-9

# bounds between model sets and between table points: a point misses when it is off by more than both
BOUND_RELATIVE, BOUND_ABSOLUTE = 0.05, 2e-12

# output level that counts as settled at the end of a run
SETTLED = 0.01

# share of the supply within which an output counts as at a rail
RAIL_SHARE = 0.1


class BenchError(ValueError):
    pass


def subckt_ports(netlist, cell):
    """Port names of a cell's subcircuit line."""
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
    """Full 0-100% time in seconds of an input edge whose table slew is slew (ns), by the thresholds' driver waveform
    (a straight ramp needs the slew thresholds alone)."""
    if waveform.waveform_of(thresholds).straight:
        edge = "rise" if rising else "fall"
        share = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        return thresholds["slew_derate_from_library"] * slew * 1e-9 / share
    lead, tail = waveform.span(slew, thresholds, rising)
    return lead + tail


def snapped_slew(slew, thresholds):
    """The table slew nearest slew (ns) whose full ramp lasts a whole number of maximum steps for both edges.

    ngspice can stop with a time step too small at a ramp corner or a stop time that falls between two steps, so a
    slew that the benches choose themselves (a point between grid points) is moved to such a ramp; the kit's slews
    already are, and the stop time is rounded up to a whole step. A shaped driver waveform has corners between the
    steps at every slew, so its slews are kept to the nearest femtosecond."""
    if not waveform.waveform_of(thresholds).straight:
        return float(round(slew, 6))
    ramp = round(ramp_time(slew, thresholds, True) / MAX_STEP) * MAX_STEP
    snapped = slew * ramp / ramp_time(slew, thresholds, True)
    if abs(ramp_time(snapped, thresholds, False) / MAX_STEP - round(ramp_time(snapped, thresholds, False) / MAX_STEP)) > 1e-6:
        raise BenchError(f"slew {slew:g} ns has no ramp of whole steps for both edges")
    return float(round(snapped, 9))


def crossing_steps(time, voltage, level, rising):
    """(time, voltage, indices of the steps that cross level in the given sense) as arrays."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if rising:
        index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    else:
        index = np.nonzero((voltage[:-1] > level) & (voltage[1:] <= level))[0]
    return time, voltage, index


def interpolated(time, voltage, level, index):
    return time[index] + (level - voltage[index]) / (voltage[index + 1] - voltage[index]) * (time[index + 1] - time[index])


def crossing(time, voltage, level, rising, after=0.0):
    """First time after after at which the waveform crosses level in the given sense, interpolated."""
    time, voltage, index = crossing_steps(time, voltage, level, rising)
    index = index[time[index + 1] > after]
    if index.size == 0:
        return None
    return float(interpolated(time, voltage, level, index[0]))


def crossings(time, voltage, level, rising, after=0.0):
    """Every time later than after at which the waveform crosses level in the given sense, interpolated."""
    time, voltage, index = crossing_steps(time, voltage, level, rising)
    return [float(moment) for moment in interpolated(time, voltage, level, index) if moment > after]


@dataclasses.dataclass
class Edge:
    """Delay and output transition in seconds, and the charge into the input over the whole run, up to the input's
    threshold crossing and up to the end of the input edge, in coulombs."""
    delay: float
    transition: float
    output_rising: bool
    input_charge: float
    charge_to_threshold: float = 0.0
    charge_over_edge: float = 0.0


def measure_edge(time, vin, vout, iin, vdd, thresholds, rising, folder="edge", edge_end=None):
    """Delay and output transition of one edge in seconds, by the library's thresholds, and the charge into the input;
    edge_end is the time at which the input edge ends (default the end of the run)."""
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
    return Edge(t_out - t_in, transition, bool(output_rising), charge_before(time, current, time[-1]),
                charge_before(time, current, t_in), charge_before(time, current, time[-1] if edge_end is None else edge_end))


def charge_before(time, current, moment):
    """The charge that current carries from the start of the run to moment (a time inside the run), in coulombs."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment * 1e9:.4f} ns lies outside the run ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    inside = time < moment
    times = np.append(time[inside], moment)
    currents = np.append(current[inside], np.interp(moment, time, current))
    return float(np.sum((currents[1:] + currents[:-1]) / 2 * np.diff(times)))


def misses(value, reference):
    """True where value is off reference by more than 5% and by more than 2 ps (seconds)."""
    value, reference = np.asarray(value, float), np.asarray(reference, float)
    difference = np.abs(value - reference)
    return (difference > BOUND_RELATIVE * np.abs(reference)) & (difference > BOUND_ABSOLUTE)
