from pathlib import Path

from .. import columns, devices, netlist, router, template
from ..layout import Label, Port

ROOT = Path(__file__).resolve().parents[2]
BODY = {"n": "VNB", "p": "VPB"}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def load_netlist(name, root=ROOT):
    return netlist.load(Path(root) / "cells" / f"{name}.cdl", name)


def drawn_transistors(runs):
    found, placeholders = [], set()
    for run in runs:
        nets = list(run.nets)
        for index, net in enumerate(nets):
            if net is None:
                nets[index] = f"{netlist.UNCONTACTED}{run.name}.{index}"
                if nets[index] in placeholders:
                    raise netlist.NetlistError(f"two runs are named {run.name!r}, so their uncontacted nodes "
                                               "cannot be told apart")
                placeholders.add(nets[index])
        for index, (name, _, gate, _, kind, width, length) in enumerate(run.transistors()):
            found.append(netlist.Transistor(name, nets[index + 1], gate, nets[index], BODY[run.band],
                                            kind, width, length))
    return found


def signal_ports(subckt):
    return [p for p in subckt.ports if p not in SUPPLIES]


def finish(cell, subckt, runs, terminals, directions, gates=(), **options):
    """Check the devices against the netlist, route, and label the signal pins."""
    netlist.compare(subckt, drawn_transistors(runs))
    devices.check_spacing(cell.shapes, cell.width)
    ports = signal_ports(subckt)
    if sorted(ports) != sorted(directions):
        raise netlist.NetlistError(f"{cell.name}: netlist ports {ports} differ from the generator's {sorted(directions)}")
    routed = router.route(cell, terminals, ports, gates, **options)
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


def place_and_route(name, subckt, order, directions, sites, widen, **options):
    """Draw the columns of order at sites and route them; where no wiring is found within the
    router's passes, widen the cell by one site at a time, widen times at most."""
    failures = []
    for width in range(sites, sites + widen + 1):
        placed = columns.place(name, subckt, order, width)
        try:
            finish(placed.cell, subckt, placed.runs, placed.terminals, directions, placed.gates, **options)
        except router.NotConverged as error:
            failures.append(str(error))
            continue
        return placed.cell
    raise router.RoutingError(f"{name}: no wiring found at any width from {sites} to {sites + widen} sites; "
                              + failures[-1])
