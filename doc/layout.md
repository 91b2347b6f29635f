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

`devices.diffusion_run` draws one strip of diffusion crossed by gates, with a contacted or shared source/drain region between each pair. Narrow devices sit against the outer edge of their band, which leaves the channel side free. `devices.gate_column` joins the n and p poly of one column straight through the channel. The generators refuse a pfet under 0.42 um, an nfet under 0.36 um, an nfet_01v8 below 0.42 um (it must be special_nfet_01v8), and any spacing that breaks the rules in `tech`. A diffusion contact keeps its li1 li.3 from the rail's li1: the licon column is centred where that holds, moved away from the rail where it does not, and drops to one licon where two no longer fit (pfets from 0.59 to 0.645 um). A device whose contact cannot keep li.3 at all is refused.

`columns.place` draws a cell from a netlist and a column order, one line for each column with its n-band and p-band item (a net, a device, an uncontacted inner node or nothing). It checks that every device sits between its own source and drain, places each column as far left as licon.11, poly.2, difftap.3 and the gate pitch of 0.46 um allow, and gives a split column (n and p gates on different nets) room for a pad on each side. `iv_schmitt_1` and the router study cases are drawn this way.

## Two rows high

A cell may be two rows high (`template.new_cell(..., rows=2)`). The lower row is the template above, and the upper row is its mirror about y = 2.38 um, so the rails run VGND, VPWR, VGND and the two p bands face each other across the shared VPWR rail.

| item | y (um) |
|---|---|
| VGND rails | 0 and 4.76 |
| VPWR rail, shared | 2.38 |
| n-well, one piece | 1.19 to 3.57 |
| lower p band, upper p band | 1.39 to 2.145, 2.615 to 3.37 |
| upper channel, poly contacts at 3.61 to 3.78 | 3.37 to 3.97 |
| upper n band | 3.97 to 4.525 |
| met1 tracks of the upper row | 2.89, 3.23, 3.57, 3.91, 4.25 |

psdm runs in one piece from 1.265 to 3.495 um, and each row has its own npc strip. The LEF names the site `unitivdbl` (0.46 by 4.76 um) for such a cell, beside `unitiv` in `lef/unitiv.lef`, and gives the upper pwell as a second VNB rectangle. The cell fits only a row pair whose lower row is unflipped, because its bottom edge is VGND.

A two-row column order has four items on each line, `N P | P N`: the lower row's n and p items, then the upper row's p and n items, bottom to top as they sit. Both rows share the line positions, so a line that is a gate line in one row is one in the other, and each line's x is the largest that any of the four bands needs. A line of one row may stay empty.

No li1 or met1 may cross the middle rail, so nets pass between the rows only in poly, in one of two ways (both drawn in `tests/test_two_row.py` and clean in the kit's KLayout deck):

- A gate line whose p gates carry one net in both rows is drawn as one poly line through the 0.47 um gap under the rail. The two rows' gate groups of that net are tied, so one contact in either channel serves all four gates.
- An item `=NET` in a p band of a gate line is poly of that net over a break in the band, with no device. It meets the other row's p band at the same line, which holds either another crossing of the net (a diffusion net such as D crosses this way, contacted in each row's channel) or a gate on the net (a gate line that continues into the other row). The crossing keeps poly.4 from the diffusion on both sides, so it stands at least 0.275 um from the contacts beside it, against 0.215 um for a gate of 0.15 um. `columns.check_crossing` refuses one that stands closer, and Magic's full rules find poly.4 at 5 nm less (the kit's KLayout deck has no poly.4 rule).

No poly contact fits under the rail, because it needs 0.17 um plus 0.235 um on each side (licon.9 with psdm.5a) where the gap is 0.47 um, and poly over diffusion is a gate, so these are the only crossings. A group made of crossings alone is no terminal of its net: the router may pass through it, with a contact in each channel, or leave it unused. Poly straps are offered in the lower row only.

## Router

The router wires every net of a cell together. It has four parts.

