Design review table
===================

Each finding of the plan's design review, and each case of the second review that held, is
listed with its severity, what we did about it and the test or run that covers it. A row whose
part is not built yet names the test that will cover it and is marked open. The figures in the
plan review rows come from the design review's own probes; those in the second review rows come
from the runs that each row names.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, status
   * - R1
     - A 0.52 um gate channel cannot hold a poly contact, which needs 0.19 um (licon.14) +
       0.17 um + 0.235 um (licon.9 with psdm.5a), so an inverter fails DRC.
     - high
     - Bands at 0.235 to 0.79 um and 1.39 to 2.145 um leave a 0.60 um channel. The rule values
       live in ``ivdex.tech`` under their manual names, and the router's
       ``grid.implant_shapes`` refuses a contact that breaks licon.14, or that licon.9 would
       need a psdm cut for where psdm.5a forbids one.
     - ``tests/test_devices.py`` (contact accepted at the contact row, 5 nm closer to the n band
       refused, 10 nm closer to psdm beside full-width pfets refused),
       ``tests/test_tech.py::test_channel_width_limit_for_a_poly_contact``, and ``signoff run``
       drc on ``iv_inv_1`` in CI. Closed.
   * - R2
     - pfet_01v8 has no ngspice model below 0.42 um, yet Magic extracts a 0.36 um pfet cleanly,
       so the cell passes DRC and LVS and then stops every simulation.
     - medium
     - ``devices.check_device`` refuses pfets under 0.42 um, nfets under 0.36 um, and nfet_01v8
       between them, which must be special_nfet_01v8.
     - ``tests/test_devices.py::test_narrow_pfet_is_refused`` (0.36 and 0.41 um) and the nfet
       width cases. Closed.
   * - R3
     - The channel holds a gate contact or one horizontal li1 wire at any x, so CK, CKB and D
       cannot all run on li1.
     - medium
     - The router wires all nets together on li1 and met1, with poly contacts at several
       heights, and every pin reserves two met1 access points that it reaches without met1.
       A pin that cannot is refused.
     - ``tests/test_router.py`` (access points covered or left at one refused, two nets that
       swap bands with the gate's contact between them); the latch and cores in
       ``doc/layout.md``. Open until the block's ``routed`` check passes.
   * - R4
     - With met1 rails alone, the routed block's VPWR splits into one net per pair of rows and
       LVS reports opens.
     - medium
     - The block's grid joins the rails with vertical met4 straps to block pins.
     - ``signoff run`` routed on a block of three or more rows. Open: no block yet.
   * - R5
     - A gap of one to three sites leaves the cells' n-wells 0.08 to 1.0 um apart, below
       nwell.2a.
     - medium
     - Every gap is filled, with ``iv_tap_1`` until ``iv_fill_1`` exists, and every cell's GDS
       is built before the block.
     - ``signoff run`` routed drc. Open: no block yet.
   * - R6
     - The constraint bench's "fails 30% short" has no meaning for negative or near-zero
       constraints.
     - medium
     - The short point moves toward the edge by the larger of 30% and 10 ps; disturbed means a
       wrong value, a half-swing glitch or more than 10% push-out.
     - Constraint bench unit cases with a negative setup and a near-zero hold. Open: the bench
       comes with the first flip-flop.
   * - R7
     - At ss and 100 C a minimum inverter with 0.15 um pfets leaks its output high at a deep
       sag, so a latch of such inverters loses a stored 0.
     - high
     - Longer devices in the storage loops, the input and feedback gates, the local clock
       buffer, and every cell that may drive a clock (see C1). The retention bench sags D and
       CLK with the supply.
     - Retention bench at ss on the extracted netlist and ``signoff run`` spec row retention.
       The transient row alone was met on charge, so the static rows of row V1 judge the loops
       too. The resized schematic of ``iv_dedfxtp_1`` (0.25 um loops, multiplexer and output
       inverter, 0.30 um input pfets) meets both on ``signoff run --only spec`` at 69b1460. Open
       until the layout is judged. For ``iv_inv_1`` the sag rows below are closed.
   * - R8
     - A halved feedback nfet is caught only at ss, and only for N2 between about 0.7 and
       1.1 um (with N0 = 0.84 um and N1 = 0.42 um).
     - medium
     - N2 is drawn as two equal fingers, 0.555/0.90 um each, beside N0 at 0.555/0.30 um and N1
       at 0.555/0.66 um, so that the window is set by lengths in one n run. On the extracted
       layout at ss the drawn loop is 0.473 V and the halved one 0.404 V, 33 mV above and 36 mV
       below the 0.44 V row. The sizing runs are in ``doc/schmitt_study.md``.
     - Spec rows ``hysteresis_iv_schmitt_1`` and ``hysteresis_iv_schmitt_1_sag`` at both corners
       and the fault entries ``schmitt_feedback_half_lvs`` and ``schmitt_feedback_half_hysteresis``
       in ``signoff run`` (the row catches the fault at ss only), and
       ``tests/test_schmitt_sizing.py::test_drawn_thresholds_at_ss`` on the schematic. Closed.
   * - R9
     - A fault whose build runs ``signoff extract`` or the characteriser fails to build on a
       layout that breaks LVS, which counts as no catch.
     - medium
     - Each fault's build reruns only its cell's generator. The halved-N2 patch also turns off
       the placer's check that every device is placed and the generator's own comparison with
       the netlist, either of which would otherwise refuse the layout
       (``tests/test_schmitt_cell.py::test_halved_feedback_nfet_is_refused_by_the_generator``).
     - ``signoff run`` faults: both ``iv_schmitt_1`` entries are caught. Open for the two
       flip-flop faults.
   * - R10
     - The plan's budget scaled to two cores is about 180 minutes.
     - medium
     - The budget is set for two cores (55 minutes) and measured under ``taskset -c 0,1``.
       The characteriser runs one ngspice process for each cell and corner, which loads the
       models once.
     - ``.ci/run`` on a clean clone timed with all cores and with two, in each closing note;
       ``make signoff`` prints the time of ``signoff run``. Open for as long as the library
       grows.
   * - R11
     - With CKB from one inverter and CK from a second, the first device to turn on in the
       multiplexer swaps with the edge, giving 31 ps (tt) and 44 ps (ss) of skew.
     - high
     - Both gates of each multiplexer transmission gate are driven by clock phases of equal
       depth; the topology is chosen on the schematic first.
     - ``benches/skew_iv_dedfxtp_1.sp`` prints all four delays at tt and ss, 2 fF and 10 fF, and
       ``signoff run`` holds the schematic of ``iv_dedfxtp_1`` to the skew row (6.1 to 8.9 ps
       with the static-retention sizing, ``--only spec`` at 69b1460). Open until the extracted
       layout meets it.
   * - R12
     - The first topology uses 0.62 of the kit flop's clock energy per bit against a bound of
       0.60, and the two-bit cell needs about 54 sites against 45.
     - high
     - Topology study before drawing, counted in columns and sites, on extracted netlists of
       both cells.
     - ``benches/clock_energy_iv_dedfxtp_1.sp`` has the kit's flop in the same deck. On the
       schematic against the kit's schematic the chosen topology used 0.74 to 0.75 of its clock
       energy at 28 sites, and with the static-retention sizing (row V1) it uses 0.86 to 0.87 at
       30 sites (``doc/dual_edge_study.md``, study run on 7c325d7). Open: both rows are missed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, status
   * - C1
     - A clock driver whose supply sags flips its output and clocks the flip-flops. With both
       lengths at 0.15 um, an inverter with its input high puts out 0.955 of a 0.15 V supply at
       tt and 0.978 at ss, 0.945 of 0.2 V at ss and 0.136 of 0.3 V at ss
       (``tests/cases/review2/inv_sag_lengths_tt.sp`` and ``_ss.sp``, schematic, gmin 1e-15 S,
       run on the gmin change). A longer pfet alone does hold the rails: with a 0.15 um nfet
       and a 0.30 um pfet the outputs at 0.15 V are 0.0064 and 0.947 of the supply at tt and
       0.011 and 0.992 at ss. The tt deck with only its gmin line set to ngspice's default of
       1e-12 S reads 0.650 for that high output (and 0.091 for the low one), the figure that
       this row gave before gmin was set in the decks.
     - high
     - ``iv_inv_1`` uses L = 0.20 um for the nfet and 0.22 um for the pfet, which keeps both
       outputs within 10% of their rails at 0.15, 0.2 and 0.3 V at both corners (0.0035 and
       0.993 at 0.15 V at tt, 0.033 and 0.997 at ss, in the same run). The lengths cost speed:
       in a side-by-side fanout-of-4 run of the extracted cells at tt
       (``tests/cases/review2/inv_fo4_tt.sp``, run on the gmin change) the rise delay is
       187.5 ps against 115.0 ps for ``sky130_fd_sc_hd__inv_1`` (1.63 times) and the fall delay
       116.4 ps against 84.7 ps (1.37 times). The 0.15/0.30 um pair has not been simulated for
       delay. ``iv_inv_2`` and ``iv_buf_2`` must hold the rails too; their lengths are to be
       chosen by running both pairs for sag and delay.
     - Spec rows ``sag_low_iv_inv_1`` and ``sag_high_iv_inv_1`` (bench
       ``benches/sag_iv_inv_1.sp``) on the extracted netlist in every ``signoff run``, and
       ``tests/test_review_cases.py::test_sagged_inverter_lengths_of_row_c1`` on the schematic
       decks. Closed for ``iv_inv_1``, and ``benches/retention_iv_dedfxtp_1.sp`` drives CLK from
       ``iv_inv_1`` on the sagging supply. Open: the other clock-capable cells, and the retention
       run with CLK driven by each of them.
   * - C2
     - The Liberty model of a dual-edge cell reads, to a tool that ignores
       ``clocked_on_also``, as a rising-edge flop. Yosys's ``dfflibmap`` maps
       ``always @(posedge clk)`` onto such a cell as a direct match.
     - high
     - Every dual-edge cell carries ``dont_use : true`` in both Liberty files, and its
       datasheet says that it is placed by name only. With ``dont_use`` Yosys leaves the cell
       alone.
     - ``tests/test_review_cases.py`` (both mappings). Open until the dual-edge Liberty exists.
   * - C3
     - Integrating v times i of an ideal clock source over whole cycles counts a capacitive
       pin as free, because the source takes the charge back. Into 4.8 fF at 1.8 V, two cycles
       give 0.06 fJ this way against 31.1 fJ from a real driver.
     - high
     - The clock-energy benches charge the clock driver the supply voltage times the charge
       that it sends into CLK on rising edges, with no credit for charge returned.
     - ``tests/test_review_cases.py::test_ideal_clock_source_hides_the_pin_energy``
       (``tests/cases/review2/clock_charge.sp``); ``benches/clock_energy_iv_dedfxtp_1.sp`` charges
       its drivers this way, and ``tests/test_dual_edge.py`` compares the driver's charge with
       C times VDD squared of the pin from a small-signal run. Open for the bench of
       ``iv_dedfx2b_1``.
   * - C4
     - A clock pulse too short to write a latch through its input gate loads stale data at the
       next edge while setup and hold are met. Found by reading the plan, not simulated: no
       flip-flop exists yet.
     - high
     - Characterise the least high and low CLK pulse of each flip-flop, with D stable and
       opposite to the latch's old value, write both to Liberty and check them in the
       constraint bench.
     - The least pulses of each topology candidate are study figures in
       ``doc/dual_edge_study.md`` (``tests/cases/dual_edge/pulse.sp``; 132 to 251 ps for
       ``iv_dedfxtp_1`` in the study run on 28316c7). Open until they reach Liberty and the constraint bench.

Router review
-------------

These rows come from the second turn of the plan's design review, on the cell router and its
grid. Widths and pass counts are those of the runs named in ``doc/layout.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, status
   * - T1
     - A column whose n and p gates carry different nets needs two poly pads, and at the
       0.46 um gate pitch neither fits beside full-width devices.
     - high
     - The placer (``ivdex.columns``) moves the gates beside a split column out to
       ``split_reach`` and its contacted columns out to ``split_contact``, so that one pad fits
       on each side, and ``check_split`` refuses a split column closer than that. Narrow devices
       leave the channel taller, and the router may also put the two pads at different heights.
     - ``tests/test_router.py``: ``test_split_column_at_the_gate_pitch_is_refused_and_wider_accepted``,
       ``test_placer_gives_a_split_column_its_local_pitch`` and
       ``test_split_column_routes_clean``. Closed.
   * - T2
     - Two nets on neighbouring positions break a rule that neither breaks alone.
     - medium
     - Every position of the grid carries the shapes that using it draws, and two positions
       whose shapes on one layer stand closer than the rule (li.3, m1.2, ct.2, poly.2,
       licon.2, npc.2, psdm.1) form a conflict that at most one net may use. The search
       prices each conflict, and the drawn wiring is checked again before it is kept.
     - ``tests/test_router.py::test_crowded_chain_routes_clean_in_the_kit_deck`` (the kit's
       KLayout deck on a routed three-inverter chain) and
       ``test_li1_exactly_li3_from_another_net_is_free_and_5nm_closer_is_not``. Closed.
   * - T3
     - An exact solver of a 25-site cell ended undecided after 74 s, and an undecided solve has
       no branch.
     - high
     - The search is PathFinder with a limit of ``search.PASSES`` passes. A generator that
       does not converge is widened by one site at a time up to its own count
       (``common.place_and_route``) and otherwise fails its build with "no wiring found".
     - ``tests/test_router.py::test_no_convergence_at_the_last_width_fails_the_build``; the
       pass and time benchmark in the closing note of the router issue. Closed for the drawn
       cells; the benchmark of ``iv_dedfxtp_1`` waits for its generator.
   * - T4
     - The first router refused a supply on a drain in the opposite band.
     - medium
     - Supplies are routed as signals to their own rail from either band.
     - ``tests/test_router.py::test_supplies_in_the_opposite_bands_are_wired_to_their_rails``
       and ``signoff run`` drc and lvs on ``iv_schmitt_1``, whose middle column has N2's VPWR
       drain under P2's VGND drain. Closed.
   * - T5
     - On met1 rows at 0.28 um pitch an mcon pad stands 0.095 um from wires on both
       neighbouring rows.
     - high
     - Horizontal met1 runs on the block's five rows, with off-grid rows only where no pad
       lands; a pad is a position whose shape conflicts with every shape closer than m1.2 on
       its own and the neighbouring rows.
     - ``tests/test_router.py::test_met1_pad_between_two_passing_wires_is_clean`` (kit deck)
       and ``test_pad_on_a_neighbouring_row_conflicts_with_a_pad_but_not_with_a_wire``; the
       study cases on both grids in ``doc/layout.md``. Closed.
   * - T6
     - Off-grid wire and crowded access points can cost the block router its landing.
     - medium
     - Each pin reserves two access points on the block's grid, each a landing pad and cut
       that conflict with other nets' shapes, reached from the pin without met1.
     - ``block/probe/run.sh``: 29 cells on ``unitiv`` rows routed by OpenROAD with zero
       detailed-routing violations. Closed.
   * - T7
     - The cores of the topology study were to be routed before their topology was chosen,
       and the benchmark named a cell with no generator.
     - medium
     - The router lands with tests on ``iv_inv_1``, ``iv_schmitt_1`` and small cases, and the
       latch and cores are study figures in ``doc/layout.md``, not gates.
     - ``python -m ivdex.study.router_study`` and ``signoff run signoff/router_study.toml --only
       drc,lvs``. Closed.
   * - T8
     - The topology study's figures (long nets over a column, joins, crossings, routed width) and
       its pick had no checks, and the candidates had no column orders.
     - medium
     - Each candidate in ``tests/cases/dual_edge/`` has two hand column orders, and
       ``ivdex.density`` counts long nets, n-to-p joins and supply crossings for
       ``router_study --orders``. ``dual_edge.pick`` takes the candidate that misses the fewest
       binding rows, then the one least far past them, then the least clock energy.
     - ``tests/test_dual_edge_counts.py`` (``de_pulse_b`` counted line by line against the code,
       every order counted with no split column, garbled netlists and a missing order refused) and
       ``tests/test_dual_edge.py`` (the pick with unequal figures in both orders, a figure just
       past each bound, a garbled or missing candidate netlist refused). Closed. The study's
       figures are in ``doc/dual_edge_study.md``.
   * - U1
     - The kit's diagonal poly crossover needs 1.435 um of channel and ours is 1.07 um beside
       0.42 um devices, so a crossover pair of a transmission gate needs a local pitch of at
       least 0.72 um with rectangles, and only one of its two clocks can cross.
     - high
     - Split columns are avoided by the order: each transmission gate's nfet shares its column
       with the clocked feedback pfet on the same clock, as every study order except the
       split ones does. ``router.straps`` offers a poly strap between gate groups of one net
       in neighbouring gate columns only where poly.2, poly.4, licon.11 and half of poly.2 from
       the cell sides hold at the pitch placed. A strap never crosses diffusion and spans two
       columns at most. It carries no licon, so no npc rule applies.
     - ``tests/test_straps.py``: the crossover accepted at 0.720 um and refused at 0.715 um
       (5 nm inside poly.2 of another net's gate), refused across diffusion, exactly poly.4
       from diffusion and never closer, no strap across another net's column, and a strapped
       pair routed clean in the kit's KLayout deck. Closed.
   * - U2
     - The 30-transistor core takes its four clock phases as pins, so its clock stage was
       left out of the 27-site area count.
     - high
     - ``rt_core30ck`` is the core with its clock stage, CLK in and the four phases made
       inside, routed as a case of its own.
     - The router study in ``doc/layout.md``; its width against 27 sites stays on the
       pending list while it is not met. Open.
   * - U3
     - Building the grid of a 30-transistor core took most of its first pass, and widening
       paid for it again at every width.
     - medium
     - Contact legality is worked out once for each column's surroundings, moved to the
       gate's x, and reused across widths (``grid.ColumnView``). Strap legality is cached
       the same way, and the conflict lists are built with sparse matrices.
     - ``tests/test_router_faults.py::test_grid_is_the_same_whatever_the_contact_cache_holds``
       and ``test_a_wider_cell_works_out_again_only_the_columns_whose_surroundings_changed``;
       grid and search seconds for every case in ``doc/layout.md``. Closed.
   * - U4
     - ``signoff`` extracts capacitance only by default, so a poly strap or a long li1 clock
       wire on one multiplexer phase never reaches the skew bench.
     - medium
     - Dual-edge cells are extracted with ``parasitics = "rc"`` and characterised on that
       netlist.
     - ``iv_dedfxtp_1``'s ``[[cell]]`` entry and its skew bench, which come with its layout.
       Open.
   * - U5
     - Density counted every net with terminals on both sides of a column, including a net
       with its own pad or join in the column, so a routable order could look unwireable.
     - medium
     - ``ivdex.density`` leaves out of a column's density every net with a terminal in that
       column, counts a net that crosses in a poly strap apart from the tracks, and only ranks
       orders. The definitions are in ``doc/layout.md``.
     - ``tests/test_density.py::test_latch_counted_by_hand`` (rt_latch counted line by line
       against the code), the tightest column found first and last, and garbled orders
       refused. Closed.
   * - U6
     - The grid offered a poly pad 0.095 um from the cell side, so two abutted cells could
       stand 0.19 um apart against poly.2.
     - low
     - Every router position keeps half its layer's spacing from the cell sides (li1, met1,
       poly, licon, mcon and npc), as the placed devices do.
     - ``tests/test_router_faults.py``: no position of ``rt_latch`` at 11 sites within half a
       spacing of a side, a pad at half of poly.2 accepted and 5 nm closer refused, and
       routed cells checked shape by shape. Closed.

Static retention review
-----------------------

These rows come from the fourth turn of the plan's design review, which found that the retention
row was met on charge. The figures come from ``signoff run signoff/ivdex.toml --only spec`` and
``python -m ivdex.study.retention_currents`` at 69b1460, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, status
   * - V1
     - A DC continuation of the topology study's schematic from the stored state loses it at
       0.27 V (tt) and 0.36 V (ss) against the 0.15 V row, and at 0.24 to 0.41 V over 30
       mismatch samples at tt. The current balances name the devices: at ss and 0.15 V the
       off multiplexer pfet leaks 39 pA into the held Schmitt output against 0.02 pA that
       its 0.15 um nfets return, the output pfet leaks 110 pA into a low Q against 0.55 pA,
       and the input pfet and feedback pfet leak 10 pA into a held 0 against 0.27 pA from
       the two series feedback nfets.
     - high
     - Every nfet of the loops, the multiplexer and the output inverter at 0.25 um, their
       pfets at 0.25 um, the input pfets at 0.30 um, and the always-on clock gate retuned for
       skew (nfet 0.50 um, pfet 0.22 um). The clock inverter keeps 0.20 um, because 0.25 um
       moved no retention level and cost skew and energy in the sizing search. The loop's
       centre at 0.3 V moved from 0.66 (tt) and 0.86 (ss) of the supply to 0.48 and 0.55.
     - ``benches/retention_dc_iv_dedfxtp_1.sp`` in ``signoff`` (rows
       ``retention_dc_iv_dedfxtp_1`` and ``_mismatch`` on the schematic: 0.10 V at tt,
       0.13 V at ss, 0.09 to 0.16 V over the 30 samples), the current table in
       ``doc/dual_edge_study.md`` (every node's hold over disturb above 3.5 at 0.15 V at both
       corners), and ``tests/test_retention_dc.py`` (10 ms at the figure keeps every state,
       20 mV below loses one, at both corners). Open until the layout is judged.
   * - V2
     - Judging retention on Q alone reads a flipped latch as kept where the weak output
       inverter stays high, and an intact latch as lost where it sags.
     - high
     - The static bench prints the holding latch's two storage nodes and Q of each copy, and
       ``bench_figures.lowest_held`` counts a level only where every one of them is on its own
       side of half the supply at two times in the hold and has settled between them. The
       output inverter is now sized for the sag (0.25 um devices).
     - ``tests/test_retention_dc.py``: Q stuck high over a flipped latch and an intact latch
       behind a flipped Q both count as lost, a node just on either side of half the supply,
       a node still moving, and garbled or missing runs refused. Closed.
   * - V3
     - Thirty mismatch samples of the transient deck rerun all of it for each sample, about
       half of CI's time on two cores.
     - high
     - The static rows have a deck of their own (about 11 s of ngspice for each sample), and
       the transient deck bisects its list of levels (five transients in place of up to
       twenty).
     - ``.ci/run`` timed on a clean clone with all cores and under ``taskset -c 0,1``, with the
       sampled row's own time (``doc/dual_edge_study.md``, In signoff). Closed.

Floorplan review
----------------

These rows come from the fifth turn of the plan's design review, on the floorplan of the dual-edge
cells. The figures come from the runs that ``doc/dual_edge_study.md`` (Floorplan) names: the
router study on fc846c7 and ``make router`` at 5e06dc7, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, status
   * - W1
     - Under a shared VPWR rail the two p bands are 0.47 um apart, where no poly contact fits
       (0.64 um with licon.9 and psdm.5a), and poly over diffusion is a gate, so a diffusion net
       such as D cannot cross on a plain poly strap.
     - medium
     - A two-row order crosses a gate net on a gate line whose p gates carry it in both rows, or
       on a crossing item ``=NET`` that continues a gate line into the other row's channel, and a
       diffusion net on crossing items in both p bands at one gate line, each over a break and
       contacted in each row's channel. ``columns.check_crossing`` holds the crossing poly.4 from
       the diffusion beside it, and ``ivdex.density`` counts the crossings and their breaks.
     - ``tests/test_two_row.py``: a crossing at poly.4 clean in the kit's KLayout deck and in
       Magic's full rules, and 5 nm closer refused by the generator and flagged poly.4 by Magic
       (the KLayout deck has no poly.4 rule); ``rt_row2`` with one crossing of each kind routed
       clean in the KLayout deck; in ``make router`` ``rt_row2`` and the two-row
       ``iv_dedfxtp_1`` pass drc and lvs. Closed.
   * - W2
     - The 30 um2 area row is out of reach of the 34-transistor circuit in both floorplans.
     - medium
     - The floorplans were ranked without the area row. One row high the orders need 30 sites,
       with local clock stages 37 sites (40.51 um2), and two rows high 19 ``unitivdbl`` sites
       (41.60 um2), routed at 27 to 33 (59.12 to 72.26 um2). The bound stands.
     - The study's floorplan table with the area of each order. Open: ``plan:study:area`` and
       ``ivdex:spec:area_iv_dedfxtp_1`` in ``signoff/pending`` with the figures, and what a
       smaller circuit would need.
   * - W3
     - About 0.8 kohm of poly between the rows' channels with about 2.5 fF of gates behind it adds
       about 2 ps to one clock phase, which could take the 8.6 ps at ss over the 10 ps row.
     - medium
     - Both phases cross alike in every two-row order (at the latches' two clock columns, and in
       ``_2r_d`` at the multiplexer's too). ``python -m ivdex.study.floorplan`` reads each
       phase's delay across its multiplexer crossing from the skew bench on the routed layout's
       rc extraction and holds it to a hand estimate: 0.7 kohm by the squares of the drawn
       line, 0.77 ps for CKB and at most 2.24 ps for CK.
     - ``make router``: CKB 0.76 and 0.95 ps, CK 0.07 and 0.04 ps (fed from both ends) at tt;
       an earlier 30-site routing read 2.1 and 2.4 ps for CK. Closed for the crossings. The skew
       on the routed study layout's rc extraction is 8.6 ps at tt and 43 ps at ss, mostly from
       the wiring capacitance of CK and CKB, so the skew row stays open for the layout issue
       (``ivdex:spec:cq_skew_iv_dedfxtp_1``).
   * - W4
     - OpenROAD must place a two-row cell among one-row cells on ``unitiv`` rows with taps and
       fill, and only a row pair whose lower row starts on VGND fits it.
     - medium
     - ``lef/unitiv.lef`` has a second site ``unitivdbl`` (0.46 by 4.76 um), and
       ``block/probe/probe_dbl.tcl`` adds its rows with ``initialize_floorplan
       -additional_sites`` and fails if one starts on a VPWR rail, which OpenROAD does not check.
     - ``block/probe/run.sh probe_dbl`` in ``make router``: six copies of the routed two-row
       layout among 26 one-row cells, taps and fill, 0 detailed-routing violations. Closed.
   * - W5
     - An exact model of the router's grid cannot be the router, and a coarser grid loses
       wirings.
     - low
     - The router keeps its grid and search. The floorplan brings the density under the
       capacity first: three of the four two-row orders have a track to spare at every line of
       both rows, against two tracks short for the one-row orders.
     - The floorplan routing table: three of the four two-row orders routed, 8 to 11 sites over
       their least width, with the positions still shared at the least width and four sites
       over it. Closed; the gap between least and routed width stays in ``plan:study:area``.
