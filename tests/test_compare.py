"""Compare bench scheduling"""

import pytest

from afring.cell import characterise

FAST = [0.0186]


def arc(kind, index_1, index_2=None, pin="D"):
    table = {"index_1": index_1, "values": [[0.1]]}
    if index_2 is not None:
        table["index_2"] = index_2
    return {"pin": pin, "related_pin": "CLK", "timing_type": kind, "tables": {"rise_constraint": table}}


# search groups

def test_sample_constraints_share_one_pool():
    arcs = [arc("setup_rising", FAST, FAST), arc("hold_rising", FAST, FAST), arc("min_pulse_width", FAST, pin="CLK"),
            arc("recovery_rising", FAST, FAST, pin="RESET_B")]
    groups = characterise.constraint_groups(arcs)
    print(groups)
    assert len(groups) == 1 and groups[0][:3] == (FAST, FAST, FAST)
    assert len(groups[0][3]) == len(arcs) and all(item in groups[0][3] for item in arcs)


@pytest.mark.parametrize("order", [1, -1])
def test_arc_on_another_grid_gets_its_own_search(order):
    odd = arc("hold_rising", [0.0186, 0.5], [0.0186, 0.5])
    arcs = [arc("setup_rising", FAST, FAST), odd][::order]
    groups = characterise.constraint_groups(arcs)
    print(groups)
    assert len(groups) == 2 and sorted(len(group[3]) for group in groups) == [1, 1]
    alone = next(group for group in groups if odd in group[3])
    assert alone[:2] == ([0.0186, 0.5], [0.0186, 0.5])


def test_no_constraint_arc_gives_no_search():
    assert characterise.constraint_groups([]) == []


# run order

@pytest.mark.parametrize("order", [1, -1])
def test_longest_runs_go_first(order):
    points = [("psp", True, 0.0186, 0.3), ("psp", True, 2.5074, 0.001), ("psp", False, 2.5074, 0.3)][::order]
    ordered = characterise.longest_first(points)
    print(ordered)
    assert [point[2:] for point in ordered] == [(2.5074, 0.3), (2.5074, 0.001), (0.0186, 0.3)]