- `router.grid` lays positions over the cell: li1 every 0.115 um across and 0.085 um up, met1 at the same places with horizontal wire on the block's five rows (or, off-grid, on every row), an mcon with its li1 landing and met1 pad wherever li1 and met1 meet (on either grid an mcon may land between the block's rows, and its pad then blocks what it crowds), the poly contacts that each gate may take, and the candidate access points of each pin, at the block's li1 and met1 track crossings with its met1 rows. A poly contact may sit up to 0.3 um beside its gate, joined by a poly strap, at the template's contact row or at any height centred on an li1 row that licon.14 allows. Away from the template's npc band it brings its own npc square, and near the template's psdm a cut in the psdm, as long as npc.4, psdm.5a and psdm.2 still hold for the psdm left around the cut. Each position carries the shapes that using it draws, and two positions whose shapes on one layer stand closer than the rule are a conflict. Two pads of one gate conflict as well, because a net may cross its gate in poly with a pad on each side. A position that a placed shape of another net forbids is left out, and every position keeps half its layer's spacing from the cell sides. Contact legality is worked out once for the placed shapes around each gate group, moved to the gate's x, and reused when the cell is widened.
- `router.straps` offers a poly strap between gates of one net in neighbouring gate columns, through the channel and in rectangles only, where poly.2, poly.4 and licon.11 hold at the pitch placed. A strap never crosses diffusion and spans two columns at most. A strap between two gates of one band fits from a 0.36 um pitch, and the diagonal crossover of a transmission-gate pair from 0.72 um beside full-width devices, where 0.715 um is refused (`tests/test_straps.py`, the crossover checked at both pitches and drawn through the kit's KLayout deck). A strap is offered wherever an order puts gate columns of one net side by side (M_N and M_P in `rt_core30`, M across an empty gate line in `rt_latch`), and the search takes it where it costs less than two contacts. Split columns are avoided by the order first, so the straps are a local tool.
- `router.search` is PathFinder. On each pass the nets in a clash are ripped up and wired again, the most often blocked first, and every tenth pass (`RIP_UP_EVERY`) every net is. Each net is a Steiner tree grown by graph searches (scipy's Dijkstra) from its terminals. A position that another net crowds costs more with each pass, by a factor of 1.5 up to a ceiling of 8 (`PRESENT_CEILING`), so that the history cost, which grows where clashes repeat, can still move nets late in the search. Before the first pass a left-edge pass over the spans of the nets that cross columns gives each a met1 row, and a net's positions on its own row within its span cost 0.9 of their price (`TRACK_BIAS`), a bias and not a rule. Two positions of one net whose drawing together breaks a rule (a cut too close, a poly notch) become a pair that the net may not use together for the rest of the search, and two of different nets become a conflict. Each pin reserves two access points, which it reaches without met1. Once nothing is shared, each net is wired once more through free positions at its base cost, and the cheaper wiring is kept where it still passes. The limit is `search.PASSES` passes, and the search is deterministic.
- `router.draw` turns the routes into rectangles, fills gaps and narrow junctions between pieces of one net, and checks spacing, notches, junction widths, shorts, least widths and least areas again. A drawing that breaks one of them counts as a clash for the search, so the router never hands back a wiring that its own check refuses.

A generator that calls `common.place_and_route` widens its cell by one site at a time, up to its own count, when no wiring is found within the passes, and otherwise fails its build with "no wiring found". `iv_inv_1` and `iv_tap_1` place their devices themselves and call the router directly. Extra sites are shared out over the gate lines, and when there are more extra sites than gate lines some lines take more than one share.

## Router study

`tests/cases/router/` holds five hand netlists with column orders, drawn with 0.42 um devices (a study sizing only):

- `rt_latch`: a 12-transistor latch, an input inverter, a transmission gate on CK and CKB, a forward inverter, a clocked feedback inverter and an output inverter, with the plan's longer loop pfets;
- `rt_flop24`: our 24-transistor master-slave flip-flop of the textbook transmission-gate kind, the router's calibration case. CLK drives an inverter pair (CKB, then CK), D an input inverter (DB), and each latch is a transmission gate, a forward inverter and a clocked feedback inverter. The master passes DB while CLK is low and the slave passes Y_M while CLK is high, so Q takes D at the rising edge. All devices are 0.42/0.15 um;
- `rt_core22`: a 22-transistor dual-edge core, two latches with inverter storage, a transmission-gate multiplexer and an output inverter, with CK and CKB as pins;
- `rt_core30`: the same with the Schmitt-trigger inverter as each latch's forward element and the multiplexer on its own balanced phases CKM and CKMB, 30 transistors;
- `rt_core30ck`: `rt_core30` with its clock stage, 34 transistors with CLK as the only clock pin. CKB comes from CLK through an inverter, and CK is CLK through an always-on transmission gate of the same size (nfet gate on VPWR, pfet gate on VGND), so that both phases have the same depth. The latches and the multiplexer share CK and CKB.

Every order keeps each transmission gate's nfet in one column with a clocked feedback pfet on the same clock, so that no column is split, except `rt_core22_b`, `rt_core30_b` and `rt_core22_d`. In `rt_flop24` the feedback stacks of the two latches are not drawn alike: the master's pfet stack and the slave's nfet stack have the clocked device at the rail, which lets both latches fold together into 13 gate columns. Its three orders differ in where the clock and output inverters sit. `rt_core22_c` puts the multiplexer and the output inverter between the two latches. `rt_core22_d` does the same with the multiplexer's inputs on straight diffusion (Y_P and Y_N each in one column, in both bands) at the cost of two split columns, because in the other orders Y_N and Y_P swap bands across the multiplexer and must cross each other in the few tracks there. The two `rt_core30ck` orders differ only in which way the clock stage faces.

### Density and capacity

`ivdex.density` counts every line of a column order before it is routed, gate lines and diffusion lines alike, numbered from 1 as the router names them. A net has a terminal on a line where it is a contacted diffusion item there or the gate of a device there. VGND and VPWR are never counted, because their rails carry them along the cell.

- Density at a line is the number of nets with terminals on both sides of it and none on the line itself. A net with a terminal on the line enters and leaves through its own contact or pad, so it is left out. A net joined across the line in a poly strap is counted as crossing in poly, apart from the density.
- Capacity at a line is the number of horizontal tracks that can pass it. These are the met1 rows (the block's five, or six off-grid, as many as m1.1 and m1.2 fit between the rails), less one for each drop on the line, plus the li1 tracks of the channel. A drop is a signal net contacted on a diffusion line that also has a terminal elsewhere and is not joined across the bands there. The channel holds li1 wires at li.1 width and li.3 spacing between the li1 of the n and p diffusion contacts beside it (two beside 0.42 um devices, one beside full-width devices, and none counted where a band is empty). Each gate net on a gate line takes one channel track for its contact, so a split column takes two. A diffusion line with one net contacted in both bands (an n-to-p join in li1) or a supply contacted in the band opposite its rail leaves no channel track.

A two-row order is counted row by row, each row with its own five met1 rows and channel. A crossing under the middle rail is a terminal of its net in each row that it enters, because it is contacted in that row's channel (or is a gate there), and it takes a channel track like a gate. `density.rail_crossings` lists the crossings with their kind (gate or diffusion) and `density.crossing_breaks` the p-band breaks that they take. `tests/test_two_row.py` holds a count of `rt_row2` by hand, with one crossing of each kind.

The margin is capacity less density, and the tightest lines are those with the least margin, the densest first. The counts rank orders and never declare a cell unroutable, because the router's model is not every layout. `python -m ivdex.study.router_study --orders` (`--columns` adds every line) gave, at this change:

| order | grid | transistors | gate columns | split columns | least sites | density | capacity | margin | tightest columns |
|---|---|---|---|---|---|---|---|---|---|
| rt_core22 | rows | 22 | 14 | 0 | 16 | 5 | 5 | 0 | 15 |
| rt_core22 | offgrid | 22 | 14 | 0 | 16 | 5 | 6 | 1 | 15 |
| rt_core22_b | rows | 22 | 12 | 2 | 19 | 6 | 5 | -1 | 9 |
| rt_core22_b | offgrid | 22 | 12 | 2 | 19 | 6 | 6 | 0 | 9 |
| rt_core22_c | rows | 22 | 13 | 0 | 19 | 5 | 5 | 0 | 15 |
| rt_core22_c | offgrid | 22 | 13 | 0 | 19 | 5 | 6 | 1 | 15 |
| rt_core22_d | rows | 22 | 13 | 2 | 20 | 5 | 5 | 0 | 18 |
| rt_core22_d | offgrid | 22 | 13 | 2 | 20 | 5 | 6 | 1 | 18 |
| rt_core30 | rows | 30 | 19 | 0 | 22 | 6 | 6 | 0 | 15, 16, 17, 18, 20, 21, 22, 31, 32 |
| rt_core30 | offgrid | 30 | 19 | 0 | 22 | 6 | 7 | 1 | 15, 16, 17, 18, 20, 21, 22, 31, 32 |
| rt_core30_b | rows | 30 | 16 | 2 | 25 | 6 | 5 | -1 | 7 |
| rt_core30_b | offgrid | 30 | 16 | 2 | 25 | 6 | 6 | 0 | 7 |
| rt_core30ck | rows | 34 | 23 | 0 | 26 | 8 | 6 | -2 | 28, 29, 30 |
| rt_core30ck | offgrid | 34 | 23 | 0 | 26 | 8 | 7 | -1 | 28, 29, 30 |
| rt_core30ck_b | rows | 34 | 23 | 0 | 26 | 8 | 6 | -2 | 28, 29, 30 |
| rt_core30ck_b | offgrid | 34 | 23 | 0 | 26 | 8 | 7 | -1 | 28, 29, 30 |
| rt_flop24 | rows | 24 | 13 | 0 | 16 | 5 | 6 | 1 | 15, 16, 19 |
| rt_flop24 | offgrid | 24 | 13 | 0 | 16 | 5 | 7 | 2 | 15, 16, 19 |
| rt_flop24_b | rows | 24 | 14 | 0 | 16 | 5 | 5 | 0 | 15 |
| rt_flop24_b | offgrid | 24 | 14 | 0 | 16 | 5 | 6 | 1 | 15 |
| rt_flop24_c | rows | 24 | 13 | 0 | 16 | 5 | 5 | 0 | 19 |
| rt_flop24_c | offgrid | 24 | 13 | 0 | 16 | 5 | 6 | 1 | 19 |
| rt_latch | rows | 12 | 7 | 0 | 10 | 3 | 6 | 3 | 7, 8 |
| rt_latch | offgrid | 12 | 7 | 0 | 10 | 3 | 7 | 4 | 7, 8 |

In the same run with `--columns`, line 13 of `rt_core22` (`D ~SP_P`) counts a density of 4 against a capacity of 6, because D has its own contact there. Note that most orders have a margin of zero or more at their tightest line and still do not route at their least width, so the router, not the counts, is the limit.

### Study run

`python -m ivdex.study.router_study -j 7 --widen 8` on the router of commit b788a44 (seven workers on eight cores) routed every order on both grids from its least width up, one site at a time and eight sites at most, with 80 passes at each width. "Rows" keeps horizontal met1 on the block's five rows, and "offgrid" lets it run on every 0.085 um row as well. The run prints every width tried with the positions still shared and the nets in clashes. Its summary, with the tightest line's density and capacity, the seconds spent over all widths tried and the nets on met1 of the converged layout:

| order | grid | density | capacity | converged at | passes | grid s, all widths | search s, all widths | nets on met1 |
|---|---|---|---|---|---|---|---|---|
| rt_core22 | offgrid | 5 | 6 | none, 16 to 24 sites | - | 58.6 | 392.8 | - |
| rt_core22 | rows | 5 | 5 | none, 16 to 24 sites | - | 57.7 | 395.0 | - |
| rt_core22_b | offgrid | 6 | 6 | none, 19 to 27 sites | - | 58.6 | 388.8 | - |
| rt_core22_b | rows | 6 | 5 | none, 19 to 27 sites | - | 56.7 | 390.3 | - |
| rt_core22_c | offgrid | 5 | 6 | none, 19 to 27 sites | - | 61.7 | 410.0 | - |
| rt_core22_c | rows | 5 | 5 | none, 19 to 27 sites | - | 64.5 | 436.1 | - |
| rt_core22_d | offgrid | 5 | 6 | none, 20 to 28 sites | - | 69.5 | 356.7 | - |
| rt_core22_d | rows | 5 | 5 | none, 20 to 28 sites | - | 51.2 | 364.1 | - |
| rt_core30 | offgrid | 6 | 7 | none, 22 to 30 sites | - | 127.8 | 893.2 | - |
| rt_core30 | rows | 6 | 6 | none, 22 to 30 sites | - | 131.9 | 890.3 | - |
| rt_core30_b | offgrid | 6 | 6 | none, 25 to 33 sites | - | 166.0 | 930.0 | - |
| rt_core30_b | rows | 6 | 5 | none, 25 to 33 sites | - | 176.3 | 909.9 | - |
| rt_core30ck | offgrid | 8 | 7 | none, 26 to 34 sites | - | 181.4 | 1246.7 | - |
| rt_core30ck | rows | 8 | 6 | none, 26 to 34 sites | - | 175.3 | 1243.1 | - |
| rt_core30ck_b | offgrid | 8 | 7 | none, 26 to 34 sites | - | 164.5 | 1175.3 | - |
| rt_core30ck_b | rows | 8 | 6 | none, 26 to 34 sites | - | 150.6 | 1067.2 | - |
| rt_flop24 | offgrid | 5 | 7 | none, 16 to 24 sites | - | 44.8 | 224.2 | - |
| rt_flop24 | rows | 5 | 6 | 24 sites | 64 | 44.5 | 224.9 | CK, CKB, DB, M, S, Y_M, Y_S |
| rt_flop24_b | offgrid | 5 | 6 | none, 16 to 24 sites | - | 51.8 | 266.9 | - |
| rt_flop24_b | rows | 5 | 5 | none, 16 to 24 sites | - | 43.5 | 270.3 | - |
| rt_flop24_c | offgrid | 5 | 6 | none, 16 to 24 sites | - | 28.1 | 210.9 | - |
| rt_flop24_c | rows | 5 | 5 | none, 16 to 24 sites | - | 32.0 | 202.0 | - |
| rt_latch | offgrid | 3 | 7 | 11 sites | 22 | 5.3 | 13.1 | DB, Y |
| rt_latch | rows | 3 | 6 | 11 sites | 22 | 4.2 | 12.0 | DB, Y |

Only `rt_latch` (11 sites on both grids) and `rt_flop24` (24 sites on the rows grid, seven nets on met1) converged. `signoff run signoff/router_study.toml --only drc,lvs,abutment -D grid=rows` passes the flop's layout (26.3 um2 in its lvs figure), and `signoff run signoff/router_cases.toml --only drc,lvs -D grid=rows` (and `-D grid=offgrid`) passes the latch's drc and lvs items, while the items of the cores, which have no layout, fail there. The kit's `sky130_fd_sc_hd__dfxtp_1` takes 16 sites of its 2.72 um row (20.0 um2), so our calibration case is 31% larger and uses met1 for seven nets against the kit's two. No core converged at any width tried.

What the figures show:

- The counts give most orders a margin of zero or more at their tightest line, and the orders still fail by a wide margin at their least width (200 to 600 positions shared), so the router is the limit, not the tracks that the counts see. The positions left shared fall slowly and unevenly with width (for `rt_flop24` on rows, 253 at 16 sites, 169 at 19, 105 at 23 and converged at 24), and the same order converges on one grid and not on the other.
- The clashes gather where several long nets must change bands in a few columns. In `rt_core22` and `rt_core22_b` the multiplexer's inputs Y_N and Y_P swap bands across its two columns and so must cross each other there. `rt_core22_d` keeps them straight with two split columns, and the clashes then shrink to CK and CKB at the split columns' pads (8 positions at 26 sites off-grid), because each clock must reach one gate below and one above in neighbouring columns. The diagonal poly strap that would serve one of them needs 0.72 um of local pitch beside full-width devices, and the order places 0.46 um.
- Every width costs a fresh grid (2 to 8 s for the flop, 4 to 10 s for the 22-transistor cores, 9 to 28 s for 30 and 34 transistors) and a search of 17 to 39 s for the flop, 31 to 61 s for the 22-transistor cores and 85 to 194 s for 30 and 34 transistors at 80 passes, with seven runs sharing eight cores. The contact cache made the grid build two to three times faster than the first router's (`grid.build` of `rt_core22` at 22 sites under `taskset -c 0,1`, timed before and after the cache on this change: 16.7 s against 5.8 to 6.5 s), but widening moves most columns against their neighbours, so reuse across widths is modest (in the same timing, 5,584 of 8,832 contact checks were redone at 23 sites after 22).

The dual-edge topology candidates and their orders live in `tests/cases/dual_edge/` and are routed with `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge`. The `--orders` table then adds each order's long nets (the most nets over one line), n-to-p joins and supply crossings. Their figures are in `doc/dual_edge_study.md`.

### Grid and CI

The library routes on the rows grid. It is the only grid on which the calibration flop converged at all, its horizontal met1 stays on the block's five rows, which is what the block probe below has shown to leave every pin its access, and the drawn cells already use it. CI (`make router`, part of `make test`) routes `rt_flop24` at 24 sites on that grid with `python -m ivdex.study.router_study rt_flop24 --grid rows --sites 24`, which fails if the router no longer converges there, and runs `signoff run signoff/router_study.toml --only drc,lvs,abutment -D grid=rows`. `rt_core22` has no routed width, so its three items stand in `signoff/pending` until one of its orders converges.

### Targets

| case | target | reached in this run |
|---|---|---|
| `iv_inv_1` | 3 sites | 3 sites, met |
| `iv_schmitt_1` | 10 sites | 10 sites, met |
| `rt_latch` | 10 sites | 11 sites |
| `rt_flop24` | 18 sites, 3 nets on met1 | 24 sites, 7 nets on met1 |
| `rt_core22` | 22 sites | no convergence up to 24 to 28 sites, by order |
| `rt_core30ck` (core and clock stage) | 27 sites | no convergence up to 34 sites |

Every target that is not met stands in `signoff/pending` with the figure reached.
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

`block/probe/run.sh` places 21 `iv_inv_1` and 8 `iv_schmitt_1` in four branching chains (`block/probe/probe.v`) on `unitiv` rows, 65 sites by 13 rows, with the tracks of `lef/ivdex.tracks`, `iv_tap_1` every 14 um and in every gap, met1 rails under met4 and met5 straps, and lets OpenROAD route them on met1 to met5. It fails unless the detailed router's report exists and lists no violation. On the router change's LEF it reported 0 violations, with no pin left without an access point (58 pins) and 46 mcon drops onto li1 pins, in under 2 s, and on the LEF of the router search change (both cells rewired) it again reported 0 violations. This run covers pin access only. The block's own DRC and LVS in the kit's decks come with the shift register under `signoff run`'s routed check.

`block/probe/run.sh probe_dbl` runs the same steps (`block/probe/place_route.tcl`, shared by both probes) on a block with two-row cells. Six copies of the two-row macro form a shift register among 20 `iv_inv_1` and 6 `iv_schmitt_1` (`block/probe/probe_dbl.v`) on 65 sites by 14 rows. `initialize_floorplan -additional_sites unitivdbl` adds seven `unitivdbl` rows, one on every R0 `unitiv` row, alternately R0 and MX. The two-row cell has VGND on its outer rails and VPWR in the middle in either orientation, so both are correct. No OpenROAD step compares the rails of the two sites. With `-flip_sites unitiv` only the `unitiv` rows flip, and placement and its check still pass, so the probe fails if a `unitivdbl` row does not start on an R0 `unitiv` row. `tapcell` puts `iv_tap_1` on the `unitiv` rows only, and `detailed_placement`, `filler_placement` and `check_placement` take the two-row cell without a message. `check_placement` reports a two-row cell moved off the `unitivdbl` rows (DPL-0004).

The probe reads the two-row LEF named by `PROBE_DOUBLE_LEF`, by default the routed study layout of `iv_dedfxtp_1` that `make router` writes (order `_2r_d`, 29 sites), takes the one macro on `unitivdbl` from it and puts that name in place of `dual_edge_ff` in the netlist. On the layout that `make router` wrote at 5e06dc7 it reported 0 violations in about 4 s. During development it ran on a hand-written stand-in of 16 sites, also with 0 violations, which is not kept.
