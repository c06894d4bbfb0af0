"""Yosys mapping tests"""

import collections
import re
from pathlib import Path

import pytest

import test_latch_liberty as gated
import test_liberty as synthetic
from afring.cell import liberty

CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parent.parent / "designs" / "gated_latch.v"


@pytest.fixture(scope="module")
def inverter_library(tmp_path_factory):
    text = liberty.write(synthetic.synthetic_header(), [synthetic.synthetic_cell()], liberty.load_descriptions())
    path = tmp_path_factory.mktemp("map") / "synthetic_inv_tt.lib"
    path.write_text(text)
    print(f"synthetic inverter library in {path}")
    return path


@pytest.fixture(scope="module")
def buffer_library(tmp_path_factory):
    """A library whose only cell is a buffer, written from made-up numbers like the inverter's."""
    description = {"supplies": {"VDD": "primary_power", "VSS": "primary_ground"},
                   "pins": {"A": {"direction": "input"}, "X": {"direction": "output", "function": "A"}},
                   "arcs": [{"pin": "X", "related_pin": "A", "timing_type": "combinational",
                             "timing_sense": "positive_unate"}]}
    liberty.check_description("sg13g2_buf_1", description)
    cell = synthetic.synthetic_cell("sg13g2_buf_1")
    cell["arcs"][0].update(pin="X", timing_sense="positive_unate")
    text = liberty.write(synthetic.synthetic_header("synthetic_buf_tt"), [cell], {"sg13g2_buf_1": description})
    path = tmp_path_factory.mktemp("map") / "synthetic_buf_tt.lib"
    path.write_text(text)
    print(f"synthetic buffer library in {path}")
    return path


def test_inverter_lanes_map_onto_the_inverter(inverter_library):
    counts = liberty.map_with_yosys(CASES / "inverter_lanes.v", inverter_library, "inverter_lanes")
    print(f"inverter_lanes mapped to {counts}")
    assert counts == {"sg13g2_inv_1": 4}


def test_library_without_inverter_fails(buffer_library):
    with pytest.raises(liberty.LibertyError, match="afring_padding_inv") as error:
        liberty.map_with_yosys(CASES / "inverter_lanes.v", buffer_library, "inverter_lanes")
    print(f"buffer library: {error.value}")


def test_function_the_library_lacks_fails(inverter_library):
    with pytest.raises(liberty.LibertyError, match="afring_padding_nand2") as error:
        liberty.map_with_yosys(CASES / "and_gate.v", inverter_library, "and_gate")
    print(f"AND gate: {error.value}")


def test_unmapped_flip_flop_fails(inverter_library):
    with pytest.raises(liberty.LibertyError, match=r"unmapped cells \['\$_DFF_P_'\]") as error:
        liberty.map_with_yosys(CASES / "inverted_register.v", inverter_library, "inverted_register")
    print(f"flip-flop: {error.value}")


def test_wrong_top_fails(inverter_library):
    with pytest.raises(liberty.LibertyError, match="exited") as error:
        liberty.map_with_yosys(CASES / "inverter_lanes.v", inverter_library, "nokit_top")
    print(f"wrong top: {str(error.value).splitlines()[0]}")


def test_missing_input_or_tool_fails(inverter_library, tmp_path, monkeypatch):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.map_with_yosys(tmp_path / "absent.v", inverter_library, "inverter_lanes")
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.map_with_yosys(CASES / "inverter_lanes.v", tmp_path / "absent.lib", "inverter_lanes")
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.map_with_yosys(CASES / "inverter_lanes.v", empty, "inverter_lanes")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match="not on PATH"):
        liberty.map_with_yosys(CASES / "inverter_lanes.v", inverter_library, "inverter_lanes")
    print("a missing design, library, cell or Yosys fails")


def test_padding_is_placed_inside_the_library():
    text = liberty.padded("library (small) {\n  cell (x) {\n  }\n}\n")
    print(text.splitlines()[-3:])
    assert text.startswith("library (small) {") and text.endswith("}\n")
    assert text.count("{") == text.count("}")
    assert liberty.library_cells(text) == ["x"] + [f"afring_padding_{name}" for name in ("inv", "buf", "nand2", "nor2")]
    with pytest.raises(liberty.LibertyError):
        liberty.padded("library (small) {\n")


