"""Charge model and C-V run tests"""

import dataclasses
import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from afring import cli
from afring.device import charge, cv, sweep
from afring.spice import kit as kits, raw, runner

CASES = Path(__file__).parent / "cases"
DEVICES = Path(__file__).resolve().parent.parent / "signoff" / "devices.spice"

# representative constants of an NMOS at L = 0.13 um, near those of a tt fit
CONSTANTS = {"dl": 6.9e-8, "dvt": -0.166, "n": 1.116, "onset": 0.045, "centroid": 0.114, "dibl": -0.017, "gamma": 0.217,
             "esat": 2.38e7, "cov": 2.93e-10, "cov_bias": 1.8e-10, "vov": -0.362, "wov": 0.583, "cfr": 2.0e-10,
             "cjb": 1.03e-3, "vj": 0.671, "mjb": 0.313, "cjs": 2.39e-11, "mjs": 0.272}
NMOS = charge.Instance(0.74e-6, 0.13e-6, 1, 2.516e-13, 2.516e-13, 2.16e-6, 2.16e-6, 0.56, 0.0127)


def share(c, instance, vg, vd):
    """Drain share of the channel charge."""
    _, drain, source, _ = charge.intrinsic(c, instance, vg, vd, 0.0, 0.0)
    return drain / (drain + source)


# charges

@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_conservation(polarity):
    rng = np.random.default_rng(7)
    bias = polarity * rng.uniform(-0.4, 1.5, (4, 2000))
    charges = charge.signed_charges(CONSTANTS, NMOS, polarity, *bias)
    scale = np.max(np.abs(charges))
    total = np.abs(sum(charges)).max()
    print(f"polarity {polarity:+d}: largest |qg + qd + qs + qb| {total:.3g} C against charges up to {scale:.3g} C")
    assert total < 1e-12 * scale


def test_partition_at_zero_drain():
    vg = np.linspace(-0.2, 1.32, 77)
    shares = share(CONSTANTS, NMOS, vg, 0.0)
    print(f"drain share at VD = 0 from VG -0.2 to 1.32 V: {shares.min():.12f} to {shares.max():.12f}")
    assert np.abs(shares - 0.5).max() < 1e-9


def test_partition_in_deep_saturation():
    # Velocity saturation keeps charge at the drain end of a short channel, so take it away to see the long-channel limit.
    long_channel = dict(CONSTANTS, esat=1e12)
    deep = share(long_channel, NMOS, 1.32, np.array([1.32, 2.0, 3.0]))
    print(f"drain share in deep saturation without velocity saturation: {deep}")
    assert np.abs(deep - 0.4).max() < 0.01

    # check that velocity saturation raises it, and that a small drain voltage stays near 1/2
    short = share(CONSTANTS, NMOS, 1.2, 1.2)
    near = share(CONSTANTS, NMOS, 1.2, 0.01)
    print(f"with esat {CONSTANTS['esat']:g} V/m: {short:.4f} at VG = VD = 1.2 V, {near:.4f} at VD = 10 mV")
    assert 0.4 < short < 0.5
    assert abs(near - 0.5) < 0.01


def test_source_drain_symmetry():
    rng = np.random.default_rng(3)
    vg, vd, vs = rng.uniform(-0.2, 1.4, (3, 500))
    forward = charge.charges(CONSTANTS, NMOS, vg, vd, vs, 0.0)
    reverse = charge.charges(CONSTANTS, NMOS, vg, vs, vd, 0.0)
    difference = max(np.abs(forward[1] - reverse[2]).max(), np.abs(forward[2] - reverse[1]).max(),
                     np.abs(forward[0] - reverse[0]).max())
    print(f"exchanging drain and source: largest charge difference {difference:.3g} C")
    assert difference < 1e-12 * np.abs(forward[0]).max()


@pytest.mark.parametrize("vd", [0.0, 1.2])
def test_continuity_across_threshold(vd):
    """A jump in a capacitance keeps its size as the grid is refined, a continuous curve halves its steps."""
    threshold = NMOS.vt + CONSTANTS["dvt"]
    steps = {}
    for step in (4e-4, 2e-4):
        vg = np.arange(threshold - 0.3, threshold + 0.3, step)
        values = charge.capacitances(CONSTANTS, NMOS, vg, vd, 0.0, 0.0)
        steps[step] = {name: np.abs(np.diff(values[name])).max() for name in ("cgg", "cgs", "cgd", "cdg")}
    for name in ("cgg", "cgs", "cgd", "cdg"):
        ratio = steps[2e-4][name] / steps[4e-4][name]
        print(f"VD = {vd} V, {name}: largest step {steps[4e-4][name]:.3g} F at 0.4 mV, ratio {ratio:.3f} at 0.2 mV")
        assert 0.4 < ratio < 0.6
        assert steps[4e-4][name] < 2e-3 * NMOS.cox * NMOS.width * NMOS.length


