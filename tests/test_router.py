import filecmp
from pathlib import Path

import pytest

import kit_drc
from ivdex import columns, devices, netlist, router, tech, template
from ivdex.cells import common
from ivdex.devices import Gate
from ivdex.layout import Rect
from ivdex.router import GateGroup, RoutingError, draw, grid, search

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
UNIT = Path(__file__).resolve().parent / "cases" / "router" / "unit"


def blank(sites=4):
    cell = template.new_cell("t", sites)
    template.body_ports(cell)
    template.npc_band(cell)
    return cell


def inverter(cell, gate_x, n_net="VGND", p_net="VPWR", out="Y", gate="A"):
    n = devices.diffusion_run("n", NFET, 555, [Gate(gate_x, gate, 150)], [n_net, out])
    p = devices.diffusion_run("p", PFET, 755, [Gate(gate_x, gate, 150)], [p_net, out])
    cell.add(*n.shapes, *p.shapes)
    column = devices.gate_column(gate_x, gate, n.poly[0], p.poly[0])
    cell.add(*column)
    return n.terminals + p.terminals, [GateGroup(gate, (n.poly[0], p.poly[0], *column))]


def chain(sites=None, widen=2, passes=search.PASSES):
    subckt, lines = columns.load(UNIT / "chain3.cdl", UNIT / "chain3.cols")
    least = columns.least_sites(subckt, lines)
    return common.place_and_route("chain3", subckt, lines, {"A": "INPUT", "D": "OUTPUT"}, sites or least, widen,
                                  passes=passes)


def assert_clean(cell):
    found = draw.problems([r for r in cell.shapes if r.layer in draw.CHECKED])
    assert not found, [router.describe(p) for p in found]


# WHOLE CELLS

def test_inverter_pins_get_two_access_points():
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    routed = router.route(cell, terminals, ["A", "Y"], gates)
    for net in ("A", "Y"):
        assert len(routed.access_points(net)) >= 2
        assert len(router.access_points(cell, net)) >= 2
    assert_clean(cell)


def test_two_runs_give_the_same_gds(tmp_path):
    chain().write_gds(tmp_path / "first.gds")
    chain().write_gds(tmp_path / "second.gds")
    assert filecmp.cmp(tmp_path / "first.gds", tmp_path / "second.gds", shallow=False)


# T2: nets on neighbouring positions; the kit's deck judges the result
def test_crowded_chain_routes_clean_in_the_kit_deck(tmp_path):
    cell = chain()
    assert_clean(cell)
    cell.write_gds(tmp_path / "chain3.gds")
    assert kit_drc.violations(tmp_path / "chain3.gds", "chain3", tmp_path) == {}


# T3: a cell that has not converged at its last width fails its build
def test_no_convergence_at_the_last_width_fails_the_build():
    with pytest.raises(RoutingError) as caught:
        chain(widen=1, passes=1)
    message = str(caught.value)
    assert "no wiring found" in message and "unroutable" not in message
    assert "from 6 to 7 sites" in message


def test_supplies_in_the_opposite_bands_are_wired_to_their_rails():
    cell = blank(5)
    terminals, gates = inverter(cell, 1150, n_net="VPWR", p_net="VGND")
    routed = router.route(cell, terminals, ["A", "Y"], gates)
    assert routed.passes >= 1
    assert_clean(cell)


def test_crossing_nets():
    """P and Q swap between the bands across one gate G."""
    cell = blank(5)
    n = devices.diffusion_run("n", NFET, 555, [Gate(1150, "G", 150)], ["P", "Q"])
    p = devices.diffusion_run("p", PFET, 755, [Gate(1150, "G", 150)], ["Q", "P"])
    cell.add(*n.shapes, *p.shapes)
    column = devices.gate_column(1150, "G", n.poly[0], p.poly[0])
    cell.add(*column)
    router.route(cell, n.terminals + p.terminals, ["G", "P", "Q"], [GateGroup("G", (n.poly[0], p.poly[0], *column))])
    assert_clean(cell)


# PIN ACCESS

def test_pin_with_every_access_point_covered_is_refused():
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    cell.add(Rect("met1", 0, 560, cell.width, 2000, "OBS"))
    with pytest.raises(RoutingError, match="pin A has fewer than 2 met1 access points"):
        router.route(cell, terminals, ["A"], gates)


