import pytest

from ivdex import devices, router, template
from ivdex.devices import Gate, Terminal
from ivdex.layout import Rect
from ivdex.router import Router, RoutingError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def blank(sites=4):
    return template.new_cell("t", sites)


def inverter(cell, gate_x, contact_x, n_net="VGND", p_net="VPWR", out="Y", gate="A"):
    n = devices.diffusion_run("n", NFET, 555, [Gate(gate_x, gate, 150)], [n_net, out])
    p = devices.diffusion_run("p", PFET, 755, [Gate(gate_x, gate, 150)], [p_net, out])
    cell.add(*n.shapes, *p.shapes)
    poly, contacts = devices.gate_column(gate_x, gate, n.poly[0], p.poly[0], contact_x=contact_x)
    cell.add(*poly)
    return n.terminals + p.terminals + contacts


def assert_clean(cell):
    """No li1 or met1 shape breaks spacing against another net."""
    probe = Router(cell, [], [])
    for layer in ("li1", "met1"):
        for rect in cell.on(layer):
            cell.shapes.remove(rect)
            problems = [p for p in probe.conflicts(rect) if "shorts" in p or "needed" in p]
            cell.shapes.append(rect)
            assert not problems, problems


def test_inverter_pins_get_two_access_points():
    cell = blank(3)
    routed = router.route(cell, inverter(cell, 810, 720), ["A", "Y"])
    for net in ("A", "Y"):
        assert len(routed.access_points(net)) >= 2
    assert_clean(cell)


# R3: pin access

def test_layout_with_blocked_access_is_refused():
    cell = blank(3)
    routed = router.route(cell, inverter(cell, 810, 720), ["A", "Y"])
    router.check_access(cell, ["A", "Y"])
    for point in routed.access_points("A"):
        cell.add(Rect("met1", point.x - 145, point.y - 115, point.x + 145, point.y + 115, "BLOCK"))
    with pytest.raises(RoutingError, match="pin A has 0 met1 access points"):
        router.check_access(cell, ["A", "Y"])


def test_router_refuses_a_pin_it_cannot_reach():
    cell = blank(1)
    shapes, terminal = devices.gate_contact(230, "A")
    cell.add(*shapes)
    # other nets fill every column that a stub could use
    cell.add(Rect("li1", 85, 255, 375, 810, "B"), Rect("li1", 85, 1320, 375, 2125, "C"))
    with pytest.raises(RoutingError, match="pin A"):
        router.route(cell, [terminal], ["A"])


def test_access_stub_is_the_smaller_one_in_both_orders():
    # the pad sits nearer one track; the stub goes there whichever side it is on
    for contact_x, track in ((300, 230), (1220, 1150)):
        cell = blank(3)
        shapes, terminal = devices.gate_contact(contact_x, "A")
        cell.add(*shapes)
        routed = router.route(cell, [terminal], ["A"])
        xs = {p.x for p in routed.access_points("A")}
        assert xs == {track}


def test_drain_riser_takes_the_nearer_track_in_both_orders():
    for n_x, p_x, track in ((1025, 1100, 1150), (355, 280, 230)):
        cell = blank(3)
        low = Terminal("Y", "n", Rect("li1", n_x - 85, 345, n_x + 85, 675, "Y"), n_x)
        high = Terminal("Y", "p", Rect("li1", p_x - 85, 1430, p_x + 85, 2100, "Y"), p_x)
        cell.add(low.li, high.li)
        routed = router.route(cell, [low, high], ["Y"])
        assert {p.x for p in routed.access_points("Y")} == {track}
        assert any("straight across" in line for line in routed.log)


def test_single_terminal_net_that_is_no_port_is_refused():
    cell = blank(2)
    _, terminal = devices.gate_contact(460, "N1")
    with pytest.raises(RoutingError, match="single terminal"):
        router.route(cell, [terminal], [])


def test_port_without_terminal_is_refused():
    cell = blank(3)
    with pytest.raises(RoutingError, match="port Z has no terminal"):
        router.route(cell, inverter(cell, 810, 720), ["A", "Y", "Z"])


