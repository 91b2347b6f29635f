# Dual-edge topology study

We chose the circuit of `iv_dedfxtp_1` on the schematic by running three candidate topologies through the same benches at tt and ss, counting their area in gate columns and sites, and routing each with the cell router. `de_tgmux` was picked. Its latches then turned out to keep their state through a sag only on charge, so the cell was resized for a steady sagged supply (Static retention below), and `cells/iv_dedfxtp_1.cdl` is `de_tgmux`'s circuit with that sizing. No candidate meets every binding row: all miss the clock-energy row on a like-for-like schematic comparison and the area bound by their column counts, the first sizings miss the static retention rows, and no one-row order was wired by the router. Two rows high, the cell's own netlist routes (Floorplan). The misses are listed at the end and stay on the pending list.

The topology figures come from these runs on commit 28316c7:

| run | what it made |
|---|---|
| `python -m ivdex.study.dual_edge -j 4` (733 s while the routing run below shared the machine) | the figure table, the area table and the pick |
| `python -m ivdex.study.dual_edge --loop -j 2` (after the commit, with the thresholds added to its table) | the loop thresholds and widths |
| `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge --orders --grid rows` | density, capacity, long nets, joins and crossings |
| `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge --grid rows --widen 8 -j 4` | the routing table |
| `tests/test_dual_edge.py` and the scratch runs named where they appear | the second simulations |

The static retention figures and those of the new sizing come from these runs:

| run | commit | what it made |
|---|---|---|
| `python -m ivdex.study.dual_edge iv_dedfxtp_1 de_tgmux de_weak de_pulse -j 7` (442 s on eight cores) | 7c325d7 | the figure table of the new sizing, the static figures of every candidate and of the kit flop, the areas and the pick |
| `python -m ivdex.study.dual_edge --cell-loop -j 2` | 69b1460 | the thresholds of the cell's own loop |
| `python -m ivdex.study.retention_currents -j 2`, on `de_tgmux.cdl` and on `cells/iv_dedfxtp_1.cdl` | d51850a and 69b1460 | the current tables |
| `signoff run signoff/ivdex.toml --only spec` | 22fc8f0 and 69b1460 | the schematic items of both sizings, with the 30 mismatch samples |
| `tests/test_retention_dc.py` and `tests/test_retention_currents.py` | | the second simulations |

The 7c325d7 run read every figure of the three candidates the same as the run on 28316c7, to the printed digits.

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

This sizing does not follow the Schmitt study's method. That method sets the pull-up at the full p band and the least length, then lengthens the nfets until the loop is centred. Here every device keeps the least width, and the pfets were lengthened for leakage (row R7 of the plan's review). At 1.6 and 1.8 V the loop is centred within 4% of the supply. At 0.3 V at ss its centre lies at 0.86 of the supply, so a held high input needs to droop by only 0.07 V to cross the lower threshold. The retention section below shows that this matters. The cell's own loop was resized later, with every device at 0.42/0.25 um and its centre near half the supply at the sag (Static retention below).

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
| lowest statically held supply (V), on 7c325d7 | 0.26 | 0.36 | 0.27 | 0.36 | 0.33 | 0.38 |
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

The latches therefore meet the retention row as the specification states it, but they do not keep their state through a long sag at ss. The specification now has static rows as well, and the cell was resized for them (next section).

## Static retention

### The bench

`benches/retention_dc_iv_dedfxtp_1.sp` has the four copies of the transient bench (stored 1 and 0, CLK left high and low, D moved to the other value, CLK driven by `iv_inv_1` on the same supply). Each copy takes its value by clocking at the corner supply. The supply then steps down by 10 mV every second, to 0.02 V, and each level is held for 0.99 s with time steps of up to 0.1 s. Each such step is a DC solution that starts from the one before, and the transient cuts its step where Newton fails, so the state is followed from the stored one and never restarts from gmin stepping. A plain DC sweep from `.nodeset` values jumped between states in the reviewer's run, and a ramp from `.ic` values lost the stored 0s because the other nodes started inconsistent. Note that ngspice ties its least step and its breakpoint spacing to the largest step, so the clocking is spread over tens of microseconds and `minbreak` keeps its 100 ps edges. With coarser settings a clock edge fell inside one long step and the latch came out of it in the wrong state.

The deck prints, for every level, the holding latch's storage nodes (M and Y of latch N with CLK high, of latch P with CLK low) and Q of each copy, halfway through the hold and at its end. `python3 -m ivdex.bench_figures retention_dc`, the bench's post step, counts a level as held only where every one of those nodes is on its own side of half the supply at both times and moved by at most 1% of the supply between them. `lowest_v` is the last level held before the first level lost. A missing or garbled line, a level out of order, a step over 10 mV or a first level other than the corner supply fails the run.

