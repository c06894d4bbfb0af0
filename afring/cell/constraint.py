"""Constraint benches"""

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..spice import runner
from . import logic, measure, sequence, waveform

# pass criteria: an edge to output at most 10% over its far value, or a held output within 10% of the supply of its
# rail
PUSHOUT = 0.10
GLITCH = 0.10

# criterion of each check by storage kind: pushout of the clock edge to output, pushout of the constrained pin to
# output of an open latch, the output held within GLITCH of its rail from the related edge on, or from when it first
# gets there; a clock gate's checks that store a 0 leave its output low
CRITERIA = {"ff": {"setup": "pushout", "hold": "pushout", "recovery": "pushout", "removal": "glitch"},
            "latch": {"setup": "transparent", "hold": "glitch", "recovery": "transparent", "removal": "glitch"},
            "clock_gate": {"setup": "pushout", "hold": "held"}}

# search: the bracket must fall below RESOLUTION within RUN_LIMIT runs, bracket checks included
RESOLUTION = 0.25e-12
RUN_LIMIT = 24
SEED_STEP = 1e-12
COMPACT_STEP = 4e-12
NEIGHBOUR_STEP = 8e-12

# load of every output, time from a set-up edge to the next edge, and what a run shows after its last edge
LOAD = 0.005
LEAD = 0.3e-9
OBSERVE = 1.0e-9

# the data is far from the edge when its ramp ends this long before the clock ramp starts, or starts after it ends
FAR = 1.0e-9

# keep rule of a compact constraint arc: its difference from PSP plus both searches' brackets within the bound
BOUND = 3e-12
MARGIN = 2 * RESOLUTION

CHECKS = ("setup", "hold", "recovery", "removal", "min_pulse_width")


class ConstraintError(ValueError):
    pass


class SearchError(ConstraintError):
    pass


@dataclasses.dataclass
class Trial:
    value: float
    passed: bool
    metric: float = None


@dataclasses.dataclass
class Found:
    value: float
    low: float
    high: float
    runs: int
    trials: list


def secant(low, high):
    """Where the line through two trials' metrics crosses zero, or None where a metric is missing."""
    if low.metric is None or high.metric is None or low.metric == high.metric:
        return None
    return high.value - high.metric * (high.value - low.value) / (high.metric - low.metric)


def search(evaluate, low, high, resolution=RESOLUTION, limit=RUN_LIMIT):
    """The least passing value of a check that passes above a boundary and fails below it.

    The bracket is checked first by a passing run at high and a failing run at low, and widened by doubling steps until
    it holds. Inside it, a run goes where the line through the two ends' metrics crosses zero, and once the bracket is
    a few resolutions wide, two runs go just either side of that estimate, so that a good estimate closes the bracket
    at once. Where an end has no metric, or a secant step failed to halve the bracket, the bracket is halved. The
    search ends when the bracket is below resolution, and reaching limit runs first is an error."""
    trials = []

    def run(value):
        if len(trials) >= limit:
            raise SearchError(f"{limit} runs left a bracket of {(upper.value - lower.value) * 1e12:.3f} ps "
                              f"({lower.value * 1e12:.3f} to {upper.value * 1e12:.3f} ps)")
        trial = evaluate(value)
        trials.append(trial)
        return trial

    if not low < high:
        raise SearchError(f"bracket {low * 1e12:.3f} to {high * 1e12:.3f} ps is empty")
    lower = upper = Trial(low, False)
    upper = run(high)
    lower = run(low)

    # widen the bracket until it holds
    step = high - low
    while not upper.passed:
        step *= 2
        lower, upper = upper, run(upper.value + step)
    while lower.passed:
        step *= 2
        upper, lower = lower, run(lower.value - step)

    # close it: secant steps while they at least halve the bracket, runs either side of the estimate once the
    # bracket is a few resolutions wide, and halving from the first secant step that did not halve it
    trusted = True
    while upper.value - lower.value >= resolution:
        width = upper.value - lower.value
        estimate = secant(lower, upper) if trusted else None
        if estimate is None:
            points = [(lower.value + upper.value) / 2]
        elif width > 8 * resolution:
            points = [min(max(estimate, lower.value + 0.1 * width), upper.value - 0.1 * width)]
        else:
            offset = 0.4 * resolution
            points = [min(max(estimate + sign * offset, lower.value + 0.05 * width), upper.value - 0.05 * width)
                      for sign in (1, -1)]
        for value in points:
            if not lower.value < value < upper.value:
                continue
            trial = run(value)
            if trial.passed:
                upper = trial
            else:
                lower = trial
            if upper.value - lower.value < resolution:
                break
        trusted = trusted and (estimate is None or upper.value - lower.value <= width / 2)
    return Found(upper.value, lower.value, upper.value, len(trials), trials)


