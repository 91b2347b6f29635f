import math

import pytest

import decks
from ivdex import netlist
from ivdex.bench_figures import FigureError, figures
from ivdex.liberty import ngspice
from ivdex.study import devices_gmid, retention_currents as study

CELL = study.DEFAULT_CDL
BAD = decks.ROOT / "tests" / "cases" / "dual_edge" / "bad"


def one_point(tmp_path, corner_name, supply, point, probes=()):
    """The balance of one state and tested node, and the log with any probe lines echoed after its op."""
    subckt = study.load(CELL)
    corner = decks.corner(corner_name)
    lines = study.deck(subckt, corner, supply, [point]).splitlines()
    last = lines.index(f"echo {ngspice.LAST}")
    log = ngspice.run_deck("\n".join([*lines[:last], *probes, *lines[last:]]) + "\n", tmp_path)
    return study.balances(subckt, corner, supply, log, [point])[0], log


# NODE TO DEVICE MAP

def test_the_devices_on_the_held_schmitt_output_and_their_roles(tmp_path):
    # Counted by hand in de_tgmux.cdl: Y_N is the drain of XN1_N and XP1_N, the source of XMN_N and
    # XMP_N, and the gate of XN2_N, XP2_N, XFN0_N and XFP0_N.
    subckt = study.load(CELL)
    assert study.touching(subckt, ("Y_N",)) == {
        "XN1_N": ["drain"], "XP1_N": ["drain"], "XN2_N": ["gate"], "XP2_N": ["gate"],
        "XFN0_N": ["gate"], "XFP0_N": ["gate"], "XMN_N": ["source"], "XMP_N": ["source"]}

    # Stored 1 with CLK high leaves Y_N low. XN1_N (gate M_N high) pulls it down through XN0_N, and both
    # multiplexer devices (CK high, CKB low) tie it to Z, which is low. XP1_N is off and leaks upward.
    # The kit's models set igcmod = igbmod = 0, so the gates take nothing.
    balance, _ = one_point(tmp_path, "tt_025C_1v80", 0.3, (1, 1, "Y"))
    roles = {name: (value > 0) - (value < 0) for name, value in balance.devices.items()}
    assert roles == {"XN1_N": 1, "XMN_N": 1, "XMP_N": 1, "XP1_N": -1,
                     "XN2_N": 0, "XP2_N": 0, "XFN0_N": 0, "XFP0_N": 0}
    assert balance.worst_device[0] == "XP1_N"
    assert balance.ratio > 1


def test_the_open_latch_follows_d_and_the_tested_pair_joins_y_and_z():
    assert study.levels(1, 1) == {"M_N": 1, "Y_N": 0, "Z": 0, "Q": 1, "CK": 1, "CKB": 0, "M_P": 0, "Y_P": 1,
                                  "D": 0, "CLK": 1}
    assert study.members("YZ", 0) == ("Y_P", "Z")


# WORST PICK

def balance(stored, devices):
    return study.Balance("tt_025C_1v80", 0.15, stored, 1, "M", ("M_N",), devices)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_state_is_picked_whichever_comes_first(order):
    states = [balance(0, {"XFN1_N": 3e-12, "XTP_N": -1e-12}), balance(1, {"XFP1_N": 2e-12, "XTN_N": -4e-12})]
    picked = study.worst([states[index] for index in order])
    assert picked.stored == 1
    assert picked.ratio == pytest.approx(0.5)


@pytest.mark.parametrize("devices", [{"XTN_N": -1e-12, "XTP_N": -5e-12, "XFN1_N": 2e-12},
                                     {"XTP_N": -5e-12, "XTN_N": -1e-12, "XFN1_N": 2e-12}])
def test_the_largest_disturbing_device_is_picked_whichever_comes_first(devices):
    found = balance(0, devices)
    assert found.worst_device == ("XTP_N", pytest.approx(5e-12))
    assert found.disturbing == pytest.approx(6e-12)
    assert found.holding == pytest.approx(2e-12)


