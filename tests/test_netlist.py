import shutil
from pathlib import Path

import pytest

from ivdex import cells, devices, netlist
from ivdex.cells import common
from ivdex.devices import Gate
from ivdex.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_inverter_netlist():
    subckt = netlist.load(ROOT / "cells" / "iv_inv_1.cdl", "iv_inv_1")
    assert subckt.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted((d.model, d.w, d.l) for d in subckt.devices) == [
        ("sky130_fd_pr__nfet_01v8", 555, 200), ("sky130_fd_pr__pfet_01v8", 755, 220)]


def test_continuation_units_and_short_model_names():
    subckt = netlist.load(CASES / "continued.cdl", "iv_inv_1")
    assert sorted((d.model, d.w, d.l) for d in subckt.devices) == [
        ("sky130_fd_pr__nfet_01v8", 555, 200), ("sky130_fd_pr__pfet_01v8", 755, 220)]


@pytest.mark.parametrize("case, message", [
    ("garbled_four_nodes.cdl", "drain, gate, source, body and model"),
    ("garbled_size.cdl", "cannot read the size"),
    ("no_ends.cdl", "has no .ENDS"),
    ("unknown_model.cdl", "unknown device model"),
    ("stray_text.cdl", "cannot read"),
    ("off_grid.cdl", "off the 5 nm grid"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        netlist.parse(tmp_path / "iv_inv_1.cdl")


def test_missing_subckt_fails():
    with pytest.raises(NetlistError, match="no .SUBCKT named iv_nand2_1"):
        netlist.load(ROOT / "cells" / "iv_inv_1.cdl", "iv_nand2_1")


def project_with(tmp_path, case):
    (tmp_path / "cells").mkdir()
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "cells" / "iv_inv_1.cdl")
    return tmp_path


def test_generator_fails_on_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="iv_inv_1.cdl is missing"):
        cells.build("iv_inv_1", project_with(tmp_path, None))


def test_generator_fails_on_garbled_netlist(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the size"):
        cells.build("iv_inv_1", project_with(tmp_path, "garbled_size.cdl"))


def test_generator_fails_when_layout_and_netlist_differ(tmp_path):
    with pytest.raises(NetlistError, match="layout differs from its netlist"):
        cells.build("iv_inv_1", project_with(tmp_path, "wrong_length.cdl"))


# UNCONTACTED NODES

NFET = "sky130_fd_pr__nfet_01v8"


def stack(name, first, second, x=600, inner=None):
    return devices.diffusion_run("n", NFET, 555, [Gate(x, first), Gate(x + 480, second)], ["VGND", inner, "Y"], name)


def single(name, gate, drain, x=2400):
    return devices.diffusion_run("n", NFET, 555, [Gate(x, gate)], ["VGND", drain], name)


LAYOUTS = {
    "stack": lambda: [stack("N0", "A", "B")],
    "contacted stack": lambda: [stack("N0", "A", "B", inner="X")],
    "two stacks": lambda: [stack("N0", "A", "B"), stack("N1", "C", "D", x=2400)],
    "stack and pull-down": lambda: [stack("N0", "A", "B"), single("N1", "C", "X")],
    "contacted stack and pull-down": lambda: [stack("N0", "A", "B", inner="X"), single("N1", "C", "X")],
}


def compare(case, layout):
    runs = LAYOUTS[layout]()
    netlist.compare(netlist.load(CASES / "netlist" / case, "stack"), common.drawn_transistors(runs))


@pytest.mark.parametrize("case, layout", [
    ("stack.cdl", "stack"),
    ("stack.cdl", "contacted stack"),
    ("stacks_apart.cdl", "two stacks"),
    ("stack_third_device.cdl", "contacted stack and pull-down"),
    ("stack_port.cdl", "contacted stack"),
])
def test_uncontacted_node_matches_by_structure(case, layout):
    compare(case, layout)


@pytest.mark.parametrize("case, layout", [
    ("stack_swapped.cdl", "stack"),
    ("stacks_joined.cdl", "two stacks"),
    ("stack_third_device.cdl", "stack and pull-down"),
    ("stack_port.cdl", "stack"),
])
def test_uncontacted_node_refused(case, layout):
    with pytest.raises(NetlistError, match=r"layout differs from its netlist.*uncontacted N0\.1"):
        compare(case, layout)


def test_runs_sharing_a_name_fail():
    with pytest.raises(NetlistError, match="cannot be told apart"):
        common.drawn_transistors([stack("N0", "A", "B"), stack("N0", "C", "D", x=2400)])
