import argparse
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import columns, gmin, netlist, template
from ..bench_figures import DELAYS, FigureError, figures, lowest_held, retention_levels, worst_skew
from ..liberty import corners, ngspice

ROOT = Path(__file__).resolve().parents[2]
CANDIDATES = ROOT / "tests" / "cases" / "dual_edge"
BENCHES = ROOT / "benches"
CELL = "iv_dedfxtp_1"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
LOADS = ("2f", "10f")
# The drawn cell runs through the study under its own name, on the column orders of the candidate
# whose circuit it keeps.
CELL_ORDERS = "de_tgmux"


class StudyError(RuntimeError):
    pass


def kit_spice():
    return corners.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_cell(name):
    """One subcircuit of the kit's hd netlist, as written there."""
    text = kit_spice().read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"{kit_spice()} has no subcircuit {name}")
    return match.group(0)


def netlist_path(name):
    """The netlist of a candidate, or the cell's own for CELL."""
    return ROOT / "cells" / f"{CELL}.cdl" if name == CELL else CANDIDATES / f"{name}.cdl"


def flip_flop(path):
    """The one subcircuit of a flip-flop netlist, with the flip-flop's ports in the kit's order."""
    cells = netlist.parse(path)
    if len(cells) != 1:
        raise netlist.NetlistError(f"{path}: {len(cells)} subcircuits, not one")
    (name, subckt), = cells.items()
    if subckt.ports != PORTS:
        raise netlist.NetlistError(f"{path}: ports {' '.join(subckt.ports)}, not {' '.join(PORTS)}")
    return subckt


def candidate(path):
    """A candidate's netlist as the cell CELL (flip_flop checks it)."""
    name = flip_flop(path).name
    text = Path(path).read_text()
    return re.sub(rf"^\.SUBCKT {re.escape(name)}\b", f".SUBCKT {CELL}", text, count=1, flags=re.MULTILINE | re.IGNORECASE)


def deck(bench, corner, cells, params=(), gmin_value=None):
    """The bench with the corner's models, vdd, the given parameters and the cells' netlists, at the
    sign-off configuration's gmin unless another is given for both the header and the bench."""
    text = Path(bench).read_text()
    options = corners.spice_options()
    if gmin_value is not None:
        text = gmin.with_gmin(text, gmin_value)
        options = gmin.with_gmin(f".option {options}", gmin_value)[len(".option "):]
    lines = ngspice.with_last_line(text.splitlines())
    head = [*corners.header(corner, options), f".param vdd={corner.vdd:g}",
            *[f".param {name}={value}" for name, value in params]]
    return "\n".join([lines[0], *head, *cells, *lines[1:], ""])


def simulate(text, folder):
    """Run one deck in its own folder with one thread and return its output."""
    return ngspice.run_deck(text, folder)


def skew(path, corner, load, folder):
    """The four clock-to-Q delays and the worst skew of a candidate at one load."""
    log = simulate(deck(BENCHES / f"skew_{CELL}.sp", corner, [candidate(path)], [("cload", load)]), folder)
    found = figures(log, DELAYS)
    return {**found, "worst_ps": worst_skew(found)}


def clock_energy(path, corner, folder):
    """Clock energy per data bit against the kit's flop at twice the rate, and the CLK pin
    capacitance from the charge that the clock sends in at a rising edge."""
    cells = [candidate(path), kit_cell(KIT_FLOP)]
    log = simulate(deck(BENCHES / f"clock_energy_{CELL}.sp", corner, cells), folder)
    return figures(log, ("dut_fj", "kit_fj", "clk_pin_ff", "ratio"))


def retention(path, corner, folder, gmin_value=None):
    """The lowest sag level at which all four stored states survive."""
    cells = [candidate(path), (ROOT / "cells" / "iv_inv_1.cdl").read_text()]
    log = simulate(deck(BENCHES / f"retention_{CELL}.sp", corner, cells, gmin_value=gmin_value), folder)
    return figures(log, ("lowest_v",))


