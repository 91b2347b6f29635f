from pathlib import Path

import pytest

import kit_drc
from ivdex import columns, devices, router, tech, template
from ivdex.cells import common
from ivdex.devices import Gate
from ivdex.layout import Rect
from ivdex.router import GateGroup, draw, grid, search

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CASES = Path(__file__).resolve().parent / "cases" / "router"
UNIT = CASES / "unit"
RAIL_LI1 = {"n": template.LI_RAIL_HALF, "p": template.ROW_HEIGHT - template.LI_RAIL_HALF}


def blank(sites=3):
    cell = template.new_cell("t", sites)
    template.body_ports(cell)
    template.npc_band(cell)
    return cell


def inverter(cell, gate_x, n_width=555, p_width=755):
    n_kind = NFET if n_width >= tech.rule("difftap.2") else SPECIAL_NFET
    n = devices.diffusion_run("n", n_kind, n_width, [Gate(gate_x, "A", 150)], ["VGND", "Y"])
    p = devices.diffusion_run("p", PFET, p_width, [Gate(gate_x, "A", 150)], ["VPWR", "Y"])
    cell.add(*n.shapes, *p.shapes)
    column = devices.gate_column(gate_x, "A", n.poly[0], p.poly[0])
    cell.add(*column)
    return n.terminals + p.terminals, [GateGroup("A", (n.poly[0], p.poly[0], *column))]


def assert_clean(cell):
    found = draw.problems([r for r in cell.shapes if r.layer in draw.CHECKED])
    assert not found, [router.describe(p) for p in found]


# DEVICE WIDTHS AGAINST THE RAILS

def rail_gap(band, li):
    return li.y0 - RAIL_LI1["n"] if band == "n" else RAIL_LI1["p"] - li.y1


@pytest.mark.parametrize("band, width", [("p", w) for w in (420, 580, 585, 590, 600, 650, 700, 705, 710, 755)]
                         + [("n", w) for w in (360, 365, 370, 420, 555)])
def test_every_device_width_keeps_its_contact_li1_clear_of_the_rail(band, width):
    kind = PFET if band == "p" else (NFET if width >= tech.rule("difftap.2") else SPECIAL_NFET)
    run = devices.diffusion_run(band, kind, width, [Gate(690, "A", 150)], ["S", "D"])
    licons = [r for r in run.shapes if r.layer == "licon1"]
    assert licons
    for licon in licons:
        assert licon.y0 - run.diffusion.y0 >= tech.rule("licon.5a")
        assert run.diffusion.y1 - licon.y1 >= tech.rule("licon.5a")
    for terminal in run.terminals:
        assert rail_gap(band, terminal.li) >= tech.rule("li.3")
        covered = [r for r in licons if terminal.li.contains(r)]
        assert covered and terminal.li.y0 <= min(r.y0 for r in covered) - tech.rule("li.5")
        assert terminal.li.y1 >= max(r.y1 for r in covered) + tech.rule("li.5")


@pytest.mark.parametrize("p_width", [585, 600, 650, 700, 710])
def test_inverter_with_a_pfet_in_the_old_gap_routes_clean(p_width):
    cell = blank(3)
    terminals, gates = inverter(cell, 690, p_width=p_width)
    router.route(cell, terminals, ["A", "Y"], gates)
    assert_clean(cell)


def test_inverter_with_a_060_um_pfet_is_clean_in_the_kit_deck(tmp_path):
    cell = blank(3)
    terminals, gates = inverter(cell, 690, n_width=360, p_width=600)
    router.route(cell, terminals, ["A", "Y"], gates)
    cell.write_gds(tmp_path / "t.gds")
    assert kit_drc.violations(tmp_path / "t.gds", "t", tmp_path) == {}


def test_column_without_room_beside_the_rail_is_refused_with_its_reason():
    with pytest.raises(devices.DeviceError, match="li.3 from the rail"):
        devices._licon_column(1850, 2145, *devices.CONTACT_LI1)
    assert len(devices._licon_column(1850, 2145)) == 1


# CELL SIDES

