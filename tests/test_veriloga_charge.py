"""Charges of the compiled compact model"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from afring.cell import substitute
from afring.device import charge, extract, katto, playback, sweep
from afring.spice import kit as kits, runner

CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e6

# The AC run gives exact derivatives, so the difference is the round-off of charge.py's central differences of 10 uV,
# about 1e-16 |Q| / (2e-5 V C) = 1e-11 at these biases.
TOLERANCE = 1e-9
VDD = 1.2

# Charge constants close to those of a tt fit, and the step 1 VT of the inverter geometries
NMOS_CHARGES = {"dl": 6.9e-8, "dvt": -0.166, "n": 1.116, "onset": 0.045, "centroid": 0.114, "dibl": -0.017,
                "gamma": 0.217, "esat": 2.38e7, "cov": 2.93e-10, "cov_bias": 1.8e-10, "vov": -0.362, "wov": 0.583,
                "cfr": 2.0e-10, "cjb": 1.03e-3, "vj": 0.671, "mjb": 0.313, "cjs": 2.39e-11, "mjs": 0.272,
                "vt": 0.56}
PMOS_CHARGES = {"dl": 7.96e-8, "dvt": -0.085, "n": 1.187, "onset": 0.0553, "centroid": 0.0339, "dibl": 0.0347,
                "gamma": 0.402, "esat": 3.74e8, "cov": 2.57e-10, "cov_bias": 1.69e-10, "vov": -0.467, "wov": 0.436,
                "cfr": 9.63e-11, "cjb": 8.72e-4, "vj": 0.933, "mjb": 0.469, "cjs": 3.29e-11, "mjs": 0.175,
                "vt": 0.477}

# Current sets as in tests/test_veriloga.py, and the diffusions of the devices of sg13g2_inv_1
BETA = katto.thermal_beta(25)
DEVICES = {
    "nmos": dict(polarity=1, name="lv_nmos_w0p74_l0p13", device=katto.Device(0.74e-6, 0.13e-6, 0.0127, BETA),
                 p=dict(vt=0.56, theta=0.3, b=0.6, mu0=0.03, delta=0.1, eta=1.4, b0=2.0, b1=0.3, gamma=0.35, phi=1.0),
                 charges=NMOS_CHARGES, diffusions=dict(ad=2.516e-13, as_=2.516e-13, pd=2.16e-6, ps=2.16e-6)),
    "pmos": dict(polarity=-1, name="lv_pmos_w1p12_l0p13", device=katto.Device(1.12e-6, 0.13e-6, 0.0122, BETA),
                 p=dict(vt=0.48, theta=0.36, b=0.21, mu0=0.008, delta=0.2, eta=1.5, b0=1.3, b1=2.7, gamma=0.3, phi=0.9),
                 charges=PMOS_CHARGES, diffusions=dict(ad=3.808e-13, as_=3.808e-13, pd=2.92e-6, ps=2.92e-6)),
}

# Biases in the device's own magnitudes (VG, VD, VS, VB) and the figures compared at each
BIASES = {
    "off": ((0.0, 0.0, 0.0, 0.0), ("cgg", "cgd", "cgs")),
    "on": ((1.2, 0.0, 0.0, 0.0), ("cgg", "cgd", "cgs")),
    "saturation": ((1.2, 1.2, 0.0, 0.0), ("cgg", "cgd", "cgs", "cdg")),
    "exchanged": ((1.2, 0.0, 1.2, 0.0), ("cgg", "cgd", "cgs")),
    "junction": ((0.0, 0.8, 0.0, 0.0), ("cbd", "cbs")),
}


def instance(values, diffusions):
    return charge.Instance(values["device"].width, values["device"].length, 1, diffusions["ad"], diffusions["as_"],
                           diffusions["pd"], diffusions["ps"], values["charges"]["vt"], values["device"].cox)


def written_capacitances(values, bias, diffusions):
    """charge.py's capacitances at the signed node voltages, through the PMOS mirror."""
    polarity = values["polarity"]

    def signed(c, device, *voltages):
        return charge.signed_charges(c, device, polarity, *voltages)

    signed_bias = [polarity * v for v in bias]
    found = charge.capacitances(values["charges"], instance(values, diffusions), *signed_bias, charge=signed)
    return {figure: float(value) for figure, value in found.items()}


