"""Ring and transfer measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from afring.cell import ring

LEVEL = 0.6


def square(periods, step=1e-12, rise=20e-12):
    """A trapezoid wave with the given periods in turn, starting low."""
    edges = np.cumsum(np.r_[50e-12, periods])
    time = np.arange(0, edges[-1] + 200e-12, step)
    voltage = np.zeros_like(time)
    for start, length in zip(edges[:-1], periods):
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - length / 2) / rise, 0, 1)
        voltage = voltage + 1.2 * (up - down)
    return time, voltage, edges[:-1]


def test_ten_periods_after_start_up():
    start = [600e-12] * ring.START_EDGES
    time, voltage, _ = square(start + [580e-12] * (ring.MIN_PERIODS + 1))
    found = ring.period(time, voltage, LEVEL)
    print(f"{found.edges} rising edges: period {found.period * 1e12:.3f} ps, oscillates {found.oscillates}")
    assert found.oscillates == 1 and found.period == pytest.approx(580e-12, rel=1e-6)


def test_nine_periods_are_not_enough():
    start = [600e-12] * ring.START_EDGES
    time, voltage, _ = square(start + [580e-12] * ring.MIN_PERIODS)
    found = ring.period(time, voltage, LEVEL)
    print(f"{found.edges} rising edges, {found.edges - ring.START_EDGES - 1} full periods after start-up: "
          f"period {found.period}, oscillates {found.oscillates}")
    assert (found.period, found.oscillates) == (0.0, 0)


def test_flat_waveform_gives_zero():
    time = np.linspace(0, 10e-9, 1001)
    for level in (0.0, 1.2):
        found = ring.period(time, np.full_like(time, level), LEVEL)
        print(f"flat at {level} V: {found}")
        assert found == ring.Period(0.0, 0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_periods_give_the_mean(order):
    periods = list(np.linspace(560e-12, 600e-12, 12)[::order])
    time, voltage, _ = square([600e-12] * ring.START_EDGES + periods)
    found = ring.period(time, voltage, LEVEL)

    # the last period is not closed by an edge, so the mean runs over the first eleven
    expected = np.mean(periods[:-1])
    print(f"periods from {periods[0] * 1e12:.1f} to {periods[-1] * 1e12:.1f} ps: {found.period * 1e12:.4f} ps, "
          f"expect {expected * 1e12:.4f} ps")
    assert found.period == pytest.approx(expected, rel=1e-6)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.4, 1.0, 0.2])
    print(f"crossing of 0.6 V at {ring.rising_crossings(time, voltage, 0.6)}")
    assert ring.rising_crossings(time, voltage, 0.6) == pytest.approx([1 + 0.2 / 0.6])


@pytest.mark.parametrize("time, voltage", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_garbled_waveform_fails(time, voltage):
    print(f"time {time}, voltage {voltage} must raise")
    with pytest.raises(ring.RingError):
        ring.period(time, voltage, LEVEL)


# ring netlist

def test_stage_count():
    text = ring.ring_netlist()
    print(text)
    assert ring.count_stages(text) == 11
    assert ring.count_stages(ring.ring_netlist(10)) == 10
    assert "x11 n1 n11" in text


def test_stage_count_needs_the_ring():
    print("a netlist without afring_ring must raise")
    with pytest.raises(ring.RingError):
        ring.count_stages(".subckt other vdd vss\nx1 a b vdd vss sg13g2_inv_1\n.ends\n")


# trip point

def test_trip_point_by_hand():
    vin = np.array([0.0, 0.5, 0.6, 1.2])
    vout = np.array([1.2, 0.9, 0.3, 0.0])
    # between 0.5 and 0.6 V the difference falls from 0.4 to -0.3
    expected = 0.5 + 0.1 * 0.4 / 0.7
    print(f"trip point {ring.trip_point(vin, vout):.6f} V, expect {expected:.6f} V")
    assert ring.trip_point(vin, vout) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("vout", [[1.2, 1.2, 1.2, 1.3], [1.2, 0.2, 1.0, 0.0], [1.2, np.nan, 0.3, 0.0]])
def test_trip_point_refuses(vout):
    print(f"transfer {vout} must raise")
    with pytest.raises(ring.RingError):
        ring.trip_point([0.0, 0.4, 0.8, 1.2], vout)


# against ngspice's own measure and a finer time step

KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_period_against_ngspice_measure(tmp_path):
    from afring.spice import kit as kits, runner

    kit = kits.Kit()
    cells = f'.include "{kit.folder / KIT_CELLS}"'
    first = ring.START_EDGES + 3
    measures = (f"meas tran rise_a when v(xring.n1)=0.6 rise={first}\n"
                f"meas tran rise_b when v(xring.n1)=0.6 rise={first + 1}\n"
                "let measured = rise_b - rise_a\nprint measured")
    job = ring.ring_job(tmp_path / "ring", 1.2, kit.header("tt", 25), cells, "", measures=measures)
    plots = runner.run(kit, *job)
    log = (tmp_path / "ring" / "ngspice.log").read_text()
    measured = float(log.split("measured = ")[1].split()[0])
    edges = ring.rising_crossings(plots["ring.raw"][0]["time"], plots["ring.raw"][0]["v(xring.n1)"], 0.6)
    ours = edges[first] - edges[first - 1]
    print(f"PSP ring at 1.2 V, period between rising edges {first} and {first + 1}: ours {ours * 1e12:.4f} ps, "
          f"ngspice measure {measured * 1e12:.4f} ps")
    assert abs(ours - measured) < 0.01e-12


# split of the period error

def side(period, peak=None, charge=80e-15):
    entry = {"ring": ring.Period(period, 21, 1 if period > 0 else 0, charge if period > 0 else 0.0)}
    if peak is not None:
        entry["peak"] = peak
    return entry


def test_split_by_hand():
    # compact 1% slow with 0.5% more supply charge; +1% current gives -0.9%, +1% charge gives +0.8%
    psp, model = side(500e-12, peak=10e-6), side(505e-12, peak=9.8e-6, charge=80e-15 * 1.005)
    split = ring.split_error(psp, model, side(505e-12 * (1 - 0.009)), side(505e-12 * 1.008))
    print(split)
    assert split["total_pct"] == pytest.approx(1.0)
    assert split["current_sensitivity"] == pytest.approx(-0.9)
    assert split["charge_sensitivity"] == pytest.approx(0.8)
    assert split["charge_error_pct"] == pytest.approx(0.5)
    assert split["from_charges_pct"] == pytest.approx(0.4)
    assert split["from_current_pct"] == pytest.approx(0.6)
    assert split["current_error_pct"] == pytest.approx(-2 / 3)
    assert split["peak_current_error_pct"] == pytest.approx(-2.0)


def test_supply_charge_per_period():
    periods = [600e-12] * ring.START_EDGES + [580e-12] * (ring.MIN_PERIODS + 1)
    time, voltage, _ = square(periods)
    charge = ring.charge_per_period(time, voltage, np.full_like(time, -2e-6), LEVEL)
    print(f"2 uA over 580 ps periods: {charge * 1e15:.4f} fC per period, expect 1.16 fC")
    assert charge == pytest.approx(2e-6 * 580e-12, rel=1e-6)
    assert ring.charge_per_period(time, np.zeros_like(time), np.full_like(time, -2e-6), LEVEL) == 0.0
    with pytest.raises(ring.RingError):
        ring.charge_per_period(time, voltage, np.where(time > 1e-9, np.nan, 0.0), LEVEL)


def test_split_needs_every_ring():
    psp, model = side(500e-12, peak=10e-6), side(505e-12, peak=9.8e-6)
    print("a stopped ring in the split must raise")
    with pytest.raises(ring.RingError, match="did not oscillate"):
        ring.split_error(psp, model, side(0.0), side(505e-12))


def test_halved_time_step(tmp_path):
    """The period moves by less than 0.1% when the fixed maximum step of the ring transient is halved."""
    from afring.spice import kit as kits, runner

    kit = kits.Kit()
    cells = f'.include "{kit.folder / KIT_CELLS}"'
    jobs = [ring.ring_job(tmp_path / name, 1.2, kit.header("tt", 25), cells, "", max_step=step)
            for name, step in (("stated", ring.RING_STEP), ("halved", ring.RING_STEP / 2))]
    periods = [ring.read_ring(plots, 1.2, job[0]).period for plots, job in zip(runner.run_all(kit, jobs, 2), jobs)]
    change = periods[1] / periods[0] - 1
    print(f"PSP ring at 1.2 V: {periods[0] * 1e12:.3f} ps at {ring.RING_STEP * 1e12:g} ps, {periods[1] * 1e12:.3f} ps at "
          f"half of it, {100 * change:+.4f}%")
    assert periods[0] > 0 and abs(change) < 1e-3


def test_compact_side_runs_no_psp_instance(tmp_path):
    """Design review R7: the compact decks include the substituted cell, which holds no kit transistor."""
    import re

    from afring.spice import kit as kits
    from test_substitute import models

    kit = kits.Kit()
    netlist = kit.folder / KIT_CELLS
    osdi = tmp_path / "katto_mos.osdi"
    osdi.write_text("")
    models(tmp_path)
    jobs, sides = ring.bench_jobs([1.2], kit.header("tt", 25), netlist, tmp_path / "models", osdi, tmp_path / "runs", split=True)
    for (vdd, side, kind), (folder, deck, _) in jobs.items():
        included = Path(re.search(r'^\.include "(.+)"$', deck.split("\n", 3)[3], re.M)[1])
        text = included.read_text()
        instances = [line for line in text.splitlines() if re.match(r"(?i)^x\S*\s.*\bsg13_lv_[np]mos\b", line)]
        print(f"{side} {kind}: includes {included.name}, {len(instances)} kit transistor lines, "
              f"loads the compiled model: {'pre_osdi' in deck}")
        if side == "psp":
            assert included == netlist and instances and "pre_osdi" not in deck
        else:
            assert not instances and "pre_osdi" in deck
            assert re.search(r"(?m)^nN0 .* katto_lv_nmos_w0p74_l0p13 ", text) and re.search(r"(?m)^nP0 .* katto_lv_pmos_w1p12_l0p13 ", text)


def test_trip_point_against_an_operating_point(tmp_path):
    """The trip point read from the raw sweep, run again as an operating point at that input, gives VOUT = VIN to 1 mV."""
    from afring.device import sweep
    from afring.spice import kit as kits, runner

    kit = kits.Kit()
    cells = f'.include "{kit.folder / KIT_CELLS}"'
    job = ring.dc_job(tmp_path / "dc", 1.2, kit.header("tt", 25), cells, "")
    plots = runner.run(kit, *job)
    trip, peak = ring.read_transfer(plots, job[0])
    sweep_plot = plots["transfer.raw"][0]
    at_peak = float(sweep_plot["v(in)"][int(np.argmax(np.abs(sweep_plot["i(vdd)"])))])

    def operating_point(vin, name):
        deck = sweep.render("inverter_dc.cir", vdd=1.2, header=kit.header("tt", 25), cells=cells, load="", step=ring.DC_STEP)
        deck = deck.replace("vin in 0 0", f"vin in 0 {vin!r}").replace(f"dc vin 0 1.2 {ring.DC_STEP!r}", "op")
        deck = deck.replace("write transfer.raw v(in) v(out) i(vdd)", "write op.raw all")
        return runner.run(kit, tmp_path / name, deck, ["op.raw"])["op.raw"][0]

    vout = float(operating_point(trip, "trip")["v(out)"][0])
    current = abs(float(operating_point(at_peak, "peak")["i(vdd)"][0]))
    print(f"trip point {1000 * trip:.3f} mV from the sweep; operating point there gives VOUT {1000 * vout:.3f} mV; "
          f"peak supply current {1e6 * peak:.4f} uA at {1000 * at_peak:.0f} mV, operating point {1e6 * current:.4f} uA")
    assert abs(vout - trip) < 1e-3
    assert abs(current / peak - 1) < 1e-4


def test_timing_alternates_and_takes_medians(tmp_path):
    from afring.spice import kit as kits

    kit = kits.Kit()
    deck = "* timing probe\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\nwrite op.raw all\n.endc\n.end\n"
    jobs = {name: (tmp_path / name, deck, ["op.raw"]) for name in ("first", "second")}
    medians = ring.timing(kit, jobs, 3)
    print(medians)
    assert set(medians) == {"first", "second"}
    assert all(wall > 0 and processor >= 0 for wall, processor in medians.values())
