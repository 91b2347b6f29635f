# Row template and layout generation

Every ivdex cell is drawn on a 2.38 um row (seven 0.34 um tracks) by a Python generator that writes GDS through gdstk. Nothing is read from the kit's cell layouts. All coordinates are integer nanometres on the 5 nm grid.

## Template

| item | y (um) |
|---|---|
| VGND rail, met1 over li1 | -0.24 to 0.24 |
| n-diffusion band | 0.235 to 0.79 |
| gate channel, poly contacts at 0.98 to 1.15 | 0.79 to 1.39 |
| n-well | 1.19 to 2.57 |
| p-diffusion band | 1.39 to 2.145 |
| VPWR rail, met1 over li1 | 2.14 to 2.62 |
| inner met1 tracks | 0.51, 0.85, 1.19, 1.53, 1.87 |

Logic cells carry nsdm from -0.19 to 0.915 um and psdm from 1.265 to 2.57 um across their whole width, and npc from 0.88 to 1.25 um. The tap cell has psdm around its substrate tap and nsdm around its well tap, each held a full 0.38 um from the logic cells' implant of the same type (nsdm.1, psdm.1), so that a tap can abut any logic cell. The strips within 0.19 um of each rail carry the same implant in every cell, which keeps flipped rows clean.

Diffusion, poly and li1 keep half their spacing rule from the cell's sides, so that abutted cells meet the full rule.

## Devices

`devices.diffusion_run` draws one strip of diffusion crossed by gates, with a contacted or shared source/drain region between each pair. Narrow devices sit against the outer edge of their band, which leaves the channel side free. `devices.gate_column` joins the n and p poly of one column through a poly contact in the channel. The generators refuse a pfet under 0.42 um, an nfet under 0.36 um, an nfet_01v8 below 0.42 um (it must be special_nfet_01v8), and any contact or spacing that breaks the rules in `tech`.

## Router

`router` wires the supplies straight to the rails, then each signal net in order of its width:

1. a drain pair facing across the channel gets one li1 riser, placed on a block track where it fits;
2. otherwise the net's columns rise into the channel and join on an li1 trunk;
3. where the channel is taken, the net runs on the first inner met1 track that every column can reach, by an li1 stub under the track or else by a met1 drop from an mcon on the column's own li1. The trunk is drawn at the least met1 width (m1.1), with a pad at each mcon.

A supply terminal in the opposite band, such as the drain of a Schmitt trigger's feedback device, gets a straight li1 strap across the channel and the far band to its own rail, and is refused where another net's shape stands in that column. A generator may also hand the router the wires of a net that it has drawn itself. The router checks them against every shape placed so far and refuses them unless they join all of the net's terminals through li1, mcon and met1.

Each signal pin then needs two met1 access points on the block's grid (li1 tracks in x, met1 tracks in y) with no in-cell met1 nearby. Where it has fewer, the router adds the smallest li1 stub that leaves it two. Every candidate wire is checked against the shapes already placed before it is committed, and a net or pin that cannot be served is refused. Two nets that swap between the n and p bands are wired with one on the channel trunk and the other on met1, as long as the gate's contact is set aside and joined by a poly strap. With the contact between them in the channel they are not (a listed miss in `tests/test_router.py`).

## iv_inv_1

The inverter is three sites wide (1.38 by 2.38 um, 3.28 um2 in `signoff run`'s lvs figure) against 3.75 um2 for `sky130_fd_sc_hd__inv_1`. Its nfet is 0.555 um wide and 0.20 um long, and its pfet 0.755 um wide and 0.22 um long. The lengths hold the output within 10% of its rail when the supply and input sag together to 0.15 V, at tt and 25 C and at ss and 100 C, because the cell may drive a flip-flop clock. In `signoff run`'s spec rows `sag_low_iv_inv_1` and `sag_high_iv_inv_1` on the extracted netlist, with gmin at 1e-15 S, the worst values at 0.15 V are 0.040 of the supply for a low output and 0.994 for a high output, both at ss. The longer devices cost drive strength: at tt the rise delay at a 0.15 ns input and 6 fF is 166 ps against 131 ps for `sky130_fd_sc_hd__inv_1` characterised the same way (`doc/characterisation.md`).

## iv_schmitt_1

The Schmitt-trigger inverter is twelve sites wide (5.52 by 2.38 um, 13.14 um2 in `signoff run`'s lvs figure). Its devices and the loop widths they give are in `doc/schmitt_study.md`. Every nfet shares one 0.555 um run, and every pfet is 0.755 um wide, so the feedback nfet N2 is made weak by its length (two fingers of 0.90 um) and the series nfet N1 by its 0.66 um length.

| band | left to right |
|---|---|
| p | Y, P1 (A), XP, clear over N2, VPWR, P0 (A), XP, P2 (Y), VGND, P2 (Y), XP |
| n | Y, N1 (A), XN, N2 (Y), VPWR, N2 (Y), XN, N0 (A), VGND, clear under P2 |

N2's drain is on VPWR in the n band and P2's on VGND in the p band. Under N2 and P2 in the same columns the two supplies would have to cross, and with one li1 layer and one met1 layer a single channel row cannot also carry XN, XP and A past that column. The p band is therefore left clear over N2, so that its VPWR contact rises straight to the rail, and the n band is left clear under P2 for its VGND contact. In the generated layout the p band has no diffusion from x = 1.11 to 3.55 um, and the n band none from 4.305 um to the cell's right side at 5.52 um.

XN and XP join on met1 at 0.51 and 1.87 um. The two A contacts sit on their gates and join on met1 at the contact row's height. Y's drains share one li1 column, the N2 gates share one contact raised into the clear p band, and the P2 gates share one beside them, all joined by one met1 trunk at 1.53 um. The generator draws the A and Y wires itself and the router checks them. Without them the router refuses the cell (net A fits neither the channel nor any inner met1 track), which `tests/test_schmitt_cell.py` keeps as a listed miss until a router that wires all nets together replaces this one.

In `signoff run`, the cell passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs at both corners.