@pytest.mark.parametrize("kept, routes", [(1, False), (2, True)])
def test_pin_left_with_one_access_point_is_refused(kept, routes):
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    layout = grid.build(cell, terminals, gates, ["A"])
    layout.access["A"] = layout.access["A"][:kept]
    finder = search.PathFinder(layout, ["A"], 5)
    if routes:
        assert finder.run().converged
    else:
        with pytest.raises(search.NoPath, match="pin A has fewer than 2"):
            finder.run()


def test_layout_with_blocked_access_is_refused():
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    routed = router.route(cell, terminals, ["A", "Y"], gates)
    router.check_access(cell, ["A", "Y"])
    for point in router.access_points(cell, "A"):
        cell.add(Rect("met1", point.x - 145, point.y - 115, point.x + 145, point.y + 115, "BLOCK"))
    with pytest.raises(RoutingError, match="pin A has 0 met1 access points"):
        router.check_access(cell, ["A", "Y"])
    assert routed.access_points("A")


def test_single_terminal_net_that_is_no_port_is_refused():
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    with pytest.raises(RoutingError, match="net Y has a single terminal"):
        router.route(cell, terminals[:3], ["A"], gates)


def test_port_without_terminal_is_refused():
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    with pytest.raises(RoutingError, match="port Z has no terminal"):
        router.route(cell, terminals, ["A", "Y", "Z"], gates)


def test_body_net_is_refused():
    cell = blank(3)
    terminals, gates = inverter(cell, 690, n_net="VNB")
    with pytest.raises(RoutingError, match="VNB is a body net"):
        router.route(cell, terminals, ["A", "Y"], gates)


# SPACING

def test_li1_exactly_li3_from_another_net_is_free_and_5nm_closer_is_not():
    cell = blank(3)
    other = Rect("li1", 400, 500, 570, 900, "B")
    fixed = grid.ShapeIndex((None, r) for r in [other])
    at_rule = grid.square("li1", 570 + 170 + 85, 700, 85, 200)
    closer = grid.square("li1", 570 + 165 + 85, 700, 85, 200)
    assert grid.owner([at_rule], fixed, cell.width) is None
    assert grid.owner([closer], fixed, cell.width) == "B"
    assert not draw.problems([other, at_rule.on("li1", "C")])
    assert draw.problems([other, closer.on("li1", "C")])[0][3] == "0.165 um apart"


@pytest.mark.parametrize("gap", [170, 165])
def test_router_draws_li1_at_exactly_li3_and_never_closer(gap):
    """An obstacle of another net beside Y's straight riser: at li.3 the riser stays, 5 nm closer it goes."""
    cell = blank(5)
    terminals, gates = inverter(cell, 1150)
    riser = next(t.li for t in terminals if t.net == "Y")
    obstacle = Rect("li1", riser.x1 + gap, 800, riser.x1 + gap + 170, 1300, "OBS")
    cell.add(obstacle)
    router.route(cell, terminals, ["A", "Y"], gates)
    gaps = {round(r.distance(obstacle)) for r in cell.on("li1", "Y") if r.distance(obstacle) < 400}
    assert min(gaps) == 170 if gap == 170 else min(gaps) > 170
    assert_clean(cell)


def test_met1_pad_between_two_passing_wires_is_clean(tmp_path):
    """T5: an mcon pad on the middle block row with other nets' wires on both neighbouring rows."""
    cell = blank(4)
    x = 920
    pad = grid.square("met1", x, 1190, grid.PAD_LONG, grid.PAD_SHORT).on("met1", "C")
    below = Rect("met1", 200, 850 - 70, 1640, 850 + 70, "A")
    above = Rect("met1", 200, 1530 - 70, 1640, 1530 + 70, "B")
    cut = grid.square("mcon", x, 1190, grid.CUT_HALF).on("mcon", "C")
    landing = grid.square("li1", x, 1190, grid.LANDING_LONG, grid.LI_HALF).on("li1", "C")
    onward = Rect("met1", x, 1190 - grid.M1_HALF, x + 500, 1190 + grid.M1_HALF, "C")
    shapes = [pad, below, above, cut, landing, onward]
    assert not draw.problems(shapes)
    cell.add(*shapes)
    # each wire needs a via of its own to be a legal piece of metal; put them far off
    for net, y in (("A", 850), ("B", 1530)):
        cell.add(grid.square("mcon", 300, y, grid.CUT_HALF).on("mcon", net),
                 grid.square("met1", 300, y, grid.PAD_LONG, grid.PAD_SHORT).on("met1", net),
                 grid.square("li1", 300, y, grid.LANDING_LONG, grid.LI_HALF).on("li1", net))
    cell.write_gds(tmp_path / "t.gds")
    found = kit_drc.violations(tmp_path / "t.gds", "t", tmp_path)
    assert not {rule: n for rule, n in found.items() if rule.startswith(("m1.", "ct.", "li."))}


