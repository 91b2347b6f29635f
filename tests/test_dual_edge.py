from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import decks
from ivdex import bench_figures, gmin, netlist
from ivdex.bench_figures import FigureError
from ivdex.study import dual_edge

ROOT = decks.ROOT
CELL_CDL = ROOT / "cells" / "iv_dedfxtp_1.cdl"
BAD = dual_edge.CANDIDATES / "bad"
DELAYS = {"rise_rise_ps": 130.0, "fall_rise_ps": 137.0, "rise_fall_ps": 124.0, "fall_fall_ps": 126.0}


# WORST SKEW

@pytest.mark.parametrize("delays, worst", [
    ({"rise_rise_ps": 100.0, "fall_rise_ps": 112.0, "rise_fall_ps": 90.0, "fall_fall_ps": 93.0}, 12.0),
    ({"rise_rise_ps": 100.0, "fall_rise_ps": 97.0, "rise_fall_ps": 90.0, "fall_fall_ps": 78.0}, 12.0)])
def test_the_larger_difference_is_the_worst_whether_first_or_last(delays, worst):
    assert bench_figures.worst_skew(delays) == pytest.approx(worst)


def test_a_slower_falling_edge_counts_like_a_slower_rising_edge():
    assert bench_figures.worst_skew({"rise_rise_ps": 112.0, "fall_rise_ps": 100.0, "rise_fall_ps": 90.0,
                                     "fall_fall_ps": 90.0}) == pytest.approx(12.0)


# READING A RUN

def log_of(found):
    return "".join(f"{name} = {value:e}\n" for name, value in found.items())


def test_printed_figures_are_read():
    assert bench_figures.figures("junk\n" + log_of(DELAYS), bench_figures.DELAYS) == DELAYS


@pytest.mark.parametrize("log, message", [
    (log_of({k: v for k, v in DELAYS.items() if k != "fall_fall_ps"}), "fall_fall_ps is printed 0 times"),
    (log_of(DELAYS).replace("1.260000e+02", "failed"), "fall_fall_ps has no number"),
    (log_of(DELAYS).replace("1.260000e+02", "1.26e+02 targ=3e-8"), "fall_fall_ps has no number"),
    (log_of(DELAYS) + "fall_fall_ps = 1.0\n", "fall_fall_ps is printed 2 times")])
def test_a_missing_unparsed_or_repeated_measurement_fails(log, message):
    with pytest.raises(FigureError, match=message):
        bench_figures.figures(log, bench_figures.DELAYS)


def post(folder):
    return decks.post_step("skew", folder)


def test_the_post_script_prints_the_worst_skew(tmp_path):
    (tmp_path / "run.log").write_text(log_of(DELAYS))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "worst_ps = 7.000\n"


@pytest.mark.parametrize("log", [None, log_of(DELAYS).replace("1.300000e+02", "nan?")])
def test_the_post_script_fails_on_a_missing_or_garbled_log(tmp_path, log):
    decks.assert_post_step_fails("skew", tmp_path, log, "worst_ps")


# CANDIDATE NETLISTS

def test_a_missing_candidate_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        dual_edge.candidate(tmp_path / "de_none.cdl")


@pytest.mark.parametrize("name, message", [("de_nodes", "drain, gate, source, body and model"),
                                           ("de_nomodel", "drain, gate, source, body and model"),
                                           ("wrong_ports", "not CLK D VGND VNB VPB VPWR Q")])