def pushout(delay, reference):
    """How far CLK to output lies past its limit, as a share of the far value: at most 0 passes."""
    if not reference > 0:
        raise ConstraintError(f"far CLK to output of {reference!r} s is no delay")
    return delay / reference - (1 + PUSHOUT)


def vector(plot, name, where):
    try:
        values = np.asarray(plot[name], float)
    except KeyError:
        raise ConstraintError(f"{where}: the run wrote no {name}") from None
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise ConstraintError(f"{where}: {name} is too short or not finite")
    return values


def keeps(differences):
    """Whether a compact arc is kept: every difference from PSP plus both brackets within the bound."""
    differences = np.asarray(differences, float)
    if differences.size == 0 or not np.all(np.isfinite(differences)):
        raise ConstraintError("a constraint arc needs finite differences at one point or more")
    return bool(np.all(np.abs(differences) + MARGIN <= BOUND))


def check_kind(arc):
    for kind in CHECKS:
        if arc["timing_type"].startswith(kind):
            return kind
    raise ConstraintError(f"{arc['timing_type']} is no constraint")


class Bench:
    """Constraint runs of one cell with an ff, latch or clock_gate group on one model set."""

    def __init__(self, kit, side, cell, description, vdd, thresholds, runs, netlist, fast_slew,
                 step=measure.SEQUENTIAL_STEP):
        self.kit, self.side, self.cell, self.description = kit, side, cell, description
        self.vdd, self.thresholds, self.runs, self.step = float(vdd), thresholds, Path(runs), step
        self.fast = float(fast_slew)
        self.ff = sequence.storage(cell, description)
        self.nodes = sequence.bench_nodes(description)
        self.ports = measure.subckt_ports(netlist, cell)
        self.references = {}

    def ramp(self, slew):
        return measure.ramp_time(slew, self.thresholds, True)

    def lead(self, slew):
        """The longer time from the start of an input edge at slew slew (ns) to its threshold crossing, of either
        sense, in seconds."""
        return max(waveform.span(slew, self.thresholds, rising)[0] for rising in (True, False))

    def tail(self, slew):
        """The longer time from an input edge's threshold crossing to its end, of either sense, in seconds."""
        return max(waveform.span(slew, self.thresholds, rising)[1] for rising in (True, False))

    # Stimuli

    def data_pin(self, arc):
        if arc["pin"] not in self.ff.next_state.pins():
            raise ConstraintError(f"{self.cell}: {arc['pin']} is not in next_state")
        return arc["pin"]

    def asynchronous(self, pin):
        for kind in ("clear", "preset"):
            found = getattr(self.ff, kind)
            if found is not None and found[0] == pin:
                return kind, found[1]
        raise ConstraintError(f"{self.cell}: {pin} is neither clear nor preset")

    def start(self, stored, levels):
        """A stimulus that starts with stored in the ff, by a clear or preset released at once or by a fast clock
        edge through the data pin at the clock arcs' when, with the other inputs then at levels, and the time from
        which the check's edges may start. The data pin is at the level that stores the same value, so that a clock
        edge before the check keeps it."""
        ff = self.ff
        for kind, forced in (("clear", 0), ("preset", 1)):
            found = getattr(ff, kind)
            if found is not None and forced == stored:
                initial = ff.storing(stored) | levels | {found[0]: found[1]}
                stimulus = sequence.Stimulus(initial, self.vdd, self.thresholds, self.step)
                return stimulus, stimulus.ramp(found[0], 0.05e-9, found[1] == 0, self.fast) + LEAD
        stimulus = sequence.Stimulus(ff.storing(stored), self.vdd, self.thresholds, self.step)
        time = stimulus.ramp(ff.clock, 0.1e-9, ff.clock_rising, self.fast) + LEAD
        time = stimulus.ramp(ff.clock, time, not ff.clock_rising, self.fast) + LEAD

        # move the side inputs to the check's levels once the value is stored
        for pin, level in levels.items():
            if stimulus.level(pin) != level:
                time = stimulus.ramp(pin, time, level == 1, self.fast) + LEAD
        return stimulus, time

    def open(self, stimulus, time):
        """Open a latch with a fast edge of its enable before a check's edges; the time from which they may start."""
        if self.ff.kind != "latch":
            return time
        return stimulus.ramp(self.ff.clock, time, self.ff.clock_rising, self.fast) + LEAD

    def edge_rising(self, arc):
        """Sense of the related edge of a setup, hold, recovery or removal arc, which must be the edge that stores."""
        ff = self.ff
        rising = arc["timing_type"].endswith("_rising")
        if arc["related_pin"] != ff.clock:
            raise ConstraintError(f"{self.cell}: {arc['timing_type']} of {arc['pin']} is related to "
                                  f"{arc['related_pin']}, and the value is stored by {ff.clock}")
        if rising != ff.capture_rising:
            raise ConstraintError(f"{self.cell}: {arc['timing_type']} of {arc['pin']} is taken to the "
                                  f"{'rising' if rising else 'falling'} edge of {ff.clock}, which stores at its "
                                  f"{'rising' if ff.capture_rising else 'falling'} edge")
        return rising

    def check(self, arc, table):
        """(stored value, criterion) of a setup, hold, recovery or removal table."""
        ff, kind = self.ff, check_kind(arc)
        rising = table == "rise_constraint"
        if kind in ("setup", "hold"):
            data = self.data_pin(arc)
            levels, _ = ff.sensitised(data, arc.get("when"))
            new = ff.next_state(dict(levels, **{data: int(rising)}))
            stored = new if kind == "setup" else 1 - new
        elif kind in ("recovery", "removal"):
            group, level = self.asynchronous(arc["pin"])
            if rising != (level == 0):
                raise ConstraintError(f"{self.cell}: {table} of {arc['pin']} is no release of the {group}")
            forced = 0 if group == "clear" else 1
            stored = 1 - forced if kind == "recovery" else forced
        else:
            raise ConstraintError(f"{self.cell}: {arc['timing_type']} has no stored value")
        criterion = CRITERIA[ff.kind].get(kind)
        if criterion is None:
            raise ConstraintError(f"{self.cell}: a {ff.kind} has no {kind} check")
        if ff.kind == "clock_gate" and not stored:
            criterion = "glitch"
        return stored, criterion

    def stimulus(self, arc, table, state, constrained, related, value):
        """(stimulus, expected stored value, time of the edge that the criterion measures from, criterion) of one
        trial."""
        ff, kind = self.ff, check_kind(arc)
        rising = table == "rise_constraint"
        data_ramp, clock_ramp = self.ramp(constrained), self.ramp(related)

        if kind in ("setup", "hold"):
            closing = self.edge_rising(arc)
            data = self.data_pin(arc)
            levels, _ = ff.sensitised(data, arc.get("when"))
            stored, criterion = self.check(arc, table)

            # a pushout needs an output edge at the check, and a held output must be settled long before it
            held = kind == "hold" and criterion != "pushout"
            stimulus, time = self.start(stored if held else 1 - stored, levels)
            if stimulus.level(data) != 1 - int(rising):
                time = stimulus.ramp(data, time, not rising, self.fast) + LEAD
            time = self.open(stimulus, time)
            clock = time + data_ramp + clock_ramp + max(0.0, value if kind == "setup" else -value)
            data_time = clock - value if kind == "setup" else clock + value
            stimulus.ramp(ff.clock, clock, closing, related)
            stimulus.ramp(data, data_time, rising, constrained)
            return stimulus, stored, data_time if criterion == "transparent" else clock, criterion

        if kind in ("recovery", "removal"):
            closing = self.edge_rising(arc)
            pin, (group, level) = arc["pin"], self.asynchronous(arc["pin"])
            stored, criterion = self.check(arc, table)
            forced = 0 if group == "clear" else 1
            stimulus = sequence.Stimulus(ff.storing(1 - forced, arc.get("when")) | {pin: level}, self.vdd,
                                         self.thresholds, self.step)
            time = self.open(stimulus, LEAD)
            clock = time + data_ramp + clock_ramp + max(0.0, value if kind == "recovery" else -value)
            release = clock - value if kind == "recovery" else clock + value
            stimulus.ramp(ff.clock, clock, closing, related)
            stimulus.ramp(pin, release, rising, constrained)
            return stimulus, stored, release if criterion == "transparent" else clock, criterion

        # a pulse of the clock stores the data, and a pulse of a clear or preset stores its level; a clock gate's
        # high clock pulse must pass to its output
        pin = arc["pin"]
        if value <= 0:
            raise ConstraintError(f"{self.cell}: a {table} pulse of {pin} of {value * 1e12:.2f} ps was asked for, so "
                                  f"the search found narrower pulses passing; the run does not depend on the pulse")
        criterion = "pulse"
        if pin == ff.clock:
            stored = dict(state)["stored"]
            data = ff.data
            levels, _ = ff.sensitised(data, arc.get("when") or ff.capture)
            stimulus, time = self.start(1 - stored, levels)
            if rising != ff.clock_rising:
                time = stimulus.ramp(ff.clock, time, ff.clock_rising, self.fast) + LEAD
            target = ff.data_level(data, stored, levels)
            if stimulus.level(data) != target:
                time = stimulus.ramp(data, time, target == 1, self.fast) + LEAD
            if ff.kind == "clock_gate" and rising:
                criterion = "reach"
        else:
            group, level = self.asynchronous(pin)
            if rising != (level == 1):
                raise ConstraintError(f"{self.cell}: {table} of {pin} is no pulse of the {group}")
            stored = 0 if group == "clear" else 1
            others = dict(state)
            stimulus, time = self.start(1 - stored, {})
            for name, wanted in others.items():
                if stimulus.level(name) != wanted:
                    time = stimulus.ramp(name, time, wanted == 1, self.fast) + LEAD
        first = time + data_ramp
        stimulus.ramp(pin, first, rising, constrained)
        stimulus.ramp(pin, first + value, not rising, constrained)
        return stimulus, stored, first, criterion

    def side_states(self, arc, table):
        """The states a check is run at, of which the largest value is kept: both stored values of a clock pulse,
        the enable latched high for a clock gate's high pulse, and every level of the other inputs for a pulse of a
        clear or preset, with a latch closed."""
        ff = self.ff
        if check_kind(arc) != "min_pulse_width":
            return [()]
        if arc["pin"] == ff.clock:
            if ff.kind == "clock_gate" and table == "rise_constraint":
                return [(("stored", 1),)]
            return [(("stored", 0),), (("stored", 1),)]
        others = [pin for pin in ff.inputs if pin not in ff.asynchronous and not (ff.kind == "latch" and pin == ff.clock)]
        return [tuple(sorted(levels.items())) for levels in logic.assignments(others)]

    # Runs

    def simulate(self, folder, arc, table, state, constrained, related, value):
        stimulus, stored, edge, criterion = self.stimulus(arc, table, state, constrained, related, value)
        stop = stimulus.end() + OBSERVE
        loads = {pin: LOAD for pin in self.ff.outputs}
        job = sequence.sequence_job(folder, self.side, self.cell, self.ports, self.nodes, stimulus, loads, stop,
                                    f"{arc['timing_type']} {table} of {arc['pin']}")
        plot = runner.run(self.kit, *job)["sequence.raw"][0]
        return plot, stimulus, stored, edge, criterion

    def measure(self, plot, stimulus, stored, edge, criterion, reference=None, where=""):
        """A trial's figure from one run: the pushout past its limit (None where the value is not stored), the largest
        excursion of a held output past its limit, or 0.0 for a pulse that passes and None for one that fails."""
        ff = self.ff
        time = vector(plot, "time", where)
        output = next(iter(ff.outputs))
        wave = vector(plot, f"v({self.nodes[output]})", where)
        if wave.size != time.size:
            raise ConstraintError(f"{where}: v({self.nodes[output]}) and time differ in length")
        level = ff.output_level(output, stored) * self.vdd
        settled = abs(wave[-1] - level) <= GLITCH * self.vdd
        ramps = [ramp for ramp in stimulus.ramps if stimulus.corners(ramp)[0] <= edge <= stimulus.corners(ramp)[1]]
        start = min(stimulus.corners(ramp)[0] for ramp in ramps) if ramps else edge
        after = time >= start

        if criterion == "glitch":
            excursion = float(np.max(np.abs(wave[after] - level))) / self.vdd
            return excursion - GLITCH
        if criterion == "held":
            arrived = np.nonzero(after & (np.abs(wave - level) <= GLITCH * self.vdd))[0]
            if arrived.size == 0:
                return 1.0 - GLITCH
            return float(np.max(np.abs(wave[arrived[0]:] - level))) / self.vdd - GLITCH
        if criterion == "pulse":
            return 0.0 if settled else None
        if criterion == "reach":
            reached = float(np.max(wave[after])) >= (1 - GLITCH) * self.vdd
            back = abs(wave[-1]) <= GLITCH * self.vdd
            return 0.0 if reached and back else None
        if criterion not in ("pushout", "transparent"):
            raise ConstraintError(f"{where}: no criterion {criterion!r}")

        # pushout: the clock edge, or the constrained edge into an open latch, to the stored value at the output
        source = next((ramp for ramp in stimulus.ramps if ramp.time == edge
                       and (ramp.pin == ff.clock) == (criterion == "pushout")), None)
        if source is None:
            raise ConstraintError(f"{where}: no ramp at {edge * 1e9:.4f} ns to measure from")
        source_wave = vector(plot, f"v({self.nodes[source.pin]})", where)
        out_rising = level > 0
        t_source = measure.crossing(time, source_wave, self.thresholds[f"input_threshold_pct_{'rise' if source.rising else 'fall'}"]
                                  / 100 * self.vdd, source.rising, after=start)
        t_out = measure.crossing(time, wave, self.thresholds[f"output_threshold_pct_{'rise' if out_rising else 'fall'}"]
                               / 100 * self.vdd, out_rising, after=start)
        if t_source is None:
            raise ConstraintError(f"{where}: {source.pin} does not cross its threshold")
        if t_out is None or not settled:
            return None
        delay = t_out - t_source
        return delay if reference is None else pushout(delay, reference)

    def far_value(self, arc, constrained, related):
        kind = check_kind(arc)
        if kind in ("setup", "recovery"):
            return self.tail(constrained) + self.lead(related) + FAR
        if kind == "hold":
            return self.tail(related) + self.lead(constrained) + FAR
        raise ConstraintError(f"{arc['timing_type']} has no far value")

    def reference(self, arc, table, constrained, related, folder):
        """CLK to output with the data or the release far from the clock edge, which must store the new value."""
        key = (arc["timing_type"], arc["pin"], table, constrained, related)
        if key not in self.references:
            value = self.far_value(arc, constrained, related)
            plot, stimulus, stored, edge, criterion = self.simulate(Path(folder) / "reference", arc, table, (),
                                                                    constrained, related, value)
            delay = self.measure(plot, stimulus, stored, edge, criterion, where=folder)
            if delay is None:
                raise ConstraintError(f"{folder}: the reference run with {arc['pin']} {value * 1e12:.1f} ps from the "
                                      f"clock edge does not store {stored}")
            self.references[key] = delay
        return self.references[key]

    def trial(self, folder, arc, table, state, constrained, related, value, reference=None):
        plot, stimulus, stored, edge, criterion = self.simulate(folder, arc, table, state, constrained, related, value)
        metric = self.measure(plot, stimulus, stored, edge, criterion, reference, where=folder)

        # a held output either stays or flips within far less than a step, so only the pushout guides the steps
        if criterion in ("pulse", "reach"):
            return Trial(value, metric is not None)
        if criterion in ("glitch", "held"):
            return Trial(value, metric <= 0)
        return Trial(value, metric is not None and metric <= 0, metric)

    def span(self, arc, constrained, related):
        """The unseeded bracket of a check."""
        ramps = self.ramp(constrained) + self.ramp(related)
        if check_kind(arc) == "min_pulse_width":
            return 1e-12, self.ramp(constrained) + 1e-9
        return -ramps - 0.3e-9, ramps + 0.6e-9

    def find(self, arc, table, constrained, related, seed=None, step=SEED_STEP):
        """(value, runs, side state) of one table point: the largest over the side states of the least passing value.

        With a seed, every state is first run at the low end of the seed's bracket, moved down by doubling steps until
        a state fails there, and the states that pass are searched no further. After the first search, a state that
        passes at the largest value so far needs no search of its own."""
        states, runs, evaluators = self.side_states(arc, table), 0, {}
        for state in states:
            name = "-".join([self.side.name, arc["timing_type"], arc["pin"], table]
                            + [f"{key}{level}" for key, level in state]
                            + [f"c{constrained:.6g}", f"r{related:.6g}"]).replace(".", "p")
            folder = self.runs / name
            reference = None
            if check_kind(arc) != "min_pulse_width" and self.check(arc, table)[1] in ("pushout", "transparent"):
                reference = self.reference(arc, table, constrained, related, folder)
                runs += 1
            count = []

            def evaluate(value, state=state, folder=folder, reference=reference, count=count):
                count.append(value)
                return self.trial(folder / f"run{len(count)}", arc, table, state, constrained, related, value,
                                  reference)
            evaluators[state] = (evaluate, folder)

        # keep the states that fail at the low end of the seed's bracket, moved down until one fails
        if seed is not None and len(states) > 1:
            width, high = step, seed + step / 2
            while True:
                low = seed + step / 2 - width
                failing = [state for state in states if not evaluators[state][0](low).passed]
                runs += len(states)
                if failing or runs >= RUN_LIMIT:
                    break
                high, width = low, 2 * width
            seed, step, states = (low + high) / 2, high - low, failing or states

        best = None
        for state in states:
            evaluate, folder = evaluators[state]
            if best is not None:
                trial = evaluate(best[0])
                runs += 1
                if trial.passed:
                    continue
                low, high = best[0], best[0] + step
            elif seed is None:
                low, high = self.span(arc, constrained, related)
            else:
                low, high = seed - step / 2, seed + step / 2
            if check_kind(arc) == "min_pulse_width":
                low = max(low, RESOLUTION)
            try:
                found = search(evaluate, low, high)
            except SearchError as error:
                raise SearchError(f"{folder}: {error}") from None
            runs += found.runs
            best = (found.value, dict(state))
        return best[0], runs, best[1]


