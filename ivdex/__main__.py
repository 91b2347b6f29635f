import argparse
import sys
from pathlib import Path

from . import cells, lef
from .liberty import characterise, corners, function, measure, ngspice, writer
from .columns import OrderError
from .devices import DeviceError
from .netlist import NetlistError
from .router import RoutingError
from .tech import TechError
from .template import TemplateError

WELLTAPS = ("iv_tap_1",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ivdex")
    parser.add_argument("what", choices=("gds", "lef", "lib"))
    parser.add_argument("names", nargs="*", help="cells to build (default: every drawn cell)")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"),
                        help="lib: folder of the netlists that signoff extract writes")
    parser.add_argument("-j", "--jobs", type=int, help="lib: ngspice runs at once (default: the cores present)")
    parser.add_argument("--points-per-process", type=int,
                        help="lib: start ngspice again, with the models, after this many points (default: never)")
    args = parser.parse_intermixed_args(argv)
    names = args.names or list(cells.CELLS)
    args.out.mkdir(parents=True, exist_ok=True)
    if args.what == "lib":
        return views(names, args.netlists, args.out, args.jobs, args.points_per_process)
    try:
        for name in names:
            cell = cells.build(name)
            if args.what == "gds":
                cell.write_gds(args.out / f"{name}.gds")
            else:
                (args.out / f"{name}.lef").write_text(lef.macro(cell, welltap=name in WELLTAPS))
        if args.what == "lef" and not args.names:
            (args.out / "unitiv.lef").write_text(lef.site())
            (args.out / "ivdex.tracks").write_text(lef.tracks())
    except (KeyError, DeviceError, NetlistError, OrderError, RoutingError, TechError, TemplateError) as error:
        print(f"ivdex: {error}", file=sys.stderr)
        return 1
    return 0


def views(names, netlists, out, jobs=None, points_per_process=None):
    """Characterise every named cell at every corner, then write Liberty and Verilog."""
    try:
        corner_list = corners.load()
        results = characterise.characterise(names, corner_list, netlists, out / "characterise", jobs,
                                            points_per_process)
        (out / "lib").mkdir(parents=True, exist_ok=True)
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        for corner in corner_list:
            mine = [r for r in results if r.corner == corner]
            (out / "lib" / f"ivdex__{corner.name}.lib").write_text(writer.library(f"ivdex__{corner.name}", corner, mine))
        typical = next((c for c in corner_list if c.process == "tt"), None)
        if typical is None:
            raise characterise.CharacteriseError("no tt corner for the Verilog delays")
        for result in results:
            if result.corner == typical:
                (out / "verilog" / f"{result.cell.name}.v").write_text(writer.verilog(result.cell, result))
    except (KeyError, characterise.CharacteriseError, corners.CornerError, function.FunctionError,
            measure.MeasureError, ngspice.SimulationError) as error:
        print(f"ivdex: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
