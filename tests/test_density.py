from pathlib import Path

import pytest

from ivdex import columns, density
from ivdex.study import router_study

CASES = Path(__file__).resolve().parent / "cases" / "router"


def latch():
    return columns.load(CASES / "rt_latch.cdl", CASES / "rt_latch.cols")


def test_latch_counted_by_hand():
    counted = density.count(*latch())

    # DB {1, 5, 9}, Y {4, 10, 13} and M {7, 12, 16} by line; the rest never cross
    assert [c.density for c in counted] == [0, 1, 1, 1, 1, 2, 2, 3, 2, 1, 2, 1, 1, 1, 1, 0, 0]

    # two channel tracks beside 0.42 um devices and one beside the output pair or an empty band,
    # less a track for each gate net, none where a net joins the bands, and a met1 row for
    # the DB drops at lines 5 and 9
    assert [c.li1 for c in counted] == [0, 1, 2, 0, 2, 1, 0, 1, 2, 1, 2, 1, 0, 1, 1, 0, 0]
    assert [c.met1 for c in counted] == [5, 5, 5, 5, 4, 5, 5, 5, 4, 5, 5, 5, 5, 5, 5, 5, 5]
    assert counted[7].crossing == ["DB", "M", "Y"]

    tight = density.tightest(counted)
    assert [(c.line + 1, c.density, c.capacity, c.margin) for c in tight] == [(8, 3, 6, 3), (7, 2, 5, 3)]


def test_off_grid_adds_one_met1_row():
    assert (density.met1_rows(), density.met1_rows(off_grid=True)) == (5, 6)
    rows = density.count(*latch())
    off_grid = density.count(*latch(), off_grid=True)
    assert [c.capacity + 1 for c in rows] == [c.capacity for c in off_grid]


def test_channel_tracks_beside_narrow_and_full_devices():
    assert density.channel_tracks(420, 420) == 2
    assert density.channel_tracks(555, 755) == 1
    assert density.channel_tracks() == density.channel_tracks(555, 755)


def test_a_net_in_a_poly_strap_crosses_in_poly():
    subckt, lines = latch()
    plain = density.count(subckt, lines)
    strapped = density.count(subckt, lines, straps=[("M", 11, 15)])
    for line in (12, 13, 14):
        assert strapped[line].density == plain[line].density - 1
        assert strapped[line].poly == ["M"]
    assert [c.density for c in strapped[:12]] == [c.density for c in plain[:12]]


def test_a_strap_must_join_gate_lines_of_its_net():
    with pytest.raises(columns.OrderError, match="strap of M"):
        density.count(*latch(), straps=[("M", 6, 15)])


def column(line, density_, met1):
    return density.Column(line, line % 2 == 1, density_, met1, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_tightest_is_found_first_or_last(reverse):
    found = [column(0, 1, 5), column(1, 2, 5), column(2, 4, 5)]
    found = found[::-1] if reverse else found
    assert [c.line for c in density.tightest(found)] == [2]
    found = [column(0, 4, 4), column(1, 2, 5), column(2, 1, 6)]
    found = found[::-1] if reverse else found
    assert [c.line for c in density.tightest(found)] == [0]


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_margins_put_the_denser_column_first(reverse):
    found = [column(3, 2, 4), column(5, 3, 5)]
    found = found[::-1] if reverse else found
    assert [c.line for c in density.tightest(found)] == [5, 3]


def test_nothing_to_rank_fails():
    with pytest.raises(ValueError):
        density.tightest([])


def test_missing_or_garbled_order_fails(tmp_path):
    subckt, _ = latch()
    with pytest.raises(columns.OrderError, match="missing"):
        density.count(subckt, columns.read_order(tmp_path / "none.cols"))
    garbled = tmp_path / "garbled.cols"
    garbled.write_text((CASES / "rt_latch.cols").read_text().replace("XTN    XFP1", "XTN    XFP0"))
    with pytest.raises(columns.OrderError):
        density.count(subckt, columns.read_order(garbled))


def test_orders_table_fails_on_a_garbled_order(tmp_path, monkeypatch, capsys):
    (tmp_path / "bad.cdl").write_text((CASES / "rt_latch.cdl").read_text().replace("rt_latch", "bad"))
    (tmp_path / "bad.cols").write_text("DB DB\nXDN\n")
    monkeypatch.setattr(router_study, "CASES", tmp_path)
    assert router_study.main(["--orders", "bad"]) == 1
    assert "bad" in capsys.readouterr().err


def test_latch_summary_counted_by_hand():
    counted = density.count(*latch())

    # M, DB and Y cross line 8; DB, M, Y and Q each join the bands; every supply is on its own side
    assert density.long_nets(counted) == 3
    assert [c.line + 1 for c in counted if c.joined] == [1, 7, 13, 17]
    assert density.joins(counted) == 4
    assert density.crossings(counted) == 0