def test_continuity_through_zero_drain():
    steps = {}
    for step in (2e-4, 1e-4):
        vd = np.arange(-0.05, 0.05, step)
        values = charge.capacitances(CONSTANTS, NMOS, 1.0, vd, 0.0, 0.0)
        steps[step] = {name: np.abs(np.diff(values[name])).max() for name in ("cgg", "cgs", "cgd", "cdg")}
    for name, largest in steps[2e-4].items():
        ratio = steps[1e-4][name] / largest
        print(f"VG = 1 V, {name} through VD = 0: largest step {largest:.3g} F, ratio {ratio:.3f} when halved")
        assert 0.4 < ratio < 0.6


def test_cgg_by_hand():
    """Cgg at VD = VS = VB = 0 from the equations of the guide, with the math module only. The two channel ends lie
    half the pinch rounding below and above the source, and each takes half the charge."""
    c, vg = CONSTANTS, 1.2
    sig = lambda x: 1 / (1 + math.exp(-x))
    softplus = lambda x: math.log1p(math.exp(x))
    threshold = NMOS.vt + c["dvt"]

    # average the charge and its slope over the two ends
    q = dq = 0.0
    for end in (-0.5 * charge.PINCH_ROUNDING, 0.5 * charge.PINCH_ROUNDING):
        u = (vg - threshold - c["n"] * end) / c["onset"]
        r = c["onset"] * softplus(u) + charge.CHARGE_FLOOR
        q += 0.5 * (r - c["centroid"] * math.log1p(r / c["centroid"]) + charge.CHARGE_FLOOR)
        dq += 0.5 * sig(u) * r / (r + c["centroid"])

    flat_band = threshold - charge.SURFACE_POTENTIAL - c["gamma"] * math.sqrt(charge.SURFACE_POTENTIAL)
    y = vg - flat_band - q
    rounding = charge.ACCUMULATION_ROUNDING
    positive = rounding * softplus(y / rounding)
    ddep = sig(y / rounding) / math.sqrt(1 + 4 * positive / c["gamma"] ** 2) + 1 - sig(y / rounding)
    ceff = NMOS.cox * NMOS.width * (NMOS.length - c["dl"])
    shifted = vg - c["vov"]
    transition = 0.5 * (1 + shifted / math.sqrt(shifted**2 + 4 * c["wov"] ** 2))
    overlap = NMOS.width * (c["cov"] + c["cfr"] + c["cov_bias"] * transition)
    hand = ceff * (dq + ddep * (1 - dq)) + 2 * overlap
    model = float(charge.capacitances(c, NMOS, vg, 0.0, 0.0, 0.0)["cgg"])
    print(f"Cgg at VG = 1.2 V, VD = 0: model {model:.6e} F, by hand {hand:.6e} F")
    assert model == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("terminal", ["cbd", "cbs"])
def test_junction_by_hand(terminal):
    c, reverse = CONSTANTS, 0.6
    bias = (0.0, reverse, 0.0, 0.0) if terminal == "cbd" else (0.0, 0.0, reverse, 0.0)
    area, perimeter = (NMOS.drain_area, NMOS.drain_perimeter) if terminal == "cbd" else (NMOS.source_area, NMOS.source_perimeter)
    hand = (area * c["cjb"] * (1 + reverse / c["vj"]) ** -c["mjb"] + perimeter * c["cjs"] * (1 + reverse / c["vj"]) ** -c["mjs"])
    model = float(charge.capacitances(c, NMOS, *bias)[terminal])
    print(f"{terminal} at {reverse} V reverse bias, VG = 0: model {model:.6e} F, by hand {hand:.6e} F")
    assert model == pytest.approx(hand, rel=1e-5)


# worst-error picker and the held-out split

@pytest.mark.parametrize("errors, position, value", [([0.01, -0.03], 1, -0.03), ([-0.03, 0.01], 0, -0.03),
                                                     ([0.02, 0.019], 0, 0.02), ([0.019, 0.02], 1, 0.02)])