# The holding latch for each CLK level where the static retention bench's own probes (M_N and Y_N with
# CLK high, M_P and Y_P with CLK low) do not apply, with m the node at the stored value and y its
# inverse. The kit flop holds in its master while CLK is high and in its slave while it is low, as
# read from the kit's netlist, and de_pulse holds in its one latch.
KIT_PROBES = {"h": ("a_634_159#", "a_466_413#"), "l": ("a_891_413#", "a_1059_315#")}
PROBES = {KIT_FLOP: KIT_PROBES, "de_pulse": {"h": ("m", "y"), "l": ("m", "y")}}


def moved_probes(text, probes, cell=None):
    """The static retention bench with its latch probes moved to other nodes, and its four copies
    made instances of cell where one is given."""
    lines, copies, moved = [], 0, 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] and fields[0].startswith("x") and fields[-1] == CELL:
            if cell:
                line = " ".join([*fields[:-1], cell])
            copies += 1
        match = re.fullmatch(r"let ([my])([01])([hl]) = v\((x[01][hl])\.\w+\)", line.strip())
        if match:
            kind, stored, clock, instance = match.groups()
            node = probes[clock][0 if kind == "m" else 1]
            line = f"let {kind}{stored}{clock} = v({instance}.{node})"
            moved += 1
        lines.append(line)
    if (copies, moved) != (4, 8):
        raise StudyError(f"the static retention bench has {copies} copies and {moved} latch probes, not 4 and 8")
    return "\n".join(lines) + "\n"


def static_retention(path, corner, folder, gmin_value=None, kit=False):
    """Lowest level of the static retention bench, the first level lost with its nodes and every
    level's nodes by supply, for a candidate or, with kit, for the kit's flop."""
    bench = BENCHES / f"retention_dc_{CELL}.sp"
    cells = [kit_cell(KIT_FLOP) if kit else candidate(path), (ROOT / "cells" / "iv_inv_1.cdl").read_text()]
    text = deck(bench, corner, cells, gmin_value=gmin_value)
    name = KIT_FLOP if kit else Path(path).stem
    if name in PROBES:
        text = moved_probes(text, PROBES[name], KIT_FLOP if kit else None)
    levels = retention_levels(simulate(text, folder))
    lowest, lost = lowest_held(levels, corner.vdd)
    return {"lowest_dc_v": lowest, "lost": lost, "levels": dict(levels)}


def sag_hold(path, corner, level, folder):
    """The static retention bench's nodes halfway through and at the end of 10 ms at one level, as
    one level of that bench: (supply, {node: (halfway, end)})."""
    cells = [candidate(path), (ROOT / "cells" / "iv_inv_1.cdl").read_text()]
    log = simulate(deck(CANDIDATES / "retention_hold.sp", corner, cells, [("vsag", f"{level:g}")]), folder)
    (found,) = retention_levels(log)
    return found


def constraint(kind, path, corner, start, old, folder):
    """Setup, hold or least pulse (ps) at one edge and one data direction. start is the CLK level
    that the deck begins at and that the edge or pulse under test goes to, old the D value that the
    latch under test held."""
    name = {"setup": "setup_ps", "hold": "hold_ps", "pulse": "pulse_ps"}[kind]
    text = deck(CANDIDATES / f"{kind}.sp", corner, [candidate(path)], [("start", start), ("old", old)])
    return figures(simulate(text, folder), (name,))[name]


LOOP_NODES = {"M_N": "A", "Y_N": "Y", "XN_N": "XN", "XP_N": "XP"}
LOOP_DEVICES = ("XN0_N", "XN1_N", "XN2_N", "XP0_N", "XP1_N", "XP2_N")


