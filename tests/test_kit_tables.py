"""Kit timing table tests"""

import json
import math
from pathlib import Path

import pytest

from afring.cell import kit_tables

FLOP = "sg13g2_dfrbp_1"
RESULTS = Path("/work/wt15/build/liberty/full/results_tt.json")

# Made-up library, in which the Y to A cell_rise without when takes its indexes from the template and the
# rise_transition has a continued values line
SMALL = r"""/* made-up numbers, not characterised */
library (small_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.02, 0.05");
  }
  cell (small_and2) {
    area : 5.0;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.2, 0.6");
          index_2 ("0.01, 0.03, 0.09");
          values ("0.31, 0.32, \
0.33", "0.41, 0.42, 0.43");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_fall (delay_2x3) {
          values ("0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.7");
        }
      }
    }
  }
}
"""


def write_library(folder, text=SMALL):
    path = folder / "small_tt.lib"
    path.write_text(text)
    return path


def project_arc(index_1, index_2, values, kind="cell_rise", when=None):
    arc = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "positive_unate",
           "tables": {kind: {"index_1": index_1, "index_2": index_2, "values": values}}}
    if when is not None:
        arc["when"] = when
    return arc


def kit_table(index_1, index_2, values, kind="cell_rise", when=None):
    return {("Y", "A", "combinational", when, kind): {"index_1": index_1, "index_2": index_2, "values": values}}


# Reading

def test_read_small_library(tmp_path):
    tables = kit_tables.read_cell(write_library(tmp_path), "small_and2")
    for key, table in tables.items():
        print(f"{key}: {len(table['index_1'])}x{len(table['index_2'])}, first value {table['values'][0][0]}")
    assert set(tables) == {("Y", "A", "combinational", None, "cell_rise"),
                           ("Y", "A", "combinational", None, "rise_transition"),
                           ("Y", "A", "combinational", "B", "cell_fall")}

    print("cell_rise takes the template's indexes")
    assert tables["Y", "A", "combinational", None, "cell_rise"] == {
        "index_1": [0.1, 0.4], "index_2": [0.01, 0.02, 0.05], "values": [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]]}

    print("rise_transition keeps its own indexes and joins the continued line")
    assert tables["Y", "A", "combinational", None, "rise_transition"] == {
        "index_1": [0.2, 0.6], "index_2": [0.01, 0.03, 0.09], "values": [[0.31, 0.32, 0.33], [0.41, 0.42, 0.43]]}
    assert tables["Y", "A", "combinational", "B", "cell_fall"]["values"][1] == [0.61, 0.62, 0.63]


def test_read_cells_from_one_reading(tmp_path):
    """Two cells read together give each cell's tables as a read of its own does."""
    second = SMALL.rstrip().rstrip("}") + SMALL[SMALL.index("  cell (small_and2)"):].replace("small_and2", "small_or2")
    path = write_library(tmp_path, second)
    found = kit_tables.read_cells(path, ["small_and2", "small_or2"])
    print(f"cells {sorted(found)}, {len(found['small_or2'])} tables of small_or2")
    assert found["small_and2"] == kit_tables.read_cell(path, "small_and2") == found["small_or2"]
    with pytest.raises(kit_tables.KitTableError, match="nokit"):
        kit_tables.read_cells(path, ["small_and2", "nokit"])


# Median error

def test_median_between_grid_points():
    print("kit point at 0.4 ns, 0.08 pF lies in the last interval of both project indexes")
    arc = project_arc([0.1, 0.3, 0.5], [0.01, 0.05, 0.1],
                      [[0.05, 0.08, 0.11], [0.13, 0.20, 0.26], [0.17, 0.31, 0.41]])
    median, points, skipped = kit_tables.median_error({"name": "small_and2", "arcs": [arc]},
                                                      kit_table([0.4], [0.08], [[0.3]]))

    # interpolate by hand at t = 0.5 and u = 0.6 between the four corners 0.20, 0.26, 0.31 and 0.41
    project = 0.5 * 0.4 * 0.20 + 0.5 * 0.4 * 0.31 + 0.5 * 0.6 * 0.26 + 0.5 * 0.6 * 0.41
    expected = 100 * abs(project - 0.3) / 0.3
    print(f"median {median:.6f}% over {points} point, by hand {expected:.6f}% (project {project:.4f} ns)")
    assert project == pytest.approx(0.303)
    assert median == pytest.approx(expected) and points == 1 and skipped == []


