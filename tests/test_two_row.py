from pathlib import Path

import pytest

import kit_drc
from ivdex import columns, density, devices, lef, tech, template
from ivdex.cells import common
from ivdex.devices import Gate
from ivdex.layout import Rect

PFET = "sky130_fd_pr__pfet_01v8"
CASES = Path(__file__).resolve().parent / "cases" / "two_row"
TAPLESS = {"nwell.4", "LU.3"}
ROW2_PINS = {"A": "INPUT", "D": "INPUT", "G": "INPUT", "M0": "OUTPUT", "M1": "OUTPUT", "Z": "OUTPUT"}


def row2():
    return columns.load(CASES / "rt_row2.cdl", CASES / "rt_row2.cols")


def routed_row2():
    subckt, lines = row2()
    placed = columns.place("rt_row2", subckt, lines)
    common.finish(placed.cell, subckt, placed.runs, placed.terminals, ROW2_PINS, placed.gates)
    return placed


def blank(sites=6):
    cell = template.new_cell("blank2", sites, rows=2)
    template.body_ports(cell)
    template.npc_band(cell)
    return cell


# TEMPLATE

def test_two_rows_share_the_vpwr_rail_and_one_well():
    cell = blank()
    rails = sorted((r.y0 + r.y1) // 2 for r in cell.on("met1") if r.width == cell.width)
    assert rails == [0, template.ROW_HEIGHT, 2 * template.ROW_HEIGHT]
    assert [r.net for r in sorted(cell.on("met1"), key=lambda r: r.y0) if r.width == cell.width] == \
        ["VGND", "VPWR", "VGND"]
    (well,) = cell.on("nwell")
    assert (well.y0, well.y1) == (template.NWELL_Y0, 2 * template.ROW_HEIGHT - template.NWELL_Y0)
    assert len(cell.on("npc")) == 2


def test_two_row_template_is_clean_in_the_kit_deck(tmp_path):
    cell = blank()
    cell.write_gds(tmp_path / "blank2.gds")
    assert kit_drc.violations(tmp_path / "blank2.gds", "blank2", tmp_path) == {}


def test_three_rows_are_refused():
    with pytest.raises(template.TemplateError, match="one or two rows"):
        template.new_cell("tall", 4, rows=3)


def test_two_row_macro_takes_the_double_site():
    text = lef.macro(blank())
    assert f"SITE {template.DOUBLE_SITE_NAME} ;" in text
    assert "SIZE 2.760 BY 4.760 ;" in text
    assert "RECT 0.000 3.570 2.760 4.760 ;" in text          # the upper row's pwell
    assert f"SITE {template.DOUBLE_SITE_NAME}\n" in lef.site()


# ORDERS

@pytest.mark.parametrize("text, message", [
    ("VGND VPWR | VPWR\n", "two-row column is 'N P | P N'"),
    ("VGND VPWR | VPWR VGND VGND\n", "two-row column is 'N P | P N'"),
    ("VGND VPWR | | VPWR VGND\n", "two-row column is 'N P | P N'"),
    ("VGND VPWR VPWR VGND\n", "needs an n-band item and a p-band item"),
    ("VGND VPWR | VPWR VGND\nXN0 XP0\n", "spans the same rows"),
    ("VGND VPWR\nXN0 XP0 | . .\n", "spans the same rows"),
])
def test_a_garbled_row_field_fails(tmp_path, text, message):
    (tmp_path / "bad.cols").write_text(text)
    with pytest.raises(columns.OrderError, match=message):
        columns.read_order(tmp_path / "bad.cols")


def test_rows_are_read_bottom_to_top():
    _, lines = row2()
    assert lines[5] == (".", "XG0", "XG1", ".")
    assert columns.band_names(lines) == ("n", "p", "p2", "n2")


@pytest.mark.parametrize("change, message", [
    ((3, 1, "=D"), None),
    ((3, 0, "=D"), "p band of a two-row order"),
    ((2, 1, "=Y"), "p band of a two-row order"),
    ((3, 2, "."), "meets no poly of D"),
    ((3, 2, "=G"), "meets no poly of D"),
    ((5, 2, "=G"), "p2 run needs a gate"),
])
def test_crossings_stand_on_gate_lines_of_the_p_bands(change, message):
    subckt, lines = row2()
    line, band, item = change
    lines[line] = tuple(item if index == band else old for index, old in enumerate(lines[line]))
    if message is None:
        columns.runs_of(lines, subckt)
        return
    with pytest.raises(columns.OrderError, match=message):
        columns.runs_of(lines, subckt)


def test_a_crossing_in_a_one_row_order_is_refused():
    subckt, _ = row2()
    with pytest.raises(columns.OrderError, match="two-row order"):
        columns.runs_of([("VGND", "VPWR"), ("XN0", "=D"), ("Y", "Y")], subckt)


# POLY CROSSING AT ITS RULE

def crossing_cell(step):
    """A pfet in the lower row and a crossing beside its contact, poly.4 from the diffusion plus step."""
    cell = blank(4)
    run = devices.diffusion_run("p", PFET, 420, [Gate(600, "G", 150)], ["VPWR", "S"], "P0")
    cell.add(*run.shapes)
    diffusion = run.diffusion
    half = tech.rule("poly.1a") // 2
    x = diffusion.x1 + tech.rule("poly.4") + half + step
    lower = columns.crossing_poly(x, "D")
    upper = template.flip(lower)
    return cell, diffusion, lower, [lower, upper, Rect("poly", lower.x0, lower.y1 - 5, lower.x1, upper.y0 + 5, "D")]


def test_a_crossing_at_poly4_is_accepted_and_5nm_closer_refused(tmp_path):
    cell, diffusion, lower, poly = crossing_cell(0)
    assert lower.distance(diffusion) == tech.rule("poly.4")
    columns.check_crossing(lower, [diffusion])
    cell.add(*poly)
    cell.write_gds(tmp_path / "at_rule.gds")
    assert kit_drc.violations(tmp_path / "at_rule.gds", cell.name, tmp_path) == {}
    # a cell with no tap breaks the well rules that the sign-off judges between taps
    assert set(kit_drc.magic_violations(tmp_path / "at_rule.gds", cell.name, tmp_path)) <= TAPLESS

    cell, diffusion, lower, poly = crossing_cell(-tech.GRID_NM)
    with pytest.raises(devices.DeviceError, match="under poly.4"):
        columns.check_crossing(lower, [diffusion])
    cell.add(*poly)
    cell.write_gds(tmp_path / "closer.gds")
    # the kit's KLayout deck has no poly.4 rule, so Magic's full rules judge the closer crossing
    found = kit_drc.magic_violations(tmp_path / "closer.gds", cell.name, tmp_path)
    assert set(found) - TAPLESS == {"poly.4"}, found


def test_placed_crossings_keep_poly4():
    subckt, lines = row2()
    placed = columns.place("rt_row2", subckt, lines)
    crossing = [r for r in placed.cell.on("poly") if r.net == "D" and r.height > 1000]
    assert crossing
    least = min(r.distance(d) for r in crossing for d in placed.cell.on("diff"))
    assert least == tech.rule("poly.4")


# ROUTING

def test_crossing_groups_join_the_rows_and_only_gates_are_terminals():
    subckt, lines = row2()
    placed = columns.place("rt_row2", subckt, lines)
    groups = {(g.net, g.name): g for g in placed.gates}
    assert not groups["D", "column 4, row 1"].terminal and not groups["D", "column 4, row 2"].terminal
    assert groups["D", "column 4, row 1"].tie == groups["D", "column 4, row 2"].tie == "column 4"
    assert groups["G", "column 6, row 1"].terminal and groups["G", "column 6, row 2"].terminal
    assert not groups["Y", "column 10, row 1"].terminal and groups["Y", "column 10, row 2"].terminal
    assert groups["A", "column 2, row 1"].tie is None


def test_every_kind_of_crossing_routes_clean_in_the_kit_deck(tmp_path):
    placed = routed_row2()
    cell = placed.cell
    assert cell.height == 2 * template.ROW_HEIGHT
    cell.write_gds(tmp_path / "rt_row2.gds")
    assert kit_drc.violations(tmp_path / "rt_row2.gds", "rt_row2", tmp_path) == {}
    # D and Y reach the other row through their crossings alone, never over the rail; D is wired in
    # both rows, and Y only in the lower one, because the upper inverter's gate is the crossing itself
    middle = template.ROW_HEIGHT
    for net, rows in (("D", {True, False}), ("Y", {True})):
        wires = [r for r in cell.shapes if r.net == net and r.layer in ("li1", "met1")]
        assert all(r.y1 < middle or r.y0 > middle for r in wires), net
        assert {r.y0 < middle for r in wires} == rows, net


# DENSITY BY HAND

def test_rows_counted_by_hand():
    subckt, lines = row2()
    counted = density.count(subckt, lines)
    lower = [c for c in counted if c.row == 0]
    upper = [c for c in counted if c.row == 1]
    assert len(lower) == len(upper) == len(lines)

    # lower row: Y has its diffusion at line 3 and its crossing at line 10, so it runs over lines 4 to 9;
    # D meets its crossing at line 4 and its contact at line 5, next to each other
    assert [c.density for c in lower] == [0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0]
    assert [c.crossing for c in lower][3:9] == [["Y"]] * 6
    # upper row: D, G and Y each meet the row at one line or two lines side by side
    assert [c.density for c in upper] == [0] * 11

    # a met1 row goes to the drop of D at line 5 in both rows; M0 and M1 have no other terminal
    assert [c.met1 for c in lower] == [5, 5, 5, 5, 4, 5, 5, 5, 5, 5, 5]
    assert [c.met1 for c in upper] == [5, 5, 5, 5, 4, 5, 5, 5, 5, 5, 5]

    bands = columns.runs_of(lines, subckt)
    assert density.rail_crossings(bands) == [(3, "D", "diffusion"), (5, "G", "gate"), (9, "Y", "gate")]
    assert density.crossing_breaks(bands) == 3


def test_one_row_counts_are_rows_of_zero():
    subckt, lines = columns.load(Path(__file__).resolve().parent / "cases" / "router" / "rt_latch.cdl",
                                 Path(__file__).resolve().parent / "cases" / "router" / "rt_latch.cols")
    assert {c.row for c in density.count(subckt, lines)} == {0}
