KIT = "sky130A"
KNOWN_KITS = ("sky130A",)

GRID_NM = 5

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

# RULES
# Named as in the kit's periphery DRC manual, in um (areas in um2). The generators work in
# integer nanometres on the 5 nm grid.
RULES = {
    "difftap.1": (0.15, "min width of diff or tap"),
    "difftap.2": (0.42, "min width of diff forming a transistor"),
    "difftap.2.sc": (0.36, "min nfet width inside areaid.standardc (special_nfet_01v8)"),
    "difftap.3": (0.27, "min spacing of diff or tap"),
    "difftap.8": (0.18, "min enclosure of p-diff by nwell"),
    "difftap.9": (0.34, "min spacing of n-diff to nwell"),
    "difftap.10": (0.18, "min enclosure of n-tap by nwell"),
    "difftap.11": (0.13, "min spacing of p-tap to nwell"),
    "nwell.1": (0.84, "min nwell width"),
    "nwell.2a": (1.27, "min nwell spacing"),
    "poly.1a": (0.15, "min poly width (channel length)"),
    "poly.2": (0.21, "min poly spacing"),
    "poly.4": (0.075, "min spacing of field poly to diff"),
    "poly.7": (0.25, "min extension of diff beyond gate"),
    "poly.8": (0.13, "min extension of poly beyond diff (endcap)"),
    "licon.1": (0.17, "licon size, exact"),
    "licon.2": (0.17, "min licon spacing"),
    "licon.5a": (0.04, "min enclosure of diff licon by diff"),
    "licon.7": (0.12, "min enclosure of tap licon by tap, in one direction"),
    "licon.8": (0.05, "min enclosure of poly licon by poly"),
    "licon.8a": (0.08, "min enclosure of poly licon by poly, in one direction"),
    "licon.9": (0.11, "min spacing of poly licon to psdm"),
    "licon.11": (0.055, "min spacing of diff licon to gate"),
    "licon.14": (0.19, "min spacing of poly licon to diff"),
    "npc.1": (0.27, "min npc width"),
    "npc.2": (0.27, "min npc spacing"),
    "npc.5": (0.10, "min enclosure of poly licon by npc"),
    "npc.4": (0.09, "min spacing of npc to gate"),
    "nsdm.1": (0.38, "min nsdm spacing"),
    "nsdm.2": (0.38, "min nsdm width"),
    "nsdm.5a": (0.125, "min enclosure of n-diff by nsdm"),
    "nsdm.5b": (0.125, "min enclosure of n-tap by nsdm"),
    "psdm.1": (0.38, "min psdm spacing"),
    "psdm.2": (0.38, "min psdm width"),
    "psdm.5a": (0.125, "min enclosure of p-diff by psdm"),
    "psdm.5b": (0.125, "min enclosure of p-tap by psdm"),
    "tap.area": (0.07011, "min tap area in um2 (nsd.10b, psd.10b)"),
    "li.1": (0.17, "min li1 width"),
    "li.3": (0.17, "min li1 spacing"),
    "li.5": (0.08, "min enclosure of licon by li1 on one of each pair of adjacent sides"),
    "li.6": (0.0561, "min li1 area in um2"),
    "ct.1": (0.17, "mcon size, exact"),
    "ct.2": (0.19, "min mcon spacing"),
    "m1.1": (0.14, "min met1 width"),
    "m1.2": (0.14, "min met1 spacing"),
    "m1.4": (0.03, "min enclosure of mcon by met1"),
    "m1.5": (0.06, "min enclosure of mcon by met1 on one of each pair of adjacent sides"),
    "m1.6": (0.083, "min met1 area in um2"),
}


class TechError(ValueError):
    pass


def check_kit(name):
    if name not in KNOWN_KITS:
        raise TechError(f"kit {name!r} is not supported; ivdex draws for {', '.join(KNOWN_KITS)}")
    return name


def um(nm):
    return nm / 1000.0


def nm(value_um):
    """Convert um to integer nm, refusing a value off the 5 nm grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise TechError(f"{value_um} um is off the {GRID_NM} nm grid")
    return value


def rule(name):
    """Rule value in nm (lengths) or nm2 (areas)."""
    try:
        value, _ = RULES[name]
    except KeyError:
        raise TechError(f"no rule named {name!r} in tech") from None
    if name.endswith(".area") or name in ("li.6", "m1.6"):
        return round(value * 1e6)
    return nm(value)


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise TechError(f"no layer named {name!r} in tech") from None
