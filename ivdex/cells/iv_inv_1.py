from .. import devices, router, template
from ..devices import Gate
from . import common

NAME = "iv_inv_1"
TITLE = "Inverter, drive 1."
FUNCTION = {"Y": "!A"}
SITES = 3
GATE_X = 810

# Both lengths are set so that the output stays within 10% of its rail with the supply
# sagged to 0.15 V at tt and 25 C and at ss and 100 C. At 0.15 um the pfet leaks the output
# high at ss; a pfet long enough for ss alone (0.30 um) cannot pull high at tt.
N_WIDTH, N_LENGTH = 555, 200
P_WIDTH, P_LENGTH = 755, 220


def build(root=common.ROOT):
    subckt = common.load_netlist(NAME, root)
    cell = template.new_cell(NAME, SITES)
    template.body_ports(cell)
    template.npc_band(cell)

    n = devices.diffusion_run("n", "sky130_fd_pr__nfet_01v8", N_WIDTH, [Gate(GATE_X, "A", N_LENGTH)],
                              ["VGND", "Y"], name="N")
    p = devices.diffusion_run("p", "sky130_fd_pr__pfet_01v8", P_WIDTH, [Gate(GATE_X, "A", P_LENGTH)],
                              ["VPWR", "Y"], name="P")
    cell.add(*n.shapes, *p.shapes)
    column = devices.gate_column(GATE_X, "A", n.poly[0], p.poly[0])
    cell.add(*column)

    gate = router.GateGroup("A", (n.poly[0], p.poly[0], *column))
    common.finish(cell, subckt, [n, p], n.terminals + p.terminals, {"A": "INPUT", "Y": "OUTPUT"}, [gate])
    return cell
