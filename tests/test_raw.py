"""ngspice raw reader tests."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from afring.spice import raw

CASES = Path(__file__).parent / "cases"

DC = "DC transfer characteristic"
EXPECTED_PLOTS = {
    "raw_divider.raw": [DC],
    "raw_two_dc.raw": [DC, DC],
    "raw_rc_ac.raw": ["AC Analysis"],
    "raw_rc_tran.raw": ["Transient Analysis"],
    "raw_batch.raw": ["AC Analysis", DC, "Operating Point", "Transient Analysis"],
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("raw")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # run every deck in batch mode, the batch deck with its own -r file
    for deck in sorted(CASES.glob("raw_*.cir")):
        shutil.copy(deck, workdir)
        command = ["ngspice", "-b", deck.name]
        if deck.stem == "raw_batch":
            command[2:2] = ["-r", "raw_batch.raw"]
        print("run", " ".join(command))
        subprocess.run(command, cwd=workdir, env=environment, capture_output=True, timeout=120, check=True)
    return workdir


@pytest.mark.parametrize("filename", EXPECTED_PLOTS)
def test_matches_spicelib(runs, filename):
    path = runs / filename
    print("read", path)
    plots = raw.read(path)
    references = RawRead(str(path), verbose=False).plots
    assert [plot.name for plot in plots] == EXPECTED_PLOTS[filename]
    assert len(references) == len(plots)

    # compare every vector of every plot
    for plot, reference in zip(plots, references):
        names = [name for name, _ in plot.variables]
        assert names == reference.get_trace_names()
        dtype = np.complex128 if "complex" in plot.flags else np.float64
        for name in names:
            expected = reference.get_wave(name)
            assert plot.vectors[name].dtype == dtype
            assert len(plot.vectors[name]) == reference.nPoints == len(expected)
            np.testing.assert_allclose(plot.vectors[name], expected, rtol=1e-12, atol=0, equal_nan=True)
        print("  ", plot.name, len(names), "vectors of", reference.nPoints, "points match")


def test_divider_by_hand(runs):
    plot = raw.read(runs / "raw_divider.raw")[0]
    sweep = np.arange(9) * 0.25
    print("check divider over", sweep)
    np.testing.assert_allclose(plot["v(v-sweep)"], sweep, rtol=1e-12, atol=1e-15)
    np.testing.assert_allclose(plot["V(OUT)"], 0.75 * sweep, rtol=1e-12, atol=1e-15)
    np.testing.assert_allclose(plot["i(v1)"], -sweep / 4e3, rtol=1e-12, atol=1e-18)
    assert plot.flags == {"real"}
    assert plot.variables[2] == ("v(out)", "voltage")
    with pytest.raises(KeyError, match=r"DC transfer characteristic.*v\(nowhere\)"):
        plot["v(nowhere)"]


def broken_copies(runs):
    good = (runs / "raw_divider.raw").read_bytes()
    two = (runs / "raw_two_dc.raw").read_bytes()
    return {
        "truncated.raw": (good[:-5], "truncated"),
        "truncated_second.raw": (two[:-8], "plot 2: truncated"),
        "garbled_points.raw": (good.replace(b"No. Points:", b"No. Pixies:"), "no No. Points: line"),
        "garbled_count.raw": (good.replace(b"No. Variables: 4", b"No. Variables: x4"), "not a count"),
        "garbled_variable.raw": (good.replace(b"v(out)\tvoltage", b"v(out)"), "bad line for variable 2"),
        "no_flags.raw": (good.replace(b"Flags: real\n", b""), "no Flags: line"),
        "empty.raw": (b"", "empty"),
    }


def test_broken_files_raise(runs, tmp_path):
    cases = broken_copies(runs)
    cases["ascii.raw"] = ((runs / "raw_divider_ascii.raw").read_bytes(), "only binary")
    cases["missing.raw"] = (None, "cannot read")

    # check that every broken file fails and names itself
    for filename, (content, message) in cases.items():
        path = tmp_path / filename
        if content is not None:
            path.write_bytes(content)
        print("expect RawError from", path)
        with pytest.raises(raw.RawError, match=message) as caught:
            raw.read(path)
        assert str(path) in str(caught.value)
        print("  ", caught.value)
