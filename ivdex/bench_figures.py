"""Figures that the flip-flop benches print, read strictly: the skew bench's worst case and the
static retention bench's lowest held level.

Run by signoff after each run of those decks (post), it reads run.log in $SIGNOFF_DIR and prints
worst_ps or lowest_v. Only the standard library is used, so any python3 can run it."""

import math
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


# STATIC RETENTION

NODE = re.compile(r"([myq])([01])([hl])")
STEP_V = 0.01                   # largest step between levels
SETTLED = 0.01                  # largest move over the second half of a hold, as a share of the level
SAME_V = 1e-6


def retention_levels(log):
    """The levels of a static retention run, from the top: (supply, {node: (halfway, end)}).

    The deck prints the node names once ('retention_dc_nodes m1h y1h q1h ...', m holding the stored
    value, y its inverse, then the stored value and h or l for CLK) and two rows a level
    ('retention_dc SHARE SUPPLY VALUE ...', SHARE 0.5 halfway through the hold and 1 at its end)."""
    heads = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == ["retention_dc_nodes"]]
    if len(heads) != 1:
        raise FigureError(f"the node names are printed {len(heads)} times, not once")
    nodes = heads[0]
    groups = {}
    for node in nodes:
        match = NODE.fullmatch(node)
        if not match:
            raise FigureError(f"node {node!r} is not m, y or q with a stored value and h or l")
        groups.setdefault(match.group(2) + match.group(3), set()).add(match.group(1))
    if not groups or len(set(nodes)) != len(nodes) or any(kinds != {"m", "y", "q"} for kinds in groups.values()):
        raise FigureError(f"nodes {' '.join(nodes)} are not m, y and q once for each stored state")
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["retention_dc"]:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FigureError(f"unparsed line {line.strip()!r}") from None
        if len(values) != 2 + len(nodes) or not all(math.isfinite(value) for value in values):
            raise FigureError(f"unparsed line {line.strip()!r}")
        rows.append(values)
    if not rows or len(rows) % 2:
        raise FigureError(f"{len(rows)} level rows, not two for each level")
    levels = []
    for half, end in zip(rows[0::2], rows[1::2]):
        if half[0] != 0.5 or end[0] != 1 or abs(half[1] - end[1]) > SAME_V:
            raise FigureError(f"a level has rows at {half[:2]} and {end[:2]}, not halfway and at the end of one level")
        levels.append((end[1], {node: (half[2 + i], end[2 + i]) for i, node in enumerate(nodes)}))
    for (upper, _), (lower, _) in zip(levels, levels[1:]):
        if not 0 < upper - lower <= STEP_V + SAME_V:
            raise FigureError(f"level {lower:g} V follows {upper:g} V, not a step down of at most {STEP_V} V")
    return levels


def stored_high(node):
    """Whether a node of the static retention bench sits high in its intact state: m and q at the
    stored value, y at its inverse."""
    return (node[1] == "1") != (node[0] == "y")


def lost_nodes(supply, nodes):
    """The nodes that are off their own side of half the supply halfway or at the end of the hold,
    or that moved by more than SETTLED of the supply between the two."""
    lost = []
    for node, (half, end) in nodes.items():
        sides = [(value > supply / 2) == stored_high(node) for value in (half, end)]
        if not all(sides) or abs(end - half) > SETTLED * supply:
            lost.append(node)
    return lost


def lowest_held(levels, top=None):
    """The last level, going down, at which every node holds, and the first level lost with its
    nodes (None where every level holds). The first level must be the corner supply top when given;
    a cell that loses it there gets the corner supply."""
    if not levels:
        raise FigureError("no levels")
    if top is not None and abs(levels[0][0] - top) > SAME_V:
        raise FigureError(f"the first level is {levels[0][0]:g} V, not the corner supply {top:g} V")
    lowest = levels[0][0]
    for supply, nodes in levels:
        lost = lost_nodes(supply, nodes)
        if lost:
            return lowest, (supply, lost)
        lowest = supply
    return lowest, None


# POST STEPS

def skew_post(log):
    print(f"worst_ps = {worst_skew(figures(log, DELAYS)):.3f}")


def retention_dc_post(log):
    top = os.environ.get("SIGNOFF_VDD")
    lowest, lost = lowest_held(retention_levels(log), float(top) if top else None)
    if lost:
        print(f"bench_figures: lost at {lost[0]:g} V by {' '.join(lost[1])}", file=sys.stderr)
    else:
        print("bench_figures: every level held down to the deck's floor", file=sys.stderr)
    print(f"lowest_v = {lowest:.3f}")


POSTS = {"skew": skew_post, "retention_dc": retention_dc_post}


def main(argv):
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m ivdex.bench_figures {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench_figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        POSTS[argv[0]]((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
