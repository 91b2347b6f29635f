import math
import tomllib
from dataclasses import dataclass, fields, replace
from numbers import Real
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
DEVICES = ("n0", "n1", "n2", "p0", "p1", "p2")

OUTPUT_POINTS = 2001
INPUT_STEPS = 401
ROOT_ITERATIONS = 200
SUPPLY_BOUNDS = (1e-3, 1.0)
SUPPLY_POINTS = 200
RATIO_BOUNDS = (1e-3, 1e3)
RATIO_POINTS = 121
SWITCH_POINTS = 201


class ParameterError(ValueError):
    pass


class SolverError(RuntimeError):
    pass


# PARAMETERS

def _number(value, name, least=None, above=None):
    if value is None:
        raise ParameterError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value!r}")
    if least is not None and value < least:
        raise ParameterError(f"{name} must be at least {least}, not {value!r}")
    if above is not None and value <= above:
        raise ParameterError(f"{name} must be above {above}, not {value!r}")
    return value


def thermal_voltage(temperature):
    return BOLTZMANN * _number(temperature, "temperature", above=0.0) / CHARGE


@dataclass(frozen=True)
class Device:
    current: float = None       # A, weak-inversion current factor of eq. (2)
    slope: float = None         # n, at least 1
    threshold: float = None     # V, |VT| for either polarity

    def __post_init__(self):
        object.__setattr__(self, "current", _number(self.current, "current", least=0.0))
        object.__setattr__(self, "slope", _number(self.slope, "slope factor", least=1.0))
        object.__setattr__(self, "threshold", _number(self.threshold, "threshold", least=0.0))


@dataclass(frozen=True)
class Circuit:
    n0: Device = None
    n1: Device = None
    n2: Device = None
    p0: Device = None
    p1: Device = None
    p2: Device = None
    temperature: float = None   # K

    def __post_init__(self):
        for name in DEVICES:
            device = getattr(self, name)
            if device is None:
                raise ParameterError(f"device {name} is missing")
            if not isinstance(device, Device):
                raise ParameterError(f"{name} must be a Device, not {device!r}")
            # The feedback pair may be left out (a plain inverter), the stack may not.
            if name[1] != "2" and device.current == 0.0:
                raise ParameterError(f"{name} current must be above 0")
        object.__setattr__(self, "temperature",
                           _number(self.temperature, "temperature", above=0.0))

    @property
    def thermal(self):
        return thermal_voltage(self.temperature)


def balanced(ratio1, ratio2, slope=1.0, threshold=0.0, current=1e-9, temperature=300.0):
    """Equal n and p networks with I1/I0 and I2/I0, as in the thesis's analysis."""
    ratio1 = _number(ratio1, "I1/I0", above=0.0)
    ratio2 = _number(ratio2, "I2/I0", least=0.0)
    current = _number(current, "current", above=0.0)
    devices = {}
    for polarity in "np":
        devices[polarity + "0"] = Device(current, slope, threshold)
        devices[polarity + "1"] = Device(ratio1 * current, slope, threshold)
        devices[polarity + "2"] = Device(ratio2 * current, slope, threshold)
    return Circuit(temperature=temperature, **devices)


def with_ratios(circuit, ratio1=None, ratio2=None):
    """Set N1, P1 (N2, P2) to a ratio of the N0 and P0 current factors."""
    changes = {}
    for index, ratio in (("1", ratio1), ("2", ratio2)):
        if ratio is None:
            continue
        ratio = _number(ratio, f"I{index}/I0", least=0.0)
        for polarity in "np":
            reference = getattr(circuit, polarity + "0").current
            device = getattr(circuit, polarity + index)
            changes[polarity + index] = replace(device, current=ratio * reference)
    return replace(circuit, **changes)


def current_factor(specific_current):
    """Weak-inversion factor of eq. (2) from the ACM specific current (2e times I_S)."""
    return 2.0 * math.e * _number(specific_current, "specific current", above=0.0)


