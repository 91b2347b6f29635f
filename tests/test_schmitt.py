import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ivdex.study import schmitt
from ivdex.study.schmitt import Circuit, Device, ParameterError, SolverError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schmitt"
PHI = schmitt.thermal_voltage(300.0)

# Table 1 of "Study of the Schmitt Trigger Inverter at Ultra-Low Voltage", VDD in mV
TABLE_1 = {100: 1.54, 90: 1.31, 80: 1.09, 75: 0.99, 70: 0.90,
           60: 0.73, 50: 0.57, 40: 0.43, 36: 0.38, 31: 0.33}


def scaled(circuit, polarity, factor):
    """Every current factor of one network multiplied by factor."""
    return replace(circuit, **{name: replace(getattr(circuit, name),
                                             current=getattr(circuit, name).current * factor)
                               for name in schmitt.DEVICES if name[0] == polarity})


def derived_gain(vdd, ratio1, ratio2, slope):
    # Midpoint gain of balanced networks, from differentiating (B3) and (B6)
    # symbolically at VI = VO = VDD/2; it reduces to (A4) at I2 = 0.
    e = math.exp(-vdd / (2 * PHI))
    numerator = (1 - e) * (1 + ratio1 + 2 * ratio2 - e * ratio2**2)
    denominator = (slope * e * (1 + ratio1 + 2 * ratio2 + ratio2**2 + ratio1 * ratio2)
                   + ratio2 * (e * e * (1 + ratio1) - e * ratio1 - 1))
    return -numerator / denominator


def derived_optimum(vdd):
    # Zero of the derivative of derived_gain by I2/I0 at n = 1 and I1/I0 = 0
    e = math.exp(-vdd / (2 * PHI))
    return (math.sqrt((1 + e - e * e) / e) - 1) / (1 + e)


# SUPPLY LIMITS

@pytest.mark.parametrize("ratio1", [1e-4, 1.0, 10.0])
def test_plain_inverter_needs_36_mv(ratio1):
    # With I2 = 0, N0 and N1 share a gate and in weak inversion act exactly as one
    # device of factor I0*I1/(I0 + I1), so these are the node equations of eq. (6).
    vdd = schmitt.unity_supply(schmitt.balanced(ratio1, 0.0))
    assert abs(vdd - 0.036) <= 0.2e-3


def test_schmitt_trigger_needs_31_5_mv():
    ratio2, vdd = schmitt.least_unity_supply(schmitt.balanced(1e-4, 1.0))
    assert abs(vdd - 0.0315) <= 0.2e-3
    assert abs(ratio2 - 0.33) <= 0.01
    assert vdd < schmitt.unity_supply(schmitt.balanced(1e-4, 0.0)) - 4e-3


def test_least_hysteresis_supply_is_75_mv_at_equal_feedback():
    ratio2, vdd = schmitt.least_hysteresis_supply(schmitt.balanced(1e-4, 1.0))
    assert abs(vdd - 0.075) <= 0.5e-3
    assert abs(ratio2 - 1.0) <= 0.01
    assert vdd == pytest.approx(schmitt.printed_hysteresis_28(PHI), abs=5e-6)


@pytest.mark.parametrize("ratio2", [0.0, 0.33])
def test_gain_of_one_just_past_its_supply(ratio2):
    circuit = schmitt.balanced(1e-4, ratio2)
    vdd = schmitt.unity_supply(circuit)
    assert abs(schmitt.midpoint_gain(circuit, vdd * 0.998)) < 1.0
    assert abs(schmitt.midpoint_gain(circuit, vdd * 1.002)) > 1.0


def test_optimised_gain_of_one_just_past_its_supply():
    circuit = schmitt.balanced(1e-4, 1.0)
    _, vdd = schmitt.least_unity_supply(circuit)
    assert abs(schmitt.optimum_ratio2(circuit, vdd * 0.998).gain) < 1.0
    assert abs(schmitt.optimum_ratio2(circuit, vdd * 1.002).gain) > 1.0


@pytest.mark.parametrize("ratio1, ratio2", [(1e-4, 1.0), (0.1, 0.5)])
def test_loop_just_past_hysteresis_supply(ratio1, ratio2):
    circuit = schmitt.balanced(ratio1, ratio2)
    vdd = schmitt.hysteresis_supply(circuit)
    below = schmitt.trace_loop(circuit, vdd * 0.998, steps=41)
    above = schmitt.trace_loop(circuit, vdd * 1.002, steps=41)
    assert not below.exists and below.width == 0.0
    assert above.exists and above.width > 0.0
    assert schmitt.midpoint_gain(circuit, vdd * 0.998) < -100.0
    assert schmitt.midpoint_gain(circuit, vdd * 1.002) > 100.0


