import re

import pytest

from ivdex import __main__ as cli
from ivdex.liberty import characterise, corners, ngspice, writer
from ivdex.liberty.characterise import CharacteriseError
import decks

ROOT = decks.ROOT
VDD = 1.8
MIDDLE = (2, 2)              # slew 0.15 ns, load 6 fF: the grid point of the hand decks
HEAVY = (0, 4)               # slew 0.01 ns, load 50 fF


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    cell = characterise.describe("iv_inv_1")
    return characterise.run_job(cell, decks.corner("tt_025C_1v80"), decks.netlist("iv_inv_1"),
                                tmp_path_factory.mktemp("tt"))


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    log = decks.run(decks.CASES / "inv_edges_tt.sp", "iv_inv_1", "tt_025C_1v80", tmp_path_factory.mktemp("hand"))
    return {name: decks.figure(log, name) for name in
            ("fall_delay", "rise_delay", "fall_slew", "rise_slew", "fall_charge", "rise_charge",
             "input_rise_charge", "input_fall_charge")}


def table_values(liberty, kind):
    block = re.search(rf'{kind} \("delay_template"\) \{{.*?values \((.*?)\);', liberty, re.DOTALL).group(1)
    return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]


def entry(result, kind, point):
    i, j = point
    return result.arcs[0].tables[kind][i][j]


# SECOND SIMULATION AND HAND CALCULATION

def test_delays_and_slews_match_ngspice_measures(typical, hand):
    for edge in ("rise", "fall"):
        assert entry(typical, f"cell_{edge}", MIDDLE) * 1e-9 == pytest.approx(hand[f"{edge}_delay"], rel=0.01)
        assert entry(typical, f"{edge}_transition", MIDDLE) * 1e-9 == pytest.approx(hand[f"{edge}_slew"], rel=0.01)


def test_delays_against_the_propagation_time_estimate(typical, tmp_path):
    # t_p = C (VDD / 2) / I_D, with I_D of the driving device from an operating point
    log = decks.run(decks.CASES / "inv_drive_tt.sp", "iv_inv_1", "tt_025C_1v80", tmp_path)
    load = characterise.LOADS_FF[HEAVY[1]] * 1e-15
    for edge, current in (("fall", decks.figure(log, "fall_current")), ("rise", decks.figure(log, "rise_current"))):
        estimate = load * VDD / 2 / current
        assert 0.9 < entry(typical, f"cell_{edge}", HEAVY) * 1e-9 / estimate < 1.3


def test_internal_energy_matches_the_supply_integral(typical, hand):
    load = characterise.LOADS_FF[MIDDLE[1]] * 1e-15
    rise = -hand["rise_charge"] * VDD - load * VDD ** 2
    fall = -hand["fall_charge"] * VDD
    assert entry(typical, "rise_power", MIDDLE) * 1e-12 == pytest.approx(rise, rel=0.03)
    assert entry(typical, "fall_power", MIDDLE) * 1e-12 == pytest.approx(fall, abs=0.1e-15)


def test_supply_energy_against_cv2(typical):
    # a heavy load takes C VDD^2 from the supply when the output rises and none when it falls
    cv2 = characterise.LOADS_FF[HEAVY[1]] * 1e-15 * VDD ** 2
    rise = entry(typical, "rise_power", HEAVY) * 1e-12 + cv2
    fall = entry(typical, "fall_power", HEAVY) * 1e-12
    assert 1.0 < rise / cv2 < 1.15
    assert abs(fall) < 0.05 * cv2


def test_capacitance_against_small_signal_analysis(typical, tmp_path):
    log = decks.run(decks.CASES / "inv_input_ac_tt.sp", "iv_inv_1", "tt_025C_1v80", tmp_path)
    points = [(float(v), float(c)) for v, c in re.findall(r"^ac_point (\S+) (\S+)$", log, re.MULTILINE)]
    assert len(points) == 37
    mean = sum((c0 + c1) / 2 * (v1 - v0) for (v0, c0), (v1, c1) in zip(points, points[1:])) / VDD
    rise, fall = typical.capacitance["A"]
    assert rise * 1e-12 == pytest.approx(mean, rel=0.03)
    assert fall * 1e-12 == pytest.approx(mean, rel=0.03)


def test_capacitance_is_the_charge_of_the_hand_deck(typical, hand):
    rise, fall = typical.capacitance["A"]
    assert rise * 1e-12 == pytest.approx(-hand["input_rise_charge"] / VDD, rel=0.01)
    assert fall * 1e-12 == pytest.approx(hand["input_fall_charge"] / VDD, rel=0.01)


# WORST CASES

def test_slowest_side_state_in_either_order():
    fast, slow = {"delay": 1e-11, "slew": 1}, {"delay": 2e-11, "slew": 2}
    assert characterise.slowest([fast, slow]) is slow
    assert characterise.slowest([slow, fast]) is slow
    with pytest.raises(CharacteriseError):
        characterise.slowest([])


