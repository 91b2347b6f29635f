import pytest

from ivdex import devices, tech, template
from ivdex.devices import DeviceError, Gate
from ivdex.layout import Rect

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def licon_at(y0):
    return Rect("licon1", 500, y0, 670, y0 + 170)


# R1: poly contact in the gate channel

def test_gate_contact_in_channel_is_accepted():
    shapes, terminal = devices.gate_contact(600, "A")
    devices.check_gate_contact(shapes[1])
    assert terminal.where == "channel"


def test_gate_contact_closer_to_n_diffusion_is_refused():
    with pytest.raises(DeviceError, match="licon.14"):
        devices.check_gate_contact(licon_at(template.GATE_CONTACT_Y0 - 10))


def test_gate_contact_closer_to_p_diffusion_is_refused():
    devices.check_gate_contact(licon_at(template.GATE_CONTACT_Y0 + 5))
    with pytest.raises(DeviceError, match="licon.9"):
        devices.check_gate_contact(licon_at(template.GATE_CONTACT_Y0 + 10))


def test_gate_contact_of_wrong_size_is_refused():
    with pytest.raises(DeviceError, match="licon.1"):
        devices.check_gate_contact(Rect("licon1", 500, 980, 680, 1150))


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


def test_contact_aside_gets_a_strap():
    run = devices.diffusion_run("n", NFET, 420, [Gate(500, "A")], ["VGND", "Y"])
    gate = run.poly[0]
    shapes, _ = devices.gate_column(500, "A", n_gate=gate, contact_x=500)
    assert len([s for s in shapes if s.layer == "poly"]) == 2
    shapes, _ = devices.gate_column(500, "A", n_gate=gate, contact_x=800)
    strap = shapes[-1]
    assert strap.layer == "poly" and strap.x0 == gate.x0 and strap.x1 == 800 + 165
    devices.check_spacing(run.shapes + shapes, 1840)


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
