import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

TAG = "ivdex"

# Every line that ngspice prints in batch mode must be one of these or one of ours.
# Anything else (a warning, an error, a changed message) fails the job.
CHATTER = [re.compile(pattern) for pattern in (
    r"",
    r"Note: Compatibility modes selected: .*",
    r"Circuit: .*",
    r"option SCALE: Scale is set to [0-9.e+-]+ for instance and model parameters",
    r"Doing analysis at TEMP = [0-9.e+-]+ and TNOM = [0-9.e+-]+",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"Using KLU as Direct Linear Solver",
    r"Reference value : +[0-9.e+-]+",
    r"No\. of Data Rows : [0-9]+",
    r"Note: Simulation executed from \.control section",
    r"Note: No compatibility mode selected!",
    r"ngspice-[0-9]+ done",
    r"\*+",
    r"\*\* ngspice.*",
    r"binary raw file \S+",
    r"Initial Transient Solution",
    r"-+",
    r"Node +Voltage",
    r"Source +Current",
    r"----\s+-------",
)]
DONE = re.compile(rf"{TAG} done (\S+)")
# The line that run_deck adds at the end of a plain deck's .control section; a run that does not
# print it stopped early, whatever it printed before.
LAST = f"{TAG} done deck"

# BSIM4 checks each model bin as it loads it, and the ss parameters give some nfet_01v8 bins a
# negative Eta0 or Pdibl2. A caller may name the parameters whose warning it accepts.
CHECKING = re.compile(r"Checking parameters for BSIM 4\.5 model (\S+:\w+\.\d+)")
NEGATIVE = re.compile(r"Warning: (\w+) = -[0-9.e+-]+ is negative\.")


class SimulationError(RuntimeError):
    pass


@dataclass
class Point:
    """One analysis of a job: control lines that set sources and loads, then run it."""
    name: str
    commands: list
    vectors: list = field(default_factory=list)


def deck(title, header, netlist, circuit, points):
    lines = [title, *header, f".include {netlist}", *circuit, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set noaskquit", "option noinit"]
    for point in points:
        if not re.fullmatch(r"[A-Za-z0-9_]+", point.name):
            raise SimulationError(f"point name {point.name!r} is not a plain word")
        lines += point.commands
        lines.append(f"wrdata {point.name}.txt {' '.join(point.vectors)}")
        lines.append(f"echo {TAG} done {point.name}")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def check_output(text, names, chatter=()):
    """Every line is known chatter or a 'done' line, and every point reported once, in order."""
    known = CHATTER + [re.compile(pattern) for pattern in chatter]
    done = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = DONE.fullmatch(line)
        if match:
            done.append(match.group(1))
        elif line.startswith(TAG) or not any(p.fullmatch(line) for p in known):
            raise SimulationError(f"ngspice output line {number} not understood: {line!r}")
    if done != list(names):
        missing = [n for n in names if n not in done]
        raise SimulationError(f"ngspice finished points {done}, expected {list(names)}"
                              + (f"; missing {missing}" if missing else ""))


def model_warnings(text, parameters):
    """The text without each model check whose warnings all name one of parameters, and the bins
    that gave them. A check line with no such warning after it stays in the text."""
    lines = text.splitlines()
    kept, bins = [], []
    index = 0
    while index < len(lines):
        checking = CHECKING.fullmatch(lines[index].strip())
        end = index + 1
        while checking and end < len(lines):
            negative = NEGATIVE.fullmatch(lines[end].strip())
            if not negative or negative.group(1) not in parameters:
                break
            end += 1
        if end > index + 1:
            bins.append(checking.group(1))
            index = end
            continue
        kept.append(lines[index])
        index += 1
    return "\n".join(kept), tuple(bins)


def read_table(path, vectors):
    """A wrdata file with one time (or sweep) column and the named vectors after it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    columns = lines[0].split()
    if columns[1:] != list(vectors):
        raise SimulationError(f"{path.name}: columns {columns} are not the vectors {list(vectors)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise SimulationError(f"{path.name}:{number}: not a row of numbers: {line!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(v) for v in values):
            raise SimulationError(f"{path.name}:{number}: garbled row {line!r}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path.name} has no data rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(columns)}


def run(text, folder, names, program="ngspice", chatter=(), models=()):
    """Run a deck in its own folder and return its stdout after checking every line.

    No clock bounds the run: ngspice's iteration limits (corners.ITERATIONS) and each point's own
    count of steps do, and a hang fails CI as a whole. A run that exits before its last point's
    'done' line fails.

    chatter adds line patterns to accept, and models the parameters whose negative-value warnings
    from a model check are accepted (model_warnings)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which(program) is None:
        raise SimulationError(f"{program} is not on PATH")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=env, stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise SimulationError(f"ngspice in {folder} exited with {result.returncode}: {' | '.join(tail)}")
    check_output(model_warnings(result.stdout + "\n" + result.stderr, models)[0], names, chatter)
    return result.stdout


def with_last_line(lines):
    """A plain deck's lines with an echo of LAST before the end of its one .control section."""
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise SimulationError(f"the deck has {len(ends)} .endc lines, not one")
    return [*lines[:ends[0]], f"echo {LAST}", *lines[ends[0]:]]


def run_deck(text, folder, program="ngspice"):
    """Run a plain deck, one that prints its own figures, in its own folder and return its stdout.
    The deck must already carry the echo of LAST (with_last_line); a run that exits with an error
    or before that line fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which(program) is None:
        raise SimulationError(f"{program} is not on PATH")
    (folder / "run.sp").write_text(text)
    result = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or LAST not in [line.strip() for line in result.stdout.splitlines()]:
        raise SimulationError(f"ngspice stopped before its last line {LAST!r} in {folder}: "
                              f"{(result.stdout + result.stderr)[-800:]}")
    return result.stdout
