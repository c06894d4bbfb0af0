"""Compiled compact model against the written form"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from afring.cell import substitute
from afring.device import charge, extract, katto, playback, sweep
from afring.spice import kit as kits, runner

BETA = katto.thermal_beta(25)
TOLERANCE = 1e-6

# Sets close to the refined ones of the two inverter devices, with a body factor
NMOS = (katto.Device(0.74e-6, 0.13e-6, 0.0127, BETA),
        dict(vt=0.56, theta=0.3, b=0.6, mu0=0.03, delta=0.1, eta=1.4, b0=2.0, b1=0.3, gamma=0.35, phi=1.0))
PMOS = (katto.Device(1.12e-6, 0.13e-6, 0.0122, BETA),
        dict(vt=0.48, theta=0.36, b=0.21, mu0=0.008, delta=0.2, eta=1.5, b0=1.3, b1=2.7, gamma=0.3, phi=0.9))
DEVICES = {"nmos": (1, "katto_nmos_regions.cir") + NMOS, "pmos": (-1, "katto_pmos_regions.cir") + PMOS}

INSTANCE = re.compile(r"(?m)^n(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+katto\s*$")


def forward(vgs, vds, vsb, p):
    """VGt, VDS and VSB after the exchange of a negative VDS, as katto.written takes them."""
    if vds < 0:
        vgs, vds, vsb = vgs - vds, -vds, vsb + vds
    return vgs - p["vt"] - float(katto.body_shift(p["gamma"], p["phi"], vsb)), vds, vsb


def in_region(region, vgs, vds, vsb, p):
    vgt, channel_vds, _ = forward(vgs, vds, vsb, p)
    strong = BETA * vgt > 2
    vdsat = float(katto.eq10(p["theta"], p["b"], vgt))
    return {"linear": strong and vds > 0 and channel_vds < vdsat,
            "saturation": strong and vds > 0 and channel_vds > vdsat,
            "bridge": abs(BETA * vgt) < 2,
            "weak": BETA * vgt < -2,
            "reverse": strong and vds < 0,
            "body": strong and abs(vsb - 0.3) < 1e-12}[region]


def simulate(deck, card, folder, osdi=playback.COMPILED):
    """Run a region deck of tests/cases and return {region: (VGS, VDS, VSB, drain current)} in the device's own sense."""
    template = Path("tests/cases", deck).read_text()
    text = template.format(card=card, osdi=Path(osdi).resolve())
    plot = runner.run(kits.Kit(), folder, text, ["regions.raw"])["regions.raw"][0]
    log = (Path(folder) / "ngspice.log").read_text()
    assert "unrecognized parameter" not in log, log
    polarity = int(re.search(r"type=(-?1)\b", card)[1])

    def voltage(node):
        return 0.0 if node == "0" else float(plot[f"v({node})"][0])

    points = {}
    for region, drain, gate, source, bulk in INSTANCE.findall(template):
        vg, vd, vs, vb = (voltage(node) for node in (gate, drain, source, bulk))
        current = -float(plot[f"i(v{drain})"][0])
        points[region] = (polarity * (vg - vs), polarity * (vd - vs), polarity * (vs - vb), polarity * current)
    return points


def differences(points, p, device):
    """{region: (compiled current, katto.written current, relative difference)}"""
    found = {}
    for region, (vgs, vds, vsb, current) in points.items():
        written = float(katto.written(p, device, vgs, vds, vsb))
        found[region] = (current, written, current / written - 1)
    return found


def show(label, found):
    for region, (compiled, written, difference) in found.items():
        print(f"{label} {region:>10}: compiled {compiled:+.9e} A, written {written:+.9e} A, difference {difference:+.2e}")


