from pathlib import Path

import pytest

from ivdex.study import floorplan

FRAGMENT = Path(__file__).resolve().parent / "cases" / "two_row" / "rc_mux.spice"


def test_crossing_ends_are_the_multiplexer_gates_of_each_row():
    text = FRAGMENT.read_text()
    assert floorplan.crossing_nodes(text, "ck") == ("ck__a_2t6", "ck__a_2t3")
    assert floorplan.crossing_nodes(text, "ckb") == ("ckb__a_5t5", "ckb__a_5t2")


def test_meas_lines_follow_each_phase_and_edge():
    lines = floorplan.measures(FRAGMENT.read_text())
    assert lines[0] == ("meas tran ck_rise trig v(xdut.ck__a_2t6) val=$&half td=14n rise=1 "
                        "targ v(xdut.ck__a_2t3) val=$&half td=14n rise=1")
    assert "td=14n fall=1" in lines[2] and lines[2].startswith("meas tran ckb_rise")
    assert "td=19n rise=1" in lines[3] and lines[3].startswith("meas tran ckb_fall")


@pytest.mark.parametrize("change, message", [
    (("X2 z__a_1t0 ck__a_2t3 y_p__a_4t0", "X2 z__a_1t0 ckb__a_2t3 y_p__a_4t0"), "0 multiplexer gates between Z and Y_P"),
    (("X3 z__a_1t3 ckb__a_5t5", "X3 z__a_1t3 ckb__a_5t6 y_n__a_3t0 VPB sky130_fd_pr__pfet_01v8 w=1 l=1\nX9 z__a_1t3 ckb__a_5t5"),
     "2 multiplexer gates between Z and Y_N"),
    (("X5 ckb__a_5t1 CLK VGND VNB sky130_fd_pr__nfet_01v8", "X5 ckb__a_5t1 CLK VGND VNB"), "is no transistor"),
])
def test_a_garbled_netlist_fails(change, message):
    text = FRAGMENT.read_text().replace(*change)
    with pytest.raises(floorplan.FloorplanError, match=message):
        floorplan.crossing_nodes(text, "ckb" if "ckb" in change[0] or "X5" in change[0] else "ck")


def test_no_transistor_or_no_phase_fails():
    with pytest.raises(floorplan.FloorplanError, match="no transistor"):
        floorplan.devices("* empty\n.subckt e A\n.ends\n")
    with pytest.raises(floorplan.FloorplanError, match="no clock phase"):
        floorplan.crossing_nodes(FRAGMENT.read_text(), "clk")


def figures(ck, ckb):
    return {"ck_rise_ps": ck, "ck_fall_ps": ck, "ckb_rise_ps": ckb, "ckb_fall_ps": ckb}


@pytest.mark.parametrize("factor, outside", [(0.61, False), (0.59, True), (1.59, False), (1.61, True)])
def test_ckb_agrees_just_inside_and_past_each_limit(factor, outside):
    ck, ckb = floorplan.ESTIMATE_PS["ck"], floorplan.ESTIMATE_PS["ckb"]
    assert bool(floorplan.judge(figures(ck, ckb * factor))) == outside


@pytest.mark.parametrize("factor, outside", [(0.01, False), (1.59, False), (1.61, True)])
def test_ck_is_held_under_its_bound(factor, outside):
    ck, ckb = floorplan.ESTIMATE_PS["ck"], floorplan.ESTIMATE_PS["ckb"]
    assert bool(floorplan.judge(figures(ck * factor, ckb))) == outside


def test_the_phases_are_judged_on_their_own_estimates():
    # each phase at the other's estimate: CK under its bound, CKB far too slow
    found = floorplan.judge(figures(floorplan.ESTIMATE_PS["ckb"], floorplan.ESTIMATE_PS["ck"]))
    assert set(found) == {"ckb_rise_ps", "ckb_fall_ps"}
    found = floorplan.judge(figures(floorplan.ESTIMATE_PS["ck"] * 2, floorplan.ESTIMATE_PS["ckb"] * 2))
    assert set(found) == {"ck_rise_ps", "ck_fall_ps", "ckb_rise_ps", "ckb_fall_ps"}


def test_the_estimates_by_hand():
    # 0.7 kohm with 3.2 fF and 1.1 fF behind it
    assert floorplan.ESTIMATE_PS == pytest.approx({"ck": 2.24, "ckb": 0.77})


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert floorplan.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "none.spice" in capsys.readouterr().err
