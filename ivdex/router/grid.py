from dataclasses import dataclass, field
from itertools import combinations, product

import numpy
from scipy import sparse

from .. import tech, template
from ..layout import Rect, close_gaps, covered, subtract
from . import straps

LI_HALF = tech.rule("li.1") // 2
M1_HALF = tech.rule("m1.1") // 2
CUT_HALF = tech.rule("ct.1") // 2
PAD_LONG = CUT_HALF + tech.rule("m1.5")
PAD_SHORT = CUT_HALF + tech.rule("m1.4")
LANDING_LONG = 165                # li1 under an mcon, 0.17 by 0.33 um, meets li.6
X_STEP = 115                    # a quarter of the block's li1 pitch
Y_STEP = 85                     # a quarter of the block's met1 pitch
SPACING = {"li1": tech.rule("li.3"), "met1": tech.rule("m1.2"), "mcon": tech.rule("ct.2"),
           "poly": tech.rule("poly.2"), "licon1": tech.rule("licon.2"),
           "npc": tech.rule("npc.2"), "psdm.cut": tech.rule("psdm.1")}
MERGING = ("npc", "psdm.cut")   # shapes that may overlap, whatever their nets, but not stand closer than the rule
WIRED = ("li1", "met1", "mcon", "poly", "licon1")
BIN = 500
CONTACT_REACH = 300             # how far a pad may sit beside its gate
CONTACT_STEP = 40
SHARED_PAD_REACH = 700         # gap between two gates of one net that a shared pad may span

# BASE COSTS
LI_COST = 1.0
MET1_COST = 2.0
MIDDLE_ROW_COST = 2.5           # long in-cell nets on the middle rows cross the block's landing
OFF_GRID_COST = 3.0
VIA_COST = 4.0
CONTACT_COST = 2.0
OFFSET_COST_NM = 400              # one unit of cost for each 0.4 um a pad sits off its gate
HEIGHT_COST = 0.5
ACCESS_COST = 0.5


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class GateGroup:
    """Gates of one net that one poly contact serves; the router picks where the contact sits.
    Groups with one tie are joined in poly already, through the middle rail of a two-row cell."""
    net: str
    polys: tuple
    name: str = ""
    terminal: bool = True       # False for poly over no device, which a net may pass through
    tie: str = None


@dataclass
class Node:
    kind: str                   # li1, met1, via, contact, access or group
    x: int
    y: int
    shapes: tuple = ()
    cost: float = 1.0
    net: str = None             # the only net that may use it
    group: tuple = None          # contacts: the gate groups that the pad serves

    def describe(self):
        return f"{self.kind} at ({tech.um(self.x):.3f}, {tech.um(self.y):.3f}) um"


@dataclass
class Grid:
    nodes: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    conflicts: list = field(default_factory=list)
    foes: list = field(default_factory=list)
    rows: list = field(default_factory=template.met1_rows)      # met1 rows of each cell row
    terminals: dict = field(default_factory=dict)       # net: list of frozensets of node indices
    access: dict = field(default_factory=dict)          # net: access node indices

    def add(self, node):
        self.nodes.append(node)
        self.edges.append([])
        return len(self.nodes) - 1

    def join(self, first, second):
        if second not in self.edges[first]:
            self.edges[first].append(second)
            self.edges[second].append(first)


