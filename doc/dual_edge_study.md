# Dual-edge topology study

We chose the circuit of `iv_dedfxtp_1` on the schematic by running three candidate topologies through the same benches at tt and ss, counting their area in gate columns and sites, and routing each with the cell router. `de_tgmux` was picked and its netlist is `cells/iv_dedfxtp_1.cdl`. No candidate meets every binding row: all three miss the clock-energy row on a like-for-like schematic comparison and the area bound by their column counts, and none was wired by the router. The misses are listed at the end and stay on the pending list.

Every figure below comes from one of these runs, all on commit 28316c7:

| run | what it made |
|---|---|
| `python -m ivdex.study.dual_edge -j 4` (733 s while the routing run below shared the machine) | the figure table, the area table and the pick |
| `python -m ivdex.study.dual_edge --loop -j 2` (after the commit, with the thresholds added to its table) | the loop thresholds and widths |
| `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge --orders --grid rows` | density, capacity, long nets, joins and crossings |
| `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge --grid rows --widen 8 -j 4` | the routing table |
| `tests/test_dual_edge.py` and the scratch runs named where they appear | the second simulations |

## Candidates

Each candidate is a hand CDL in `tests/cases/dual_edge/` with the kit's port order (CLK D VGND VNB VPB VPWR Q), and each has two hand column orders.

| candidate | transistors | storage | multiplexing |
|---|---|---|---|
| `de_tgmux` | 34 | two latches, each closed by a clocked inverter | transmission-gate multiplexer and output inverter |
| `de_weak` | 30 | two latches, each closed by an unclocked inverter on long devices (nfet 0.42/2.0 um, pfet 0.42/1.0 um) | as `de_tgmux` |
| `de_pulse` | 32 | one latch, closed by a clocked inverter and opened by a pulse after each CLK edge | none |

All three share the clock stage of the plan: CKB comes from an inverter (nfet 0.555/0.20 um, pfet 0.755/0.20 um) and CK from an always-on transmission gate (nfet 0.42/0.26 um, pfet 0.42/0.30 um), so that both phases have the same depth from CLK. The lengths of the inverter keep CKB at a rail when the supply sags (see Retention below), and the transmission gate's lengths were then set by sweeps of the skew bench at both corners and loads. Those sweeps were scratch runs and are not committed.

`de_tgmux` is the balanced-phase design of the plan. `de_weak` removes the four clocked feedback gates. Its input gate is wider (pfet 0.755/0.25 um) so that it can overdrive the keeper, which a 0.42 um gate could not do at ss. `de_pulse` is the single pulsed latch with a dual-edge pulse generator from the published literature ("Comparative Delay and Energy of Single Edge-Triggered & Dual Edge-Triggered Pulsed Flip-Flops for High-Performance Microprocessors", ISLPED 2001). That paper is not on this machine, so no section of it is cited and nothing in the candidate is taken from its figures. In our version, two transmission gates compare CK and CKB with copies of themselves delayed by two inverters on 0.5 um devices. The gate that is on passes the phase that has just switched, so both edges take the same path. The latch is therefore open for about two inverter delays after each edge, and CK, CKB and the latch output stay local to one latch.

## Storage loops

Every latch's forward element is the six-transistor Schmitt-trigger inverter of the thesis ("Study of the Schmitt Trigger Inverter at Ultra-Low Voltage", UFSC, 2015, Figure 8 in section 3). In a latch it is drawn one finger per device at the least width: N0 and N1 0.42/0.15 um, N2 0.42/0.25 um, and P0, P1 and P2 0.42/0.25 um (`tests/cases/dual_edge/loop_schmitt.cdl`). This is smaller than `iv_schmitt_1`, whose two-finger N2 at 0.90 um and whose P2 are set by the input cell's hysteresis row, with 30 mV of margin on each side of the halved-N2 fault at ss. A storage loop has no hysteresis row of its own, and two copies of `iv_schmitt_1` alone take 20 of the 27 sites that the area row allows. The smaller loop has the following thresholds, with widths above both of the input cell's rows:

| corner | supply (V) | upper threshold (V) | lower threshold (V) | loop width (V) | centre over supply |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 1.135 | 0.592 | 0.543 | 0.48 |
| tt_025C_1v80 | 0.3 | 0.235 | 0.163 | 0.072 | 0.66 |
| ss_100C_1v60 | 1.6 | 1.068 | 0.586 | 0.481 | 0.52 |
| ss_100C_1v60 | 0.3 | 0.286 | 0.231 | 0.055 | 0.86 |

