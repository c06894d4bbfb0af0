"""Input edges by the driver waveform: scaling, the driver run's shape, and the Liberty groups"""

import numpy as np
import pytest

from afring.cell import liberty, measure, sequence, waveform
from afring.cell.measure import Side, subckt_ports
from afring.spice import kit as kits
from test_liberty import synthetic_cell, synthetic_header

THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}
PS = 1e-12

# a bent edge: 20% of the swing in 1 unit, 50% at 2, 80% at 4 and the rest by 8; the fall's 80% comes at 3
BENT = waveform.Waveform(((0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (4.0, 0.8), (8.0, 1.0)),
                         ((0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (3.0, 0.8), (8.0, 1.0)), "a test edge")


def test_straight_edge_is_the_ramp():
    """A straight ramp of 0.1 ns at 20-80% lasts 166.7 ps and crosses 50% halfway."""
    thresholds = waveform.Thresholds(THRESHOLDS)
    lead, tail = waveform.span(0.1, thresholds, True)
    print(f"straight 0.1 ns edge: {lead / PS:.3f} ps before the crossing, {tail / PS:.3f} ps after")
    assert lead == pytest.approx(83.333 * PS, abs=1e-3 * PS) and tail == pytest.approx(83.333 * PS, abs=1e-3 * PS)
    assert measure.ramp_time(0.1, thresholds, False) == pytest.approx(0.1e-9 / 0.6)


@pytest.mark.parametrize("rising", [True, False])
def test_bent_edge_is_scaled_by_its_slew(rising):
    """By hand: the rise's 20-80% time is 3 units, so at 60 ps a unit is 20 ps and the edge runs from -40 ps to
    +120 ps about its 50% crossing. The fall is read on the share of the swing made: its 20% and 80% of the swing made
    (the 80% and 20% levels) come at 1 and 3, 2 units apart, so a unit is 30 ps, from -60 ps to +180 ps."""
    thresholds = waveform.Thresholds(THRESHOLDS, BENT)
    times, shares = waveform.edge(0.06, thresholds, rising)
    unit = 20 * PS if rising else 30 * PS
    print(f"{'rise' if rising else 'fall'} at 60 ps: {np.round(times / PS, 3)}")
    assert times == pytest.approx((np.array(BENT.points(rising)[0]) - 2) * unit, abs=1e-6 * PS)
    low, high = np.interp([0.2, 0.8], shares, times)
    assert high - low == pytest.approx(60 * PS, abs=1e-6 * PS)
    _, volts = waveform.levels(0.06, thresholds, rising, 1e-9, 1.2)
    assert volts[0] == (0.0 if rising else 1.2) and volts[-1] == (1.2 if rising else 0.0)


def test_derating_shortens_the_edge():
    thresholds = waveform.Thresholds(dict(THRESHOLDS, slew_derate_from_library=0.5), BENT)
    assert sum(waveform.span(0.06, thresholds, True)) == pytest.approx(80 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("points", [((0.0, 0.0), (1.0, 0.9)), ((0.0, 0.1), (1.0, 1.0)),
                                    ((0.0, 0.0), (1.0, 0.6), (1.0, 1.0)), ((0.0, 0.0), (2.0, 0.6), (1.0, 1.0)),
                                    ((0.0, 0.0), (1.0, 0.6), (2.0, 0.5), (3.0, 1.0)), ((0.0, 0.0),), "edge"])
def test_garbled_waveform_fails(points):
    with pytest.raises(waveform.WaveformError):
        waveform.Waveform(points, ((0.0, 0.0), (1.0, 1.0)), "garbled")


# the driver run's shape

def test_shape_of_an_exponential_edge():
    """An RC edge 1 - exp(-t/tau) from t = 1 ns: share s comes at tau ln(1 / (1 - s)) after its start."""
    tau = 10 * PS
    time = np.linspace(0, 2e-9, 200001)
    voltage = 1.2 * np.clip(1 - np.exp(-(time - 1e-9) / tau), 0, None)
    points = np.array(waveform.shape(time, voltage, True))
    expected = tau * np.log(1 / (1 - np.array(waveform.SHARES)))
    print(f"shares at {np.round(points[1:-1, 0] / PS, 3)} ps")
    assert points[1:-1, 0] - points[1, 0] == pytest.approx(expected - expected[0], abs=0.02 * PS)
    assert points[0, 1] == 0 and points[-1, 1] == 1 and points[0, 0] == 0


def test_shape_reads_a_falling_edge_and_skips_a_bump():
    time = np.linspace(0, 1e-9, 10001)
    voltage = np.interp(time, [0, 0.2e-9, 0.25e-9, 0.3e-9, 0.5e-9, 1e-9], [1.2, 1.2, 1.3, 1.2, 0.0, 0.0])
    points = np.array(waveform.shape(time, voltage, False))
    print(f"fall with a bump: {np.round(points[:, 0] / PS, 2)}")
    # from the bump's end at 300 ps, 1.2 V in 200 ps: 10% of the swing comes 20 ps after 300 ps
    index = waveform.SHARES.index(0.1) + 1
    assert points[index, 0] - points[1, 0] == pytest.approx(20 * PS - waveform.SHARES[0] * 200 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("case", ["still", "wrong sense", "short", "late start"])
def test_shape_refuses_a_bad_edge(case):
    time = np.linspace(0, 1e-9, 1001)
    voltage = {"still": np.full_like(time, 0.6), "wrong sense": np.interp(time, [0, 0.5e-9, 1e-9], [1.2, 1.2, 0.0]),
               "short": np.interp(time, [0, 0.5e-9, 1e-9], [0.0, 0.0, 1.2]),
               "late start": np.interp(time, [0, 0.5e-9, 1e-9], [0.7, 1.2, 1.2])}[case]
    print(f"{case} must fail")
    with pytest.raises(waveform.WaveformError):
        waveform.shape(time, voltage, True)


# Liberty

def test_liberty_groups_read_back(tmp_path):
    thresholds = waveform.Thresholds(THRESHOLDS, BENT)
    lines = waveform.liberty_lines(thresholds, [0.0186, 0.06])
    path = tmp_path / "edge.lib"
    path.write_text("library (test) {\n" + "\n".join(lines) + "\n}\n")
    print(path.read_text())
    found = waveform.read(path)
    for rising in (True, False):
        times, shares = found.points(rising)
        scaled = waveform.edge(0.06, waveform.Thresholds(THRESHOLDS, found), rising)[0]
        assert scaled == pytest.approx(waveform.edge(0.06, thresholds, rising)[0], abs=1e-6 * PS)
        assert list(shares) == list(BENT.points(rising)[1])
    assert waveform.liberty_lines(waveform.Thresholds(THRESHOLDS), [0.0186]) == []
    assert waveform.read(tmp_path / "edge.lib").source


def test_liberty_without_groups_is_a_straight_ramp(tmp_path):
    path = tmp_path / "plain.lib"
    path.write_text("library (plain) {\n}\n")
    assert waveform.read(path).straight


@pytest.mark.parametrize("damage", ["one edge", "a word", "no values"])
def test_garbled_liberty_groups_fail(tmp_path, damage):
    text = "\n".join(waveform.liberty_lines(waveform.Thresholds(THRESHOLDS, BENT), [0.06]))
    if damage == "one edge":
        text = text[:text.rindex("  normalized_driver_waveform")]
    elif damage == "a word":
        text = text.replace('values ("0, ', 'values ("zero, ', 1)
    else:
        text = text.replace("values", "valuez")
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n" + text + "\n}\n")
    print(f"{damage} must fail")
    with pytest.raises(waveform.WaveformError):
        waveform.read(path)


def test_written_library_names_the_waveform(tmp_path):
    """The writer puts the two groups in the header and names them in each cell, and OpenSTA and Yosys read it."""
    header = synthetic_header()
    header["thresholds"] = waveform.Thresholds(header["thresholds"], BENT)
    text = liberty.write(header, [synthetic_cell()], liberty.load_descriptions())
    assert text.count("normalized_driver_waveform (") == 2
    assert 'driver_waveform_rise : "afring_driver_rise";' in text
    path = tmp_path / "bent.lib"
    path.write_text(text)
    liberty.read_with_sta(path)
    liberty.read_with_yosys(path)
    assert waveform.read(path).points(True)[1].tolist() == BENT.points(True)[1].tolist()


# edges of a sequence

def test_pulse_of_bent_edges_crosses_at_its_times():
    """A high pulse 30 ps wide of two 60 ps bent edges: the fall takes over where it meets the rise, and the pin
    still crosses 50% at 100 ps and at 130 ps."""
    thresholds = waveform.Thresholds(THRESHOLDS, BENT)
    stimulus = sequence.Stimulus({"A": 0}, 1.2, thresholds, 1e-12)
    stimulus.ramp("A", 100 * PS, True, 0.06)
    stimulus.ramp("A", 130 * PS, False, 0.06)
    words = stimulus.waveform("A")[4:-1].split()
    times, volts = np.array(words[0::2], float), np.array(words[1::2], float)
    print(f"bent pulse: {stimulus.waveform('A')}")
    assert np.all(np.diff(times) > 0)
    assert np.interp([100 * PS, 130 * PS], times, volts) == pytest.approx([0.6, 0.6], abs=1e-9)
    assert volts.max() < 1.2


# the driver run with the kit

def test_driver_run_gives_a_bent_edge(tmp_path):
    """The kit's sg13g2_inv_1 into four of its inputs: a slow start, and a second half that takes longer than the
    first, which a straight ramp does not have."""
    kit = kits.Kit()
    netlist = kit.folder / kits.KIT_CELLS
    side = Side("psp", kit.header("tt", 25), f'.include "{netlist}"')
    found = waveform.driver_waveform(kit, side, subckt_ports(netlist, waveform.DRIVER_CELL), 1.2, 0.0966, THRESHOLDS,
                                     tmp_path / "driver")
    thresholds = waveform.Thresholds(THRESHOLDS, found)
    for rising in (True, False):
        lead, tail = waveform.span(0.06, thresholds, rising)
        print(f"{'rise' if rising else 'fall'} at 60 ps: {lead / PS:.2f} ps before 50%, {tail / PS:.2f} ps after")
        assert 1.2 * 50 * PS < tail and lead < tail


# the waveform that a characterisation's results hold

def test_stored_edge_is_read_back():
    from afring.cell import characterise
    data = {"run": {"waveform": {"rise": [list(point) for point in BENT.rise], "fall": [list(point) for point in BENT.fall],
                                 "source": BENT.source}}}
    found = characterise.stored_edge(THRESHOLDS, data)
    assert found.waveform == BENT and dict(found) == THRESHOLDS


@pytest.mark.parametrize("stored", [None, {"rise": [[0, 0], [1, 1]], "source": "x"},
                                    {"rise": [[0, 0], [1, 0.5]], "fall": [[0, 0], [1, 1]], "source": "x"},
                                    {"rise": "up", "fall": [[0, 0], [1, 1]], "source": "x"}])
def test_missing_or_garbled_stored_edge_fails(stored):
    from afring.cell import characterise
    with pytest.raises(measure.BenchError, match="driver waveform"):
        characterise.stored_edge(THRESHOLDS, {"run": {"waveform": stored}} if stored is not None else {"run": {}})


@pytest.mark.parametrize("drift, fails", [(0.0009, False), (0.0011, True)])
def test_shape_limit_on_a_moving_end(drift, fails):
    """An edge whose output still drifts by a share of its swing over the last tenth of its part of the run: 0.1% of
    the swing is the limit."""
    time = np.linspace(0, 1e-9, 10001)
    voltage = np.interp(time, [0, 0.3e-9, 0.4e-9, 0.9e-9, 1e-9], [0.0, 0.0, 1.2 * (1 - drift), 1.2 * (1 - drift), 1.2])
    if fails:
        with pytest.raises(waveform.WaveformError, match="last tenth"):
            waveform.shape(time, voltage, True)
    else:
        assert waveform.shape(time, voltage, True)[-1][1] == 1.0
