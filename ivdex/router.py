from dataclasses import dataclass, field

from . import tech, template
from .layout import Rect, connected

SUPPLIES = {"VGND": "n", "VPWR": "p"}
BODIES = ("VPB", "VNB")


class RoutingError(ValueError):
    pass


@dataclass
class AccessPoint:
    net: str
    x: int
    y: int


@dataclass
class Router:
    """Channel router: li1 over the diffusion columns and across the gate channel, inner met1 tracks
    where li1 cannot pass. Every candidate wire is checked against the shapes already placed before it
    is committed, so a net that cannot be wired cleanly is refused, not drawn.
    """

    cell: object
    terminals: list
    ports: list                 # signal ports that need block access
    fixed: dict = field(default_factory=dict)     # net: wires that the generator draws itself
    log: list = field(default_factory=list)

    # SHAPE DATABASE

    def spacing(self, layer):
        return {"li1": tech.rule("li.3"), "met1": tech.rule("m1.2"), "mcon": tech.rule("ct.2")}[layer]

    def conflicts(self, rect):
        """Reasons why rect cannot be added; empty when it fits."""
        found = []
        keep = template.EDGE_KEEP.get(rect.layer)
        if keep is not None and rect.net not in SUPPLIES:
            if rect.x0 < keep or rect.x1 > self.cell.width - keep:
                found.append(f"{rect.layer} {rect.net} within {tech.um(keep)} um of the cell side")
        space = self.spacing(rect.layer)
        joined = self.joined(rect)
        for other in self.cell.on(rect.layer):
            if other.net == rect.net and id(other) in joined:
                continue
            if other.net != rect.net and rect.touches(other):
                found.append(f"{rect.layer} {rect.net} shorts {other.net}")
                continue
            if rect.distance(other) < space:
                found.append(f"{rect.layer} {rect.net} is {tech.um(rect.distance(other)):.3f} um from "
                             f"{other.net or 'unnamed'} ({tech.um(space)} um needed)")
        return found

    def joined(self, rect):
        """Shapes of rect's net that rect touches, directly or through others of its net."""
        if rect.net is None:
            return set()
        same = [r for r in self.cell.on(rect.layer, rect.net) if r is not rect] + [rect]
        groups = connected(same)
        return {id(r) for r in same[:-1] if groups[id(r)] == groups[id(rect)]}

    def fits(self, rects):
        placed = []
        try:
            for rect in rects:
                if self.conflicts(rect):
                    return False
                self.cell.add(rect)
                placed.append(rect)
        finally:
            for rect in placed:
                self.cell.shapes.remove(rect)
        return True

    def commit(self, rects, why):
        problems = []
        for rect in rects:
            problems += self.conflicts(rect)
            self.cell.add(rect)
        if problems:
            raise RoutingError(f"{why}: " + "; ".join(problems))
        self.log.append(why)

    # NETS

    def nets(self):
        found = {}
        for terminal in self.terminals:
            found.setdefault(terminal.net, []).append(terminal)
        return found

    def route(self):
        nets = self.nets()
        every = set(nets)
        for net in BODIES:
            if net in nets:
                raise RoutingError(f"{net} is a body net and cannot be wired on li1")
        for net, band in SUPPLIES.items():
            for terminal in nets.pop(net, []):
                self.route_supply(terminal, band)
        for net in sorted(self.fixed):
            if net not in nets:
                raise RoutingError(f"wires are given for net {net}, which has no terminal")
            if any(rect.net != net for rect in self.fixed[net]):
                raise RoutingError(f"a wire given for net {net} is labelled with another net")
            self.commit(self.fixed[net], f"{net} as drawn by the generator")
            self.check_joined(net, nets.pop(net))
        signals = sorted(nets.items(), key=lambda item: (self.span(item[1]), item[0]))
        for net, terminals in signals:
            if len(terminals) == 1 and net not in self.ports:
                raise RoutingError(f"net {net} has a single terminal and is not a port")
            if len(terminals) > 1 and not self.route_channel(net, terminals):
                self.route_met1(net, terminals)
        for net in self.ports:
            if net not in every:
                raise RoutingError(f"port {net} has no terminal in the layout")
            self.ensure_access(net)
        return self

    def check_joined(self, net, terminals):
        """Refuse a net whose terminals the drawn wires leave apart."""
        shapes = [r for r in self.cell.shapes if r.net == net and r.layer in ("li1", "mcon", "met1")]
        groups = connected(shapes, wired)
        found = {groups[id(next(r for r in shapes if r is t.li or r == t.li))] for t in terminals}
        if len(found) > 1:
            raise RoutingError(f"the wires given for net {net} leave its terminals in {len(found)} pieces")

    @staticmethod
    def span(terminals):
        return max(t.li.x1 for t in terminals) - min(t.li.x0 for t in terminals)

    def route_supply(self, terminal, band):
        if terminal.where not in ("n", "p"):
            raise RoutingError(f"{terminal.net} terminal at x = {tech.um(terminal.x)} um is not on diffusion")
        li = terminal.li
        if terminal.where != band:
            # A supply in the opposite band (a Schmitt feedback drain) crosses the channel and the
            # far band on li1, which needs that band clear of other nets at its column.
            if band == "p":
                strap = Rect("li1", li.x0, li.y0, li.x1, self.cell.height + template.LI_RAIL_HALF, terminal.net)
            else:
                strap = Rect("li1", li.x0, -template.LI_RAIL_HALF, li.x1, li.y1, terminal.net)
            if not self.fits([strap]):
                raise RoutingError(f"{terminal.net} terminal at x = {tech.um(terminal.x)} um in the {terminal.where} "
                                   f"band has no clear li1 column to its rail")
            self.commit([strap], f"{terminal.net} across the channel at x = {tech.um(terminal.x)}")
            return
        if band == "n":
            strap = Rect("li1", li.x0, -template.LI_RAIL_HALF, li.x1, li.y1, terminal.net)
        else:
            strap = Rect("li1", li.x0, li.y0, li.x1, self.cell.height + template.LI_RAIL_HALF, terminal.net)
        self.commit([strap], f"{terminal.net} strap at x = {tech.um(terminal.x)}")

    def risers(self, net, terminals, y0, y1):
        """li1 from each terminal into the channel rows y0..y1."""
        rects = []
        for terminal in terminals:
            li = terminal.li
            if terminal.where == "n":
                rects.append(Rect("li1", li.x0, li.y0, li.x1, max(li.y1, y1), net))
            elif terminal.where == "p":
                rects.append(Rect("li1", li.x0, min(li.y0, y0), li.x1, li.y1, net))
        return rects

    def route_channel(self, net, terminals):
        """One li1 trunk across the gate channel, with risers from the bands."""
        if {t.where for t in terminals} == {"n", "p"} and len(terminals) == 2:
            riser = self.straight_riser(net, *sorted(terminals, key=lambda t: t.where))
            if riser is not None:
                self.commit([riser], f"{net} straight across the channel")
                return True
        y0, y1 = template.GATE_CONTACT_Y0, template.GATE_CONTACT_Y1
        trunk = Rect("li1", min(t.li.x0 for t in terminals), y0, max(t.li.x1 for t in terminals), y1, net)
        candidate = self.risers(net, terminals, y0, y1) + [trunk]
        if self.fits(candidate):
            self.commit(candidate, f"{net} on the channel trunk")
            return True
        return False

    def straight_riser(self, net, low, high):
        """A drain pair facing across the channel: one li1 strip that overlaps both columns."""
        width = tech.rule("li.1")
        first = max(low.li.x0, high.li.x0) - width + tech.GRID_NM
        last = min(low.li.x1, high.li.x1) - tech.GRID_NM
        if last < first:
            return None
        centre = (max(low.li.x0, high.li.x0) + min(low.li.x1, high.li.x1)) // 2 - width // 2
        on_track = {x - width // 2 for x in template.track_xs(self.cell.width)}
        order = sorted(range(first, last + 1, tech.GRID_NM), key=lambda x: (x not in on_track, abs(x - centre), x))
        for x0 in order:
            riser = Rect("li1", x0, low.li.y0, x0 + width, high.li.y1, net)
            if self.fits([riser]):
                return riser
        return None

    def route_met1(self, net, terminals):
        """Join the terminals with a met1 trunk on the first inner track where every terminal can drop to it."""
        half = tech.rule("ct.1") // 2
        along, across = tech.rule("m1.5"), tech.rule("m1.4")
        xs = [t.x for t in terminals]
        for y in self.track_order(terminals):
            # the trunk is m1.1 wide; each mcon gets its own pad
            width = tech.rule("m1.1")
            rects = [Rect("met1", min(xs) - half - along, y - width // 2, max(xs) + half + along,
                          y + width // 2, net)]
            for terminal in terminals:
                drop = self.drop(net, terminal, y, rects)
                if drop is None:
                    break
                rects += drop
            else:
                self.commit(rects, f"{net} on met1 at y = {tech.um(y)}")
                return
        raise RoutingError(f"net {net} fits neither the channel nor any inner met1 track")

    def drop(self, net, terminal, y, placed):
        """Reach the trunk at y from a terminal: an li1 stub under the trunk, else a met1 drop from
        an mcon on the terminal's own li1. None where neither fits."""
        half = tech.rule("ct.1") // 2
        along, across = tech.rule("m1.5"), tech.rule("m1.4")
        x, li = terminal.x, terminal.li
        stub = Rect("li1", li.x0, min(li.y0, y - half), li.x1, max(li.y1, y + half), net)
        option = ([stub] if stub != li else []) + [Rect("mcon", x - half, y - half, x + half, y + half, net),
                                                   Rect("met1", x - half - along, y - half - across, x + half + along,
                                                        y + half + across, net)]
        if self.fits(placed + option):
            return option
        own = [t for t in template.MET1_TRACKS
               if covered(Rect("li1", x - half, t - half, x + half, t + half, net), [li])]
        for track in sorted(own, key=lambda t: (abs(t - y), t)):
            # the drop carries m1.5 on its sides and m1.4 at its ends, so that an end near a rail keeps m1.2
            option = [Rect("mcon", x - half, track - half, x + half, track + half, net),
                      Rect("met1", x - half - along, min(track, y) - half - across, x + half + along,
                           max(track, y) + half + across, net)]
            if self.fits(placed + option):
                return option
        return None

    @staticmethod
    def track_order(terminals):
        centre = sum((t.li.y0 + t.li.y1) // 2 for t in terminals) / len(terminals)
        return sorted(template.MET1_TRACKS, key=lambda y: (abs(y - centre), y))

    # PIN ACCESS

    def access_points(self, net):
        """Met1 access points of a pin on the block's track grid."""
        half = tech.rule("ct.1") // 2
        pad_x, pad_y = half + tech.rule("m1.5"), half + tech.rule("m1.4")
        shapes = self.cell.on("li1", net)
        points = []
        for x in template.track_xs(self.cell.width):
            for y in template.MET1_TRACKS:
                square = Rect("li1", x - half, y - half, x + half, y + half, net)
                if not covered(square, shapes):
                    continue
                pad = Rect("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y, net)
                if any(pad.distance(other) < tech.rule("m1.2") for other in self.cell.on("met1")
                       if other.net != net):
                    continue
                points.append(AccessPoint(net, x, y))
        return points

    def access_with(self, net, rects):
        """Access points of net once rects are added."""
        self.cell.add(*rects)
        try:
            return len(self.access_points(net))
        finally:
            for rect in rects:
                self.cell.shapes.remove(rect)

    def ensure_access(self, net, need=2):
        if len(self.access_points(net)) >= need:
            return
        half = tech.rule("ct.1") // 2
        best = None
        for piece in sorted(self.cell.on("li1", net)):
            for x in template.track_xs(self.cell.width):
                for low in range(len(template.MET1_TRACKS)):
                    for high in range(low + need - 1, len(template.MET1_TRACKS)):
                        ys = template.MET1_TRACKS[low:high + 1]
                        strip = Rect("li1", x - half, min(ys[0] - half, piece.y0), x + half,
                                     max(ys[-1] + half, piece.y1), net)
                        rects = [strip]
                        if not strip.overlaps(piece):
                            # the connector goes first, so that each piece touches one already placed
                            rects.insert(0, Rect("li1", min(strip.x0, piece.x0), piece.y0,
                                                 max(strip.x1, piece.x1), piece.y1, net))
                        if not self.fits(rects) or self.access_with(net, rects) < need:
                            continue
                        added = sum(r.area for r in rects)
                        if best is None or added < best[0]:
                            best = (added, rects)
        if best is None:
            raise RoutingError(f"pin {net} has {len(self.access_points(net))} met1 access points "
                               f"and no clean li1 stub gives it {need}")
        self.commit(best[1], f"{net} access stub")
        if len(self.access_points(net)) < need:
            raise RoutingError(f"pin {net} keeps fewer than {need} met1 access points")


def wired(first, second):
    """Shapes on one layer join where they touch; li1 and met1 join through an mcon over both."""
    if first.layer == second.layer:
        return first.touches(second)
    return {first.layer, second.layer} in ({"mcon", "li1"}, {"mcon", "met1"}) and first.overlaps(second)


def covered(square, shapes):
    """True when the union of shapes covers square."""
    pieces = [square]
    for shape in shapes:
        remaining = []
        for piece in pieces:
            remaining += subtract(piece, shape)
        pieces = remaining
        if not pieces:
            return True
    return not pieces


def subtract(piece, shape):
    if not piece.overlaps(shape):
        return [piece]
    out = []
    if piece.x0 < shape.x0:
        out.append(Rect(piece.layer, piece.x0, piece.y0, shape.x0, piece.y1, piece.net))
    if shape.x1 < piece.x1:
        out.append(Rect(piece.layer, shape.x1, piece.y0, piece.x1, piece.y1, piece.net))
    x0, x1 = max(piece.x0, shape.x0), min(piece.x1, shape.x1)
    if piece.y0 < shape.y0:
        out.append(Rect(piece.layer, x0, piece.y0, x1, shape.y0, piece.net))
    if shape.y1 < piece.y1:
        out.append(Rect(piece.layer, x0, shape.y1, x1, piece.y1, piece.net))
    return out


def check_access(cell, ports, need=2):
    """Refuse a layout in which a pin has fewer than need met1 access points."""
    router = Router(cell, [], ports)
    for net in ports:
        count = len(router.access_points(net))
        if count < need:
            raise RoutingError(f"pin {net} has {count} met1 access points; {need} are needed")


def route(cell, terminals, ports, fixed=None):
    return Router(cell, terminals, ports, fixed or {}).route()

