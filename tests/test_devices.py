import pytest

from ivdex import devices, tech, template
from ivdex.devices import DeviceError, Gate
from ivdex.layout import Rect
from ivdex.router import grid

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def licon_at(y0, x=920):
    return Rect("licon1", x - 85, y0, x + 85, y0 + 170)


def full_width_cell():
    """Full-width devices on both sides of the channel, as in iv_inv_1."""
    cell = template.new_cell("t", 4)
    template.npc_band(cell)
    n = devices.diffusion_run("n", NFET, 555, [Gate(690, "A")], ["VGND", "Y"])
    p = devices.diffusion_run("p", PFET, 755, [Gate(690, "A")], ["VPWR", "Y"])
    cell.add(*n.shapes, *p.shapes)
    return cell


# R1: poly contact in the gate channel

def test_poly_contact_in_the_channel_is_accepted_at_the_contact_row():
    near = grid.surroundings(full_width_cell())
    assert grid.implant_shapes(licon_at(template.GATE_CONTACT_Y0), near) == []


def test_poly_contact_closer_to_n_diffusion_is_refused():
    near = grid.surroundings(full_width_cell())
    assert grid.implant_shapes(licon_at(template.NBAND[1] + tech.rule("licon.14") - 5), near) is None


def test_poly_contact_closer_to_psdm_needs_a_cut_that_full_width_pfets_forbid():
    near = grid.surroundings(full_width_cell())
    assert grid.implant_shapes(licon_at(template.GATE_CONTACT_Y0 + 5), near) is not None
    assert grid.implant_shapes(licon_at(template.GATE_CONTACT_Y0 + 10), near) is None


def test_poly_contact_beside_narrow_pfets_gets_a_psdm_cut():
    cell = template.new_cell("t", 4)
    template.npc_band(cell)
    p = devices.diffusion_run("p", PFET, 420, [Gate(920, "A")], ["VPWR", "Y"])
    cell.add(*p.shapes)
    near = grid.surroundings(cell)
    extra = grid.implant_shapes(licon_at(1190), near)
    layers = sorted(r.layer for r in extra)
    assert layers == ["npc", "psdm.cut"]
    cut = next(r for r in extra if r.layer == "psdm.cut")
    assert cut.y1 - (1190 + 170) == tech.rule("licon.9")
    assert min(d.y0 for d in near.p_diffusion) - cut.y1 >= tech.rule("psdm.5a")


# R2 and the width rules

@pytest.mark.parametrize("width", [360, 410])
def test_narrow_pfet_is_refused(width):
    with pytest.raises(DeviceError, match="pfet_01v8 has no model"):
        devices.check_device("p", PFET, width, 150)


def test_pfet_at_limit_is_accepted():
    devices.check_device("p", PFET, 420, 150)


def test_nfet_width_limits():
    devices.check_device("n", SPECIAL, 360, 150)
    with pytest.raises(DeviceError, match="below 0.36"):
        devices.check_device("n", SPECIAL, 355, 150)
    with pytest.raises(DeviceError, match="needs sky130_fd_pr__special_nfet_01v8"):
        devices.check_device("n", NFET, 415, 150)
    devices.check_device("n", NFET, 420, 150)
    with pytest.raises(DeviceError, match="only for W below"):
        devices.check_device("n", SPECIAL, 420, 150)


def test_device_must_fit_its_band():
    devices.check_device("n", NFET, 555, 150)
    with pytest.raises(DeviceError, match="does not fit"):
        devices.check_device("n", NFET, 560, 150)
    devices.check_device("p", PFET, 755, 150)
    with pytest.raises(DeviceError, match="does not fit"):
        devices.check_device("p", PFET, 760, 150)


def test_channel_length_limit():
    with pytest.raises(DeviceError, match="poly.1a"):
        devices.check_device("n", NFET, 420, 145)


def test_wrong_kind_for_band_is_refused():
    with pytest.raises(DeviceError, match="cannot be drawn"):
        devices.check_device("p", NFET, 420, 150)
    with pytest.raises(DeviceError, match="unknown band"):
        devices.check_device("x", NFET, 420, 150)


# DIFFUSION RUNS

def test_contact_between_gates_needs_licon11_twice_and_a_licon():
    # edge to edge gap of 2 * 0.055 + 0.17 = 0.28 um
    devices.diffusion_run("n", NFET, 420, [Gate(500, "A"), Gate(930, "B")], ["VGND", "X", "Y"])
    with pytest.raises(DeviceError, match="licon.11"):
        devices.diffusion_run("n", NFET, 420, [Gate(500, "A"), Gate(925, "B")], ["VGND", "X", "Y"])


def test_uncontacted_node_needs_poly_spacing():
    devices.diffusion_run("n", NFET, 420, [Gate(500, "A"), Gate(860, "B")], ["VGND", None, "Y"])
    with pytest.raises(DeviceError, match="poly.2"):
        devices.diffusion_run("n", NFET, 420, [Gate(500, "A"), Gate(855, "B")], ["VGND", None, "Y"])