# Tables

def extrapolated(known, slews, index):
    """Seed of point index along a chain of constrained slews from the one or two points before it."""
    if index >= 2 and known.get(index - 2) is not None:
        rate = (known[index - 1] - known[index - 2]) / (slews[index - 1] - slews[index - 2])
        return known[index - 1] + rate * (slews[index] - slews[index - 1])
    return known[index - 1]


class Tables:
    """Constraint tables of a cell with PSP and the compact model at the same points: each PSP point is seeded from
    the committed value or the points before it, and each compact point from the PSP value there."""

    def __init__(self, benches, arcs, workers, log):
        self.benches, self.arcs, self.workers, self.log = benches, arcs, int(workers), log
        self.values, self.runs = {}, {}
        self.counter = None

    def point(self, arc, table, constrained, related, seed, step):
        """Search one point with PSP and then with the compact model."""
        key = (arc["pin"], arc["related_pin"], arc["timing_type"], table, constrained, related)
        for side in ("psp", "compact"):
            if side not in self.benches:
                continue
            value, runs, state = self.benches[side].find(arc, table, constrained, related or constrained, seed, step)
            self.values[side, *key], self.runs[side, *key] = value, runs
            self.log.append(f"{side} {arc['timing_type']} {table} of {arc['pin']} at {constrained:g} ns"
                            + (f", {related:g} ns" if related is not None else "")
                            + f": {value * 1e12:.2f} ps in {runs} runs" + (f" at {state}" if state else ""))
            seed, step = value, COMPACT_STEP
        return self.values["psp", *key] if "psp" in self.benches else None

    def point_done(self):
        if self.counter is not None:
            self.counter.done()

    def chain(self, arc, table, slews, related_slews, seeds):
        """Every point of one table, row by row. A PSP search is seeded from the committed value, or else from the
        points before it: the point to the left moved by the step between the two points above, or a line through
        the two points before it along the first row or column."""
        known = {}
        for i, constrained in enumerate(slews):
            for j, related in enumerate(related_slews):
                key = ("psp", arc["pin"], arc["related_pin"], arc["timing_type"], table, constrained, related)
                if key in self.values:
                    known[i, j] = self.values[key]
                    self.point_done()
                    continue
                seed, step = seeds.get((constrained, related)), SEED_STEP
                if seed is None and i and j:
                    seed, step = known[i, j - 1] + known[i - 1, j] - known[i - 1, j - 1], NEIGHBOUR_STEP
                elif seed is None and (i or j):
                    line = {index: known[index, j] for index in range(i)} if i else \
                        {index: known[i, index] for index in range(j)}
                    seed = extrapolated(line, slews if i else related_slews, i or j)
                    step = NEIGHBOUR_STEP
                known[i, j] = self.point(arc, table, constrained, related, seed, step)
                self.point_done()

    def build(self, slews, related_slews, seeds=None, pulse_slews=None, arcs=None):
        """Search every point of the arcs (by default those of the tables), one table to a worker. seeds maps (pin,
        related_pin, timing_type, table, constrained slew, related slew) to a PSP value in seconds."""
        seeds = seeds or {}
        pulse_slews = slews if pulse_slews is None else pulse_slews
        jobs = []
        for arc in arcs or self.arcs:
            for table in arc["tables"]:
                mine = {tuple(point): value for (pin, related_pin, kind, name, *point), value in seeds.items()
                        if (pin, related_pin, kind, name) == (arc["pin"], arc["related_pin"], arc["timing_type"], table)}
                pulse = check_kind(arc) == "min_pulse_width"
                jobs.append((arc, table, pulse_slews if pulse else slews, [None] if pulse else related_slews, mine))
        cell = next(iter(self.benches.values())).cell
        planned = sum(len(job[2]) * len(job[3]) for job in jobs)
        self.counter = runner.Progress(f"{cell} constraint searches", planned, every=1, unit="points")
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            list(pool.map(lambda job: self.chain(*job), jobs))
        return self

    def table(self, side, arc, table, slews, related_slews):
        """One table in Liberty's units (ns) and the runs of each point."""
        def at(constrained, related):
            return self.values[side, arc["pin"], arc["related_pin"], arc["timing_type"], table, constrained, related]

        def runs(constrained, related):
            return self.runs[side, arc["pin"], arc["related_pin"], arc["timing_type"], table, constrained, related]

        if check_kind(arc) == "min_pulse_width":
            return {"index_1": list(map(float, slews)), "values": [float(at(slew, None) * 1e9) for slew in slews],
                    "runs": [runs(slew, None) for slew in slews]}
        return {"index_1": list(map(float, slews)), "index_2": list(map(float, related_slews)),
                "values": [[float(at(slew, related) * 1e9) for related in related_slews] for slew in slews],
                "runs": [[runs(slew, related) for related in related_slews] for slew in slews]}


