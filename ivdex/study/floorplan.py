import argparse
import re
import sys
from pathlib import Path

from ..bench_figures import DELAYS, FigureError, figures, worst_skew
from ..liberty import corners
from . import dual_edge

# HAND ESTIMATE
# Each phase crosses the middle rail at the multiplexer on one poly line from the upper row's gate to
# the lower row's: about 14.5 squares at 48.2 ohm, mostly 0.15 um wide, or 0.7 kohm. Gates count 8.4
# fF/um2 and 0.2 fF of overlap for each 0.42 um device. CKB's lower multiplexer nfet (1.1 fF) hangs on
# its crossing alone, because the lower latch's CKB gates have a crossing of their own, so its delay
# is estimated. CK's crossing would carry the lower row's three CK gates and some li1 (3.2 fF) if it
# fed them alone, and the router may feed them from the lower row's wiring as well, so its estimate
# is a bound.
CROSSING_OHM = 700
BEHIND_FF = {"ck": 3.2, "ckb": 1.1}
ESTIMATE_PS = {phase: CROSSING_OHM * farads * 1e-3 for phase, farads in BEHIND_FF.items()}
AGREE = (0.6, 1.6)              # measured over estimated
BOUNDED = ("ck",)               # judged on the upper limit only
EDGES = {"rise": "14n", "fall": "19n"}      # the skew bench's Q-rise and Q-fall clock edges


class FloorplanError(ValueError):
    pass


def node_net(node):
    """The net of an extracted node: Magic names the pieces of a net NET__SUFFIX."""
    return node.split("__", 1)[0].lower()


def devices(text):
    """(name, drain, gate, source, model) of every transistor of an extracted netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or "=" in "".join(words[1:6]) or not words[5].endswith(("nfet_01v8", "pfet_01v8")):
            raise FloorplanError(f"line {number}: {line.strip()!r} is no transistor")
        found.append((words[0], words[1], words[2], words[3], words[5]))
    if not found:
        raise FloorplanError("the netlist has no transistor")
    return found


def crossing_nodes(text, phase):
    """The two ends of a clock phase's crossing at the multiplexer: the gate node of the upper row's
    multiplexer device on the phase (between Z and Y_N) and that of the lower row's (between Z and Y_P),
    which one poly line joins under the middle rail."""
    found = devices(text)

    def gate_of(other):
        gates = [gate for _, drain, gate, source, _ in found
                 if {node_net(drain), node_net(source)} == {"z", other} and node_net(gate) == phase]
        if len(gates) != 1:
            raise FloorplanError(f"{phase}: {len(gates)} multiplexer gates between Z and {other.upper()}, not one")
        return gates[0]

    if phase not in ("ck", "ckb"):
        raise FloorplanError(f"no clock phase {phase!r}")
    return gate_of("y_n"), gate_of("y_p")


def measures(text):
    """meas lines for the delay of each phase from its stage to the far multiplexer gate, at both of
    the bench's edges that the phases' directions follow."""
    lines = []
    for phase in ("ck", "ckb"):
        for edge, start in EDGES.items():
            # CK follows CLK and CKB is its inverse
            direction = edge if phase == "ck" else ("fall" if edge == "rise" else "rise")
            near, far = crossing_nodes(text, phase)
            lines.append(f"meas tran {phase}_{edge} trig v(xdut.{near}) val=$&half td={start} {direction}=1 "
                         f"targ v(xdut.{far}) val=$&half td={start} {direction}=1")
    return lines


def deck(path, corner, load="2f"):
    """The skew bench on an extracted netlist, with the crossing delays measured beside its four delays."""
    text = Path(path).read_text()
    bench = dual_edge.deck(dual_edge.BENCHES / f"skew_{dual_edge.CELL}.sp", corner, [text], [("cload", load)])
    anchor = "let rise_rise_ps"
    if bench.count(anchor) != 1:
        raise FloorplanError(f"the skew bench has no single line {anchor!r}")
    extra = measures(text) + [f"let {phase}_{edge}_ps = {phase}_{edge} * 1e12" for phase in ("ck", "ckb")
                              for edge in EDGES]
    extra.append("print " + " ".join(f"{phase}_{edge}_ps" for phase in ("ck", "ckb") for edge in EDGES))
    return bench.replace(anchor, "\n".join(extra) + "\n" + anchor, 1)


CROSSINGS = tuple(f"{phase}_{edge}_ps" for phase in ("ck", "ckb") for edge in EDGES)


def judge(found):
    """The crossing delays that lie outside AGREE times their phase's hand estimate, or above it for a
    phase whose estimate is a bound."""
    outside = {}
    for name in CROSSINGS:
        phase = name.split("_")[0]
        ratio = found[name] / ESTIMATE_PS[phase]
        if ratio > AGREE[1] or (phase not in BOUNDED and ratio < AGREE[0]):
            outside[name] = found[name]
    return outside


def run(path, corner_name, load, folder):
    corner = corners.find(corner_name)
    log = dual_edge.simulate(deck(path, corner, load), folder)
    found = figures(log, DELAYS + CROSSINGS)
    return {**found, "worst_ps": worst_skew(found)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivdex.study.floorplan")
    parser.add_argument("netlist", type=Path, help="extracted netlist of the two-row iv_dedfxtp_1")
    parser.add_argument("--corner", action="append", help="default: tt_025C_1v80")
    parser.add_argument("--load", default="2f")
    parser.add_argument("--out", type=Path, default=dual_edge.ROOT / "build" / "floorplan")
    args = parser.parse_args(argv)
    failed = False
    print("hand estimates " + ", ".join(f"{phase} {ESTIMATE_PS[phase]:.2f} ps ({CROSSING_OHM} ohm, {BEHIND_FF[phase]} fF)"
                                        for phase in ESTIMATE_PS) + f"; agreement {AGREE[0]} to {AGREE[1]} times")
    for corner_name in args.corner or ["tt_025C_1v80"]:
        try:
            found = run(args.netlist, corner_name, args.load, args.out / corner_name)
        except (FloorplanError, FigureError, OSError, RuntimeError) as error:
            print(f"floorplan: {corner_name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{corner_name} {args.load}: " + " ".join(f"{name} = {value:.2f}" for name, value in found.items()))
        outside = judge(found)
        if outside:
            print(f"floorplan: {corner_name}: crossing delays far from the hand estimate: {outside}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
