import gdstk

from .. import tech
from ..layout import Rect, connected, covered, gap_box, subtract
from .grid import MERGING, SPACING

WIDTH = {"li1": tech.rule("li.1"), "met1": tech.rule("m1.1"), "poly": tech.rule("poly.1a"),
         "npc": tech.rule("npc.1"), "psdm": tech.rule("psdm.2")}
AREA = {"li1": tech.rule("li.6"), "met1": tech.rule("m1.6")}
CHECKED = ("li1", "met1", "mcon", "poly", "licon1", "npc", "psdm")
RULE_SPACING = dict(SPACING, psdm=tech.rule("psdm.1"))


def hull(first, second, net):
    return Rect(first.layer, min(first.x0, second.x0), min(first.y0, second.y0),
                max(first.x1, second.x1), max(first.y1, second.y1), net)


def wires(grid, routes):
    """Shapes of every routed net, tagged with the node that drew each one."""
    drawn = []
    for net, route in sorted(routes.items()):
        joined = set()
        for first, second in route.edges:
            a, b = grid.nodes[first], grid.nodes[second]
            if a.kind == b.kind and a.kind in ("li1", "met1"):
                drawn.append((first, hull(a.shapes[0], b.shapes[0], net)))
                joined |= {first, second}
        for node in route.nodes:
            item = grid.nodes[node]
            if item.kind in ("li1", "met1") and node not in joined:
                drawn.append((node, item.shapes[0].on(item.kind, net)))
            elif item.kind in ("via", "contact", "strap"):
                drawn += [(node, shape.on(shape.layer, None if shape.layer in MERGING else net)) for shape in item.shapes]
    return merge(drawn)


def with_cuts(shapes):
    """Shapes with every psdm cut-out taken out of the psdm, which is then drawn in rectangles."""
    cuts = [r for r in shapes if r.layer == "psdm.cut"]
    kept = [r for r in shapes if r.layer != "psdm.cut"]
    if not cuts:
        return kept
    out = [r for r in kept if r.layer != "psdm"]
    for rect in [r for r in kept if r.layer == "psdm"]:
        pieces = [(rect.x0, rect.y0, rect.x1, rect.y1)]
        for cut in cuts:
            pieces = [part for piece in pieces for part in subtract(piece, cut)]
        out += [Rect("psdm", *piece, rect.net) for piece in pieces]
    return out


def merge(drawn):
    """Join collinear pieces of one net into longer rectangles, keeping one tag for each."""
    others = [(node, rect) for node, rect in drawn if rect.layer not in ("li1", "met1")]
    wires = [(node, rect) for node, rect in drawn if rect.layer in ("li1", "met1")]
    return sorted(set(others), key=order) + _merge(_merge(wires, across=True), across=False)


def order(item):
    node, rect = item
    return (rect.layer, str(rect.net), rect.x0, rect.y0, rect.x1, rect.y1, node)


def _merge(drawn, across):
    out = []
    keyed = {}
    for node, rect in drawn:
        if across:
            keyed.setdefault((rect.layer, str(rect.net), rect.y0, rect.y1), []).append((rect.x0, rect.x1, node, rect.net))
        else:
            keyed.setdefault((rect.layer, str(rect.net), rect.x0, rect.x1), []).append((rect.y0, rect.y1, node, rect.net))
    for (layer, _, low, high), spans in sorted(keyed.items()):
        spans.sort(key=lambda span: span[:3])
        start, end, node, net = spans[0]
        for first, last, other, _ in spans[1:]:
            if first <= end:
                end = max(end, last)
                continue
            out.append((node, _rect(layer, start, end, low, high, net, across)))
            start, end, node = first, last, other
        out.append((node, _rect(layer, start, end, low, high, net, across)))
    return sorted(out, key=order)


def _rect(layer, start, end, low, high, net, across):
    return Rect(layer, start, low, end, high, net) if across else Rect(layer, low, start, high, end, net)


# RULE CHECK

