from pathlib import Path

import pytest

from decks import figure, run
from ivdex import columns, devices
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
    """The generator's own checks stop the layout of the planted fault: N2B left out of the columns."""
    order = [(".", p) if n == "XN2B" else (n, p) for n, p in iv_schmitt_1.ORDER]
    monkeypatch.setattr(iv_schmitt_1, "ORDER", order)
    with pytest.raises(columns.OrderError, match="devices not placed: XN2B"):
        iv_schmitt_1.build()


def test_feedback_nfet_has_two_equal_fingers():
    subckt = common.load_netlist("iv_schmitt_1")
    feedback = [d for d in subckt.devices if d.gate == "Y" and d.model.endswith("nfet_01v8")]
    assert len(feedback) == 2
    assert feedback[0].w == feedback[1].w and feedback[0].l == feedback[1].l
    assert {feedback[0].drain, feedback[0].source} == {"VPWR", "XN"}


def test_contact_moved_inward_past_licon11_is_refused():
    nfet = "sky130_fd_pr__nfet_01v8"
    gate = Gate(770, "A", 150)
    inner = 770 - 75 - 55 - 85
    devices.diffusion_run("n", nfet, 555, [gate], ["Y", "XN"], ends=(inner, None))
    with pytest.raises(devices.DeviceError, match="breaks licon.11"):
        devices.diffusion_run("n", nfet, 555, [gate], ["Y", "XN"], ends=(inner + 5, None))
    with pytest.raises(devices.DeviceError, match="breaks licon.11"):
        devices.diffusion_run("n", nfet, 555, [gate], ["Y", "XN"], ends=(None, 770 + 75 + 55 + 85 - 5))


def test_router_wires_the_schmitt_cell_alone_at_its_width():
    cell = iv_schmitt_1.build()
    assert cell.width == iv_schmitt_1.SITES * 460
