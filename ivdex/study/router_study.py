import argparse
from concurrent.futures import ProcessPoolExecutor
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, columns, density, lef, netlist, router, template
from ..cells import common
from ..devices import DeviceError
from ..router import search

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "router"
CELLS = ROOT / "cells"
GRIDS = {"rows": False, "offgrid": True}
GRID_NAMES = {off_grid: name for name, off_grid in GRIDS.items()}
WIDEN = 12                      # sites added, one at a time, before a case is given up
FAILURES = (DeviceError, netlist.NetlistError, router.RoutingError)


@dataclass
class Attempt:
    case: str
    grid: str
    sites: int
    converged: bool
    passes: int
    grid_seconds: float
    search_seconds: float
    met1: list
    shared: int
    cell: object = None
    clashing: list = field(default_factory=list)
    error: str = ""


def attempt(case, subckt, lines, extra, off_grid, passes):
    grid = GRID_NAMES[off_grid]
    placed = columns.place(subckt.name, subckt, lines, columns.least_sites(subckt, lines) + extra)
    cell = placed.cell
    sites = cell.width // template.SITE_WIDTH
    directions = {p: "OUTPUT" if p in ("Q", "Y") else "INPUT" for p in common.signal_ports(subckt)}
    try:
        result = common.finish(cell, subckt, placed.runs, placed.terminals, directions, placed.gates,
                               off_grid=off_grid, passes=passes)
    except router.NotConverged as error:
        return Attempt(case, grid, sites, False, passes, error.grid_seconds, error.search_seconds, [],
                       error.shared, clashing=error.nets)
    return Attempt(case, grid, sites, True, result.passes, result.grid_seconds, result.search_seconds,
                   result.nets_on_met1, 0, cell)


def netlist_paths(folder):
    """The library's cell netlists and the folder's, the folder's taken where both hold a name."""
    return {p.stem: p for p in [*sorted(CELLS.glob("*.cdl")), *sorted(folder.glob("*.cdl"))]}


def netlist_of(case, folder=None):
    """The netlist that a column order is for: the longest CDL name, in the folder or among the library's
    cells, that begins the order's name."""
    folder = folder or CASES
    names = sorted((name for name in netlist_paths(folder) if case == name or case.startswith(name + "_")), key=len)
    if not names:
        raise columns.OrderError(f"no netlist in {folder} or {CELLS} for the column order {case}")
    return names[-1]


def load(case, folder=None):
    folder = folder or CASES
    name = netlist_of(case, folder)
    return columns.load(netlist_paths(folder)[name], folder / f"{case}.cols", name)


def study(case, off_grid, passes=search.PASSES, widen=WIDEN, first=0, sites=None, folder=None):
    """Route one order from its least width plus first, one site wider at a time, until it converges.
    A width that fails for another reason is kept as a row and the next width is tried."""
    subckt, lines = load(case, folder)
    least = columns.least_sites(subckt, lines)
    if sites is not None:
        if sites < least:
            raise DeviceError(f"{case}: the columns need {least} sites, not {sites}")
        first, widen = sites - least, 0
    tried = []
    for extra in range(first, first + widen + 1):
        try:
            tried.append(attempt(case, subckt, lines, extra, off_grid, passes))
        except FAILURES as error:
            tried.append(Attempt(case, GRID_NAMES[off_grid], least + extra, False, 0, 0.0, 0.0, [], 0,
                                 error=f"{type(error).__name__}: {error}"))
            continue
        if tried[-1].converged:
            break
    return tried


def variant(case, folder=None):
    """Folder of an order's layout: the part of its name after the netlist's, or a for none."""
    return case[len(netlist_of(case, folder)) + 1:] or "a"


def run_one(job):
    case, grid, passes, widen, first, sites, out, cases_dir = job
    try:
        tried = study(case, GRIDS[grid], passes, widen, first, sites, cases_dir)
    except (columns.OrderError, *FAILURES) as error:
        return case, grid, [], str(error)
    last = tried[-1]
    if last.converged:
        folder = out / grid / variant(case, cases_dir)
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


def counts(case, off_grid, folder=None):
    """The counted lines of an order and its tightest ones, for each row: {row: (counted, tightest)}."""
    subckt, lines = load(case, folder)
    counted = density.count(subckt, lines, off_grid)
    rows = {}
    for row in sorted({column.row for column in counted}):
        mine = [column for column in counted if column.row == row]
        rows[row] = (mine, density.tightest(mine))
    return rows


def row_name(row, rows):
    return "-" if rows == 1 else ("lower", "upper")[row]