def test_supplies_crossing_in_one_column_are_refused():
    cell = blank(3)
    with pytest.raises(RoutingError, match="no clear li1 column to its rail"):
        router.route(cell, inverter(cell, 810, 720, n_net="VPWR", p_net="VGND"), ["A", "Y"])


def test_supply_in_the_opposite_band_crosses_a_clear_band():
    cell = blank(3)
    n = devices.diffusion_run("n", NFET, 555, [Gate(810, "A", 150)], ["VPWR", "Y"])
    cell.add(*n.shapes)
    poly, pads = devices.gate_column(810, "A", n_gate=n.poly[0], contact_x=1020)
    cell.add(*poly)
    routed = Router(cell, n.terminals + pads, ["A"])
    routed.route_supply(n.terminals[0], "p")
    assert any(r.y0 == n.terminals[0].li.y0 and r.y1 == template.ROW_HEIGHT + template.LI_RAIL_HALF
               for r in cell.on("li1", "VPWR"))
    assert any("VPWR across the channel" in line for line in routed.log)
    assert_clean(cell)


def test_supply_in_the_opposite_band_is_refused_one_grid_step_too_close():
    """A p-band shape of another net at exactly li.3 from the strap is accepted, 5 nm closer refused."""
    for gap, fits in ((170, True), (165, False)):
        cell = blank(3)
        n = devices.diffusion_run("n", NFET, 555, [Gate(810, "A", 150)], ["VPWR", "Y"])
        cell.add(*n.shapes)
        poly, pads = devices.gate_column(810, "A", n_gate=n.poly[0], contact_x=1020)
        cell.add(*poly)
        li = n.terminals[0].li
        cell.add(Rect("li1", li.x1 + gap, 1430, li.x1 + gap + 170, 2100, "OTHER"))
        if fits:
            router.Router(cell, n.terminals, []).route_supply(n.terminals[0], "p")
        else:
            with pytest.raises(RoutingError, match="no clear li1 column"):
                router.Router(cell, n.terminals, []).route_supply(n.terminals[0], "p")


@pytest.mark.parametrize("net, wire, message", [
    ("Y", Rect("li1", 1500, 1000, 1670, 1170, "Y"), "leave its terminals in 2 pieces"),
    ("Y", Rect("li1", 1500, 1000, 1670, 1170, "A"), "labelled with another net"),
    ("Z", Rect("li1", 1500, 1000, 1670, 1170, "Z"), "net Z, which has no terminal"),
])
def test_bad_given_wires_are_refused(net, wire, message):
    cell = blank(4)
    terminals = inverter(cell, 810, 720)
    with pytest.raises(RoutingError, match=message):
        router.route(cell, terminals, ["A", "Y"], fixed={net: [wire]})


# SPACING

def test_li_spacing_limit():
    cell = blank(3)
    cell.add(Rect("li1", 400, 500, 570, 900, "B"))
    probe = Router(cell, [], [])
    assert not probe.conflicts(Rect("li1", 740, 500, 910, 900, "C"))
    assert probe.conflicts(Rect("li1", 735, 500, 905, 900, "C"))


def test_met1_spacing_limit():
    cell = blank(3)
    probe = Router(cell, [], [])
    # VGND rail top edge is at 0.24 um
    assert not probe.conflicts(Rect("met1", 400, 380, 700, 610, "C"))
    assert probe.conflicts(Rect("met1", 400, 375, 700, 610, "C"))


def test_cell_side_keep_out():
    cell = blank(3)
    probe = Router(cell, [], [])
    assert not probe.conflicts(Rect("li1", 85, 500, 255, 900, "C"))
    assert probe.conflicts(Rect("li1", 80, 500, 250, 900, "C"))
    assert probe.conflicts(Rect("li1", cell.width - 250, 500, cell.width - 80, 900, "C"))


def test_same_net_pieces_keep_spacing():
    cell = blank(3)
    cell.add(Rect("li1", 400, 500, 570, 900, "B"))
    probe = Router(cell, [], [])
    assert not probe.conflicts(Rect("li1", 570, 500, 740, 900, "B"))
    assert probe.conflicts(Rect("li1", 600, 500, 770, 900, "B"))
    cell.add(Rect("li1", 400, 900, 770, 1070, "B"))
    assert not probe.conflicts(Rect("li1", 600, 500, 770, 900, "B"))