def compiled_capacitances(values, bias, diffusions, folder):
    """Capacitances of the compiled model from the imaginary parts of the small-signal currents at FREQUENCY."""
    polarity = values["polarity"]
    p = extract.with_a_sub(values["p"], values["device"])
    card = playback.card("katto", p, values["device"], polarity, values["charges"])
    words = f"ad={float(diffusions['ad'])!r} as={float(diffusions['as_'])!r} " \
            f"pd={float(diffusions['pd'])!r} ps={float(diffusions['ps'])!r} ng=1"
    vg, vd, vs, vb = (float(polarity * v) for v in bias)
    deck = (CASES / "katto_charge_ac.cir").read_text().format(
        card=card, diffusions=words, vg=vg, vd=vd, vs=vs, vb=vb, frequency=FREQUENCY, osdi=playback.COMPILED.resolve())
    plot = runner.run(kits.Kit(), folder, deck, ["capacitance.raw"])["capacitance.raw"][0]
    log = (Path(folder) / "ngspice.log").read_text()
    assert "unrecognized parameter" not in log, log

    # i(v) flows into the source from the device side, so the current into a terminal is -i(v)
    omega = 2 * math.pi * float(plot["frequency"][0].real)
    assert omega == pytest.approx(2 * math.pi * FREQUENCY, rel=1e-12)

    def susceptance(name):
        return float(plot[name][0].imag) / omega

    return {"cgg": -susceptance("i(vg_g)"), "cgd": susceptance("i(vg_d)"), "cgs": susceptance("i(vg_s)"),
            "cdg": susceptance("i(vd_g)"), "cbd": susceptance("i(vb_d)"), "cbs": susceptance("i(vb_s)")}


def differences(compiled, written, figures):
    return {figure: compiled[figure] / written[figure] - 1 for figure in figures}


@pytest.mark.parametrize("bias", BIASES)
@pytest.mark.parametrize("name", DEVICES)
def test_compiled_capacitances_match_charge_model(name, bias, tmp_path):
    """Cgg, Cgd, Cgs (and Cdg, or Cbd and Cbs at reverse bias) of an AC run against charge.capacitances."""
    values = DEVICES[name]
    voltages, figures = BIASES[bias]
    compiled = compiled_capacitances(values, voltages, values["diffusions"], tmp_path)
    written = written_capacitances(values, voltages, values["diffusions"])
    found = differences(compiled, written, figures)
    for figure, difference in found.items():
        print(f"{name} {bias:>10} {figure}: compiled {compiled[figure]:.9e} F, charge.py {written[figure]:.9e} F, "
              f"difference {difference:+.2e}")
    assert all(written[figure] > 0 for figure in figures)
    assert max(abs(difference) for difference in found.values()) < TOLERANCE


def test_exchanged_bias_mirrors_saturation(tmp_path):
    """With VD < VS the model needs no exchange of its own: Cgd there is Cgs of the mirrored saturation bias."""
    values = DEVICES["nmos"]
    saturation = compiled_capacitances(values, BIASES["saturation"][0], values["diffusions"], tmp_path / "saturation")
    exchanged = compiled_capacitances(values, BIASES["exchanged"][0], values["diffusions"], tmp_path / "exchanged")
    print(f"Cgs at saturation {saturation['cgs']:.9e} F, Cgd exchanged {exchanged['cgd']:.9e} F; "
          f"Cgd at saturation {saturation['cgd']:.9e} F, Cgs exchanged {exchanged['cgs']:.9e} F")
    assert exchanged["cgd"] == pytest.approx(saturation["cgs"], rel=TOLERANCE)
    assert exchanged["cgs"] == pytest.approx(saturation["cgd"], rel=TOLERANCE)
    assert abs(saturation["cgs"] / saturation["cgd"] - 1) > 0.1


def test_instance_diffusions_reach_the_junctions(tmp_path):
    """An instance without its diffusions loses the junction capacitance, which the comparison must catch."""
    values = DEVICES["nmos"]
    voltages = BIASES["junction"][0]
    bare = dict(ad=0.0, as_=0.0, pd=0.0, ps=0.0)
    compiled = compiled_capacitances(values, voltages, bare, tmp_path)
    written = written_capacitances(values, voltages, values["diffusions"])
    found = differences(compiled, written, ("cbd", "cbs"))
    print(f"without diffusions: Cbd compiled {compiled['cbd']:.3e} F against {written['cbd']:.3e} F, differences {found}")
    assert max(abs(difference) for difference in found.values()) > 1000 * TOLERANCE


# Cards and charge files

def test_card_writes_the_charge_set_under_its_own_names():
    values = DEVICES["pmos"]
    charges = {key: np.float64(value) for key, value in values["charges"].items()}
    card = playback.card("katto", extract.with_a_sub(values["p"], values["device"]), values["device"], -1, charges)
    print(card)
    fields = dict(re.findall(r"(\w+)=(\S+)", card))
    assert "np.float64" not in card
    assert (fields["qvt"], fields["qgamma"], fields["gamma"], fields["dl"], fields["mjs"]) == (
        "0.477", "0.402", "0.3", "7.96e-08", "0.175")


