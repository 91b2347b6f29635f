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

Logic cells carry nsdm from -0.19 to 0.915 um and psdm from 1.265 to 2.57 um across their whole width, and npc from 0.88 to 1.25 um. The tap cell has psdm around its substrate tap and nsdm around its well tap, each held a full 0.38 um from the logic cells' implant of the same type (nsdm.1, psdm.1), so that a tap can abut any logic cell. The strips within 0.19 um of each rail carry the same implant in every cell, which keeps flipped rows clean. Where the router puts a poly contact outside the npc strip, it adds an npc square around it and may cut the psdm back (see Router).

Diffusion, poly and li1 keep half their spacing rule from the cell's sides, so that abutted cells meet the full rule.

## Devices and columns

`devices.diffusion_run` draws one strip of diffusion crossed by gates, with a contacted or shared source/drain region between each pair. Narrow devices sit against the outer edge of their band, which leaves the channel side free. `devices.gate_column` joins the n and p poly of one column straight through the channel. The generators refuse a pfet under 0.42 um, an nfet under 0.36 um, an nfet_01v8 below 0.42 um (it must be special_nfet_01v8), and any spacing that breaks the rules in `tech`.

`columns.place` draws a cell from a netlist and a column order, one line for each column with its n-band and p-band item (a net, a device, an uncontacted inner node or nothing). It checks that every device sits between its own source and drain, places each column as far left as licon.11, poly.2, difftap.3 and the gate pitch of 0.46 um allow, and gives a split column (n and p gates on different nets) room for a pad on each side. `iv_schmitt_1` and the router study cases are drawn this way.

## Router

The router wires every net of a cell together. It has three parts.

- `router.grid` lays positions over the cell: li1 every 0.115 um across and 0.085 um up, met1 at the same places with horizontal wire on the block's five rows (or, off-grid, on every row), an mcon with its li1 landing and met1 pad wherever li1 and met1 meet (on either grid an mcon may land between the block's rows, and its pad then blocks what it crowds), the poly contacts that each gate may take, and the candidate access points of each pin, at the block's li1 and met1 track crossings with its met1 rows. A poly contact may sit up to 0.3 um beside its gate, joined by a poly strap, at the template's contact row or at any height centred on an li1 row that licon.14 allows. Away from the template's npc band it brings its own npc square, and near the template's psdm a cut in the psdm, as long as npc.4, psdm.5a and psdm.2 still hold. Each position carries the shapes that using it draws, and two positions whose shapes on one layer stand closer than the rule are a conflict. A position that a placed shape of another net forbids is left out.
- `router.search` is PathFinder. On each pass every net in a clash is ripped up and wired again, the most often blocked first, as a Steiner tree grown by Dijkstra searches from its terminals. A position that another net crowds costs more with each pass, and a history cost grows where clashes repeat. Each pin reserves two access points, which it reaches without met1. Once nothing is shared, each net is wired once more through free positions at its base cost, and the cheaper wiring is kept where it still passes. The limit is `search.PASSES` passes, and the search is deterministic.
- `router.draw` turns the routes into rectangles, fills gaps and narrow junctions between pieces of one net, and checks spacing, notches, junction widths, shorts, least widths and least areas again. A drawing that breaks one of them counts as a clash for the search, so the router never hands back a wiring that its own check refuses.

A generator that calls `common.place_and_route` widens its cell by one site at a time, up to its own count, when no wiring is found within the passes, and otherwise fails its build with "no wiring found". `iv_inv_1` and `iv_tap_1` place their devices themselves and call the router directly.

## Router study

`tests/cases/router/` holds three hand netlists with column orders, drawn with 0.42 um devices and the plan's longer loop pfets (a study sizing only):

- `rt_latch`: a 12-transistor latch, an input inverter, a transmission gate on CK and CKB, a forward inverter, a clocked feedback inverter and an output inverter;
- `rt_core22`: a 22-transistor dual-edge core, two such latches with inverter storage, a transmission-gate multiplexer and an output inverter, with CK and CKB as pins;
- `rt_core30`: the same with the Schmitt-trigger inverter as each latch's forward element and the multiplexer on its own balanced phases CKM and CKMB, 30 transistors.

Each core has a second order (`_b`) that groups the clocked gates of both latches together at the cost of two split columns. `python -m ivdex.router_study --orders` counts them:

| order | transistors | gate columns | split columns | least width (sites) |
|---|---|---|---|---|
| rt_latch | 12 | 7 | 0 | 10 |
| rt_core22 | 22 | 14 | 0 | 16 |
| rt_core22_b | 22 | 12 | 2 | 19 |
| rt_core30 | 30 | 19 | 0 | 22 |
| rt_core30_b | 30 | 16 | 2 | 25 |

`python -m ivdex.router_study -j 6` on the router change routed each order on both grids from its least width up, one site at a time and twelve sites at most, with 80 passes at each width. "Rows" keeps horizontal met1 on the block's five rows; "offgrid" lets it run on every 0.085 um row as well.