# Keep rule and comparison

def differences(psp_arc, compact_arc):
    """[(table, constrained slew, related slew or None, PSP, compact, difference)] in seconds at every point of a
    compact constraint arc, against the PSP arc on the same grid."""
    found = []
    for name, table in compact_arc["tables"].items():
        other = psp_arc["tables"].get(name)
        if other is None or other["index_1"] != table["index_1"] or other.get("index_2") != table.get("index_2"):
            raise ConstraintError(f"{name} of {compact_arc['related_pin']} to {compact_arc['pin']} "
                                  f"({compact_arc['timing_type']}) is not on the PSP grid")
        if "index_2" in table:
            points = [(table["index_1"][i], table["index_2"][j], other["values"][i][j], table["values"][i][j])
                      for i in range(len(table["index_1"])) for j in range(len(table["index_2"]))]
        else:
            points = [(slew, None, other["values"][i], table["values"][i]) for i, slew in enumerate(table["index_1"])]
        for constrained, related, psp, compact in points:
            psp, compact = float(psp) * 1e-9, float(compact) * 1e-9
            if not (np.isfinite(psp) and np.isfinite(compact)):
                raise ConstraintError(f"{name} of {compact_arc['pin']} at {constrained:g} ns is not finite")
            found.append((name, constrained, related, psp, compact, compact - psp))
    return found


