import numpy as np
import pytest

from ivdex.liberty import measure
from ivdex.liberty.measure import MeasureError

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


def test_rising_and_falling_crossings_interpolate():
    wave = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.crossing(TIME, wave, 0.25, True, 0) == pytest.approx(1.25)
    assert measure.crossing(TIME, wave, 0.25, False, 0) == pytest.approx(3.75)


def test_crossing_respects_the_window():
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(TIME, wave, 0.5, True, 0.0) == pytest.approx(0.5)
    assert measure.crossing(TIME, wave, 0.5, True, 1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(TIME, wave, 0.5, True, 2.6, 3.9)


def test_level_never_reached_fails():
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(TIME, np.ones(5), 0.5, False, 0)


def test_garbled_time_fails():
    with pytest.raises(MeasureError, match="not increasing"):
        measure.crossing(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5, True, 0)
    with pytest.raises(MeasureError, match="matching"):
        measure.crossing(np.array([0.0, 1.0]), np.array([0.0]), 0.5, True, 0)


def test_integral_of_a_trapezoid_and_a_part_window():
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.integral(TIME, wave, 0.0, 4.0) == pytest.approx(4.0)
    assert measure.integral(TIME, wave, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(TIME, wave, 0.0, 4.5)


def test_edge_delay_and_slew_of_straight_ramps():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    inp = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0])
    out = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    delay, slew = measure.edge(time, inp, out, 1.0, True, False, 0.0, 5.0)
    assert delay == pytest.approx(1.0)
    assert slew == pytest.approx(0.6)


def test_output_just_short_of_settling_fails():
    with pytest.raises(MeasureError, match="not within 1%"):
        measure.settled(TIME, np.array([0.0, 0.2, 0.5, 0.9, 0.9895]), 1.0, 1.0, 4.0)
    with pytest.raises(MeasureError, match="not within 1%"):
        measure.settled(TIME, np.array([1.0, 0.8, 0.5, 0.1, 0.0105]), 0.0, 1.0, 4.0)
    measure.settled(TIME, np.array([0.0, 0.2, 0.5, 0.9, 0.9905]), 1.0, 1.0, 4.0)