@pytest.mark.parametrize("name", DEVICES)
def test_compiled_model_matches_written_form(name, tmp_path):
    """One operating point in each region, mirrored for the PMOS, agrees with katto.written to 1e-6."""
    polarity, deck, device, values = DEVICES[name]
    p = extract.with_a_sub(values, device)
    print(f"{name}: {deck} with a_sub {p['a_sub']:.4f}, NA {p['na']:.3e} 1/m3")
    points = simulate(deck, playback.card("katto", p, device, polarity), tmp_path)
    assert set(points) == {"linear", "saturation", "bridge", "weak", "reverse", "body"}
    for region, (vgs, vds, vsb, _) in points.items():
        assert in_region(region, vgs, vds, vsb, p), f"{deck}: the {region} point lies outside its region"

    found = differences(points, p, device)
    show(name, found)
    worst = max(abs(difference) for _, _, difference in found.values())
    print(f"{name}: worst relative difference {worst:.2e}")
    assert worst < TOLERANCE


def test_swapped_theta_and_b_is_caught(tmp_path):
    """The NMOS deck with theta and b swapped in the card misses katto.written by far more than the tolerance."""
    polarity, deck, device, values = DEVICES["nmos"]
    p = extract.with_a_sub(values, device)
    swapped = dict(p, theta=p["b"], b=p["theta"])
    found = differences(simulate(deck, playback.card("katto", swapped, device, polarity), tmp_path), p, device)
    show("swapped", found)
    worst = max(abs(difference) for _, _, difference in found.values())
    print(f"theta and b swapped: worst relative difference {worst:.2e}")
    assert worst > 1000 * TOLERANCE


def test_missing_compiled_model_fails(tmp_path):
    """A deck whose compiled model cannot be loaded must fail, never give a current."""
    polarity, deck, device, values = DEVICES["nmos"]
    card = playback.card("katto", extract.with_a_sub(values, device), device, polarity)
    with pytest.raises(runner.RunError) as raised:
        simulate(deck, card, tmp_path, osdi=tmp_path / "missing.osdi")
    print(f"missing model: {raised.value}")


def test_card_names_every_module_parameter():
    """Every model parameter of katto_mos is written, so that none falls back to its default in a model card, and
    every instance parameter is one that the substitution writes on each instance line."""
    source = playback.SOURCE.read_text()
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", source))
    per_instance = set(re.findall(r"\(\*\s*type\s*=\s*\"instance\"[^*]*\*\)\s*parameter\s+(?:real|integer)\s+(\w+)", source))
    device, values = NMOS
    charges = dict({key: start for key, (_, start, *_) in charge.CONSTANTS.items()}, vt=0.56)
    card = playback.card("katto", extract.with_a_sub(values, device), device, 1, charges)
    written = set(re.findall(r"(\w+)=", card))
    print(f"declared {sorted(declared)}, per instance {sorted(per_instance)}")
    assert written == declared - per_instance
    assert per_instance == set(substitute.DIFFUSIONS) | {"ng"}


def test_card_writes_plain_floats_and_turns_the_body_factor_off():
    device, values = NMOS
    p = {key: np.float64(value) for key, value in extract.with_a_sub(values, device).items()}
    card = playback.card("katto", p, device, -1)
    print(card)
    assert "np.float64" not in card and "type=-1 " in card and " bv=0.6 " in card
    assert re.search(rf"a_sub={float(p['a_sub'])!r}(\s|$)", card)

    no_body = {key: value for key, value in p.items() if key not in ("gamma", "phi")}
    card = playback.card("katto", no_body, device, 1)
    assert "gamma=0.0" in card and "phi=" not in card
    assert "phi=" not in playback.card("katto", dict(no_body, gamma=0.0, phi=0.8), device, 1)


@pytest.mark.parametrize("change, message", [
    (dict(polarity=0), "polarity"),
    (dict(drop="a_sub"), "a_sub"),
    (dict(drop="phi"), "phi"),
    (dict(vt=float("nan")), "vt is nan"),
    (dict(eta="1.4x"), "eta"),
])
def test_card_refuses_bad_input(change, message):
    device, values = NMOS
    p = extract.with_a_sub(values, device)
    polarity = change.pop("polarity", 1)
    p.pop(change.pop("drop", None), None)
    p.update(change)
    with pytest.raises(playback.CardError, match=message) as raised:
        playback.card("katto", p, device, polarity)
    print(f"refused: {raised.value}")