def test_covered():
    square = Rect("li1", 0, 0, 170, 170)
    assert router.covered(square, [Rect("li1", 0, 0, 100, 170), Rect("li1", 100, 0, 170, 170)])
    assert not router.covered(square, [Rect("li1", 0, 0, 100, 170), Rect("li1", 105, 0, 170, 170)])


# MANY NETS

def test_net_blocked_in_the_channel_goes_to_met1():
    cell = blank(8)
    terminals = inverter(cell, 1450, 1360, n_net="VGND", p_net="VPWR", out="Y", gate="G1")
    left = devices.diffusion_run("n", NFET, 555, [Gate(500, "G1", 150)], ["VGND", "X"])
    right = devices.diffusion_run("n", NFET, 555, [Gate(2470, "G2", 150)], ["X", "VGND"])
    cell.add(*left.shapes, *right.shapes)
    for run, contact in ((left, 410), (right, 2560)):
        poly, pads = devices.gate_column(run.gates[0].x, run.gates[0].net, n_gate=run.poly[0], contact_x=contact)
        cell.add(*poly)
        terminals += pads
    routed = router.route(cell, terminals + left.terminals + right.terminals, ["Y", "G1", "G2"])
    assert any(r.net == "X" for r in cell.on("met1"))
    assert any("X on met1" in line for line in routed.log)
    assert_clean(cell)
    devices.check_spacing(cell.shapes, cell.width)
    assert any("G1 on the channel trunk" in line for line in routed.log)
    for net in ("Y", "G1", "G2"):
        assert len(routed.access_points(net)) >= 2


def crossing(contact_x, ports):
    """P and Q swap between the bands across one gate G."""
    cell = blank(5)
    n = devices.diffusion_run("n", NFET, 555, [Gate(1150, "G", 150)], ["P", "Q"])
    p = devices.diffusion_run("p", PFET, 755, [Gate(1150, "G", 150)], ["Q", "P"])
    cell.add(*n.shapes, *p.shapes)
    poly, pads = devices.gate_column(1150, "G", n.poly[0], p.poly[0], contact_x=contact_x)
    cell.add(*poly)
    return cell, router.route(cell, n.terminals + p.terminals + pads, ports)


@pytest.mark.xfail(reason="listed miss: with the gate contact between them in the channel, two nets "
                          "that swap between the n and p bands cannot both be wired", strict=False)
def test_crossing_nets():
    cell, _ = crossing(1150, ["G", "P", "Q"])
    assert_clean(cell)


def test_crossing_nets_with_the_gate_contact_aside():
    cell, routed = crossing(500, ["G"])
    assert any("P on the channel trunk" in line for line in routed.log)
    assert any("Q on met1" in line for line in routed.log)
    assert_clean(cell)
    devices.check_spacing(cell.shapes, cell.width)
    assert len(routed.access_points("G")) >= 2


def test_track_order_is_the_same_in_both_orders():
    low = Terminal("X", "n", Rect("li1", 100, 345, 270, 675, "X"), 185)
    high = Terminal("X", "p", Rect("li1", 900, 1430, 1070, 2100, "X"), 985)
    assert Router.track_order([low, high]) == Router.track_order([high, low])
    assert Router.track_order([low, low])[0] == 510
    assert Router.track_order([high, high])[0] == 1870


def test_li1_and_met1_join_only_through_an_mcon():
    li = Rect("li1", 0, 0, 170, 170, "X")
    met = Rect("met1", 0, 0, 230, 230, "X")
    mcon = Rect("mcon", 0, 0, 170, 170, "X")
    assert not router.wired(li, met) and not router.wired(met, li)
    assert router.wired(li, mcon) and router.wired(mcon, met)
    assert router.wired(li, Rect("li1", 170, 0, 340, 170, "X"))
    assert not router.wired(mcon, Rect("li1", 170, 0, 340, 170, "X"))
