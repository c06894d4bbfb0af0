import pytest

from afring import cli, pending
from afring.device import extract, sweep

RUN = {"corner": "tt", "commit": "abc1234"}


def results_with(left_out, above=0.0526, below=0.144, low=None):
    """Three geometries; low maps a name to its worst error below threshold under 5 mV, the others have 15%."""
    items = []
    for model, width, length in (("sg13_lv_nmos", 0.74, 0.13), ("sg13_lv_nmos", 0.74, 0.26), ("sg13_lv_pmos", 1.12, 0.13)):
        geometry = sweep.Geometry(model, width, length)
        low_vd = ((low or {}).get(geometry.name, 0.15), 0.0005)
        items.append({"geometry": geometry, "written_ok": geometry.name not in left_out,
                      "written": {"above": above, "below": below, "low_vd": low_vd}, "shape_faults": []})
    return items


def pending_file(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows.items()))
    return path


NMOS_ROW = {"extract:spec:lv_nmos_left_out": "1 geometries miss: lv_nmos_w0p74_l0p26 5.26% above, 14.40% below (afring extract at tt)"}


def test_listed_exactly(tmp_path):
    values = extract.listed_figures(results_with({"lv_nmos_w0p74_l0p26"}), cli.listed_rows(pending_file(tmp_path, NMOS_ROW)))
    print(values)
    assert values == {"lv_nmos_left_out_listed": 1, "lv_pmos_left_out_listed": 1, "lv_nmos_low_vd_listed": 1,
                      "lv_pmos_low_vd_listed": 1}


def test_unlisted_or_stale_names_fail(tmp_path):
    """One more geometry left out than listed, and one listed that is written, each give 0."""
    path = pending_file(tmp_path, NMOS_ROW)
    more = extract.listed_figures(results_with({"lv_nmos_w0p74_l0p26", "lv_nmos_w0p74_l0p13"}), cli.listed_rows(path))
    fewer = extract.listed_figures(results_with(set()), cli.listed_rows(path))
    print(more, fewer)
    assert more["lv_nmos_left_out_listed"] == 0 and fewer["lv_nmos_left_out_listed"] == 0
    assert more["lv_pmos_left_out_listed"] == 1 == fewer["lv_pmos_left_out_listed"]


@pytest.mark.parametrize("above, below, expected", [(0.0526, 0.144, 1), (0.05265, 0.14395, 1), (0.0540, 0.144, 0),
                                                    (0.0510, 0.144, 0), (0.0526, 0.150, 0)])
def test_errors_must_match_the_row(tmp_path, above, below, expected):
    """A left-out geometry whose measured errors moved past the row's rounding gives 0, in either direction."""
    rows = cli.listed_rows(pending_file(tmp_path, NMOS_ROW))
    values = extract.listed_figures(results_with({"lv_nmos_w0p74_l0p26"}, above, below), rows)
    print(above, below, values)
    assert values["lv_nmos_left_out_listed"] == expected


def test_names_are_anchored_and_per_device(tmp_path):
    """A name glued to another word, or a PMOS name in the NMOS row, does not count as listed."""
    glued = {"extract:spec:lv_nmos_left_out": "1 geometries miss: xlv_nmos_w0p74_l0p26 5.26% above, 14.40% below"}
    crossed = {"extract:spec:lv_pmos_left_out": "1 geometries miss: lv_nmos_w0p74_l0p26 5.26% above, 14.40% below"}
    results = results_with({"lv_nmos_w0p74_l0p26"})
    assert extract.listed_figures(results, cli.listed_rows(pending_file(tmp_path, glued)))["lv_nmos_left_out_listed"] == 0
    assert extract.listed_figures(results, cli.listed_rows(pending_file(tmp_path, crossed)))["lv_nmos_left_out_listed"] == 0