# HAND CALCULATIONS

def test_vx_at_zero_input_and_output():
    circuit = schmitt.balanced(0.1, 1.0)
    vx, _ = schmitt.node_voltages(circuit, 0.06, 0.0, 0.0)
    # Eq. (25) with I0 = I2 = 1, I1 = 0.1, VDD = 60 mV
    assert vx == pytest.approx(PHI * math.log(2.1 / (1.1 + math.exp(-0.06 / PHI))), rel=1e-12)
    assert vx == pytest.approx(0.0145063, abs=1e-7)
    assert schmitt.stack_currents(circuit, 0.06, 0.0, 0.0)[0] < 0.0


def test_midpoint_gain_by_hand():
    circuit = schmitt.balanced(0.1, 0.5, slope=1.3)
    assert schmitt.midpoint_gain(circuit, 0.05) == pytest.approx(
        derived_gain(0.05, 0.1, 0.5, 1.3), rel=1e-10)


def test_plain_inverter_gain_is_a4():
    circuit = schmitt.balanced(0.5, 0.0, slope=1.3, threshold=0.2)
    expected = -(math.exp(0.05 / (2 * PHI)) - 1) / 1.3
    assert schmitt.midpoint_gain(circuit, 0.05) == pytest.approx(expected, rel=1e-10)


def test_implicit_gain_matches_neighbouring_operating_points():
    circuit = schmitt.balanced(0.1, 0.5)
    step = 1e-6
    above = schmitt.output_roots(circuit, 0.06, 0.03 + step)
    below = schmitt.output_roots(circuit, 0.06, 0.03 - step)
    assert len(above) == len(below) == 1
    slope = (above[0] - below[0]) / (2 * step)
    assert schmitt.midpoint_gain(circuit, 0.06) == pytest.approx(slope, rel=1e-5)


def unequal_circuit():
    devices = {"n0": Device(2e-9, 1.2, 0.05), "n1": Device(3e-10, 1.25, 0.06),
               "n2": Device(1.5e-9, 1.3, 0.04), "p0": Device(1e-9, 1.4, 0.08),
               "p1": Device(4e-10, 1.35, 0.07), "p2": Device(7e-10, 1.1, 0.09)}
    return Circuit(temperature=330.0, **devices)


@pytest.mark.parametrize("vi, vo", [(0.02, 0.07), (0.09, 0.03), (0.05, 0.05)])
def test_balance_slopes_match_differences(vi, vo):
    circuit, vdd, step = unequal_circuit(), 0.12, 1e-7
    by_input, by_output = schmitt.balance_slopes(circuit, vdd, vi, vo)
    assert by_input == pytest.approx((schmitt.balance(circuit, vdd, vi + step, vo)
                                      - schmitt.balance(circuit, vdd, vi - step, vo)) / (2 * step),
                                     rel=1e-6)
    assert by_output == pytest.approx((schmitt.balance(circuit, vdd, vi, vo + step)
                                       - schmitt.balance(circuit, vdd, vi, vo - step)) / (2 * step),
                                      rel=1e-6)


def test_node_voltages_satisfy_kirchhoff():
    circuit, vdd, vi, vo = unequal_circuit(), 0.12, 0.04, 0.08
    phi = circuit.thermal
    vx, vy = schmitt.node_voltages(circuit, vdd, vi, vo)

    def current(device, gate, source, drain):
        return device.current * math.exp((gate - device.threshold) / (device.slope * phi)) * (
            math.exp(-source / phi) - math.exp(-drain / phi))

    n0 = current(circuit.n0, vi, 0.0, vx)
    n1 = current(circuit.n1, vi, vx, vo)
    n2 = current(circuit.n2, vo, vx, vdd)
    p0 = current(circuit.p0, vdd - vi, 0.0, vdd - vy)
    p1 = current(circuit.p1, vdd - vi, vdd - vy, vdd - vo)
    p2 = current(circuit.p2, vdd - vo, vdd - vy, vdd)
    assert n0 == pytest.approx(n1 + n2, rel=1e-9)
    assert p0 == pytest.approx(p1 + p2, rel=1e-9)
    pull_down, pull_up = schmitt.stack_currents(circuit, vdd, vi, vo)
    assert pull_down == pytest.approx(n1, rel=1e-9)
    assert pull_up == pytest.approx(p1, rel=1e-9)


# OPERATING POINTS

