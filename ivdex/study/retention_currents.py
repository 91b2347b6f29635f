import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import netlist
from . import dual_edge
from ..bench_figures import FigureError, figures
from ..liberty import corners, ngspice

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_CDL = ROOT / "tests" / "cases" / "dual_edge" / "de_tgmux.cdl"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SUPPLIES = (0.15, 0.3)
STATES = ((0, 1), (1, 1), (0, 0), (1, 0))       # stored value, CLK level
TERMINALS = ("drain", "gate", "source")

# CELL NAMES
CLOCK_DEVICES = ("XCN", "XCP", "XAN", "XAP")
LATCH_DEVICES = ("XTN", "XTP", "XN0", "XN1", "XN2", "XP0", "XP1", "XP2", "XFN0", "XFN1", "XFP0", "XFP1")
OUTPUT_DEVICES = ("XMN_N", "XMP_N", "XMN_P", "XMP_P", "XON", "XOP")
HELD = ("M_P", "Y_P", "M_N", "Y_N", "Z", "Q", "CK", "CKB")
INNER = ("XN_P", "XP_P", "SN_P", "SP_P", "XN_N", "XP_N", "SN_N", "SP_N")

# The on multiplexer half joins the held Schmitt output to Z, so the pair is also tested as one node
# at half the supply. Only then does the off half, which pulls Z toward the open latch's output,
# weigh against the Schmitt inverter's own devices.
TESTS = ("M", "Y", "YZ", "Z", "Q", "CK", "CKB")
POINTS = [(stored, clk, test) for stored, clk in STATES for test in TESTS]


class RetentionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Balance:
    """The currents into one tested node at one state, in A, positive toward its stored side."""
    corner: str
    supply: float
    stored: int
    clk: int
    test: str
    members: tuple
    devices: dict               # device name to its current toward the stored side

    @property
    def holding(self):
        return sum(value for value in self.devices.values() if value > 0)

    @property
    def disturbing(self):
        return -sum(value for value in self.devices.values() if value < 0)

    @property
    def worst_device(self):
        """The largest disturbing device and its current, or (None, 0) when none disturbs."""
        found = [(-value, name) for name, value in self.devices.items() if value < 0]
        if not found:
            return None, 0.0
        current, name = max(found, key=lambda item: item[0])
        return name, current

    @property
    def ratio(self):
        return self.holding / self.disturbing if self.disturbing > 0 else math.inf

    @property
    def state(self):
        return f"{self.stored}, CLK {'high' if self.clk else 'low'}"


# NETLIST

def load(path):
    """The flip-flop's subcircuit, checked for its ports and for every device and node this study names."""
    subckt = dual_edge.flip_flop(path)
    names = [device.name.upper() for device in subckt.devices]
    repeated = sorted({device for device in names if names.count(device) > 1})
    if repeated:
        raise netlist.NetlistError(f"{path}: devices {' '.join(repeated)} appear more than once")
    wanted = [*CLOCK_DEVICES, *[f"{device}_{latch}" for latch in "PN" for device in LATCH_DEVICES], *OUTPUT_DEVICES]
    missing = [device for device in wanted if device not in names]
    if missing:
        raise netlist.NetlistError(f"{path}: {subckt.name} has no device {' '.join(missing)}")
    nets = {net.upper() for device in subckt.devices for net in (device.drain, device.gate, device.source)}
    missing = [net for net in (*HELD, *INNER) if net not in nets]
    if missing:
        raise netlist.NetlistError(f"{path}: {subckt.name} has no node {' '.join(missing)}")
    return subckt


def touching(subckt, members):
    """Device name to the terminals that land on any of the member nodes."""
    found = {}
    for device in subckt.devices:
        for terminal in TERMINALS:
            if getattr(device, terminal).upper() in members:
                found.setdefault(device.name.upper(), []).append(terminal)
    return found


# STATES

def levels(stored, clk):
    """The rail (0 or 1) of every held node, D and CLK for one stored value and CLK level. The open
    latch follows D, which is at the other value."""
    hold, other = ("N", "P") if clk else ("P", "N")
    return {f"M_{hold}": stored, f"Y_{hold}": 1 - stored, "Z": 1 - stored, "Q": stored, "CK": clk,
            "CKB": 1 - clk, f"M_{other}": 1 - stored, f"Y_{other}": stored, "D": 1 - stored, "CLK": clk}


def members(test, clk):
    hold = "N" if clk else "P"
    return {"M": (f"M_{hold}",), "Y": (f"Y_{hold}",), "YZ": (f"Y_{hold}", "Z"), "Z": ("Z",), "Q": ("Q",),
            "CK": ("CK",), "CKB": ("CKB",)}[test]


def point_name(stored, clk, test):
    return f"s{stored}{'h' if clk else 'l'}_{test}"


def figure_name(point, device, terminal):
    return f"i_{point}_{device}_{terminal}"


# DECK

def source_name(node):
    return f"vf_{node}"


def split_net(device, terminal):
    return f"t_{device}_{terminal}"