def orders(cases, grids=None, per_column=False, folder=None):
    """What each column order asks of the router before it runs. Returns whether an order failed."""
    print("| order | grid | row | transistors | gate columns | split columns | least sites | density | capacity | margin "
          "| tightest columns | long nets | joins | supply crossings | rail crossings | breaks |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = False
    notes = []
    for case in cases:
        try:
            subckt, lines = load(case, folder)
            placed = columns.place(subckt.name, subckt, lines)
            found = {grid: counts(case, GRIDS[grid], folder) for grid in grids or list(GRIDS)}
        except (columns.OrderError, *FAILURES) as error:
            print(f"router_study: {case}: {error}", file=sys.stderr)
            failed = True
            continue
        gate_lines = [line for line in range(1, len(lines), 2) if any(item != columns.EMPTY for item in lines[line])]
        bands = columns.runs_of(lines, subckt)
        rail = [f"{net} ({kind}, line {line + 1})" for line, net, kind in density.rail_crossings(bands)] \
            if bands.names == columns.TWO_ROWS else []
        for grid, rows in found.items():
            for row, (counted, tight) in rows.items():
                lines_named = ", ".join(str(c.line + 1) for c in sorted(tight, key=lambda c: c.line))
                print(f"| {case} | {grid} | {row_name(row, len(rows))} | {len(subckt.devices)} | {len(gate_lines)} | "
                      f"{len(placed.split)} | {placed.cell.width // template.SITE_WIDTH} | {tight[0].density} | "
                      f"{tight[0].capacity} | {tight[0].margin} | {lines_named} | {density.long_nets(counted)} | "
                      f"{density.joins(counted)} | {density.crossings(counted)} | {', '.join(rail) or '-'} | "
                      f"{density.crossing_breaks(bands)} |")
                if per_column:
                    label = f"{case} {grid}" + (f" {row_name(row, len(rows))}" if len(rows) > 1 else "")
                    notes.append(f"{label} density  " + " ".join(f"{c.density:2d}" for c in counted))
                    notes.append(f"{label} capacity " + " ".join(f"{c.capacity:2d}" for c in counted))
    if notes:
        print()
        print("\n".join(notes))
    return failed


def report(results, folder=None):
    """Every width tried, then one line for each order and grid. Returns whether a width failed."""
    failed = False
    print("| order | grid | sites | converged | passes | grid s | search s | nets on met1 | positions still shared "
          "| nets in clashes | error |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for case, grid, tried, error in results:
        if error:
            print(f"router_study: {case}: {error}", file=sys.stderr)
            failed = True
        for item in tried:
            failed |= bool(item.error)
            print(f"| {case} | {grid} | {item.sites} | {'yes' if item.converged else 'no'} | {item.passes} | "
                  f"{item.grid_seconds:.1f} | {item.search_seconds:.1f} | {', '.join(item.met1) or '-'} | "
                  f"{item.shared} | {', '.join(item.clashing) or '-'} | {item.error or '-'} |")
    print()
    print("| order | grid | density | capacity | converged at | passes | grid s, all widths | search s, all widths "
          "| nets on met1 |")
    print("|---|---|---|---|---|---|---|---|---|")
    for case, grid, tried, error in results:
        if error:
            print(f"| {case} | {grid} | - | - | error | - | - | - | - |")
            continue
        rows = counts(case, GRIDS[grid], folder)
        tight = min((tightest[0] for _, tightest in rows.values()), key=lambda c: (c.margin, -c.density))
        done = [item for item in tried if item.converged]
        spent = f"{sum(i.grid_seconds for i in tried):.1f} | {sum(i.search_seconds for i in tried):.1f}"
        if done:
            print(f"| {case} | {grid} | {tight.density} | {tight.capacity} | {done[0].sites} sites | {done[0].passes} | "
                  f"{spent} | {', '.join(done[0].met1) or '-'} |")
        else:
            widths = f"{tried[0].sites} to {tried[-1].sites}" if len(tried) > 1 else f"{tried[0].sites}"
            print(f"| {case} | {grid} | {tight.density} | {tight.capacity} | none, {widths} sites | - | {spent} | - |")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivdex.study.router_study")
    parser.add_argument("cases", nargs="*", help="column orders in the cases folder (default: every one)")
    parser.add_argument("--cases-dir", type=Path, help="folder of netlists and column orders (default: tests/cases/router)")
    parser.add_argument("--grid", choices=sorted(GRIDS), action="append")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "router_study")
    parser.add_argument("--passes", type=int, default=search.PASSES)
    parser.add_argument("--widen", type=int, default=WIDEN)
    parser.add_argument("--first", type=int, default=0, help="sites over the least width to start from")
    parser.add_argument("--sites", type=int, help="route at this width only")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cases routed at once, one process each")
    parser.add_argument("--drawn", action="store_true", help="time the drawn cells' generators instead")
    parser.add_argument("--orders", action="store_true", help="count the columns of each order instead")
    parser.add_argument("--columns", action="store_true", help="with --orders, the density and capacity of every line")
    args = parser.parse_args(argv)
    if args.drawn:
        drawn(cells.CELLS)
        return 0
    folder = args.cases_dir or CASES
    if not folder.is_dir():
        print(f"router_study: no folder {folder}", file=sys.stderr)
        return 1
    cases = args.cases or sorted(p.stem for p in folder.glob("*.cols"))
    if not cases:
        print(f"router_study: no column orders in {folder}", file=sys.stderr)
        return 1
    if args.orders:
        return 1 if orders(cases, args.grid, args.columns, folder) else 0
    jobs = [(case, grid, args.passes, args.widen, args.first, args.sites, args.out, folder)
            for case in cases for grid in args.grid or sorted(GRIDS)]
    if args.jobs == 1:
        results = [run_one(job) for job in jobs]
    else:
        # a worker that dies breaks the pool, and the study fails rather than waits
        with ProcessPoolExecutor(max_workers=min(args.jobs, len(jobs))) as pool:
            results = list(pool.map(run_one, jobs))
    failed = report(results, folder)
    # a fixed width is a check of the router, so one that does not converge fails
    if args.sites is not None and any(not tried or not tried[-1].converged for _, _, tried, _ in results):
        print(f"router_study: no wiring found at {args.sites} sites", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