@pytest.mark.parametrize("row", [[1.40, 1.02, 1.10], [1.10, 1.40, 1.02]])
def test_median_picks_middle_error(row):
    arc = project_arc([0.1, 0.2], [0.01, 0.02, 0.03], [row, row])
    median, points, _ = kit_tables.median_error({"name": "small_and2", "arcs": [arc]},
                                                kit_table([0.1], [0.01, 0.02, 0.03], [[1.0, 1.0, 1.0]]))
    print(f"errors {[round(100 * (value - 1), 6) for value in row]}% give a median of {median:.6f}%")
    assert median == pytest.approx(10.0) and points == 3


def test_median_when_and_skips():
    kit = {**kit_table([0.1], [0.01], [[0.5]], when="B"), **kit_table([0.1], [0.01], [[0.5]], when="!B")}
    arcs = [project_arc([0.1, 0.2], [0.01, 0.02], [[0.55, 0.6], [0.6, 0.7]], when="B"),
            project_arc([0.1, 0.2], [0.01, 0.02], [[0.9, 0.9], [0.9, 0.9]], when="B&C"),
            project_arc([0.1, 0.2], [0.01, 0.02], [[0.9, 0.9], [0.9, 0.9]], kind="fall_transition")]
    median, points, skipped = kit_tables.median_error({"name": "small_and2", "arcs": arcs}, kit)
    print(f"when B compared at {points} point with {median:.6f}%, skipped {skipped}")
    assert median == pytest.approx(10.0) and points == 1
    assert skipped == [("Y", "A", "combinational", "B&C"), ("Y", "A", "combinational", None)]

    print("a cell with nothing to compare raises")
    with pytest.raises(kit_tables.KitTableError, match="no delay or transition table"):
        kit_tables.median_error({"name": "small_and2", "arcs": arcs[1:]}, kit)


# Faults

@pytest.mark.parametrize("fault, old, new, message", [
    ("garbled value", '"0.11, 0.12, 0.13"', '"0.11, 0.1x2, 0.13"', "is not a number"),
    ("short row", '"0.51, 0.52, 0.53"', '"0.51, 0.52"', "expected 2 rows of 3"),
    ("picosecond time unit", '"1ns"', '"1ps"', "units are"),
])
def test_faults_raise(tmp_path, fault, old, new, message):
    print(f"{fault} raises")
    assert old in SMALL
    path = write_library(tmp_path, SMALL.replace(old, new))
    with pytest.raises(kit_tables.KitTableError, match=message) as error:
        kit_tables.read_cell(path, "small_and2")
    print(f"  {error.value}")
    assert str(path) in str(error.value) and "small_and2" in str(error.value)


def test_missing_file_and_cell(tmp_path):
    for path, cell in ((tmp_path / "absent.lib", "small_and2"), (write_library(tmp_path), "nokit")):
        with pytest.raises(kit_tables.KitTableError) as error:
            kit_tables.read_cell(path, cell)
        print(f"{path.name}, cell {cell}: {error.value}")
        assert str(path) in str(error.value) and cell in str(error.value)


# The kit itself

def test_kit_flop():
    path = kit_tables.kit_liberty()
    tables = kit_tables.read_cell(path, FLOP)
    table = tables["Q", "CLK", "rising_edge", None, "cell_rise"]
    print(f"{FLOP} CLK to Q cell_rise: {len(table['index_1'])}x{len(table['index_2'])}, "
          f"first value {table['values'][0][0]} ns")
    assert len(table["index_1"]) == 7 and len(table["index_2"]) == 7
    assert all(len(row) == 7 for row in table["values"])

    # compare the PSP results of another tree where they are built
    if not RESULTS.is_file():
        print(f"{RESULTS} is absent, so no median is printed")
        return
    cells = {cell["name"]: cell for cell in json.loads(RESULTS.read_text())["results"]["psp"]}
    median, points, skipped = kit_tables.median_error(cells[FLOP], tables)
    print(f"PSP {FLOP} against the kit: median {median:.3f}% over {points} points, skipped {skipped}")
    assert math.isfinite(median) and points > 0
