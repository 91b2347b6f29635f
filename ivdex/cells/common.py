from pathlib import Path

from .. import devices, netlist, router
from ..layout import Label, Port

ROOT = Path(__file__).resolve().parents[2]
BODY = {"n": "VNB", "p": "VPB"}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def load_netlist(name, root=ROOT):
    return netlist.load(Path(root) / "cells" / f"{name}.cdl", name)


def drawn_transistors(runs):
    found = []
    for run in runs:
        for name, drain, gate, source, kind, width, length in run.transistors():
            found.append(netlist.Transistor(name, drain, gate, source, BODY[run.band], kind, width, length))
    return found


def signal_ports(subckt):
    return [p for p in subckt.ports if p not in SUPPLIES]


def finish(cell, subckt, runs, terminals, directions, fixed=None):
    """Check the devices against the netlist, route, and label the signal pins."""
    netlist.compare(subckt, drawn_transistors(runs))
    devices.check_spacing(cell.shapes, cell.width)
    ports = signal_ports(subckt)
    if sorted(ports) != sorted(directions):
        raise netlist.NetlistError(f"{cell.name}: netlist ports {ports} differ from the generator's {sorted(directions)}")
    routed = router.route(cell, terminals, ports, fixed)
    for port in ports:
        point = routed.access_points(port)[0]
        cell.labels.append(Label("li1.label", point.x, point.y, port))
        for rect in cell.on("li1", port):
            cell.add(rect.on("li1.pin"))
        cell.ports.append(Port(port, directions[port], "SIGNAL"))
    missing = set(subckt.ports) - {p.name for p in cell.ports}
    if missing:
        raise netlist.NetlistError(f"{cell.name}: layout has no port {sorted(missing)}")
    return routed
