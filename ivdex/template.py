from . import tech
from .layout import Cell, Label, Port, Rect

ROW_HEIGHT = 2380
SITE_WIDTH = 460
SITE_NAME = "unitiv"
DOUBLE_SITE_NAME = "unitivdbl"     # two rows, the upper one flipped

RAIL_HALF = 240                 # met1 rails 0.48 um wide, centred on the cell edges
LI_RAIL_HALF = tech.rule("li.1") // 2
NWELL_Y0 = 1190
WELL_OVERHANG = 190

NBAND = (235, 790)
PBAND = (1390, 2145)
CHANNEL = (NBAND[1], PBAND[0])

MET1_TRACKS = (510, 850, 1190, 1530, 1870)
TRACK_X0 = 230                  # li1 and met2 x tracks of the block lie on site centres
TRACK_PITCH_X = 460
MET1_X0 = 170                   # the block's met1 tracks, which cross the row every 0.34 um
MET1_PITCH = 340
# abutted cells stay clean
EDGE_KEEP = {"li1": tech.rule("li.3") // 2, "met1": tech.rule("m1.2") // 2, "mcon": tech.rule("ct.2") // 2,
             "poly": tech.rule("poly.2") // 2, "licon1": tech.rule("licon.2") // 2, "npc": tech.rule("npc.2") // 2}

# poly contacts sit licon.14 above the n band and at least licon.9 below psdm
GATE_CONTACT_Y0 = NBAND[1] + tech.rule("licon.14")
GATE_CONTACT_Y1 = GATE_CONTACT_Y0 + tech.rule("licon.1")

# IMPLANTS
# Logic cells carry nsdm up to NSDM_TOP and psdm from PSDM_BOTTOM. The tap cell keeps its
# opposite implants a full nsdm.1 / psdm.1 spacing away from those edges, so that it abuts any logic cell.
NSDM_TOP = NBAND[1] + tech.rule("nsdm.5a")
PSDM_BOTTOM = PBAND[0] - tech.rule("psdm.5a")
RAIL_IMPLANT_HALF = 190
TAP_PSDM_TOP = PSDM_BOTTOM - tech.rule("psdm.1")
TAP_NSDM_BOTTOM = NSDM_TOP + tech.rule("nsdm.1")

NPC_BAND = (GATE_CONTACT_Y0 - tech.rule("npc.5"), GATE_CONTACT_Y1 + tech.rule("npc.5"))


class TemplateError(ValueError):
    pass


def channel_holds_contact(n_top, p_bottom):
    """A poly contact between the bands needs licon.14 + licon.1 + licon.9 + psdm.5a."""
    need = tech.rule("licon.14") + tech.rule("licon.1") + tech.rule("licon.9") + tech.rule("psdm.5a")
    return p_bottom - n_top >= need


if not channel_holds_contact(*CHANNEL):
    raise TemplateError("the gate channel cannot hold a poly contact (licon.14, licon.9, psdm.5a)")
if ROW_HEIGHT % 340:
    raise TemplateError("row height is not a whole number of met1 tracks")


def new_cell(name, sites, kind="logic", rows=1):
    """A cell one row high, or two with the upper row flipped so that both share the VPWR rail
    and one n-well."""
    if sites < 1 or int(sites) != sites:
        raise TemplateError(f"{name}: width must be a whole number of sites, not {sites}")
    if rows not in (1, 2):
        raise TemplateError(f"{name}: a cell is one or two rows high, not {rows}")
    if rows == 2 and kind != "logic":
        raise TemplateError(f"{name}: only logic cells are two rows high")
    width = sites * SITE_WIDTH
    cell = Cell(name, width, rows * ROW_HEIGHT)
    _rails(cell)
    _wells(cell)
    _implants(cell, kind)
    cell.add(Rect("areaid.standardc", 0, 0, width, cell.height),
             Rect("prBoundary", 0, 0, width, cell.height))
    return cell


def rows_of(cell):
    return cell.height // ROW_HEIGHT


def flip(rect):
    """A shape of the lower row moved into the upper row of a two-row cell, mirrored about the middle rail."""
    top = 2 * ROW_HEIGHT
    return Rect(rect.layer, rect.x0, top - rect.y1, rect.x1, top - rect.y0, rect.net)


def row_at(y):
    """The cell row, from the bottom, that a height lies in."""
    return y // ROW_HEIGHT


def met1_rows(height=ROW_HEIGHT):
    """The block's met1 rows inside each row of a cell one or two rows high, bottom to top."""
    rows = [MET1_TRACKS, tuple(2 * ROW_HEIGHT - y for y in reversed(MET1_TRACKS))]
    return rows[:height // ROW_HEIGHT]


def met1_tracks(height=ROW_HEIGHT):
    """The block's met1 rows inside a cell, bottom to top."""
    return tuple(y for row in met1_rows(height) for y in row)


def track_xs(width):
    return list(range(TRACK_X0, width, TRACK_PITCH_X))


def access_xs(width):
    """x of the block's pin access points: its li1 tracks and its met1 tracks across the row."""
    return sorted(set(track_xs(width)) | set(range(MET1_X0, width, MET1_PITCH)))


def _rails(cell):
    width, top = cell.width, cell.height
    rails = (("VGND", 0), ("VPWR", ROW_HEIGHT), ("VGND", 2 * ROW_HEIGHT))[:top // ROW_HEIGHT + 1]
    for net, y in rails:
        cell.add(Rect("met1", 0, y - RAIL_HALF, width, y + RAIL_HALF, net),
                 Rect("li1", 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF, net),
                 Rect("met1.pin", 0, y - RAIL_HALF, width, y + RAIL_HALF, net))
        half = tech.rule("ct.1") // 2
        for x in track_xs(width):
            cell.add(Rect("mcon", x - half, y - half, x + half, y + half, net))
        cell.labels.append(Label("met1.label", width // 2, y, net))
    # one port each, although a two-row cell has two VGND rails that the block joins
    cell.ports += [Port("VGND", "INOUT", "GROUND"), Port("VPWR", "INOUT", "POWER")]


def _wells(cell):
    top = cell.height + WELL_OVERHANG if cell.height == ROW_HEIGHT else cell.height - NWELL_Y0
    cell.add(Rect("nwell", -WELL_OVERHANG, NWELL_Y0, cell.width + WELL_OVERHANG, top, "VPB"))


def _implants(cell, kind):
    width, top = cell.width, cell.height
    if kind == "logic" and top == 2 * ROW_HEIGHT:
        cell.add(Rect("nsdm", 0, -RAIL_IMPLANT_HALF, width, NSDM_TOP),
                 Rect("psdm", 0, PSDM_BOTTOM, width, top - PSDM_BOTTOM),
                 Rect("nsdm", 0, top - NSDM_TOP, width, top + RAIL_IMPLANT_HALF))
    elif kind == "logic":
        cell.add(Rect("nsdm", 0, -RAIL_IMPLANT_HALF, width, NSDM_TOP),
                 Rect("psdm", 0, PSDM_BOTTOM, width, top + RAIL_IMPLANT_HALF))
    elif kind == "tap":
        cell.add(Rect("nsdm", 0, -RAIL_IMPLANT_HALF, width, RAIL_IMPLANT_HALF),
                 Rect("psdm", 0, RAIL_IMPLANT_HALF, width, TAP_PSDM_TOP),
                 Rect("nsdm", 0, TAP_NSDM_BOTTOM, width, top - RAIL_IMPLANT_HALF),
                 Rect("psdm", 0, top - RAIL_IMPLANT_HALF, width, top + RAIL_IMPLANT_HALF))
    else:
        raise TemplateError(f"unknown cell kind {kind!r}")


def body_ports(cell):
    """Label the well and substrate as VPB and VNB, as the kit's cells do."""
    x = TRACK_X0
    well = ROW_HEIGHT                   # the n-well's rail, the top or the middle one
    cell.labels += [Label("nwell.label", x, well, "VPB"), Label("pwell.label", x, 0, "VNB")]
    half = tech.rule("ct.1") // 2
    cell.add(Rect("nwell.pin", x - half, well - half, x + half, well + half, "VPB"),
             Rect("pwell.pin", x - half, -half, x + half, half, "VNB"))
    cell.ports += [Port("VNB", "INOUT", "GROUND"), Port("VPB", "INOUT", "POWER")]


def npc_band(cell):
    band = Rect("npc", 0, NPC_BAND[0], cell.width, NPC_BAND[1])
    cell.add(band)
    if rows_of(cell) == 2:
        cell.add(flip(band))