def test_worst(errors, position, value):
    print(f"worst of {errors}: {cv.worst(errors)}")
    assert cv.worst(errors) == (position, value)


@pytest.mark.parametrize("errors", [[], [0.01, float("nan")]])
def test_worst_refuses(errors):
    print(f"worst of {errors} must raise")
    with pytest.raises(cv.ChargeError):
        cv.worst(errors)


def synthetic(geometry, instance, constants, points=12):
    """Points of a geometry made by the model itself, on every sweep group."""
    vg = np.linspace(-0.2, 1.32, points)
    rows = []
    for group, vd in ((cv.GROUPS[0], 0.0), (cv.GROUPS[1], 1.2)):
        for figure in ("cgg", "cgs", "cgd", "cdg"):
            rows.append((group, figure, vg, np.full(points, vd), np.zeros(points)))
    reverse = np.linspace(0, 1.32, points)
    rows.append((cv.GROUPS[3], "cbd", np.zeros(points), reverse, np.zeros(points)))
    rows.append((cv.GROUPS[3], "cbs", np.zeros(points), np.zeros(points), reverse))
    group = np.concatenate([np.full(points, row[0]) for row in rows])
    figure = np.concatenate([np.full(points, charge.FIGURES.index(row[1])) for row in rows])
    vg, vd, vs = (np.concatenate([row[k] for row in rows]) for k in (2, 3, 4))
    values = cv.model_values(constants, instance, [vg, vd, vs, 0 * vg], figure)
    return cv.Table(cv.Points(geometry, group, np.tile(np.arange(points), len(rows)), figure, vg, vd, vs, 0 * vg, values, "synthetic"),
                    instance)


def test_fit_mask():
    seen = synthetic(sweep.Geometry("sg13_lv_nmos", 0.74, 0.13), NMOS, CONSTANTS)
    held = synthetic(sweep.Geometry("sg13_lv_nmos", 0.55, 0.13), dataclasses.replace(NMOS, width=0.55e-6), CONSTANTS)
    mask = cv.fit_mask(seen.points)
    print(f"fit width: {mask.sum()} of {mask.size} points fit, all with even index; held-out width: {cv.fit_mask(held.points).sum()}")
    assert np.all(seen.points.index[mask] % 2 == 0) and np.all(seen.points.index[~mask] % 2 == 1)
    assert not cv.fit_mask(held.points).any()


def test_held_out_never_reaches_the_fit():
    seen = synthetic(sweep.Geometry("sg13_lv_nmos", 0.74, 0.13), NMOS, CONSTANTS)
    held = synthetic(sweep.Geometry("sg13_lv_nmos", 0.55, 0.13), dataclasses.replace(NMOS, width=0.55e-6), CONSTANTS)
    clean, _ = cv.fit([seen, held], evaluations=3)

    # poison every held-out value, which must leave the fit unchanged to the last bit
    poisoned_seen = cv.Table(dataclasses.replace(seen.points, value=np.where(cv.fit_mask(seen.points), seen.points.value, np.nan)),
                             seen.instance)
    poisoned_held = cv.Table(dataclasses.replace(held.points, value=np.full(len(held), np.nan)), held.instance)
    poisoned, _ = cv.fit([poisoned_seen, poisoned_held], evaluations=3)
    print(f"fit after 3 evaluations with the held-out values set to NaN: dl {poisoned['dl']:.6g} m against {clean['dl']:.6g} m")
    assert poisoned == clean


# raw files of the C-V runs

def plots_of(folder):
    return {name: raw.read(Path(folder) / name) for name in cv.RAWS}


@pytest.fixture(scope="module")
def kit():
    return kits.Kit()


