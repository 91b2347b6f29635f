import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..liberty import corners, ngspice

KIT = "sky130"
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# GM/ID METHOD ("Study of the Schmitt Trigger Inverter at Ultra-Low Voltage", section 5.1)
THRESHOLD_SHARE = 0.531        # gm/ID at V_T over its maximum
SPECIFIC_FACTOR = 1.13         # I_S over I_D at V_T

# SWEEP
STEP = 0.001                   # V, the gm/ID grid
STOP = 1.8                     # V, |V_GS| at the last point
MIN_POINTS = 101
MAX_POINTS = 20001
WEAK_DECADES = 2.0             # least span of I_D between the gm/ID maximum and V_T
POINT = "sweep"

# The ss parameters give some nfet_01v8 bins a negative Eta0 (nshort_model.48, W = 0.42 um and
# L = 0.15 um). DIBL shifts V_T by about Eta0 times V_DS, half a millivolt at V_DS = phi_t/2, so
# this one warning is accepted and reported with the result.
ACCEPTED = ("Eta0",)


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    polarity: str
    width: float                 # um
    length: float                # um
    corner: str
    temp: float                  # C
    vds: float                   # V, magnitude
    vt: float                    # V, magnitude for the pfet
    specific_current: float      # A
    gm_id_max: float             # 1/V
    vt_sensitivity: float        # V per percentage point of the 53.1% share
    warnings: tuple = ()         # model bins with the negative Eta0 warning

    @property
    def phi_t(self):
        return thermal_voltage(self.temp)

    @property
    def specific_current_per_square(self):
        return self.specific_current * self.length / self.width

    @property
    def n(self):
        """Slope factor by equation (38), as it is printed."""
        return 1 / (2 * THRESHOLD_SHARE * self.gm_id_max * self.phi_t)

    @property
    def n_weak_inversion(self):
        """Slope factor from (gm/ID)max = 1/(n phi_t), the weak-inversion limit of the ACM model."""
        return 1 / (self.gm_id_max * self.phi_t)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def sweep_points(stop=STOP, step=STEP):
    if not (math.isfinite(stop) and math.isfinite(step)) or step <= 0 or stop <= 0:
        raise GmidError(f"sweep to {stop} V in steps of {step} V is not a sweep")
    count = round(stop / step) + 1
    if abs((count - 1) * step - stop) > 1e-9:
        raise GmidError(f"sweep stop {stop} V is not a whole number of {step} V steps")
    if not MIN_POINTS <= count <= MAX_POINTS:
        raise GmidError(f"sweep of {count} points is outside {MIN_POINTS} to {MAX_POINTS}")
    return count


def find_corner(name, limits=corners.LIMITS):
    try:
        kit = tomllib.loads(Path(limits).read_text()).get("kit")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"{limits}: {error}") from None
    if kit != KIT:
        raise GmidError(f"{limits}: kit {kit!r} has no {' or '.join(MODELS.values())}; only {KIT} does")
    try:
        return corners.find(name, limits)
    except corners.CornerError as error:
        raise GmidError(str(error)) from None


