"""The gmin that every deck of ours sets, and the check that a figure does not lean on it.

ngspice's default gmin of 1e-12 S swamps SKY130 leakage at tt, so every deck sets 1e-15 S in an
.option line (an option set inside .control is lost after a reset). A figure that gmin still moves
by 1% or more between 1e-15 S and 1e-18 S is a figure of gmin, not of the cell."""

import math
import re

GMIN = "1e-15"
LOWER = "1e-18"
LIMIT = 0.01

OPTION = re.compile(r"^(\.options?\b.*?\bgmin\s*=\s*)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


class GminError(ValueError):
    pass


def deck_gmin(text):
    """The gmin value of the deck's one .option line that sets it."""
    found = OPTION.findall(text)
    if len(found) != 1:
        raise GminError(f"the deck sets gmin in {len(found)} .option lines, not one")
    return found[0][1]


def with_gmin(text, value):
    """The deck with the value of its one gmin .option line replaced."""
    deck_gmin(text)
    return OPTION.sub(lambda m: f"{m.group(1)}{value}{m.group(3)}", text)


def shifts(reference, lower, limit=LIMIT):
    """The share by which each figure moves from reference (gmin 1e-15 S) to lower (1e-18 S).

    Every figure of reference must be in lower, finite and non-zero at 1e-15 S, and move by less
    than limit; otherwise GminError names the first that does not."""
    if not reference:
        raise GminError("no figures to compare")
    moved = {}
    for name, value in reference.items():
        if name not in lower:
            raise GminError(f"{name} is missing at the lower gmin")
        other = lower[name]
        if not (math.isfinite(value) and math.isfinite(other)):
            raise GminError(f"{name} is not a number: {value} and {other}")
        if value == 0:
            raise GminError(f"{name} is zero at gmin {GMIN} S, so its share cannot be taken")
        moved[name] = abs(other - value) / abs(value)
        if moved[name] >= limit:
            raise GminError(f"{name} moves by {moved[name]:.2%} from {value:g} to {other:g} when gmin "
                            f"falls to {LOWER} S, against a limit of {limit:.0%}")
    return moved