@pytest.fixture(scope="module")
def psp(kit, tmp_path_factory):
    """The C-V runs and the ramp runs of the inverter geometries at tt."""
    folder = tmp_path_factory.mktemp("charge")
    header = kit.header("tt", 25)
    include = f'.include "{DEVICES}"'
    geometries = [sweep.Geometry("sg13_lv_nmos", 0.74, 0.13), sweep.Geometry("sg13_lv_pmos", 1.12, 0.13)]
    jobs = [cv.charge_job(geometry, header, include, folder) for geometry in geometries]
    for geometry in geometries:
        s = geometry.polarity
        deck = (CASES / "charge_ramp.cir").read_text().format(
            subckt=geometry.name, header=header, netlist=include, device=f"@n.xop.xm.n{geometry.model}",
            gate=0.8 * s, gate_low=0.7 * s, gate_high=0.9 * s, bias_gate=1.0 * s, drain=1.2 * s, drain_low=1.1 * s,
            drain_high=1.3 * s, source_low=-0.1 * s, source_high=0.1 * s, reverse=0.6 * s, reverse_low=0.5 * s,
            reverse_high=0.7 * s, op_gate=1.2 * s)
        jobs.append((folder / f"{geometry.name}-ramp", deck, ["ramp.raw", "op.raw"]))
    print(f"running the C-V and ramp decks of {', '.join(g.name for g in geometries)} in {folder}")
    plots = runner.run_all(kit, jobs, 2)
    measured = {geometry.type: cv.read_charge(geometry, plot, job[0]) for geometry, plot, job in zip(geometries, plots, jobs)}
    ramps = {geometry.type: plot for geometry, plot in zip(geometries, plots[2:])}
    return types.SimpleNamespace(measured=measured, ramps=ramps, folder=folder, header=header, include=include,
                                 geometries=geometries, jobs=jobs)


def pick(points, figure, group, **bias):
    mask = (points.figure == charge.FIGURES.index(figure)) & (points.group == group)
    for name, value in bias.items():
        mask &= np.abs(getattr(points, name) - value) < 1e-9
    assert mask.sum() == 1
    return float(points.value[mask][0])


@pytest.mark.parametrize("device", ["n", "p"])
def test_ac_against_ramps(psp, device):
    """Each PSP figure of the AC run against the terminal current of a 0.1 V/ns ramp through the same bias."""
    measured, ramp = psp.measured[device], psp.ramps[device]["ramp.raw"][0]
    s = -1 if device == "p" else 1
    slope = s * 0.2 / 2e-9
    middle = int(np.argmin(np.abs(ramp["time"] - 1e-9)))
    current = {name: float(ramp[name][middle]) for name in ("i(vga)", "i(vda)", "i(vgb)", "i(vgc)", "i(vbd)")}

    # take the currents into the sources as the currents out of the device terminals
    pairs = {"Cgg at VG 0.8, VD 0": (-current["i(vga)"] / slope, pick(measured, "cgg", cv.GROUPS[0], vg=0.8)),
             "Cdg at VG 0.8, VD 0": (current["i(vda)"] / slope, pick(measured, "cdg", cv.GROUPS[0], vg=0.8)),
             "Cgd at VG 1.0, VD 1.2": (current["i(vgb)"] / slope, pick(measured, "cgd", cv.GROUPS[1], vg=1.0)),
             "Cgs at VG 1.0, VD 1.2": (current["i(vgc)"] / slope, pick(measured, "cgs", cv.GROUPS[1], vg=1.0)),
             "Cbd at 0.6 V reverse": (current["i(vbd)"] / slope, pick(measured, "cbd", cv.GROUPS[3], vd=0.6))}
    for name, (ramped, ac) in pairs.items():
        print(f"lv_{device}mos {name}: ramp {ramped:.5e} F, AC {ac:.5e} F")
        assert ramped == pytest.approx(ac, rel=5e-3)


@pytest.mark.parametrize("device", ["n", "p"])
def test_cdg_against_psp_operating_point(psp, device):
    """Cdg at VG = VD = 1.2 V without the gate-resistance term, against PSP's own cdg + cgdol."""
    measured = psp.measured[device]
    reported = float(psp.ramps[device]["op.raw"][0]["cdg"][0].real)
    ours = pick(measured, "cdg", cv.GROUPS[1], vg=1.2)
    print(f"lv_{device}mos Cdg at VG = VD = 1.2 V: AC less gm Rg Cgg {ours:.5e} F, PSP operating point {reported:.5e} F, "
          f"Rg {measured.gate_resistance:.1f} ohm, largest term {100 * measured.gate_resistance_term:.1f}% of Cdg")
    assert ours == pytest.approx(reported, rel=2e-3)