def test_operating_points_inside_and_outside_the_loop():
    circuit = schmitt.balanced(0.1, 1.0)
    assert len(schmitt.operating_points(circuit, 0.12, 0.05)) == 1
    for vi in (0.055, 0.06):
        low, middle, high = schmitt.operating_points(circuit, 0.12, vi)
        assert low.stable and not middle.stable and high.stable
        assert low.vo < middle.vo < high.vo
    assert schmitt.operating_points(circuit, 0.12, 0.06)[1].vo == pytest.approx(0.06, abs=1e-12)


# LOOP TRACING

def test_balanced_loop_is_centred():
    loop = schmitt.trace_loop(schmitt.balanced(0.1, 1.0), 0.12, steps=101)
    assert loop.exists and loop.upper > loop.lower
    assert loop.width == loop.upper - loop.lower
    assert (loop.upper + loop.lower) / 2 == pytest.approx(0.06, abs=1e-12)


def test_sweeps_switch_at_the_thresholds():
    loop = schmitt.trace_loop(schmitt.balanced(0.1, 1.0), 0.12, steps=101)
    inputs = np.array(loop.rising.inputs)
    rising = np.argmin(np.diff(loop.rising.outputs))
    falling = np.argmin(np.diff(loop.falling.outputs))
    assert inputs[rising] <= loop.upper <= inputs[rising + 1]
    assert inputs[falling] <= loop.lower <= inputs[falling + 1]
    assert rising > falling
    assert loop.rising.outputs[0] == loop.falling.outputs[0] > 0.1
    assert loop.rising.outputs[-1] == loop.falling.outputs[-1] < 0.02


@pytest.mark.parametrize("strong, weak", [("n", "p"), ("p", "n")])
def test_unequal_networks_mirror_the_loop(strong, weak):
    base = schmitt.balanced(0.1, 1.0)
    first = schmitt.trace_loop(scaled(base, strong, 3.0), 0.12, steps=101)
    second = schmitt.trace_loop(scaled(base, weak, 3.0), 0.12, steps=101)
    assert first.upper > first.lower and second.upper > second.lower
    assert first.upper == pytest.approx(0.12 - second.lower, abs=1e-12)
    assert first.lower == pytest.approx(0.12 - second.upper, abs=1e-12)
    centre = (first.upper + first.lower) / 2
    assert centre < 0.06 if strong == "n" else centre > 0.06


def test_thresholds_and_slope_factors_move_the_loop():
    base = schmitt.balanced(0.1, 1.0)
    slow_n = replace(base, **{name: replace(getattr(base, name), threshold=0.05)
                              for name in ("n0", "n1", "n2")})
    soft = replace(base, **{name: replace(getattr(base, name), slope=1.3)
                            for name in schmitt.DEVICES})
    reference, shifted, narrow = (schmitt.trace_loop(circuit, 0.12, steps=101)
                                  for circuit in (base, slow_n, soft))
    assert (shifted.upper + shifted.lower) / 2 > 0.07
    assert shifted.width < reference.width
    assert (narrow.upper + narrow.lower) / 2 == pytest.approx(0.06, abs=1e-12)
    assert narrow.width < 0.7 * reference.width


# OPTIMA

def test_optimum_ratio2_by_hand_and_against_neighbours():
    circuit = schmitt.balanced(1e-4, 1.0)
    optimum = schmitt.optimum_ratio2(circuit, 0.05)
    assert optimum.ratio2 == pytest.approx(derived_optimum(0.05), rel=1e-3)
    for neighbour in (optimum.ratio2 * 1.1, optimum.ratio2 / 1.1):
        gain = schmitt.midpoint_gain(schmitt.with_ratios(circuit, ratio2=neighbour), 0.05)
        assert abs(gain) < abs(optimum.gain)


@pytest.mark.parametrize("centre", [0.3, 0.7])
def test_refined_minimum_either_side(centre):
    grid = np.linspace(0.0, 1.0, 11)
    x, value = schmitt._refined_minimum(lambda x: (x - centre) ** 2 + 1.0, grid, "case")
    assert x == pytest.approx(centre, abs=1e-6) and value == pytest.approx(1.0)


def test_refined_minimum_at_range_end_fails():
    with pytest.raises(SolverError, match="end of the range"):
        schmitt._refined_minimum(lambda x: x, np.linspace(0.0, 1.0, 11), "case")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_least_supply_takes_the_lower_crossing(sign):
    def function(vdd):
        return sign * (vdd - 0.05) * (vdd - 0.2)

    assert schmitt._least_supply(function, "case", (0.01, 1.0), 50) == pytest.approx(0.05)