KEEP = {"poly": tech.rule("poly.2") // 2, "licon1": tech.rule("licon.2") // 2, "npc": tech.rule("npc.2") // 2,
        "mcon": tech.rule("ct.2") // 2, "li1": tech.rule("li.3") // 2, "met1": tech.rule("m1.2") // 2,
        "psdm.cut": tech.rule("psdm.2")}


def too_near_a_side(shapes, width):
    return [r for r in shapes if r.layer in KEEP and not (r.x0 <= 0 and r.x1 >= width)
            and (r.x0 < KEEP[r.layer] or r.x1 > width - KEEP[r.layer])]


@pytest.fixture(scope="module")
def latch():
    subckt, lines = columns.load(CASES / "rt_latch.cdl", CASES / "rt_latch.cols")
    placed = columns.place("rt_latch", subckt, lines, columns.least_sites(subckt, lines) + 1)
    layout = grid.build(placed.cell, placed.terminals, list(placed.gates), common.signal_ports(subckt), True)
    return placed, layout


def test_no_latch_position_stands_within_half_its_spacing_of_a_side(latch):
    placed, layout = latch
    assert placed.cell.width == 11 * template.SITE_WIDTH
    near = [(node.describe(), r) for node in layout.nodes for r in too_near_a_side(node.shapes, placed.cell.width)]
    assert not near, near[:5]


@pytest.mark.parametrize("x, legal", [(240, True), (235, False)])
def test_contact_half_poly2_from_the_side_is_legal_and_5nm_closer_is_not(x, legal):
    cell = blank(3)
    _, gates = inverter(cell, 690)
    shapes = grid.contact_shapes(gates[0].polys, x, template.GATE_CONTACT_Y0, True, True)
    assert min(r.x0 for r in shapes if r.layer == "poly") == KEEP["poly"] - (240 - x)
    found = grid.legal_contact(shapes, "A", cell.on("poly"), grid.surroundings(cell))
    assert (found is not None) == legal


def test_routed_cells_keep_half_their_spacing_from_the_sides():
    cell = blank(3)
    terminals, gates = inverter(cell, 690)
    router.route(cell, terminals, ["A", "Y"], gates)
    assert not too_near_a_side(cell.shapes, cell.width)
    subckt, lines = columns.load(UNIT / "chain3.cdl", UNIT / "chain3.cols")
    chain = common.place_and_route("chain3", subckt, lines, {"A": "INPUT", "D": "OUTPUT"},
                                   columns.least_sites(subckt, lines), 2)
    assert not too_near_a_side(chain.shapes, chain.width)


# PSDM CUTS

def cut_of(node):
    return next((r for r in node.shapes if r.layer == "psdm.cut"), None)


def psdm_problems(cell, cuts):
    return [p for p in draw.problems(draw.with_cuts(cell.on("psdm") + list(cuts))) if p[0] == "psdm"]


def test_no_latch_contact_leaves_a_psdm_sliver_by_its_own_cut(latch):
    placed, layout = latch
    cuts = {cut_of(node) for node in layout.nodes if node.kind == "contact"} - {None}
    assert cuts
    assert not [cut for cut in cuts if psdm_problems(placed.cell, [cut])]


@pytest.mark.parametrize("layer", ["psdm.cut", "npc"])
def test_contacts_whose_implants_stand_too_close_are_never_used_together(latch, layer):
    """Two pads of one gate group on either side of its gate can carry a net across the column in
    poly, so their implants are checked against each other like any two pads of the net."""
    placed, layout = latch
    space = grid.SPACING[layer]
    shapes = [(number, r) for number, node in enumerate(layout.nodes) if node.kind == "contact"
              for r in node.shapes if r.layer == layer]
    close = [(a, b, first, second) for i, (a, first) in enumerate(shapes) for b, second in shapes[i + 1:]
             if a != b and 0 < first.distance(second) < space]
    assert close
    if layer == "psdm.cut":
        a, b, first, second = close[0]
        assert psdm_problems(placed.cell, [first, second])
    free = [(layout.nodes[a].describe(), layout.nodes[b].describe()) for a, b, _, _ in close
            if b not in layout.conflicts[a] and b not in layout.foes[a]]
    assert not free, free[:3]


