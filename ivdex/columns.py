import math
from dataclasses import dataclass, field
from pathlib import Path

from . import devices, netlist, tech, template
from .devices import DeviceError, Gate
from .layout import Rect
from .router import GateGroup

LICON_HALF = tech.rule("licon.1") // 2
CONTACT_TO_GATE = LICON_HALF + tech.rule("licon.11")
SIDE_CONTACT = tech.rule("difftap.3") // 2 + tech.rule("licon.5a") + LICON_HALF
BREAK = 2 * (LICON_HALF + tech.rule("licon.5a")) + tech.rule("difftap.3")
GATE_PITCH = 460
PAD_WIDTH = tech.rule("licon.1") + 2 * tech.rule("licon.8")
EMPTY = "."
UNCONTACTED = "~"
CROSSING = "="                  # poly of a net over a p band without a device, toward the other row
ROW_BAR = "|"
ONE_ROW = ("n", "p")
TWO_ROWS = ("n", "p", "p2", "n2")   # bottom to top; the upper row is flipped under the shared VPWR rail
# field poly keeps poly.4 from the diffusion ends beside it
CONTACT_TO_CROSSING = LICON_HALF + tech.rule("licon.5a") + tech.rule("poly.4") + tech.rule("poly.1a") // 2


class OrderError(ValueError):
    pass


class Bands(dict):
    """Diffusion runs by band, with the poly crossings of a two-row order: {(line, band): net}."""

    def __init__(self, runs, names, crossings=None):
        super().__init__(runs)
        self.names = names
        self.crossings = crossings or {}


def band_kind(band):
    return band[0]


def band_row(band):
    return 1 if band.endswith("2") else 0


@dataclass
class Placement:
    cell: object
    runs: list
    terminals: list
    gates: list
    xs: list
    split: list = field(default_factory=list)


def read_order(path):
    """Columns of one row as 'N P', or of two rows as 'N P | P N', the lower row's bands then the
    upper row's, bottom to top."""
    path = Path(path)
    if not path.is_file():
        raise OrderError(f"column order {path} is missing")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if ROW_BAR in text:
            if len(words) != 5 or words[2] != ROW_BAR or ROW_BAR in "".join(words[:2] + words[3:]):
                raise OrderError(f"{path}:{number}: a two-row column is 'N P | P N', an n and a p item for each "
                                 f"row, not {text!r}")
            words = words[:2] + words[3:]
        elif len(words) != 2:
            raise OrderError(f"{path}:{number}: a column needs an n-band item and a p-band item, not {text!r}")
        if lines and len(words) != len(lines[0]):
            raise OrderError(f"{path}:{number}: every column of an order spans the same rows, not {text!r}")
        lines.append(tuple(words))
    if not lines:
        raise OrderError(f"{path}: no columns")
    return lines


def band_names(lines):
    return TWO_ROWS if len(lines[0]) == 4 else ONE_ROW


