import os
import re
import subprocess
from pathlib import Path

from ivdex.liberty import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing; make extract writes it")
    return path


def corner(name):
    return next(c for c in corners.load() if c.name == name)


def run(deck, cell, corner_name, folder, options="gmin=1e-15", vdd=None):
    """Run a deck of ours with the corner's models and the extracted cell, and return its stdout."""
    found = corner(corner_name)
    lines = Path(deck).read_text().splitlines()
    text = "\n".join([lines[0], *corners.header(found, options), f".param vdd={vdd or found.vdd:g}",
                      f".include {netlist(cell)}", *lines[1:], ""])
    (folder / "case.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise AssertionError(f"ngspice printed no {name}")
    return float(match.group(1))