On the first sizing, scratch runs of the deck's drafts before 22fc8f0 read the same levels with holds of 1, 10 and 100 s at tt and of 1 and 10 s at ss, and a run takes about 11 s of ngspice at either corner. The kit's `sky130_fd_sc_hd__dfxtp_1` runs through the same deck with its probes moved to its master (CLK high) and slave (CLK low) latches (`dual_edge.moved_probes`).

### Where the first sizing lost its state

On the topology study's sizing (`de_tgmux`) the bench reads 0.27 V at tt and 0.36 V at ss, and 0.24 to 0.41 V over the 30 mismatch samples at tt (`signoff run --only spec` on 22fc8f0), against 0.15 and 0.20 V. At tt the stored 1s are lost first and at ss both values, in the held latch and in Q.

`python -m ivdex.study.retention_currents` explains this with a current balance at every node that the held state depends on. For one stored value and CLK level, the node under test is forced to half the supply, every other held node to its ideal rail, D to the other value, and the inner stack nodes are left free. The current that each device delivers into the node is read at that operating point. Devices that push the node back toward its stored side hold it, and the others disturb it, so a ratio of holding to disturbing current below 1 means that the node crosses half the supply even with ideal neighbours. The held Schmitt output is also tested together with Z (row `Y+Z`), because the on half of the multiplexer joins them and only then does the off half weigh against the Schmitt inverter's own devices. The table gives the worst of the four states for each node (run on d51850a, currents in pA):

| corner | supply (V) | node | worst state | holding | largest disturbing device | its current | all disturbing | hold over disturb |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 | M_N | 0, CLK high | 0.0936 | XFP1_N | 0.0575 | 0.0985 | 0.951 |
| tt | 0.15 | Y_N+Z | 1, CLK high | 0.0636 | XMP_P | 1.58 | 1.61 | 0.0394 |
| tt | 0.15 | Z | 1, CLK high | 6.24 | XMP_P | 1.58 | 1.58 | 3.95 |
| tt | 0.15 | Q | 0, CLK high | 0.164 | XOP | 2.46 | 2.46 | 0.0667 |
| tt | 0.15 | CKB | 0, CLK high | 1.76 | XCP | 0.0712 | 0.0712 | 24.7 |
| tt | 0.3 | M_N | 0, CLK high | 5.9 | XFP1_N | 0.065 | 0.11 | 53.6 |
| tt | 0.3 | Y_P+Z | 1, CLK low | 5.11 | XMP_N | 1.83 | 1.86 | 2.76 |
| tt | 0.3 | Q | 0, CLK high | 13.9 | XOP | 3.08 | 3.08 | 4.53 |
| ss | 0.15 | M_N | 0, CLK high | 0.272 | XTP_N | 5.2 | 10.3 | 0.0264 |
| ss | 0.15 | Y_N+Z | 1, CLK high | 0.0243 | XMP_P | 39.3 | 39.6 | 0.000614 |
| ss | 0.15 | Z | 1, CLK high | 112 | XMP_P | 39.3 | 39.3 | 2.84 |
| ss | 0.15 | Q | 0, CLK high | 0.553 | XOP | 110 | 110 | 0.00504 |
| ss | 0.15 | CKB | 0, CLK high | 34.8 | XCP | 9.8 | 9.8 | 3.55 |
| ss | 0.3 | M_N | 0, CLK high | 13.6 | XFP1_N | 5.68 | 11.3 | 1.2 |
| ss | 0.3 | Y_N+Z | 1, CLK high | 5.72 | XMP_P | 44.3 | 44.5 | 0.129 |
| ss | 0.3 | Q | 0, CLK high | 31.6 | XOP | 129 | 129 | 0.244 |

The Schmitt output alone (Y with Z at its rail) holds by a factor of 300 or more in every case, and CK has no disturbing device, since only the always-on gate drives it. The full table, with every state and device, is written to the run folder (`states.md`, `currents.csv`).

- A stored 1 is lost through the multiplexer. The off pfet `XMP_P` (0.15 um) leaks the open latch's high output into Z and the held Schmitt output, which only the 0.15 um nfets of the Schmitt inverter pull down: 39 pA against 0.02 pA at ss and 0.15 V, 1600 times short.
- A low Q is lost through the output pfet `XOP` (0.15 um), 110 pA against 0.55 pA from `XON` at ss.
- A held 0 is lost through the input pfet `XTP_N` and the feedback pfet `XFP1_N`, 10 pA together against 0.27 pA from the two series 0.15 um feedback nfets at ss.
- At tt and 0.3 V every node holds, the multiplexer path by a factor of 2.8 only, which agrees with the loss at 0.26 V.

