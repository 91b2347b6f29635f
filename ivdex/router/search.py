from dataclasses import dataclass, field

import numpy
from scipy import sparse
from scipy.sparse import csgraph

from .. import template

PASSES = 80
PRESENT_START = 0.5
PRESENT_GROWTH = 1.5
PRESENT_CEILING = 8.0           # history can still move a net once the present cost stops growing
HISTORY_STEP = 1.0
DRAWN_WEIGHT = 4                # positions whose drawn shapes break a rule of one net
RIP_UP_EVERY = 10               # every net is wired again on these passes, not only those in a clash
TRACK_BIAS = 0.9                # cost factor on a net's assigned track within its span
ACCESS_NEEDED = 2
SUPPLIES = ("VGND", "VPWR")     # their rails are their tracks
FLOOR = 1e-6                    # zero-cost hubs still count as edges in the graph search
WIRES = ("li1", "met1", "access")   # a net may need any two of its wire positions at once


class NoPath(ValueError):
    pass


@dataclass
class Route:
    nodes: list = field(default_factory=list)
    edges: list = field(default_factory=list)


@dataclass
class Outcome:
    converged: bool
    passes: int
    routes: dict
    shared: list                # (node index, nets) still shared after the last pass


def tracks(grid, names, rows=template.MET1_TRACKS):
    """A horizontal track for each net whose terminals lie on both sides of some column, by a
    left-edge pass over the nets' spans: {net: (y, x0, x1)}. The tracks are the block's met1 rows,
    taken from the middle of the cell outward. Only the terminals in the cell row of those tracks
    count."""
    middle = (min(rows) + max(rows)) / 2
    ys = sorted(rows, key=lambda y: (abs(y - middle), y))
    row = template.row_at(min(rows))
    spans = []
    for net in names:
        if net in SUPPLIES:
            continue
        items = [item for item in grid.terminals[net]
                 if template.row_at(min(grid.nodes[n].y for n in item)) == row]
        ends = [(min(grid.nodes[n].x for n in item), max(grid.nodes[n].x for n in item)) for item in items]
        if len(ends) > 1 and max(left for left, _ in ends) > min(right for _, right in ends):
            spans.append((min(left for left, _ in ends), max(right for _, right in ends), net))
    spans.sort()
    assigned = {}
    for y in ys:
        end = None
        for x0, x1, net in spans:
            if net in assigned or end is not None and x0 <= end:
                continue
            assigned[net] = (y, x0, x1)
            end = x1
    return assigned


