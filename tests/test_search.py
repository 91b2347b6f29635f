from pathlib import Path

import pytest

from ivdex import columns, router
from ivdex.router import grid, search

UNIT = Path(__file__).resolve().parent / "cases" / "router" / "unit"


def spans_grid(spans):
    """A grid with one li1 node at each end of each net's span; every end is a terminal of its own."""
    layout = grid.Grid()
    for net, ends in spans:
        for x in ends:
            node = layout.add(grid.Node("li1", x, 1000, net=net))
            layout.terminals.setdefault(net, []).append(frozenset([node]))
    return layout


def chain_grid(passes=search.PASSES):
    subckt, lines = columns.load(UNIT / "chain3.cdl", UNIT / "chain3.cols")
    placed = columns.place("chain3", subckt, lines)
    layout = grid.build(placed.cell, placed.terminals, placed.gates, ["A", "D"])
    return search.PathFinder(layout, ["A", "D"], passes)


# TRACK ASSIGNMENT

SPANS = [("A", (0, 1000)), ("B", (500, 1500)), ("C", (1200, 2000)), ("D", (2100, 2500))]


@pytest.mark.parametrize("spans", [SPANS, SPANS[::-1]])
def test_left_edge_pass_by_hand_in_both_orders(spans):
    # rows 1190 (middle), then 850 and 1530 at equal distance, the lower first
    assigned = search.tracks(spans_grid(spans), [net for net, _ in spans])
    assert assigned == {"A": (1190, 0, 1000), "C": (1190, 1200, 2000), "D": (1190, 2100, 2500),
                        "B": (850, 500, 1500)}


def test_nets_beyond_the_rows_get_no_track():
    spans = [(f"N{number}", (0, 1000 + number)) for number in range(7)]
    assigned = search.tracks(spans_grid(spans), [net for net, _ in spans])
    assert sorted(y for y, _, _ in assigned.values()) == [510, 850, 1190, 1530, 1870]
    assert set(assigned) == {"N0", "N1", "N2", "N3", "N4"}


def test_supplies_and_nets_that_cross_no_column_get_no_track():
    layout = spans_grid([("VGND", (0, 2000)), ("A", (0, 900))])
    overlapping = layout.add(grid.Node("li1", 100, 1000, net="B"))
    wide = layout.add(grid.Node("li1", 800, 1000, net="B"))
    layout.terminals["B"] = [frozenset([overlapping, wide]), frozenset([wide])]
    assert set(search.tracks(layout, ["VGND", "A", "B"])) == {"A"}


# PASSES

def always(finder):
    """A judge that always finds a drawn problem, which keeps the search going to its last pass."""
    contact = next(n for n, node in enumerate(finder.grid.nodes) if node.kind == "contact")
    return lambda routes: [([contact], [contact])]


@pytest.mark.parametrize("start, passes", [(0.99, 1), (1.01, 1), (0.99, 3)])
def test_present_cost_stops_at_its_ceiling(start, passes):
    finder = chain_grid(passes)
    finder.present = search.PRESENT_CEILING / search.PRESENT_GROWTH * start
    finder.run(always(finder))
    expected = min(search.PRESENT_CEILING,
                   search.PRESENT_CEILING / search.PRESENT_GROWTH * start * search.PRESENT_GROWTH ** passes)
    assert finder.present == pytest.approx(expected)
    assert finder.present <= search.PRESENT_CEILING


def test_every_net_is_wired_again_on_the_stated_passes(monkeypatch):
    finder = chain_grid(passes=search.RIP_UP_EVERY)
    wired = []
    route_net = finder.route_net

    def counted(net):
        wired.append((len(finder.trace) + 1, net))
        return route_net(net)

    monkeypatch.setattr(finder, "route_net", counted)
    finder.run(always(finder))
    every = set(finder.grid.terminals)
    assert {net for number, net in wired if number == 1} == every
    assert {net for number, net in wired if number == search.RIP_UP_EVERY} == every
    assert all(number in (1, search.RIP_UP_EVERY) or net in finder.blocked for number, net in wired)


def test_two_runs_take_the_same_routes():
    first, second = chain_grid(), chain_grid()
    assert first.run().routes == second.run().routes


# LEARNED PAIRS

def used_pair(finder, kind):
    for net, route in sorted(finder.routes.items()):
        nodes = [n for n in route.nodes if finder.grid.nodes[n].kind == kind]
        if len(nodes) >= 2:
            return net, nodes[0], nodes[1]
    raise AssertionError(f"no net uses two {kind} positions")


def test_a_drawn_problem_between_two_cut_positions_of_one_net_makes_them_foes():
    finder = chain_grid()
    finder.run()
    net, first, second = used_pair(finder, "via")
    assert second not in finder.foes[first]
    finder.learn([([first], [second])])
    assert second in finder.foes[first] and first in finder.foes[second]
    assert finder.crowding(net)[first] >= 1


def test_a_drawn_problem_between_wire_positions_of_one_net_is_left_to_history():
    finder = chain_grid()
    finder.run()
    _, first, second = used_pair(finder, "li1")
    before = [list(finder.foes[first]), list(finder.conflicts[first])]
    finder.learn([([first], [second])])
    assert not finder.learned
    assert [finder.foes[first], finder.conflicts[first]] == before


def test_a_drawn_problem_between_two_nets_makes_a_conflict():
    finder = chain_grid()
    finder.run()
    routes = sorted(finder.routes.items())
    first = next(n for n in routes[0][1].nodes if finder.grid.nodes[n].kind == "li1")
    second = next(n for n in routes[1][1].nodes if finder.grid.nodes[n].kind == "li1")
    finder.learn([([first], [second])])
    assert second in finder.conflicts[first]
    assert finder.crowding(routes[0][0])[first] >= 1 and finder.crowding(routes[1][0])[second] >= 1


def test_a_terminal_that_nothing_reaches_fails():
    finder = chain_grid()
    island = finder.grid.add(grid.Node("li1", 0, 0, net="B"))
    finder.grid.terminals["B"].append(frozenset([island]))
    finder = search.PathFinder(finder.grid, ["A", "D"])
    with pytest.raises(search.NoPath, match="net B has a terminal"):
        finder.run()


def test_a_psdm_problem_is_blamed_on_the_cut_that_shaped_it():
    assert router.checked("psdm.cut") == "psdm"
    assert [router.checked(layer) for layer in ("li1", "poly", "npc")] == ["li1", "poly", "npc"]
