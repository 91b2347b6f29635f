import heapq
from dataclasses import dataclass, field

PASSES = 80
PRESENT_START = 0.5
PRESENT_GROWTH = 1.5
HISTORY_STEP = 1.0
DRAWN_WEIGHT = 4                # positions whose drawn shapes break a rule of one net
ACCESS_NEEDED = 2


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


class PathFinder:
    """Negotiated congestion over a grid. The first pass wires every net; each later pass rips up and
    wires again the nets in a clash. A node that two nets crowd costs more on each pass, and a
    history cost grows where clashes repeat."""

    def __init__(self, grid, ports=(), passes=PASSES):
        self.grid = grid
        self.ports = set(ports)
        self.passes = passes
        self.near = [{} for _ in grid.nodes]
        self.crowd = [0] * len(grid.nodes)         # nets that use a node or one in conflict with it
        self.users = [{} for _ in grid.nodes]
        self.trace = []
        self.blocked = {}
        self.polishing = False
        self.history = [0.0] * len(grid.nodes)
        self.routes = {}
        self.present = PRESENT_START

    # OCCUPANCY

    def occupy(self, net, nodes, sign):
        for node in set(nodes):
            self.users[node][net] = self.users[node].get(net, 0) + sign
            for other in self.grid.conflicts[node] + [node]:
                near = self.near[other]
                before = near.get(net, 0)
                near[net] = before + sign
                if before == 0 and sign > 0:
                    self.crowd[other] += 1
                elif before == 1 and sign < 0:
                    self.crowd[other] -= 1

    def crowding(self, node, net):
        count = self.crowd[node] - (1 if self.near[node].get(net, 0) > 0 else 0)
        for foe in self.grid.foes[node]:
            if self.users[foe].get(net, 0) > 0:
                count += 1
        return count

    def cost(self, node, net):
        if self.polishing:
            return float("inf") if self.crowding(node, net) else self.grid.nodes[node].cost
        base = self.grid.nodes[node].cost + self.history[node]
        return base * (1.0 + self.present * self.crowding(node, net))

    # SEARCH

    def allowed(self, node, net):
        owner = self.grid.nodes[node].net
        return owner is None or owner == net

    def path(self, net, sources, targets, kinds=None):
        """Cheapest path from any source to any target, through nodes of the kinds given (default:
        every kind); Dijkstra with a fixed tie order."""
        best = {}
        came = {}
        heap = []
        for node in sorted(sources):
            best[node] = 0.0
            heap.append((0.0, node))
        heapq.heapify(heap)
        while heap:
            distance, node = heapq.heappop(heap)
            if distance > best.get(node, float("inf")):
                continue
            if node in targets:
                steps = [node]
                while steps[-1] in came:
                    steps.append(came[steps[-1]])
                return steps[::-1]
            for other in self.grid.edges[node]:
                if not self.allowed(other, net) or kinds is not None and self.grid.nodes[other].kind not in kinds:
                    continue
                value = distance + self.cost(other, net)
                if value < best.get(other, float("inf")) and value != float("inf"):
                    best[other] = value
                    came[other] = node
                    heapq.heappush(heap, (value, other))
        return None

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
            if self.grid.nodes[node].kind != "group" and node not in route.nodes:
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
            for node in route.nodes:
                if self.crowding(node, net):
                    others = sorted(n for n, used in self.near[node].items() if used > 0 and n != net)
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
            for net in order:
                if net in self.routes:
                    self.occupy(net, self.routes[net].nodes, -1)
                self.routes[net] = self.route_net(net)
            shared = self.shared()
            self.trace.append(len({node for node, _ in shared}))
            if not shared and judge is not None:
                shared = [(node, ["drawn"]) for node in judge(self.routes)]
            if not shared:
                self.polish(judge)
                return Outcome(True, number, self.routes, [])
            for node, nets in shared:
                self.history[node] += HISTORY_STEP * (DRAWN_WEIGHT if nets == ["drawn"] else 1)
            self.present *= PRESENT_GROWTH
            # only the nets in a clash are wired again, those blocked most often first
            involved = set()
            for node, nets in shared:
                involved |= {n for n, used in self.users[node].items() if used > 0} if nets == ["drawn"] else set(nets)
            for net in involved:
                self.blocked[net] = self.blocked.get(net, 0) + 1
            order = sorted(involved, key=lambda net: (-self.blocked[net], net))
        return Outcome(False, self.passes, self.routes, shared)