This sizing does not follow the Schmitt study's method. That method sets the pull-up at the full p band and the least length, then lengthens the nfets until the loop is centred. Here every device keeps the least width, and the pfets were lengthened for leakage (row R7 of the plan's review). At 1.6 and 1.8 V the loop is centred within 4% of the supply. At 0.3 V at ss its centre lies at 0.86 of the supply, so a held high input needs to droop by only 0.07 V to cross the lower threshold. The retention section below shows that this matters.

## Figures on the schematic

The benches are those that judge `iv_dedfxtp_1` in `signoff run`: `benches/skew_iv_dedfxtp_1.sp`, `benches/retention_iv_dedfxtp_1.sp` and `benches/clock_energy_iv_dedfxtp_1.sp`. The study runs each candidate through them under the cell's name, with the models and gmin of the sign-off configuration. Setup, hold and the least pulse come from the study decks `setup.sp`, `hold.sp` and `pulse.sp` in `tests/cases/dual_edge/`. Each is a bisection in one ngspice run, to 4.5 ps for setup and hold and 3.5 ps for the pulse.

| figure | de_pulse tt | de_pulse ss | de_tgmux tt | de_tgmux ss | de_weak tt | de_weak ss |
|---|---|---|---|---|---|---|
| worst skew (ps) | 22.87 | 32.72 | 6.169 | 8.619 | 7.281 | 8.103 |
| CLK rise, Q rise, 2 fF (ps) | 327.6 | 515 | 137.3 | 211.4 | 130.2 | 198.1 |
| CLK fall, Q rise, 2 fF (ps) | 343.1 | 544.5 | 143.5 | 203.5 | 137.5 | 190.6 |
| CLK rise, Q fall, 2 fF (ps) | 503.2 | 731.8 | 160.3 | 250.7 | 123.4 | 193.5 |
| CLK fall, Q fall, 2 fF (ps) | 523.7 | 761.3 | 156.9 | 247.6 | 125.9 | 193.6 |
| CLK rise, Q rise, 10 fF (ps) | 399.8 | 615.2 | 212 | 315.8 | 205.5 | 302.9 |
| CLK fall, Q rise, 10 fF (ps) | 415.1 | 644.3 | 217.5 | 307.2 | 212.4 | 294.8 |
| CLK rise, Q fall, 10 fF (ps) | 586.6 | 858.4 | 239.8 | 379.7 | 187.9 | 303.4 |
| CLK fall, Q fall, 10 fF (ps) | 609.5 | 891.1 | 235.6 | 377 | 189.1 | 302.8 |
| clock energy per bit, ratio to the kit's flop | 2.488 | 2.464 | 0.7426 | 0.7506 | 0.6371 | 0.6468 |
| energy per bit (fJ) | 52.34 | 40.18 | 15.62 | 12.24 | 13.4 | 10.55 |
| kit flop at twice the rate, per bit (fJ) | 21.04 | 16.31 | 21.04 | 16.31 | 21.04 | 16.31 |
| CLK pin (fF) | 10.64 | 10.05 | 6.263 | 6.174 | 5.722 | 5.665 |
| lowest retained supply (V) | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 |
| least high CLK pulse (ps) | 152.7 | 230.1 | 131.6 | 209 | 532.4 | 673 |
| least low CLK pulse (ps) | 145.7 | 209 | 184.4 | 251.2 | 574.6 | 732.8 |
| setup, rising edge (ps) | -137.3 | -218.2 | 410.7 | 550 | 1264 | 1740 |
| hold, rising edge (ps) | 415.2 | 599.4 | 10.94 | 15.43 | -47.46 | -92.38 |
| setup, falling edge (ps) | -146.3 | -236.1 | 397.3 | 541 | 1197 | 1687 |
| hold, falling edge (ps) | 415.2 | 608.4 | -7.031 | 6.445 | -92.38 | -146.3 |

Notes on the figures:

- The clock energy compares schematic with schematic. The kit's flop is the kit's own netlist in the same deck, clocked at 100 MHz against 50 MHz, with D held at 0 in one copy and at 1 in another. Each clock driver is charged the supply times the charge it sends into CLK after its rising edges (row C3 of our review). The CLK pin is that charge over the supply.
- A constraint is the worse of the two data directions. Setup and hold are the offsets at which clock-to-Q grows by 10% over a 4 ns setup or hold, or the capture fails. The least pulse is the narrowest CLK pulse (50% to 50%, 100 ps edges) that still writes the latch that is open during it, with D stable and opposite to that latch's old value (row C4 of our review).
- The Schmitt input makes setup long. M must pass the upper or lower threshold of the loop, so `de_tgmux` needs about 0.4 to 0.55 ns. In `de_weak` the input gate fights the keeper, and setup grows to 1.7 ns at ss, with a least pulse of 0.73 ns.
- `de_pulse` spends its clock energy in the pulse generator, whose delay pairs on 0.5 um devices switch at every edge. Its pulse generator was sized for a working pulse at ss and not tuned for skew.

