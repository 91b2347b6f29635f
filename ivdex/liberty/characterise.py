import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells
from ..cells.common import SUPPLIES
from . import corners, function, measure, ngspice

SUPPLY_NODE = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# TABLE GRID
SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS_FF = (0.5, 2.0, 6.0, 18.0, 50.0)       # drive 1; scaled by the cell's drive
SLEW_LOW, SLEW_HIGH, DELAY_MID = 0.2, 0.8, 0.5
CAPACITANCE_POINT = (2, 2)                   # grid point whose input charge gives the pin capacitance

START_NS = 0.1
SETTLE_NS = 1.0
SETTLE_NS_PER_FF = 0.3
TAIL_NS = 0.01
OUTPUT_EDGE_PS = 5.0
OUTPUT_EDGE_PS_PER_FF = 15.0
STEPS_PER_EDGE = 25


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    area: float                              # um2
    inputs: list
    outputs: dict                            # pin: Liberty function
    supplies: list = field(default_factory=lambda: list(SUPPLIES))
    drive: int = 1
    title: str = ""

    @property
    def loads_ff(self):
        return tuple(load * self.drive for load in LOADS_FF)


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    tables: dict = field(default_factory=dict)   # cell_rise cell_fall rise_transition fall_transition rise_power fall_power


@dataclass
class Result:
    cell: Cell
    corner: corners.Corner
    arcs: list
    capacitance: dict                        # pin: (rise pF, fall pF)
    leakage: list                            # (when, nW)


def describe(name):
    module = cells.generator(name)
    layout = cells.build(name)
    outputs = dict(getattr(module, "FUNCTION", {}))
    inputs = sorted(p.name for p in layout.ports if p.direction == "INPUT")
    declared = sorted(p.name for p in layout.ports if p.direction == "OUTPUT")
    if sorted(outputs) != declared:
        raise CharacteriseError(f"{name}: outputs {declared} but functions for {sorted(outputs)}")
    for pin, text in outputs.items():
        unknown = function.inputs(function.parse(text)) - set(inputs)
        if unknown:
            raise CharacteriseError(f"{name}: the function of {pin} reads {sorted(unknown)}, which are not inputs")
    supplies = [supply for supply in SUPPLIES if supply in {p.name for p in layout.ports}]
    return Cell(name, layout.width * layout.height / 1e6, inputs, outputs, supplies, getattr(module, "DRIVE", 1),
                getattr(module, "TITLE", ""))


def subckt_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"there is no netlist {path}; run signoff extract first")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise CharacteriseError(f"{path} has no subcircuit {name}")


