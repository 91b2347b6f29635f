import argparse
from concurrent.futures import ProcessPoolExecutor
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, columns, lef, netlist, router, template
from .cells import common
from .devices import DeviceError
from .router import search

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "router"
GRIDS = {"rows": False, "offgrid": True}
WIDEN = 12                      # sites added, one at a time, before a case is given up


@dataclass
class Attempt:
    case: str
    grid: str
    sites: int
    converged: bool
    passes: int
    seconds: float
    met1: list
    shared: int
    cell: object = None
    clashing: list = field(default_factory=list)


def attempt(case, subckt, lines, extra, off_grid, passes):
    placed = columns.place(subckt.name, subckt, lines, columns.least_sites(subckt, lines) + extra)
    cell = placed.cell
    directions = {p: "OUTPUT" if p in ("Q", "Y") else "INPUT" for p in common.signal_ports(subckt)}
    start = time.perf_counter()
    grid = "offgrid" if off_grid else "rows"
    try:
        result = common.finish(cell, subckt, placed.runs, placed.terminals, directions, placed.gates,
                               off_grid=off_grid, passes=passes)
    except router.NotConverged as error:
        return Attempt(case, grid, cell.width // template.SITE_WIDTH, False, passes,
                       time.perf_counter() - start, [], error.shared, clashing=error.nets)
    return Attempt(case, grid, cell.width // template.SITE_WIDTH, True, result.passes, time.perf_counter() - start,
                   result.nets_on_met1, 0, cell)


def netlist_of(case):
    """The study netlist that a column order is for: the longest CDL name that begins the order's name."""
    names = sorted((p.stem for p in CASES.glob("*.cdl") if case == p.stem or case.startswith(p.stem + "_")), key=len)
    if not names:
        raise columns.OrderError(f"no netlist in {CASES} for the column order {case}")
    return names[-1]


def study(case, off_grid, passes=search.PASSES, widen=WIDEN, first=0):
    subckt, lines = columns.load(CASES / f"{netlist_of(case)}.cdl", CASES / f"{case}.cols")
    tried = []
    for extra in range(first, first + widen + 1):
        tried.append(attempt(case, subckt, lines, extra, off_grid, passes))
        if tried[-1].converged:
            break
    return tried


def variant(case):
    return "b" if case.endswith("_b") else "a"


def run_one(job):
    case, grid, passes, widen, first, out = job
    try:
        tried = study(case, GRIDS[grid], passes, widen, first)
    except (columns.OrderError, DeviceError, netlist.NetlistError, router.RoutingError) as error:
        return case, grid, [], str(error)
    last = tried[-1]
    if last.converged:
        folder = out / grid / variant(case)
        folder.mkdir(parents=True, exist_ok=True)
        last.cell.write_gds(folder / f"{last.cell.name}.gds")
        (folder / f"{last.cell.name}.lef").write_text(lef.macro(last.cell))
    for item in tried:
        item.cell = None
    return case, grid, tried, ""


def drawn(names):
    """Passes and search time of each drawn cell's generator."""
    print("| cell | sites | log | build s |")
    print("|---|---|---|---|")
    for name in names:
        start = time.perf_counter()
        cell = cells.build(name)
        print(f"| {name} | {cell.width // template.SITE_WIDTH} | {'; '.join(cell.log) or '-'} | "
              f"{time.perf_counter() - start:.1f} |")


def orders(cases):
    """What each column order asks of the router before it runs."""
    print("| case | transistors | gate columns | split columns | least sites |")
    print("|---|---|---|---|---|")
    for case in cases:
        subckt, lines = columns.load(CASES / f"{netlist_of(case)}.cdl", CASES / f"{case}.cols")
        placed = columns.place(subckt.name, subckt, lines)
        gate_lines = [line for line in range(1, len(lines), 2) if any(item != columns.EMPTY for item in lines[line])]
        print(f"| {case} | {len(subckt.devices)} | {len(gate_lines)} | {len(placed.split)} | "
              f"{placed.cell.width // template.SITE_WIDTH} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivdex.router_study")
    parser.add_argument("cases", nargs="*", help="column orders in tests/cases/router (default: every one)")
    parser.add_argument("--grid", choices=sorted(GRIDS), action="append")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "router_study")
    parser.add_argument("--passes", type=int, default=search.PASSES)
    parser.add_argument("--widen", type=int, default=WIDEN)
    parser.add_argument("--first", type=int, default=0, help="sites over the least width to start from")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cases routed at once, one process each")
    parser.add_argument("--drawn", action="store_true", help="time the drawn cells' generators instead")
    parser.add_argument("--orders", action="store_true", help="count the columns of each order instead")
    args = parser.parse_args(argv)
    if args.drawn:
        drawn(cells.CELLS)
        return 0
    cases = args.cases or sorted(p.stem for p in CASES.glob("*.cols"))
    if args.orders:
        orders(cases)
        return 0
    jobs = [(case, grid, args.passes, args.widen, args.first, args.out)
            for case in cases for grid in args.grid or sorted(GRIDS)]
    # a worker that dies breaks the pool, and the study fails rather than waits
    with ProcessPoolExecutor(max_workers=min(args.jobs, len(jobs))) as pool:
        results = list(pool.map(run_one, jobs))
    print("| case | grid | sites | converged | passes | search s | nets on met1 | positions still shared | nets in clashes |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = False
    for case, grid, tried, error in results:
        if error:
            print(f"router_study: {case}: {error}", file=sys.stderr)
            failed = True
        for item in tried:
            print(f"| {case} | {grid} | {item.sites} | {'yes' if item.converged else 'no'} | {item.passes} | "
                  f"{item.seconds:.1f} | {', '.join(item.met1) or '-'} | {item.shared} | {', '.join(item.clashing) or '-'} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