def test_a_garbled_candidate_netlist_fails(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        dual_edge.candidate(BAD / f"{name}.cdl")


def test_a_candidate_runs_as_the_cell():
    text = dual_edge.candidate(dual_edge.CANDIDATES / "de_weak.cdl")
    assert text.startswith(".SUBCKT iv_dedfxtp_1 CLK D VGND VNB VPB VPWR Q\n")


def test_the_chosen_cell_is_the_picked_candidate_resized():
    picked = netlist.load(dual_edge.CANDIDATES / "de_tgmux.cdl", "de_tgmux")
    cell = netlist.load(CELL_CDL, "iv_dedfxtp_1")

    def circuit(subckt):
        return sorted((d.name, tuple(sorted((d.drain, d.source))), d.gate, d.body, d.model) for d in subckt.devices)

    assert cell.ports == picked.ports
    assert circuit(cell) == circuit(picked)


# PICK

BOUNDS = {"cq_skew": 10.0, "retention": 0.15, "retention_dc": 0.15, "clock_energy": 0.6, "area": 30.0}


def test_the_bounds_are_the_specification_rows():
    assert dual_edge.limits() == BOUNDS


def figures_of(skew, lowest, ratio, area, static=0.1):
    return {"worst_ps": skew, "lowest_v": lowest, "lowest_dc_v": static, "ratio": ratio, "area_um2": area}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_lower_energy_is_picked_in_either_order(order):
    found = {"a": figures_of(8.0, 0.1, 0.55, 28.0), "b": figures_of(6.0, 0.1, 0.58, 26.0)}
    assert dual_edge.pick({name: found[name] for name in order}, BOUNDS) == "a"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_of_two_that_miss_as_many_rows_the_nearer_is_picked_in_either_order(order):
    found = {"a": figures_of(8.0, 0.1, 0.64, 40.0), "b": figures_of(8.0, 0.1, 0.74, 30.6)}
    assert dual_edge.excess(found["a"], BOUNDS) == pytest.approx(0.64 / 0.6 - 1 + 40.0 / 30.0 - 1)
    assert dual_edge.pick({name: found[name] for name in order}, BOUNDS) == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_candidate_that_misses_a_row_loses_to_one_that_misses_none(order):
    found = {"a": figures_of(10.01, 0.1, 0.40, 20.0), "b": figures_of(10.0, 0.15, 0.60, 30.0)}
    assert dual_edge.misses(found["a"], BOUNDS) == ["cq_skew"]
    assert dual_edge.misses(found["b"], BOUNDS) == []
    assert dual_edge.pick({name: found[name] for name in order}, BOUNDS) == "b"


@pytest.mark.parametrize("figure, value", [("worst_ps", 10.001), ("lowest_v", 0.1501), ("lowest_dc_v", 0.1501),
                                           ("ratio", 0.6001), ("area_um2", 30.01)])
def test_a_figure_just_past_its_limit_is_a_miss(figure, value):
    found = figures_of(10.0, 0.15, 0.6, 30.0)
    found[figure] = value
    assert len(dual_edge.misses(found, BOUNDS)) == 1


def test_a_candidate_without_a_figure_cannot_be_picked():
    found = figures_of(8.0, 0.1, 0.55, 28.0)
    del found["lowest_v"]
    with pytest.raises(dual_edge.StudyError, match="lowest_v"):
        dual_edge.pick({"a": found}, BOUNDS)
    with pytest.raises(dual_edge.StudyError, match="no candidate"):
        dual_edge.pick({}, BOUNDS)


def test_a_constraint_is_the_worse_of_both_data_directions():
    results = [(("a", "tt", "setup", ("rise", 0)), {"ps": 120.0}), (("a", "tt", "setup", ("rise", 1)), {"ps": 410.0}),
               (("a", "tt", "skew", "2f"), {**DELAYS, "worst_ps": 7.0}),
               (("a", "tt", "skew", "10f"), {**DELAYS, "worst_ps": 9.0})]
    row = dual_edge.collect(results)[("a", "tt")]
    assert row["setup_rise_ps"] == 410.0
    assert row["worst_ps"] == 9.0
    reversed_row = dual_edge.collect(results[::-1])[("a", "tt")]
    assert reversed_row["setup_rise_ps"] == 410.0
    assert reversed_row["worst_ps"] == 9.0


def test_the_static_figure_and_the_kit_flop_join_the_rows():
    results = [(("a", "tt", "skew", load), {**DELAYS, "worst_ps": 7.0}) for load in dual_edge.LOADS]
    results += [(("a", "tt", "retention_dc", None), {"lowest_dc_v": 0.12, "lost": (0.11, ["m1h"])}),
                ((dual_edge.KIT_FLOP, "tt", "retention_dc", None), {"lowest_dc_v": 0.16, "lost": (0.15, ["q0l"])})]
    rows = dual_edge.collect(results)
    assert rows[("a", "tt")]["lowest_dc_v"] == 0.12
    assert rows[(dual_edge.KIT_FLOP, "tt")] == {"lowest_dc_v": 0.16}


def test_a_cell_that_holds_only_on_charge_misses_the_static_row():
    assert dual_edge.misses(figures_of(8.0, 0.05, 0.55, 28.0, static=0.36), BOUNDS) == ["retention_dc"]


def test_the_cell_runs_under_its_own_name_on_the_orders_of_its_circuit():
    assert dual_edge.netlist_path(dual_edge.CELL) == CELL_CDL
    assert dual_edge.area(dual_edge.CELL).keys() == {"de_tgmux", "de_tgmux_b"}


# SECOND SIMULATIONS

def test_the_skew_bench_agrees_with_crossings_read_from_its_waveforms(tmp_path):
    corner = decks.corner("tt_025C_1v80")
    bench = dual_edge.skew(CELL_CDL, corner, "2f", tmp_path / "bench")
    text = dual_edge.deck(dual_edge.CANDIDATES / "skew_by_hand.sp", corner, [dual_edge.candidate(CELL_CDL)],
                          [("cload", "2f")])
    dual_edge.simulate(text, tmp_path / "hand")
    wave = np.loadtxt(tmp_path / "hand" / "skew_by_hand.txt")
    time, clk, q = wave[:, 0], wave[:, 1], wave[:, 3]
    half = corner.vdd / 2

    def crossing(signal, after, rising):
        above = signal >= half
        k = np.nonzero((above[1:] != above[:-1]) & (time[1:] > after) & (above[1:] == rising))[0][0]
        return time[k] + (half - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])

    hand = {}
    for name, after, clock_rises, q_rises in [("rise_rise_ps", 14e-9, True, True), ("fall_fall_ps", 19e-9, False, False),
                                              ("fall_rise_ps", 29e-9, False, True), ("rise_fall_ps", 34e-9, True, False)]:
        hand[name] = (crossing(q, after, q_rises) - crossing(clk, after, clock_rises)) * 1e12
    for name, value in hand.items():
        assert bench[name] == pytest.approx(value, abs=1.0), name
    assert bench["worst_ps"] == pytest.approx(bench_figures.worst_skew(hand), abs=1.0)


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_the_clock_driver_energy_is_c_v_squared_of_the_pin(corner_name, tmp_path):
    corner = decks.corner(corner_name)
    bench = dual_edge.clock_energy(CELL_CDL, corner, tmp_path / "bench")
    text = dual_edge.deck(dual_edge.CANDIDATES / "clk_pin_ac.sp", corner, [dual_edge.candidate(CELL_CDL)])
    ac = bench_figures.figures(dual_edge.simulate(text, tmp_path / "ac"), ("low_ff", "high_ff"))
    pin_ff = (ac["low_ff"] + ac["high_ff"]) / 2
    driver_fj = bench["clk_pin_ff"] * corner.vdd ** 2
    assert driver_fj == pytest.approx(pin_ff * corner.vdd ** 2, rel=0.25)


