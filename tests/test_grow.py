"""Delay grid growth"""

import numpy as np
import pytest

from afring.cell import delay, measure

THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


class Bench:
    """A table figure given as a formula, readable only at points that were run."""

    def __init__(self, figure):
        self.figure, self.done, self.calls = figure, set(), []

    def run(self, points):
        self.calls.append(list(points))
        self.done |= {(float(slew), float(load)) for slew, load in points}

    def value(self, key, slew, load):
        if (float(slew), float(load)) not in self.done:
            raise KeyError(f"{slew} ns, {load} pF was read before it was run")
        return self.figure(slew, load)

    def grow(self, slews=SLEWS, loads=LOADS):
        log = []
        result = delay.grow(["delay"], slews, loads, self.run, self.value, str, THRESHOLDS, log)
        print("\n".join(log))
        return result


def grid_runs(bench):
    """The runs of whole grids, the only ones that hold the corner of the least slew and load."""
    return [call for call in bench.calls if (SLEWS[0], LOADS[0]) in call]


# axis of the miss

def test_load_bend_grows_loads_only():
    bench = Bench(lambda slew, load: 1e-12 * (20 + 30 * slew + 200 * np.sqrt(load)))
    slews, loads, missed = bench.grow()
    print(len(slews), "slews,", len(loads), "loads")
    assert slews == SLEWS
    assert len(loads) > len(LOADS) and set(LOADS) < set(loads)
    assert missed == []


def test_slew_bend_grows_slews_only():
    bench = Bench(lambda slew, load: 1e-12 * (5 + 400 * np.sqrt(slew) + 300 * load))
    slews, loads, missed = bench.grow()
    print(len(slews), "slews,", len(loads), "loads")
    assert loads == LOADS
    assert len(slews) > len(SLEWS) and set(SLEWS) < set(slews)
    assert missed == []


@pytest.mark.parametrize("slew_bend, load_bend, grown", [(6.4, 5.6, "slews"), (5.6, 6.4, "loads")])
def test_miss_of_both_axes_together_grows_the_worse(slew_bend, load_bend, grown):
    # each edge is 1.4 or 1.6 ps off, under 2 ps, and the centre 3 ps off, over both 2 ps and 5%
    scale_slew, scale_load = 0.2, 0.1

    def figure(slew, load):
        return 1e-12 * (10 + slew_bend * (slew / scale_slew) ** 2 + load_bend * (load / scale_load) ** 2)

    bench = Bench(figure)
    slews, loads, missed = bench.grow([0.0, scale_slew], [0.0, scale_load])
    print(slews, loads)
    centre = measure.snapped_slew(scale_slew / 2, THRESHOLDS)
    assert (centre in slews, scale_load / 2 in loads) == (grown == "slews", grown == "loads")
    assert missed == []


def test_load_edges_are_reused_by_the_next_grid():
    bench = Bench(lambda slew, load: 1e-12 * (20 + 30 * slew + 200 * np.sqrt(load)))
    bench.grow()
    # the load edges of the first round lie on the grid of the second
    grids = grid_runs(bench)
    first_edges = {(float(slew), float(load)) for slew, load in bench.calls[2]}
    second_grid = {(float(slew), float(load)) for slew, load in grids[1]}
    assert first_edges and first_edges <= second_grid
    assert len(grids[1]) == len(SLEWS) * (len(LOADS) + 1)


def test_unresolved_step_is_left_as_a_miss():
    bench = Bench(lambda slew, load: 1e-12 * (20 + 30 * slew + (60 if load > 0.05 else 0)))
    slews, loads, missed = bench.grow()
    rounds = len(grid_runs(bench))
    print(len(missed), "misses left after", rounds, "grid runs")
    assert missed and all(0.039 < load < 0.0648 for _, _, load, _, _ in missed)
    assert rounds == delay.ADD_ROUNDS + 1


@pytest.mark.parametrize("offset_ps, grows", [(2.05, True), (1.95, False)])
def test_miss_just_past_the_bound(offset_ps, grows):
    # a bump at the centre of the only cell, just past and just inside 2 ps on a figure whose 5% is under 2 ps
    centre_slew = measure.snapped_slew(0.05, THRESHOLDS)

    def figure(slew, load):
        bump = offset_ps if np.isclose(slew, centre_slew) and np.isclose(load, 0.05) else 0
        return 1e-12 * (10 + bump)

    slews, loads, missed = Bench(figure).grow([0.0, 0.1], [0.0, 0.1])
    assert (len(slews) * len(loads) > 4) == grows