## Retention

Every candidate reads a lowest retained supply of 0.05 V, the lowest level of the bench's list. That figure must be read with care. The bench's sag lasts 10 us, as the specification states, and the stored value survives it on charge, not in a working loop. This was shown three ways for `iv_dedfxtp_1` (`de_tgmux`), in scratch runs of the decks in `tests/cases/dual_edge/` on 28316c7 unless a bullet says otherwise:

- At the bench's lowest level, 0.05 V, the held latch's input node sits at 0.147 V (tt) and 0.052 V (ss) at the end of the hold, above or at the sagged supply. Its output sits at -0.11 V and -0.14 V. A DC operating point of the same circuit at a steady 0.05 V, started from the stored state, finds both nodes near mid-supply (0.026 and 0.033 V at tt), so the loop has no second state there. This comparison is `test_the_retained_level_is_the_loops_operating_point`, a listed miss.
- Scratch runs held the supply at the sagged level for 2 ms. At ss at 0.3 V the held latch of `de_tgmux` flipped within 100 us, and `de_weak` did the same. At tt at 0.3 V `de_tgmux` still held after 2 ms. At tt at 0.15 V its output had drifted up to 0.7 of the supply by 1 ms and to 0.94 of it by 2 ms.
- With the first clock stage (both lengths 0.15 um), a DC operating point at 0.15 V at ss put CKB at 0.98 of the supply with CLK high, so both phases opened every transmission gate. The clock inverter now uses 0.20 um devices, and CKB stays at 0.08 of the supply there. Both figures come from scratch runs before 28316c7, on `de_weak`, which has the same clock stage.

