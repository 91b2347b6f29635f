from bisect import bisect_left
from itertools import combinations
from math import isqrt

from .. import tech, template
from ..layout import Rect, close_gaps

WIDTH = tech.rule("poly.1a")
HALF = WIDTH // 2
STEP = tech.GRID_NM
SPACE = tech.rule("poly.2")
STRAP_COST = 2.5                # a little over a contact
LENGTH_COST_NM = 1000           # one unit of cost for each um of strap
KEPT = 3                        # single runs, and as many risers, offered for each pair
SPREAD = 80                     # least step in height or riser x between two straps of one pair
LOWEST = template.NBAND[0]
HIGHEST = template.PBAND[1] - WIDTH

cache = {}                      # pair geometry moved to x = 0: its straps and their costs


# GRID NODES

def offers(gates, fixed, near, fixed_poly, width):
    """Straps between gate groups of one net in neighbouring gate columns: (left group, right group,
    shapes, cost) for each."""
    found = []
    for left, right in pairs(gates, near):
        for rects, cost in offered(gates[left], gates[right], fixed, near, fixed_poly, width):
            found.append((left, right, rects, cost))
    return found


def column(group):
    centres = {(p.x0 + p.x1) // 2 for p in group.polys}
    return centres.pop() if len(centres) == 1 else None


def pairs(gates, near):
    """Numbers of gate groups of one net whose columns stand side by side, left group first."""
    columns = {(g.x0 + g.x1) // 2 for g in near.gates}
    columns |= {column(g) for g in gates} - {None}
    found_pairs = []
    for first, second in combinations(range(len(gates)), 2):
        if gates[first].net != gates[second].net:
            continue
        # straps are drawn in the lower row only
        if any(template.row_at(p.y0) for p in gates[first].polys + gates[second].polys):
            continue
        a, b = column(gates[first]), column(gates[second])
        if a is None or b is None or a == b:
            continue
        if b < a:
            first, second, a, b = second, first, b, a
        if any(a < x < b for x in columns):
            continue
        found_pairs.append((first, second))
    return found_pairs


def offered(left, right, fixed, near, fixed_poly, width):
    """Strap shapes of the cell's net between two gate groups, with their costs."""
    net = left.net
    origin = min(p.x0 for p in left.polys)
    end = max(p.x1 for p in right.polys)
    low, high = origin - 2 * SPACE, end + 2 * SPACE
    obstacles = [(p, SPACE) for p in fixed_poly if p.net != net]
    obstacles += [(d, tech.rule("poly.4")) for d in near.diffusion]
    reach = Rect("licon1", low, 0, high, template.ROW_HEIGHT)
    obstacles += [(c, tech.rule("licon.11")) for _, c in fixed.near(reach, STEP)]
    own = [p for p in set(fixed_poly) | set(left.polys) | set(right.polys)
           if p.net == net and p.x1 > origin - SPACE and p.x0 < end + SPACE]

    # PAIR GEOMETRY AT X = 0
    moved = [(bare(r, -origin, low, high), space) for r, space in obstacles if r.x1 > low and r.x0 < high]
    key = (tuple(sorted(bare(p, -origin) for p in left.polys)), tuple(sorted(bare(p, -origin) for p in right.polys)),
           tuple(sorted(bare(p, -origin) for p in own)), tuple(sorted(moved)))
    if key not in cache:
        cache[key] = shapes(list(key[0]), list(key[1]), list(key[2]), list(key[3]))

    keep = SPACE // 2
    for rects, cost in cache[key]:
        rects = tuple(Rect("poly", r.x0 + origin, r.y0, r.x1 + origin, r.y1, net) for r in rects)
        if all(keep <= r.x0 and r.x1 <= width - keep for r in rects):
            yield rects, cost


def bare(rect, dx, low=None, high=None):
    """A rectangle moved along x and cut to the window low to high, without its net."""
    x0, x1 = rect.x0 + dx, rect.x1 + dx
    if low is not None:
        x0, x1 = max(x0, low + dx), min(x1, high + dx)
    return Rect(rect.layer, x0, rect.y0, x1, rect.y1)


# STRAP SHAPES

def shapes(left, right, own, obstacles):
    """Legal straps from the left group's poly to the right group's: single runs across the channel
    with a stub from each gate where needed, and runs from each gate joined by a riser between the
    columns. A riser that keeps each run near its own gate leaves the channel's other corners to the
    pads of a crossing net."""
    heights = range(LOWEST, HIGHEST + 1, STEP)
    stubs = {h: (stub(left, h, obstacles), stub(right, h, obstacles)) for h in heights}
    runs = {}
    for h in heights:
        start = min((p.x0 for p in touching(left, h)), default=nearest(left, h).x0)
        stop = max((p.x1 for p in touching(right, h)), default=nearest(right, h).x1)
        walls = blocked(h, h + WIDTH, 0, obstacles)
        runs[h] = (start, stop, reach_right(start, walls), reach_left(stop, walls))

    # SINGLE RUNS
    single = [h for h in heights if None not in stubs[h] and runs[h][2] >= runs[h][1]]
    chosen = [(None, h, h) for h in spread_order(single)]

    # RISERS
    first = max(p.x1 for p in left) + HALF
    last = min(p.x0 for p in right) - HALF
    middle = (first + last) // 2
    hugging, shortest = [], []
    for x in sorted(range(first, last + 1, STEP), key=lambda x: abs(x - middle)):
        walls = blocked(x - HALF, x + HALF, 1, obstacles)
        from_left = [h for h in heights if stubs[h][0] is not None and runs[h][2] >= x + HALF]
        to_right = [h for h in heights if stubs[h][1] is not None and runs[h][3] <= x - HALF]
        for bottom, top in gaps(walls):
            ups = [h for h in from_left if bottom <= h and h + WIDTH <= top]
            downs = [h for h in to_right if bottom <= h and h + WIDTH <= top]
            if not ups or not downs:
                continue
            pair = (min(ups, key=lambda h: hug(left, h)), min(downs, key=lambda h: hug(right, h)))
            if pair[0] != pair[1]:
                strays = [a + b for a, b in zip(hug(left, pair[0]), hug(right, pair[1]))]
                hugging.append((strays, abs(x - middle), x, pair))
            pair = closest(ups, downs)
            if pair is not None:
                shortest.append((abs(pair[0] - pair[1]), abs(x - middle), x, pair))
    chosen += [(x, a, b) for _, _, x, (a, b) in sorted(hugging)]
    if not single:
        chosen += [(x, a, b) for _, _, x, (a, b) in sorted(shortest)]

    straps = []
    for choice in chosen:
        kin = [c for c, _ in straps if (c[0] is None) == (choice[0] is None)]
        if len(kin) == KEPT or any(max(abs(a - b) for a, b in zip(c[1:], choice[1:])) < SPREAD and
                                   (c[0] is None or abs(c[0] - choice[0]) < SPREAD) for c in kin):
            continue
        settled = settle(drawn(choice, runs, stubs), own, obstacles)
        if settled is not None:
            straps.append((choice, settled))
    return [(rects, STRAP_COST + sum(r.area for r in rects) / WIDTH / LENGTH_COST_NM) for _, rects in straps]


def drawn(choice, runs, stubs):
    x, h_left, h_right = choice
    rects = tuple(s for s in (stubs[h_left][0], stubs[h_right][1]) if s is not None and s is not True)
    if x is None:
        return rects + (Rect("poly", runs[h_left][0], h_left, runs[h_right][1], h_left + WIDTH),)
    riser = Rect("poly", x - HALF, min(h_left, h_right), x + HALF, max(h_left, h_right) + WIDTH)
    first = Rect("poly", runs[h_left][0], h_left, x + HALF, h_left + WIDTH)
    second = Rect("poly", x - HALF, h_right, runs[h_right][1], h_right + WIDTH)
    return rects + (first, riser, second)


def touching(group, h):
    return [p for p in group if p.y0 < h + WIDTH and h < p.y1]


def nearest(group, h):
    return min(group, key=lambda p: (max(p.y0 - h - WIDTH, h - p.y1), p.x0, p.y0))


def hug(group, h):
    """How far a run at h strays from the group's nearest poly: its gap, then its centre's offset."""
    poly = nearest(group, h)
    centre = h + HALF
    return (max(poly.y0 - h - WIDTH, h - poly.y1, 0), abs(2 * centre - poly.y0 - poly.y1))


def stub(group, h, obstacles):
    """True where a run at h meets the group's poly itself, the stub that joins it otherwise, and None
    where that stub breaks a rule."""
    if touching(group, h):
        return True
    poly = nearest(group, h)
    if poly.y1 <= h:
        rect = Rect("poly", poly.x0, poly.y1 - STEP, poly.x1, h + WIDTH)
    else:
        rect = Rect("poly", poly.x0, h, poly.x1, poly.y0 + STEP)
    walls = blocked(rect.x0, rect.x1, 1, obstacles)
    return rect if all(rect.y1 <= lo or rect.y0 >= hi for lo, hi in walls) else None


def settle(rects, own, obstacles):
    """The strap with its gaps to its own net's poly filled, or None where any piece breaks a rule.
    Straps carry no licon, so they need no npc and meet no npc rule."""
    rects = list(rects)
    fills = [r for r in close_gaps(rects + own) if r not in rects and r not in own]
    for rect in rects + fills:
        if any(rect.overlaps(o) or rect.distance(o) < space for o, space in obstacles):
            return None
    return tuple(rects + fills)


# CLEARANCES

def clearance(space, across):
    """Least distance along one axis, on the grid, that keeps space from a shape across gap away."""
    need = space * space - across * across
    root = isqrt(need)
    if root * root < need:
        root += 1
    return -(-root // STEP) * STEP


def blocked(low, high, axis, obstacles):
    """Open spans along axis (0 for x, 1 for y) that a strip covering low to high across it may not enter."""
    walls = []
    for rect, space in obstacles:
        start, stop = (rect.x0, rect.x1) if axis == 0 else (rect.y0, rect.y1)
        near, far = (rect.y0, rect.y1) if axis == 0 else (rect.x0, rect.x1)
        across = max(near - high, low - far, 0)
        if across >= space:
            continue
        along = clearance(space, across)
        walls.append((start - along, stop + along))
    return walls


def reach_right(start, walls):
    return min((lo for lo, hi in walls if hi > start), default=float("inf"))


def reach_left(stop, walls):
    return max((hi for lo, hi in walls if lo < stop), default=float("-inf"))


def gaps(walls):
    """Free spans between LOWEST and HIGHEST + WIDTH that a vertical strip may cover."""
    spans = []
    bottom = LOWEST
    for lo, hi in sorted(walls):
        if lo > bottom:
            spans.append((bottom, min(lo, HIGHEST + WIDTH)))
        bottom = max(bottom, hi)
    if bottom < HIGHEST + WIDTH:
        spans.append((bottom, HIGHEST + WIDTH))
    return [(b, t) for b, t in spans if t - b >= WIDTH]


def closest(ups, downs):
    """The two heights, one from each list and unequal, nearest each other."""
    best = None
    for a in ups:
        index = bisect_left(downs, a)
        for b in downs[max(index - 1, 0):index + 2]:
            if b != a and (best is None or abs(a - b) < abs(best[0] - best[1])):
                best = (a, b)
    return best


def spread_order(heights):
    """The lowest, highest and middle heights first, then the rest."""
    if not heights:
        return []
    first = [heights[0], heights[-1], heights[len(heights) // 2]]
    return list(dict.fromkeys(first + heights))
