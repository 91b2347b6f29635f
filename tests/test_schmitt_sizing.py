import re
from pathlib import Path

import numpy as np
import pytest

from ivdex.liberty import corners
from ivdex.study import schmitt_sizing as sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schmitt_sizing"
FAKES = ROOT / "tests" / "cases" / "characterise"


def corner(name):
    return corners.find(name)


# NETLIST

def test_drawn_candidate_is_the_hand_netlist():
    found = sizing.drawn_from_netlist(ROOT / "cells" / "iv_schmitt_1.cdl")
    drawn = sizing.DRAWN
    for name in ("n0", "n1", "n2", "p0", "p1", "p2", "n0_fingers", "n2_fingers", "p2_fingers"):
        assert getattr(found, name) == getattr(drawn, name), name


@pytest.mark.parametrize("case, message", [("swapped_drain.cdl", "XN2A is a sky130_fd_pr__nfet_01v8 on Y, not a sky130_fd_pr__nfet_01v8 on A"),
                                           ("unequal_fingers.cdl", "fingers of n2 differ"),
                                           ("no_feedback.cdl", "devices found for"),
                                           ("missing.cdl", "missing")])
def test_bad_netlists_are_refused(case, message):
    with pytest.raises((sizing.SizingError, ValueError), match=message):
        sizing.drawn_from_netlist(CASES / case)


def test_halving_needs_two_fingers():
    one = sizing.DRAWN.halved()
    assert one.n2_fingers == 1 and one.n2 == sizing.DRAWN.n2
    with pytest.raises(sizing.SizingError, match="cannot lose one"):
        one.halved()


def test_device_without_size_is_refused():
    broken = sizing.Sizing("broken", (0.555, 0.3), (0.555, 0.66), (0.555, 0.0), (0.755, 0.15), (0.755, 0.15),
                           (0.755, 0.16))
    with pytest.raises(sizing.SizingError, match="n2 has W = 0.555 and L = 0.0"):
        broken.subckt()


# CROSSINGS

def test_crossing_interpolates_both_senses():
    sweep = np.array([0.0, 0.1, 0.2, 0.3])
    assert sizing.crossing(sweep, np.array([1.0, 0.9, 0.3, 0.0]), 0.5, falling=True) == pytest.approx(0.1 + 0.1 * 4 / 6)
    assert sizing.crossing(sweep, np.array([0.0, 0.1, 0.7, 1.0]), 0.5, falling=False) == pytest.approx(0.1 + 0.1 * 4 / 6)


def test_crossing_takes_the_first_of_two():
    sweep = np.arange(6) * 0.1
    output = np.array([1.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert sizing.crossing(sweep, output, 0.5, falling=True) == pytest.approx(0.05)
    assert sizing.crossing(sweep[::-1], output[::-1], 0.5, falling=True) == pytest.approx(0.15)


def test_output_that_never_switches_fails():
    with pytest.raises(sizing.SizingError, match="never falls"):
        sizing.crossing(np.arange(4) * 0.1, np.ones(4), 0.5, falling=True)


# RUNS

def test_drawn_thresholds_at_ss(tmp_path):
    """The schematic loop at ss, drawn and halved, on either side of the least hysteresis."""
    ss = corner("ss_100C_1v60")
    up, down = sizing.thresholds(sizing.DRAWN, ss, ss.vdd, tmp_path / "drawn")
    half_up, half_down = sizing.thresholds(sizing.DRAWN.halved(), ss, ss.vdd, tmp_path / "halved")
    assert up > half_up > down
    assert half_down == pytest.approx(down, abs=0.001)
    assert up - down >= 0.44 + 0.03
    assert half_up - half_down <= 0.44 - 0.03


@pytest.mark.parametrize("fake, message", [("stray_line_ngspice", "not understood"),
                                           ("failing_ngspice", "exited with"),
                                           ("unfinished_ngspice", "finished points")])
def test_broken_ngspice_fails(tmp_path, fake, message):
    folder = CASES if (CASES / fake).exists() else FAKES
    with pytest.raises(sizing.SizingError, match=message):
        sizing.thresholds(sizing.DRAWN, corner("tt_025C_1v80"), 1.8, tmp_path, program=str(folder / fake))


def liberty_leakage(corner_name):
    text = (ROOT / "lib" / f"ivdex__{corner_name}.lib").read_text()
    cell = text[text.index('cell ("iv_schmitt_1")'):]
    found = dict((when, float(value)) for value, when in
                 re.findall(r'leakage_power \(\) \{\s*value : ([0-9.e+-]+);\s*when : "(!?A)";', cell)[:2])
    return found["!A"] * 1e-9, found["A"] * 1e-9


def test_schematic_leakage_matches_the_liberty_at_tt(tmp_path):
    """Operating points of the schematic against the characteriser's figures on the extracted cell."""
    tt = corner("tt_025C_1v80")
    found = sizing.leakage(sizing.DRAWN, tt, tmp_path)
    low, high = liberty_leakage(tt.name)
    assert found["low"]["supply"] * tt.vdd == pytest.approx(low, rel=0.02)
    assert found["high"]["supply"] * tt.vdd == pytest.approx(high, rel=0.02)
    # the pull-up pair carries it: P2 when it is off (A low), P0 when it is off (A high)
    for state in ("low", "high"):
        path = abs(found[state]["XP0"])
        assert abs(found[state]["XP20"] + found[state]["XP21"]) == pytest.approx(path, rel=0.05)
        assert path > 0.9 * found[state]["supply"]


def test_leakage_with_a_broken_ngspice_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not understood"):
        sizing.leakage(sizing.DRAWN, corner("tt_025C_1v80"), tmp_path, program=str(FAKES / "stray_line_ngspice"))
