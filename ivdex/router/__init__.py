import time
from dataclasses import dataclass, field

from .. import tech, template
from ..layout import Rect
from . import draw, grid, search
from .grid import GateGroup, GridError

BODIES = ("VPB", "VNB")
BLAME_REACH = 500


class RoutingError(ValueError):
    pass


class NotConverged(RoutingError):
    def __init__(self, message, shared=0, nets=(), grid_seconds=0.0, search_seconds=0.0):
        super().__init__(message)
        self.shared = shared
        self.nets = list(nets)
        self.grid_seconds = grid_seconds
        self.search_seconds = search_seconds


@dataclass
class AccessPoint:
    net: str
    x: int
    y: int


@dataclass
class Result:
    passes: int
    nets_on_met1: list
    access: dict = field(default_factory=dict)
    log: list = field(default_factory=list)
    grid_seconds: float = 0.0
    search_seconds: float = 0.0

    def access_points(self, net):
        return self.access.get(net, [])


def route(cell, terminals, ports, gates=(), off_grid=False, passes=search.PASSES):
    """Wire every net of a placed cell on li1 and met1 and add the wires to the cell."""
    nets = {t.net for t in terminals} | {g.net for g in gates}
    for net in BODIES:
        if net in nets:
            raise RoutingError(f"{net} is a body net and cannot be wired on li1")
    for net in ports:
        if net not in nets:
            raise RoutingError(f"port {net} has no terminal in the layout")
    counts = {}
    for item in list(terminals) + [g for g in gates if g.terminal]:
        counts[item.net] = counts.get(item.net, 0) + 1
    for net, count in sorted(counts.items()):
        if count == 1 and net not in ports and net not in ("VGND", "VPWR"):
            raise RoutingError(f"net {net} has a single terminal and is not a port")
    start = time.perf_counter()
    try:
        layout = grid.build(cell, terminals, list(gates), list(ports), off_grid)
    except GridError as error:
        raise RoutingError(str(error)) from None
    grid_seconds = time.perf_counter() - start
    fixed = [r for r in cell.shapes if r.layer in draw.CHECKED]
    before = draw.problems(fixed)
    if before:
        raise RoutingError("the placed cell already breaks a rule: " + describe(before[0]))

    def judge(routes):
        return blame(layout, routes, fixed, cell.name)

    start = time.perf_counter()
    finder = search.PathFinder(layout, ports, passes)
    try:
        outcome = finder.run(judge)
    except search.NoPath as error:
        raise RoutingError(str(error)) from None
    search_seconds = time.perf_counter() - start
    if not outcome.converged:
        raise NotConverged(f"{cell.name}: no wiring found within {passes} passes at "
                           f"{cell.width // template.SITE_WIDTH} sites; still shared: " + shared_text(layout, outcome),
                           len({node for node, _ in outcome.shared}),
                           sorted({net for _, nets in outcome.shared for net in nets if net != "drawn"}),
                           grid_seconds, search_seconds)
    _, shapes = drawing(layout, outcome.routes, fixed)
    after = draw.problems(draw.with_cuts(fixed + shapes))
    if after:
        raise RoutingError(f"{cell.name}: the drawn wiring breaks a rule: " + describe(after[0]))
    cell.shapes[:] = draw.with_cuts(cell.shapes + shapes)
    result = Result(outcome.passes, sorted({r.net for r in shapes if r.layer == "met1"}),
                    grid_seconds=grid_seconds, search_seconds=search_seconds)
    for net in ports:
        points = [layout.nodes[n] for n in outcome.routes[net].nodes if layout.nodes[n].kind == "access"]
        result.access[net] = [AccessPoint(net, p.x, p.y) for p in sorted(points, key=lambda p: (p.x, p.y))]
    result.log.append(f"{cell.name}: converged at {cell.width // template.SITE_WIDTH} sites after {outcome.passes} "
                      f"passes; met1 carries {', '.join(result.nets_on_met1) or 'no net'}")
    cell.log += result.log
    return result


