import math
import re

import pytest

import decks
from ivdex import gmin
from ivdex.gmin import GminError
from ivdex.liberty import characterise, corners, ngspice

ROOT = decks.ROOT
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
LIMITS = ("itl1=100", "itl2=50", "itl4=10")


# THE CHECK

def test_figures_that_move_under_the_limit_pass():
    moved = gmin.shifts({"a": 1.0, "b": -2.0}, {"a": 1.0099, "b": -1.9802})
    assert moved["a"] == pytest.approx(0.0099)
    assert moved["b"] == pytest.approx(0.0099)


@pytest.mark.parametrize("lower", [1.0101, 0.9899])
def test_a_figure_just_past_the_limit_fails_in_either_sense(lower):
    with pytest.raises(GminError, match="moves by 1.01%"):
        gmin.shifts({"a": 1.0}, {"a": lower})


@pytest.mark.parametrize("reference, lower", [({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 1.02}),
                                              ({"b": 1.0, "a": 1.0}, {"b": 1.02, "a": 1.0})])
def test_the_moving_figure_is_named_whichever_comes_first(reference, lower):
    with pytest.raises(GminError, match="^b moves"):
        gmin.shifts(reference, lower)


@pytest.mark.parametrize("reference, lower, message", [
    ({"a": 1.0}, {}, "a is missing"),
    ({"a": 0.0}, {"a": 0.0}, "a is zero"),
    ({"a": math.nan}, {"a": 1.0}, "not a number"),
    ({"a": 1.0}, {"a": math.inf}, "not a number"),
    ({}, {}, "no figures")])
def test_missing_zero_or_garbled_figures_fail(reference, lower, message):
    with pytest.raises(GminError, match=message):
        gmin.shifts(reference, lower)


def test_the_deck_gmin_line_is_rewritten():
    text = "t\n.option gmin=1e-15 itl1=100\nv1 a 0 1\n.end\n"
    assert gmin.deck_gmin(text) == "1e-15"
    assert gmin.with_gmin(text, "1e-18") == "t\n.option gmin=1e-18 itl1=100\nv1 a 0 1\n.end\n"


@pytest.mark.parametrize("text", ["t\nv1 a 0 1\n.end\n",
                                  "t\n.option gmin=1e-15\n.options gmin=1e-12\n.end\n",
                                  "t\n* .option gmin=1e-15\n.end\n"])
def test_a_deck_without_one_gmin_line_fails(text):
    with pytest.raises(GminError, match="not one"):
        gmin.with_gmin(text, "1e-18")


# EVERY DECK

def our_decks():
    names = sorted(str(path.relative_to(ROOT)) for folder in ("benches", "tests/cases")
                   for path in (ROOT / folder).rglob("*.sp"))
    assert len(names) >= 10, names
    return names


@pytest.mark.parametrize("name", our_decks())
def test_every_deck_of_ours_sets_gmin_and_the_iteration_limits(name):
    text = (ROOT / name).read_text()
    assert gmin.deck_gmin(text) == gmin.GMIN
    option = gmin.OPTION.search(text).group(0)
    for limit in LIMITS:
        assert limit in option.split(), f"{name} does not set {limit}"


@pytest.mark.parametrize("name", our_decks())
def test_every_deck_of_ours_takes_the_kit_from_pdk_root(name):
    for line in (ROOT / name).read_text().splitlines():
        if re.match(r"\.(lib|include)\b", line, re.IGNORECASE):
            assert line.split()[1].startswith("$PDK_ROOT/"), f"{name}: {line}"


def test_the_characteriser_and_study_header_sets_gmin_and_the_iteration_limits():
    header = "\n".join(corners.header(decks.corner("tt_025C_1v80"), corners.spice_options()))
    assert gmin.deck_gmin(header) == gmin.GMIN
    option = gmin.OPTION.search(header).group(0)
    for limit in LIMITS:
        assert limit in option.split()


# FIGURES THAT MUST NOT LEAN ON GMIN

def leakage(name, corner_name, value, folder):
    folder.mkdir()
    cell = characterise.describe(name)
    found = decks.corner(corner_name)
    points = [characterise.operating_point(f"op_{n}", cell, state, found.vdd)
              for n, state in enumerate([{"A": 0}, {"A": 1}])]
    lines = [f".param vdd={found.vdd:g}", *characterise.circuit(cell, characterise.subckt_ports(
        decks.netlist(name), name))]
    text = ngspice.deck("* leakage", corners.header(found, f"gmin={value}"), decks.netlist(name), lines, points)
    ngspice.run(text, folder, [p.name for p in points])
    return {p.name: -ngspice.read_table(folder / f"{p.name}.txt", p.vectors)["i(vpwr)"][0] for p in points}


@pytest.mark.parametrize("name", ["iv_inv_1", "iv_schmitt_1"])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_leakage_moves_under_one_percent_at_lower_gmin(name, corner_name, tmp_path):
    gmin.shifts(leakage(name, corner_name, gmin.GMIN, tmp_path / "a"),
                leakage(name, corner_name, gmin.LOWER, tmp_path / "b"))


def bench_figures(bench, cell, corner_name, value, vdd, folder, names):
    folder.mkdir()
    log = decks.run(ROOT / "benches" / bench, cell, corner_name, folder, value, vdd=vdd)
    return {name: decks.figure(log, name) for name in names}


@pytest.mark.parametrize("corner_name", CORNERS)
def test_sag_figures_move_under_one_percent_at_lower_gmin(corner_name, tmp_path):
    figures = [bench_figures("sag_iv_inv_1.sp", "iv_inv_1", corner_name, value, 0.15, tmp_path / value,
                             ("low_share", "high_share")) for value in (gmin.GMIN, gmin.LOWER)]
    gmin.shifts(*figures)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_hysteresis_at_0v3_moves_under_one_percent_at_lower_gmin(corner_name, tmp_path):
    figures = [bench_figures("hysteresis_iv_schmitt_1.sp", "iv_schmitt_1", corner_name, value, 0.3,
                             tmp_path / value, ("width_v",)) for value in (gmin.GMIN, gmin.LOWER)]
    gmin.shifts(*figures)


def test_the_lower_gmin_reaches_the_simulation(tmp_path):
    """At ngspice's default of 1e-12 S the leakage of iv_inv_1 at tt moves far past the limit, so a
    gmin that did not reach ngspice would show here."""
    with pytest.raises(GminError, match="moves by"):
        gmin.shifts(leakage("iv_inv_1", "tt_025C_1v80", gmin.GMIN, tmp_path / "a"),
                    leakage("iv_inv_1", "tt_025C_1v80", "1e-12", tmp_path / "b"))


# STOPPING EARLY

def test_a_deck_run_that_stops_before_its_last_line_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="stopped before its last line"):
        decks.run(ROOT / "benches" / "sag_iv_inv_1.sp", "iv_inv_1", "tt_025C_1v80", tmp_path,
                  program=str(decks.CASES / "early_ngspice"))


def test_a_deck_without_one_control_section_fails():
    with pytest.raises(ngspice.SimulationError, match="0 .endc lines"):
        ngspice.with_last_line(["t", ".tran 1n 2n", ".end"])