def circuit(cell, ports):
    missing = set(cell.inputs) | set(cell.outputs) | {"VPWR", "VGND"}
    missing -= set(ports)
    stray = set(ports) - set(cell.inputs) - set(cell.outputs) - set(SUPPLIES)
    if stray:
        raise CharacteriseError(f"{cell.name}: the netlist has ports {sorted(stray)} that the cell does not declare")
    if missing:
        raise CharacteriseError(f"{cell.name}: the netlist has no port {sorted(missing)}")
    nodes = [SUPPLY_NODE.get(port, port.lower()) for port in ports]
    lines = ["vpwr vpwr 0 {vdd}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in cell.outputs]
    lines.append(f"xdut {' '.join(nodes)} {cell.name}")
    return lines


def pwl(points):
    return "[ " + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + " ]"


@dataclass
class Plan:
    """Times of one two-edge transient: the pin rises at t_rise and falls at t_fall."""
    ramp: float
    t_rise: float
    t_fall: float
    stop: float

    @classmethod
    def make(cls, slew_ns, load_ff, drive):
        ramp = slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        settle = (SETTLE_NS + SETTLE_NS_PER_FF * load_ff / drive) * 1e-9
        t_rise = START_NS * 1e-9
        t_fall = t_rise + ramp + settle
        return cls(ramp, t_rise, t_fall, t_fall + ramp + settle)


def transient(name, cell, pin, side, slew_ns, load_ff, vdd):
    plan = Plan.make(slew_ns, load_ff, cell.drive)
    commands = []
    for other in cell.inputs:
        if other == pin:
            wave = [(0, 0), (plan.t_rise, 0), (plan.t_rise + plan.ramp, vdd), (plan.t_fall, vdd),
                    (plan.t_fall + plan.ramp, 0)]
        else:
            level = vdd if side[other] else 0
            wave = [(0, level), (1, level)]
        commands.append(f"alter @v{other.lower()}[pwl] = {pwl(wave)}")
    for output in cell.outputs:
        commands.append(f"alter c{output.lower()} c = {load_ff * 1e-15:.6g}")
    # The default step limit misses the 20% to 80% output slew by up to 90% on a slow input
    # into a light load, so the step is held to 1/25 of an estimate of the output edge. The
    # input ramp needs no such limit, since its corners are breakpoints.
    step = (OUTPUT_EDGE_PS + OUTPUT_EDGE_PS_PER_FF * load_ff / cell.drive) * 1e-12 / STEPS_PER_EDGE
    commands.append(f"tran {step:.4g} {plan.stop + TAIL_NS * 1e-9:.12g} 0 {step:.4g}")
    vectors = [f"v({pin.lower()})", *(f"v({o.lower()})" for o in cell.outputs), "i(vpwr)", f"i(v{pin.lower()})"]
    return ngspice.Point(name, commands, vectors), plan


def operating_point(name, cell, state, vdd):
    commands = [f"alter @v{pin.lower()}[pwl] = {pwl([(0, vdd if state[pin] else 0), (1, vdd if state[pin] else 0)])}"
                for pin in cell.inputs]
    commands.append("op")
    return ngspice.Point(name, commands, ["v(vpwr)", "i(vpwr)"])


def edges(data, pin, output, plan, vdd, sense):
    """Delay, slew and internal energy for each output edge, and the input charge of each input edge."""
    time = np.asarray(data["time"])
    inp = np.asarray(data[f"v({pin.lower()})"])
    out = np.asarray(data[f"v({output.lower()})"])
    supply = -np.asarray(data["i(vpwr)"])
    source = -np.asarray(data[f"i(v{pin.lower()})"])
    found = {}
    for in_rising, start, stop in ((True, plan.t_rise, plan.t_fall), (False, plan.t_fall, plan.stop)):
        out_rising = in_rising == (sense == "positive_unate")
        measure.settled(time, out, vdd if out_rising else 0.0, vdd, stop)
        delay, slew = measure.edge(time, inp, out, vdd, in_rising, out_rising, start, stop,
                                   SLEW_LOW, SLEW_HIGH, DELAY_MID)
        leak = 0.5 * (measure.value_at(time, supply, start) + measure.value_at(time, supply, stop))
        charge = measure.integral(time, supply, start, stop) - leak * (stop - start)
        found["rise" if out_rising else "fall"] = {"delay": delay, "slew": slew, "charge": charge}
        found["input_rise" if in_rising else "input_fall"] = measure.integral(time, source, start, stop)
    return found


def job_points(cell, corner):
    """Every point of one cell and corner: two-edge transients for each arc and side state, and an
    operating point for each input state."""
    points, meta = [], []
    for output, text in cell.outputs.items():
        tree = function.parse(text)
        for pin in cell.inputs:
            for number, (side, sense) in enumerate(function.sensitising(tree, pin, cell.inputs)):
                for i, slew in enumerate(SLEWS_NS):
                    for j, load in enumerate(cell.loads_ff):
                        name = f"t_{output}_{pin}_{number}_{i}_{j}"
                        point, plan = transient(name, cell, pin, side, slew, load, corner.vdd)
                        points.append(point)
                        meta.append(("tran", output, pin, side, sense, i, j, load, plan))
    for number, state in enumerate(function.states(cell.inputs)):
        points.append(operating_point(f"op_{number}", cell, state, corner.vdd))
        meta.append(("op", state))
    return points, meta


def slowest(candidates):
    """Per grid point, the side state with the longest delay, and its slew and energy."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    return max(candidates, key=lambda found: found["delay"])


def run_job(cell, corner, netlist, folder, points_per_process=None):
    options = corners.spice_options()
    header = corners.header(corner, options)
    ports = subckt_ports(netlist, cell.name)
    lines = circuit(cell, ports)
    lines.insert(0, f".param vdd={corner.vdd:g}")
    points, meta = job_points(cell, corner)
    groups = [points] if not points_per_process else [points[i:i + points_per_process]
                                                      for i in range(0, len(points), points_per_process)]
    data = {}
    for number, group in enumerate(groups):
        where = Path(folder) if len(groups) == 1 else Path(folder) / f"part{number}"
        names = [p.name for p in group]
        text = ngspice.deck(f"* {cell.name} at {corner.name}", header, Path(netlist).resolve(), lines, group)
        ngspice.run(text, where, names)
        for point in group:
            data[point.name] = ngspice.read_table(where / f"{point.name}.txt", point.vectors)
    return collect(cell, corner, points, meta, data)


def collect(cell, corner, points, meta, data):
    vdd = corner.vdd
    per_arc = {}
    leakage = []
    for point, info in zip(points, meta):
        table = data[point.name]
        if info[0] == "op":
            state = info[1]
            current = -table["i(vpwr)"][0]
            leakage.append((function.when(state), current * vdd * 1e9))
            continue
        _, output, pin, side, sense, i, j, load, plan = info
        try:
            found = edges(table, pin, output, plan, vdd, sense)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{cell.name} {corner.name} {point.name}: {error}") from None
        for edge in ("rise", "fall"):
            found[edge]["energy"] = found[edge]["charge"] * vdd - (load * 1e-15 * vdd ** 2 if edge == "rise" else 0.0)
        per_arc.setdefault((output, pin, sense), {}).setdefault((i, j), []).append(found)

    arcs, capacitance = [], {}
    for (output, pin, sense), grid in per_arc.items():
        arc = Arc(pin, output, sense)
        for edge in ("rise", "fall"):
            chosen = {key: slowest([found[edge] for found in grid[key]]) for key in grid}
            arc.tables[f"cell_{edge}"] = _table(chosen, "delay", 1e9)
            arc.tables[f"{edge}_transition"] = _table(chosen, "slew", 1e9)
            arc.tables[f"{edge}_power"] = _table(chosen, "energy", 1e12)
        arcs.append(arc)
        if pin not in capacitance:
            middle = grid[CAPACITANCE_POINT][0]
            capacitance[pin] = (middle["input_rise"] / vdd * 1e12, -middle["input_fall"] / vdd * 1e12)
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacteriseError(f"{cell.name}: input {pin} drives no output, so it has no capacitance figure")
    return Result(cell, corner, arcs, capacitance, leakage)


def _table(chosen, key, scale):
    rows = len(SLEWS_NS)
    columns = len(LOADS_FF)
    return [[chosen[(i, j)][key] * scale for j in range(columns)] for i in range(rows)]


def characterise(names, corner_list, netlists, out, workers=None, points_per_process=None):
    """Run one job per cell and corner in a pool, each in its own folder."""
    workers = workers or len(os.sched_getaffinity(0))
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    jobs = []
    for name in names:
        cell = describe(name)
        for corner in corner_list:
            jobs.append((cell, corner, Path(netlists) / f"{name}.spice", out / "runs" / f"{name}.{corner.name}"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, cell, corner, netlist, folder, points_per_process)
                   for cell, corner, netlist, folder in jobs]
        return [future.result() for future in futures]