def test_a_node_with_nothing_disturbing_it_is_never_the_worst():
    quiet = balance(0, {"XAN": 1e-12, "XAP": 2e-12})
    assert math.isinf(quiet.ratio) and quiet.worst_device == (None, 0.0)
    assert study.worst([quiet, balance(1, {"XFN1_N": 1e-12, "XTP_N": -1e-15})]).stored == 1


# FAULTS

def fails(capsys, path, message, tmp_path):
    assert study.main([str(path), "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert message in captured.err


def renamed(tmp_path, old, new):
    path = tmp_path / "renamed.cdl"
    path.write_text(CELL.read_text().replace(old, new))
    return path


@pytest.mark.parametrize("path, message", [(None, "missing"),
                                           (BAD / "de_nodes.cdl", "drain, gate, source, body and model"),
                                           (BAD / "wrong_ports.cdl", "not CLK D VGND VNB VPB VPWR Q")])
def test_a_missing_or_garbled_netlist_fails(capsys, tmp_path, path, message):
    fails(capsys, path or tmp_path / "none.cdl", message, tmp_path)


def test_a_missing_device_or_node_fails(capsys, tmp_path):
    fails(capsys, renamed(tmp_path, "XON Q", "XOUT Q"), "has no device XON", tmp_path)
    fails(capsys, renamed(tmp_path, "SN_P", "SNP"), "has no node SN_P", tmp_path)


def test_an_ngspice_failure_fails(capsys, tmp_path):
    # No model bin of nfet_01v8 covers L = 0.05 um, so ngspice stops on the first operating point.
    fails(capsys, renamed(tmp_path, "XON Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                          "XON Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.05"), "ngspice", tmp_path)


def test_a_missing_or_unparsed_current_fails():
    subckt = study.load(CELL)
    corner = decks.corner("tt_025C_1v80")
    point = (1, 1, "Q")
    names = [study.figure_name("s1h_Q", device, terminal)
             for device, terminals in study.touching(subckt, ("Q",)).items() for terminal in terminals]
    log = "".join(f"{name} = 1.5E-12\n" for name in names)

    # A current taken from Q, stored high, pulls it down.
    assert study.balances(subckt, corner, 0.15, log, [point])[0].disturbing == pytest.approx(3e-12)
    with pytest.raises(FigureError, match="printed 0 times"):
        study.balances(subckt, corner, 0.15, log.replace(names[0], "other"), [point])
    with pytest.raises(FigureError, match="has no number"):
        study.balances(subckt, corner, 0.15, log.replace("1.5E-12", "1.5E-12?", 1), [point])


# ONE CURRENT BY HAND

def test_the_output_nfet_holding_q_low_at_ss_is_n_phi_t_gm(tmp_path):
    # Stored 0 at ss_100C_1v60 and 0.15 V: Q is held low by XON alone, with Z at 0.15 V on its gate and
    # Q at 0.075 V, far below its V_T, so its drain current is n phi_t gm (gm = I_D/(n phi_t) in weak
    # inversion at any V_DS). This is the hold current of the table's Q row at ss and 0.15 V. The 10%
    # tolerance catches a factor of 2 many times over. The hand figure came out
    # 1.3% below the simulated one (0.545 pA against 0.553 pA).
    model = "m.xon.msky130_fd_pr__nfet_01v8"
    probes = []
    for name in ("gm", "vgs", "vds"):
        probes += [f"let probe = @{model}[{name}]", f"echo \"xon_{name} = $&probe\""]
    found, log = one_point(tmp_path / "cell", "ss_100C_1v60", 0.15, (0, 1, "Q"), probes)
    device = figures(log, ("xon_gm", "xon_vgs", "xon_vds"))
    assert device["xon_vgs"] == pytest.approx(0.15) and device["xon_vds"] == pytest.approx(0.075)

    xon = next(d for d in study.load(CELL).devices if d.name == "XON")
    parameters = devices_gmid.measure("n", xon.w / 1000, xon.l / 1000, "ss_100C_1v60", tmp_path / "gmid")
    assert device["xon_vgs"] < parameters.vt - 0.3
    hand = parameters.n_weak_inversion * parameters.phi_t * device["xon_gm"]

    assert [name for name, value in found.devices.items() if value > 0] == ["XON"]
    assert found.holding == pytest.approx(hand, rel=0.10)
