"""Figures that the flip-flop benches print, read strictly, and the skew bench's worst case.

Run by signoff after each run of the skew deck (post), it reads run.log in $SIGNOFF_DIR and prints
worst_ps. Only the standard library is used, so any python3 can run it."""

import os
import re
import sys
from pathlib import Path

DELAYS = ("rise_rise_ps", "fall_rise_ps", "rise_fall_ps", "fall_fall_ps")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(ValueError):
    pass


def figures(log, names):
    """Each name's value from lines 'name = number'. A name that is missing, printed twice or
    followed by anything but a number is an error."""
    found = {}
    for name in names:
        lines = [line for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if len(lines) != 1:
            raise FigureError(f"{name} is printed {len(lines)} times, not once")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise FigureError(f"{name} has no number: {lines[0].strip()!r}")
        found[name] = float(match.group(1))
    return found


def worst_skew(delays):
    """The larger of the Q-rising and Q-falling differences between the rising-edge and
    falling-edge clock-to-Q delays."""
    return max(abs(delays["rise_rise_ps"] - delays["fall_rise_ps"]),
               abs(delays["rise_fall_ps"] - delays["fall_fall_ps"]))


def main(argv):
    if argv != ["skew"]:
        print("usage: python3 -m ivdex.bench_figures skew", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench_figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        log = (Path(folder) / "run.log").read_text()
        print(f"worst_ps = {worst_skew(figures(log, DELAYS)):.3f}")
    except (OSError, FigureError) as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
