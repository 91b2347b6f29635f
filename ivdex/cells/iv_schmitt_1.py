from ..router import search
from . import common

NAME = "iv_schmitt_1"
TITLE = "Schmitt-trigger inverter, drive 1."
FUNCTION = {"Y": "!A"}
SITES = 10
WIDEN = 2

# COLUMNS
# Every device is full width, so each band is one run. N2 and P2 have two fingers each, so that a
# halved N2 is still a legal device (doc/schmitt_study.md). The middle column carries N2's VPWR
# drain under P2's VGND drain, and the router takes one of them round by met1.
ORDER = (
    ("Y", "Y"),
    ("XN1", "XP1"),
    ("XN", "XP"),
    ("XN2A", "XP2A"),
    ("VPWR", "VGND"),
    ("XN2B", "XP2B"),
    ("XN", "XP"),
    ("XN0", "XP0"),
    ("VGND", "VPWR"),
)


def build(root=common.ROOT, passes=search.PASSES):
    subckt = common.load_netlist(NAME, root)
    return common.place_and_route(NAME, subckt, ORDER, {"A": "INPUT", "Y": "OUTPUT"}, SITES, WIDEN, passes=passes)