def test_cell_leakage_is_the_largest_state_in_either_order():
    assert writer.worst_leakage([("A", 0.7), ("!A", 0.5)]) == 0.7
    assert writer.worst_leakage([("A", 0.5), ("!A", 0.7)]) == 0.7
    with pytest.raises(CharacteriseError):
        writer.worst_leakage([])


# MISSING AND BROKEN INPUTS

def test_missing_netlist_fails_with_a_message(tmp_path):
    cell = characterise.describe("iv_inv_1")
    with pytest.raises(CharacteriseError, match="there is no netlist .*run signoff extract first"):
        characterise.run_job(cell, decks.corner("tt_025C_1v80"), tmp_path / "iv_inv_1.spice", tmp_path)


def test_missing_model_file_fails_with_a_message(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="model file .*parameters_fet_tt.spice is missing"):
        corners.header(decks.corner("tt_025C_1v80"), "gmin=1e-15")


def test_model_the_kit_lacks_fails_the_job(tmp_path):
    cell = characterise.describe("iv_inv_1")
    with pytest.raises(ngspice.SimulationError):
        characterise.run_job(cell, decks.corner("tt_025C_1v80"), decks.CASES / "nokit_model.spice", tmp_path)


def test_output_that_does_not_settle_fails_the_job(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "SETTLE_NS", 0.01)
    monkeypatch.setattr(characterise, "SETTLE_NS_PER_FF", 0.0)
    cell = characterise.describe("iv_inv_1")
    with pytest.raises(CharacteriseError, match="not within 1%"):
        characterise.run_job(cell, decks.corner("tt_025C_1v80"), decks.netlist("iv_inv_1"), tmp_path)


@pytest.mark.parametrize("ports, message", [("A VGND VNB VPB VPWR", "has no port \\['Y'\\]"),
                                            ("A VGND VNB VPB VPWR Y Z", "ports \\['Z'\\] that the cell does not declare")])
def test_netlist_ports_must_match_the_cell(tmp_path, ports, message):
    netlist = tmp_path / "iv_inv_1.spice"
    netlist.write_text(f".subckt iv_inv_1 {ports}\n.ends\n")
    cell = characterise.describe("iv_inv_1")
    with pytest.raises(CharacteriseError, match=message):
        characterise.run_job(cell, decks.corner("tt_025C_1v80"), netlist, tmp_path)


def test_configuration_without_gmin_fails(tmp_path):
    config = tmp_path / "ivdex.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(corners.CornerError, match="must set gmin"):
        corners.spice_options(config)


@pytest.mark.parametrize("text, message", [("[[corner]]\nname = 'tt'\n", "no 'process'"),
                                           ("[[corner]\n", "ivdex.limits.toml"),
                                           ("kind = 'cells'\n", "no corner"),
                                           ("[[corner]]\nname='x'\nprocess='nokit'\nvdd=1.8\ntemp=25\n",
                                            "unknown process")])
def test_garbled_corners_fail(tmp_path, text, message):
    limits = tmp_path / "ivdex.limits.toml"
    limits.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(limits)


def test_a_corner_is_found_by_name_and_an_unknown_name_fails():
    assert corners.find("ss_100C_1v60").temp == 100
    with pytest.raises(corners.CornerError, match=r"no corner 'nokit' .*'tt_025C_1v80', 'ss_100C_1v60'"):
        corners.find("nokit")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="there is no file"):
        corners.load(tmp_path / "ivdex.limits.toml")


# VIEWS

def test_verilog_delays_are_the_chosen_tt_table_entries():
    liberty = (ROOT / "lib" / "ivdex__tt_025C_1v80.lib").read_text()
    model = (ROOT / "verilog" / "iv_inv_1.v").read_text()
    rise, fall = (float(v) for v in re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", model).groups())
    i, j = writer.VERILOG_POINT
    for kind, delay in (("cell_rise", rise), ("cell_fall", fall)):
        assert delay == pytest.approx(table_values(liberty, kind)[i][j], abs=0.0005)


def test_command_without_netlists_fails_with_a_message(tmp_path, capsys):
    assert cli.main(["lib", "iv_inv_1", "--out", str(tmp_path), "--netlists", str(tmp_path / "none")]) == 1
    assert "run signoff extract first" in capsys.readouterr().err


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_table_transitions_stay_under_the_stated_limits(corner_name):
    liberty = (ROOT / "lib" / f"ivdex__{corner_name}.lib").read_text()
    limit = float(re.search(r"pin \(\"Y\"\).*?max_transition : ([0-9.]+);", liberty, re.DOTALL).group(1))
    loads = [float(v) for v in re.search(r'rise_transition \("delay_template"\) \{\s*index_1 \("[^"]*"\);\s*'
                                         r'index_2 \("([^"]*)"\)', liberty).group(1).split(",")]
    capacity = float(re.search(r"max_capacitance : ([0-9.]+);", liberty).group(1))
    assert limit == writer.MAX_TRANSITION_NS and capacity == loads[-1]
    for kind in ("rise_transition", "fall_transition"):
        assert max(max(row) for row in table_values(liberty, kind)) < limit