def test_cut_that_leaves_a_psdm_sliver_below_the_template_band_is_refused():
    cell = blank(5)
    inverter(cell, 1150, p_width=420)
    near = grid.surroundings(cell)
    licon = grid.square("licon1", 1000, 1105, tech.rule("licon.1") // 2)
    cut = next(r for r in grid.implant_shapes(licon, near) if r.layer == "psdm.cut")
    # a psdm tongue under the template's psdm, ending 0.1 um beyond the cut
    tongue = Rect("psdm", cut.x1 - 300, template.PSDM_BOTTOM - 200, cut.x1 + 100, template.PSDM_BOTTOM)
    near.psdm.append(tongue)
    found = grid.implant_shapes(licon, near)
    assert found is None or not psdm_problems(cell, [tongue] + [r for r in found if r.layer == "psdm.cut"])


# GRID BUILD SPEED

def latch_grid(sites):
    subckt, lines = columns.load(CASES / "rt_latch.cdl", CASES / "rt_latch.cols")
    placed = columns.place("rt_latch", subckt, lines, sites)
    layout = grid.build(placed.cell, placed.terminals, list(placed.gates), common.signal_ports(subckt), True)
    return ([(n.kind, n.x, n.y, n.shapes, n.cost, n.net, n.group) for n in layout.nodes], layout.edges,
            layout.conflicts, layout.foes, layout.terminals, layout.access)


class PlainColumn:
    """Contacts checked against the whole placed cell, as before the cache."""

    def __init__(self, polys, net, left, right, fixed_poly, near):
        self.polys, self.net, self.fixed_poly, self.near = polys, net, fixed_poly, near

    def contact(self, x, y0, tall_poly, tall_li):
        shapes = grid.contact_shapes(self.polys, x, y0, tall_poly, tall_li)
        extra = grid.contact_extras(shapes, self.net, self.fixed_poly, self.near)
        return None if extra is None else (shapes, tuple(extra))


def test_grid_is_the_same_whatever_the_contact_cache_holds(monkeypatch):
    monkeypatch.setattr(grid, "CONTACT_CACHE", {})
    cold = latch_grid(11)
    assert grid.CONTACT_CACHE
    assert latch_grid(11) == cold
    wider = latch_grid(12)
    monkeypatch.setattr(grid, "CONTACT_CACHE", {})
    assert latch_grid(12) == wider
    monkeypatch.setattr(grid, "ColumnView", PlainColumn)
    assert latch_grid(11) == cold
    assert latch_grid(12) == wider


def test_a_wider_cell_works_out_again_only_the_columns_whose_surroundings_changed(monkeypatch):
    checked = []

    def counted(*args):
        checked.append(args)
        return contact_extras(*args)

    contact_extras = grid.contact_extras
    monkeypatch.setattr(grid, "contact_extras", counted)
    monkeypatch.setattr(grid, "CONTACT_CACHE", {})
    latch_grid(12)
    cold = len(checked)
    monkeypatch.setattr(grid, "CONTACT_CACHE", {})
    latch_grid(11)
    views = set(grid.CONTACT_CACHE)
    checked.clear()
    latch_grid(12)
    assert views & set(grid.CONTACT_CACHE)
    assert 0 < len(checked) < cold


def test_psdm_left_between_two_nets_cuts_is_blamed_on_both_cuts():
    cell = blank(8)
    layout = grid.Grid()
    top = template.PSDM_BOTTOM + 200
    for net, x0 in (("A", 1000), ("B", 1600)):
        layout.add(grid.Node("contact", x0, top, (Rect("psdm.cut", x0, template.PSDM_BOTTOM - 100, x0 + 400, top),),
                             net=net))
    fixed = [r for r in cell.shapes if r.layer in draw.CHECKED]
    routes = {"A": search.Route([0]), "B": search.Route([1])}
    found = router.blame(layout, routes, fixed, "t")
    assert found and all(sides == ([0, 1], [0, 1]) for sides in found), found

    # cuts apart by psdm.2 leave no narrow psdm
    layout.nodes[1] = grid.Node("contact", 1780, top, (Rect("psdm.cut", 1780, template.PSDM_BOTTOM - 100, 2180, top),),
                                net="B")
    assert router.blame(layout, routes, fixed, "t") == []
