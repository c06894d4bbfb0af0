"""The input edge of the cell benches: the library's thresholds with its driver waveform"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from ..device.sweep import render
from ..spice import runner

# shares of the swing at which the driver waveform is taken; the edge is continued to share 0 and 1 along its first
# and its last segment, which leaves out the slow approach of the last 2% to the rail, where no threshold of the
# tables lies and which would lengthen every bench run
SHARES = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)

# the driver run: sg13g2_inv_1 driven by a straight ramp at the kit's second slew index (0.0966 ns) into four
# sg13g2_inv_1, the textbook fanout of four, whose outputs are left open, and the run's maximum step
DRIVER_CELL, FANOUT, DRIVER_STEP = "sg13g2_inv_1", 4, 0.1e-12

# share of the swing by which the driver's output may move in the first and the last tenth of its part of the run
SETTLED = 1e-3

# Liberty names of the two waveforms and of their template
NAMES = {True: "afring_driver_rise", False: "afring_driver_fall"}
TEMPLATE = "driver_waveform_template"


class WaveformError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Waveform:
    """A rising and a falling input edge as (time, share of the swing made) points from share 0 to share 1, in any
    time unit: an edge is scaled so that its slew between the library's slew thresholds is the table slew."""
    rise: tuple
    fall: tuple
    source: str

    def __post_init__(self):
        for name in ("rise", "fall"):
            try:
                points = np.array(getattr(self, name), float)
            except (TypeError, ValueError):
                raise WaveformError(f"the {name} waveform is not a list of (time, share) pairs") from None
            if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 or not np.all(np.isfinite(points)):
                raise WaveformError(f"the {name} waveform is not a list of (time, share) pairs")
            if (points[0, 1], points[-1, 1]) != (0, 1) or np.any(np.diff(points, axis=0) <= 0):
                raise WaveformError(f"the {name} waveform does not rise from share 0 to share 1 in time order")

    def points(self, rising):
        return np.array(self.rise if rising else self.fall, float).T

    @property
    def straight(self):
        return all(len(getattr(self, name)) == 2 for name in ("rise", "fall"))


STRAIGHT = Waveform(((0.0, 0.0), (1.0, 1.0)), ((0.0, 0.0), (1.0, 1.0)), "a straight ramp")


class Thresholds(dict):
    """The library's threshold and slew derating attributes by their Liberty names, and the driver waveform of its
    input edges (a straight ramp unless given)."""

    def __init__(self, values, waveform=STRAIGHT):
        super().__init__(values)
        self.waveform = waveform

    def with_waveform(self, waveform):
        return Thresholds(self, waveform)


def waveform_of(thresholds):
    return getattr(thresholds, "waveform", STRAIGHT)


def edge(slew, thresholds, rising):
    """(times in seconds from the input-threshold crossing, shares of the swing made) of an input edge whose table
    slew is slew (ns): the waveform scaled so that its time between the slew thresholds is slew times the slew
    derating."""
    times, shares = waveform_of(thresholds).points(rising)
    name = "rise" if rising else "fall"
    marks = [thresholds[f"{kind}_threshold_pct_{name}"] / 100 for kind in ("slew_lower", "input", "slew_upper")]
    lower, middle, upper = np.interp(marks if rising else [1 - mark for mark in marks], shares, times)
    return (times - middle) * slew * 1e-9 * thresholds["slew_derate_from_library"] / abs(upper - lower), shares


def span(slew, thresholds, rising):
    """(time from the edge's start to its input-threshold crossing, from that crossing to its end) in seconds."""
    times, _ = edge(slew, thresholds, rising)
    return float(-times[0]), float(times[-1])


def levels(slew, thresholds, rising, time, vdd):
    """(times, volts) of an input edge that crosses the input threshold at time."""
    times, shares = edge(slew, thresholds, rising)
    return times + time, (shares if rising else 1 - shares) * vdd


# The driver run

