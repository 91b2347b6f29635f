import os
import re
import subprocess
from pathlib import Path

from ivdex import gmin
from ivdex.liberty import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
# The line that run adds at the end of a deck's .control section; a run that does not print it
# stopped early, whatever it printed before.
LAST = "ivdex done deck"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing; make extract writes it")
    return path


def corner(name):
    return next(c for c in corners.load() if c.name == name)


def with_last_line(lines):
    """The deck's lines with an echo of LAST before the end of its one .control section."""
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise AssertionError(f"the deck has {len(ends)} .endc lines, not one")
    return [*lines[:ends[0]], f"echo {LAST}", *lines[ends[0]:]]


def run(deck, cell, corner_name, folder, gmin_value=gmin.GMIN, vdd=None, program="ngspice"):
    """Run a deck of ours with the corner's models and the extracted cell (or a tuple of cells) at
    the gmin given, and return its stdout. The deck's own gmin line is set to that gmin too.
    ngspice's iteration limits bound the run, not a clock; one that ends without the last line
    fails."""
    found = corner(corner_name)
    lines = with_last_line(gmin.with_gmin(Path(deck).read_text(), gmin_value).splitlines())
    text = "\n".join([lines[0], *corners.header(found, f"gmin={gmin_value}"), f".param vdd={vdd or found.vdd:g}",
                      *[f".include {netlist(name)}" for name in ((cell,) if isinstance(cell, str) else cell)],
                      *lines[1:], ""])
    return run_text(text, folder, program)


def run_plain(deck, folder, program="ngspice"):
    """Run a deck that names its own models, if any, as it stands but for the last line."""
    return run_text("\n".join(with_last_line(Path(deck).read_text().splitlines())) + "\n", folder, program)


def run_text(text, folder, program="ngspice"):
    folder = Path(folder)
    (folder / "case.sp").write_text(text)
    result = subprocess.run([program, "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    if LAST not in [line.strip() for line in result.stdout.splitlines()]:
        raise AssertionError(f"ngspice stopped before its last line {LAST!r}: {result.stdout[-500:]}")
    return result.stdout


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise AssertionError(f"ngspice printed no {name}")
    return float(match.group(1))
