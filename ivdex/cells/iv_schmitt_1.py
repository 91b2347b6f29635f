from .. import devices, tech, template
from ..devices import Gate
from ..layout import Rect
from . import common

NAME = "iv_schmitt_1"
TITLE = "Schmitt-trigger inverter, drive 1."
FUNCTION = {"Y": "!A"}
SITES = 12

# SIZES
# Every nfet shares one run, so the feedback pair is made weak by its length. N2 has two
# fingers so that a halved N2 is still a legal device. doc/schmitt_study.md has the sizing runs.
N_WIDTH, P_WIDTH = 555, 755
N0_LENGTH, N1_LENGTH, N2_LENGTH = 300, 660, 900
P0_LENGTH, P1_LENGTH, P2_LENGTH = 150, 150, 160

# COLUMNS
# n:  Y | N1 | XN | N2 | VPWR | N2 | XN | N0 | VGND
# p:  Y | P1 | XP |     clear     | VPWR | P0 | XP | P2 | VGND | P2 | XP
# The p band stays clear over N2 so that its VPWR drain rises straight to the rail, and the
# n band stays clear under P2 for its VGND drain.
Y_X = 300
A_X = (770, 3890)
N2_X = (1830, 3010)
P2_X = (4345, 4785)
Y_PAD_X = (1610, 4985)
Y_TRUNK = 1530


def band(kind, width, sequence, name, ends=(None, None)):
    """Diffusion runs from a left-to-right list of nets and gates; None breaks the diffusion."""
    runs, nets, gates = [], [], []
    for item in sequence + [None]:
        if item is None:
            if gates:
                runs.append(devices.diffusion_run(kind[0], kind[1], width, gates, nets, f"{name}{len(runs)}",
                                                  ends if not runs else (None, None)))
            nets, gates = [], []
        elif isinstance(item, Gate):
            gates.append(item)
        else:
            if len(nets) > len(gates):
                raise devices.DeviceError(f"{name}: nets {nets[-1]} and {item} meet with no gate between")
            nets.append(item)
    return runs


def build(root=common.ROOT):
    subckt = common.load_netlist(NAME, root)
    cell = template.new_cell(NAME, SITES)
    template.body_ports(cell)
    template.npc_band(cell)

    # DEVICES
    nfet = ("n", "sky130_fd_pr__nfet_01v8")
    pfet = ("p", "sky130_fd_pr__pfet_01v8")
    n_runs = band(nfet, N_WIDTH, ["Y", Gate(A_X[0], "A", N1_LENGTH), "XN",
                                  Gate(N2_X[0], "Y", N2_LENGTH), "VPWR",
                                  Gate(N2_X[1], "Y", N2_LENGTH), "XN",
                                  Gate(A_X[1], "A", N0_LENGTH), "VGND"], "N")
    p_runs = band(pfet, P_WIDTH, ["Y", Gate(A_X[0], "A", P1_LENGTH), "XP"], "PL", ends=(Y_X, None))
    p_runs += band(pfet, P_WIDTH, ["VPWR", Gate(A_X[1], "A", P0_LENGTH), "XP",
                                   Gate(P2_X[0], "Y", P2_LENGTH), "VGND",
                                   Gate(P2_X[1], "Y", P2_LENGTH), "XP"], "PR")
    runs = n_runs + p_runs
    for run in runs:
        cell.add(*run.shapes)
    terminals = [t for run in runs for t in run.terminals]

    # GATE CONTACTS
    poly = {"n": [], "p": []}
    for run in runs:
        for gate, rect in zip(run.gates, run.poly):
            poly[run.band].append((gate, rect))
    for x in A_X:
        n_gate = next(r for g, r in poly["n"] if g.x == x)
        p_gate = next(r for g, r in poly["p"] if g.x == x)
        shapes, found = devices.gate_column(x, "A", n_gate, p_gate, contact_x=x)
        cell.add(*shapes)
        terminals += found
    pads = []
    for x, side in zip(Y_PAD_X, ("n", "p")):
        contact, terminal = devices.gate_contact(x, "Y")
        devices.check_gate_contact(contact[1])
        gates = [r for g, r in poly[side] if g.net == "Y"]
        cell.add(*contact, *devices.gate_strap(gates, "Y", contact[0]))
        terminals.append(terminal)
        pads.append(terminal.li)

    drains = [t.li for t in terminals if t.net == "Y" and t.where in ("n", "p") and t.x == Y_X]
    fixed = {"A": a_wires(), "Y": y_wires(drains, pads)}
    common.finish(cell, subckt, runs, terminals, {"A": "INPUT", "Y": "OUTPUT"}, fixed)
    return cell


# WIRES

def mcon_pad(x, y, net):
    half = tech.rule("ct.1") // 2
    along, across = tech.rule("m1.5"), tech.rule("m1.4")
    return [Rect("mcon", x - half, y - half, x + half, y + half, net),
            Rect("met1", x - half - along, y - half - across, x + half + along, y + half + across, net)]


def trunk(x0, x1, y, net):
    half = tech.rule("m1.1") // 2
    return Rect("met1", x0, y - half, x1, y + half, net)


def a_wires():
    """Both A contacts, joined on met1 at the contact row's height."""
    y = (template.GATE_CONTACT_Y0 + template.GATE_CONTACT_Y1) // 2
    return mcon_pad(A_X[0], y, "A") + mcon_pad(A_X[1], y, "A") + [trunk(A_X[0], A_X[1], y, "A")]


def y_wires(drains, pads):
    """The drains, the N2 contact raised into the clear p band, and the P2 contact, on one trunk."""
    half = tech.rule("ct.1") // 2
    width = tech.rule("m1.1")
    left, right = pads
    wires = [Rect("li1", Y_X - half, min(d.y1 for d in drains) - half, Y_X + half, max(d.y0 for d in drains) + half, "Y")]
    wires += mcon_pad(Y_X, Y_TRUNK, "Y")
    x = (left.x0 + left.x1) // 2
    wires.append(Rect("li1", x - half, left.y0, x + half, Y_TRUNK + half, "Y"))
    wires += mcon_pad(x, Y_TRUNK, "Y")
    x, y = (right.x0 + right.x1) // 2, (right.y0 + right.y1) // 2
    wires += mcon_pad(x, y, "Y")
    wires.append(Rect("met1", x - width // 2, y, x + width // 2, Y_TRUNK, "Y"))
    wires.append(trunk(Y_X, x + width // 2, Y_TRUNK, "Y"))
    return wires