def blame(layout, routes, fixed, name):
    """The positions to blame for each rule that the drawing breaks, as two sets, one for each
    of the two pieces that break it."""
    drawn, shapes = drawing(layout, routes, fixed)
    owners = {id(rect): node for node, rect in drawn}
    found = []
    for problem in draw.problems(draw.with_cuts(fixed + shapes)):
        layer, first, second, reason = problem
        sides = (set(), set())
        for side, (rect, other) in zip(sides, ((first, second), (second, first))):
            if id(rect) in owners:
                side.add(owners[id(rect)])
            # every routed position of the net that stands near the other piece shares the blame
            for number in routes.get(rect.net, search.Route()).nodes:
                node = layout.nodes[number]
                if any(checked(shape.layer) == other.layer and shape.distance(other) < draw.RULE_SPACING[other.layer]
                       for shape in node.shapes):
                    side.add(number)
        if not any(sides):
            # a filled gap: the positions of its net around it take the blame
            for side, rect in zip(sides, (first, second)):
                for number in routes.get(rect.net, search.Route()).nodes:
                    if any(shape.distance(rect) < BLAME_REACH for shape in layout.nodes[number].shapes):
                        side.add(number)
        if not any(sides) and layer == "psdm":
            # psdm left between the cuts of several contacts: every cut near it takes the blame
            cuts = {number for route in routes.values() for number in route.nodes
                    if any(shape.layer == "psdm.cut" and min(shape.distance(first), shape.distance(second))
                           < draw.RULE_SPACING["psdm"] for shape in layout.nodes[number].shapes)}
            sides = (cuts, set(cuts))
        if not any(sides):
            raise RoutingError(f"{name}: a rule breaks where no wire of the router stands: " + describe(problem))
        found.append((sorted(sides[0]), sorted(sides[1])))
    return found


def checked(layer):
    """The drawn layer that a node's shape ends up on: a psdm cut shapes the psdm around it."""
    return "psdm" if layer == "psdm.cut" else layer


def drawing(layout, routes, fixed):
    """The routed shapes, each with the node that drew it, and all shapes once gaps are filled."""
    drawn = draw.wires(layout, routes)
    shapes = [rect for _, rect in drawn]
    shapes += draw.fill_necks(shapes, fixed)
    shapes += draw.fill_notches(shapes, fixed)
    return drawn, shapes


def describe(problem):
    layer, first, second, reason = problem
    return (f"{layer} {first.net} at ({tech.um(first.x0):.3f}, {tech.um(first.y0):.3f}) and {second.net} at "
            f"({tech.um(second.x0):.3f}, {tech.um(second.y0):.3f}) um: {reason}")


def shared_text(layout, outcome, limit=12):
    seen = []
    for node, nets in outcome.shared:
        text = f"{layout.nodes[node].describe()} by {' and '.join(nets)}"
        if text not in seen:
            seen.append(text)
    more = f" and {len(seen) - limit} more" if len(seen) > limit else ""
    return "; ".join(seen[:limit]) + more


# PIN ACCESS

def access_points(cell, net):
    """Met1 access points of a pin on the block's track grid, clear of other nets' met1 and mcons."""
    half = tech.rule("ct.1") // 2
    pad = (half + tech.rule("m1.5"), half + tech.rule("m1.4"))
    shapes = cell.on("li1", net)
    points = []
    for x in template.access_xs(cell.width):
        for y in template.met1_tracks(cell.height):
            cut = (x - half, y - half, x + half, y + half)
            if not draw.covered(cut, shapes):
                continue
            landing = Rect("met1", x - pad[0], y - pad[1], x + pad[0], y + pad[1], net)
            if any(landing.distance(other) < tech.rule("m1.2") for other in cell.on("met1") if other.net != net):
                continue
            if any(Rect("mcon", *cut).distance(other) < tech.rule("ct.2") for other in cell.on("mcon")
                   if other.net != net):
                continue
            points.append(AccessPoint(net, x, y))
    return points


def check_access(cell, ports, need=search.ACCESS_NEEDED):
    """Refuse a layout in which a pin has fewer than need met1 access points."""
    for net in ports:
        count = len(access_points(cell, net))
        if count < need:
            raise RoutingError(f"pin {net} has {count} met1 access points; {need} are needed")