def deck(subckt, corner, supply, points=None):
    """One deck for one corner and supply. Every device terminal on a held node goes through its own
    0 V source, so that the current it takes from the node can be read; every held node, D and CLK
    have a source that each point sets, followed by an op and the currents of the tested node."""
    points = POINTS if points is None else points
    lines = [f"* current balances of the held state of {subckt.name} at {corner.name}, {supply:g} V",
             *corners.header(corner, corners.spice_options()),
             f"vvpwr VPWR 0 {supply:g}", "vvgnd VGND 0 0", f"vvpb VPB 0 {supply:g}", "vvnb VNB 0 0",
             *[f"{source_name(node)} {node} 0 0" for node in (*HELD, "D", "CLK")]]

    # DEVICES
    for device in subckt.devices:
        name = device.name.upper()
        nets = []
        for terminal in TERMINALS:
            net = getattr(device, terminal).upper()
            if net in HELD:
                lines.append(f"vs_{name}_{terminal} {net} {split_net(name, terminal)} 0")
                net = split_net(name, terminal)
            nets.append(net)
        lines.append(f"{name} {' '.join(nets)} {device.body.upper()} {device.model} "
                     f"w={device.w / 1000:g} l={device.l / 1000:g}")

    # POINTS
    lines += [".control", "set num_threads=1"]
    for stored, clk, test in points:
        tested = members(test, clk)
        for node, level in levels(stored, clk).items():
            value = supply / 2 if node in tested else level * supply
            lines.append(f"alter {source_name(node)} dc = {value:g}")
        lines.append("op")
        point = point_name(stored, clk, test)
        for device, terminals in touching(subckt, tested).items():
            for terminal in terminals:
                lines += [f"let taken = i(vs_{device}_{terminal})",
                          f"echo \"{figure_name(point, device, terminal)} = $&taken\""]
    lines += [".endc", ".end"]
    return "\n".join(ngspice.with_last_line(lines)) + "\n"


def balances(subckt, corner, supply, log, points=None):
    """The balance of every point from a run's log. A device's current into the node is the negative
    of what its split sources take from it."""
    points = POINTS if points is None else points
    found = []
    for stored, clk, test in points:
        tested = members(test, clk)
        point = point_name(stored, clk, test)
        terminals = touching(subckt, tested)
        names = [figure_name(point, device, terminal) for device, ends in terminals.items() for terminal in ends]
        taken = figures(log, names)
        side = 1 if levels(stored, clk)[tested[0]] else -1
        devices = {device: -side * sum(taken[figure_name(point, device, terminal)] for terminal in ends)
                   for device, ends in terminals.items()}
        found.append(Balance(corner.name, supply, stored, clk, test, tested, devices))
    return found


def run(path, corner_name, supply, out):
    subckt = load(path)
    corner = corners.find(corner_name)
    folder = Path(out) / f"{corner.name}_{supply:g}"
    log = ngspice.run_deck(deck(subckt, corner, supply), folder)
    return balances(subckt, corner, supply, log)


# TABLE

def worst(found):
    """The state with the least hold over disturb; the first such state on a tie."""
    if not found:
        raise RetentionError("no balance to pick from")
    return min(found, key=lambda balance: balance.ratio)


def picoamps(value):
    return f"{value * 1e12:.3g}"


def shown_ratio(value):
    return "no disturbing device" if math.isinf(value) else f"{value:.3g}"


def shown_node(balance):
    return "+".join(balance.members)


def row(balance):
    device, current = balance.worst_device
    return (f"| {balance.corner} | {balance.supply:g} | {shown_node(balance)} | {balance.state} "
            f"| {picoamps(balance.holding)} | {device or 'none'} | {picoamps(current)} "
            f"| {picoamps(balance.disturbing)} | {shown_ratio(balance.ratio)} |")


def header(state):
    return [f"| corner | supply V | node | {state} | hold pA | largest disturbing device | its pA | disturbing pA "
            "| hold/disturb |", "|---|---|---|---|---|---|---|---|---|"]


def table(found):
    lines = header("worst state")
    for corner in CORNERS:
        for supply in SUPPLIES:
            for test in TESTS:
                group = [b for b in found if (b.corner, b.supply, b.test) == (corner, supply, test)]
                if not group:
                    continue
                lines.append(row(worst(group)))
    return "\n".join(lines)


def write_states(found, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "currents.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "supply_v", "stored", "clk", "node", "device", "toward_stored_a", "role"])
        for balance in found:
            for device, value in balance.devices.items():
                role = "holding" if value > 0 else "disturbing" if value < 0 else "none"
                writer.writerow([balance.corner, f"{balance.supply:g}", balance.stored, balance.clk,
                                 shown_node(balance), device, f"{value + 0.0:.6e}", role])
    lines = header("state") + [row(balance) for balance in found]
    (folder / "states.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivdex.study.retention_currents")
    parser.add_argument("cdl", nargs="?", default=str(DEFAULT_CDL), help="the flip-flop's netlist")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default="build/retention_currents", help="run folders and per-state data")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j takes one run or more")
    work = [(corner, supply) for corner in CORNERS for supply in SUPPLIES]
    try:
        load(args.cdl)
        for corner in CORNERS:
            corners.find(corner)
        with ProcessPoolExecutor(args.jobs) as pool:
            runs = list(pool.map(run, [args.cdl] * len(work), [w[0] for w in work], [w[1] for w in work],
                                 [args.out] * len(work)))
        found = [balance for balances_of_run in runs for balance in balances_of_run]
        write_states(found, args.out)
    except (RetentionError, netlist.NetlistError, ngspice.SimulationError, FigureError, corners.CornerError,
            OSError) as error:
        print(f"retention_currents: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