def test_pad_on_a_neighbouring_row_conflicts_with_a_pad_but_not_with_a_wire():
    wire = grid.square("met1", 920, 850, grid.M1_HALF)
    pad = grid.square("met1", 920, 1190, grid.PAD_LONG, grid.PAD_SHORT)
    other_pad = grid.square("met1", 920, 850, grid.PAD_LONG, grid.PAD_SHORT)
    assert pad.distance(wire) >= grid.SPACING["met1"]
    assert pad.distance(other_pad) < grid.SPACING["met1"]


def test_kit_deck_reports_a_spacing_error(tmp_path):
    cell = blank(3)
    cell.add(Rect("li1", 300, 500, 470, 900, "A"), Rect("li1", 635, 500, 805, 900, "B"))
    cell.write_gds(tmp_path / "t.gds")
    assert kit_drc.violations(tmp_path / "t.gds", "t", tmp_path).get("li.3", 0) >= 1


def test_kit_deck_that_cannot_run_fails(tmp_path):
    with pytest.raises(AssertionError, match="did not run"):
        kit_drc.violations(tmp_path / "missing.gds", "t", tmp_path)


def test_kit_deck_run_that_stops_before_the_end_of_its_report_fails(tmp_path):
    with pytest.raises(AssertionError, match="is no KLayout report"):
        kit_drc.violations(tmp_path / "t.gds", "t", tmp_path, program=str(UNIT / "early_klayout"))


def test_kit_deck_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(AssertionError, match="PDK_ROOT is not set"):
        kit_drc.violations(tmp_path / "t.gds", "t", tmp_path)


# RULE CHECK OF THE DRAWN WIRING

def test_problems_find_a_notch_and_its_filling_removes_it():
    first = Rect("li1", 0, 0, 170, 500, "A")
    second = Rect("li1", 230, 0, 400, 500, "A")
    assert draw.problems([first, second])[0][3] == "0.060 um apart"
    fills = draw.fill_notches([first, second], [])
    assert fills and not draw.problems([first, second] + fills)


def test_problems_find_a_neck_and_its_filling_removes_it():
    first = Rect("li1", 0, 0, 170, 500, "A")
    second = Rect("li1", 115, 500, 285, 1000, "A")
    assert draw.problems([first, second])[0][3].startswith("neck")
    fills = draw.fill_necks([first, second], [])
    assert fills and not draw.problems([first, second] + fills)


def test_problems_find_a_short_and_too_small_a_piece():
    assert "short" in draw.problems([Rect("li1", 0, 0, 170, 500, "A"), Rect("li1", 170, 0, 340, 500, "B")])[0][3]
    assert "area" in draw.problems([Rect("li1", 0, 0, 170, 170, "A")])[0][3]
    assert not draw.problems([Rect("li1", 0, 0, 170, 330, "A")])


def test_cuts_of_one_net_closer_than_the_rule_are_refused():
    assert draw.problems([Rect("mcon", 0, 0, 170, 170, "A"), Rect("mcon", 180, 0, 350, 170, "A")])
    assert not draw.problems([Rect("mcon", 0, 0, 170, 170, "A"), Rect("mcon", 360, 0, 530, 170, "A")])


def test_merge_joins_collinear_pieces_in_both_orders():
    pieces = [(1, Rect("li1", 0, 0, 170, 170, "A")), (2, Rect("li1", 115, 0, 285, 170, "A"))]
    for order in (pieces, pieces[::-1]):
        assert [r for _, r in draw.merge(order)] == [Rect("li1", 0, 0, 285, 170, "A")]