@pytest.mark.xfail(strict=True, reason="the held latch rides the 10 us sag on charge: at the bench's lowest_v "
                                       "the loop has no second operating point")
def test_the_retained_level_is_the_loops_operating_point(tmp_path):
    corner = decks.corner("ss_100C_1v60")
    cells = [dual_edge.candidate(CELL_CDL), (ROOT / "cells" / "iv_inv_1.cdl").read_text()]
    lowest = dual_edge.retention(CELL_CDL, corner, tmp_path / "bench")["lowest_v"]
    text = dual_edge.deck(dual_edge.CANDIDATES / "retention_level.sp", corner, cells, [("vsag", lowest)])
    held = bench_figures.figures(dual_edge.simulate(text, tmp_path / "level"), ("held_m", "held_y"))
    at = dual_edge.corners.Corner(corner.name, corner.process, lowest, corner.temp, corner.res, corner.cap)
    loop = bench_figures.figures(dual_edge.simulate(dual_edge.deck(dual_edge.CANDIDATES / "retention_op.sp", at, cells),
                                                    tmp_path / "op"), ("held_m", "held_y"))
    for name in ("held_m", "held_y"):
        assert held[name] == pytest.approx(loop[name], abs=0.1 * lowest), name


def test_the_retention_figure_moves_under_one_percent_at_lower_gmin(tmp_path):
    corner = decks.corner("ss_100C_1v60")
    values = (gmin.GMIN, gmin.LOWER)
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda value: dual_edge.retention(CELL_CDL, corner, tmp_path / value, gmin_value=value),
                              values))
    gmin.shifts(*found)