The hand check of one current is in `tests/test_retention_currents.py`. For `XON` at ss and 0.15 V (Q forced to 0.075 V, gate at 0.15 V, threshold 0.75 V), n Ut gm with gm read from the operating point and n from our gm/ID extraction gives 0.545 pA against the table's 0.553 pA.

### The new sizing

The sizing was found by a search of about thirty candidates on the four DC states and the skew bench, in scratch runs that are not committed, so it is tuned on the benches that judge it. Every change below was kept only where those runs showed that it bought something. A scratch sweep of single 0.42 um wide devices with 0.15 V across them at ss set the direction: an on nfet carries 0.70 pA at L = 0.15 um, 0.07 pA at 0.18 um, 51 pA at 0.25 um and 43 to 50 pA from 0.30 to 0.60 um, while an off pfet leaks 44 pA at 0.15 um, 5.7 pA at 0.25 um and 0.07 pA at 0.50 um.

| devices | first sizing (W/L um) | new sizing (W/L um) | reason |
|---|---|---|---|
| Schmitt N0, N1 | 0.42/0.15 | 0.42/0.25 | an on nfet at 0.25 um carries 73 times more than one at 0.15 um |
| feedback FN0, FN1 | 0.42/0.15 | 0.42/0.25 | the same, against the input pfet's leakage into a held 0 |
| input pfets TP | 0.42/0.25 | 0.42/0.30 | less leakage into a held 0 (0.15 to 0.13 V at ss in the bench) |
| multiplexer nfets and pfets | 0.42/0.15 | 0.42/0.25 | the off pfet's leakage into the held output |
| output XON / XOP | 0.42/0.15, 0.64/0.15 | 0.42/0.25, 0.64/0.25 | Q high and low at the sag |
| always-on gate XAN / XAP | 0.42/0.26, 0.42/0.30 | 0.42/0.50, 0.42/0.22 | skew, which the longer multiplexer had raised to 20 ps |
| Schmitt N2, P0, P1, P2, feedback FP0, FP1 | 0.42/0.25 | unchanged | |
| clock inverter XCN / XCP, input nfets TN | 0.555/0.20, 0.755/0.20, 0.42/0.15 | unchanged | |

The pfets of the loop, the multiplexer and the output stage stay at 0.25 um rather than longer. In the same sweep at tt an on pfet at 0.30 um carries 0.37 pA against 1.98 pA at 0.25 um, and a candidate with 0.30 um pfets lost a held 1 at tt at 0.14 V. The clock inverter's nfet holds CKB low and keeps 0.20 um, below the 0.25 um of the plan for holding nfets: at 0.25 um it moved no level of the bench and cost skew and energy, and CKB holds by a factor of 3.55 at ss and 0.15 V (table below). The input nfets only leak in the holding latch and stay at 0.15 um.

All six Schmitt devices are now 0.42/0.25 um, and the loop is centred near half the supply at the sag (`python -m ivdex.study.dual_edge --cell-loop -j 2` on 69b1460):

| corner | supply (V) | upper threshold (V) | lower threshold (V) | loop width (V) | centre over supply | first sizing |
|---|---|---|---|---|---|---|
| tt | 1.8 | 1.121 | 0.557 | 0.564 | 0.47 | 0.48 |
| tt | 0.3 | 0.172 | 0.117 | 0.055 | 0.48 | 0.66 |
| tt | 0.15 | 0.073 | 0.066 | 0.007 | 0.46 | 0.86 |
| ss | 1.6 | 1.016 | 0.539 | 0.477 | 0.49 | 0.52 |
| ss | 0.3 | 0.188 | 0.143 | 0.045 | 0.55 | 0.86 |
| ss | 0.15 | 0.091 | 0.090 | 0.001 | 0.60 | no output crossing |

The Schmitt study's step of lengthening the nfets to centre the loop was not used as it stands, because at these supplies the nfet's current is not monotonic in length (the sweep above), so the lengths were set by measurement.

The current table of the new sizing (`python -m ivdex.study.retention_currents cells/iv_dedfxtp_1.cdl -j 2` on 69b1460) has every node above a ratio of 3.5 at 0.15 V at both corners. Its weakest nodes are CKB (3.55 at ss, unchanged), the held Schmitt output with Z (3.63 at ss, `XMP_P` 5.2 pA against 21.1 pA), M_N (3.79 at ss, `XFP1_N` against the feedback nfets) and Q (9.63 at ss).

### Figures of the new sizing

The study run on 7c325d7 took the new sizing through every bench of the topology study, beside the first sizing (`de_tgmux`) and the kit flop. Delays are at 2 fF unless stated.