def test_run_shapes_keep_the_rules():
    run = devices.diffusion_run("p", PFET, 755, [Gate(800, "A", 220)], ["VPWR", "Y"])
    diff = run.diffusion
    gate = [s for s in run.shapes if s.layer == "poly"][0]
    licons = [s for s in run.shapes if s.layer == "licon1"]
    assert gate.x0 - diff.x0 >= tech.rule("poly.7") and diff.x1 - gate.x1 >= tech.rule("poly.7")
    assert gate.y1 - diff.y1 == tech.rule("poly.8") and diff.y0 - gate.y0 == tech.rule("poly.8")
    for licon in licons:
        assert min(licon.x0 - diff.x0, diff.x1 - licon.x1, licon.y0 - diff.y0, diff.y1 - licon.y1) >= tech.rule("licon.5a")
        assert min(abs(licon.x1 - gate.x0), abs(gate.x1 - licon.x0)) >= tech.rule("licon.11")
    assert len(licons) == 4


def test_run_refuses_bad_net_lists():
    with pytest.raises(DeviceError, match="need 2 source/drain nets"):
        devices.diffusion_run("n", NFET, 420, [Gate(500, "A")], ["VGND"])
    with pytest.raises(DeviceError, match="both ends"):
        devices.diffusion_run("n", NFET, 420, [Gate(500, "A")], [None, "Y"])


def test_licon_column_needs_enclosure():
    assert len(devices._licon_column(0, 250)) == 1
    with pytest.raises(DeviceError, match="licon.5a"):
        devices._licon_column(0, 245)


def test_pad_beside_its_gate_gets_a_strap():
    run = devices.diffusion_run("n", NFET, 420, [Gate(500, "A")], ["VGND", "Y"])
    gate = run.poly[0]
    on_gate = grid.contact_shapes([gate], 500, template.GATE_CONTACT_Y0, True, True)
    assert len([s for s in on_gate if s.layer == "poly"]) == 2
    aside = grid.contact_shapes([gate], 900, template.GATE_CONTACT_Y0, True, True)
    strap = [s for s in aside if s.layer == "poly" and s.x0 == gate.x0 and s.x1 == 900 + 135]
    assert len(strap) == 1 and strap[0].height == tech.rule("poly.1a")


def test_split_column_is_not_joined():
    n = devices.diffusion_run("n", NFET, 420, [Gate(500, "CK")], ["B", "M"])
    p = devices.diffusion_run("p", PFET, 420, [Gate(500, "CKB")], ["B", "M"])
    with pytest.raises(DeviceError, match="split column"):
        devices.gate_column(500, "CK", n.poly[0], p.poly[0])


def test_poly_of_two_nets_touching_is_refused():
    first = Rect("poly", 400, 100, 550, 900, "A")
    with pytest.raises(DeviceError, match="poly of A and B touch"):
        devices.check_spacing([first, Rect("poly", 550, 100, 700, 900, "B")], 1840)


# TAPS

def test_tap_licon7_and_area_limits():
    devices.tap("ptap", 230, 300, 715, "VGND")
    with pytest.raises(DeviceError, match="minimum tap area"):
        devices.tap("ptap", 230, 300, 710, "VGND")
    with pytest.raises(DeviceError, match="licon.7"):
        devices.tap("ptap", 230, 300, 705, "VGND")


def test_diffusion_spacing_limit():
    first = Rect("diff", 200, 235, 700, 790)
    devices.check_spacing([first, Rect("diff", 970, 235, 1300, 790)], 1840)
    with pytest.raises(DeviceError, match="difftap.3"):
        devices.check_spacing([first, Rect("diff", 965, 235, 1300, 790)], 1840)


def test_poly_spacing_limit():
    first = Rect("poly", 400, 100, 550, 900, "A")
    devices.check_spacing([first, Rect("poly", 760, 100, 910, 900, "B")], 1840)
    with pytest.raises(DeviceError, match="poly.2"):
        devices.check_spacing([first, Rect("poly", 755, 100, 905, 900, "B")], 1840)


def test_diffusion_near_cell_side_is_refused():
    devices.check_spacing([Rect("diff", 135, 235, 700, 790)], 1380)
    with pytest.raises(DeviceError, match="cell side"):
        devices.check_spacing([Rect("diff", 130, 235, 700, 790)], 1380)
    with pytest.raises(DeviceError, match="cell side"):
        devices.check_spacing([Rect("diff", 700, 235, 1250, 790)], 1380)


def test_poly_pieces_joined_by_a_third_count_as_one():
    gate = Rect("poly", 400, 100, 550, 920, "A")
    pad = Rect("poly", 300, 930, 630, 1200, "A")
    joint = Rect("poly", 400, 915, 550, 935, "A")
    devices.check_spacing([gate, pad, joint], 1840)
    with pytest.raises(DeviceError, match="poly.2"):
        devices.check_spacing([gate, pad], 1840)
