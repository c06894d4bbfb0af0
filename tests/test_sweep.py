"""Device sweep tests."""

from pathlib import Path

import numpy as np
import pytest

from afring.spice import kit as kits
from afring.device import sweep
from afring.spice import runner

DEVICES = Path(__file__).resolve().parent.parent / "signoff" / "devices.spice"
NMOS = sweep.Geometry("sg13_lv_nmos", 0.74, 0.13)
PMOS = sweep.Geometry("sg13_lv_pmos", 1.12, 0.13)

COLUMNS, ROWS = 54, 53
VG = np.round(np.arange(COLUMNS) * sweep.VG_STEP, 12)
VD = np.round(sweep.VD_START + np.arange(ROWS) * sweep.VD_STEP, 12)


# mirroring

def test_mirror_pmos():
    vg, vd, current = sweep.mirror(PMOS, np.array([-0.625]), np.array([-0.325]), np.array([3.2e-5]))
    print(f"PMOS VG -0.625, VD -0.325, i(vd) +3.2e-5 maps to {vg[0]}, {vd[0]}, {current[0]:g}")
    assert PMOS.polarity == -1 and PMOS.type == "p"
    assert (vg[0], vd[0], current[0]) == (0.625, 0.325, 3.2e-5)


def test_mirror_nmos():
    vg, vd, current = sweep.mirror(NMOS, np.array([0.575]), np.array([1.025]), np.array([-7.5e-5]))
    print(f"NMOS VG 0.575, VD 1.025, i(vd) -7.5e-5 maps to {vg[0]}, {vd[0]}, {current[0]:g}")
    assert NMOS.polarity == 1 and NMOS.type == "n"
    assert (vg[0], vd[0], current[0]) == (0.575, 1.025, 7.5e-5)


def test_signed_threshold():
    print(f"VT 0.42 on mirrored data: PMOS {sweep.signed_threshold(PMOS, 0.42)}, NMOS {sweep.signed_threshold(NMOS, 0.42)}")
    assert sweep.signed_threshold(PMOS, 0.42) == -0.42
    assert sweep.signed_threshold(NMOS, 0.42) == 0.42


# read_dc on stand-in plots

def magnitude(vg, vd):
    """A smooth positive drain current with a distinct value at every bias."""
    return 1e-12 * np.exp(vg / 0.08) * (1 - np.exp(-vd / 0.026)) + 1e-4 * np.maximum(vg - 0.4, 0) * vd


def plots(geometry):
    s = geometry.polarity
    vd_lin = np.full(COLUMNS, sweep.VD_LIN)
    lin = {"v(g)": s * VG, "v(d)": s * vd_lin, "i(vd)": -s * magnitude(VG, vd_lin)}

    # VG runs fastest in the nested sweep
    vg_out, vd_out = np.tile(VG, ROWS), np.repeat(VD, COLUMNS)
    out = {"v(g)": s * vg_out, "v(d)": s * vd_out, "i(vd)": -s * magnitude(vg_out, vd_out)}
    return {"lin.raw": [lin], "out.raw": [out]}