| figure | new tt | new ss | first tt | first ss | kit flop tt | kit flop ss |
|---|---|---|---|---|---|---|
| lowest statically held supply (V) | 0.10 | 0.13 | 0.27 | 0.36 | 0.16 | 0.14 |
| lowest retained supply, 10 us sag (V) | 0.05 | 0.05 | 0.05 | 0.05 | | |
| worst skew (ps) | 8.88 | 8.50 | 6.17 | 8.62 | | |
| CLK rise, Q rise (ps) | 219.9 | 324.4 | 137.3 | 211.4 | | |
| CLK fall, Q rise (ps) | 224.5 | 316.0 | 143.5 | 203.5 | | |
| CLK rise, Q fall (ps) | 253.6 | 376.6 | 160.3 | 250.7 | | |
| CLK fall, Q fall (ps) | 244.7 | 375.5 | 156.9 | 247.6 | | |
| worst clock-to-Q at 10 fF (ps) | 369.1 | 531.4 | 239.8 | 379.7 | | |
| clock energy per bit, ratio to the kit's flop | 0.860 | 0.868 | 0.743 | 0.751 | 1 | 1 |
| energy per bit (fJ) | 18.09 | 14.15 | 15.62 | 12.24 | 21.04 | 16.31 |
| CLK pin (fF) | 7.24 | 7.14 | 6.26 | 6.17 | | |
| least high CLK pulse (ps) | 180.9 | 272.3 | 131.6 | 209.0 | | |
| least low CLK pulse (ps) | 223.0 | 318.0 | 184.4 | 251.2 | | |
| setup, rising / falling edge (ps) | 410.7 / 388.3 | 590.4 / 559.0 | 410.7 / 397.3 | 550.0 / 541.0 | | |
| hold, rising / falling edge (ps) | -11.5 / -2.5 | 2.0 / 2.0 | 10.9 / -7.0 | 15.4 / 6.4 | | |
| least sites, orders `de_tgmux` / `de_tgmux_b` | 30 / 31 | | 28 / 29 | | | |

The kit flop's energy is that of its schematic at twice the clock rate. Its static level is 0.16 V at tt and 0.14 V at ss, lost first as a stored 0 with CLK low at tt and both values at ss, so the kit's own flop would just miss the 0.15 V row at tt.

The new sizing meets both static rows and keeps the transient row. The cost is in the other rows:

- Clock-to-Q is about 60% longer (220 to 254 ps at tt against 137 to 160 ps), because every device on the path from the latch to Q is now 0.25 um long.
- The clock energy per bit rose from 0.74 to 0.86 of the kit flop's, against a bound of 0.60. The 0.25 um clocked gates of the feedback and the multiplexer, the 0.30 um input pfets and the 0.50 um nfet of the always-on gate all load CK and CKB.
- The least width rose from 28 to 30 sites (32.84 um2), against 27 sites (30 um2).
- The skew stays under 10 ps with 1.1 ps of margin at tt, which the layout's wiring will use up in part (row U4 of the plan's review).
- The least clock pulses grew by 40 to 70 ps and setup at ss by 40 ps.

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

`cells/iv_dedfxtp_1.cdl` has `de_tgmux`'s circuit, device for device, with the static-retention sizing (`test_the_chosen_cell_is_the_picked_candidate_resized`).

The pick now weighs the static retention row as well. In the run on 7c325d7 the three candidates, at their first sizings, all miss it (0.33 to 0.38 V at ss), and the resized cell is picked:

| candidate | worst skew (ps) | lowest retained (V) | lowest statically held (V) | clock energy ratio | least area (um2) | rows missed | excess |
|---|---|---|---|---|---|---|---|
| iv_dedfxtp_1 | 8.9 | 0.05 | 0.13 | 0.868 | 32.84 | clock energy, area | 0.541 |
| de_tgmux | 8.6 | 0.05 | 0.36 | 0.751 | 30.65 | static retention, clock energy, area | 1.673 |
| de_weak | 8.1 | 0.05 | 0.38 | 0.647 | 39.41 | static retention, clock energy, area | 1.925 |
| de_pulse | 32.7 | 0.05 | 0.36 | 2.488 | 32.84 | skew, static retention, clock energy, area | 6.914 |

Only `de_tgmux` was resized, so this does not show that its circuit is still the best one for a sagged supply. `de_weak`'s long unclocked keeper and `de_pulse`'s single latch were not sized for the static rows.

## Floorplan

On one seven-track row the chosen circuit has more nets over its tightest line than tracks, so no width wires it (Area and routability). Two floorplans were compared on the cell's own sizing:

- Local clock stages (`de_local`, one row, 38 transistors). Each latch, with the multiplexer half that it feeds, makes its own CK and CKB from CLK with a copy of the cell's clock stage, so only CLK, D and Z run the length of the cell.
- Two rows high (the orders `iv_dedfxtp_1_2r*` on `cells/iv_dedfxtp_1.cdl`, 34 transistors). Latch P and the multiplexer half that passes it sit in the lower row, and latch N with the other half in the upper row, which is flipped under a shared VPWR rail (`doc/layout.md`, Two rows high). D crosses between the rows on a diffusion crossing, Z on the output inverter's gate line, and CK and CKB on continued gate lines.

In every two-row order each latch keeps its Schmitt stack in two short runs joined at XN and XP, and the upper latch is mirrored about its clock columns, so that CKB and CK fall on the same two columns in both rows and cross there. The orders differ in where the clock stage and the output inverter sit:

| order | clock stage | output inverter | clock crossings |
|---|---|---|---|
| `iv_dedfxtp_1_2r` | lower row, right end | lower row | the latches' clock columns |
| `iv_dedfxtp_1_2r_b` | lower row, left end | upper row | the latches' clock columns |
| `iv_dedfxtp_1_2r_c` | upper row, right end | lower row, across a break of the stage's p band | the latches' clock columns |
| `iv_dedfxtp_1_2r_d` | as `_c` | as `_c` | the latches' clock columns and the multiplexer's, so the lower row needs no clock wire |

### Counts and routing

The counts come from `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge --orders --grid rows` and the routing from `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge --grid rows --widen 12 -j 4 iv_dedfxtp_1_2r iv_dedfxtp_1_2r_b iv_dedfxtp_1_2r_c iv_dedfxtp_1_2r_d` (the longest order took 1,740 s of grid build and search, on eight cores shared with other runs), both on fc846c7, and for the local stages from the same commands on `de_local` and `de_local_b` on 94e6672 (merged here as 8a3a966), one width to a run. The drc, lvs and abutment verdicts are those of `signoff run signoff/router_study.toml --only drc,lvs,abutment`: for `_2r_d` in `make router` at 5e06dc7, which routes it again at its routed width, and for `_2r` and `_2r_c` with `-D dual=2r` and `-D dual=2r_c` on the study's layouts at e76e90d. The abutment check sets each two-row layout beside itself and under and over the one-row cells of the configuration.

| floorplan | order | row | density | capacity | margin | least sites | routed at | nets on met1 | drc, lvs, abutment |
|---|---|---|---|---|---|---|---|---|---|
| local stages | `de_local` | - | 4 | 5 | 1 | 40 | none up to 52 | - | - |
| local stages | `de_local_b` | - | 5 | 5 | 0 | 37 | none up to 49 | - | - |
| two rows | `_2r` | lower, upper | 4, 4 | 5, 5 | 1, 1 | 22 | 33 (76 passes) | 13 | pass, pass, pass |
| two rows | `_2r_b` | lower, upper | 6, 4 | 5, 5 | -1, 1 | 22 | none up to 34 | - | - |
| two rows | `_2r_c` | lower, upper | 4, 4 | 5, 5 | 1, 1 | 19 | 27 (65 passes) | 16 | pass, pass, pass |
| two rows | `_2r_d` | lower, upper | 4, 4 | 5, 5 | 1, 1 | 20 | 29 (55 passes) | 14 | pass, pass, pass |
| one row, one stage | `de_tgmux` | - | 7 | 5 | -2 | 30 | none | - | - |

The sites of a two-row order are `unitivdbl` sites (2.19 um2 each), so `_2r_c` at 27 sites takes 59.12 um2 and `_2r_d` at 29 sites 63.50 um2. The one-row `de_tgmux` row is the single-stage order of the topology study, on its first sizing. Each two-row order has four crossings under the rail: D (diffusion), CKB and CK (gate) and Z (gate), and `_2r_d` two more for CKB and CK. Each crossing item takes one p-band break.

Orders `_2r`, `_2r_c` and `_2r_d` keep a track to spare at every line of both rows and still need 8 to 11 sites over their least width. The positions still shared at the least width and four sites over it (scratch runs of the router on each width, fc846c7) show why:

| order | sites | shared | where |
|---|---|---|---|
| `_2r` | 22 | 292 | CK and Z on the lower channel's li1 at x = 5.9 to 6.6 um, over the multiplexer |
| `_2r` | 26 | 114 | CK and CKB on met1 by the clock stage (x = 8.6 um), and D against M_P and Y_P by the D crossing (x = 2.2 to 2.7 um) |
| `_2r_c` | 19 | 336 | CK and CKB in the upper channel between the latch's clock columns and the multiplexer (x = 4.0 to 5.5 um), and CK against the contacts of Y_P and Y_N |
| `_2r_c` | 23 | 85 | CK, CKB and Y_N on the upper channel's li1 at x = 5.3 to 6.2 um, over the multiplexer |
| `_2r_d` | 20 | 211 | as `_2r_c` at 19 sites, at x = 4.2 to 5.2 um |
| `_2r_d` | 24 | 80 | D against M_P on the lower channel's li1 at x = 2.3 to 2.9 um |
| `de_local` | 40 | 402 | along the whole row: both supplies leaving line 5 through the channel, CLK against VGND and D against Z at stage P, CK_N, CLK, D and Z at stage N, CK_N and CKB_N against Y_N in latch N |
| `de_local` | 44 | 316 | the latch heads (supplies against Y_P and XN_P), CK_P against Y_P and D against Z at multiplexer P, and D, Z, CLK, CK_N and CKB_N at stage N |
| `de_local_b` | 37 | 541 | mostly at the two stages in the middle: CK_P, CLK, D and Z against the supplies, CK_N and CKB_N against CLK |
| `de_local_b` | 41 | 520 | stage P still, and Z against Y_N across latch N on its way to the output at the end |

In the local-stage orders CLK, D and Z pass over each stage where its CK and CKB drop from their contacts, and the shared positions fall slowly and unevenly with width (`de_local` 57 at 51 sites, 116 at 52). In the two-row orders two places stay shared. In the row that holds the clock stage, CK and CKB run from the stage over the multiplexer half to the latch's clock columns, where Y_N (or Z) also runs from the latch to the multiplexer, and the met1 rows above are broken by the drops of the multiplexer's nets, so three nets meet one or two channel tracks. In the lower row D runs from its crossing between the two Schmitt halves to its contacts past the XN0 and XP0 column, whose M_P contact needs the same stretch of channel. The density count sees a spare track at both places, because it counts a drop as one met1 row lost, while a pad at one height blocks its neighbour too on the router's grid.

### Figures

The schematic figures come from `python -m ivdex.study.dual_edge iv_dedfxtp_1 de_local -j 1` on 94e6672 (1,571 s). The two-row floorplan keeps the cell's circuit, so its schematic figures are those of `iv_dedfxtp_1`; its area is that of its orders.

| figure | two rows high, tt | two rows high, ss | local stages, tt | local stages, ss |
|---|---|---|---|---|
| worst skew (ps) | 8.88 | 8.50 | 8.76 | 7.39 |
| clock energy, ratio to the kit flop | 0.860 | 0.868 | 1.224 | 1.241 |
| CLK pin (fF) | 7.24 | 7.14 | 11.40 | 11.26 |
| setup and hold, rising edge (ps) | 410.7, -11.5 | 590.4, 2.0 | 424.2, -2.5 | 608.4, 2.0 |
| setup and hold, falling edge (ps) | 388.3, -2.5 | 559.0, 2.0 | 419.7, -16.0 | 603.9, -11.5 |
| least high and low pulse (ps) | 180.9, 223.0 | 272.3, 318.0 | 170.3, 202.0 | 265.2, 289.8 |
| lowest retained, transient (V) | 0.05 | 0.05 | 0.05 | 0.05 |
| lowest statically held (V) | 0.10 | 0.13 | 0.10 | 0.13 |
| area | 19 `unitivdbl` sites (41.60 um2) placed, 27 (59.12 um2) routed | | 37 sites (40.51 um2) placed, not routed | |

The local stages cost clock energy and pin load, as expected. The second stage adds its gate and drain load to CLK (11.4 fF against 7.2 fF) and a second set of clock drains, which takes the ratio from 0.86 to 1.22 of the kit flop's clock energy per bit. Its skew stays under 10 ps (8.8 ps at tt, 7.4 ps at ss).

### Clock crossings and skew on the layout

Both phases cross the rail alike in every order, at two adjacent clock columns of the latches, and in `_2r_d` at the two multiplexer columns too. `python -m ivdex.study.floorplan` runs the skew bench on the rc extraction of the routed `_2r_d` layout (`signoff extract`, `parasitics = "rc"`) and reads the delay from each phase's upper multiplexer gate to its lower one, which one poly line joins. By hand that line is about 14.5 squares of poly, mostly 0.15 um wide, at 48.2 ohm a square (0.7 kohm). Behind CKB's lower end hangs the multiplexer nfet alone (1.1 fF at 8.4 fF/um2 and 0.2 fF of overlap), which gives 0.77 ps. CK's crossing would carry the lower row's three CK gates and some li1 (3.2 fF, 2.24 ps) if it fed them alone, so its estimate is a bound. On the extraction that `make router` wrote at 5e06dc7:

| corner (2 fF) | CK rise, fall (ps) | CKB rise, fall (ps) | worst skew (ps) | clock-to-Q (ps) |
|---|---|---|---|---|
| tt | 0.07, 0.04 | 0.76, 0.95 | 8.63 | 420 to 461 |
| ss | 0.07, 0.03 | 0.77, 1.00 | 43.4 | 593 to 713 |

The ss row is from the same command with `--corner ss_100C_1v60`. CKB agrees with its estimate within the check's 0.6 to 1.6 times. The router fed the lower row's CK gates from both ends of the crossing, so CK's crossing carries almost nothing, well under its bound. In the 30-site layout of an earlier run of the same order (scratch, fc846c7) CK's crossing carried the three gates and read 2.1 and 2.4 ps against the 2.24 ps estimate. So the crossing adds at most about 2 ps to one phase, as the plan's review estimated, and less where the router feeds both ends.

The wiring adds far more skew than the crossings. The routed study layouts read 8.6 ps (tt) and 43 ps (ss) at 29 sites, and 47 ps at tt at 30 sites, against 8.9 ps on the schematic. In scratch runs on the 30-site layout (fc846c7, tt, 2 fF) the device junctions alone (the extracted netlist with its wiring capacitors taken out) gave 10.1 ps and the clock-to-Q rose by 40 ps. The wiring capacitance of CK alone (3.2 fF) gave 55.8 ps and that of CKB alone (3.0 fF) 61.9 ps, because the always-on gate and the clock inverter are matched for the schematic's loads only, and Y_P's alone gave 38.4 ps. Together they partly cancel (38.5 ps with every capacitor, 47 ps with the resistors too). The cell's layout must keep CK and CKB short and matched, and the drawn cell is judged on its own extraction.

### Block probe

`block/probe/run.sh probe_dbl` places six copies of the routed `_2r_d` layout among 20 `iv_inv_1`, 6 `iv_schmitt_1`, taps and fill on a core of 65 sites by 14 rows, with `unitivdbl` rows added beside the `unitiv` rows (`initialize_floorplan -additional_sites`). Detailed placement put every flop on a `unitivdbl` row that starts on a VGND rail (R0 or MX), and detailed routing ended with 0 violations on the layout that `make router` wrote at 5e06dc7 (about 4 s). The probe fails if a `unitivdbl` row starts on a VPWR rail, which OpenROAD itself does not check: with `-flip_sites unitiv` only the `unitiv` rows flip, and placement, fill and `check_placement` all pass on the wrong rails.

### Pick

We pick two rows high. It is the only floorplan that the router wires: three of its four orders route, `_2r_c` at 27 sites the narrowest, and the routed `_2r_d` is clean in drc, lvs and abutment in CI and is placed among one-row cells by OpenROAD with no violation. It keeps the cell's circuit, so the schematic figures that `signoff` holds today stand. The local clock stages match its skew on the schematic but take 1.22 to 1.24 of the kit flop's clock energy per bit against 0.86 to 0.87, and 11.4 fF on CLK against 7.2 fF, and neither of their orders routed up to 12 sites over its least width. Their least area (40.51 um2) is close to the two-row one (41.60 um2), so area does not separate them.

The area row is out of reach of both floorplans, as the plan's review expected (row W2 of `doc/design_review.rst`). 30 um2 is 13.7 two-row sites. Each row of this circuit holds 16 or 18 transistors in 14 gate lines with three breaks, at device lengths of 0.25 and 0.30 um, and needs 19 to 22 sites before routing and 8 to 11 more to route. A cell that fits would need about 13 transistors in each row with no break, for example a circuit of about 26 transistors at 0.15 um lengths, and a router that wires within a site or two of the least width.

## In signoff

`signoff/ivdex.toml` lists `iv_dedfxtp_1` with no layout, so its rows hold the schematic (items `ROW/schematic`). The skew bench's post step (`python3 -m ivdex.bench_figures skew`) reads the four delays from the run's log and prints `worst_ps`, and the static retention bench's (`retention_dc`) prints `lowest_v`. The static rows run on their own deck, so the 30 mismatch samples of `retention_dc_iv_dedfxtp_1_mismatch` rerun only that deck.

On the schematic items of the new sizing, `signoff run --only spec` at 69b1460 read:

| row | figure | bound |
|---|---|---|
| `cq_skew_iv_dedfxtp_1` | 6.1 to 8.9 ps | at most 10 ps |
| `retention_iv_dedfxtp_1` | 0.05 V at both corners | at most 0.15 V |
| `retention_dc_iv_dedfxtp_1` | 0.10 V at tt, 0.13 V at ss | at most 0.15 V |
| `retention_dc_iv_dedfxtp_1_mismatch` | 0.09 to 0.16 V over 30 samples at tt | at most 0.20 V in each |
| `retention_dc_iv_dedfxtp_1_stretch` | 0.13 V at ss (missed) | at most 0.10 V |
| `clock_energy_iv_dedfxtp_1` | 0.37 at both corners | at most 0.60 |