def cell_loop(path=ROOT / "cells" / f"{CELL}.cdl"):
    """The forward element of the cell's latch N as a subcircuit with the ports of iv_schmitt_1."""
    devices = {device.name: device for device in netlist.load(path, CELL).devices}
    missing = [name for name in LOOP_DEVICES if name not in devices]
    if missing:
        raise StudyError(f"{path} has no {', '.join(missing)}")
    lines = [".SUBCKT iv_schmitt_1 A VGND VNB VPB VPWR Y"]
    for name in LOOP_DEVICES:
        device = devices[name]
        drain, gate, source = (LOOP_NODES.get(net, net) for net in (device.drain, device.gate, device.source))
        lines.append(f"{name[:-2]} {drain} {gate} {source} {device.body} {device.model} "
                     f"w={device.w / 1000:g} l={device.l / 1000:g}")
    return "\n".join([*lines, ".ENDS", ""])


def loop_width(corner, vdd, folder, cell=False):
    """Thresholds and hysteresis of the latches' forward element alone, by the bench of iv_schmitt_1:
    the study's loop_schmitt.cdl, or with cell that of the cell's own latches. None where the output
    never crosses half the supply on either ramp."""
    if cell:
        text = cell_loop()
    else:
        path = CANDIDATES / "loop_schmitt.cdl"
        netlist.load(path, "loop_schmitt")
        text = re.sub(r"^\.SUBCKT loop_schmitt\b", ".SUBCKT iv_schmitt_1", path.read_text(), count=1, flags=re.MULTILINE)
    at = corners.Corner(corner.name, corner.process, vdd, corner.temp, corner.res, corner.cap)
    log = simulate(deck(BENCHES / "hysteresis_iv_schmitt_1.sp", at, [text]), folder)
    errors = (Path(folder) / "run.log").read_text()
    if all(f"measure  {name}  find(AT) : out of interval" in errors for name in ("up_v", "down_v")):
        return None
    return figures(log, ("up_v", "down_v", "width_v"))


# STUDY

EDGES = {"rise": 1, "fall": 0}         # CLK level after the edge under test
PULSES = {"high": 1, "low": 0}         # CLK level during the pulse under test
ROWS = {"cq_skew": "worst_ps", "retention": "lowest_v", "retention_dc": "lowest_dc_v", "clock_energy": "ratio",
        "area": "area_um2"}


def jobs(names, corner_names):
    found = []
    for name in names:
        for corner in corner_names:
            found += [(name, corner, "skew", load) for load in LOADS]
            found += [(name, corner, "clock_energy", None), (name, corner, "retention", None),
                      (name, corner, "retention_dc", None)]
            found += [(name, corner, kind, (edge, old)) for kind in ("setup", "hold")
                      for edge in EDGES for old in (0, 1)]
            found += [(name, corner, "pulse", (pulse, old)) for pulse in PULSES for old in (0, 1)]
    return found + [(KIT_FLOP, corner, "retention_dc", None) for corner in corner_names]


def run_job(job, folder):
    name, corner_name, kind, point = job
    corner = corners.find(corner_name)
    if name == KIT_FLOP:
        return static_retention(None, corner, Path(folder) / name / corner_name / kind, kit=True)
    path = netlist_path(name)
    parts = point if isinstance(point, tuple) else (point,)
    where = Path(folder) / name / corner_name / "_".join(str(part) for part in (kind, *parts) if part is not None)
    if kind == "skew":
        return skew(path, corner, point, where)
    if kind == "clock_energy":
        return clock_energy(path, corner, where)
    if kind == "retention":
        return retention(path, corner, where)
    if kind == "retention_dc":
        return static_retention(path, corner, where)
    level = (EDGES if kind != "pulse" else PULSES)[point[0]]
    return {"ps": constraint(kind, path, corner, level, point[1], where)}