def test_round_trip_through_the_row_writer(tmp_path):
    """Rows written by left_out_rows and low_vd_row read back as exactly listed, shape faults included."""
    results = results_with({"lv_nmos_w0p74_l0p26", "lv_pmos_w1p12_l0p13"}, 0.06851, 0.17384,
                           low={"lv_nmos_w0p74_l0p13": 0.212345})
    results[2]["shape_faults"] = ["the current falls as VD rises"]
    path = tmp_path / "pending"
    for key, reason in (extract.left_out_rows(results, RUN) | {"r1:gate-low-vd": extract.low_vd_row(results, RUN)}).items():
        pending.set_row(path, key, reason)
    print(path.read_text())
    assert extract.listed_figures(results, cli.listed_rows(path)) == {
        "lv_nmos_left_out_listed": 1, "lv_pmos_left_out_listed": 1, "lv_nmos_low_vd_listed": 1, "lv_pmos_low_vd_listed": 1}
    results[2]["shape_faults"] = []
    assert extract.listed_figures(results, cli.listed_rows(path))["lv_pmos_left_out_listed"] == 0


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        extract.listed_figures(results_with(set()), cli.listed_rows(tmp_path / "absent"))


# the written geometries past the bound below threshold under 5 mV, in the row r1:gate-low-vd

LOW_ROW = {"r1:gate-low-vd": "the written form misses 20% below threshold on the held-out rows under 5 mV on 2 written "
                             "geometries, which stay in the model file: lv_nmos_w0p74_l0p13 20.01% at 0.5 mV; "
                             "lv_pmos_w1p12_l0p13 22.09% at 1 mV (afring extract at tt, commit abc1234)"}
LOW = {"lv_nmos_w0p74_l0p13": 0.2001, "lv_pmos_w1p12_l0p13": 0.2209}


def test_low_vd_row_names_each_written_geometry_just_past_the_bound():
    results = results_with(set(), low=dict(LOW, lv_nmos_w0p74_l0p26=0.2))
    results[2]["written"]["low_vd"] = (0.2209, 0.001)
    row = extract.low_vd_row(results, RUN)
    print(row)
    assert row == LOW_ROW["r1:gate-low-vd"]
    assert extract.low_vd_row(results_with(set(), low={"lv_nmos_w0p74_l0p13": 0.2}), RUN) is None


def test_low_vd_row_leaves_out_geometries_left_out_of_the_model_file():
    results = results_with({"lv_nmos_w0p74_l0p13"}, low=LOW)
    row = extract.low_vd_row(results, RUN)
    print(row)
    assert "lv_nmos" not in row and "on 1 written geometries" in row


@pytest.mark.parametrize("low, expected", [(LOW, (1, 1)), ({"lv_nmos_w0p74_l0p13": 0.2001}, (1, 0)),
                                           (dict(LOW, lv_nmos_w0p74_l0p26=0.21), (0, 1)),
                                           (dict(LOW, lv_nmos_w0p74_l0p13=0.2011), (0, 1)),
                                           (dict(LOW, lv_pmos_w1p12_l0p13=0.2199), (1, 0)),
                                           ("at 1 mV", (0, 1))])
def test_low_vd_row_must_name_the_misses_and_their_errors(tmp_path, low, expected):
    """A geometry missing from the row, listed but within the bound, or listed with another error or drain voltage."""
    moved = low == "at 1 mV"
    results = results_with(set(), low=LOW if moved else low)
    results[2]["written"]["low_vd"] = (results[2]["written"]["low_vd"][0], 0.001)
    if moved:
        results[0]["written"]["low_vd"] = (0.2001, 0.001)
    values = extract.listed_figures(results, cli.listed_rows(pending_file(tmp_path, LOW_ROW)))
    print(low, values)
    assert (values["lv_nmos_low_vd_listed"], values["lv_pmos_low_vd_listed"]) == expected


def test_low_vd_misses_with_no_row_are_not_listed(tmp_path):
    values = extract.listed_figures(results_with(set(), low=LOW), cli.listed_rows(pending_file(tmp_path, NMOS_ROW)))
    assert values["lv_nmos_low_vd_listed"] == 0 == values["lv_pmos_low_vd_listed"]
