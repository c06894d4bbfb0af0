"""Substitution tests"""

import json

import pytest

from afring.cell import substitute
from afring.device import charge, katto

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

# charge constants that differ by type in dl and gamma, so a card shows which type it took
CHARGES = {"sg13_lv_nmos": dict({key: start for key, (_, start, *_) in charge.CONSTANTS.items()}, dl=6.9e-8, gamma=0.22),
           "sg13_lv_pmos": dict({key: start for key, (_, start, *_) in charge.CONSTANTS.items()}, dl=8.0e-8, gamma=0.4)}


def write_models(tmp_path):
    """Model files whose sets differ in VT and step 1 VT, so a card shows which set it took."""
    folder = tmp_path / "models"
    folder.mkdir(exist_ok=True)
    for device, sets in SETS.items():
        entries = [{"name": name, "four_step": {"vt": vt + 0.05},
                    "refined": dict(vt=vt, theta=0.3, b=0.4, mu0=0.02, delta=0.1, eta=1.4, b0=1.0, b1=0.5, a_sub=2.9,
                                    gamma=0.28, phi=1.0)} for name, vt in sets.items()]
        data = {"device": device, "temp": 25.0, "cox_f_per_m2": 0.0127, "geometries": entries}
        (folder / f"{device}.json").write_text(json.dumps(data))
        (folder / f"charge-{device}.json").write_text(json.dumps({"device": device, "constants": CHARGES[device]}))
    return folder


def models(tmp_path):
    return substitute.Models(write_models(tmp_path))


def netlist(tmp_path, text=CELL):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def card_of(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".model {name} ")))
    card = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card.append(line)
    return " ".join(card) + " "


def test_each_instance_takes_its_own_set(tmp_path):
    text = substitute.substitute(netlist(tmp_path), ["cell_a"], models(tmp_path))
    print(text)
    assert "sg13_lv_" not in text.replace("katto_lv_", "")
    assert "nN0 Y A VSS VSS katto_lv_nmos_w0p74_l0p13 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 ng=1\n" in text
    assert "nP0 Y A VDD VDD katto_lv_pmos_w1p12_l0p13 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 ng=1\n" in text
    assert "nN1 Z A VSS VSS katto_lv_nmos_w1p48_ng2_l0p13 ad=2.812e-13 as=4.736e-13 pd=3.24e-06 ps=6.48e-06 ng=2\n" in text
    assert "R1 Y Z 1k" in text

    # the card of each geometry carries its own VT, type, W and L
    nmos, pmos, fingers = (card_of(text, f"katto_{name}") for name in
                           ("lv_nmos_w0p74_l0p13", "lv_pmos_w1p12_l0p13", "lv_nmos_w1p48_ng2_l0p13"))
    assert "type=1 " in nmos and " vt=0.51 " in nmos and "w=7.4e-07" in nmos and "l=1.3e-07" in nmos
    assert "type=-1 " in pmos and " vt=0.46 " in pmos and "w=1.12e-06" in pmos
    assert " vt=0.52 " in fingers and "w=1.48e-06" in fingers
    assert f"beta={katto.thermal_beta(25)!r}" in nmos

    # and the charge constants of its type with its own step 1 VT
    assert "qvt=0.56 " in nmos and "dl=6.9e-08 " in nmos and "qgamma=0.22 " in nmos
    assert "qvt=0.51 " in pmos and "dl=8e-08 " in pmos and "qgamma=0.4 " in pmos
    assert "qvt=0.5700000000000001 " in fingers and "dl=6.9e-08 " in fingers
    for card in (nmos, pmos, fingers):
        assert all(f" {name}=" in card for name in ("cov", "cfr", "cjb", "mjs", "esat", "onset", "centroid"))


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
    ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1", "instance XN0 has no ad, as, pd, ps"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ad=2.516e-13 as=2.516e-13 pd=2.16e-06", "instance XN0 has no ps"),
])
def test_garbled_line_fails(tmp_path, line, message):
    text = f".subckt cell_c Y A VDD VSS\n{line}\n.ends\n"
    print(f"{line!r} must raise '{message}'")
    with pytest.raises(substitute.SubstituteError, match=message):
        substitute.substitute(netlist(tmp_path, text), ["cell_c"], models(tmp_path))


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_missing_or_garbled_charge_file_fails(tmp_path, device):
    folder = write_models(tmp_path)
    path = folder / f"charge-{device}.json"
    path.unlink()
    with pytest.raises(substitute.SubstituteError, match=f"charge file {path} does not exist") as raised:
        substitute.Models(folder)
    print(f"missing: {raised.value}")

    path.write_text(json.dumps({"constants": dict(CHARGES[device], cov="abc")}))
    with pytest.raises(substitute.SubstituteError, match=f"charge file {path} is unreadable") as raised:
        substitute.Models(folder)
    print(f"garbled: {raised.value}")

    path.write_text(json.dumps({"constants": {key: value for key, value in CHARGES[device].items() if key != "mjs"}}))
    with pytest.raises(substitute.SubstituteError, match="mjs"):
        substitute.Models(folder)


def test_set_without_step_one_threshold_fails(tmp_path):
    folder = write_models(tmp_path)
    path = folder / "sg13_lv_pmos.json"
    data = json.loads(path.read_text())
    del data["geometries"][0]["four_step"]
    path.write_text(json.dumps(data))
    with pytest.raises(substitute.SubstituteError, match="lv_pmos_w1p12_l0p13 has no four_step vt") as raised:
        substitute.Models(folder)
    print(raised.value)


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(substitute.SubstituteError, match="no complete subcircuit"):
        substitute.substitute(netlist(tmp_path), ["cell_z"], models(tmp_path))
    with pytest.raises(substitute.SubstituteError, match="does not exist"):
        substitute.substitute(tmp_path / "absent.spice", ["cell_a"], models(tmp_path))
    with pytest.raises(substitute.SubstituteError, match="does not exist"):
        substitute.Models(tmp_path / "nomodels")


def field(text, name, key):
    card = card_of(text, name)
    return float(card.split(f" {key}=")[1].split()[0])


def test_steps_of_current_and_charge(tmp_path):
    """A current step scales mu0 alone; a charge step scales Cox and the linear charge constants and keeps Cox mu0."""
    plain = substitute.substitute(netlist(tmp_path), ["cell_a"], models(tmp_path))
    folder = tmp_path / "models"
    current = substitute.substitute(netlist(tmp_path), ["cell_a"], substitute.Models(folder, current=1.01))
    charge = substitute.substitute(netlist(tmp_path), ["cell_a"], substitute.Models(folder, charge=1.01))
    name = "katto_lv_nmos_w0p74_l0p13"
    for key in ("mu0", "cox", "cov", "cjb", "vt", "theta"):
        print(f"{key}: {field(plain, name, key):.6g}, current step {field(current, name, key):.6g}, "
              f"charge step {field(charge, name, key):.6g}")
    assert field(current, name, "mu0") == pytest.approx(1.01 * field(plain, name, "mu0"), rel=1e-12)
    assert field(current, name, "cox") == field(plain, name, "cox")
    assert field(charge, name, "cox") == pytest.approx(1.01 * field(plain, name, "cox"), rel=1e-12)
    assert field(charge, name, "cox") * field(charge, name, "mu0") == pytest.approx(
        field(plain, name, "cox") * field(plain, name, "mu0"), rel=1e-12)
    for key in substitute.LINEAR_CHARGES:
        assert field(charge, name, key) == pytest.approx(1.01 * field(plain, name, key), rel=1e-12)
    assert field(charge, name, "vt") == field(plain, name, "vt")
