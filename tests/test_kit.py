"""Kit lookup and runner tests."""

import pytest

from afring.spice import kit as kits
from afring.spice import runner


@pytest.fixture(scope="module")
def kit():
    return kits.Kit()


# kit lookup

def test_unknown_kit():
    print("kit 'nokit' must raise")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.Kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("no PDK_ROOT must raise")
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.Kit()


def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"PDK_ROOT {tmp_path} without models must raise")
    with pytest.raises(kits.KitError, match="kit file missing"):
        kits.Kit()


def test_pdk_root_without_corner_library(tmp_path, kit):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models.parent / ".spiceinit").write_text(kit.spiceinit.read_text())
    print(f"PDK_ROOT {tmp_path} with .spiceinit only must raise")
    with pytest.raises(kits.KitError, match="cornerMOSlv.lib"):
        kits.Kit(root=tmp_path)


@pytest.mark.parametrize("corner", ["xx", "TT", "tt_mm", ""])
def test_unknown_corner(kit, corner):
    print(f"corner {corner!r} must raise")
    with pytest.raises(kits.KitError, match="unknown MOS corner"):
        kit.header(corner, 25)


def test_header(kit):
    header = kit.header("tt", 25)
    print("header:", header.strip().replace("\n", " | "))
    assert "cornerMOSlv.lib" in header and "mos_tt" in header
    assert header.splitlines()[0] == f".lib {kit.corner_lib} mos_tt"
    assert header.splitlines()[1] == ".temp 25"
    environment = kit.environment()
    assert environment["PDK"] == "ihp-sg13g2" and environment["OMP_NUM_THREADS"] == "1"


# runner

DIVIDER = """* divider for the runner
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
dc v1 0 2 0.5
{write}
.endc
.end
"""


def test_run_divider(kit, tmp_path):
    folder = tmp_path / "divider"
    plots = runner.run(kit, folder, DIVIDER.format(write="write out.raw v(out)"), ["out.raw"])
    vout = plots["out.raw"][0]["v(out)"]
    print(f"divider in {folder}: v(out) {vout}")
    assert list(vout) == pytest.approx([0.0, 0.375, 0.75, 1.125, 1.5], abs=1e-12)
    assert (folder / "deck.cir").is_file() and (folder / "ngspice.log").is_file()


@pytest.mark.parametrize("deck, what", [
    ("* unknown model\nm1 d g 0 0 nosuchmodel w=1u l=1u\nvd d 0 1\nvg g 0 1\n"
     ".control\nop\nwrite out.raw v(d)\n.endc\n.end\n", "unknown model"),
    ("* missing include\n.include \"checks_absent.spice\"\nr1 a 0 1k\nv1 a 0 1\n"
     ".control\nop\nwrite out.raw v(a)\n.endc\n.end\n", "missing include"),
    ("* unknown element\nq1 a b\nv1 a 0 1\n.control\nop\nwrite out.raw v(a)\n.endc\n.end\n", "unknown element"),
    ("* misspelt model parameter\nd1 a 0 dmod\n.model dmod d iss=1e-14\nv1 a 0 0.5\n"
     ".control\nop\nwrite out.raw v(a)\n.endc\n.end\n", "misspelt model parameter"),
])
def test_run_spice_error(kit, tmp_path, deck, what):
    folder = tmp_path / "broken"
    print(f"{what} in {folder} must raise")
    with pytest.raises(runner.RunError) as caught:
        runner.run(kit, folder, deck, ["out.raw"])
    print("  ", caught.value)
    assert str(folder) in str(caught.value)


# ngspice exits with 0 on a failed write in the control block, so only the log shows it
@pytest.mark.parametrize("name, write, message", [
    ("silent", "", "no out.raw"),
    ("ascii", "set filetype=ascii\nwrite out.raw v(out)", "ASCII"),
    ("control", "write out.raw v(nowhere)", "ngspice reported"),
])
def test_run_without_good_raw(kit, tmp_path, name, write, message):
    folder = tmp_path / name
    print(f"{name} deck in {folder} must raise")
    with pytest.raises(runner.RunError, match=message) as caught:
        runner.run(kit, folder, DIVIDER.format(write=write), ["out.raw"])
    print("  ", caught.value)
    assert str(folder) in str(caught.value)
