"""Substitution tests"""

import json

import pytest

from afring import katto, substitute

CELL = """* two cells
.subckt cell_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13
+ pd=2.92e-06 ps=2.92e-06 m=1
XN1 Z A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=4.736e-13 pd=3.24e-06 ps=6.48e-06 m=1
R1 Y Z 1k
.ends
.subckt cell_b Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends
"""

SETS = {"sg13_lv_nmos": {"lv_nmos_w0p74_l0p13": 0.51, "lv_nmos_w1p48_ng2_l0p13": 0.52},
        "sg13_lv_pmos": {"lv_pmos_w1p12_l0p13": 0.46}}


def models(tmp_path):
    """Model files whose sets differ in VT, so a card shows which set it took."""
    folder = tmp_path / "models"
    folder.mkdir(exist_ok=True)
    for device, sets in SETS.items():
        entries = [{"name": name, "refined": dict(vt=vt, theta=0.3, b=0.4, mu0=0.02, delta=0.1, eta=1.4, b0=1.0, b1=0.5,
                                                  a_sub=2.9, gamma=0.28, phi=1.0)} for name, vt in sets.items()]
        data = {"device": device, "temp": 25.0, "cox_f_per_m2": 0.0127, "geometries": entries}
        (folder / f"{device}.json").write_text(json.dumps(data))
    return substitute.Models(folder)


def netlist(tmp_path, text=CELL):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def card_of(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".model {name} ")))
    card = [lines[start]] + [line for line in lines[start + 1:start + 5] if line.startswith("+")]
    return " ".join(card)


def test_each_instance_takes_its_own_set(tmp_path):
    text = substitute.substitute(netlist(tmp_path), ["cell_a"], models(tmp_path))
    print(text)
    assert "sg13_lv_" not in text.replace("katto_lv_", "")
    assert "nN0 Y A VSS VSS katto_lv_nmos_w0p74_l0p13" in text
    assert "nP0 Y A VDD VDD katto_lv_pmos_w1p12_l0p13" in text
    assert "nN1 Z A VSS VSS katto_lv_nmos_w1p48_ng2_l0p13" in text
    assert "R1 Y Z 1k" in text

    # the card of each geometry carries its own VT, type, W and L
    nmos, pmos, fingers = (card_of(text, f"katto_{name}") for name in
                           ("lv_nmos_w0p74_l0p13", "lv_pmos_w1p12_l0p13", "lv_nmos_w1p48_ng2_l0p13"))
    assert "type=1 " in nmos and "vt=0.51 " in nmos and "w=7.4e-07" in nmos and "l=1.3e-07" in nmos
    assert "type=-1 " in pmos and "vt=0.46 " in pmos and "w=1.12e-06" in pmos
    assert "vt=0.52 " in fingers and "w=1.48e-06" in fingers
    assert f"beta={katto.thermal_beta(25)!r}" in nmos


def test_missing_geometry_fails(tmp_path):
    print("cell_b holds 0.42/0.13 um, which has no set")
    with pytest.raises(substitute.SubstituteError, match="XN0 is lv_nmos_w0p42_l0p13"):
        substitute.substitute(netlist(tmp_path), ["cell_b"], models(tmp_path))


@pytest.mark.parametrize("line, message", [
    ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00q l=130.00n", "unknown scale"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=abc l=130.00n", "not a number"),
    ("XN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n", "nodes"),
    ("XN0 Y A VSS VSS sg13_lv_nmos l=130.00n", "no w"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n m", "unreadable"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n m=2", "m = 2"),
])
def test_garbled_line_fails(tmp_path, line, message):
    text = f".subckt cell_c Y A VDD VSS\n{line}\n.ends\n"
    print(f"{line!r} must raise '{message}'")
    with pytest.raises(substitute.SubstituteError, match=message):
        substitute.substitute(netlist(tmp_path, text), ["cell_c"], models(tmp_path))


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(substitute.SubstituteError, match="no complete subcircuit"):
        substitute.substitute(netlist(tmp_path), ["cell_z"], models(tmp_path))
    with pytest.raises(substitute.SubstituteError, match="does not exist"):
        substitute.substitute(tmp_path / "absent.spice", ["cell_a"], models(tmp_path))
    with pytest.raises(substitute.SubstituteError, match="does not exist"):
        substitute.Models(tmp_path / "nomodels")