def problems(shapes):
    """(layer, first, second, reason) for every pair of shapes that breaks spacing, notch, neck or
    short rules, and every piece under its least area. Shapes of one net that touch form one piece."""
    found = []
    for layer in CHECKED:
        rects = [r for r in shapes if r.layer == layer]
        groups = connected(rects)
        space = RULE_SPACING[layer]
        width = WIDTH.get(layer)
        members = {}
        for rect in rects:
            members.setdefault(groups[id(rect)], []).append(rect)
        for group in members.values():
            if width:
                for rect in group:
                    if min(rect.width, rect.height) < width and narrow(rect, width, group):
                        found.append((layer, rect, rect, f"narrower than {tech.um(width):.3f} um"))
            nets = {r.net for r in group if r.net is not None}
            if len(nets) > 1:
                found.append((layer, group[0], group[-1], f"short between {', '.join(sorted(nets))}"))
            if layer in AREA and nets:
                area = sum(p.area() for p in gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in group],
                                                          [], "or"))
                if area < AREA[layer]:
                    found.append((layer, group[0], group[0], f"area {area / 1e6:.4f} um2"))
        ordered = sorted(rects, key=lambda r: (r.x0, r.y0, r.x1, r.y1, str(r.net)))
        for index, first in enumerate(ordered):
            for second in ordered[index + 1:]:
                if second.x0 - first.x1 >= space:
                    break
                distance = first.distance(second)
                same = groups[id(first)] == groups[id(second)]
                if distance >= space:
                    continue
                if layer in ("mcon", "licon1"):
                    if first != second:
                        found.append((layer, first, second, f"cuts {tech.um(distance):.3f} um apart"))
                elif not same:
                    found.append((layer, first, second, f"{tech.um(distance):.3f} um apart"))
                elif distance > 0 and not covered(gap_box(first, second), members[groups[id(first)]]):
                    found.append((layer, first, second, f"notch {tech.um(distance):.3f} um"))
                elif distance == 0 and width and neck(first, second, width, members[groups[id(first)]]):
                    found.append((layer, first, second, "neck narrower than the least width"))
    return found


def narrow(rect, width, group):
    """A rectangle under the least width that no other piece widens to it."""
    if rect.width < width:
        boxes = [(x0, rect.y0, x0 + width, rect.y1) for x0 in (rect.x0, rect.x1 - width)]
    else:
        boxes = [(rect.x0, y0, rect.x1, y0 + width) for y0 in (rect.y0, rect.y1 - width)]
    return not any(covered(box, group) for box in boxes)


def neck(first, second, width, group):
    """Two touching pieces whose junction is narrower than width and that nothing else widens."""
    x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
    y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
    if x1 - x0 >= width or y1 - y0 >= width:
        return False
    if first.contains(second) or second.contains(first):
        return False
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    half = width // 2
    for box in ((cx - half, y0 - half, cx + half, y1 + half), (x0 - half, cy - half, x1 + half, cy + half)):
        if covered(box, group):
            return False
    return True


def clear(fill, shapes):
    """A fill keeps the spacing rule from every shape of another net."""
    space = SPACING[fill.layer]
    return not any(r.layer == fill.layer and r.net != fill.net and r.distance(fill) < space for r in shapes)


def fill_necks(shapes, fixed):
    """A least-width square where two pieces of one net overlap in a junction narrower than the rule."""
    added = []
    every = fixed + shapes
    for layer in ("li1", "met1"):
        width = WIDTH[layer]
        for first in [r for r in shapes if r.layer == layer]:
            for second in [r for r in every if r.layer == layer and r.net == first.net and r is not first]:
                if first.distance(second) > 0:
                    continue
                group = [r for r in every + added if r.layer == layer and r.net == first.net]
                if not neck(first, second, width, group):
                    continue
                box = hull(first, second, first.net)
                for x0 in (first.x0, first.x1 - width, second.x0, second.x1 - width):
                    for y0 in (first.y0, first.y1 - width, second.y0, second.y1 - width):
                        square = Rect(layer, x0, y0, x0 + width, y0 + width, first.net)
                        if not box.contains(square):
                            continue
                        trial = group + [square]
                        if not neck(first, square, width, trial) and not neck(square, second, width, trial) \
                                and square.touches(first) and square.touches(second) and clear(square, every + added):
                            added.append(square)
                            break
                    else:
                        continue
                    break
    return added


def fill_notches(shapes, fixed):
    """Fill each gap between two pieces of one net that is narrower than the spacing rule."""
    added = []
    every = fixed + shapes
    for layer in ("li1", "met1"):
        space = SPACING[layer]
        for first_index, first in enumerate(shapes):
            if first.layer != layer:
                continue
            for second in every:
                if second is first or second.layer != layer or second.net != first.net:
                    continue
                distance = first.distance(second)
                if 0 < distance < space:
                    x0, y0, x1, y1 = gap_box(first, second)
                    wide = min(x1 - x0, y1 - y0) > 0 and max(x1 - x0, y1 - y0) >= WIDTH[layer]
                    box = Rect(layer, x0, y0, x1, y1, first.net) if wide else None
                    if box is not None and not covered((x0, y0, x1, y1), [r for r in every + added
                                                                          if r.layer == layer and r.net == first.net]) \
                            and clear(box, every + added):
                        added.append(box)
    return added