The latches therefore meet the retention row as the specification states it, but they do not keep their state through a long sag at ss. Longer loop pfets and a stronger feedback path (row R7 of the plan's review) are needed before the cell is drawn, and that work is on the pending list.

## Area and routability

The area count places each order with `columns.place`, which gives a split column the local pitch that its pads need. The orders pair a transmission gate's nfet with the pfet of a clocked gate on the same clock net in one column, so no order keeps a split column. In `de_tgmux` the multiplexer sits between the two latches. The `_b` order of `de_tgmux` is that of the router study's `rt_core30ck`. In `de_weak` the input-gate block and the multiplexer sit between the latches. The two long feedback columns take 4.56 um of the cell.

| order | gate columns | least sites | area (um2) | density | capacity | margin | long nets | joins | supply crossings |
|---|---|---|---|---|---|---|---|---|---|
| de_pulse | 19 | 30 | 32.84 | 5 | 6 | 1 | 5 | 9 | 2 |
| de_pulse_b | 18 | 30 | 32.84 | 5 | 5 | 0 | 5 | 10 | 2 |
| de_tgmux | 22 | 28 | 30.65 | 7 | 5 | -2 | 7 | 5 | 4 |
| de_tgmux_b | 24 | 29 | 31.75 | 8 | 6 | -2 | 8 | 4 | 2 |
| de_weak | 20 | 37 | 40.51 | 6 | 6 | 0 | 6 | 7 | 4 |
| de_weak_b | 20 | 36 | 39.41 | 7 | 5 | -2 | 7 | 7 | 4 |

Density and capacity are those of the tightest line, as defined in `doc/layout.md`. Long nets are the most nets that pass over one line without a terminal there. A join is a diffusion line where one net is contacted in both bands, and a supply crossing is a supply contacted in the band opposite its own rail.

The routing run took 2,481 s with four orders at a time, sharing the machine with the figure run for its first 12 minutes, at 80 passes for each width. It wired no order at any width tried:

| order | widths tried (sites) | positions still shared, least to most | grid s, all widths | search s, all widths | nets in clashes at every width |
|---|---|---|---|---|---|
| de_pulse | 30 to 38 | 124 to 341 | 94.6 | 845.3 | BD, CK, CKB, CLK, KD, VGND, X |
| de_pulse_b | 30 to 38 | 256 to 390 | 93.9 | 900.0 | BD, CK, CKB, CLK, K1, KD, VGND, X, Y |
| de_tgmux | 28 to 36 | 445 to 634 | 92.4 | 863.5 | CK, CKB, D, M_N, M_P, XN_P, XP_N, Y_N, Y_P, Z |
| de_tgmux_b | 29 to 37 | 552 to 707 | 175.5 | 1214.3 | every signal net but CLK and Q, and both supplies |
| de_weak | 37 to 45 | 194 to 334 | 289.7 | 1242.6 | CK, CKB, M_N, Y_N, Y_P, Z |
| de_weak_b | 36 to 44 | 210 to 358 | 235.4 | 1225.5 | CK, CKB, M_N, VGND, VPWR, XN_N, XP_N, Y_N, Y_P, Z |

The clashes gather in CK and CKB in every order, as they did in the router study's cores. In `de_tgmux` the order with the multiplexer between the latches shares fewer positions than the order of `rt_core30ck` (445 to 634 against 552 to 707), but neither was wired. `de_pulse`, whose clock and latch nets stay local, shares the fewest positions. With no routed layout there is no drc or lvs figure for any candidate, and the routed widths stay on the pending list.

## Pick

The pick weighs the four binding rows together, each at its worst over both corners and both loads: skew, lowest retained supply, clock energy on the schematic, and area by the least sites of any order. The candidate that misses the fewest rows wins. Between equals, the one that lies least far past its bounds wins, counted as the sum of each missed figure over its bound less one, and then the one with the least clock energy (`dual_edge.pick`).

| candidate | worst skew (ps) | lowest retained (V) | clock energy ratio | least area (um2) | rows missed | excess |
|---|---|---|---|---|---|---|
| de_pulse | 32.7 | 0.05 | 2.488 | 32.84 | skew, clock energy, area | 5.514 |
| de_tgmux | 8.6 | 0.05 | 0.751 | 30.65 | clock energy, area | 0.273 |
| de_weak | 8.1 | 0.05 | 0.647 | 39.41 | clock energy, area | 0.392 |

`de_tgmux` is picked. It misses the area bound by one site, and its clock energy is 25% over the bound. `de_weak` comes closer on energy, but its long keeper devices cost eight sites more, and its setup and least pulse are about three times longer. `de_pulse` misses the skew row as well. Its single latch keeps the clock nets short, but its clock energy is 2.5 times the kit's.

`cells/iv_dedfxtp_1.cdl` is `de_tgmux`'s netlist under the cell's name (`test_the_chosen_cell_is_the_picked_candidate`).

## In signoff

`signoff/ivdex.toml` lists `iv_dedfxtp_1` with no layout, so its rows hold the schematic (items `ROW/schematic`). The skew bench's post step (`python3 -m ivdex.bench_figures skew`) reads the four delays from the run's log and prints `worst_ps`. On the schematic items, `signoff run --only spec` on the working tree after commit 28316c7 read a skew of 5.5 to 8.5 ps and a lowest retained supply of 0.05 V at both corners. It also read a clock-energy ratio of 0.32 at both corners. That last figure sets our schematic against the kit flop's extracted netlist, which carries its wiring: 48.4 fJ per bit at tt against 21.0 fJ for its schematic in the study. It is not a like-for-like comparison, so we hold the topology to the study's 0.74 to 0.75. The rows themselves stay pending until the layout exists.

## Second simulations

Each bench's figure is compared once with a second simulation in `tests/test_dual_edge.py`. The figures in the last column come from a scratch run of the same decks on 28316c7, since the tests print no figures:

| figure | second simulation | agreement |
|---|---|---|
| the four delays and the worst skew (tt, 2 fF) | a separate 1 ps transient whose CLK and Q crossings are read from the written waveforms | within 1 ps (test tolerance) |
| clock-driver energy per rising edge | C times VDD squared, with C the mean of the CLK pin's small-signal capacitance at 10 MHz with CLK low and high (5.59 and 6.06 fF at tt, 5.79 and 5.95 fF at ss) | 20.3 fJ against 18.9 fJ at tt and 15.8 against 15.0 fJ at ss (test tolerance 25%) |
| held level at lowest_v | DC operating point of the loop at that supply | does not agree, a listed miss (see Retention) |

The retention figure is also run at gmin 1e-18 S, where it must move by less than 1% (`test_the_retention_figure_moves_under_one_percent_at_lower_gmin`).

## Misses

- Clock energy: no candidate meets 0.60 schematic against schematic. The R7 clock inverter (0.20 um devices) raised `de_weak` from 0.58 to 0.64 in scratch sweeps, and no sizing of the clock stage tried kept both its skew under 10 ps and its energy under 0.60.
- Area: every candidate's least width is over 27 sites (30 um2).
- Routing: no order was wired at any width tried (see the routing table), so no candidate has a routed width, a drc or an lvs figure.
- Retention through a long sag, as described above.
- Stretch skew (4 ps): `de_tgmux` reads 8.6 ps.
