from dataclasses import dataclass, field

from . import columns, devices, tech, template

SUPPLIES = ("VGND", "VPWR")
OWN_RAIL = {"n": "VGND", "p": "VPWR"}


@dataclass
class Column:
    line: int                   # index into the order, comments left out
    gate: bool
    density: int
    met1: int                   # met1 rows free of drop pads
    li1: int                    # channel li1 tracks free of joins and gate contacts
    crossing: list = field(default_factory=list)
    poly: list = field(default_factory=list)      # nets crossing in a poly strap
    joined: bool = False                          # one net contacted in both bands
    supplies: list = field(default_factory=list)  # bands holding the other band's rail
    row: int = 0                                  # the row of a two-row order, from the bottom

    @property
    def capacity(self):
        return self.met1 + self.li1

    @property
    def margin(self):
        return self.capacity - self.density


def met1_rows(off_grid=False):
    """Horizontal met1 rows between the rails: the block's rows, or off the grid as many as m1.1 and m1.2 allow."""
    if not off_grid:
        return len(template.MET1_TRACKS)
    low = template.RAIL_HALF + tech.rule("m1.2")
    high = template.ROW_HEIGHT - template.RAIL_HALF - tech.rule("m1.2")
    return (high - low - tech.rule("m1.1")) // (tech.rule("m1.1") + tech.rule("m1.2")) + 1


def contact_li1(band, width):
    """The y range of the li1 that a diffusion contact of a device width wide draws."""
    if band == "n":
        y0, y1 = template.NBAND[0], template.NBAND[0] + width
    else:
        y0, y1 = template.PBAND[1] - width, template.PBAND[1]
    spans = devices._licon_column(y0, y1, *devices.CONTACT_LI1)
    return spans[0][0] - tech.rule("li.5"), spans[-1][1] + tech.rule("li.5")


def channel_tracks(n_width=None, p_width=None):
    """li1 wires, li.1 wide and li.3 apart, that fit between the n and p diffusion contacts. A band
    without a device is taken as full, so that the count never grows where a band is empty."""
    n_width = n_width or template.NBAND[1] - template.NBAND[0]
    p_width = p_width or template.PBAND[1] - template.PBAND[0]
    room = contact_li1("p", p_width)[0] - contact_li1("n", n_width)[1] - 2 * tech.rule("li.3")
    if room < tech.rule("li.1"):
        return 0
    return (room - tech.rule("li.1")) // (tech.rule("li.1") + tech.rule("li.3")) + 1


@dataclass(frozen=True)
class Crossing:
    """Poly of a net over a p band with no device, contacted in the row's channel like a gate."""
    gate: str
    w: int = None


def terminals(bands, row=None):
    """Lines at which each net has a terminal, and the items of every line by band kind (n or p),
    in every band or in one row's bands. A crossing under the middle rail is a terminal of its net
    in the row that it enters."""
    found, items = {}, {}
    for band, runs in bands.items():
        if row is not None and columns.band_row(band) != row:
            continue
        kind = columns.band_kind(band)
        for run in runs:
            for line, item in run:
                items[line, kind] = item
                if isinstance(item, str):
                    if not item.startswith(columns.UNCONTACTED):
                        found.setdefault(item, set()).add(line)
                else:
                    found.setdefault(item.gate, set()).add(line)
    for (line, band), net in bands.crossings.items():
        if row is None or columns.band_row(band) == row:
            items[line, columns.band_kind(band)] = Crossing(net)
            found.setdefault(net, set()).add(line)
    return found, items


def count(subckt, lines, off_grid=False, straps=()):
    """Density and capacity of every line of a column order, row by row. straps holds (net, first,
    last) for a gate net joined in poly from gate line first to gate line last in the lower row."""
    bands = columns.runs_of(lines, subckt)
    result = []
    for row in range(len(bands.names) // 2):
        result += count_row(bands, lines, row, off_grid, straps if row == 0 else ())
    return result


def count_row(bands, lines, row, off_grid, straps):
    found, items = terminals(bands, row)
    rows = met1_rows(off_grid)
    for net, first, last in straps:
        if not {first, last} <= found.get(net, set()) or first % 2 == 0 or last % 2 == 0:
            raise columns.OrderError(f"a strap of {net} must join two of its gate lines, not {first + 1} and {last + 1}")

    result = []
    for line in range(len(lines)):
        here = {band: items.get((line, band)) for band in "np"}
        gate = line % 2 == 1
        crossing, poly, supplies, joined = [], [], [], False
        for net, places in sorted(found.items()):
            if net in SUPPLIES or line in places or not (min(places) < line < max(places)):
                continue
            if any(net == strap and first < line < last for strap, first, last in straps):
                poly.append(net)
            else:
                crossing.append(net)

        # CHANNEL LI1
        widths = {}
        for band in "np":
            near = [items.get((other, band)) for other in (line - 1, line, line + 1)]
            sizes = [item.w for item in near if item is not None and not isinstance(item, str) and item.w]
            widths[band] = max(sizes) if sizes else None
        li1 = channel_tracks(widths["n"], widths["p"])
        met1 = rows
        if gate:
            li1 -= len({item.gate for item in here.values() if item is not None})
        else:
            contacted = {band: item for band, item in here.items()
                         if item is not None and not item.startswith(columns.UNCONTACTED)}
            joined = len(contacted) == 2 and contacted["n"] == contacted["p"]
            supplies = [band for band, item in sorted(contacted.items()) if item in SUPPLIES and item != OWN_RAIL[band]]
            if joined or supplies:
                li1 = 0

            # MET1 DROPS
            # a joined net leaves in the li1 of its own join, which already takes the channel
            if not joined:
                met1 -= len({item for item in contacted.values() if item not in SUPPLIES and found[item] - {line}})
        result.append(Column(line, gate, len(crossing), max(met1, 0), max(li1, 0), crossing, poly,
                             joined, supplies, row))
    return result


# ORDER SUMMARY

def long_nets(counted):
    """The most nets that pass over one line without a terminal there."""
    return max(column.density for column in counted)


def joins(counted):
    """Diffusion lines where one net is contacted in both bands."""
    return sum(column.joined for column in counted)


def crossings(counted):
    """Supply contacts in the band opposite their own rail, two on a line that holds both."""
    return sum(len(column.supplies) for column in counted)


def rail_crossings(bands):
    """Gate lines at which a net passes under the middle rail: (line, net, kind), where kind is gate
    for a gate line that continues into the other row and diffusion for a net that crosses on poly
    over a break in both p bands."""
    found = []
    for line in sorted({line for line, _ in bands.crossings} | {line for band in ("p", "p2") if band in bands
                                                                for run in bands[band] for line, _ in run[1::2]}):
        net = columns.rail_net(bands, line)
        if net is not None:
            crossing = (line, "p") in bands.crossings and (line, "p2") in bands.crossings
            found.append((line, net, "diffusion" if crossing else "gate"))
    return found


def crossing_breaks(bands):
    """Breaks in the p bands that the crossings take: one for each crossing item."""
    return len(bands.crossings)


def tightest(counted):
    """The columns with the least margin, the densest of them first."""
    if not counted:
        raise ValueError("no columns to rank")
    least = min(column.margin for column in counted)
    return sorted((column for column in counted if column.margin == least), key=lambda c: (-c.density, c.line))