def left_out(psp_cell, compact_cell, library, run):
    """(arcs to leave out, pending rows, every difference) of the constraint arcs of a compact cell: an arc is kept only
    when each point's difference from PSP plus both searches' brackets is within the bound."""
    arcs = {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc for arc in psp_cell["arcs"]}
    removed, rows, every = [], {}, {}
    for arc in compact_cell["arcs"]:
        key = (arc["pin"], arc["related_pin"], arc["timing_type"])
        if not any(arc["timing_type"].startswith(kind) for kind in CHECKS):
            continue
        if key not in arcs:
            raise ConstraintError(f"{compact_cell['name']}: {key[2]} of {key[0]} has no PSP arc")
        found = differences(arcs[key], arc)
        every[key] = found
        if keeps([point[-1] for point in found]):
            continue
        name, constrained, related, psp, compact, difference = max(found, key=lambda point: abs(point[-1]))
        removed.append((compact_cell["name"], *key))
        where = f"{constrained:g} ns" + (f" by {related:g} ns" if related is not None else "")
        rows[f"arc:{library}:{compact_cell['name']}/{key[1]}/{key[0]}/{key[2]}"] = (
            f"left out of {library}: {key[2]} {name} at {where} is {compact * 1e12:.2f} ps against PSP "
            f"{psp * 1e12:.2f} ps ({difference * 1e12:+.2f} ps), past {(BOUND - MARGIN) * 1e12:g} ps ({run})")
    return removed, rows, every