def shape(time, voltage, rising):
    """(time, share) points of an output edge at SHARES, from share 0 to 1, times from the first point. The edge is
    taken from the running extreme of the output, so that a bump against the edge's sense is not read as its start;
    the first and the last segment are continued to shares 0 and 1."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.size < 3 or not np.all(np.isfinite(voltage)) or abs(voltage[-1] - voltage[0]) <= 0:
        raise WaveformError("the driver's output does not move")
    share = (voltage - voltage[0]) / (voltage[-1] - voltage[0])
    if (voltage[-1] > voltage[0]) != rising:
        raise WaveformError(f"the driver's output does not {'rise' if rising else 'fall'}")
    for name, tenth in (("first", time <= time[0] + 0.1 * (time[-1] - time[0])),
                        ("last", time >= time[0] + 0.9 * (time[-1] - time[0]))):
        if np.ptp(share[tenth]) > SETTLED:
            raise WaveformError(f"the driver's output moves by {100 * np.ptp(share[tenth]):.2f}% of its swing in the "
                                f"{name} tenth of its part of the run")
    made = np.maximum.accumulate(share)
    if made[-1] < SHARES[-1]:
        raise WaveformError(f"the driver's output makes {100 * made[-1]:.1f}% of its swing only")
    times = []
    for level in SHARES:
        index = int(np.nonzero(made >= level)[0][0])
        if index == 0:
            raise WaveformError(f"the driver's output is already past {100 * level:g}% of its swing at the start")
        before, after = made[index - 1], made[index]
        times.append(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))
    times = np.array(times)
    first = times[0] - (times[1] - times[0]) * SHARES[0] / (SHARES[1] - SHARES[0])
    last = times[-1] + (times[-1] - times[-2]) * (1 - SHARES[-1]) / (SHARES[-1] - SHARES[-2])
    times = np.concatenate([[first], times, [last]]) - first
    return tuple((float(moment), float(level)) for moment, level in zip(times, (0.0, *SHARES, 1.0)))


def driver_job(folder, side, netlist_ports, vdd, slew, thresholds):
    """A transient of the driver cell on a straight ramp up and down at table slew slew (ns), into FANOUT of its own
    input pins."""
    straight = Thresholds(thresholds)
    lead, tail = span(slew, straight, True)
    first, second = 0.3e-9, 1.3e-9
    missing = [port for port in netlist_ports if port not in ("A", "Y", "VDD", "VSS")]
    if missing:
        raise WaveformError(f"no bench node for port {', '.join(missing)} of {DRIVER_CELL}")

    def instance(name, a, y):
        nodes = {"A": a, "Y": y, "VDD": "vdd", "VSS": "0"}
        return f"x{name} {' '.join(nodes[port] for port in netlist_ports)} {DRIVER_CELL}"

    points = [(0.0, 0.0)]
    for time, rising in ((first, True), (second, False)):
        times, volts = levels(slew, straight, rising, time, vdd)
        points += list(zip(times, volts))
    source = "pwl(" + " ".join(f"{float(moment)!r} {float(volts)!r}" for moment, volts in points) + ")"
    loads = "\n".join(instance(f"load{index}", "out", f"open{index}") for index in range(FANOUT))
    deck = render("driver.cir", cell=DRIVER_CELL, header=side.header, cells=side.cells,
                  driver=instance("drv", "in", "out"), loads=loads, fanout=FANOUT, vdd=float(vdd), source=source,
                  step=float(DRIVER_STEP), stop=2.4e-9, max_step=float(DRIVER_STEP), ramp=float(lead + tail))
    return Path(folder), deck, ["driver.raw"], (first, second)


def driver_waveform(kit, side, netlist_ports, vdd, slew, thresholds, folder):
    """The waveform of the driver cell's output edges: its rising output gives the rising edge and its falling output
    the falling one."""
    path, deck, raws, (first, second) = driver_job(folder, side, netlist_ports, vdd, slew, thresholds)
    plot = runner.run(kit, path, deck, raws)["driver.raw"][0]
    time, out = np.asarray(plot["time"], float), np.asarray(plot["v(out)"], float)
    middle = (first + second) / 2
    falling, rising = time < middle, time >= middle
    return Waveform(shape(time[rising], out[rising], True), shape(time[falling], out[falling], False),
                    f"the output of {DRIVER_CELL} driven by a straight ramp of {slew:g} ns into {FANOUT} of its own "
                    "inputs, from a PSP run")


# Liberty

def liberty_lines(thresholds, slews):
    """The template and the two normalized_driver_waveform groups of a library header, a row for each table slew
    (ns), each scaled to that slew by the library's thresholds; none for a straight ramp."""
    waveform = waveform_of(thresholds)
    if waveform.straight:
        return []
    lines = [f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;", "  }"]
    for rising in (True, False):
        shares = waveform.points(rising)[1]
        rows = []
        for slew in slews:
            times, _ = edge(slew, thresholds, rising)
            rows.append(", ".join(f"{value:.8g}" for value in (times - times[0]) * 1e9))
        lines += [f"  normalized_driver_waveform ({TEMPLATE}) {{",
                  f'    driver_waveform_name : "{NAMES[rising]}";',
                  f'    index_1 ("{", ".join(f"{slew:.8g}" for slew in slews)}");',
                  f'    index_2 ("{", ".join(f"{share:.8g}" for share in shares)}");',
                  '    values ("' + '", \\\n            "'.join(rows) + '");',
                  "  }"]
    return lines


GROUP = re.compile(r"normalized_driver_waveform\s*\(\s*\w*\s*\)\s*\{(.*?)\}", re.S)


def read(path):
    """The driver waveform of a library written by afring, from its first row of each edge; a straight ramp when the
    library has none. A library with only one of the two, or a group that can't be read, fails."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for body in GROUP.findall(text):
        name = re.search(r'driver_waveform_name\s*:\s*"?(\w+)"?\s*;', body)
        shares = re.search(r'index_2\s*\(\s*"([^"]+)"\s*\)', body)
        values = re.search(r'values\s*\(\s*"([^"]+)"', body)
        if not (name and shares and values):
            raise WaveformError(f"{path}: a normalized_driver_waveform group lacks a name, index_2 or values")
        try:
            points = tuple(zip(map(float, values[1].split(",")), map(float, shares[1].split(","))))
        except ValueError:
            raise WaveformError(f"{path}: the normalized_driver_waveform {name[1]} has a word that is not a number") from None
        found[name[1]] = points
    if not found:
        return STRAIGHT
    if set(found) != set(NAMES.values()):
        raise WaveformError(f"{path}: the driver waveforms are {', '.join(sorted(found))}, not "
                            f"{' and '.join(NAMES.values())}")
    return Waveform(found[NAMES[True]], found[NAMES[False]], "the library's normalized_driver_waveform groups")