| order | grid | converged | nets on met1 | positions still shared after 80 passes, one figure per width from the least |
|---|---|---|---|---|
| rt_latch | rows | at 11 sites, pass 44 | DB, M, Y | 48 at 10 sites |
| rt_latch | offgrid | at 11 sites, pass 35 | DB, M, Y | 26 at 10 sites |
| rt_core22 | rows | no, 16 to 28 sites | | 241, 260, 268, 250, 300, 257, 197, 255, 167, 144, 92, 233, 260 |
| rt_core22 | offgrid | no, 16 to 28 sites | | 307, 260, 244, 283, 239, 221, 171, 192, 252, 167, 147, 157, 110 |
| rt_core22_b | rows | no, 19 to 31 sites | | 226, 258, 271, 192, 225, 218, 205, 216, 168, 197, 244, 131, 202 |
| rt_core22_b | offgrid | no, 19 to 31 sites | | 306, 221, 227, 175, 174, 193, 136, 183, 180, 123, 82, 107, 101 |
| rt_core30 | rows | no, 22 to 34 sites | | 570, 451, 372, 473, 571, 518, 431, 408, 430, 381, 435, 414, 274 |
| rt_core30 | offgrid | no, 22 to 34 sites | | 438, 481, 445, 401, 362, 463, 489, 332, 356, 321, 363, 316, 267 |
| rt_core30_b | rows | no, 25 to 37 sites | | 424, 364, 429, 376, 338, 387, 278, 368, 188, 391, 310, 283, 298 |
| rt_core30_b | offgrid | no, 25 to 37 sites | | 416, 348, 390, 407, 351, 433, 220, 327, 393, 294, 280, 243, 285 |

The latch converges at 11 sites on both grids, and `signoff run signoff/router_study.toml --only drc,lvs` passes it for each (`-D grid=offgrid` for the second). Neither core converges at any width tried, so no core reached `signoff`. At 27 sites (`python -m ivdex.router_study ORDER --first N --widen 0`, which also names the nets in the clashes left after the last pass), the 22-transistor cores end with CK, CKB, D, the latch nodes M_P (and M_N in the second order), the latch outputs Y_N and Y_P and the multiplexer node Z in clashes, each of which joins columns far apart in its order. The 30-transistor cores end with 14 to 16 of their nets in clashes, the Schmitt nodes and both supplies among them. Widening thins the clashes slowly and unevenly, and the off-grid rows help the 22-transistor core a little and the 30-transistor core hardly at all. We read this as the shortage of horizontal tracks through the whole cell that the plan's probe found, not as a lack of room at any one column. The search may add to it: its present cost grows without bound from pass to pass, and it has not been tuned on cells of this size. The target of 27 sites for both cores is not met, and `signoff/pending` carries it.

## iv_inv_1

The inverter is three sites wide (1.38 by 2.38 um, 3.28 um2 in `signoff run`'s lvs figure) against 3.75 um2 for `sky130_fd_sc_hd__inv_1`. Its nfet is 0.555 um wide and 0.20 um long, and its pfet 0.755 um wide and 0.22 um long. The lengths hold the output within 10% of its rail when the supply and input sag together to 0.15 V, at tt and 25 C and at ss and 100 C, because the cell may drive a flip-flop clock. In `signoff run`'s spec rows `sag_low_iv_inv_1` and `sag_high_iv_inv_1` on the extracted netlist, with gmin at 1e-15 S, the worst values at 0.15 V are 0.040 of the supply for a low output and 0.994 for a high output, both at ss. The longer devices cost drive strength: at tt the rise delay at a 0.15 ns input and 6 fF is 166 ps against 131 ps for `sky130_fd_sc_hd__inv_1` characterised the same way (`doc/characterisation.md`), and in a fanout-of-4 chain of the extracted cells at tt (`tests/cases/review2/inv_fo4_tt.sp`, one run on the gmin change) the rise delay is 187.5 ps against 115.0 ps (1.63 times) and the fall delay 116.4 ps against 84.7 ps (1.37 times). With gmin at 1e-15 S a 0.15 um nfet with a 0.30 um pfet also holds both rails at 0.15 V on the schematic (row C1 of `doc/design_review.rst`); the 0.15 um pair does not.

## iv_schmitt_1

The Schmitt-trigger inverter is ten sites wide (4.60 by 2.38 um, 10.95 um2 in `signoff run`'s lvs figure), against twelve sites when the first router wired it. Its devices and the loop widths they give are in `doc/schmitt_study.md`. Every nfet is 0.555 um wide and every pfet 0.755 um, so the feedback nfet N2 is made weak by its length (two fingers of 0.90 um) and the series nfet N1 by its 0.66 um length.

| band | left to right |
|---|---|
| p | Y, P1 (A), XP, P2 (Y), VGND, P2 (Y), XP, P0 (A), VPWR |
| n | Y, N1 (A), XN, N2 (Y), VPWR, N2 (Y), XN, N0 (A), VGND |

Each band is one run, and each gate column carries the same net in both bands. The middle column has N2's VPWR drain under P2's VGND drain, so one of the two supplies must leave its column to reach its rail. The router does this by itself, and the generator draws no wire.

In `signoff run`, the cell passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs at both corners.

## Block probe

`block/probe/run.sh` places 21 `iv_inv_1` and 8 `iv_schmitt_1` in four branching chains (`block/probe/probe.v`) on `unitiv` rows, 65 sites by 13 rows, with the tracks of `lef/ivdex.tracks`, `iv_tap_1` every 14 um and in every gap, met1 rails under met4 and met5 straps, and lets OpenROAD route them on met1 to met5. It fails unless the detailed router's report exists and lists no violation. On the router change's LEF it reported 0 violations, with no pin left without an access point (58 pins) and 46 mcon drops onto li1 pins, in under 2 s. This run covers pin access only. The block's own DRC and LVS in the kit's decks come with the shift register under `signoff run`'s routed check.