def widening(lines, extra):
    """Gate lines holding a device that share out extra sites, spread evenly over the cell."""
    gate_lines = [line for line in range(1, len(lines), 2) if any(item != EMPTY for item in lines[line])]
    return [gate_lines[(2 * i + 1) * len(gate_lines) // (2 * extra)] for i in range(extra)] if extra else []


def least_sites(subckt, lines, pitch=GATE_PITCH):
    bands = runs_of(lines, subckt)
    return math.ceil(extent(bands, positions(lines, bands, pitch)[0]) / template.SITE_WIDTH)


def extent(bands, xs):
    """Right edge that the columns need: the last diffusion line drawn, and room to the cell side."""
    return max(xs[line] for band in bands.values() for run in band for line, _ in run) + SIDE_CONTACT


def split_reach(length, neighbour):
    """Least distance from a split column to a neighbouring gate: a pad sits between them, poly.2 from each."""
    return length // 2 + tech.rule("poly.2") + PAD_WIDTH + tech.rule("poly.2") + neighbour // 2


def split_contact(length):
    """Least distance from a split column to a contacted column beside it: the pad, poly.2 from the
    column's gate, with its li1 li.3 from the contact's li1."""
    return length // 2 + tech.rule("poly.2") + PAD_WIDTH // 2 + tech.rule("li.1") + tech.rule("li.3")


def check_split(x, length, gates=(), contacts=()):
    """Refuse a split column whose pads, one on each side, break poly.2 against the gates beside it
    or li.3 against the contacted columns beside it."""
    for other_x, other_length in gates:
        need = split_reach(length, other_length)
        if abs(other_x - x) < need:
            raise DeviceError(f"split column at x = {tech.um(x)} um: its pad toward the gate at {tech.um(other_x)} um "
                              f"breaks poly.2 at that pitch ({tech.um(need)} um needed)")
    for other_x in contacts:
        need = split_contact(length)
        if abs(other_x - x) < need:
            raise DeviceError(f"split column at x = {tech.um(x)} um: its pad toward the contact at {tech.um(other_x)} um "
                              f"breaks li.3 at that pitch ({tech.um(need)} um needed)")


# RUNS

def runs_of(lines, subckt):
    """Diffusion runs of each band as lists of alternating nets and devices, with their line numbers."""
    kinds = {"n": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"), "p": ("sky130_fd_pr__pfet_01v8",)}
    found = {d.name: d for d in subckt.devices}
    seen = set()
    names = band_names(lines)
    bands, crossings = {}, {}
    for column, band in enumerate(names):
        runs, current = [], None
        for line, items in enumerate(lines):
            item = items[column]
            gate_line = line % 2 == 1
            if item.startswith(CROSSING):
                if names == ONE_ROW or band_kind(band) != "p" or not gate_line or len(item) == 1:
                    raise OrderError(f"line {line + 1}: a crossing {item} stands on a gate line in a p band of a "
                                     "two-row order and names a net")
                crossings[line, band] = item[1:]
                item = EMPTY
            if gate_line:
                if item == EMPTY:
                    if current is not None:
                        runs.append(current)
                        current = None
                    continue
                device = found.get(item)
                if device is None:
                    raise OrderError(f"line {line + 1}: no device {item} in {subckt.name}")
                if device.model not in kinds[band_kind(band)]:
                    raise OrderError(f"line {line + 1}: {item} is no {band}-band device")
                if item in seen:
                    raise OrderError(f"line {line + 1}: {item} is placed twice")
                if current is None:
                    raise OrderError(f"line {line + 1}: {item} has no diffusion column before it")
                seen.add(item)
                current.append((line, device))
            else:
                if item == EMPTY:
                    if current is not None and len(current) % 2 == 0:
                        raise OrderError(f"line {line + 1}: the {band} run ends on a gate")
                    if current is not None:
                        runs.append(current)
                        current = None
                    continue
                if current is None:
                    if item.startswith(UNCONTACTED):
                        raise OrderError(f"line {line + 1}: a {band} run must start on a contacted net")
                    current = [(line, item)]
                elif len(current) % 2 == 1:
                    runs.append(current)
                    if item.startswith(UNCONTACTED):
                        raise OrderError(f"line {line + 1}: a {band} run must start on a contacted net")
                    current = [(line, item)]
                else:
                    current.append((line, item))
        if current is not None:
            runs.append(current)
        for run in runs:
            if len(run) < 3:
                raise OrderError(f"line {run[0][0] + 1}: a {band} run needs a gate")
            if run[-1][1].startswith(UNCONTACTED):
                raise OrderError(f"line {run[-1][0] + 1}: a {band} run must end on a contacted net")
            for index in range(1, len(run), 2):
                device = run[index][1]
                left, right = run[index - 1][1].lstrip(UNCONTACTED), run[index + 1][1].lstrip(UNCONTACTED)
                if sorted((left, right)) != sorted((device.drain, device.source)):
                    raise OrderError(f"line {run[index][0] + 1}: {device.name} joins {device.drain} and {device.source}, "
                                     f"not {left} and {right}")
            widths = {run[index][1].w for index in range(1, len(run), 2)}
            if len(widths) > 1:
                raise OrderError(f"line {run[0][0] + 1}: the devices of one {band} run must share a width")
        bands[band] = runs
    missing = sorted(set(found) - seen)
    if missing:
        raise OrderError(f"devices not placed: {', '.join(missing)}")
    result = Bands(bands, names, crossings)
    for (line, band), net in crossings.items():
        other = "p2" if band == "p" else "p"
        if net not in (crossings.get((line, other)), gate_net(result, line, other)):
            raise OrderError(f"line {line + 1}: the crossing of {net} in band {band} meets no poly of {net} in band "
                             f"{other}")
    return result


# POSITIONS

def positions(lines, bands, pitch=GATE_PITCH, extra=None):
    """x of every line, each as far left as the rules allow."""
    names, crossings = bands.names, bands.crossings
    length = {key: tech.rule("poly.1a") for key in crossings}
    contacted = {}
    for band, runs in bands.items():
        for run in runs:
            for line, item in run:
                if isinstance(item, str):
                    contacted[line, band] = not item.startswith(UNCONTACTED)
                else:
                    length[line, band] = item.l
    gate_lines = [line for line in range(1, len(lines), 2) if any((line, b) in length for b in names)]
    split = [line for line in gate_lines
             if any(all((line, b) in length for b in pair) and gate_net(bands, line, pair[0]) != gate_net(bands, line, pair[1])
                    for pair in (names[:2], names[2:]) if pair)]

    def longest(line):
        return max(length.get((line, b), 0) for b in names)

    def to_gate(line, band):
        if (line, band) in crossings:
            return CONTACT_TO_CROSSING
        return CONTACT_TO_GATE + length[line, band] // 2

    xs = []
    for line in range(len(lines)):
        need = [SIDE_CONTACT]
        if line >= 1:
            for band in names:
                if contacted.get((line - 1, band)) and (line, band) in length:
                    need.append(xs[line - 1] + to_gate(line, band))
                if (line - 1, band) in length and contacted.get((line, band)):
                    need.append(xs[line - 1] + to_gate(line - 1, band))
                if contacted.get((line, band)) and (line - 1, band) not in length:
                    # a break in this band since the last contact
                    earlier = [l for l in range(line - 2, -1, -2) if contacted.get((l, band))]
                    if earlier:
                        need.append(xs[earlier[0]] + BREAK)
        if line in gate_lines:
            earlier = [l for l in gate_lines if l < line]
            if earlier:
                previous = earlier[-1]
                gap = pitch if previous == line - 2 else 0
                gap = max(gap, (longest(previous) + longest(line)) // 2 + tech.rule("poly.2"))
                if line in split or previous in split:
                    gap = max(gap, split_reach(longest(line), longest(previous)), split_reach(longest(previous), longest(line)))
                need.append(xs[previous] + gap)
        if line in split and line >= 1 and any(contacted.get((line - 1, b)) for b in names):
            need.append(xs[line - 1] + split_contact(longest(line)))
        if line - 1 in split and any(contacted.get((line, b)) for b in names):
            need.append(xs[line - 1] + split_contact(longest(line - 1)))
        x = max(need) + (extra or {}).get(line, 0)
        xs.append(math.ceil(x / tech.GRID_NM) * tech.GRID_NM)
    return xs, split


def gate_net(bands, line, band):
    """The net of the poly at a gate line in one band: a device's gate or a crossing."""
    crossing = bands.crossings.get((line, band))
    if crossing:
        return crossing
    for run in bands.get(band, ()):
        for number, item in run:
            if number == line and not isinstance(item, str):
                return item.gate
    return None


def rail_net(bands, line):
    """The net whose poly continues under the middle rail at a gate line of a two-row order, or None."""
    lower, upper = gate_net(bands, line, "p"), gate_net(bands, line, "p2")
    return lower if lower is not None and lower == upper else None


# DRAWING

def place(name, subckt, lines, sites=None, widen=(), pitch=GATE_PITCH):
    """Draw the devices of subckt in the column order given. widen names gate lines that share out
    the room left over when sites is more than the columns need."""
    bands = runs_of(lines, subckt)
    xs, split = positions(lines, bands, pitch)
    right = extent(bands, xs)
    least = math.ceil(right / template.SITE_WIDTH)
    if sites is not None and sites < least:
        raise DeviceError(f"{name}: the columns need {least} sites, not {sites}")
    if sites and sites > least and not widen:
        widen = widening(lines, sites - least)
    if widen and sites:
        room = sites * template.SITE_WIDTH - right
        share = room // len(widen) // tech.GRID_NM * tech.GRID_NM
        extra = {}
        for line in widen:
            extra[line] = extra.get(line, 0) + share
        xs, split = positions(lines, bands, pitch, extra)
    names = bands.names
    rows = 2 if names == TWO_ROWS else 1
    cell = template.new_cell(name, sites or least, rows=rows)
    if any(x > cell.width - SIDE_CONTACT for x in xs):
        raise DeviceError(f"{name}: the columns do not fit {sites} sites")
    template.body_ports(cell)
    template.npc_band(cell)

    runs, terminals, poly, crossing = [], [], {}, set()
    for band in names:
        upper = band_row(band) == 1
        kind_band = band_kind(band)
        for number, run in enumerate(bands[band]):
            gates = [Gate(xs[line], item.gate, item.l) for line, item in run[1::2]]
            nets = [None if item.startswith(UNCONTACTED) else item for _, item in run[0::2]]
            width = run[1][1].w
            kind = "sky130_fd_pr__pfet_01v8" if kind_band == "p" else (
                "sky130_fd_pr__nfet_01v8" if width >= tech.rule("difftap.2") else "sky130_fd_pr__special_nfet_01v8")
            label = f"{kind_band.upper()}U{number}" if upper else f"{kind_band.upper()}{number}"
            drawn = devices.diffusion_run(kind_band, kind, width, gates, nets, label,
                                          ends=(xs[run[0][0]], xs[run[-1][0]]))
            if upper:
                drawn = flipped(drawn)
            cell.add(*drawn.shapes)
            runs.append(drawn)
            terminals += drawn.terminals
            for (line, _), rect in zip(run[1::2], drawn.poly):
                poly[line, band] = rect
    for (line, band), net in bands.crossings.items():
        rect = crossing_poly(xs[line], net)
        poly[line, band] = template.flip(rect) if band_row(band) == 1 else rect
        crossing.add((line, band))
        check_crossing(poly[line, band], cell.on("diff"))
        cell.add(poly[line, band])

    gates = []
    widths = {l: max(r.width for (other, _), r in poly.items() if other == l) for l, _ in poly}
    for line in sorted({line for line, _ in poly}):
        # the p bands' poly of one net continues under the middle rail
        tied = rows == 2 and rail_net(bands, line) is not None
        if tied:
            lower, upper = poly[line, "p"], poly[line, "p2"]
            cell.add(Rect("poly", max(lower.x0, upper.x0), lower.y1 - tech.GRID_NM, min(lower.x1, upper.x1),
                          upper.y0 + tech.GRID_NM, lower.net))
        for row, (n_band, p_band) in enumerate((("n", "p"), ("n2", "p2"))[:rows]):
            n_gate, p_gate = poly.get((line, n_band)), poly.get((line, p_band))
            if n_gate is not None and p_gate is not None and n_gate.net != p_gate.net:
                contacts = [xs[other] for other in (line - 1, line + 1)
                            if any(other == l and isinstance(item, str) and not item.startswith(UNCONTACTED)
                                   for band in bands.values() for run in band for l, item in run)]
                check_split(xs[line], max(n_gate.width, p_gate.width),
                            [(xs[other], widths[other]) for other in (line - 2, line + 2) if other in widths], contacts)
            if n_gate is not None and p_gate is not None and n_gate.net == p_gate.net:
                joined = devices.gate_column(xs[line], n_gate.net, n_gate, p_gate)
                cell.add(*joined)
                found = [((n_band, p_band), (n_gate, p_gate, *joined))]
            else:
                found = [((band, ), (rect, )) for band, rect in ((n_band, n_gate), (p_band, p_gate)) if rect is not None]
            label = f"column {line + 1}" + (f", row {row + 1}" if rows == 2 else "")
            for members, polys in found:
                # a group of crossings alone joins the rows but is no terminal of its net
                gates.append(GateGroup(polys[0].net, polys, label,
                                       terminal=any((line, band) not in crossing for band in members),
                                       tie=f"column {line + 1}" if tied and p_band in members else None))
    devices.check_spacing(cell.shapes, cell.width)
    return Placement(cell, runs, terminals, gates, xs, split)


def check_crossing(rect, diffusion):
    """Refuse field poly of a crossing that meets diffusion or stands closer to it than poly.4,
    because poly over diffusion is a gate."""
    for other in diffusion:
        if rect.overlaps(other) or rect.distance(other) < tech.rule("poly.4"):
            raise DeviceError(f"the crossing of {rect.net} at x = {tech.um((rect.x0 + rect.x1) // 2)} um stands "
                              f"{tech.um(rect.distance(other))} um from diffusion, under poly.4")


def crossing_poly(x, net):
    """Field poly over the lower p band, from the channel's side to the middle rail's, as a gate would be."""
    half, endcap = tech.rule("poly.1a") // 2, tech.rule("poly.8")
    return Rect("poly", x - half, template.PBAND[0] - endcap, x + half, template.PBAND[1] + endcap, net)


def flipped(run):
    """A run drawn in the lower row, moved into the flipped upper row."""
    run.shapes = [template.flip(r) for r in run.shapes]
    run.diffusion = template.flip(run.diffusion)
    run.poly = [template.flip(r) for r in run.poly]
    run.terminals = [devices.Terminal(t.net, template.flip(t.li), t.x) for t in run.terminals]
    return run


def load(cdl, order, name=None):
    subckt = netlist.load(cdl, name or Path(cdl).stem)
    return subckt, read_order(order)
