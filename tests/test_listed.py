import pytest

from afring import cli, pending, sweep


def results_with(left_out):
    items = []
    for name in ("lv_nmos_w0p74_l0p13", "lv_nmos_w0p74_l0p26", "lv_pmos_w1p12_l0p13"):
        width, length = (0.74, 0.13) if "0p74" in name else (1.12, 0.13)
        length = 0.26 if "l0p26" in name else length
        model = "sg13_lv_nmos" if "nmos" in name else "sg13_lv_pmos"
        items.append({"geometry": sweep.Geometry(model, width, length), "written_ok": name not in left_out})
    return items


def pending_file(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows.items()))
    return path


def test_listed_exactly(tmp_path):
    path = pending_file(tmp_path, {"extract:spec:lv_nmos_left_out": "1 geometries miss: lv_nmos_w0p74_l0p26 5.26% above, 14.40% below"})
    values = cli.listed_figures(results_with({"lv_nmos_w0p74_l0p26"}), path)
    print(values)
    assert values == {"lv_nmos_left_out_listed": 1, "lv_pmos_left_out_listed": 1}


def test_unlisted_or_stale_names_fail(tmp_path):
    """One more geometry left out than listed, and one listed that is written, each give 0."""
    path = pending_file(tmp_path, {"extract:spec:lv_nmos_left_out": "1 geometries miss: lv_nmos_w0p74_l0p26 5.26% above, 14.40% below"})
    more = cli.listed_figures(results_with({"lv_nmos_w0p74_l0p26", "lv_nmos_w0p74_l0p13"}), path)
    fewer = cli.listed_figures(results_with(set()), path)
    print(more, fewer)
    assert more["lv_nmos_left_out_listed"] == 0 and fewer["lv_nmos_left_out_listed"] == 0
    assert more["lv_pmos_left_out_listed"] == 1 == fewer["lv_pmos_left_out_listed"]


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        cli.listed_figures(results_with(set()), tmp_path / "absent")
