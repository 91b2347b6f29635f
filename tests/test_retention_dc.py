from concurrent.futures import ThreadPoolExecutor

import pytest

import decks
from ivdex import bench_figures, gmin
from ivdex.bench_figures import FigureError
from ivdex.liberty import corners, ngspice
from ivdex.study import dual_edge

ROOT = decks.ROOT
BENCH = ROOT / "benches" / "retention_dc_iv_dedfxtp_1.sp"
NODES = ("m1h", "y1h", "q1h", "m0h", "y0h", "q0h", "m1l", "y1l", "q1l", "m0l", "y0l", "q0l")


def held(node, supply):
    """The node's value in an intact state: m and q at the stored value, y at its inverse."""
    high = (node[1] == "1") != (node[0] == "y")
    return supply if high else 0.0


def log_of(top=1.8, bottom=0.02, step=0.01, changes=None, nodes=NODES, settle=None):
    """A run's printout. changes maps a level (V, rounded to mV) to {node: value at the end of the
    hold}; the value halfway is the same unless settle gives {level: {node: value halfway}}."""
    changes, settle = changes or {}, settle or {}
    lines = ["junk before", "retention_dc_nodes " + " ".join(nodes)]
    count = round((top - bottom) / step) + 1
    for k in range(count):
        supply = round(top - k * step, 6)
        end = {node: held(node, supply) for node in nodes}
        end.update(changes.get(round(supply, 3), {}))
        half = dict(end)
        half.update(settle.get(round(supply, 3), {}))
        for share, values in (("0.5", half), ("1", end)):
            lines.append(f"retention_dc {share} {supply:g} " + " ".join(f"{values[node]:g}" for node in nodes))
    return "\n".join(lines) + "\n"


def lowest(log, top=1.8):
    return bench_figures.lowest_held(bench_figures.retention_levels(log), top)


# LEVEL PICKING

def test_an_intact_cell_holds_down_to_the_floor():
    found, lost = lowest(log_of())
    assert found == pytest.approx(0.02)
    assert lost is None


@pytest.mark.parametrize("first, second", [("m1h", "m0l"), ("m0l", "m1h")])
def test_the_first_loss_from_the_top_decides_whichever_copy_loses_it(first, second):
    changes = {}
    for level in (0.25, 0.24):
        changes[level] = {first: 1.0 - held(first, 1.0)}
    for level in (0.2, 0.19):
        changes[level] = {first: 1.0 - held(first, 1.0), second: 1.0 - held(second, 1.0)}
    found, lost = lowest(log_of(changes={k: {n: v * k for n, v in c.items()} for k, c in changes.items()}))
    assert found == pytest.approx(0.26)
    assert lost == (pytest.approx(0.25), [first])


def test_a_level_held_again_below_the_first_loss_does_not_count():
    found, _ = lowest(log_of(changes={0.3: {"y0h": 0.0}}))
    assert found == pytest.approx(0.31)


def test_q_stuck_high_over_a_flipped_latch_counts_as_lost():
    found, lost = lowest(log_of(changes={0.35: {"m1h": 0.0, "y1h": 0.35}}))
    assert found == pytest.approx(0.36)
    assert lost[1] == ["m1h", "y1h"]


def test_an_intact_latch_behind_a_flipped_q_counts_as_lost():
    found, lost = lowest(log_of(changes={0.35: {"q0l": 0.35 * 0.61}}))
    assert found == pytest.approx(0.36)
    assert lost[1] == ["q0l"]


@pytest.mark.parametrize("share, kept", [(0.501, True), (0.499, False)])
def test_a_node_just_on_its_own_side_of_half_the_supply_holds(share, kept):
    found, _ = lowest(log_of(changes={0.2: {"m1l": 0.2 * share}}))
    assert found == pytest.approx(0.02 if kept else 0.21)


@pytest.mark.parametrize("moved, kept", [(0.0099, True), (0.0101, False)])
def test_a_node_still_moving_in_the_second_half_of_the_hold_is_not_held(moved, kept):
    found, _ = lowest(log_of(settle={0.2: {"m1l": 0.2 * (1 - moved)}}))
    assert found == pytest.approx(0.02 if kept else 0.21)


def test_a_cell_that_loses_at_the_corner_supply_gets_the_corner_supply():
    found, lost = lowest(log_of(changes={1.8: {"q1h": 0.0}}))
    assert found == pytest.approx(1.8)
    assert lost[0] == pytest.approx(1.8)


# GARBLED RUNS

@pytest.mark.parametrize("log, message", [
    (log_of().replace("retention_dc 1 1.5 1.5", "retention_dc 1 1.5 high"), "unparsed line"),
    (log_of().replace("retention_dc 1 1.5 1.5", "retention_dc 1 1.5 nan"), "unparsed line"),
    (log_of().replace("retention_dc 1 1.5 1.5 0", "retention_dc 1 1.5 1.5"), "unparsed line"),
    (log_of().replace("retention_dc_nodes m1h", "retention_dc_nodes m1x"), "is not m, y or q"),
    (log_of().replace("retention_dc_nodes m1h y1h", "retention_dc_nodes m1h m1h"), "not m, y and q once"),
    (log_of().replace("retention_dc_nodes m1h y1h q1h m0h", "retention_dc_nodes q1h y1h q1h m0h"),
     "not m, y and q once"),
    ("retention_dc_nodes " + " ".join(NODES) + "\n", "0 level rows"),
    (log_of().replace("retention_dc_nodes " + " ".join(NODES) + "\n", ""), "printed 0 times"),
    (log_of() + "retention_dc_nodes " + " ".join(NODES) + "\n", "printed 2 times"),
    ("\n".join(log_of().splitlines()[:-1]) + "\n", "not two for each level"),
    (log_of().replace("retention_dc 0.5 1.5 ", "retention_dc 0.4 1.5 "), "not halfway and at the end"),
    (log_of(step=0.0101), "not a step down of at most 0.01"),
    (log_of(top=0.02, bottom=1.8, step=-0.01), "not a step down")])
