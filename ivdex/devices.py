from dataclasses import dataclass, field

from . import tech, template
from .layout import Rect, connected

DEVICE_KINDS = {
    "n": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"),
    "p": ("sky130_fd_pr__pfet_01v8",),
}


# diffusion contacts keep their li1 li.3 from the rails' li1
CONTACT_LI1 = (template.LI_RAIL_HALF + tech.rule("li.3"),
               template.ROW_HEIGHT - template.LI_RAIL_HALF - tech.rule("li.3"))


class DeviceError(ValueError):
    pass


@dataclass
class Gate:
    x: int                      # centre of the poly line
    net: str
    length: int = 150


@dataclass
class Terminal:
    net: str
    li: Rect
    x: int


@dataclass
class Run:
    """One strip of diffusion in the n or p band, crossed by gates.

    Between two gates, and at both ends, lies a source/drain region that is either contacted
    (it carries a net and a licon column) or shared without contact (the inner node of a series
    stack). Fingers of one device are gates with the same net.
    """

    band: str
    kind: str
    width: int
    gates: list
    nets: list                  # len(gates) + 1 source/drain nets; None for an uncontacted node
    name: str = ""
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    diffusion: Rect = None
    poly: list = field(default_factory=list)         # one gate rectangle for each gate

    def transistors(self):
        """(name, drain, gate, source, kind, w, l) for every gate, left to right."""
        rows = []
        for index, gate in enumerate(self.gates):
            rows.append((f"{self.name}{index}", self.nets[index + 1], gate.net, self.nets[index],
                         self.kind, self.width, gate.length))
        return rows


def check_device(band, kind, width, length):
    """Refuse a device that has no model or breaks the width and length rules."""
    if band not in DEVICE_KINDS:
        raise DeviceError(f"unknown band {band!r}")
    if kind not in DEVICE_KINDS[band]:
        raise DeviceError(f"{kind} cannot be drawn in the {band} band")
    if length < tech.rule("poly.1a"):
        raise DeviceError(f"{kind}: L = {tech.um(length)} um is below poly.1a ({tech.RULES['poly.1a'][0]} um)")
    full = tech.rule("difftap.2")
    narrow = tech.rule("difftap.2.sc")
    if band == "p" and width < full:
        raise DeviceError(f"{kind}: W = {tech.um(width)} um is below {tech.um(full)} um; "
                          "pfet_01v8 has no model there (difftap.2)")
    if band == "n":
        if width < narrow:
            raise DeviceError(f"{kind}: W = {tech.um(width)} um is below {tech.um(narrow)} um (difftap.2 in areaid.standardc)")
        if width < full and kind != "sky130_fd_pr__special_nfet_01v8":
            raise DeviceError(f"{kind}: W = {tech.um(width)} um needs sky130_fd_pr__special_nfet_01v8 below {tech.um(full)} um")
        if width >= full and kind == "sky130_fd_pr__special_nfet_01v8":
            raise DeviceError(f"special_nfet_01v8 is only for W below {tech.um(full)} um")
    low, high = template.NBAND if band == "n" else template.PBAND
    if width > high - low:
        raise DeviceError(f"{kind}: W = {tech.um(width)} um does not fit the {tech.um(high - low)} um band")


