import ast
from pathlib import Path

import pytest

import kit_drc
from ivdex import columns, devices, router, tech, template
from ivdex.cells import common
from ivdex.devices import Gate
from ivdex.layout import Rect
from ivdex.router import GateGroup, draw, grid, straps

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
UNIT = Path(__file__).resolve().parent / "cases" / "router" / "unit"
LEFT = 690


def blank(sites=5):
    cell = template.new_cell("t", sites)
    template.body_ports(cell)
    template.npc_band(cell)
    return cell


def two_columns(pitch, n_nets, p_nets, n_width=555, p_width=755):
    """Two gate columns, each gate a group of its own, with their n and p runs sharing a middle net M."""
    cell = blank()
    xs = (LEFT, LEFT + pitch)
    n = devices.diffusion_run("n", NFET, n_width, [Gate(x, net) for x, net in zip(xs, n_nets)], ["VGND", "M", "VGND"])
    p = devices.diffusion_run("p", PFET, p_width, [Gate(x, net) for x, net in zip(xs, p_nets)], ["VPWR", "M", "VPWR"])
    cell.add(*n.shapes, *p.shapes)
    gates = [GateGroup(rect.net, (rect,)) for rect in n.poly + p.poly]
    return cell, gates


def joined_columns(nets, pitch=460):
    """Gate columns joined through the channel, one net each, as the placer draws them."""
    cell = blank(2 + len(nets))
    xs = [LEFT + i * pitch for i in range(len(nets))]
    gates = [Gate(x, net) for x, net in zip(xs, nets)]
    sources = ["VGND"] + ["S"] * (len(nets) - 1) + ["VGND"]
    n = devices.diffusion_run("n", NFET, 420, gates, sources)
    p = devices.diffusion_run("p", PFET, 420, gates, ["VPWR"] + ["S"] * (len(nets) - 1) + ["VPWR"])
    cell.add(*n.shapes, *p.shapes)
    groups = []
    for x, net, n_gate, p_gate in zip(xs, nets, n.poly, p.poly):
        column = devices.gate_column(x, net, n_gate, p_gate)
        cell.add(*column)
        groups.append(GateGroup(net, (n_gate, p_gate, *column)))
    return cell, n.terminals + p.terminals, groups


def offered(cell, gates):
    """Strap nodes on a grid of hubs alone, for pairs whose gates have no room for a poly contact."""
    layout = grid.Grid()
    hubs = [layout.add(grid.Node("group", g.polys[0].x0, g.polys[0].y0, (), 0.0, g.net, number))
            for number, g in enumerate(gates)]
    fixed = grid.ShapeIndex((None, r) for r in cell.shapes if r.layer in grid.WIRED)
    grid.add_straps(layout, gates, hubs, fixed, grid.surroundings(cell), cell.on("poly"), cell.width)
    return layout, [number for number, node in enumerate(layout.nodes) if node.kind == "strap"]


def gap(node, others):
    return min(rect.distance(other) for rect in node.shapes for other in others)


# SPACING TO OTHER NETS

@pytest.mark.parametrize("pitch, found", [(720, True), (715, False)])
def test_crossover_at_the_rectangle_pitch_and_not_5nm_closer(pitch, found):
    """Full-band devices leave 0.34 um between the endcaps, so the crossover needs a riser between
    the columns at poly.2 from both gates of the other nets: 0.72 um of pitch."""
    cell, gates = two_columns(pitch, ["G", "Y"], ["X", "G"])
    layout, nodes = offered(cell, gates)
    assert bool(nodes) == found
    others = cell.on("poly", "X") + cell.on("poly", "Y")
    for number in nodes:
        node = layout.nodes[number]
        assert node.net == "G" and sorted(layout.edges[number]) == [0, 3]
        assert gap(node, others) >= tech.rule("poly.2")
    if found:
        assert min(gap(layout.nodes[n], others) for n in nodes) == tech.rule("poly.2")


def test_crossover_riser_at_poly2_is_clean_in_the_kit_deck(tmp_path):
    cell, gates = two_columns(720, ["G", "Y"], ["X", "G"])
    layout, nodes = offered(cell, gates)
    cell.add(*layout.nodes[nodes[0]].shapes)
    cell.write_gds(tmp_path / "t.gds")
    assert kit_drc.violations(tmp_path / "t.gds", "t", tmp_path) == {}


def test_crossing_pair_offers_both_clocks_and_lets_one_cross():
    subckt, lines = columns.load(UNIT / "xover.cdl", UNIT / "xover.cols")
    placed = columns.place("xover", subckt, lines)
    layout = grid.build(placed.cell, placed.terminals, placed.gates, ["B", "CK", "CKB", "Y"])
    found = {net: [n for n, node in enumerate(layout.nodes) if node.kind == "strap" and node.net == net]
             for net in ("CK", "CKB")}
    assert found["CK"] and found["CKB"]
    for strap in found["CK"]:
        assert set(found["CKB"]) <= set(layout.conflicts[strap])


