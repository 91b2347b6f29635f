import argparse
import sys
from pathlib import Path

from . import cells, lef
from .devices import DeviceError
from .netlist import NetlistError
from .router import RoutingError
from .tech import TechError
from .template import TemplateError

WELLTAPS = ("iv_tap_1",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ivdex")
    parser.add_argument("what", choices=("gds", "lef"))
    parser.add_argument("names", nargs="*", help="cells to build (default: every drawn cell)")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_intermixed_args(argv)
    names = args.names or list(cells.CELLS)
    args.out.mkdir(parents=True, exist_ok=True)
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
    except (KeyError, DeviceError, NetlistError, RoutingError, TechError, TemplateError) as error:
        print(f"ivdex: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