class PathFinder:
    """Negotiated congestion over a grid. The first pass wires every net; each later pass rips up and
    wires again the nets in a clash, and every net on every RIP_UP_EVERY-th pass. A node that two
    nets crowd costs more on each pass, up to a ceiling, and a history cost grows where clashes
    repeat. Each net is drawn toward its own track by a small discount."""

    def __init__(self, grid, ports=(), passes=PASSES):
        self.grid = grid
        self.ports = set(ports)
        self.passes = passes
        self.names = sorted(set(grid.terminals) | {n.net for n in grid.nodes if n.net is not None})
        self.index = {net: number for number, net in enumerate(self.names)}
        count = len(grid.nodes)
        self.base = numpy.array([n.cost for n in grid.nodes], dtype=float)
        self.owner = numpy.array([-1 if n.net is None else self.index[n.net] for n in grid.nodes])
        self.kind = numpy.array([n.kind for n in grid.nodes])
        self.group = self.kind == "group"

        # GRAPH AND CONFLICTS
        self.graph = self.pairs(grid.edges, count)
        self.graph.sort_indices()
        self.edge_rows = numpy.repeat(numpy.arange(count), numpy.diff(self.graph.indptr))
        self.conflicts = [list(partners) for partners in grid.conflicts]
        self.foes = [list(partners) for partners in grid.foes]
        self.conflict = self.pairs(self.conflicts, count, with_self=True)
        self.foe = self.pairs(self.foes, count)
        self.learned = set()

        self.users = numpy.zeros((len(self.names), count), dtype=numpy.int32)
        self.near = numpy.zeros((len(self.names), count), dtype=numpy.int32)
        self.crowd = numpy.zeros(count, dtype=numpy.int32)
        self.history = numpy.zeros(count)
        self.present = PRESENT_START
        self.polishing = False
        self.trace = []
        self.blocked = {}
        self.routes = {}
        self.bias = {}
        for rows in grid.rows:
            for net, (y, x0, x1) in tracks(grid, sorted(grid.terminals), rows).items():
                factor = self.bias.setdefault(net, numpy.ones(count))
                on = numpy.array([n.kind in ("met1", "li1") and n.y == y and x0 <= n.x <= x1 for n in grid.nodes])
                factor[on] = TRACK_BIAS

    @staticmethod
    def pairs(lists, count, with_self=False):
        starts, ends = [], []
        for node, partners in enumerate(lists):
            starts += [node] * len(partners)
            ends += partners
        if with_self:
            starts += range(count)
            ends += range(count)
        return sparse.csr_matrix((numpy.ones(len(starts), dtype=numpy.int32), (starts, ends)), shape=(count, count))

    # OCCUPANCY

    def occupy(self, net, nodes, sign):
        nodes = sorted(set(nodes))
        if not nodes:
            return
        row = self.index[net]
        used = numpy.zeros(len(self.grid.nodes), dtype=numpy.int32)
        used[nodes] = 1
        self.users[row] += sign * used
        before = self.near[row] > 0
        self.near[row] += sign * (self.conflict @ used).astype(numpy.int32)
        self.crowd += (self.near[row] > 0).astype(numpy.int32) - before

    def crowding(self, net):
        """For every node, how many other nets crowd it, and how many of its foes this net uses."""
        row = self.index[net]
        foes = self.foe @ (self.users[row] > 0).astype(numpy.int32)
        return self.crowd - (self.near[row] > 0) + foes

    def costs(self, net):
        crowded = self.crowding(net)
        if self.polishing:
            cost = numpy.where(crowded > 0, numpy.inf, self.base)
        else:
            cost = (self.base + self.history) * (1.0 + self.present * crowded)
            if net in self.bias:
                cost = cost * self.bias[net]
        return cost

    def learn(self, problems):
        """Pairs of positions whose drawing together breaks a rule become a conflict (two nets) or
        a foe pair (one net) for the rest of the search."""
        added = False
        for first, second in problems:
            for a in first:
                for b in second:
                    if a == b or (min(a, b), max(a, b)) in self.learned:
                        continue
                    nets_a = set(numpy.nonzero(self.users[:, a] > 0)[0])
                    nets_b = set(numpy.nonzero(self.users[:, b] > 0)[0])
                    if not nets_a or not nets_b:
                        continue
                    one = nets_a == nets_b and len(nets_a) == 1
                    if one and (self.kind[a] in WIRES or self.kind[b] in WIRES):
                        continue
                    self.learned.add((min(a, b), max(a, b)))
                    table = self.foes if one else self.conflicts
                    table[a].append(b)
                    table[b].append(a)
                    added = True
        if not added:
            return
        count = len(self.grid.nodes)
        self.conflict = self.pairs(self.conflicts, count, with_self=True)
        self.foe = self.pairs(self.foes, count)
        self.near = numpy.stack([(self.conflict @ row).astype(numpy.int32) for row in self.users])
        self.crowd = (self.near > 0).sum(axis=0).astype(numpy.int32)

    # SEARCH

    def path(self, net, sources, targets, kinds=None):
        """Cheapest path from any source to any target, through nodes of the kinds given (default:
        every kind); each step costs the node it enters."""
        cost = self.costs(net)
        allowed = ((self.owner < 0) | (self.owner == self.index[net])) & numpy.isfinite(cost)
        if kinds is not None:
            allowed &= numpy.isin(self.kind, kinds)
        kept = allowed[self.graph.indices]
        ends = self.graph.indices[kept]
        starts = numpy.concatenate(([0], numpy.cumsum(numpy.bincount(self.edge_rows[kept], minlength=len(cost)))))
        graph = sparse.csr_matrix((numpy.maximum(cost, FLOOR)[ends], ends, starts), shape=self.graph.shape)
        sources = sorted(sources)
        distance, previous, _ = csgraph.dijkstra(graph, directed=True, indices=sources, return_predecessors=True,
                                                 min_only=True)
        candidates = sorted(targets)
        if not candidates:
            return None
        reached = distance[candidates]
        best = int(numpy.argmin(reached))
        if not numpy.isfinite(reached[best]):
            return None
        steps = [candidates[best]]
        while previous[steps[-1]] >= 0:
            steps.append(int(previous[steps[-1]]))
        return steps[::-1]

    def route_net(self, net):
        route = Route()
        try:
            return self.grow(net, route)
        except NoPath:
            self.occupy(net, route.nodes, -1)
            raise

    def grow(self, net, route):
        items = sorted(self.grid.terminals[net], key=lambda item: (-len(item), min(item)))
        tree = set(items[0])
        remaining = list(items[1:])
        while remaining:
            targets = {}
            for number, item in enumerate(remaining):
                for node in item:
                    targets.setdefault(node, number)
            steps = self.path(net, tree, targets)
            if steps is None:
                raise NoPath(f"net {net} has a terminal that no free position reaches")
            self.extend(net, route, steps)
            tree |= set(steps) | remaining.pop(targets[steps[-1]])
        if net in self.ports:
            for _ in range(ACCESS_NEEDED):
                # the pin is li1, so its access points are reached without met1, and from a contact
                # already drawn where there is one
                free = set(self.grid.access.get(net, ())) - set(route.nodes)
                kinds = ("li1", "access") if any(self.grid.nodes[n].kind == "li1" for n in tree) else \
                    ("li1", "access", "contact", "group")
                steps = self.path(net, tree, free, kinds)
                if steps is None:
                    raise NoPath(f"pin {net} has fewer than {ACCESS_NEEDED} met1 access points within reach")
                self.extend(net, route, steps)
                tree |= set(steps)
        return route

    def extend(self, net, route, steps):
        """Add a path to a route and occupy its new nodes at once, so that the net's later paths
        see its own cuts and pads."""
        added = []
        for node in steps:
            if not self.group[node] and node not in route.nodes:
                route.nodes.append(node)
                added.append(node)
        route.edges += list(zip(steps, steps[1:]))
        self.occupy(net, added, +1)

    # PASSES

    def nets(self):
        return sorted(self.grid.terminals, key=lambda net: (-len(self.grid.terminals[net]), net))

    def shared(self):
        found = []
        for net, route in sorted(self.routes.items()):
            if not route.nodes:
                continue
            crowded = self.crowding(net)
            row = self.index[net]
            for node in route.nodes:
                if crowded[node]:
                    others = sorted(self.names[n] for n in numpy.nonzero(self.near[:, node] > 0)[0] if n != row)
                    found.append((node, [net] + others))
        return found

    def polish(self, judge):
        """Once nothing is shared, wire each net again at its base cost through free positions only,
        and keep the result where every net still routes and the drawing still passes."""
        before = {net: Route(list(r.nodes), list(r.edges)) for net, r in self.routes.items()}
        self.polishing = True
        try:
            for net in self.nets():
                old = self.routes[net]
                self.occupy(net, old.nodes, -1)
                try:
                    self.routes[net] = self.route_net(net)
                except NoPath:
                    self.routes[net] = old
                    self.occupy(net, old.nodes, +1)
        finally:
            self.polishing = False
        if self.shared() or judge is not None and judge(self.routes):
            for net, route in self.routes.items():
                self.occupy(net, route.nodes, -1)
            self.routes = before
            for net, route in self.routes.items():
                self.occupy(net, route.nodes, +1)

    def run(self, judge=None):
        """judge(routes) returns node indices whose shapes break a rule once drawn; they count as shared."""
        shared = []
        order = self.nets()
        for number in range(1, self.passes + 1):
            if number > 1 and number % RIP_UP_EVERY == 0:
                order = sorted(self.nets(), key=lambda net: (-self.blocked.get(net, 0), net))
            for net in order:
                if net in self.routes:
                    self.occupy(net, self.routes[net].nodes, -1)
                self.routes[net] = self.route_net(net)
            shared = self.shared()
            self.trace.append(len({node for node, _ in shared}))
            if not shared and judge is not None:
                problems = judge(self.routes)
                shared = [(node, ["drawn"]) for node in sorted({n for pair in problems for side in pair for n in side})]
                self.learn(problems)
            if not shared:
                self.polish(judge)
                return Outcome(True, number, self.routes, [])
            for node, nets in shared:
                self.history[node] += HISTORY_STEP * (DRAWN_WEIGHT if nets == ["drawn"] else 1)
            self.present = min(self.present * PRESENT_GROWTH, PRESENT_CEILING)
            # only the nets in a clash are wired again, those blocked most often first
            involved = set()
            for node, nets in shared:
                if nets == ["drawn"]:
                    involved |= {self.names[n] for n in numpy.nonzero(self.users[:, node] > 0)[0]}
                else:
                    involved |= set(nets)
            for net in involved:
                self.blocked[net] = self.blocked.get(net, 0) + 1
            order = sorted(involved, key=lambda net: (-self.blocked[net], net))
        return Outcome(False, self.passes, self.routes, shared)