@pytest.mark.parametrize("library", sorted(Path("liberty/sample").glob("*.lib")), ids=lambda path: path.stem)
def test_written_library_maps_the_inverter_lanes(library):
    """Every committed sample library maps the inverter lanes onto its own sg13g2_inv_1 and leaves nothing unmapped."""
    counts = liberty.map_with_yosys(CASES / "inverter_lanes.v", library, "inverter_lanes")
    print(f"{library.name}: {counts}")
    assert counts == {"sg13g2_inv_1": 4}
    assert set(counts) <= set(liberty.library_cells(library.read_text()))


def test_sample_libraries_are_committed():
    names = sorted(path.name for path in Path("liberty/sample").glob("*.lib"))
    print(f"committed sample libraries: {names}")
    assert names == ["afring_katto_tt.lib", "afring_psp_tt.lib"]


# Clock gate, flip-flops and latches

@pytest.fixture(scope="module", params=liberty.CLOCK_GATE_STYLES)
def gate_library(request, tmp_path_factory):
    return gated.write_gate_library(tmp_path_factory.mktemp("map"), liberty.load_descriptions(), request.param)


@pytest.fixture(scope="module")
def gated_latch(gate_library):
    mapped = gate_library.with_name(f"gated_latch_{gate_library.stem}.v")
    counts = liberty.map_gated_with_yosys(DESIGN, gate_library, "gated_latch", mapped)
    print(f"gated_latch mapped onto {gate_library.name}: {counts}")
    return counts, mapped


def test_gated_latch_maps_onto_every_sequential_cell(gated_latch):
    counts, mapped = gated_latch
    written = collections.Counter(found[1] for found in re.finditer(r"^\s*(\w+) \S+ \($", mapped.read_text(), re.M))
    print(f"{mapped.name} holds {dict(sorted(written.items()))}")
    assert counts == {"sg13g2_dfrbp_1": 4, "sg13g2_dlhq_1": 1, "sg13g2_dllrq_1": 1, "sg13g2_inv_1": 1,
                      "sg13g2_slgcp_1": 1}
    assert written == counts


def test_opensta_reads_the_mapped_gated_latch(gated_latch, gate_library):
    kinds = liberty.check_mapped_with_sta(gated_latch[1], gate_library, "gated_latch", "clk")
    print(f"OpenSTA read {gated_latch[1].name} with no warning: {kinds}")
    assert kinds == dict(sorted(gated.KINDS.items()))


@pytest.mark.parametrize("left_out, message", [
    (["sg13g2_slgcp_1"], r"unmapped enable flip-flops \['\$_DFFE_PN0P_'\]"),
    (["sg13g2_dlhq_1", "sg13g2_dllrq_1"], r"type \$_DLATCH_\w+\) cannot be legalized"),
    (["sg13g2_dllrq_1"], r"padding for functions the library lacks \['afring_padding_nand2'\]"),
])
def test_library_without_a_sequential_cell_fails(tmp_path, left_out, message):
    names = [name for name in gated.KINDS if name not in left_out]
    library = gated.write_gate_library(tmp_path, liberty.load_descriptions(), names=names)
    with pytest.raises(liberty.LibertyError, match=message) as error:
        liberty.map_gated_with_yosys(DESIGN, library, "gated_latch", tmp_path / "mapped.v")
    print(f"without {left_out}: {str(error.value).splitlines()[-1]}")
    assert not (tmp_path / "mapped.v").exists()


def test_opensta_fails_on_a_wrong_clock_or_a_missing_netlist(gated_latch, gate_library, tmp_path):
    with pytest.raises(liberty.LibertyError, match="Warning") as error:
        liberty.check_mapped_with_sta(gated_latch[1], gate_library, "gated_latch", "nokit_clk")
    print(f"clock port nokit_clk: {next(line for line in str(error.value).splitlines() if 'Warning' in line)}")
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.check_mapped_with_sta(tmp_path / "absent.v", gate_library, "gated_latch", "clk")
    foreign = tmp_path / "foreign.v"
    foreign.write_text(gated_latch[1].read_text().replace("sg13g2_dlhq_1 ", "nokit_dlhq_1 "))
    with pytest.raises(liberty.LibertyError, match="nokit_dlhq_1") as error:
        liberty.check_mapped_with_sta(foreign, gate_library, "gated_latch", "clk")
    print(f"cell of no library: {next(line for line in str(error.value).splitlines() if 'nokit_dlhq_1' in line)}")


def test_gated_mapping_fails_without_design_or_tool(gate_library, tmp_path, monkeypatch):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.map_gated_with_yosys(tmp_path / "absent.v", gate_library, "gated_latch", tmp_path / "mapped.v")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match="not on PATH"):
        liberty.map_gated_with_yosys(DESIGN, gate_library, "gated_latch", tmp_path / "mapped.v")
    print("a missing design or Yosys fails")