@pytest.mark.parametrize("geometry", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_read_dc_grid(geometry):
    measured = sweep.read_dc(geometry, plots(geometry), "fake")
    print(f"{geometry.name}: VG {measured.vg[0]}..{measured.vg[-1]}, VD {measured.vd[:3]}..{measured.vd[-1]}, "
          f"current {measured.current.shape}")
    np.testing.assert_allclose(measured.vg, VG, atol=1e-12)
    np.testing.assert_allclose(measured.vd, np.r_[sweep.VD_LIN, VD], atol=1e-12)
    assert measured.current.shape == (ROWS + 1, COLUMNS)
    assert measured.current.min() > 0

    # check one bias point away from both ends, so a transposed grid cannot match
    row = int(np.argmin(np.abs(measured.vd - 0.325)))
    column = int(np.argmin(np.abs(measured.vg - 0.625)))
    print(f"  I(VG 0.625, VD 0.325) = {measured.current[row, column]:.6e}, expect {magnitude(0.625, 0.325):.6e}")
    assert measured.current[row, column] == pytest.approx(magnitude(0.625, 0.325), rel=1e-12)
    np.testing.assert_allclose(measured.current[0], magnitude(VG, sweep.VD_LIN), rtol=1e-12)

    # check the device sign on the signed VT line
    assert np.all(np.sign(measured.signed_vg[1:]) == geometry.polarity)
    assert np.all(np.sign(measured.signed_lin) == geometry.polarity)


def garble(geometry, change):
    data = plots(geometry)
    lin, out = data["lin.raw"][0], data["out.raw"][0]
    change(lin, out, geometry.polarity)
    return data


def drop_last(plot):
    for name in plot:
        plot[name] = plot[name][:-1]


def transpose(plot, s):
    # VD running fastest instead of VG
    plot["v(g)"] = s * np.repeat(VG, ROWS)
    plot["v(d)"] = s * np.tile(VD, COLUMNS)


def put(plot, name, index, value):
    plot[name] = plot[name].copy()
    plot[name][index] = value


GARBLED = {
    "out short by a point": (lambda lin, out, s: drop_last(out), "points"),
    "lin short by a point": (lambda lin, out, s: drop_last(lin), "points"),
    "out with VD fastest": (lambda lin, out, s: transpose(out, s), "grid"),
    "out VG off by 1 mV": (lambda lin, out, s: out.update({"v(g)": out["v(g)"] + s * 0.001}), "grid"),
    "out VD starts a step late": (lambda lin, out, s: out.update({"v(d)": out["v(d)"] + s * sweep.VD_STEP}), "grid"),
    "VG of the wrong sign": (lambda lin, out, s: (lin.update({"v(g)": -lin["v(g)"]}), out.update({"v(g)": -out["v(g)"]})), "grid"),
    "current of the wrong sign": (lambda lin, out, s: (lin.update({"i(vd)": -lin["i(vd)"]}), out.update({"i(vd)": -out["i(vd)"]})), "not positive"),
    "zero current at full gate": (lambda lin, out, s: put(out, "i(vd)", 7 * COLUMNS - 1, 0.0), "not positive"),
    "NaN current in out": (lambda lin, out, s: put(out, "i(vd)", 300, np.nan), "not finite"),
    "NaN current in lin": (lambda lin, out, s: put(lin, "i(vd)", 20, np.nan), "not finite"),
}


@pytest.mark.parametrize("geometry", [NMOS, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("case", GARBLED)
def test_read_dc_refuses_garbled(geometry, case):
    change, message = GARBLED[case]
    print(f"{geometry.name}: {case} must raise '{message}'")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_dc(geometry, garble(geometry, change), "fake")


def test_read_dc_refuses_wrong_lin_drain():
    data = garble(PMOS, lambda lin, out, s: lin.update({"v(d)": s * np.full(COLUMNS, 0.05)}))
    print("PMOS VT line at VD 0.05 V instead of 0.02 V must raise")
    with pytest.raises(sweep.SweepError):
        sweep.read_dc(PMOS, data, "fake")


def test_read_dc_refuses_wrong_step_in_both():
    def shrink(lin, out, s):
        lin["v(g)"] = lin["v(g)"] * 0.8
        out["v(g)"] = out["v(g)"] * 0.8
    data = garble(NMOS, shrink)
    print("NMOS sweep on a 20 mV VG step in both raw files must raise")
    with pytest.raises(sweep.SweepError):
        sweep.read_dc(NMOS, data, "fake")


# devices netlist

def test_read_signoff_netlist():
    swept, cox = sweep.read_netlist(DEVICES)
    table_swept, table_cox = sweep.table()
    fingered = [g.name for g in swept if g.fingers > 1]
    print(f"{DEVICES.name}: {len(swept)} swept against {len(table_swept)} in the table, "
          f"Cox devices {[g.name for g in cox]}, fingered {fingered}")
    assert swept == table_swept
    assert cox == table_cox
    assert {g.type for g in swept} == {"n", "p"}
    assert {(g.model, g.width, g.length) for g in cox} == {("sg13_lv_nmos", 5.0, 5.0), ("sg13_lv_pmos", 5.0, 5.0)}
    assert NMOS in swept and PMOS in swept


@pytest.mark.parametrize("relative", [False, True], ids=["absolute", "relative"])
def test_read_netlist_follows_include(tmp_path, relative):
    if relative:
        (tmp_path / "lib").mkdir()
        (tmp_path / "lib" / "devices.spice").write_text(DEVICES.read_text())
        target = "lib/devices.spice"
    else:
        target = str(DEVICES)
    top = tmp_path / "top.spice"
    top.write_text(f'* wrapper\n.include "{target}"\n')
    swept, cox = sweep.read_netlist(top)
    print(f"include {target}: {len(swept)} swept, {len(cox)} Cox")
    assert (swept, cox) == sweep.read_netlist(DEVICES)


SUBCIRCUIT = ".subckt {name} d g s b\nxm d g s b sg13_lv_nmos {sizes} ng=1\n.ends\n"


@pytest.mark.parametrize("text, message", [
    ("* nothing here\nr1 a b 1k\n", "no device subcircuit"),
    (".subckt afring_devices g s b\nx0 d0 g s b lv_nmos_w0p74_l0p13\n.ends\n", "no device subcircuit"),
    (SUBCIRCUIT.format(name="lv_nmos_w0p74_l0p13", sizes="w=0.74u l=0.18u"), "holds lv_nmos_w0p74_l0p18"),
    (SUBCIRCUIT.format(name="lv_nmos_w0p74_l0p13", sizes="w=0.74q l=0.13u"), "no readable"),
    (SUBCIRCUIT.format(name="lv_nmos_w0p74_l0p13", sizes="w=0.74u"), "no readable"),
    ('.include "absent.spice"\n', "does not exist"),
])
def test_read_netlist_refuses_bad_file(tmp_path, text, message):
    path = tmp_path / "checks_devices.spice"
    path.write_text(text)
    print(f"netlist {text.splitlines()[0]!r} must raise '{message}'")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_netlist(path)


def test_read_netlist_missing_file(tmp_path):
    print("missing netlist must raise")
    with pytest.raises(sweep.SweepError, match="does not exist"):
        sweep.read_netlist(tmp_path / "absent.spice")


# second simulation at held-out points

OP_DECK = """* afring held-out point of {subckt}
{header}
{netlist}
xdut d g 0 0 {subckt}
vg g 0 {vg}
vd d 0 {vd}
.control
set num_threads=1
op
write op.raw i(vd)
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return kits.Kit()


@pytest.mark.parametrize("geometry, vg, vd", [(PMOS, 0.625, 0.325), (NMOS, 0.575, 1.025)], ids=["pmos", "nmos"])
def test_sweep_matches_operating_point(kit, tmp_path, geometry, vg, vd):
    header = kit.header("tt", 25)
    include = f'.include "{DEVICES}"'

    # sweep the whole grid
    folder, deck, raws = sweep.dc_job(geometry, header, include, tmp_path)
    print(f"sweep {geometry.name} in {folder}")
    measured = sweep.read_dc(geometry, runner.run(kit, folder, deck, raws), folder)
    row = int(np.argmin(np.abs(measured.vd - vd)))
    column = int(np.argmin(np.abs(measured.vg - vg)))
    assert abs(measured.vd[row] - vd) < 1e-9 and abs(measured.vg[column] - vg) < 1e-9
    swept = measured.current[row, column]

    # solve the same bias on its own
    s = geometry.polarity
    deck = OP_DECK.format(subckt=geometry.name, header=header, netlist=include, vg=s * vg, vd=s * vd)
    plot = runner.run(kit, tmp_path / "op", deck, ["op.raw"])["op.raw"][0]
    alone = abs(plot["i(vd)"][0])
    difference = abs(swept - alone) / alone
    print(f"  VG {s * vg} V, VD {s * vd} V: sweep {swept:.9e} A, op {alone:.9e} A, relative difference {difference:.2e}")
    assert difference < 1e-6