def sized(nfet, pfet, sizes, temperature):
    """Circuit from nfet and pfet devices at W/L = 1 and each device's (W, L)."""
    if not isinstance(sizes, dict):
        raise ParameterError(f"sizes must map device names to (W, L), not {sizes!r}")
    missing = [name for name in DEVICES if name not in sizes]
    unknown = [name for name in sizes if name not in DEVICES]
    if missing or unknown:
        raise ParameterError(f"sizes missing {missing}, unknown {unknown}")
    devices = {}
    for name in DEVICES:
        polarity = nfet if name[0] == "n" else pfet
        if not isinstance(polarity, Device):
            raise ParameterError(f"{name[0]}fet must be a Device, not {polarity!r}")
        try:
            width, length = sizes[name]
        except (TypeError, ValueError):
            raise ParameterError(f"{name} size must be (W, L), not {sizes[name]!r}") from None
        width = _number(width, f"{name} width", least=0.0)
        length = _number(length, f"{name} length", above=0.0)
        devices[name] = replace(polarity, current=polarity.current * width / length)
    return Circuit(temperature=temperature, **devices)


def load(path):
    """Circuit from a TOML file with a temperature and one table per device."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: cannot read: {error}") from None
    known = {"temperature", *DEVICES}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ParameterError(f"{path}: unknown entries {unknown}")
    if "temperature" not in data:
        raise ParameterError(f"{path}: temperature is missing")
    names = [field.name for field in fields(Device)]
    devices = {}
    for name in DEVICES:
        table = data.get(name)
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: device {name} is missing")
        extra = sorted(set(table) - set(names))
        if extra:
            raise ParameterError(f"{path}: {name} has unknown entries {extra}")
        try:
            devices[name] = Device(**table)
        except ParameterError as error:
            raise ParameterError(f"{path}: {name}: {error}") from None
    try:
        return Circuit(temperature=data["temperature"], **devices)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def gate_overdrive(circuit, vdd):
    """Largest VDD - |VT| over the six devices; the model needs it well below 0."""
    vdd = _supply(vdd)
    return max(vdd - getattr(circuit, name).threshold for name in DEVICES)


def _supply(vdd):
    return _number(vdd, "supply", above=0.0)


# NODE EQUATIONS
# The private forms take either math or numpy functions. The root searches call them with
# math on scalars, where numpy's per-call overhead would dominate.

ARRAYS = (np.exp, np.expm1, np.log)
SCALARS = (math.exp, math.expm1, math.log)


def _drives(circuit, vdd, vi, vo, exp):
    """Gate factors I*exp((V_GB - |VT|)/(n*phi_t)) of every device."""
    phi = circuit.thermal

    def drive(device, gate):
        return device.current * exp((gate - device.threshold) / (device.slope * phi))

    return (drive(circuit.n0, vi), drive(circuit.n1, vi), drive(circuit.n2, vo),
            drive(circuit.p0, vdd - vi), drive(circuit.p1, vdd - vi), drive(circuit.p2, vdd - vo))


def _nodes(circuit, vdd, vi, vo, functions):
    exp, _, log = functions
    phi = circuit.thermal
    g0, g1, g2, h0, h1, h2 = _drives(circuit, vdd, vi, vo, exp)
    low = exp(-vdd / phi)
    x = (g0 + g1 * exp(-vo / phi) + g2 * low) / (g0 + g1 + g2)
    y = (h0 + h1 * exp(-(vdd - vo) / phi) + h2 * low) / (h0 + h1 + h2)
    return -phi * log(x), vdd + phi * log(y)


def _currents(circuit, vdd, vi, vo, functions):
    exp, expm1, _ = functions
    phi = circuit.thermal
    g0, g1, g2, h0, h1, h2 = _drives(circuit, vdd, vi, vo, exp)
    # (B3) and (B4) put into (B6) with the differences taken by expm1, because
    # e^(-VX/phi) - e^(-VO/phi) cancels badly near the midpoint.
    upper = exp(-vo / phi) * expm1(-(vdd - vo) / phi)
    lower = exp(-(vdd - vo) / phi) * expm1(-vo / phi)
    pull_down = g1 * (-g0 * expm1(-vo / phi) + g2 * upper) / (g0 + g1 + g2)
    pull_up = h1 * (-h0 * expm1(-(vdd - vo) / phi) + h2 * lower) / (h0 + h1 + h2)
    return pull_down, pull_up


def _balance(circuit, vdd, vi, vo, functions=SCALARS):
    pull_down, pull_up = _currents(circuit, vdd, vi, vo, functions)
    return pull_down - pull_up


def _slopes(circuit, vdd, vi, vo, functions=SCALARS):
    exp, expm1, _ = functions
    phi = circuit.thermal
    g0, g1, g2, h0, h1, h2 = _drives(circuit, vdd, vi, vo, exp)
    k = {name: getattr(circuit, name).slope * phi for name in DEVICES}
    out = exp(-vo / phi)
    out_p = exp(-(vdd - vo) / phi)

    # Pull-down, N = g1 * A / G
    a1 = -expm1(-vo / phi)
    a2 = out * expm1(-(vdd - vo) / phi)
    big_a = g0 * a1 + g2 * a2
    big_g = g0 + g1 + g2
    dg0, dg1, dg2 = g0 / k["n0"], g1 / k["n1"], g2 / k["n2"]
    down_in = (dg1 * big_a + g1 * dg0 * a1) / big_g - g1 * big_a * (dg0 + dg1) / big_g**2
    da_out = (g0 + g2) * out / phi + dg2 * a2
    down_out = g1 * da_out / big_g - g1 * big_a * dg2 / big_g**2

    # Pull-up, P = h1 * B / H
    b1 = -expm1(-(vdd - vo) / phi)
    b2 = out_p * expm1(-vo / phi)
    big_b = h0 * b1 + h2 * b2
    big_h = h0 + h1 + h2
    dh0, dh1, dh2 = -h0 / k["p0"], -h1 / k["p1"], -h2 / k["p2"]
    up_in = (dh1 * big_b + h1 * dh0 * b1) / big_h - h1 * big_b * (dh0 + dh1) / big_h**2
    db_out = -(h0 + h2) * out_p / phi + dh2 * b2
    up_out = h1 * db_out / big_h - h1 * big_b * dh2 / big_h**2

    return down_in - up_in, down_out - up_out


def _voltages(vdd, vi, vo):
    return _supply(vdd), np.asarray(vi, float), np.asarray(vo, float)


def node_voltages(circuit, vdd, vi, vo):
    """VX and VY from the node equations (B3) and (B4)."""
    return _nodes(circuit, *_voltages(vdd, vi, vo), ARRAYS)


def stack_currents(circuit, vdd, vi, vo):
    """Drain currents of N1 (output to X) and P1 (Y to output), eq. (2) in (B6)."""
    return _currents(circuit, *_voltages(vdd, vi, vo), ARRAYS)


def balance(circuit, vdd, vi, vo):
    """Net current leaving the output node, I_N1 - I_P1."""
    return _balance(circuit, *_voltages(vdd, vi, vo), ARRAYS)


def balance_slopes(circuit, vdd, vi, vo):
    """Partial derivatives of I_N1 - I_P1 by VI and by VO, with VX and VY solved."""
    return _slopes(circuit, *_voltages(vdd, vi, vo), ARRAYS)


# OPERATING POINTS

@dataclass(frozen=True)
class OperatingPoint:
    vi: float
    vo: float
    vx: float
    vy: float
    slope: float                # d(I_N1 - I_P1)/dVO, A/V
    stable: bool


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ParameterError(f"{name} must be an integer of at least {least}, not {value!r}")
    return value


def _root(function, low, high, what):
    try:
        value, result = brentq(function, low, high, xtol=1e-15, rtol=4 * np.finfo(float).eps,
                               maxiter=ROOT_ITERATIONS, full_output=True, disp=False)
    except ValueError as error:
        raise SolverError(f"{what}: {error}") from None
    if not result.converged:
        raise SolverError(f"{what}: no convergence in {ROOT_ITERATIONS} iterations")
    return float(value)


def _sign_changes(grid, values):
    """Grid cells where values change sign, and grid points where they are exactly 0."""
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise SolverError("non-finite current balance on the search grid")
    strict = np.sign(values)
    crossing = np.nonzero(strict[:-1] * strict[1:] < 0.0)[0]
    return [(grid[i], grid[i + 1]) for i in crossing], [float(v) for v in grid[values == 0.0]]


def output_roots(circuit, vdd, vi, points=OUTPUT_POINTS):
    """Every VO in [0, VDD] with I_N1 = I_P1 at this VI (method of currents)."""
    vdd = _supply(vdd)
    vi = _number(vi, "input voltage")
    grid = np.linspace(0.0, vdd, _count(points, "points", 3))
    cells, roots = _sign_changes(grid, _balance(circuit, vdd, vi, grid, ARRAYS))
    for low, high in cells:
        roots.append(_root(lambda vo: _balance(circuit, vdd, vi, vo), low, high,
                           f"output root at VI = {vi} V"))
    if not roots:
        raise SolverError(f"no operating point at VI = {vi} V, VDD = {vdd} V")
    return sorted(roots)


def operating_points(circuit, vdd, vi, points=OUTPUT_POINTS):
    result = []
    for vo in output_roots(circuit, vdd, vi, points):
        vx, vy = _nodes(circuit, vdd, vi, vo, SCALARS)
        slope = _slopes(circuit, vdd, vi, vo)[1]
        # The output capacitance sees -(I_N1 - I_P1), so a rising balance restores.
        result.append(OperatingPoint(float(vi), vo, vx, vy, slope, slope > 0.0))
    return result


# LOOP TRACING

@dataclass(frozen=True)
class Sweep:
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Loop:
    vdd: float
    upper: float | None         # V+, where the rising sweep switches
    lower: float | None         # V-, where the falling sweep switches
    rising: Sweep
    falling: Sweep

    @property
    def exists(self):
        return self.upper is not None

    @property
    def width(self):
        return self.upper - self.lower if self.exists else 0.0


def _follow(stable_sets, start):
    outputs, previous = [], start
    for stable in stable_sets:
        previous = min(stable, key=lambda vo: (abs(vo - previous), vo))
        outputs.append(previous)
    return outputs


def _extremum(circuit, vdd, vi, low, high, what):
    """Local extremum of the balance over VO between two neighbouring roots."""
    vo = _root(lambda v: _slopes(circuit, vdd, vi, v)[1], low, high, what)
    return _balance(circuit, vdd, vi, vo)


def _fold(circuit, vdd, inside, outside, low, high, what):
    """VI between inside, with two roots in [low, high], and outside, where they merge."""
    inner = _extremum(circuit, vdd, inside, low, high, what)
    # Halve the step until the outer end has lost the pair but still has the extremum in
    # the window, because a loop narrower than a grid step ends far inside it.
    for _ in range(ROOT_ITERATIONS):
        try:
            outer = _extremum(circuit, vdd, outside, low, high, what)
        except SolverError:
            outside = (inside + outside) / 2
            continue
        if (outer < 0.0) != (inner < 0.0):
            return _root(lambda vi: _extremum(circuit, vdd, vi, low, high, what),
                         inside, outside, what)
        inside, inner, outside = outside, outer, outside + (outside - inside)
    raise SolverError(f"{what}: no fold found in {ROOT_ITERATIONS} steps")


def trace_loop(circuit, vdd, steps=INPUT_STEPS, points=OUTPUT_POINTS):
    """Rising and falling input sweeps along the stable branch, and the loop they give."""
    vdd = _supply(vdd)
    # The switching point joins the grid: when it is metastable the loop contains it,
    # so a loop narrower than one step is still seen.
    inputs = np.union1d(np.linspace(0.0, vdd, _count(steps, "steps", 3)),
                        [switching_point(circuit, vdd)])
    found = [operating_points(circuit, vdd, vi, points) for vi in inputs]
    stable_sets = [[p.vo for p in points_at if p.stable] for points_at in found]
    if not all(stable_sets):
        raise SolverError(f"an input has no stable operating point at VDD = {vdd} V")

    rising = _follow(stable_sets, max(stable_sets[0]))
    falling = _follow(stable_sets[::-1], min(stable_sets[-1]))[::-1]
    sweeps = (Sweep(tuple(inputs), tuple(rising)), Sweep(tuple(inputs), tuple(falling)))

    several = [index for index, points_at in enumerate(found) if len(points_at) > 1]
    if not several:
        return Loop(vdd, None, None, *sweeps)
    first, last = several[0], several[-1]
    if any(len(found[index]) != 3 for index in range(first, last + 1)):
        raise SolverError(f"the transfer curve at VDD = {vdd} V is not a single loop")
    if first == 0 or last == len(inputs) - 1:
        raise SolverError(f"the loop at VDD = {vdd} V reaches the end of the input range")

    _, middle, high = (p.vo for p in found[last])
    upper = _fold(circuit, vdd, inputs[last], inputs[last + 1], middle, high,
                  f"rising switch at VDD = {vdd} V")
    low, middle, _ = (p.vo for p in found[first])
    lower = _fold(circuit, vdd, inputs[first], inputs[first - 1], low, middle,
                  f"falling switch at VDD = {vdd} V")
    return Loop(vdd, upper, lower, *sweeps)


# MIDPOINT GAIN

def switching_point(circuit, vdd, points=SWITCH_POINTS):
    """The operating point with VI = VO; VDD/2 for balanced networks."""
    vdd = _supply(vdd)
    grid = np.linspace(0.0, vdd, _count(points, "points", 3))
    cells, exact = _sign_changes(grid, _balance(circuit, vdd, grid, grid, ARRAYS))
    if len(cells) + len(exact) != 1:
        raise SolverError(f"{len(cells) + len(exact)} points with VI = VO at VDD = {vdd} V")
    if exact:
        return exact[0]
    return _root(lambda v: _balance(circuit, vdd, v, v), *cells[0],
                 f"switching point at VDD = {vdd} V")


def _midpoint_slopes(circuit, vdd):
    middle = switching_point(circuit, vdd)
    return _slopes(circuit, vdd, middle, middle)


def midpoint_gain(circuit, vdd):
    """dVO/dVI at the switching point by the implicit derivative of the node equations."""
    by_input, by_output = _midpoint_slopes(circuit, vdd)
    if by_output == 0.0:
        return -math.inf
    return -by_input / by_output


def _inverse_gain(circuit, vdd):
    """-1/gain at the switching point, which passes through 0 where hysteresis begins.

    A midpoint that does not invert (the balance falling with VI, from a feedback pair
    far stronger than the stack) is no inverter's, and gives infinity so that no
    optimum lands on it.
    """
    by_input, by_output = _midpoint_slopes(circuit, vdd)
    if by_input <= 0.0:
        return math.inf
    return by_output / by_input


# OPTIMA AND LIMITS

@dataclass(frozen=True)
class Optimum:
    ratio2: float
    gain: float                 # positive when the midpoint is already metastable


def _refined_minimum(function, grid, what):
    """Least of function over a sorted grid, refined between the neighbours of the best."""
    values = [function(x) for x in grid]
    best = min(range(len(grid)), key=lambda index: (values[index], index))
    if not math.isfinite(values[best]):
        raise SolverError(f"{what}: no finite value on the grid")
    if best == 0 or best == len(grid) - 1:
        raise SolverError(f"{what}: the least value is at the end of the range")
    result = minimize_scalar(function, bounds=(grid[best - 1], grid[best + 1]),
                             method="bounded",
                             options={"xatol": 1e-9, "maxiter": ROOT_ITERATIONS})
    if not result.success:
        raise SolverError(f"{what}: {result.message}")
    if result.fun > values[best]:
        return float(grid[best]), values[best]
    return float(result.x), float(result.fun)


def _best_inverse_gain(circuit, vdd, bounds, points):
    """(I2/I0, -1/gain) at the I2/I0 where -1/gain is least, scanned in log(I2/I0)."""
    grid = np.linspace(math.log(bounds[0]), math.log(bounds[1]), _count(points, "points", 3))
    log_ratio, inverse = _refined_minimum(
        lambda x: _inverse_gain(with_ratios(circuit, ratio2=math.exp(x)), vdd),
        grid, f"optimum I2/I0 at VDD = {vdd} V")
    return math.exp(log_ratio), inverse


def optimum_ratio2(circuit, vdd, bounds=RATIO_BOUNDS, points=RATIO_POINTS):
    """I2/I0 of greatest midpoint gain magnitude at this VDD and I1/I0.

    Above the hysteresis supply the gain is unbounded over a range of I2/I0, and the
    point returned is the stationary point of -1/gain, with a positive gain.
    """
    vdd = _supply(vdd)
    ratio2, _ = _best_inverse_gain(circuit, vdd, bounds, points)
    return Optimum(ratio2, midpoint_gain(with_ratios(circuit, ratio2=ratio2), vdd))


def _least_supply(function, what, bounds, points):
    """Least VDD on a geometric grid where function changes sign, refined by brentq."""
    grid = np.geomspace(bounds[0], bounds[1], _count(points, "points", 2))

    def checked(vdd):
        value = function(vdd)
        if not math.isfinite(value):
            raise SolverError(f"{what}: {value} at VDD = {vdd} V")
        return value

    previous = checked(grid[0])
    for low, high in zip(grid[:-1], grid[1:]):
        if previous == 0.0:
            return float(low)
        value = checked(high)
        if (previous < 0.0) != (value < 0.0):
            return _root(function, low, high, what)
        previous = value
    raise SolverError(f"{what}: no change between {bounds[0]} V and {bounds[1]} V")


def _stability(circuit, vdd):
    by_input, by_output = _midpoint_slopes(circuit, vdd)
    return by_output / (abs(by_input) + abs(by_output))


def _unity_margin(circuit, vdd):
    by_input, by_output = _midpoint_slopes(circuit, vdd)
    return (by_output - by_input) / (abs(by_input) + abs(by_output))


def hysteresis_supply(circuit, bounds=SUPPLY_BOUNDS, points=SUPPLY_POINTS):
    """Least VDD at which the switching point turns metastable (infinite gain)."""
    return _least_supply(lambda vdd: _stability(circuit, vdd), "hysteresis supply",
                         bounds, points)


def unity_supply(circuit, bounds=SUPPLY_BOUNDS, points=SUPPLY_POINTS):
    """Least VDD at which the midpoint gain reaches -1."""
    return _least_supply(lambda vdd: _unity_margin(circuit, vdd), "unity-gain supply",
                         bounds, points)


def _least_over_ratio2(circuit, target, what, bounds, points, ratio_bounds, ratio_points):
    def excess(vdd):
        return _best_inverse_gain(circuit, vdd, ratio_bounds, ratio_points)[1] - target

    vdd = _least_supply(excess, what, bounds, points)
    return _best_inverse_gain(circuit, vdd, ratio_bounds, ratio_points)[0], vdd


def least_hysteresis_supply(circuit, bounds=(0.02, 0.2), points=10,
                            ratio_bounds=(1e-2, 1e2), ratio_points=41):
    """(I2/I0, VDD) of the lowest hysteresis supply over I2/I0 at this I1/I0."""
    return _least_over_ratio2(circuit, 0.0, "least hysteresis supply", bounds, points,
                              ratio_bounds, ratio_points)


def least_unity_supply(circuit, bounds=(0.02, 0.2), points=10,
                       ratio_bounds=(1e-2, 1e2), ratio_points=41):
    """(I2/I0, VDD) of the lowest unity-gain supply over I2/I0, eq. (35) by solving."""
    return _least_over_ratio2(circuit, 1.0, "least unity supply", bounds, points,
                              ratio_bounds, ratio_points)


# PRINTED CLOSED FORMS
# As printed in "Study of the Schmitt Trigger Inverter at Ultra-Low Voltage" (UFSC, 2015),
# for balanced networks with n = 1 unless n is an argument. Kept for comparison only.

def printed_supply_10(slope, thermal):
    return 2.0 * thermal * math.log(1.0 + slope)


def printed_supply_11(thermal):
    return 2.0 * thermal * math.log(2.0)


def printed_vx_25(vdd, ratio1, ratio2, thermal):
    total = 1.0 + ratio1 + ratio2
    return thermal * math.log(total / (1.0 + ratio1 + ratio2 * math.exp(-vdd / thermal)))


def printed_gain_26(vdd, ratio1, ratio2, thermal):
    """Eq. (26) as printed, which has no minus sign (eq. (29) has one)."""
    e = math.exp(-vdd / (2.0 * thermal))
    total = 1.0 + ratio1 + ratio2
    numerator = (total * (1.0 - ratio2 * e) * (1.0 - e)
                 + ratio2 * (1.0 - e + ratio1 * e * (1.0 - e)))
    denominator = (1.0 + ratio2) * total * e - ratio2 * (1.0 - e + ratio1 * (1.0 - e) * e)
    return numerator / denominator


def printed_hysteresis_27(ratio1, ratio2, thermal):
    s = 1.0 + ratio1 + ratio2 + 2.0
    return 2.0 * thermal * math.log(s / 2.0 * (1.0 + math.sqrt(1.0 + 4.0 * (1.0 + ratio1) / s**2)))


def printed_hysteresis_28(thermal):
    return 2.0 * thermal * math.log(1.0 / (math.sqrt(5.0) - 2.0))


def printed_optimum_34(vdd, slope, thermal):
    """Eq. (34), with the square root over the whole numerator as typeset."""
    e = math.exp(vdd / (2.0 * thermal))
    n = slope
    radicand = (n * n + n + 1.0) * e * (2.0 * n - 1.0) - 1.0 / e - n
    return math.sqrt(radicand) / (2.0 * n - 1.0 + 1.0 / e)


def printed_supply_35(thermal):
    return 2.0 * thermal * math.log(1.0 / (math.sqrt(73.0) - 8.0))


def printed_udmin_37(ratio1, ratio2):
    return math.log(2.0 + 1.0 / ratio2 + ratio2 + ratio1 / ratio2)


def printed_loop_width_36(vdd, ratio1, ratio2, thermal):
    """Eq. (36) with VX from (B7) at VI = VO = VDD/2."""
    vx = thermal * math.log((1.0 + ratio1 + ratio2)
                            / (1.0 + ratio1 * math.exp(-vdd / (2.0 * thermal))
                               + ratio2 * math.exp(-vdd / thermal)))
    term = (1.0 + ratio2) * (math.exp(-printed_udmin_37(ratio1, ratio2))
                             - math.exp(-vdd / (2.0 * thermal)))
    return (vdd - 2.0 * vx) * 0.8 / (1.0 + 1.0 / term)
