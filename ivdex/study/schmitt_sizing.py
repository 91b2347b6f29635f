import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import netlist
from ..liberty import corners, ngspice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RAMP_S = 20                     # s each way; at 0.3 V the cell switches in about a millisecond
STEPS = 4000                    # time steps each way
GMIN_NOTES = ("Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
              "Note: Starting true gmin stepping", "Note: True gmin stepping completed")
# The ss parameters give some nfet bins a negative Eta0 or Pdibl2, which BSIM4 reports when it
# loads them (see ivdex.study.devices_gmid); the drawn sizing uses no such bin.
MODEL_WARNINGS = ("Eta0", "Pdibl2")
SAG_VDD = 0.3


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    """Width and length in um of each Schmitt-trigger device, and the finger count of N2 and P2."""
    label: str
    n0: tuple
    n1: tuple
    n2: tuple
    p0: tuple
    p1: tuple
    p2: tuple
    n0_fingers: int = 1
    n2_fingers: int = 2
    p2_fingers: int = 2

    def halved(self):
        """The planted fault: one N2 finger fewer."""
        if self.n2_fingers < 2:
            raise SizingError(f"{self.label}: N2 has one finger and cannot lose one")
        return replace(self, label=self.label + " (N2 halved)", n2_fingers=self.n2_fingers - 1)

    def devices(self):
        """(name, drain, gate, source, body, model, W, L) of every finger."""
        for name in ("n0", "n1", "n2", "p0", "p1", "p2"):
            width, length = getattr(self, name)
            if not (width > 0 and length > 0):
                raise SizingError(f"{self.label}: {name} has W = {width} and L = {length}")
        rows = [(f"XN0{i}", "XN", "A", "VGND", "VNB", NFET, *self.n0) for i in range(self.n0_fingers)]
        rows += [("XN1", "Y", "A", "XN", "VNB", NFET, *self.n1)]
        rows += [(f"XN2{i}", "VPWR", "Y", "XN", "VNB", NFET, *self.n2) for i in range(self.n2_fingers)]
        rows += [("XP0", "XP", "A", "VPWR", "VPB", PFET, *self.p0), ("XP1", "Y", "A", "XP", "VPB", PFET, *self.p1)]
        rows += [(f"XP2{i}", "VGND", "Y", "XP", "VPB", PFET, *self.p2) for i in range(self.p2_fingers)]
        return rows

    def subckt(self, sense=False):
        """The cell as a subcircuit; with sense, a 0 V source in series with each drain."""
        lines = [".subckt iv_schmitt_1 A VGND VNB VPB VPWR Y"]
        for name, drain, gate, source, body, model, width, length in self.devices():
            if sense:
                lines.append(f"V{name} {drain} {name}_D 0")
                drain = f"{name}_D"
            lines.append(f"{name} {drain} {gate} {source} {body} {model} w={width} l={length}")
        return "\n".join(lines + [".ends", ""])