@pytest.mark.parametrize("change, message", [(dict(drop="vt"), "charge set has no vt"),
                                             (dict(drop="gamma"), "charge set has no gamma"),
                                             (dict(cov=float("inf")), "cov is inf"),
                                             (dict(esat="2e7x"), "esat")])
def test_card_refuses_a_bad_charge_set(change, message):
    values = DEVICES["nmos"]
    charges = dict(values["charges"])
    charges.pop(change.pop("drop", None), None)
    charges.update(change)
    with pytest.raises(playback.CardError, match=message) as raised:
        playback.card("katto", extract.with_a_sub(values["p"], values["device"]), values["device"], 1, charges)
    print(f"refused: {raised.value}")


def test_charge_set_reads_constants_and_step_one_threshold(tmp_path):
    folder = inverter_models(tmp_path / "models")
    for name, values in DEVICES.items():
        geometry = sweep.Geometry(f"sg13_lv_{name}", *(1.12, 0.13) if name == "pmos" else (0.74, 0.13))
        found = playback.charge_set(folder, geometry)
        print(f"{geometry.name}: {found}")
        assert found == values["charges"]

    with pytest.raises(KeyError, match="holds no lv_nmos_w0p42_l0p13"):
        playback.charge_set(folder, sweep.Geometry("sg13_lv_nmos", 0.42, 0.13))


@pytest.mark.parametrize("damage, message", [
    ("charge-sg13_lv_nmos.json", "charge file .*charge-sg13_lv_nmos.json does not exist"),
    ("sg13_lv_nmos.json", "model file .*sg13_lv_nmos.json does not exist"),
    ("garbled charge", "charge file .*charge-sg13_lv_nmos.json is unreadable"),
    ("garbled model", "model file .*sg13_lv_nmos.json is unreadable"),
])
def test_charge_set_refuses_missing_or_garbled_files(tmp_path, damage, message):
    folder = inverter_models(tmp_path / "models")
    if damage.startswith("garbled"):
        path = folder / ("charge-sg13_lv_nmos.json" if damage == "garbled charge" else "sg13_lv_nmos.json")
        path.write_text(path.read_text()[:-10])
    else:
        (folder / damage).unlink()
    with pytest.raises(playback.CardError, match=message) as raised:
        playback.charge_set(folder, sweep.Geometry("sg13_lv_nmos", 0.74, 0.13))
    print(f"{damage}: {raised.value}")


# Transient of one substituted inverter

def inverter_models(folder):
    """A models folder with the two inverter geometries and the charge constants of each type."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, values in DEVICES.items():
        device = f"sg13_lv_{name}"
        p = extract.with_a_sub(values["p"], values["device"])
        entry = {"name": values["name"], "refined": p, "four_step": {"vt": values["charges"]["vt"]}}
        data = {"device": device, "temp": 25.0, "cox_f_per_m2": values["device"].cox, "geometries": [entry]}
        (folder / f"{device}.json").write_text(json.dumps(data))
        constants = {key: value for key, value in values["charges"].items() if key != "vt"}
        (folder / f"charge-{device}.json").write_text(json.dumps({"device": device, "constants": constants}))
    return folder


def test_substituted_inverter_swings_rail_to_rail(tmp_path):
    kit = kits.Kit()
    netlist = kit.folder / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = substitute.substitute(netlist, ["sg13g2_inv_1"], substitute.Models(inverter_models(tmp_path / "models")))
    print(cells)
    assert cells.count("katto_mos") == 2 and " ad=2.516e-13 " in cells and " ps=2.92e-06 " in cells

    cell_path = tmp_path / "cells.spice"
    cell_path.write_text(cells)
    deck = (CASES / "katto_inverter_ramp.cir").read_text().format(
        cells=f'.include "{cell_path}"', vdd=VDD, osdi=playback.COMPILED.resolve())
    plot = runner.run(kit, tmp_path / "run", deck, ["ramp.raw"])["ramp.raw"][0]
    time, vin, vout = (np.asarray(plot[name], float) for name in ("time", "v(in)", "v(out)"))
    print(f"{time.size} points to {time[-1] * 1e12:.0f} ps; output from {vout.min():.6f} V to {vout.max():.6f} V")
    assert time.size > 100 and np.all(np.isfinite(vout))
    assert np.max(np.diff(time)) <= 1.0001e-12

    # settle at both rails before each input edge
    low_input = vin < 1e-9
    high_input = vin > VDD - 1e-9
    assert low_input.any() and high_input.any()
    print(f"output with the input low: {vout[low_input].min():.6f} V, with the input high: {vout[high_input].max():.6f} V")
    assert vout.max() > 0.99 * VDD and vout.min() < 0.01 * VDD
    assert vout[high_input][-1] < 0.01 * VDD and vout[low_input][-1] > 0.99 * VDD