def collect(results):
    """One row of figures for each candidate and corner; a constraint is the worse of both data
    directions."""
    rows = {}
    for (name, corner, kind, point), found in results:
        row = rows.setdefault((name, corner), {})
        if kind == "skew":
            row[f"worst_ps_{point}"] = found["worst_ps"]
            for delay in DELAYS:
                row[f"{delay}_{point}"] = found[delay]
        elif kind in ("clock_energy", "retention"):
            row.update(found)
        elif kind == "retention_dc":
            row["lowest_dc_v"] = found["lowest_dc_v"]
        else:
            key = f"{kind}_{point[0]}_ps"
            row[key] = max(row.get(key, float("-inf")), found["ps"])
    for (name, _), row in rows.items():
        if name != KIT_FLOP:
            row["worst_ps"] = max(row[f"worst_ps_{load}"] for load in LOADS)
    return rows


def limits(path=corners.LIMITS):
    """The binding limit of each row that the pick weighs, from the specification."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    found = {}
    for row in ROWS:
        spec = specs.get(f"{row}_{CELL}")
        if spec is None or "max" not in spec:
            raise StudyError(f"{path} has no maximum for {row}_{CELL}")
        found[row] = float(spec["max"])
    return found


def misses(figures_by_row, bounds):
    """The rows that a candidate misses, given its worst figure for each."""
    return [row for row, figure in ROWS.items() if figures_by_row[figure] > bounds[row]]


def excess(figures_by_row, bounds):
    """How far a candidate lies past the rows that it misses, as the sum of each miss over its bound."""
    return sum(figures_by_row[ROWS[row]] / bounds[row] - 1 for row in misses(figures_by_row, bounds))


def pick(candidates, bounds):
    """The candidate that misses the fewest binding rows, then the one that lies least far past
    them, then the one with the least clock energy. candidates maps a name to its worst figures
    over the corners."""
    if not candidates:
        raise StudyError("no candidate to pick from")
    for name, found in candidates.items():
        missing = [figure for figure in ROWS.values() if figure not in found]
        if missing:
            raise StudyError(f"{name} has no {', '.join(missing)}")
    return min(candidates, key=lambda name: (len(misses(candidates[name], bounds)), excess(candidates[name], bounds),
                                             candidates[name]["ratio"], name))


def area(name):
    """Gate columns, split columns and least sites of each hand column order of a candidate."""
    prefix = CELL_ORDERS if name == CELL else name
    orders = sorted(CANDIDATES.glob(f"{prefix}.cols")) + sorted(CANDIDATES.glob(f"{prefix}_*.cols"))
    if not orders:
        raise StudyError(f"{name} has no column order in {CANDIDATES}")
    found = {}
    for order in orders:
        subckt, lines = columns.load(netlist_path(name), order)
        placed = columns.place(name, subckt, lines)
        gate_lines = [line for line in range(1, len(lines), 2) if any(item != columns.EMPTY for item in lines[line])]
        sites = placed.cell.width // template.SITE_WIDTH
        found[order.stem] = {"gate_columns": len(gate_lines), "split": len(placed.split), "sites": sites,
                             "area_um2": sites * template.SITE_WIDTH * template.ROW_HEIGHT / 1e6}
    return found


def table(rows, corner_names, names):
    keys = [("worst_ps", "worst skew ps"), *[(f"{d}_{load}", f"{d.replace('_ps', '')} {load} ps")
                                              for load in LOADS for d in DELAYS],
            ("ratio", "clock energy ratio"), ("dut_fj", "fJ per bit"), ("kit_fj", "kit fJ per bit"),
            ("clk_pin_ff", "CLK pin fF"), ("lowest_v", "lowest retained V"),
            ("lowest_dc_v", "lowest statically held V"),
            ("pulse_high_ps", "least high pulse ps"), ("pulse_low_ps", "least low pulse ps"),
            ("setup_rise_ps", "setup, rising ps"), ("hold_rise_ps", "hold, rising ps"),
            ("setup_fall_ps", "setup, falling ps"), ("hold_fall_ps", "hold, falling ps")]
    head = [f"{name} {corner.split('_')[0]}" for name in names for corner in corner_names]
    lines = ["| figure | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    for key, label in keys:
        cells = [f"{rows[(name, corner)][key]:.4g}" for name in names for corner in corner_names]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def loop_table(jobs_at_once, out, cell=False):
    points = [(corner, vdd) for corner in corners.load() for vdd in (corner.vdd, 0.3, 0.15)]
    folders = [Path(out) / ("loop_cell" if cell else "loop") / f"{corner.name}_{vdd:g}" for corner, vdd in points]
    try:
        with ProcessPoolExecutor(jobs_at_once) as pool:
            widths = list(pool.map(loop_width, [p[0] for p in points], [p[1] for p in points], folders,
                                   [cell] * len(points)))
    except (StudyError, ngspice.SimulationError, FigureError, netlist.NetlistError, OSError) as error:
        print(f"dual_edge: {error}", file=sys.stderr)
        return 1
    print("| corner | supply V | upper threshold V | lower threshold V | loop width V | centre over supply |")
    print("|---|---|---|---|---|---|")
    for (corner, vdd), found in zip(points, widths):
        if found is None:
            print(f"| {corner.name} | {vdd:g} | no output crossing | no output crossing | | |")
            continue
        centre = (found["up_v"] + found["down_v"]) / 2 / vdd
        print(f"| {corner.name} | {vdd:g} | {found['up_v']:.3f} | {found['down_v']:.3f} | {found['width_v']:.3f} "
              f"| {centre:.2f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivdex.study.dual_edge")
    parser.add_argument("names", nargs="*", help=f"candidates in tests/cases/dual_edge, or {CELL} for the cell's "
                                                 "own netlist (default: every candidate)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default="build/dual_edge", help="run folders")
    parser.add_argument("--loop", action="store_true", help="only the hysteresis of the latches' forward element")
    parser.add_argument("--cell-loop", action="store_true", help=f"the same for the forward element of {CELL}")
    args = parser.parse_args(argv)
    if args.loop or args.cell_loop:
        return loop_table(args.jobs, args.out, cell=args.cell_loop)
    names = args.names or sorted(p.stem for p in CANDIDATES.glob("de_*.cdl"))
    corner_names = [c.name for c in corners.load()]
    try:
        for name in names:
            candidate(netlist_path(name))
        sizes = {name: area(name) for name in names}
        work = jobs(names, corner_names)
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(zip(work, pool.map(run_job, work, [args.out] * len(work))))
        rows = collect(results)
        bounds = limits()
    except (StudyError, ngspice.SimulationError, FigureError, netlist.NetlistError, OSError) as error:
        print(f"dual_edge: {error}", file=sys.stderr)
        return 1
    print(table(rows, corner_names, names))
    print()
    print("| kit flop, lowest statically held V | " + " | ".join(
        f"{rows[(KIT_FLOP, corner)]['lowest_dc_v']:.2f}" for corner in corner_names) + " |")
    print()
    print("| candidate | order | gate columns | split columns | least sites | area um2 |")
    print("|---|---|---|---|---|---|")
    worst = {}
    for name in names:
        for order, size in sizes[name].items():
            print(f"| {name} | {order} | {size['gate_columns']} | {size['split']} | {size['sites']} | {size['area_um2']:.2f} |")
        found = {figure: max(rows[(name, corner)][figure] for corner in corner_names)
                 for figure in ("worst_ps", "lowest_v", "lowest_dc_v", "ratio")}
        found["area_um2"] = min(size["area_um2"] for size in sizes[name].values())
        worst[name] = found
    print()
    print("| candidate | worst skew ps | lowest retained V | lowest statically held V | clock energy ratio "
          "| least area um2 | rows missed | excess |")
    print("|---|---|---|---|---|---|---|---|")
    for name, found in worst.items():
        print(f"| {name} | {found['worst_ps']:.1f} | {found['lowest_v']:.2f} | {found['lowest_dc_v']:.2f} | "
              f"{found['ratio']:.3f} | "
              f"{found['area_um2']:.2f} | {', '.join(misses(found, bounds)) or 'none'} | {excess(found, bounds):.3f} |")
    print()
    print(f"pick: {pick(worst, bounds)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

