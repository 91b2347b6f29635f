from .. import devices, netlist, router, tech, template
from . import common

NAME = "iv_tap_1"
TITLE = "Well and substrate taps; no logic."
SITES = 1
PTAP = (template.RAIL_IMPLANT_HALF + tech.rule("psdm.5b"), template.TAP_PSDM_TOP - tech.rule("psdm.5b"))
NTAP = (template.TAP_NSDM_BOTTOM + tech.rule("nsdm.5b"),
        template.ROW_HEIGHT - template.RAIL_IMPLANT_HALF - tech.rule("nsdm.5b"))


def build(root=common.ROOT):
    subckt = common.load_netlist(NAME, root)
    if subckt.devices or sorted(subckt.ports) != ["VGND", "VPWR"]:
        raise netlist.NetlistError(f"{NAME}: the tap netlist must have ports VGND and VPWR and no devices")
    cell = template.new_cell(NAME, SITES, kind="tap")
    x = template.TRACK_X0
    ptap, bottom = devices.tap("ptap", x, *PTAP, "VGND")
    ntap, top = devices.tap("ntap", x, *NTAP, "VPWR")
    cell.add(*ptap, *ntap)
    devices.check_spacing(cell.shapes, cell.width)
    router.route(cell, [bottom, top], [])
    return cell