def _licon_column(y0, y1, low=None, high=None):
    """Licon y ranges for a diffusion column spanning y0..y1, centred and on grid. low and high bound
    the li1 that covers the column, which reaches li.5 beyond its end licons."""
    size, space, enclosure = tech.rule("licon.1"), tech.rule("licon.2"), tech.rule("licon.5a")
    room = y1 - y0 - 2 * enclosure
    if room < size:
        raise DeviceError(f"diffusion {tech.um(y1 - y0)} um wide cannot hold a licon (licon.5a)")
    bottom, top = y0 + enclosure, y1 - enclosure
    if low is not None:
        bottom = max(bottom, low + tech.rule("li.5"))
    if high is not None:
        top = min(top, high - tech.rule("li.5"))
    count = (top - bottom + space) // (size + space)
    if count < 1:
        raise DeviceError(f"diffusion from {tech.um(y0)} to {tech.um(y1)} um holds no licon whose li1 keeps "
                          "li.3 from the rail")
    used = count * size + (count - 1) * space
    start = y0 + enclosure + ((room - used) // 2 // tech.GRID_NM) * tech.GRID_NM
    start = max(bottom, min(start, top - used))
    return [(start + i * (size + space), start + i * (size + space) + size) for i in range(count)]


def diffusion_run(band, kind, width, gates, nets, name="", ends=(None, None)):
    """Draw one diffusion run. Returns the Run with its shapes and terminals.

    ends may move the first or last contact further out than licon.11 needs, so that it lines
    up with a contact in the other band."""
    if len(nets) != len(gates) + 1:
        raise DeviceError(f"{name}: {len(gates)} gates need {len(gates) + 1} source/drain nets")
    if not gates:
        raise DeviceError(f"{name}: a diffusion run needs a gate")
    if nets[0] is None or nets[-1] is None:
        raise DeviceError(f"{name}: both ends of a diffusion run must be contacted")
    for gate in gates:
        check_device(band, kind, width, gate.length)

    size = tech.rule("licon.1")
    to_gate = tech.rule("licon.11")
    enclosure = tech.rule("licon.5a")
    half = size // 2
    if band == "n":
        y0 = template.NBAND[0]
        y1 = y0 + width
    else:
        y1 = template.PBAND[1]
        y0 = y1 - width

    run = Run(band, kind, width, gates, nets, name)
    columns = []                # licon x centres
    for index, net in enumerate(nets):
        left = gates[index - 1] if index > 0 else None
        right = gates[index] if index < len(gates) else None
        if left and right:
            gap = (right.x - right.length // 2) - (left.x + left.length // 2)
            if net is None:
                if gap < tech.rule("poly.2"):
                    raise DeviceError(f"{name}: gates at {tech.um(left.x)} and {tech.um(right.x)} um break poly.2")
                continue
            if gap < 2 * to_gate + size:
                raise DeviceError(f"{name}: no room for a contact between gates at {tech.um(left.x)} "
                                  f"and {tech.um(right.x)} um (licon.11)")
            x = (left.x + left.length // 2 + right.x - right.length // 2) // 2
            x -= x % tech.GRID_NM
        elif right:
            x = right.x - right.length // 2 - to_gate - half
            if ends[0] is not None:
                if ends[0] > x:
                    raise DeviceError(f"{name}: first contact at {tech.um(ends[0])} um breaks licon.11")
                x = ends[0]
        else:
            x = left.x + left.length // 2 + to_gate + half
            if ends[1] is not None:
                if ends[1] < x:
                    raise DeviceError(f"{name}: last contact at {tech.um(ends[1])} um breaks licon.11")
                x = ends[1]
        columns.append((net, x))

    diff_x0 = columns[0][1] - half - enclosure
    diff_x1 = columns[-1][1] + half + enclosure
    run.diffusion = Rect("diff", diff_x0, y0, diff_x1, y1)
    run.shapes.append(run.diffusion)

    endcap = tech.rule("poly.8")
    for gate in gates:
        run.poly.append(Rect("poly", gate.x - gate.length // 2, y0 - endcap,
                             gate.x + gate.length // 2, y1 + endcap, gate.net))
    run.shapes += run.poly

    li_over = tech.rule("li.5")
    for net, x in columns:
        spans = _licon_column(y0, y1, *CONTACT_LI1)
        for low, high in spans:
            run.shapes.append(Rect("licon1", x - half, low, x + half, high, net))
        li = Rect("li1", x - half, spans[0][0] - li_over, x + half, spans[-1][1] + li_over, net)
        run.shapes.append(li)
        run.terminals.append(Terminal(net, li, x))
    return run


def gate_column(x, net, n_gate=None, p_gate=None):
    """Join the n and p poly of one gate column straight through the channel."""
    shapes = []
    if n_gate is not None and p_gate is not None:
        if n_gate.net != p_gate.net:
            raise DeviceError(f"gates at x = {tech.um(x)} um are on {n_gate.net} and {p_gate.net}; a split column "
                              "is not joined")
        lower, upper = sorted((n_gate, p_gate), key=lambda rect: rect.y0)
        shapes.append(Rect("poly", max(n_gate.x0, p_gate.x0), lower.y1 - tech.GRID_NM, min(n_gate.x1, p_gate.x1),
                           upper.y0 + tech.GRID_NM, net))
    return shapes


def tap(kind, x, y0, y1, net):
    """A well or substrate tap: tap diffusion, a licon column and li1 (licon.7 at both ends)."""
    size = tech.rule("licon.1")
    half = size // 2
    over = tech.rule("licon.7")
    room = y1 - y0 - 2 * over
    if room < size:
        raise DeviceError(f"{kind} tap of {tech.um(y1 - y0)} um cannot hold a licon with licon.7")
    if size * (y1 - y0) < tech.rule("tap.area"):
        raise DeviceError(f"{kind} tap is below the minimum tap area")
    count = (room + tech.rule("licon.2")) // (size + tech.rule("licon.2"))
    used = count * size + (count - 1) * tech.rule("licon.2")
    start = y0 + over + ((room - used) // 2 // tech.GRID_NM) * tech.GRID_NM
    shapes = [Rect("tap", x - half, y0, x + half, y1, net)]
    for i in range(count):
        low = start + i * (size + tech.rule("licon.2"))
        shapes.append(Rect("licon1", x - half, low, x + half, low + size, net))
    li = Rect("li1", x - half, start - tech.rule("li.5"), x + half, start + used + tech.rule("li.5"), net)
    shapes.append(li)
    return shapes, Terminal(net, li, x)


def check_spacing(shapes, width):
    """Refuse diffusion or poly that breaks difftap.3 or poly.2, within the cell or across its sides."""
    rules = (("difftap.3", ("diff", "tap")), ("poly.2", ("poly",)))
    for name, layers in rules:
        space = tech.rule(name)
        found = [s for s in shapes if s.layer in layers]
        for shape in found:
            if shape.x0 < space // 2 or shape.x1 > width - space // 2:
                raise DeviceError(f"{shape.layer} at x = {tech.um(shape.x0)} to {tech.um(shape.x1)} um is within "
                                  f"half of {name} of the cell side")
        groups = connected(found)
        for index, first in enumerate(found):
            for second in found[index + 1:]:
                if first.net and second.net and first.net != second.net and first.touches(second):
                    raise DeviceError(f"{first.layer} of {first.net} and {second.net} touch at "
                                      f"x = {tech.um(max(first.x0, second.x0))} um")
                if groups[id(first)] != groups[id(second)] and first.distance(second) < space:
                    raise DeviceError(f"{first.layer} at x = {tech.um(first.x0)} and {second.layer} at "
                                      f"x = {tech.um(second.x0)} um break {name}")