def test_optimum_outside_the_range_fails():
    with pytest.raises(SolverError, match="end of the range"):
        schmitt.optimum_ratio2(schmitt.balanced(1e-4, 1.0), 0.05, bounds=(1e-3, 0.1))


def test_supply_search_without_a_change_fails():
    with pytest.raises(SolverError, match="no change"):
        schmitt.hysteresis_supply(schmitt.balanced(1e-4, 1.0), bounds=(0.01, 0.05))


def test_optimum_passes_over_non_inverting_midpoints():
    circuit = schmitt.balanced(1e-4, 10.0)
    assert schmitt.midpoint_gain(circuit, 0.031) > 0.0
    optimum = schmitt.optimum_ratio2(circuit, 0.031, bounds=(1e-2, 1e2), points=41)
    assert optimum.ratio2 == pytest.approx(derived_optimum(0.031), rel=1e-3)


def test_supply_search_with_an_undefined_value_fails():
    with pytest.raises(SolverError, match="nan at VDD"):
        schmitt._least_supply(lambda vdd: math.nan if vdd > 0.1 else 1.0, "case", (0.01, 1.0), 20)


# PARAMETERS

@pytest.mark.parametrize("arguments, message", [
    ({"current": "1e-9", "slope": 1.0, "threshold": 0.0}, "current must be a number"),
    ({"current": float("nan"), "slope": 1.0, "threshold": 0.0}, "current must be finite"),
    ({"current": -1e-9, "slope": 1.0, "threshold": 0.0}, "current must be at least 0"),
    ({"current": 1e-9, "slope": True, "threshold": 0.0}, "slope factor must be a number"),
    ({"current": 1e-9, "slope": 0.999, "threshold": 0.0}, "slope factor must be at least 1"),
    ({"current": 1e-9, "slope": float("inf"), "threshold": 0.0}, "slope factor must be finite"),
    ({"current": 1e-9, "slope": 1.0, "threshold": -0.01}, "threshold must be at least 0"),
    ({"current": 1e-9, "slope": 1.0, "threshold": None}, "threshold is missing"),
    ({"current": 1e-9, "slope": 1.0}, "threshold is missing"),
])
def test_garbled_device_fails(arguments, message):
    with pytest.raises(ParameterError, match=message):
        Device(**arguments)


def test_device_limits_accepted():
    assert Device(0.0, 1.0, 0.0).slope == 1.0


def test_circuit_refusals():
    good = schmitt.balanced(0.1, 1.0)
    with pytest.raises(ParameterError, match="device p2 is missing"):
        Circuit(good.n0, good.n1, good.n2, good.p0, good.p1, temperature=300.0)
    with pytest.raises(ParameterError, match="n1 current must be above 0"):
        replace(good, n1=Device(0.0, 1.0, 0.0))
    with pytest.raises(ParameterError, match="p0 must be a Device"):
        replace(good, p0=1e-9)
    for temperature, message in ((None, "missing"), (0.0, "above 0"), ("300", "a number")):
        with pytest.raises(ParameterError, match=f"temperature .*{message}"):
            replace(good, temperature=temperature)
    assert replace(good, n2=Device(0.0, 1.0, 0.0)).n2.current == 0.0


@pytest.mark.parametrize("ratio1, ratio2, message", [
    (0.0, 1.0, "I1/I0 must be above 0"),
    (float("nan"), 1.0, "I1/I0 must be finite"),
    (0.1, -0.5, "I2/I0 must be at least 0"),
    (0.1, "one", "I2/I0 must be a number"),
])
def test_garbled_ratios_fail(ratio1, ratio2, message):
    with pytest.raises(ParameterError, match=message):
        schmitt.balanced(ratio1, ratio2)


@pytest.mark.parametrize("call", [
    lambda circuit: schmitt.midpoint_gain(circuit, 0.0),
    lambda circuit: schmitt.midpoint_gain(circuit, float("nan")),
    lambda circuit: schmitt.trace_loop(circuit, -0.1),
    lambda circuit: schmitt.trace_loop(circuit, 0.12, steps=2),
    lambda circuit: schmitt.output_roots(circuit, 0.12, 0.06, points="many"),
    lambda circuit: schmitt.output_roots(circuit, 0.12, None),
])
def test_garbled_solver_arguments_fail(call):
    with pytest.raises(ParameterError):
        call(schmitt.balanced(0.1, 1.0))