# SPLIT COLUMNS (T1)

def test_split_column_at_the_gate_pitch_is_refused_and_wider_accepted():
    """T1: a split column between two contacted columns at the 0.46 um gate pitch, and at its own pitch."""
    near = columns.split_contact(150)
    for left, right in ((1000 - 230, 1000 + near), (1000 - near, 1000 + 230)):
        with pytest.raises(devices.DeviceError, match="breaks li.3"):
            columns.check_split(1000, 150, contacts=[left, right])
    columns.check_split(1000, 150, contacts=[1000 - near, 1000 + near])
    with pytest.raises(devices.DeviceError, match="breaks li.3"):
        columns.check_split(1000, 150, contacts=[1000 - near + 5])
    reach = columns.split_reach(150, 150)
    with pytest.raises(devices.DeviceError, match="breaks poly.2"):
        columns.check_split(1000, 150, gates=[(1000 - 460, 150), (1000 + reach, 150)])
    columns.check_split(1000, 150, gates=[(1000 - reach, 150), (1000 + reach, 150)])


def test_placer_gives_a_split_column_its_local_pitch():
    subckt, lines = columns.load(UNIT / "split.cdl", UNIT / "split.cols")
    placed = columns.place("split", subckt, lines)
    assert placed.split == [3]
    assert placed.xs[3] - placed.xs[2] >= columns.split_contact(150)
    assert placed.xs[4] - placed.xs[3] >= columns.split_contact(150)
    assert placed.xs[3] - placed.xs[1] >= columns.split_reach(150, 150)


def test_split_column_routes_clean():
    subckt, lines = columns.load(UNIT / "split.cdl", UNIT / "split.cols")
    cell = common.place_and_route("split", subckt, lines, {"A": "INPUT", "CK": "INPUT", "CKB": "INPUT", "Y": "OUTPUT"},
                                  columns.least_sites(subckt, lines), 2)
    assert_clean(cell)


# COLUMN ORDERS AND NETLISTS

def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(columns.OrderError, match="missing"):
        columns.read_order(tmp_path / "none.cols")
    (tmp_path / "bad.cols").write_text("VGND VPWR XN0\n")
    with pytest.raises(columns.OrderError, match="needs an n-band item"):
        columns.read_order(tmp_path / "bad.cols")
    with pytest.raises(netlist.NetlistError, match="missing"):
        columns.load(tmp_path / "none.cdl", UNIT / "chain3.cols")
    (tmp_path / "bad.cdl").write_text(".SUBCKT bad A\nXN0 Y A\n.ENDS\n")
    with pytest.raises(netlist.NetlistError):
        columns.load(tmp_path / "bad.cdl", UNIT / "chain3.cols", "bad")


@pytest.mark.parametrize("lines, message", [
    ([("VGND", "VPWR"), ("XN0", "XP0"), ("B", "B")], "not placed"),
    ([("VGND", "VPWR"), ("XP0", "XN0"), ("B", "B")], "no n-band device"),
    ([("~B", "VPWR"), ("XN0", "XP0"), ("VGND", "B")], "start on a contacted net"),
    ([("VGND", "VPWR"), ("XN0", "XP0"), ("C", "B")], "joins B and VGND"),
    ([("VGND", "VPWR"), ("XN9", "XP0"), ("B", "B")], "no device XN9"),
])
def test_broken_orders_are_refused(lines, message):
    subckt, _ = columns.load(UNIT / "chain3.cdl", UNIT / "chain3.cols")
    with pytest.raises(columns.OrderError, match=message):
        columns.runs_of(lines, subckt)


def test_a_net_left_in_a_clash_is_named():
    subckt, lines = columns.load(UNIT / "chain3.cdl", UNIT / "chain3.cols")
    placed = columns.place("chain3", subckt, lines)
    with pytest.raises(router.NotConverged) as caught:
        router.route(placed.cell, placed.terminals, ["A", "D"], placed.gates, passes=1)
    assert caught.value.shared > 0
    assert caught.value.nets and set(caught.value.nets) <= {"A", "B", "C", "D", "VGND", "VPWR"}
