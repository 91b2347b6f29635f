import argparse
import math
import sys
from pathlib import Path

from . import devices_gmid, schmitt, schmitt_sizing
from ..liberty import corners

ROOM = 300.0                    # K, the thesis's analysis temperature
NEAR_ZERO = 1e-4                # I1/I0 standing for I1/I0 -> 0

# Table 1 of the thesis: VDD (mV) and the printed optimum I2/I0
TABLE_1 = {100: 1.54, 90: 1.31, 80: 1.09, 75: 0.99, 70: 0.90, 60: 0.73, 50: 0.57, 40: 0.43, 36: 0.38, 31: 0.33}


def markdown(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# AGAINST THE THESIS

def limits():
    phi = schmitt.thermal_voltage(ROOM)
    plain = schmitt.unity_supply(schmitt.balanced(NEAR_ZERO, 0.0))
    unity_ratio, unity = schmitt.least_unity_supply(schmitt.balanced(NEAR_ZERO, 1.0))
    hysteresis_ratio, hysteresis = schmitt.least_hysteresis_supply(schmitt.balanced(NEAR_ZERO, 1.0))
    rows = [("plain inverter, gain of one (I2 = 0)", f"{1000 * plain:.2f} mV", f"eq. (11): {1000 * schmitt.printed_supply_11(phi):.2f} mV"),
            ("Schmitt trigger, least supply with gain of one", f"{1000 * unity:.2f} mV at I2/I0 = {unity_ratio:.3f}",
             f"eq. (35): {1000 * schmitt.printed_supply_35(phi):.2f} mV"),
            ("least supply for hysteresis", f"{1000 * hysteresis:.2f} mV at I2/I0 = {hysteresis_ratio:.3f}",
             f"eq. (28): {1000 * schmitt.printed_hysteresis_28(phi):.2f} mV"),
            ("hysteresis with I1 = I2 = I0", f"{1000 * schmitt.hysteresis_supply(schmitt.balanced(1.0, 1.0)):.2f} mV",
             "section 3.2: above 90 mV")]
    return markdown(["quantity", "solver", "thesis"], rows)


def derived_optimum(vdd, thermal):
    """The optimum I2/I0 at n = 1 and I1 = 0, from the zero of the derivative of the node-equation gain."""
    e = math.exp(-vdd / (2 * thermal))
    return (math.sqrt((1 + e - e * e) / e) - 1) / (1 + e)


def table_1():
    phi = schmitt.thermal_voltage(ROOM)
    circuit = schmitt.balanced(NEAR_ZERO, 1.0)
    rounded = schmitt.balanced(NEAR_ZERO, 1.0, temperature=0.026 * schmitt.CHARGE / schmitt.BOLTZMANN)
    rows = []
    for vdd, printed in TABLE_1.items():
        optimum = schmitt.optimum_ratio2(circuit, vdd / 1000)
        other = schmitt.optimum_ratio2(rounded, vdd / 1000).ratio2
        rows.append((vdd, f"{printed:.2f}", f"{optimum.ratio2:.4f}", f"{100 * (optimum.ratio2 / printed - 1):+.1f}%",
                     f"{optimum.gain:+.2f}", f"{derived_optimum(vdd / 1000, phi):.4f}",
                     f"{schmitt.printed_optimum_34(vdd / 1000, 1.0, phi):.3f}", f"{100 * (other / printed - 1):+.1f}%"))
    return markdown(["VDD (mV)", "Table 1", "solver", "solver against Table 1", "midpoint gain at the solver's optimum",
                     "derived by hand", "eq. (34) as printed", "solver at phi_t = 26 mV against Table 1"], rows)


def hysteresis_27():
    phi = schmitt.thermal_voltage(ROOM)
    rows = []
    for ratio1 in (NEAR_ZERO, 0.5, 1.0):
        for ratio2 in (0.3, 0.5, 1.0, 2.0, 3.0):
            solved = schmitt.hysteresis_supply(schmitt.balanced(ratio1, ratio2))
            total = 2 + ratio2 + 1 / ratio2 + ratio1 / ratio2
            reread = 2 * phi * math.log(total / 2 * (1 + math.sqrt(1 + 4 * (1 + ratio1) / total ** 2)))
            rows.append((f"{ratio1:g}", f"{ratio2:g}", f"{1000 * solved:.4f}",
                         f"{1000 * schmitt.printed_hysteresis_27(ratio1, ratio2, phi):.4f}", f"{1000 * reread:.4f}"))
    return markdown(["I1/I0", "I2/I0", "solver (mV)", "eq. (27) as printed (mV)", "eq. (27) with the sum of eq. (37) (mV)"], rows)


def gain_26():
    phi = schmitt.thermal_voltage(ROOM)
    rows = []
    for vdd, ratio1, ratio2 in ((31, NEAR_ZERO, 0.0), (31, NEAR_ZERO, 0.33), (50, NEAR_ZERO, 0.58), (60, 0.1, 0.5),
                                (50, 0.5, 1.0), (70, NEAR_ZERO, 1.0)):
        circuit = schmitt.balanced(ratio1, ratio2)
        rows.append((vdd, f"{ratio1:g}", f"{ratio2:g}", f"{schmitt.midpoint_gain(circuit, vdd / 1000):+.3f}",
                     f"{schmitt.printed_gain_26(vdd / 1000, ratio1, ratio2, phi):+.3f}"))
    return markdown(["VDD (mV)", "I1/I0", "I2/I0", "solver", "eq. (26) as printed"], rows)


def width_36():
    phi = schmitt.thermal_voltage(ROOM)
    base = schmitt.balanced(0.5, 1.0)
    rows = []
    for vdd in (240, 180, 120):
        for ratio2 in (0.2, 0.5, 1.0, 2.0, 5.0):
            loop = schmitt.trace_loop(schmitt.with_ratios(base, ratio2=ratio2), vdd / 1000)
            printed = schmitt.printed_loop_width_36(vdd / 1000, 0.5, ratio2, phi)
            rows.append((vdd, f"{ratio2:g}", f"{loop.width / (vdd / 1000):.3f}", f"{printed / (vdd / 1000):.3f}",
                         f"{100 * (printed - loop.width) / (vdd / 1000):+.1f}"))
    return markdown(["VDD (mV)", "I2/I0", "solver, V_L/VDD", "eq. (36), V_L/VDD", "eq. (36) less solver (% of VDD)"], rows)


# SKY130

def roles(sizing):
    """Polarity, W, L and finger count of each device of a sizing."""
    return {"n0": ("n", sizing.n0, sizing.n0_fingers), "n1": ("n", sizing.n1, 1), "n2": ("n", sizing.n2, sizing.n2_fingers),
            "p0": ("p", sizing.p0, 1), "p1": ("p", sizing.p1, 1), "p2": ("p", sizing.p2, sizing.p2_fingers)}


def extracted(sizing, corner, folder):
    """The gm/ID parameters of each device of a sizing, one finger each."""
    return {role: devices_gmid.measure(polarity, width, length, corner.name, Path(folder) / role)
            for role, (polarity, (width, length), _) in roles(sizing).items()}


def circuit(sizing, parameters, corner):
    """Solver devices from the extracted parameters, with the fingers in parallel."""
    devices = {}
    for role, (_, _, fingers) in roles(sizing).items():
        found = parameters[role]
        devices[role] = schmitt.Device(fingers * schmitt.current_factor(found.specific_current),
                                       found.n_weak_inversion, found.vt)
    return schmitt.Circuit(temperature=corner.temp + 273.15, **devices)


def ratios(sizing, parameters):
    """I1/I0 and I2/I0 of the n network, from the extracted specific currents."""
    fingers = {role: count for role, (_, _, count) in roles(sizing).items()}
    current = {role: fingers[role] * parameters[role].specific_current for role in ("n0", "n1", "n2")}
    return current["n1"] / current["n0"], current["n2"] / current["n0"]


def device_table(sizing, found):
    rows = []
    for corner, parameters in found.items():
        for role, (polarity, (width, length), fingers) in roles(sizing).items():
            item = parameters[role]
            rows.append((corner.name, role.upper(), devices_gmid.MODELS[polarity], f"{width:g}/{length:g}", fingers,
                         f"{1000 * item.vt:.1f}", f"{1e9 * item.specific_current:.2f}", f"{item.n:.3f}",
                         f"{item.n_weak_inversion:.3f}", f"{1000 * item.vt_sensitivity:.1f}"))
    return markdown(["corner", "device", "model", "W/L (um)", "fingers", "V_T (mV)", "I_S per finger (nA)", "n, eq. (38)",
                     "n, 1/(phi_t (gm/ID)max)", "V_T shift per 1% of the 53.1% share (mV)"], rows)


def sag_table(sizing, found, folder):
    rows = []
    for corner, parameters in found.items():
        for variant in (sizing, sizing.halved()):
            solved = circuit(variant, parameters, corner)
            loop = schmitt.trace_loop(solved, schmitt_sizing.SAG_VDD)
            up, down = schmitt_sizing.thresholds(variant, corner, schmitt_sizing.SAG_VDD,
                                                 Path(folder) / f"{corner.name}_{variant.n2_fingers}")
            ratio1, ratio2 = ratios(variant, parameters)
            printed = schmitt.printed_loop_width_36(schmitt_sizing.SAG_VDD, ratio1, ratio2, solved.thermal)
            rows.append((corner.name, variant.n2_fingers, f"{ratio1:.3f}", f"{ratio2:.3f}",
                         f"{1000 * up:.1f} / {1000 * down:.1f} / {1000 * (up - down):.1f}",
                         f"{1000 * loop.upper:.1f} / {1000 * loop.lower:.1f} / {1000 * loop.width:.1f}",
                         f"{1000 * printed:.1f}", f"{1000 * schmitt.gate_overdrive(solved, schmitt_sizing.SAG_VDD):.0f}"))
    return markdown(["corner", "N2 fingers", "I1/I0", "I2/I0", "ngspice V+ / V- / width (mV)",
                     "solver V+ / V- / width (mV)", "eq. (36) width (mV)", "largest VDD - V_T (mV)"], rows)


def supply_table(sizing, found):
    rows = []
    for corner, parameters in found.items():
        solved = circuit(sizing, parameters, corner)
        optimum = schmitt.optimum_ratio2(solved, schmitt_sizing.SAG_VDD)
        rows.append((corner.name, f"{1000 * schmitt.hysteresis_supply(solved):.1f}",
                     f"{1000 * schmitt.unity_supply(solved):.1f}", f"{ratios(sizing, parameters)[1]:.3f}",
                     f"{optimum.ratio2:.3f}"))
    return markdown(["corner", "least supply for hysteresis (mV)", "least supply with a gain of one (mV)",
                     "drawn I2/I0", f"optimum I2/I0 at {schmitt_sizing.SAG_VDD:g} V"], rows)


def leakage_table(sizing, folder):
    rows = []
    for corner in corners.load():
        found = schmitt_sizing.leakage(sizing, corner, Path(folder) / corner.name)
        for state, level in (("low", "A low"), ("high", "A high")):
            currents = found[state]
            groups = {}
            for name, value in currents.items():
                if name != "supply":
                    groups[name[:3]] = groups.get(name[:3], 0.0) + abs(value)
            rows.append((corner.name, level, f"{1e12 * corner.vdd * currents['supply']:.1f}",
                         ", ".join(f"{group[1:]} {1e12 * value:.2f}" for group, value in sorted(groups.items()))))
    return markdown(["corner", "input", "leakage (pW)", "drain currents, fingers summed (pA)"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ivdex.study.schmitt_study")
    parser.add_argument("--out", type=Path, default=Path("build/schmitt_study"))
    args = parser.parse_args(argv)
    try:
        print("## Limits\n\n" + limits() + "\n")
        print("## Table 1\n\n" + table_1() + "\n")
        print("## Eq. (26)\n\n" + gain_26() + "\n")
        print("## Eq. (27)\n\n" + hysteresis_27() + "\n")
        print("## Eq. (36)\n\n" + width_36() + "\n")
        found = {corner: extracted(schmitt_sizing.DRAWN, corner, args.out / "gmid" / corner.name) for corner in corners.load()}
        print("## Devices\n\n" + device_table(schmitt_sizing.DRAWN, found) + "\n")
        print("## Supplies\n\n" + supply_table(schmitt_sizing.DRAWN, found) + "\n")
        print(f"## At {schmitt_sizing.SAG_VDD:g} V\n\n" + sag_table(schmitt_sizing.DRAWN, found, args.out / "loops") + "\n")
        print("## Leakage\n\n" + leakage_table(schmitt_sizing.DRAWN, args.out / "leakage") + "\n")
    except (schmitt.ParameterError, schmitt.SolverError, devices_gmid.GmidError, schmitt_sizing.SizingError,
            corners.CornerError) as error:
        print(f"schmitt_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