def test_a_garbled_run_fails(log, message):
    with pytest.raises(FigureError, match=message):
        lowest(log, top=None)


def test_a_run_that_starts_below_the_corner_supply_fails():
    with pytest.raises(FigureError, match="not the corner supply 1.8 V"):
        lowest(log_of(top=1.79), top=1.8)


# POST STEP

def post(folder, vdd="1.8"):
    return decks.post_step("retention_dc", folder, SIGNOFF_VDD=vdd)


def test_the_post_step_prints_lowest_v(tmp_path):
    (tmp_path / "run.log").write_text(log_of(changes={0.14: {"q1l": 0.0}}))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "lowest_v = 0.150\n"
    assert "lost at 0.14 V by q1l" in result.stderr


@pytest.mark.parametrize("log", [None, log_of().replace("retention_dc 1 0.5 0.5", "retention_dc 1 0.5 x")])
def test_the_post_step_fails_on_a_missing_or_garbled_log(tmp_path, log):
    decks.assert_post_step_fails("retention_dc", tmp_path, log, "lowest_v", SIGNOFF_VDD="1.8")


def test_the_post_step_fails_on_another_corner_supply(tmp_path):
    (tmp_path / "run.log").write_text(log_of())
    result = post(tmp_path, vdd="1.6")
    assert result.returncode == 1
    assert "not the corner supply 1.6 V" in result.stderr


# THE DECK

def test_the_deck_fails_without_the_cell_netlist(tmp_path):
    corner = decks.corner("tt_025C_1v80")
    text = dual_edge.deck(BENCH, corner, [(ROOT / "cells" / "iv_inv_1.cdl").read_text()])
    with pytest.raises(ngspice.SimulationError):
        dual_edge.simulate(text, tmp_path)
    with pytest.raises(FigureError):
        bench_figures.retention_levels((tmp_path / "run.log").read_text())


def test_the_deck_states_the_step_that_the_figure_checks():
    text = BENCH.read_text()
    assert f"vstep={bench_figures.STEP_V:g}" in text
    assert corners.spice_options() == "gmin=1e-15"


# SECOND SIMULATIONS

CELL_CDL = ROOT / "cells" / "iv_dedfxtp_1.cdl"


def off_side(supply, nodes):
    """The nodes off their own side of half the supply at the end of the hold."""
    return [node for node, (_, end) in nodes.items() if (end > supply / 2) != bench_figures.stored_high(node)]


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_a_10_ms_hold_keeps_every_state_at_lowest_v_and_loses_one_20_mv_below(corner_name, tmp_path):
    # At tt the nodes still move by up to 3 mV in the last 5 ms of the hold, so the transient is
    # judged on its sides and on how near it has come to the DC solution, not on settling.
    corner = decks.corner(corner_name)
    bench = dual_edge.static_retention(CELL_CDL, corner, tmp_path / "bench")
    lowest = bench["lowest_dc_v"]
    supply, held = dual_edge.sag_hold(CELL_CDL, corner, lowest, tmp_path / "at")
    assert off_side(supply, held) == []
    for node, (_, end) in held.items():
        assert end == pytest.approx(bench["levels"][lowest][node][1], abs=0.02 * lowest), node
    assert off_side(*dual_edge.sag_hold(CELL_CDL, corner, round(lowest - 0.02, 3), tmp_path / "below")) != []


def test_the_static_retention_figure_moves_under_one_percent_at_lower_gmin(tmp_path):
    corner = decks.corner("ss_100C_1v60")
    values = (gmin.GMIN, gmin.LOWER)
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda value: dual_edge.static_retention(CELL_CDL, corner, tmp_path / value,
                                                                       gmin_value=value), values))
    gmin.shifts(*[{"lowest_dc_v": run["lowest_dc_v"]} for run in found])


def test_the_kit_flop_runs_through_the_same_bench_with_its_own_latches():
    text = dual_edge.moved_probes(BENCH.read_text(), dual_edge.KIT_PROBES, dual_edge.KIT_FLOP)
    assert "let m1h = v(x1h.a_634_159#)" in text
    assert "let y0l = v(x0l.a_1059_315#)" in text
    assert text.count(dual_edge.KIT_FLOP) == 4
    with pytest.raises(dual_edge.StudyError, match="3 copies"):
        dual_edge.moved_probes(BENCH.read_text().replace("x0l c0l d0l vgnd vgnd vpwr vpwr q0l iv_dedfxtp_1", ""),
                               dual_edge.KIT_PROBES, dual_edge.KIT_FLOP)


def test_a_single_latch_candidate_is_probed_at_its_one_latch():
    text = dual_edge.moved_probes(BENCH.read_text(), dual_edge.PROBES["de_pulse"])
    assert "let m1l = v(x1l.m)" in text and "let y0h = v(x0h.y)" in text
    assert text.count(" iv_dedfxtp_1") == 4