@pytest.mark.parametrize("psp, compiled", [([3.0, 1.0, 2.0], [0.25, 1.0, 0.5]), ([1.0, 2.0, 3.0], [1.0, 0.5, 0.25])])
def test_bench_summary_takes_medians_and_psp_over_compiled(psp, compiled):
    """Medians of unequal times in either order, and the ratio in the sense PSP / compiled model."""
    found = playback.summary({"PSP": psp, "compiled model": compiled})
    print(f"PSP {psp}, compiled {compiled}: {found}")
    assert found == (2.0, 0.5, 4.0)


def test_bench_summary_refuses_a_missing_run():
    with pytest.raises(ValueError):
        playback.summary({"PSP": [1.0], "compiled model": []})


def test_refined_set_reads_one_geometry(tmp_path):
    """The set, Cox and temperature of one geometry in a model file; a missing geometry or a garbled file fails."""
    refined = dict(vt=0.5, theta=0.3, b=0.6, mu0=0.03, delta=0.1, eta=1.4, b0=2.0, b1=0.3, na=1.5e24, a_sub=2.7)
    entry = {"name": "lv_nmos_w0p74_l0p13", "refined": refined, "body": {"gamma": 0.35, "phi": 0.9}}
    path = tmp_path / "sg13_lv_nmos.json"
    path.write_text(json.dumps({"temp": 25.0, "cox_f_per_m2": 0.0127, "geometries": [entry]}))
    p, device = playback.refined_set(path, playback.BENCH_GEOMETRY)
    print(p, device)
    assert p == dict(refined, gamma=0.35, phi=0.9)
    assert (device.width, device.length, device.cox, device.beta) == (0.74e-6, 0.13e-6, 0.0127, BETA)

    with pytest.raises(KeyError):
        playback.refined_set(path, sweep.Geometry("sg13_lv_nmos", 0.74, 0.18))
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ValueError):
        playback.refined_set(path, playback.BENCH_GEOMETRY)


def test_startup_job_keeps_the_deck_and_solves_one_point(tmp_path):
    """The start-up run keeps the model loading of the header and drops both sweeps; a deck without .control fails."""
    geometry = playback.BENCH_GEOMETRY
    job = sweep.dc_job(geometry, ".temp 25\n.control\npre_osdi model.osdi\n.endc\n", "", tmp_path / "compiled")
    folder, deck, raws = playback.startup_job(job)
    print(deck)
    assert folder == tmp_path / f"compiled/{geometry.name}-startup" and raws == []
    assert "pre_osdi model.osdi" in deck and "dc vg" not in deck and deck.endswith(".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(ValueError):
        playback.startup_job((tmp_path, "* title\nr1 a 0 1k\n.end\n", []))


def test_load_control_refuses_a_missing_model(tmp_path):
    with pytest.raises(FileNotFoundError):
        playback.load_control(tmp_path / "katto_mos.osdi")
    print(playback.load_control())
    assert f"pre_osdi {playback.COMPILED}" in playback.load_control()


def test_module_constants_are_those_of_the_written_form():
    constants = dict(re.findall(r"localparam\s+real\s+(\w+)\s*=\s*([^;]+);", playback.SOURCE.read_text()))
    print(constants)
    current = {"CHANNEL_SMOOTHING", "SMOOTH_VDSAT_EXPONENT", "SATURATION_FLOOR", "RATIO_VD", "BODY_FLOOR", "BODY_ROUNDING"}
    charges = {"ABS_ROUNDING", "PINCH_ROUNDING", "ACCUMULATION_ROUNDING", "JUNCTION_ROUNDING", "CHARGE_FLOOR",
               "SURFACE_POTENTIAL", "SATURATION_EXPONENT"}
    assert set(constants) == current | charges
    for name, value in constants.items():
        assert float(value) == getattr(katto if name in current else charge, name), name