@pytest.mark.parametrize("device, width, fingers", [("n", 0.74, 1), ("n", 1.48, 2)])
def test_diffusion_rule_against_psp(kit, psp, tmp_path, device, width, fingers):
    rule = cv.diffusion_rule(kit, f"sg13_lv_{device}mos")
    geometry = sweep.Geometry(f"sg13_lv_{device}mos", width, 0.13, fingers)
    if fingers == 1:
        reported = psp.ramps[device]["op.raw"][0]
    else:
        deck = (CASES / "charge_ramp.cir").read_text().format(
            subckt=geometry.name, header=psp.header, netlist=psp.include, device=f"@n.xop.xm.n{geometry.model}",
            gate=0.8, gate_low=0.7, gate_high=0.9, bias_gate=1.0, drain=1.2, drain_low=1.1, drain_high=1.3, source_low=-0.1,
            source_high=0.1, reverse=0.6, reverse_low=0.5, reverse_high=0.7, op_gate=1.2)
        reported = runner.run(kit, tmp_path / geometry.name, deck, ["ramp.raw", "op.raw"])["op.raw"][0]
    ours = dict(zip(("ad", "as", "pd", "ps"), rule(width * 1e-6, fingers)))
    for name, value in ours.items():
        print(f"{geometry.name} {name}: kit rule {value:.6g}, PSP instance {reported[name][0].real:.6g}")
        assert value == pytest.approx(reported[name][0].real, rel=1e-9)


def test_diffusion_rule_refuses_a_garbled_kit(tmp_path):
    (tmp_path / cv.KIT_LIBRARY).write_text(".subckt sg13_lv_nmos d g s b\n+ w=1u l=1u z1=0.34e-6\n.ends\n")
    print(f"kit file without a diffusion branch in {tmp_path} must raise")
    with pytest.raises(cv.ChargeError, match="diffusion branch"):
        cv.diffusion_rule(types.SimpleNamespace(models=tmp_path), "sg13_lv_nmos")


@pytest.mark.parametrize("edit, message", [("write junction.raw i(vb_jd) i(vb_js) bias_vr", "no junction.raw"),
                                           ("set appendwrite", "ASCII")])
def test_run_without_good_raw(kit, psp, tmp_path, edit, message):
    geometry = psp.geometries[0]
    folder, deck, raws = cv.charge_job(geometry, psp.header, psp.include, tmp_path)
    if message == "ASCII":
        deck = deck.replace(edit, edit + "\nset filetype=ascii")
    else:
        deck = deck.replace(edit, "")
    print(f"C-V deck with '{edit}' changed in {folder} must raise")
    with pytest.raises(runner.RunError, match=message) as caught:
        runner.run(kit, folder, deck, raws)
    print("  ", caught.value)
    assert str(folder) in str(caught.value)


@pytest.mark.parametrize("damage, message", [("drop", "lacks a vector"), ("shift", "not the"), ("sign", "not finite and positive")])
def test_read_refuses_damaged_plots(psp, damage, message):
    geometry, folder = psp.geometries[0], psp.jobs[0][0]
    plots = plots_of(folder)
    if damage == "drop":
        del plots["gate.raw"][3].vectors["i(vg_d)"]
    elif damage == "shift":
        plots["drain.raw"][5].vectors["bias_vd"] = plots["drain.raw"][5].vectors["bias_vd"] + 0.01
    else:
        plots["junction.raw"][2].vectors["i(vb_jd)"] = -plots["junction.raw"][2].vectors["i(vb_jd)"]
    print(f"{damage} in the plots of {folder} must raise")
    with pytest.raises(cv.ChargeError, match=message) as caught:
        cv.read_charge(geometry, plots, folder)
    print("  ", caught.value)
    assert str(folder) in str(caught.value)


# command

def test_command_without_dc_models(tmp_path, capsys):
    print(f"afring charge with an empty model folder {tmp_path} must fail before any run")
    status = cli.main(["charge", "--models", str(tmp_path), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print("  ", message.strip())
    assert status == 1 and str(tmp_path / "tt" / "sg13_lv_nmos.json") in message and "make extract" in message
    assert not (tmp_path / "runs").exists()


def test_command_without_a_threshold(tmp_path, capsys):
    folder = tmp_path / "tt"
    folder.mkdir()
    for model in cv.HELD_OUT_WIDTHS:
        entries = [] if model.endswith("nmos") else [{"name": "lv_pmos_w1_l0p13", "four_step": {"vt": 0.48}}]
        (folder / f"{model}.json").write_text(json.dumps({"cox_f_per_m2": 0.0127, "geometries": entries}))
    print(f"afring charge with DC model files that lack the cell geometries in {folder} must fail")
    status = cli.main(["charge", "--models", str(tmp_path), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print("  ", message.strip())
    assert status == 1 and "no step 1 threshold for lv_nmos_w0p42_l0p13" in message
    assert not (tmp_path / "runs").exists()