# DIFFUSION

def test_same_band_strap_keeps_exactly_poly4_from_diffusion():
    cell, gates = two_columns(460, ["G", "G"], ["X", "Y"])
    layout, nodes = offered(cell, gates)
    assert nodes
    diffusion = cell.on("diff")
    distances = [gap(layout.nodes[n], diffusion) for n in nodes]
    assert min(distances) == tech.rule("poly.4")
    assert not any(rect.overlaps(d) for n in nodes for rect in layout.nodes[n].shapes for d in diffusion)


def test_strap_across_diffusion_is_refused():
    cell, gates = two_columns(460, ["G", "Y"], ["X", "G"], 420, 420)
    assert offered(cell, gates)[1]
    cell.add(Rect("diff", LEFT + 130, 925, LEFT + 330, 1455))
    assert not offered(cell, gates)[1]


def test_settling_refuses_a_piece_5nm_inside_poly4():
    diffusion = Rect("diff", 0, 0, 1000, 500)
    obstacles = [(diffusion, tech.rule("poly.4"))]
    at_rule = Rect("poly", 100, 575, 900, 725)
    assert straps.settle([at_rule], [], obstacles) == (at_rule,)
    assert straps.settle([at_rule.moved(dy=-5)], [], obstacles) is None
    assert straps.settle([at_rule.moved(dy=-200)], [], obstacles) is None


# COLUMNS

def test_strap_joins_neighbouring_columns_only():
    cell, terminals, gates = joined_columns(["A", "A"])
    layout = grid.build(cell, terminals, gates, ["A"])
    hubs = [n for n, node in enumerate(layout.nodes) if node.kind == "group"]
    found = [n for n, node in enumerate(layout.nodes) if node.kind == "strap"]
    assert found
    for number in found:
        assert sorted(n for n in layout.edges[number]) == hubs
        assert all(r.layer == "poly" and r.net == "A" and LEFT - 75 <= r.x0 and r.x1 <= LEFT + 460 + 75
                   for r in layout.nodes[number].shapes)

    cell, terminals, gates = joined_columns(["A", "B", "A"])
    layout = grid.build(cell, terminals, gates, ["A", "B"])
    assert not any(node.kind == "strap" for node in layout.nodes)


def test_pair_geometry_is_found_once_and_moved():
    straps.cache.clear()
    first, gates = two_columns(460, ["G", "G"], ["X", "Y"])
    _, nodes = offered(first, gates)
    shifted = blank()
    for rect in first.shapes:
        if rect.layer in ("diff", "poly", "licon1"):
            shifted.add(rect.moved(dx=460))
    moved_gates = [GateGroup(g.net, tuple(p.moved(dx=460) for p in g.polys)) for g in gates]
    layout, moved = offered(shifted, moved_gates)
    assert len(straps.cache) == 1
    before = offered(first, gates)[0]
    assert [tuple(r.moved(dx=460) for r in before.nodes[n].shapes) for n in nodes] == \
        [layout.nodes[n].shapes for n in moved]


# DRAWN STRAP

def test_strapped_pair_routes_clean_in_the_kit_deck(tmp_path, monkeypatch):
    """The second column's CK gate loses its poly contacts, so only a strap can join it."""
    build = grid.build

    def without_contacts(*args, **kwargs):
        layout = build(*args, **kwargs)
        hub = next(n for n, node in enumerate(layout.nodes) if node.kind == "group" and node.group == 2)
        for other in list(layout.edges[hub]):
            if layout.nodes[other].kind == "contact":
                layout.edges[hub].remove(other)
                layout.edges[other].remove(hub)
        return layout

    monkeypatch.setattr(grid, "build", without_contacts)
    subckt, lines = columns.load(UNIT / "tgpair.cdl", UNIT / "tgpair.cols")
    placed = columns.place("tgpair", subckt, lines)
    assert [g.net for g in placed.gates] == ["CK", "CKB", "CK", "CKB"]
    cell = common.place_and_route("tgpair", subckt, lines, {"B": "INPUT", "CK": "INPUT", "CKB": "INPUT", "Y": "OUTPUT"},
                                  columns.least_sites(subckt, lines), 0)
    left, right = placed.gates[0].polys[0], placed.gates[2].polys[0]
    assert any(r.x0 <= left.x0 and right.x1 <= r.x1 for r in cell.on("poly", "CK"))
    found = draw.problems([r for r in cell.shapes if r.layer in draw.CHECKED])
    assert not found, [router.describe(p) for p in found]
    cell.write_gds(tmp_path / "tgpair.gds")
    assert kit_drc.violations(tmp_path / "tgpair.gds", "tgpair", tmp_path) == {}


def test_straps_do_not_import_the_grid():
    source = (Path(straps.__file__)).read_text()
    tree = ast.parse(source)
    imported = [alias.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.level == 1
                for alias in node.names]
    assert imported == []