The skew rows are measured with equal CLK rise and fall edges of 100 ps from 0% to 100% (60 ps from 20% to 80%). With unequal edges, such as those of a sky130_fd_sc_hd__clkbuf_1 driving CLK, the skew fails the 10 ps row.

The sampled row costs 141 s on two cores (`taskset -c 2,3 signoff sim signoff/ivdex.toml retention_dc_iv_dedfxtp_1 --corner tt_025C_1v80 --schematic --samples 30` at 59edea0, the nominal run and 30 samples, while another job held cores 0 and 1). `.ci/run` on a clean clone took 567 s with eight cores at b1600dc (`signoff run` 91 s, its spec check 70 s) and 765 s under `taskset -c 0,1` at 59edea0 (`signoff run` 291 s, its spec check 253 s), both green with `SIGNOFF OPEN`.

The clock-energy figure sets our schematic against the kit flop's extracted netlist, which carries its wiring (48.4 fJ per bit at tt against 21.0 fJ for its schematic in the study on 28316c7). It is not a like-for-like comparison, so we hold the cell to the study's schematic ratio. The rows themselves stay pending until the layout exists.

## Second simulations

Each bench's figure is compared once with a second simulation in `tests/test_dual_edge.py`. The figures in the last column come from a scratch run of the same decks on 28316c7, since the tests print no figures:

| figure | second simulation | agreement |
|---|---|---|
| the four delays and the worst skew (tt, 2 fF) | a separate 1 ps transient whose CLK and Q crossings are read from the written waveforms | within 1 ps (test tolerance) |
| clock-driver energy per rising edge | C times VDD squared, with C the mean of the CLK pin's small-signal capacitance at 10 MHz with CLK low and high (5.59 and 6.06 fF at tt, 5.79 and 5.95 fF at ss) | 20.3 fJ against 18.9 fJ at tt and 15.8 against 15.0 fJ at ss (test tolerance 25%) |
| held level at lowest_v | DC operating point of the loop at that supply | does not agree, a listed miss (see Retention) |
| static lowest_v (tt and ss) | a transient of the same four copies that takes the supply to lowest_v in 1 ms and holds it there for 10 ms (`tests/cases/dual_edge/retention_hold.sp`), and another 20 mV below it | at lowest_v every node ends on its own side and within 2% of the supply of the bench's DC solution, and 20 mV below at least one node ends on the other side, at both corners (`tests/test_retention_dc.py`) |
| one current of the balance table | n Ut gm of the same device at its operating point, with n from our gm/ID extraction | 0.545 pA against 0.553 pA for `XON` at ss (test tolerance 10%) |

At tt the 10 ms transient has not settled: at 0.10 V its nodes still move by 1.2 to 2.8 mV between 6 and 11 ms, toward the DC solution (0.0786 V against 0.0786 V for the held M of a stored 1, 0.0635 V against 0.0633 V for its Q, in a scratch run of the test's deck on 040d7f4). At ss it matches the DC solution to the printed digits. The bench's own settling check is therefore not applied to the transient.

The retention figure and the static figure are also run at gmin 1e-18 S, where each must move by less than 1% (`test_the_retention_figure_moves_under_one_percent_at_lower_gmin` and `test_the_static_retention_figure_moves_under_one_percent_at_lower_gmin`, at ss).

## Misses

- Clock energy: no candidate meets 0.60 schematic against schematic. The R7 clock inverter (0.20 um devices) raised `de_weak` from 0.58 to 0.64 in scratch sweeps, and no sizing of the clock stage tried kept both its skew under 10 ps and its energy under 0.60. The static-retention sizing raised the cell's ratio from 0.74 to 0.86.
- Area: every candidate's least width is over 27 sites (30 um2), and the resized cell's is 30 sites.
- Routing: no one-row order of any candidate was wired at any width tried, with one clock stage or with local stages. Two rows high the cell's netlist routes at 27 to 33 sites, 8 to 11 over its least width (Floorplan).
- Skew on a layout: the routed two-row study layout reads 8.6 ps at tt but 43 ps at ss on its rc extraction, mostly from the wiring capacitance of CK and CKB (Floorplan).
- Static retention of the other candidates: only `de_tgmux` was resized for the static rows.
- Stretch skew (4 ps): the cell reads 8.9 ps. Stretch static retention (0.10 V): the cell reads 0.13 V at ss, where a stored 0 is lost first.
- The sizing was tuned on the benches that judge it, in scratch runs.
