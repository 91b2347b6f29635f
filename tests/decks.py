import os
import re
import subprocess
import sys
from pathlib import Path

from ivdex import gmin
from ivdex.liberty import corners, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing; make extract writes it")
    return path


def corner(name):
    return corners.find(name)


def run(deck, cell, corner_name, folder, gmin_value=gmin.GMIN, vdd=None, program="ngspice"):
    """Run a deck of ours with the corner's models and the extracted cell (or a tuple of cells) at
    the gmin given, and return its stdout. The deck's own gmin line is set to that gmin too.
    ngspice's iteration limits bound the run, not a clock; one that ends without the last line
    fails."""
    found = corner(corner_name)
    lines = ngspice.with_last_line(gmin.with_gmin(Path(deck).read_text(), gmin_value).splitlines())
    text = "\n".join([lines[0], *corners.header(found, f"gmin={gmin_value}"), f".param vdd={vdd or found.vdd:g}",
                      *[f".include {netlist(name)}" for name in ((cell,) if isinstance(cell, str) else cell)],
                      *lines[1:], ""])
    return run_text(text, folder, program)


def run_plain(deck, folder, program="ngspice"):
    """Run a deck that names its own models, if any, as it stands but for the last line."""
    return run_text("\n".join(ngspice.with_last_line(Path(deck).read_text().splitlines())) + "\n", folder, program)


def run_text(text, folder, program="ngspice"):
    return ngspice.run_deck(text, folder, program)


def post_step(step, folder, **env):
    """Run a post step of ivdex.bench_figures as signoff does, on the run.log in folder."""
    return subprocess.run([sys.executable, "-m", "ivdex.bench_figures", step], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder), **env))


def assert_post_step_fails(step, folder, log, figure, **env):
    """The post step exits 1 and prints no figure on run.log holding log (no run.log for None)."""
    if log is not None:
        (Path(folder) / "run.log").write_text(log)
    result = post_step(step, folder, **env)
    assert result.returncode == 1
    assert figure not in result.stdout


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise AssertionError(f"ngspice printed no {name}")
    return float(match.group(1))
