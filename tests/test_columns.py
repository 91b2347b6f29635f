from pathlib import Path

import pytest

from ivdex import columns, template
from ivdex.devices import DeviceError
from ivdex.study import router_study

UNIT = Path(__file__).resolve().parent / "cases" / "router" / "unit"


def chain():
    return columns.load(UNIT / "chain3.cdl", UNIT / "chain3.cols")


def test_widening_spreads_the_extra_sites_over_the_gate_lines():
    lines = [("x", "x")] * 17                   # eight gate lines
    assert columns.widening(lines, 0) == []
    assert columns.widening(lines, 1) == [9]
    assert columns.widening(lines, 2) == [5, 13]
    assert columns.widening(lines, 4) == [3, 7, 11, 15]


def test_least_width_and_one_site_more():
    subckt, lines = chain()
    least = columns.least_sites(subckt, lines)
    assert columns.place("chain3", subckt, lines).cell.width == least * template.SITE_WIDTH
    wider = columns.place("chain3", subckt, lines, least + 1)
    assert wider.cell.width == (least + 1) * template.SITE_WIDTH
    assert wider.xs[-1] > columns.place("chain3", subckt, lines).xs[-1]
    with pytest.raises(DeviceError, match="need 6 sites, not 5"):
        columns.place("chain3", subckt, lines, least - 1)


def test_a_break_keeps_difftap3_between_contacts():
    subckt, lines = chain()
    xs = columns.place("chain3", subckt, lines).xs
    assert xs[6] - xs[4] >= columns.BREAK


@pytest.mark.parametrize("names", [("case", "case_b"), ("case_b", "case")])
def test_study_order_takes_the_longest_netlist_name_in_both_orders(names, tmp_path, monkeypatch):
    for name in names:
        (tmp_path / f"{name}.cdl").write_text("")
    monkeypatch.setattr(router_study, "CASES", tmp_path)
    assert router_study.netlist_of("case_b") == "case_b"
    assert router_study.netlist_of("case") == "case"
    assert router_study.netlist_of("case_c") == "case"
    with pytest.raises(columns.OrderError, match="no netlist"):
        router_study.netlist_of("other")


def test_study_of_a_garbled_order_fails(tmp_path, monkeypatch):
    (tmp_path / "bad.cdl").write_text((UNIT / "chain3.cdl").read_text().replace("chain3", "bad"))
    (tmp_path / "bad.cols").write_text("B B\nXN0\n")
    monkeypatch.setattr(router_study, "CASES", tmp_path)
    assert router_study.main(["bad", "--grid", "rows", "--widen", "0", "--out", str(tmp_path / "out")]) == 1


def test_order_counts_of_the_split_case(capsys, monkeypatch):
    monkeypatch.setattr(router_study, "CASES", UNIT)
    assert not router_study.orders(["split", "chain3"], ["rows"])
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| split") or
            line.startswith("| chain3")]
    assert [row.split(" | ")[:7] for row in rows] == [["| split", "rows", "-", "6", "3", "1", "8"],
                                                       ["| chain3", "rows", "-", "6", "3", "0", "6"]]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="positions() bounds a line only by the contacts and gates of its own bands, so "
                   "a diffusion line with an uncontacted node beside a widened gate line of the other band stays "
                   "left of it, and the room that widening gives that gate line is not passed on (de_local at four "
                   "sites over its least width: line 11 at 2.89 um after line 10 at 3.135 um)")
def test_a_widened_order_keeps_its_lines_in_order():
    folder = UNIT.parents[1] / "dual_edge"
    subckt, lines = router_study.load("de_local", folder)
    placed = columns.place(subckt.name, subckt, lines, columns.least_sites(subckt, lines) + 4)
    drawn = [x for x, items in zip(placed.xs, lines) if any(item != columns.EMPTY for item in items)]
    assert drawn == sorted(drawn)