class ShapeIndex:
    """Rectangles binned by layer for neighbourhood queries."""

    def __init__(self, items=()):
        self.bins = {}
        for key, rect in items:
            self.insert(key, rect)

    def insert(self, key, rect):
        for bx in range(rect.x0 // BIN, rect.x1 // BIN + 1):
            for by in range(rect.y0 // BIN, rect.y1 // BIN + 1):
                self.bins.setdefault((rect.layer, bx, by), []).append((key, rect))

    def near(self, rect, margin):
        seen = set()
        for bx in range((rect.x0 - margin) // BIN, (rect.x1 + margin) // BIN + 1):
            for by in range((rect.y0 - margin) // BIN, (rect.y1 + margin) // BIN + 1):
                for key, other in self.bins.get((rect.layer, bx, by), ()):
                    if (key, id(other)) not in seen:
                        seen.add((key, id(other)))
                        if rect.distance(other) < margin:
                            yield key, other


def square(layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return Rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


# FIXED SHAPES

def at_side(rect, width):
    """A shape closer to a cell side than half its layer's spacing, which an abutted cell could break."""
    keep = template.EDGE_KEEP.get(rect.layer)
    return keep is not None and (rect.x0 < keep or rect.x1 > width - keep)


def owner(shapes, fixed, width):
    """The net a node is tied to by fixed shapes: None when free, False when no net may use it."""
    nets = set()
    for rect in shapes:
        if at_side(rect, width):
            return False
        if rect.layer not in WIRED:
            continue
        for _, other in fixed.near(rect, SPACING[rect.layer]):
            if other.net is None:
                return False
            nets.add(other.net)
    if len(nets) > 1:
        return False
    return next(iter(nets)) if nets else None


# CONTACT CANDIDATES

def contact_heights(rows=1):
    """Bottom edges of the poly licons that the router may try: the template's contact row and every
    height whose licon is centred on an li1 row, from licon.14 over the n band to licon.14 under the
    p band's top (narrow devices leave the channel taller than the bands). The upper row of a
    two-row cell has the same heights mirrored."""
    size = tech.rule("licon.1")
    low = template.NBAND[0] + tech.rule("difftap.2.sc") + tech.rule("licon.14")
    high = template.PBAND[1] - tech.rule("difftap.2") - tech.rule("licon.14") - size
    found = {template.GATE_CONTACT_Y0}
    for centre in range(0, template.ROW_HEIGHT, Y_STEP):
        if low <= centre - size // 2 <= high:
            found.add(centre - size // 2)
    if rows == 2:
        found |= {2 * template.ROW_HEIGHT - y0 - size for y0 in found}
    return sorted(found)


def template_heights(rows=1):
    """The template's contact row in each row."""
    y0 = template.GATE_CONTACT_Y0
    return {y0} if rows == 1 else {y0, 2 * template.ROW_HEIGHT - y0 - tech.rule("licon.1")}


@dataclass
class Surroundings:
    """What a poly contact must keep clear of in a placed cell."""
    diffusion: list
    gates: list                 # poly over diffusion
    psdm: list
    npc: list
    p_diffusion: list
    width: int


def surroundings(cell):
    diffusion = cell.on("diff")
    gates = []
    for poly in cell.on("poly"):
        for diff in diffusion:
            if poly.overlaps(diff):
                gates.append(Rect("poly", max(poly.x0, diff.x0), max(poly.y0, diff.y0),
                                  min(poly.x1, diff.x1), min(poly.y1, diff.y1), poly.net))
    psdm = cell.on("psdm")
    p_diffusion = [d for d in diffusion if any(p.contains(d) for p in psdm)]
    return Surroundings(diffusion + cell.on("tap"), gates, psdm, cell.on("npc"), p_diffusion, cell.width)


def implant_shapes(licon, near):
    """npc and psdm changes that a poly licon needs, or None where the rules leave no way.
    Outside the template's npc band the licon gets its own npc square (npc.5), which keeps npc.4
    from every gate; near the template's psdm it gets a psdm cut-out (licon.9) that keeps
    psdm.5a around p diffusion and leaves no psdm narrower than psdm.2."""
    extra = implants(licon, near)
    if extra is None or not implants_clear(extra, near):
        return None
    return extra


def implants(licon, near):
    """implant_shapes without the checks that look at the cell's sides or its whole psdm."""
    if any(licon.distance(d) < tech.rule("licon.14") for d in near.diffusion):
        return None
    extra = []
    ring = licon.grown(tech.rule("npc.5")).on("npc")
    if not any(n.contains(ring) for n in near.npc):
        if any(ring.distance(g) < tech.rule("npc.4") or ring.overlaps(g) for g in near.gates):
            return None
        if any(0 < ring.distance(n) < tech.rule("npc.2") for n in near.npc):
            return None
        extra.append(ring)
    keep = tech.rule("licon.9")
    close = [p for p in near.psdm if licon.overlaps(p) or licon.distance(p) < keep]
    if close:
        # the cut opens the psdm from its edge nearer the licon: the bottom one under the p band of a
        # lower row, the top one over the p band of a flipped upper row
        if all(licon.y0 + licon.y1 <= p.y0 + p.y1 for p in close):
            cut = Rect("psdm.cut", licon.x0 - keep, min(p.y0 for p in near.psdm), licon.x1 + keep, licon.y1 + keep)
        else:
            cut = Rect("psdm.cut", licon.x0 - keep, licon.y0 - keep, licon.x1 + keep, max(p.y1 for p in near.psdm))
        if cut.width < tech.rule("psdm.1"):
            grow = (tech.rule("psdm.1") - cut.width + 2 * tech.GRID_NM - 1) // (2 * tech.GRID_NM) * tech.GRID_NM
            cut = Rect(cut.layer, cut.x0 - grow, cut.y0, cut.x1 + grow, cut.y1)
        if any(cut.distance(d) < tech.rule("psdm.5a") or cut.overlaps(d) for d in near.p_diffusion):
            return None
        extra.append(cut)
    return extra


def implants_clear(extra, near, slivers=None):
    """The psdm beside each cut is psdm.2 wide in the cell alone, and no piece of the psdm is narrower.
    slivers may hold the answers for cuts already seen in this cell."""
    slivers = {} if slivers is None else slivers
    for cut in extra:
        if cut.layer != "psdm.cut":
            continue
        if cut.x0 < tech.rule("psdm.2") or cut.x1 > near.width - tech.rule("psdm.2"):
            return False
        if cut not in slivers:
            slivers[cut] = sliver(cut, near.psdm)
        if slivers[cut]:
            return False
    return True


def sliver(cut, psdm):
    """True where the psdm that a cut leaves has a piece narrower than psdm.2 that no other piece widens."""
    width = tech.rule("psdm.2")
    pieces = [Rect("psdm", *part) for rect in psdm for part in subtract((rect.x0, rect.y0, rect.x1, rect.y1), cut)]
    for piece in pieces:
        if piece.width < width:
            boxes = [(x0, piece.y0, x0 + width, piece.y1) for x0 in (piece.x0, piece.x1 - width)]
        elif piece.height < width:
            boxes = [(piece.x0, y0, piece.x1, y0 + width) for y0 in (piece.y0, piece.y1 - width)]
        else:
            continue
        if not any(covered(box, pieces) for box in boxes):
            return True
    return False


def contact_shapes(gates, x, y0, tall_poly, tall_li):
    """Poly pad, licon, li1 pad and the poly that joins the pad to each gate."""
    size = tech.rule("licon.1")
    licon = Rect("licon1", x - size // 2, y0, x + size // 2, y0 + size)
    along, across = tech.rule("licon.8a"), tech.rule("licon.8")
    if tall_poly:
        pad = Rect("poly", licon.x0 - across, licon.y0 - along, licon.x1 + across, licon.y1 + along)
    else:
        pad = Rect("poly", licon.x0 - along, licon.y0 - across, licon.x1 + along, licon.y1 + across)
    over = tech.rule("li.5")
    if tall_li:
        li = Rect("li1", licon.x0, licon.y0 - over, licon.x1, licon.y1 + over)
    else:
        li = Rect("li1", licon.x0 - over, licon.y0, licon.x1 + over, licon.y1)
    poly = [pad]
    strap = tech.rule("poly.1a")
    for gate in gates:
        below = gate.y1 < pad.y0
        above = gate.y0 > pad.y1
        if pad.x0 <= gate.x0 and gate.x1 <= pad.x1:
            if below:
                poly.append(Rect("poly", gate.x0, gate.y1 - tech.GRID_NM, gate.x1, pad.y0 + tech.GRID_NM))
            elif above:
                poly.append(Rect("poly", gate.x0, pad.y1 - tech.GRID_NM, gate.x1, gate.y0 + tech.GRID_NM))
        elif gate.x0 < pad.x1 and pad.x0 < gate.x1:
            # a pad that covers the gate only in part takes the gate through its whole height
            if below:
                poly.append(Rect("poly", gate.x0, gate.y1 - tech.GRID_NM, gate.x1, pad.y1))
            elif above:
                poly.append(Rect("poly", gate.x0, pad.y0, gate.x1, gate.y0 + tech.GRID_NM))
        else:
            # a pad beside the gate: a strap at the pad's edge nearer the gate's band
            low, high = (pad.y0, pad.y0 + strap) if not above else (pad.y1 - strap, pad.y1)
            poly.append(Rect("poly", min(gate.x0, pad.x0), low, max(gate.x1, pad.x1), high))
            if below:
                poly.append(Rect("poly", gate.x0, gate.y1 - tech.GRID_NM, gate.x1, high))
            elif above:
                poly.append(Rect("poly", gate.x0, low, gate.x1, gate.y0 + tech.GRID_NM))
    return tuple(close_gaps(poly)) + (licon, li)


def legal_contact(shapes, net, fixed_poly, near):
    """The implant changes that a contact needs, or None where it breaks a rule against the placed cell."""
    extra = contact_extras(shapes, net, fixed_poly, near)
    if extra is None or not clear_of_sides(shapes, extra, near):
        return None
    return extra


def clear_of_sides(shapes, extra, near, slivers=None):
    return not any(at_side(r, near.width) for r in shapes + tuple(extra)) and implants_clear(extra, near, slivers)


def contact_extras(shapes, net, fixed_poly, near):
    """legal_contact without the checks that look at the cell's sides or its whole psdm."""
    licon = next(r for r in shapes if r.layer == "licon1")
    extra = implants(licon, near)
    if extra is None:
        return None
    space = tech.rule("poly.2")
    poly = [r for r in shapes if r.layer == "poly"]
    own = [p for p in fixed_poly if p.net == net and any(r.distance(p) < space for r in poly)]
    if not any(r.touches(p) for r in poly for p in own):
        return None
    # gaps to the gates' own poly are filled as well
    fills = [r.on("poly", net) for r in close_gaps(poly + own) if r not in poly and r not in own]
    for rect in poly + fills:
        if any(rect.overlaps(d) or rect.distance(d) < tech.rule("poly.4") for d in near.diffusion):
            return None
        if any(rect.distance(p) < space for p in fixed_poly if p.net != net):
            return None
    return extra + fills


# CONTACT CACHE

OWN = "own net"                 # the gate group's net in a column view, where other nets have none
CONTACT_CACHE = {}              # column views: the contacts worked out in each, by offset, height and shape
CACHE_VIEWS = 256
LICON_HALF = tech.rule("licon.1") // 2
CONTACT_SPAN = LICON_HALF + max(tech.rule("licon.8a"), tech.rule("li.5"), tech.rule("npc.5"), tech.rule("licon.9"),
                                tech.rule("psdm.1") // 2 + tech.GRID_NM - LICON_HALF)   # pad, li1, npc and cut from x
REACH = max(tech.rule(name) for name in ("licon.9", "licon.14", "npc.2", "npc.4", "poly.2", "poly.4", "psdm.5a"))


def shifted(rect, dx, net=None):
    return Rect(rect.layer, rect.x0 + dx, rect.y0, rect.x1 + dx, rect.y1, net)


class ColumnView:
    """The placed shapes that can decide a contact for one set of gates, moved so that the gates start
    at x = 0. Contacts are worked out once for each view and reused wherever the same view comes back,
    in another cell or at another width. The checks against the cell's sides are left to the caller."""

    def __init__(self, polys, net, left, right, fixed_poly, near):
        self.origin = origin = min(p.x0 for p in polys)
        low, high = left - CONTACT_SPAN, right + CONTACT_SPAN
        own = [p for p in fixed_poly if p.net == net and p.x1 > low - REACH and p.x0 < high + REACH]
        low = min([low] + [p.x0 for p in own]) - REACH
        high = max([high] + [p.x1 for p in own]) + REACH

        # Shapes are cut back to the view, so that a long diffusion run that grows elsewhere leaves
        # the view alone. The gates' own poly stays whole because gap fills may take its full extent.
        def clipped(rect):
            return Rect(rect.layer, max(rect.x0, low) - origin, rect.y0, min(rect.x1, high) - origin, rect.y1)

        def inside(rects):
            return [clipped(r) for r in rects if r.x1 > low and r.x0 < high]

        # Template implants that reach a side are taken to run on past it. A contact close enough to the
        # side to tell the difference breaks the side keep of its poly pad, which the caller checks.
        def bands(rects):
            return [clipped(Rect(r.layer, low if r.x0 <= 0 else r.x0, r.y0, high if r.x1 >= near.width else r.x1, r.y1))
                    for r in rects if r.x1 > low and r.x0 < high]

        self.polys = tuple(shifted(p, -origin) for p in polys)
        self.poly = tuple(shifted(p, -origin, OWN) if p.net == net else clipped(p) for p in fixed_poly
                          if p.x1 > low and p.x0 < high)
        self.near = Surroundings(inside(near.diffusion), inside(near.gates), bands(near.psdm), bands(near.npc),
                                 inside(near.p_diffusion), None)
        self.results = {}
        # a psdm cut reaches down to the lowest psdm, so a view that misses some psdm is not kept
        if len(self.near.psdm) == len(near.psdm):
            key = (self.polys, self.poly) + tuple(tuple(getattr(self.near, name)) for name in
                                                  ("diffusion", "gates", "psdm", "npc", "p_diffusion"))
            if key not in CONTACT_CACHE and len(CONTACT_CACHE) >= CACHE_VIEWS:
                CONTACT_CACHE.clear()
            self.results = CONTACT_CACHE.setdefault(key, {})

    def contact(self, x, y0, tall_poly, tall_li):
        """The contact's shapes and the implants and fills it needs, or None where it breaks a rule."""
        dx = x - self.origin
        key = (dx, y0, tall_poly, tall_li)
        if key not in self.results:
            shapes = contact_shapes(self.polys, dx, y0, tall_poly, tall_li)
            extra = contact_extras(shapes, OWN, self.poly, self.near)
            self.results[key] = None if extra is None else (shapes, tuple(extra))
        result = self.results[key]
        if result is None:
            return None
        shapes, extra = result
        return (tuple(shifted(r, self.origin, r.net) for r in shapes),
                tuple(shifted(r, self.origin, r.net) for r in extra))


# BUILD

def build(cell, terminals, gates, ports, off_grid=False):
    width = cell.width
    fixed_shapes = [r for r in cell.shapes if r.layer in WIRED]
    fixed = ShapeIndex((None, r) for r in fixed_shapes)
    grid = Grid()
    near = surroundings(cell)
    fixed_poly = cell.on("poly")

    # COLUMNS AND ROWS
    special = {t.x for t in terminals} | set(template.access_xs(width))
    for group in gates:
        for gate in group.polys:
            special.add((gate.x0 + gate.x1) // 2)
    special = sorted(special)
    xs = set(special)
    for x in range(X_STEP, width, X_STEP):
        if all(abs(x - s) >= 40 for s in special):
            xs.add(x)
    xs = sorted(xs)
    filled = [xs[0]]
    for x in xs[1:]:
        while x - filled[-1] > 2 * M1_HALF:
            filled.append(filled[-1] + ((x - filled[-1]) // 2 // tech.GRID_NM) * tech.GRID_NM)
        filled.append(x)
    xs = filled
    rows_high = template.rows_of(cell)
    heights = contact_heights(rows_high)
    usual = template_heights(rows_high)
    li_ys = sorted(set(range(0, cell.height + 1, Y_STEP)) | {y0 + tech.rule("licon.1") // 2 for y0 in heights})
    m1_ys = list(range(2 * Y_STEP, cell.height - 2 * Y_STEP + 1, Y_STEP))
    grid.rows = template.met1_rows(cell.height)
    tracks = template.met1_tracks(cell.height)
    rows = set(tracks)
    outer = {y for row in grid.rows for y in (row[0], row[-1])}

    # LI1 AND MET1
    li, met = {}, {}
    for x in xs:
        for y in li_ys:
            shape = square("li1", x, y, LI_HALF)
            net = owner([shape], fixed, width)
            if net is not False:
                li[x, y] = grid.add(Node("li1", x, y, (shape,), LI_COST, net))
        for y in m1_ys:
            shape = square("met1", x, y, M1_HALF)
            net = owner([shape], fixed, width)
            if net is not False:
                cost = MET1_COST
                if y in rows and y not in outer:
                    cost = MIDDLE_ROW_COST
                met[x, y] = grid.add(Node("met1", x, y, (shape,), cost, net))
    for (x, y), index in li.items():
        right = next((n for n in xs if n > x), None)
        if (right, y) in li:
            grid.join(index, li[right, y])
        above = next((n for n in li_ys if n > y), None)
        if (x, above) in li:
            grid.join(index, li[x, above])
    for (x, y), index in met.items():
        right = next((n for n in xs if n > x), None)
        if (right, y) in met and (y in rows or off_grid):
            grid.join(index, met[right, y])
            if y not in rows:
                grid.nodes[index].cost = max(grid.nodes[index].cost, OFF_GRID_COST)
        if (x, y + Y_STEP) in met:
            grid.join(index, met[x, y + Y_STEP])

    # MCON
    for (x, y), low in li.items():
        if (x, y) not in met:
            continue
        for half_x, half_y in ((PAD_LONG, PAD_SHORT), (PAD_SHORT, PAD_LONG)):
            # the li1 landing alone meets li.6, so a via needs no other li1 around it
            landing = square("li1", x, y, LANDING_LONG if half_x > half_y else LI_HALF,
                             LI_HALF if half_x > half_y else LANDING_LONG)
            shapes = (square("mcon", x, y, CUT_HALF), square("met1", x, y, half_x, half_y), landing)
            net = owner(shapes, fixed, width)
            if net is False or not compatible(net, grid.nodes[low].net, grid.nodes[met[x, y]].net):
                continue
            via = grid.add(Node("via", x, y, shapes, VIA_COST, net or grid.nodes[low].net or grid.nodes[met[x, y]].net))
            grid.join(via, low)
            grid.join(via, met[x, y])

    # GATE CONTACTS
    columns = set(xs)
    hubs = []
    ties = {}
    for number, group in enumerate(gates):
        hubs.append(grid.add(Node("group", group.polys[0].x0, group.polys[0].y0, (), 0.0, group.net, number)))
        if group.terminal:
            grid.terminals.setdefault(group.net, []).append(frozenset([hubs[-1]]))
        if group.tie is not None:
            ties.setdefault((group.tie, group.net), []).append(hubs[-1])
    for tied in ties.values():
        for first, second in zip(tied, tied[1:]):
            grid.join(first, second)
    served = [(number,) for number in range(len(gates))]
    for first, second in combinations(range(len(gates)), 2):
        # one pad may serve neighbouring gates of one net
        if gates[first].net == gates[second].net and reach(gates[first], gates[second]) <= SHARED_PAD_REACH \
                and row_of(gates[first]) == row_of(gates[second]):
            served.append((first, second))
    found = {number: 0 for number in range(len(gates))}
    slivers = {}
    for numbers in served:
        polys = tuple(p for number in numbers for p in gates[number].polys)
        net = gates[numbers[0]].net
        left = min(g.x0 for g in polys) - CONTACT_REACH
        right = max(g.x1 for g in polys) + CONTACT_REACH
        # the sweep starts at the gates, so that a column moved by widening keeps its views
        sweep = set(range(left, right + 1, CONTACT_STEP))
        view = ColumnView(polys, net, left, right, fixed_poly, near)
        # a pad sits in the channel of its gates' own row
        own_heights = [y0 for y0 in heights if template.row_at(y0) == row_of(gates[numbers[0]])]
        for x in sorted(sweep | {x for x in xs if left <= x <= right}):
            for y0 in own_heights:
                # a tall li1 pad needs an li1 column at its own x; a wide one reaches the nearest
                for tall_poly, tall_li in product((True, False), (True, False) if x in columns else (False,)):
                    option = view.contact(x, y0, tall_poly, tall_li)
                    if option is None:
                        continue
                    shapes, extra = option
                    extra = tuple(r.on(r.layer, net) if r.net == OWN else r for r in extra)
                    if not clear_of_sides(shapes, extra, near, slivers):
                        continue
                    pad = next(r for r in shapes if r.layer == "li1")
                    pinned = owner([pad], fixed, width)
                    if pinned is False or pinned not in (None, net):
                        continue
                    inside = [li[lx, ly] for lx in xs if pad.x0 + LI_HALF <= lx <= pad.x1 - LI_HALF
                              for ly in li_ys if pad.y0 + LI_HALF <= ly <= pad.y1 - LI_HALF
                              if (lx, ly) in li and compatible(grid.nodes[li[lx, ly]].net, net)]
                    if not inside:
                        continue
                    shapes = tuple(r.on(r.layer, net) for r in shapes) + tuple(extra)
                    # pads off their gates and off the template's row cost a little more, so that
                    # the alternatives of one gate are never all equal
                    offset = min(abs(x - (p.x0 + p.x1) // 2) for p in polys)
                    cost = CONTACT_COST + offset / OFFSET_COST_NM + (0 if y0 in usual else HEIGHT_COST)
                    contact = grid.add(Node("contact", x, y0, shapes, cost, net, numbers))
                    for index in inside:
                        grid.join(contact, index)
                    for number in numbers:
                        grid.join(contact, hubs[number])
                        found[number] += 1
    for number, count in found.items():
        if not count:
            group = gates[number]
            raise GridError(f"gate group {group.name or group.net} has no legal poly contact position")
    add_straps(grid, gates, hubs, fixed, near, fixed_poly, width)

    # TERMINALS
    for terminal in terminals:
        nodes = frozenset(i for (x, y), i in li.items()
                          if terminal.li.contains(grid.nodes[i].shapes[0]) and grid.nodes[i].net == terminal.net)
        if not nodes:
            raise GridError(f"{terminal.net} terminal at x = {tech.um(terminal.x)} um has no free li1 position")
        grid.terminals.setdefault(terminal.net, []).append(nodes)
    for net in ("VGND", "VPWR"):
        if net not in grid.terminals:
            continue
        rails = [r for r in cell.shapes if r.net == net and r.layer in ("li1", "met1") and r.width == width]
        nodes = frozenset(i for i, node in enumerate(grid.nodes) if node.kind in ("li1", "met1") and node.net == net
                          and any(node.shapes[0].overlaps(r) for r in rails))
        if not nodes:
            raise GridError(f"the {net} rail has no free position")
        grid.terminals[net].append(nodes)

    # PIN ACCESS
    for net in ports:
        for x in template.access_xs(width):
            for y in tracks:
                if (x, y) not in li or not compatible(grid.nodes[li[x, y]].net, net):
                    continue
                shapes = (square("mcon", x, y, CUT_HALF), square("met1", x, y, PAD_LONG, PAD_SHORT))
                if owner(shapes, fixed, width) not in (None, net):
                    continue
                point = grid.add(Node("access", x, y, shapes, ACCESS_COST, net))
                grid.join(point, li[x, y])
                grid.access.setdefault(net, []).append(point)

    find_conflicts(grid)
    return grid


def add_straps(layout, gates, hubs, fixed, near, fixed_poly, width):
    """Strap nodes, each joined to the hubs of the two gate groups that it joins."""
    for left, right, rects, cost in straps.offers(gates, fixed, near, fixed_poly, width):
        node = layout.add(Node("strap", rects[0].x0, rects[0].y0, rects, cost, gates[left].net))
        layout.join(node, hubs[left])
        layout.join(node, hubs[right])


def row_of(group):
    return template.row_at(min(p.y0 for p in group.polys))


def reach(first, second):
    left = max(min(p.x0 for p in first.polys), min(p.x0 for p in second.polys))
    right = min(max(p.x1 for p in first.polys), max(p.x1 for p in second.polys))
    return left - right


def compatible(*nets):
    named = {n for n in nets if n is not None}
    return len(named) <= 1


def find_conflicts(grid):
    """Pairs of nodes that two nets may not use together: same-layer shapes closer than the rule.
    Pairs of one net that may not both be used are foes."""
    pairs_found, foes_found = [], []
    codes = {}
    net_code = numpy.array([-1 if n.net is None else codes.setdefault(n.net, len(codes)) for n in grid.nodes])
    contact = numpy.array([n.kind == "contact" for n in grid.nodes])
    access = numpy.array([n.kind == "access" for n in grid.nodes])
    shapes = {layer: ([], []) for layer in SPACING}
    for number, node in enumerate(grid.nodes):
        for rect in node.shapes:
            if rect.layer in shapes:
                owners, boxes = shapes[rect.layer]
                owners.append(number)
                boxes.append((rect.x0, rect.y0, rect.x1, rect.y1))
    for layer, space in SPACING.items():
        owners, boxes = shapes[layer]
        if len(boxes) < 2:
            continue
        owners = numpy.array(owners)
        boxes = numpy.array(boxes, dtype=numpy.int64)
        first, second, squared = near_pairs(boxes, space)
        keep = owners[first] != owners[second]
        if layer in MERGING:
            keep &= squared > 0
        first, second, squared = first[keep], second[keep], squared[keep]
        a, b = owners[first], owners[second]
        same = (net_code[a] == net_code[b]) & (net_code[a] >= 0)
        pads = contact[a] & contact[b]
        if layer in ("mcon", "licon1"):
            # an access point is where the block may land, not a cut of ours, so it clashes with no cut of its net
            clash = (boxes[first] != boxes[second]).any(axis=1) & ~(access[a] | access[b])
        elif layer == "poly":
            # two pads of one gate clash too, because a net may cross its gate in poly with a pad on each side
            clash = pads & (squared > 0)
        elif layer in MERGING:
            clash = numpy.ones(len(a), dtype=bool)
        else:
            clash = numpy.zeros(len(a), dtype=bool)
        pairs_found.append(numpy.stack((a[~same], b[~same])))
        foes_found.append(numpy.stack((a[same & clash], b[same & clash])))
    grid.conflicts = neighbours(pairs_found, len(grid.nodes))
    grid.foes = neighbours(foes_found, len(grid.nodes))


def near_pairs(boxes, space):
    """Index pairs of boxes closer than space, found by a sweep in x, and their squared distances."""
    count = len(boxes)
    order = numpy.argsort(boxes[:, 0], kind="stable")
    x0, y0, x1, y1 = (numpy.ascontiguousarray(boxes[order, column], dtype=numpy.int32) for column in range(4))
    stop = numpy.searchsorted(x0, x1 + space, side="left")
    counts = numpy.maximum(stop - numpy.arange(count) - 1, 0)
    starts = numpy.cumsum(counts) - counts
    first = numpy.repeat(numpy.arange(count, dtype=numpy.int32), counts)
    second = numpy.arange(counts.sum(), dtype=numpy.int32)
    second += numpy.repeat((numpy.arange(count) + 1 - starts).astype(numpy.int32), counts)
    dy = numpy.maximum(numpy.maximum(y0[second] - y1[first], y0[first] - y1[second]), 0)
    close = dy < space
    first, second, dy = first[close], second[close], dy[close]
    dx = numpy.maximum(x0[second] - x1[first], 0)
    squared = dx * dx + dy * dy
    close = squared < space * space
    return order[first[close]], order[second[close]], squared[close]


def neighbours(found, count):
    """Sorted lists of the partners of every node, from arrays of pairs in either order."""
    if not found:
        return [[] for _ in range(count)]
    pairs = numpy.concatenate(found + [numpy.zeros((2, 0), dtype=int)], axis=1).astype(numpy.int32)
    rows = numpy.concatenate((pairs[0], pairs[1]))
    columns = numpy.concatenate((pairs[1], pairs[0]))
    # a sparse matrix sorts and merges the pairs by rows, far faster than numpy.unique on the keys
    matrix = sparse.csr_matrix((numpy.ones(len(rows), dtype=numpy.int32), (rows, columns)), shape=(count, count))
    matrix.sum_duplicates()
    starts = matrix.indptr.tolist()
    partners = matrix.indices.tolist()
    return [partners[starts[node]:starts[node + 1]] for node in range(count)]