def test_parameter_file():
    circuit, expected = schmitt.load(CASES / "balanced.toml"), schmitt.balanced(0.1, 1.0)
    assert circuit.temperature == expected.temperature
    for name in schmitt.DEVICES:
        loaded, device = getattr(circuit, name), getattr(expected, name)
        assert loaded.current == pytest.approx(device.current, rel=1e-15)
        assert (loaded.slope, loaded.threshold) == (device.slope, device.threshold)


@pytest.mark.parametrize("case, message", [
    ("text_current.toml", "n1: current must be a number"),
    ("nan_slope.toml", "p0: slope factor must be finite"),
    ("negative_threshold.toml", "n2: threshold must be at least 0"),
    ("missing_device.toml", "device p2 is missing"),
    ("missing_slope.toml", "p1: slope factor is missing"),
    ("missing_temperature.toml", "temperature is missing"),
    ("unknown_entry.toml", "n1 has unknown entries"),
    ("broken.toml", "cannot read"),
    ("absent.toml", "is missing"),
])
def test_garbled_parameter_file_fails(case, message):
    with pytest.raises(ParameterError, match=message):
        schmitt.load(CASES / case)


def test_sized_devices():
    nfet, pfet = Device(1e-7, 1.3, 0.45), Device(3e-8, 1.4, 0.55)
    sizes = {"n0": (0.84, 0.15), "n1": (0.42, 0.15), "n2": (0.84, 0.15),
             "p0": (1.26, 0.35), "p1": (0.63, 0.35), "p2": (1.26, 0.35)}
    circuit = schmitt.sized(nfet, pfet, sizes, 300.0)
    assert circuit.n1.current == pytest.approx(1e-7 * 0.42 / 0.15)
    assert circuit.p2 == Device(3e-8 * 1.26 / 0.35, 1.4, 0.55)
    with pytest.raises(ParameterError, match=r"sizes missing \['p2'\]"):
        schmitt.sized(nfet, pfet, {name: sizes[name] for name in sizes if name != "p2"}, 300.0)
    with pytest.raises(ParameterError, match="n0 size must be"):
        schmitt.sized(nfet, pfet, {**sizes, "n0": 0.84}, 300.0)
    with pytest.raises(ParameterError, match="n0 length must be above 0"):
        schmitt.sized(nfet, pfet, {**sizes, "n0": (0.84, 0.0)}, 300.0)


def test_current_factor():
    assert schmitt.current_factor(1e-9) == pytest.approx(2 * math.e * 1e-9)
    with pytest.raises(ParameterError):
        schmitt.current_factor(-1e-9)


# PRINTED FORMS
# The printed forms below disagree with the node equations; each case records a miss.

@pytest.mark.xfail(strict=True, reason="printed eq. (26) differs from the node equations "
                                       "once I2 > 0 (0.78 against 0.97 here)")
def test_printed_gain_26_matches_node_equations():
    gain = schmitt.midpoint_gain(schmitt.balanced(1e-4, 0.33), 0.031)
    assert schmitt.printed_gain_26(0.031, 1e-4, 0.33, PHI) == pytest.approx(-gain, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="printed eq. (34) gives I2/I0 = 1.28 at 31 mV, "
                                       "where the node equations and Table 1 give 0.33")
def test_printed_optimum_34_matches_node_equations():
    optimum = schmitt.optimum_ratio2(schmitt.balanced(1e-4, 1.0), 0.031)
    assert schmitt.printed_optimum_34(0.031, 1.0, PHI) == pytest.approx(optimum.ratio2, rel=1e-2)


@pytest.mark.xfail(strict=True, reason="printed eq. (27) agrees only at I2/I0 = 1; "
                                       "68.6 mV against 80.2 mV at I2/I0 = 0.5")
def test_printed_hysteresis_27_matches_node_equations():
    vdd = schmitt.hysteresis_supply(schmitt.balanced(1e-4, 0.5))
    assert schmitt.printed_hysteresis_27(1e-4, 0.5, PHI) == pytest.approx(vdd, abs=0.5e-3)


@pytest.mark.xfail(strict=True, reason="the optimum I2/I0 at 300 K lies 1.0% to 2.7% "
                                       "above Table 1 from 36 mV to 100 mV")
def test_table_1_to_its_printed_precision():
    circuit = schmitt.balanced(1e-4, 1.0)
    solved = {vdd: schmitt.optimum_ratio2(circuit, vdd / 1000).ratio2 for vdd in TABLE_1}
    assert {vdd: round(solved[vdd], 3) for vdd in TABLE_1
            if abs(solved[vdd] - TABLE_1[vdd]) > 0.005} == {}
