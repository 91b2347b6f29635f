from pathlib import Path

import pytest

from decks import figure, run
from ivdex import devices, netlist
from ivdex.cells import common, iv_schmitt_1
from ivdex.devices import Gate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schmitt_cell"
BENCH = ROOT / "benches" / "hysteresis_iv_schmitt_1.sp"


# HYSTERESIS BENCH

def test_bench_thresholds_match_dc_sweeps_at_ss(tmp_path):
    """The bench's slow triangle and two DC sweeps of the extracted cell give the same thresholds."""
    (tmp_path / "bench").mkdir()
    (tmp_path / "dc").mkdir()
    bench = run(BENCH, "iv_schmitt_1", "ss_100C_1v60", tmp_path / "bench")
    sweeps = run(CASES / "hysteresis_dc.sp", "iv_schmitt_1", "ss_100C_1v60", tmp_path / "dc")
    rising, falling = figure(sweeps, "rising"), figure(sweeps, "falling")
    assert rising > falling + 0.3
    assert figure(bench, "up_v") == pytest.approx(rising, abs=0.003)
    assert figure(bench, "down_v") == pytest.approx(falling, abs=0.003)
    assert figure(bench, "width_v") == pytest.approx(rising - falling, abs=0.005)


# GENERATOR

def test_halved_feedback_nfet_is_refused_by_the_generator(monkeypatch):
    """The generator's own comparison stops the layout of the planted fault."""
    real = iv_schmitt_1.band

    def one_finger(kind, width, sequence, name, ends=(None, None)):
        if kind[0] == "n":
            sequence = [None if isinstance(item, Gate) and item.x == iv_schmitt_1.N2_X[1] else item
                        for item in sequence]
        return real(kind, width, sequence, name, ends)

    monkeypatch.setattr(iv_schmitt_1, "band", one_finger)
    with pytest.raises(netlist.NetlistError, match="layout differs from its netlist"):
        iv_schmitt_1.build()


def test_feedback_nfet_has_two_equal_fingers():
    subckt = common.load_netlist("iv_schmitt_1")
    feedback = [d for d in subckt.devices if d.gate == "Y" and d.model.endswith("nfet_01v8")]
    assert len(feedback) == 2
    assert feedback[0].w == feedback[1].w and feedback[0].l == feedback[1].l
    assert {feedback[0].drain, feedback[0].source} == {"VPWR", "XN"}


def test_two_nets_without_a_gate_between_are_refused():
    nfet = ("n", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(devices.DeviceError, match="meet with no gate between"):
        iv_schmitt_1.band(nfet, 555, ["Y", Gate(770, "A", 150), "XN", "VGND"], "N")


def test_band_splits_at_a_break():
    nfet = ("n", "sky130_fd_pr__nfet_01v8")
    runs = iv_schmitt_1.band(nfet, 555, ["Y", Gate(770, "A", 150), "XN", None, "XN", Gate(2000, "A", 150), "VGND"], "N")
    assert [r.nets for r in runs] == [["Y", "XN"], ["XN", "VGND"]]


def test_contact_moved_inward_past_licon11_is_refused():
    nfet = "sky130_fd_pr__nfet_01v8"
    gate = Gate(770, "A", 150)
    inner = 770 - 75 - 55 - 85
    devices.diffusion_run("n", nfet, 555, [gate], ["Y", "XN"], ends=(inner, None))
    with pytest.raises(devices.DeviceError, match="breaks licon.11"):
        devices.diffusion_run("n", nfet, 555, [gate], ["Y", "XN"], ends=(inner + 5, None))
    with pytest.raises(devices.DeviceError, match="breaks licon.11"):
        devices.diffusion_run("n", nfet, 555, [gate], ["Y", "XN"], ends=(None, 770 + 75 + 55 + 85 - 5))


def test_strap_across_the_contact_row_is_refused():
    pad = devices.gate_contact(1000, "Y")[0][0]
    crossing = devices.Rect("poly", 900, pad.y0 - 100, 1050, pad.y1 + 100, "Y")
    with pytest.raises(devices.DeviceError, match="crosses the contact row"):
        devices.gate_strap([crossing], "Y", pad)


@pytest.mark.xfail(strict=True, reason="listed miss: without the wires that its generator draws for A and Y, "
                                       "the router refuses iv_schmitt_1 (net A fits neither the channel nor any "
                                       "inner met1 track)")
def test_router_wires_the_schmitt_cell_alone(monkeypatch):
    real = common.finish

    def without_given_wires(cell, subckt, runs, terminals, directions, fixed=None):
        return real(cell, subckt, runs, terminals, directions)

    monkeypatch.setattr(common, "finish", without_given_wires)
    iv_schmitt_1.build()


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_sagged_loop_moves_under_one_percent_at_lower_gmin(corner_name, tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    at_15 = run(BENCH, "iv_schmitt_1", corner_name, tmp_path / "a", "gmin=1e-15", vdd=0.3)
    at_18 = run(BENCH, "iv_schmitt_1", corner_name, tmp_path / "b", "gmin=1e-18", vdd=0.3)
    assert figure(at_18, "width_v") == pytest.approx(figure(at_15, "width_v"), rel=0.01)
