"""Cell-region figure tests"""

import math

import numpy as np
import pytest

import hand
from afring.device import extract, katto, sweep
from afring.spice import netlist as netlist_module, raw

LOW, HIGH = extract.CELL_REGION


# the window and the worst

@pytest.mark.parametrize("order", [1, -1])
def test_region_worst_takes_the_larger_magnitude(order):
    vgt = np.array([-0.20, -0.10])[::order]
    errors = np.array([-0.07, 0.05])[::order]
    worst = extract.region_worst(errors, vgt, vgt + 0.5, np.full(2, 0.6))
    print(f"errors {errors} at VGt {vgt}: worst {worst}")
    assert worst[0] == pytest.approx(0.07) and worst[1] == pytest.approx(-0.20)


def test_region_edges():
    """The window is LOW <= VGt < HIGH: a point just past either edge is not in it, the one on the low edge is."""
    vgt = np.array([LOW - 1e-4, LOW, HIGH - 1e-4, HIGH])
    errors = np.array([0.9, 0.02, 0.03, 0.8])
    worst = extract.region_worst(errors, vgt, vgt, vgt)
    print(f"errors {errors} at VGt {vgt}: worst {worst}")
    assert worst[0] == pytest.approx(0.03)
    worst = extract.region_worst(np.array([0.9, 0.04, 0.03, 0.8]), vgt, vgt, vgt)
    assert worst[0] == pytest.approx(0.04) and worst[1] == LOW


@pytest.mark.parametrize("case", ["no point in the window", "a current not finite", "shapes differ"])
def test_region_refuses_garbled(case):
    vgt, errors = np.array([-0.2, -0.1]), np.array([0.01, 0.02])
    if case == "no point in the window":
        vgt = np.array([-0.4, 0.1])
    elif case == "a current not finite":
        errors = np.array([np.nan, 0.02])
    else:
        errors = np.array([0.01, 0.02, 0.03])
    print(f"{case} must raise")
    with pytest.raises(extract.ExtractError):
        extract.region_worst(errors, vgt, vgt, vgt)


# the figure over the plan's cells

def result(name, held, fit):
    width = float(name.split("_w")[1].split("_")[0].replace("p", "."))
    geometry = sweep.Geometry("sg13_lv_nmos", width, 0.13)
    rows = {bias: {"held": (value, -0.2, 0.35, 0.6), "fit": None if bias == 0.1 else (fit, -0.2, 0.35, 0.6)}
            for bias, value in zip(extract.CELL_BIASES, held)}
    return {"geometry": geometry, "cell_region": rows}


@pytest.mark.parametrize("order", [1, -1])
def test_figure_takes_worst_over_cell_geometries_and_rows(order):
    results = [result("lv_nmos_w0p74_l0p13", (0.10, 0.19, 0.23), 0.15),
               result("lv_nmos_w0p42_l0p13", (0.16, 0.12, 0.11), 0.17),
               result("lv_nmos_w0p55_l0p13", (0.50, 0.50, 0.50), 0.50)][::order]
    cells = {"lv_nmos_w0p74_l0p13": ["sg13g2_inv_1"], "lv_nmos_w0p42_l0p13": ["sg13g2_dfrbp_1"]}
    values = extract.cell_region_figures(results, cells)
    print(values)
    assert values["lv_nmos_cell_region_worst_pct"] == 23.0
    assert values["lv_nmos_cell_region_fit_worst_pct"] == 17.0
    assert values["lv_nmos_cell_geometries"] == 2


def test_figure_refuses_a_cell_geometry_not_swept():
    results = [result("lv_nmos_w0p74_l0p13", (0.10, 0.19, 0.23), 0.15)]
    with pytest.raises(extract.ExtractError, match="lv_nmos_w0p42_l0p13"):
        extract.cell_region_figures(results, {"lv_nmos_w0p42_l0p13": ["sg13g2_dfrbp_1"], "lv_nmos_w0p74_l0p13": ["x"]})


def test_cell_geometries_of_the_inverter(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n"
                       "MX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       "XX1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       "XX2 Y A VDD VDD sg13_lv_pmos\n+ w=1.12u l=0.13u\n.ends\n"
                       ".subckt other Y A VDD VSS\nXX0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    found = sweep.cell_geometries(netlist, ["sg13g2_inv_1"])
    print(found)
    assert found == {"lv_nmos_w0p74_l0p13": ["sg13g2_inv_1"], "lv_pmos_w1p12_l0p13": ["sg13g2_inv_1"]}
    with pytest.raises(netlist_module.NetlistError, match="no complete subcircuit nokit_cell"):
        sweep.cell_geometries(netlist, ["nokit_cell"])


# one figure again by hand from the raw file

def test_cell_region_point_by_hand(inverter_nmos):
    """The worst held-out point of the VSB = 0.1 V row, recomputed from body.raw with the hand evaluation."""
    run, p, device = inverter_nmos, inverter_nmos.p, inverter_nmos.device
    worst, vgt, vg, vd = run.result["cell_region"][0.1]["held"]
    plot = raw.read(run.body_folder / "body.raw")[2 * sweep.BODY_BIASES.index(0.1) + 1]
    assert abs(plot["v(b)"][0] + 0.1) < 1e-12
    index = int(np.argmin(np.abs(plot["v(g)"] - vg) + np.abs(plot["v(d)"] - vd)))
    assert abs(plot["v(g)"][index] - vg) < 1e-9 and abs(plot["v(d)"][index] - vd) < 1e-9
    shift = p["gamma"] * (math.sqrt(p["phi"] + 0.1) - math.sqrt(p["phi"]))
    model = hand.written(dict(p, vt=p["vt"] + shift), device.width, device.length, run.cox, device.beta, vg, vd)
    error = model / -plot["i(vd)"][index] - 1
    row_vt = extract.step_one(run.body[0.1])
    print(f"VSB 0.1 V: worst {100 * worst:.3f}% at VG {vg:.3f} V (VGt {vgt:+.3f} V against {row_vt:.4f} V), VD {vd:.3f} V; "
          f"hand {100 * error:+.3f}%")
    assert LOW <= vgt < HIGH and vgt == pytest.approx(vg - row_vt, abs=1e-9)
    assert abs(abs(error) - worst) < 1e-4
    assert run.result["cell_region"][0.1]["fit"] is None
    assert run.result["cell_region"][0.2]["fit"] is not None and run.result["cell_region"][0.0]["fit"] is not None