def cell_values(cell):
    """{(pin, related_pin, timing_type, table, constrained slew, related slew or None): value in s} of the constraint
    tables of a cell's bench results."""
    values = {}
    for arc in cell["arcs"]:
        for name, table in arc["tables"].items():
            if not name.endswith("_constraint"):
                continue
            for i, constrained in enumerate(table["index_1"]):
                for j, related in enumerate(table.get("index_2", [None])):
                    value = table["values"][i][j] if related is not None else table["values"][i]
                    values[arc["pin"], arc["related_pin"], arc["timing_type"], name, constrained, related] = value * 1e-9
    return values


def committed(path, cell):
    """{(pin, related_pin, timing_type, table, constrained slew, related slew or None): value in s} of the constraint
    tables of one cell in a Liberty file, or {} where there is no such file."""
    path = Path(path)
    if not path.is_file():
        return {}
    text = path.read_text(errors="replace")
    found = re.search(rf"cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not found:
        return {}
    body, depth, end = text[found.end():], 1, 0
    for end, character in enumerate(body):
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth == 0:
            break
    body = body[:end]
    values = {}
    for pin, group in re.findall(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n    \}", body, re.S):
        for timing in re.findall(r"timing\s*\(\s*\)\s*\{(.*?)\n      \}", group, re.S):
            related = re.search(r'related_pin\s*:\s*"(\w+)"', timing)
            kind = re.search(r"timing_type\s*:\s*(\w+)", timing)
            if not related or not kind or not any(kind[1].startswith(check) for check in CHECKS):
                continue
            for name, table in re.findall(r"(rise_constraint|fall_constraint)\s*\(\s*\w+\s*\)\s*\{(.*?)\}", timing, re.S):
                index_1 = [float(word) for word in re.search(r'index_1\s*\(\s*"([^"]*)"', table)[1].split(",")]
                second = re.search(r'index_2\s*\(\s*"([^"]*)"', table)
                index_2 = [float(word) for word in second[1].split(",")] if second else [None]
                rows = re.findall(r'"([^"]*)"', table.split("values", 1)[1])
                numbers = [float(word) for row in rows for word in row.split(",")]
                if len(numbers) != len(index_1) * len(index_2):
                    raise ConstraintError(f"{path}: {name} of {pin} ({kind[1]}) has {len(numbers)} values")
                for number, (constrained, other) in zip(numbers, [(a, b) for a in index_1 for b in index_2]):
                    values[pin, related[1], kind[1], name, constrained, other] = number * 1e-9
    return values
