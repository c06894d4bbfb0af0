"""Pending list tests."""

import pytest

from afring import pending

REASON = "not built yet in this tree"

NOT_BUILT = (
    "r2:setup-hold",
    "r2:kit-median",
    "r2:timed-paths",
    "extract:spec:lv_nmos_swept",
    "extract:spec:lv_*_left_out",
    "fault:master-latch",
    "miss:fig1-offset",
)

WILDCARDS = (
    "extract:spec:*",
    "sample_psp:*",
    "*:reference",
    "extract:spec:lv_*_below_vt",
    "sample_psp:arcs:sg13g2_inv_1/tt",
)


def write(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def refused(tmp_path, key):
    rows = pending.read(write(tmp_path, f"{key}  {REASON}"))
    return [row.key for row in pending.accuracy_rows(rows)]


@pytest.mark.parametrize("key", pending.ACCURACY_KEYS)
def test_accuracy_key_refused(tmp_path, key):
    print(f"accuracy key {key}")
    assert refused(tmp_path, key) == [key]


@pytest.mark.parametrize("key", WILDCARDS)
def test_covering_wildcard_refused(tmp_path, key):
    print(f"wildcard {key}")
    assert refused(tmp_path, key) == [key]


@pytest.mark.parametrize("key", NOT_BUILT)
def test_not_built_row_passes(tmp_path, key):
    print(f"not-built row {key}")
    assert refused(tmp_path, key) == []


def test_missing_file(tmp_path):
    print("missing file")
    with pytest.raises(pending.PendingError, match="absent"):
        pending.read(tmp_path / "absent")


@pytest.mark.parametrize(
    "lines, message",
    [
        (["r2:setup-hold  not built"], ":1: r2:setup-hold needs a reason"),
        (["# open items", "r2:setup-hold"], ":2: r2:setup-hold has no reason"),
        (["r2:setup-hold  " + REASON, "", "r2:setup-hold  " + REASON], ":3: r2:setup-hold is already listed on line 1"),
        (["setup-hold  " + REASON], ":1: setup-hold has no colon"),
        (["r2: setup-hold  " + REASON], ":1: r2: has an empty part"),
    ],
)
def test_garbled_line(tmp_path, lines, message):
    print(f"garbled {lines[-1]!r}")
    with pytest.raises(pending.PendingError) as error:
        pending.read(write(tmp_path, *lines))
    assert message in str(error.value)


def test_comments_skipped(tmp_path):
    print("comments and blank lines")
    path = write(tmp_path, "# open items", "", "   ", "  # indented note", f"r2:ring-bench  {REASON}")
    assert pending.read(path) == [pending.Row("r2:ring-bench", REASON, 5, f"r2:ring-bench  {REASON}")]


def test_main_clean(tmp_path, capsys):
    print("main on a clean list")
    path = write(tmp_path, *(f"{key}  {REASON}" for key in NOT_BUILT))
    assert pending.main(["--file", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"{len(NOT_BUILT)} pending rows" in out
    for key in NOT_BUILT:
        assert f"{key}  {REASON}" in out
    assert "accuracy gate" not in out


def test_main_accuracy_row(tmp_path, capsys):
    print("main on a list with one accuracy row")
    path = write(tmp_path, f"r2:setup-hold  {REASON}", f"katto:arcs  {REASON}")
    assert pending.main(["--file", str(path)]) == 1
    out = capsys.readouterr().out
    assert f"r2:setup-hold  {REASON}" in out
    assert "accuracy gate on the pending list: katto:arcs" in out
    assert "r2:setup-hold" not in out.split("accuracy gate")[1]


def test_main_bad_file(tmp_path, capsys):
    print("main on a missing file")
    assert pending.main(["--file", str(tmp_path / "absent")]) == 1
    assert "absent" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["extract:spec:lv_nmos_left_out_listed", "extract:spec:lv_*_left_out_listed",
                                 "extract:spec:*_listed", "extract:spec:lv_*_left_out*"])
def test_listed_guard_cannot_be_waived(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  waived for a short while\n")
    print("row", key)
    assert pending.main(["--file", str(path)]) == 1