# CANDIDATES
# The order in which the sizing was found. The first is the plan's probe; the rest share one
# n run and one p width, so that the cell needs no diffusion jog.
CANDIDATES = (
    Sizing("plan probe, every L 0.15", (0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (1.26, 0.15), (0.63, 0.15),
           (0.63, 0.15), n0_fingers=2),
    Sizing("one run, N0 short", (0.555, 0.15), (0.555, 0.66), (0.555, 0.4), (0.755, 0.15), (0.755, 0.15),
           (0.755, 0.19)),
    Sizing("N0 0.30, N2 0.50", (0.555, 0.3), (0.555, 0.66), (0.555, 0.5), (0.755, 0.15), (0.755, 0.15),
           (0.755, 0.15)),
    Sizing("N2 0.90, P2 0.15", (0.555, 0.3), (0.555, 0.66), (0.555, 0.9), (0.755, 0.15), (0.755, 0.15),
           (0.755, 0.15)),
    Sizing("drawn: N2 0.90, P2 0.16", (0.555, 0.3), (0.555, 0.66), (0.555, 0.9), (0.755, 0.15), (0.755, 0.15),
           (0.755, 0.16)),
    Sizing("N2 1.00, P2 0.16", (0.555, 0.3), (0.555, 0.66), (0.555, 1.0), (0.755, 0.15), (0.755, 0.15),
           (0.755, 0.16)),
)
DRAWN = CANDIDATES[4]


ROLES = {("VGND", "XN"): "n0", ("XN", "Y"): "n1", ("VPWR", "XN"): "n2",
         ("VPWR", "XP"): "p0", ("XP", "Y"): "p1", ("VGND", "XP"): "p2"}


def drawn_from_netlist(path):
    """The Sizing that a hand CDL of iv_schmitt_1 gives."""
    subckt = netlist.load(path, "iv_schmitt_1")
    found = {}
    for device in subckt.devices:
        role = ROLES.get(tuple(sorted((device.drain, device.source))))
        if role is None:
            raise SizingError(f"{path}: {device.name} joins {device.drain} and {device.source}")
        gate, model = ("Y" if role[1] == "2" else "A"), (NFET if role[0] == "n" else PFET)
        if device.gate != gate or device.model != model:
            raise SizingError(f"{path}: {device.name} is a {device.model} on {device.gate}, not a {model} on {gate}")
        found.setdefault(role, []).append((device.w / 1000, device.l / 1000))
    if sorted(found) != ["n0", "n1", "n2", "p0", "p1", "p2"]:
        raise SizingError(f"{path}: devices found for {sorted(found)} only")
    for role, sizes in found.items():
        if len(set(sizes)) != 1:
            raise SizingError(f"{path}: the fingers of {role} differ: {sizes}")
    return Sizing("netlist", *(found[r][0] for r in ("n0", "n1", "n2", "p0", "p1", "p2")),
                  n0_fingers=len(found["n0"]), n2_fingers=len(found["n2"]), p2_fingers=len(found["p2"]))


# THRESHOLDS

def crossing(sweep, output, level, falling):
    """The input at the first crossing of level by output, interpolated between sweep points."""
    sweep, output = np.asarray(sweep), np.asarray(output)
    above = output > level
    edges = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        raise SizingError(f"the output never {'falls' if falling else 'rises'} through {level:g} V")
    k = edges[0]
    share = (level - output[k]) / (output[k + 1] - output[k])
    return float(sweep[k] + share * (sweep[k + 1] - sweep[k]))


def thresholds(sizing, corner, vdd, folder, program="ngspice"):
    """Upper and lower input thresholds from a slow triangle on the input, as in the hysteresis bench.

    A DC sweep would be quicker, but a point that needs gmin stepping restarts from nothing and may
    land on the other branch. In a transient only the first operating point can, where A = 0 has one
    solution, so the gmin-stepping notes are accepted here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schmitt.spice").write_text(sizing.subckt())
    step = RAMP_S / STEPS
    circuit = [f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", f"vin a 0 pwl(0 0 {RAMP_S} {vdd} {2 * RAMP_S} 0)",
               "xdut a vgnd vgnd vpwr vpwr y iv_schmitt_1"]
    points = [ngspice.Point("loop", [f"tran {step} {2 * RAMP_S} 0 {step}"], ["v(a)", "v(y)"])]
    try:
        header = corners.header(corner, corners.spice_options())
        text = ngspice.deck(f"iv_schmitt_1 thresholds, {sizing.label}", header, folder / "schmitt.spice", circuit, points)
        ngspice.run(text, folder, ["loop"], program=program, chatter=GMIN_NOTES, models=MODEL_WARNINGS)
        loop = ngspice.read_table(folder / "loop.txt", ["v(a)", "v(y)"])
    except (corners.CornerError, ngspice.SimulationError) as error:
        raise SizingError(f"{sizing.label} at {corner.name}, {vdd} V: {error}") from None
    time, a, y = (np.asarray(column) for column in loop.values())
    if len(time) < 2 * STEPS or abs(time[-1] - 2 * RAMP_S) > step:
        raise SizingError(f"{folder}: the transient has {len(time)} points up to {time[-1]:g} s")
    rising = time <= RAMP_S
    up = crossing(a[rising], y[rising], vdd / 2, falling=True)
    down = crossing(a[~rising], y[~rising], vdd / 2, falling=False)
    return up, down


def leakage(sizing, corner, folder, program="ngspice"):
    """Supply current and the current into each drain, for A low and A high, from operating points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schmitt.spice").write_text(sizing.subckt(sense=True))
    names = [row[0] for row in sizing.devices()]
    vectors = ["i(vpwr)"] + [f"i(v.xdut.v{name.lower()})" for name in names]
    circuit = [f"vpwr vpwr 0 {corner.vdd}", "vgnd vgnd 0 0", "vin a 0 0", "xdut a vgnd vgnd vpwr vpwr y iv_schmitt_1"]
    points = [ngspice.Point("low", ["alter vin dc 0", "op"], vectors),
              ngspice.Point("high", [f"alter vin dc {corner.vdd}", "op"], vectors)]
    try:
        header = corners.header(corner, corners.spice_options())
        text = ngspice.deck(f"iv_schmitt_1 leakage, {sizing.label}", header, folder / "schmitt.spice", circuit, points)
        ngspice.run(text, folder, ["low", "high"], program=program, chatter=GMIN_NOTES, models=MODEL_WARNINGS)
        found = {}
        for point in ("low", "high"):
            table = ngspice.read_table(folder / f"{point}.txt", vectors)
            found[point] = {"supply": -table["i(vpwr)"][0]}
            found[point].update({name: table[vector][0] for name, vector in zip(names, vectors[1:])})
    except (corners.CornerError, ngspice.SimulationError) as error:
        raise SizingError(f"{sizing.label} at {corner.name}: {error}") from None
    return found


def survey(sizings, folder, jobs=None):
    """Loop widths of each sizing, drawn and halved, at each corner supply and at the sag supply."""
    found = corners.load()
    work = []
    for index, sizing in enumerate(sizings):
        for corner in found:
            for vdd in (corner.vdd, SAG_VDD):
                for variant in (sizing, sizing.halved()):
                    name = f"{index}_{corner.name}_{vdd:g}_{variant.n2_fingers}"
                    work.append(((index, corner.name, vdd, variant.n2_fingers), variant, corner, vdd, Path(folder) / name))
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:
        results = pool.map(lambda item: (item[0], thresholds(*item[1:])), work)
        return dict(results)


def table(sizings, results):
    corner_list = corners.load()
    head = ["sizing"]
    for corner in corner_list:
        head += [f"{corner.name} drawn (V)", f"{corner.name} halved (V)"]
    head += [f"{corner.name} at {SAG_VDD:g} V (V)" for corner in corner_list]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for index, sizing in enumerate(sizings):
        row = [sizing.label]
        for corner in corner_list:
            for fingers in (sizing.n2_fingers, sizing.n2_fingers - 1):
                up, down = results[(index, corner.name, corner.vdd, fingers)]
                row.append(f"{up - down:.4f}")
        for corner in corner_list:
            up, down = results[(index, corner.name, SAG_VDD, sizing.n2_fingers)]
            row.append(f"{up - down:.4f}")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ivdex.study.schmitt_sizing")
    parser.add_argument("--out", type=Path, default=Path("build/schmitt_sizing"))
    parser.add_argument("-j", "--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        results = survey(CANDIDATES, args.out, args.jobs)
    except (SizingError, corners.CornerError) as error:
        print(f"schmitt_sizing: {error}", file=sys.stderr)
        return 1
    print(table(CANDIDATES, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