def check_device(polarity, width, length):
    if polarity not in MODELS:
        raise GmidError(f"polarity {polarity!r} is neither n nor p")
    for name, value in (("W", width), ("L", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GmidError(f"{MODELS[polarity]}: {name} = {value!r} um is not a positive length")


def run(text, folder, program="ngspice"):
    """Run one deck on one thread, check its output and return the model bins that warned.

    No time-out is set: the sweep is bounded by its point count and ngspice's own iteration limits."""
    folder = Path(folder)
    try:
        ngspice.run(text, folder, [POINT], program=program, models=ACCEPTED)
    except ngspice.SimulationError as error:
        raise GmidError(f"{folder}: {error}") from None
    return ngspice.model_warnings((folder / "run.log").read_text(), ACCEPTED)[1]


def deck(polarity, width, length, corner, options, folder, stop=STOP, step=STEP):
    """The device with source and bulk grounded, V_DS = phi_t/2 and the gate swept from 0.

    The 53.1% share and the factor 1.13 are the values of the ACM model at exactly this bias, where
    V_T puts the forward inversion level at 3, so the drain is held at phi_t/2 of the corner.
    """
    sign = 1 if polarity == "n" else -1
    vds = thermal_voltage(corner.temp) / 2
    device = Path(folder) / "device.spice"
    device.write_text(f"X{polarity.upper()}0 d g 0 0 {MODELS[polarity]} w={width:g} l={length:g}\n")
    circuit = ["vg g 0 0", f"vd d 0 {sign * vds:.6e}"]
    sweep = ngspice.Point(POINT, [f"dc vg 0 {sign * stop:g} {sign * step:g}"], ["i(vd)"])
    title = f"* {MODELS[polarity]} w={width:g} l={length:g} at {corner.name}"
    return ngspice.deck(title, corners.header(corner, options), device, circuit, [sweep])


def simulate(polarity, width, length, corner, folder, options=None, stop=STOP, step=STEP, program="ngspice"):
    """|V_GS| and |I_D| of one sweep, run in its own folder."""
    check_device(polarity, width, length)
    count = sweep_points(stop, step)
    options = corners.spice_options() if options is None else options
    if "gmin" not in options:
        raise GmidError(f"ngspice options {options!r} do not set gmin")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A table left by an earlier run in this folder would be read if ngspice wrote none.
    table = folder / f"{POINT}.txt"
    table.unlink(missing_ok=True)
    try:
        text = deck(polarity, width, length, corner, options, folder, stop, step)
    except corners.CornerError as error:
        raise GmidError(str(error)) from None
    bins = run(text, folder, program)
    try:
        columns = ngspice.read_table(table, ["i(vd)"])
    except ngspice.SimulationError as error:
        raise GmidError(f"{folder}: {error}") from None

    sign = 1 if polarity == "n" else -1
    voltage = sign * np.array(next(iter(columns.values())))
    current = -sign * np.array(columns["i(vd)"])
    if len(voltage) != count:
        raise GmidError(f"{table}: {len(voltage)} points, expected {count}")
    if np.max(np.abs(voltage - step * np.arange(count))) > step * 1e-3:
        raise GmidError(f"{table}: the sweep column is not 0 to {stop} V in steps of {step} V")
    bad = np.flatnonzero(current <= 0)
    if bad.size:
        raise GmidError(f"{table}: drain current {current[bad[0]]:g} A at |V_GS| = {voltage[bad[0]]:g} V "
                        "is not a positive magnitude")
    return voltage, current, bins


def extract(voltage, current):
    """V_T, I_S and (gm/ID)max of one sweep.

    gm/ID is the central difference of ln(I_D) on the sweep grid. V_T is the first V_GS after the
    maximum where gm/ID falls to 53.1% of it, interpolated between grid points. The sensitivity is
    the shift of V_T for one percentage point of that share, from the local fall of gm/ID.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1 or voltage.size < MIN_POINTS:
        raise GmidError(f"{voltage.size} points; the extraction needs at least {MIN_POINTS}")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) or np.any(current <= 0):
        raise GmidError("the sweep holds a non-finite or non-positive point")
    steps = np.diff(voltage)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise GmidError("the sweep is not on an even, rising V_GS grid")

    # GM/ID
    logarithm = np.log(current)
    gm_id = (logarithm[2:] - logarithm[:-2]) / (voltage[2:] - voltage[:-2])
    centres = voltage[1:-1]
    peak = int(np.argmax(gm_id))
    gm_id_max = float(gm_id[peak])
    if gm_id_max <= 0:
        raise GmidError("I_D does not rise with V_GS anywhere on the sweep")

    # THRESHOLD CROSSING
    target = THRESHOLD_SHARE * gm_id_max
    below = np.flatnonzero(gm_id[peak:] <= target)
    if not below.size:
        raise GmidError(f"gm/ID stays above {THRESHOLD_SHARE:.1%} of its maximum up to "
                        f"|V_GS| = {centres[-1]:.4g} V; the sweep stops short of V_T")
    after = peak + int(below[0])
    before = after - 1
    fall = (gm_id[before] - gm_id[after]) / (centres[after] - centres[before])
    vt = float(centres[before] + (gm_id[before] - target) / fall)
    sensitivity = float(0.01 * gm_id_max / fall)
    at_vt = float(np.exp(np.interp(vt, voltage, logarithm)))

    # The maximum must lie in weak inversion, or it is not the plateau that equation (38) assumes.
    decades = math.log10(at_vt / current[peak + 1])
    if decades < WEAK_DECADES:
        raise GmidError(f"the gm/ID maximum at |V_GS| = {centres[peak]:.4g} V is only {decades:.2f} decades "
                        f"below I_D at V_T; the sweep does not start in weak inversion")
    return vt, SPECIFIC_FACTOR * at_vt, gm_id_max, sensitivity


def measure(polarity, width, length, corner_name, directory, options=None, limits=corners.LIMITS,
            stop=STOP, step=STEP, program="ngspice"):
    """The gm/ID parameters of one device at one corner, simulated under directory."""
    check_device(polarity, width, length)
    corner = find_corner(corner_name, limits)
    folder = Path(directory) / f"{polarity}fet_w{width:g}_l{length:g}_{corner.name}"
    voltage, current, bins = simulate(polarity, width, length, corner, folder, options, stop, step, program)
    try:
        vt, specific_current, gm_id_max, sensitivity = extract(voltage, current)
    except GmidError as error:
        raise GmidError(f"{MODELS[polarity]} w={width:g} l={length:g} at {corner.name}: {error}") from None
    return Parameters(polarity, float(width), float(length), corner.name, corner.temp,
                      thermal_voltage(corner.temp) / 2, vt, specific_current, gm_id_max, sensitivity, bins)


def strength_ratio(nfet, pfet):
    """I_S per square of the nfet over that of the pfet, at one corner."""
    if (nfet.polarity, pfet.polarity) != ("n", "p"):
        raise GmidError("the strength ratio takes an nfet and a pfet, in that order")
    if nfet.corner != pfet.corner:
        raise GmidError(f"the nfet is at {nfet.corner} and the pfet at {pfet.corner}")
    return nfet.specific_current_per_square / pfet.specific_current_per_square


def survey(devices, directory, options=None, limits=corners.LIMITS):
    """Parameters of every (polarity, W, L) at every corner, and the n/p strength ratio of every
    W and L that both polarities share, keyed by (corner, W, L)."""
    devices = list(devices)
    if not devices:
        raise GmidError("no device to measure")
    for polarity, width, length in devices:
        check_device(polarity, width, length)
    try:
        names = [corner.name for corner in corners.load(limits)]
    except corners.CornerError as error:
        raise GmidError(str(error)) from None
    results = [measure(polarity, width, length, name, directory, options, limits)
               for name in names for polarity, width, length in devices]
    found = {(r.polarity, r.width, r.length, r.corner): r for r in results}
    ratios = {}
    for (polarity, width, length, corner), result in found.items():
        other = found.get(("p", width, length, corner))
        if polarity == "n" and other:
            ratios[(corner, width, length)] = strength_ratio(result, other)
    return results, ratios


def device_argument(text):
    try:
        polarity, width, length = text.split(":")
        device = (polarity, float(width), float(length))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not POLARITY:W:L, such as n:0.42:0.15") from None
    try:
        check_device(*device)
    except GmidError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return device


def table(results, ratios):
    lines = ["| device | W/L (um) | corner | V_DS (mV) | V_T (mV) | dV_T per 1% (mV) | I_S (nA) | I_S L/W (nA) "
             "| (gm/ID)max (1/V) | n, eq. (38) | n, 1/(phi_t (gm/ID)max) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {MODELS[r.polarity]} | {r.width:g}/{r.length:g} | {r.corner} | {r.vds * 1e3:.2f} "
                     f"| {r.vt * 1e3:.1f} | {r.vt_sensitivity * 1e3:.1f} | {r.specific_current * 1e9:.2f} "
                     f"| {r.specific_current_per_square * 1e9:.2f} | {r.gm_id_max:.2f} | {r.n:.3f} "
                     f"| {r.n_weak_inversion:.3f} |")
    warned = [r for r in results if r.warnings]
    if warned:
        lines.append("")
        lines += [f"ngspice warned of a negative Eta0 in {', '.join(r.warnings)} for {MODELS[r.polarity]} "
                  f"{r.width:g}/{r.length:g} at {r.corner}." for r in warned]
    if ratios:
        lines += ["", "| corner | W/L (um) | n/p strength ratio |", "|---|---|---|"]
        lines += [f"| {corner} | {width:g}/{length:g} | {ratio:.2f} |"
                  for (corner, width, length), ratio in ratios.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ivdex.study.devices_gmid")
    parser.add_argument("devices", nargs="+", type=device_argument, metavar="POLARITY:W:L")
    parser.add_argument("--out", type=Path, default=Path("build/gmid"), help="folder of the ngspice runs")
    args = parser.parse_args(argv)
    try:
        results, ratios = survey(args.devices, args.out)
    except GmidError as error:
        print(f"ivdex.study.devices_gmid: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(results, ratios))
    return 0


if __name__ == "__main__":
    sys.exit(main())
