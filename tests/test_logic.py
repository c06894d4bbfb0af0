"""Boolean expression tests"""

import re

import pytest

from afring.cell import logic
from afring.cell.logic import Expression, LogicError

SCAN_MUX = "(SCE&SCD)|(!SCE&D)"

# rows of SCE, SCD, D and the next state of a scan flip-flop
SCAN_TABLE = [
    (0, 0, 0, 0),
    (0, 0, 1, 1),
    (0, 1, 0, 0),
    (0, 1, 1, 1),
    (1, 0, 0, 0),
    (1, 0, 1, 0),
    (1, 1, 0, 1),
    (1, 1, 1, 1),
]


# values by hand

@pytest.mark.parametrize("text, levels, expected", [
    ("!RESET_B", {"RESET_B": 0}, 1),
    ("!RESET_B", {"RESET_B": 1}, 0),
    ("A&B", {"A": 1, "B": 1}, 1),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A&B", {"A": 0, "B": 1}, 0),
    ("A*B", {"A": 1, "B": 1}, 1),
    ("A*B", {"A": 0, "B": 1}, 0),
    ("A|B", {"A": 0, "B": 0}, 0),
    ("A|B", {"A": 1, "B": 0}, 1),
    ("A|B", {"A": 0, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A+B", {"A": 0, "B": 1}, 1),
    ("A^B", {"A": 0, "B": 0}, 0),
    ("A^B", {"A": 1, "B": 0}, 1),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("(A B)'", {"A": 1, "B": 1}, 0),
    ("(A B)'", {"A": 1, "B": 0}, 1),
    ("A'B", {"A": 0, "B": 1}, 1),
    ("A !B", {"A": 1, "B": 0}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("B&C|A", {"A": 1, "B": 0, "C": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!A&B", {"A": 0, "B": 0}, 0),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A B|C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_value_by_hand(text, levels, expected):
    value = Expression(text)(levels)
    print(f"{text} at {levels} is {value}, by hand {expected}")
    assert value == expected


# Liberty inverts first, then takes XOR, then AND, then OR, as OpenSTA's parser does
@pytest.mark.parametrize("text, levels, expected", [
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A&B^C", {"A": 0, "B": 0, "C": 1}, 0),
])
def test_xor_binds_before_and(text, levels, expected):
    value = Expression(text)(levels)
    print(f"{text} at {levels} is {value}, by the Liberty order {expected}")
    assert value == expected


def test_scan_mux_truth_table():
    expression = Expression(SCAN_MUX)
    for sce, scd, d, expected in SCAN_TABLE:
        value = expression({"SCE": sce, "SCD": scd, "D": d})
        print(f"{SCAN_MUX} at SCE={sce} SCD={scd} D={d} is {value}, table {expected}")
        assert value == expected


def test_pins():
    cases = [(SCAN_MUX, {"SCE", "SCD", "D"}), ("!RESET_B", {"RESET_B"}), ("A&A'", {"A"}), ("(A1 B_2)'", {"A1", "B_2"})]
    for text, expected in cases:
        print(f"pins of {text}: {sorted(Expression(text).pins())}")
        assert Expression(text).pins() == expected


# active levels

@pytest.mark.parametrize("text, expected", [
    ("!RESET_B", ("RESET_B", 0)),
    ("CLK", ("CLK", 1)),
    ("CLK'", ("CLK", 0)),
    ("!!SET_B", ("SET_B", 1)),
])
def test_active_level(text, expected):
    print(f"{text} is active at {logic.active_level(text)}")
    assert logic.active_level(text) == expected


@pytest.mark.parametrize("text, message", [
    ("A&B", "not one pin"),
    ("A^A", "constant"),
    ("A|!A", "constant"),
    ("1", "unexpected '1'"),
])
def test_active_level_refuses(text, message):
    print(f"active level of {text} must raise '{message}'")
    with pytest.raises(LogicError, match=message):
        logic.active_level(text)


# garbled expressions

@pytest.mark.parametrize("text, message", [
    ("", "is not an expression"),
    ("   ", "is not an expression"),
    (None, "is not an expression"),
    ("A&", "ends early"),
    ("(A", "ends early"),
    ("(A B", "ends early"),
    ("A)", "unexpected ')'"),
    ("A;B", "unexpected ';'"),
    ("&A", "unexpected '&'"),
    ("A||B", "unexpected '|'"),
    ("!", "ends early"),
    ("()", "unexpected ')'"),
])
def test_garbled_expression(text, message):
    print(f"{text!r} must raise '{message}'")
    with pytest.raises(LogicError, match=re.escape(message)):
        Expression(text)


def test_missing_level():
    expression = Expression("A&B")
    print("A&B without a level for B must raise, also when A alone decides it")
    for levels in ({"A": 1}, {"A": 0}):
        with pytest.raises(LogicError, match="no level for B"):
            expression(levels)


# assignments

def test_assignment_count():
    for count in range(5):
        pins = [f"P{index}" for index in range(count)]
        print(f"{count} pins: {len(logic.assignments(pins))} assignments")
        assert len(logic.assignments(pins)) == 2 ** count
    assert logic.assignments([]) == [{}]


def test_assignment_order():
    found = logic.assignments(["A", "B", "C"])
    print(f"counting order of A, B, C: {[tuple(levels.values()) for levels in found]}")
    assert [list(levels) for levels in found] == [["A", "B", "C"]] * 8
    assert [tuple(levels.values()) for levels in found] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]
    assert found[1] == {"A": 0, "B": 0, "C": 1} and found[4] == {"A": 1, "B": 0, "C": 0}
