# Characterisation

We characterise every cell on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), because that is the netlist the arcs check simulates again, and other extractions of the same layout differ by more than the 5% it allows. `make lib` runs the extraction, the characteriser (`python3 -m ivdex lib --out build`) and the two writers, and `make views` copies the results over the committed `lib/` and `verilog/`.

## Jobs

A job is one cell at one corner. It writes a single ngspice deck that loads the models once and then runs every point from its control block, changing only the input sources (`alter @va[pwl]`) and the output load (`alter cy c`) between analyses. Each job has its own run folder under `build/characterise/runs/`, ngspice runs with `set num_threads=1`, and a thread pool runs as many jobs at once as there are cores available to the process.

The model lines are the files that a section of the kit's `libs.tech/combined/sky130.lib.spice` includes, with the corner's res and cap parameter files, the same list that `signoff` writes into its own decks. Loading the models through `.lib ... tt` instead took 9.8 s in one ngspice run against 0.3 s for the files themselves, with the same device currents apart from the temperature. The corners come from the locked limits file and the simulator options from `[spice]` in `signoff/ivdex.toml`, so both tools simulate at the same gmin (1e-15 S).

Every line that ngspice prints must be ordinary progress output or one of our own `ivdex done POINT` lines, in the order of the points. Any other line, a missing point (a run that ends before its last `done` line), or a non-zero exit fails the job, as does a data row that is not a full row of finite numbers. No clock bounds a job: the header states ngspice's iteration limits (`itl1=100 itl2=50 itl4=10`) beside gmin, each point has its own count of steps, and a hang fails CI as a whole.

## Tables

| item | value |
|---|---|
| input transition (20% to 80%) | 0.01, 0.04, 0.15, 0.5, 1.5 ns |
| output load, drive 1 | 0.5, 2, 6, 18, 50 fF (scaled by the drive) |
| delay threshold | 50% of the supply |
| transition thresholds | 20% and 80% |
| driver | straight ramp, 0% to 100% in the transition over 0.6 |

Each point is one transient in which the input rises and then falls, with the other inputs held in one side state that lets the output follow. Each edge has a fixed window that grows with the load, and a point whose output is not within 1% of its rail at the end of a window fails. Where several side states sensitise an arc, each grid point takes the slowest one, with its slew and energy.

The time step is held to 1/25 of an estimate of the output edge (5 ps plus 15 ps per fF over the drive). With ngspice's default step limit, a 1.5 ns input into 0.5 fF gave a rise transition of 308 ps against 164 ps at a 0.02 ps step, and the rise-plus-fall internal energy at a 0.01 ns input read 3.9 fJ at 0.5 fF and 7.2 fJ at 2 fF against 5.4 and 5.8 fJ at the fine step. With the held step, the delays, slews and energies of seven grid points were within 0.5% of runs at a 0.02 ps step and a reltol of 1e-5 (one comparison run at tt while the step rule was chosen, not a test).

Energy is the charge drawn from VPWR over the window times the supply, less the leakage current at the window's two ends times its length, less the load's CV2 on a rising output. The split between the rise and fall tables carries the input's coupling to VPWR, so a fall entry can be negative. Their sum is what a power tool uses. Pin capacitance is the charge that the input source delivers over the rising (or falling) window at slew 0.15 ns and 6 fF, divided by the supply. Leakage is the VPWR current at an operating point of every input state, and `cell_leakage_power` is the largest of them.

The Verilog models take their `specify` delays from the tt tables at slew 0.15 ns and load 6 fF (drive 1).

## Checks of our own

`signoff run` simulates again one grid point and each bend of every delay and slew table, the pin capacitance, the leakage states and the sum of rise and fall energy. The figures that it does not simulate the same way are held by tests in `tests/test_characterise.py`, against decks in `tests/cases/characterise/`:

| figure | second method | bound |
|---|---|---|
| delay and slew at slew 0.15 ns, 6 fF, tt | ngspice's own `.meas` on a hand deck at a 0.1 ps step | 1% |
| delay at slew 0.01 ns, 50 fF, tt | t_p = C (VDD/2) / I_D, with I_D from an operating point (Behaviour of a MOS Transistor, propagation time) | table over estimate between 0.9 and 1.3 |
| internal energy at slew 0.15 ns, 6 fF, tt | `.meas integ` of the supply current on the hand deck | 3% (rise), 0.1 fJ (fall) |
| supply energy at slew 0.01 ns, 50 fF, tt | C VDD^2 (Behaviour of a MOS Transistor, dynamic power) | rise between 1.0 and 1.15 of C VDD^2, fall under 5% of it |
| input capacitance, tt | small-signal capacitance at 1 MHz averaged over 37 input levels | 3% |
| leakage, both corners | the same operating points at gmin 1e-18 S (`tests/test_gmin.py`) | 1% |

In one run of the same decks the operating points gave 228 uA for the nfet and 81.2 uA for the pfet, so the estimate at 50 fF is 197 ps (fall) and 554 ps (rise), and the tt tables hold 220 ps and 619 ps, both 1.12 times the estimate. The small-signal capacitance was 2.517 fF against 2.524 fF from charge over swing.

## Against the kit

One run of the characteriser on `iv_inv_1` and on `sky130_fd_sc_hd__inv_1` as extracted by `signoff extract` gave, at slew 0.15 ns and 6 fF:

| corner | cell | area (um2) | rise (ps) | fall (ps) | rise plus fall energy (fJ) | input (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| tt | iv_inv_1 | 3.28 | 165.8 | 83.9 | 4.88 | 2.52 | 0.50 and 0.71 |
| tt | sky130_fd_sc_hd__inv_1 | 3.75 | 130.5 | 74.7 | 5.69 | 2.42 | 0.21 and 2.71 |
| ss | iv_inv_1 | 3.28 | 196.6 | 112.5 | 4.25 | 2.49 | 15.4 and 19.0 |
| ss | sky130_fd_sc_hd__inv_1 | 3.75 | 159.8 | 104.5 | 4.89 | 2.37 | 6.55 and 3.82 |

The inverter has since been rewired by the negotiated router. Its committed Liberty (`make views` on the router change) reads 165.7 and 83.8 ps, 4.85 fJ and 2.54 fF at tt at the same point, within 0.1 ps and 0.03 fJ of the run above.

`iv_schmitt_1` from the committed Liberty files (`make views` on the router change, which redrew it at 10 sites), at the same point:

| corner | area (um2) | rise (ps) | fall (ps) | rise plus fall energy (fJ) | input (fF) | leakage (pW) |
|---|---|---|---|---|---|---|
| tt | 10.95 | 442.1 | 294.2 | 66.1 | 7.53 | 157 and 147 |
| ss | 10.95 | 582.3 | 455.8 | 52.5 | 7.39 | 1731 and 1280 |

The 12-site layout that the first router needed gave 459.2 and 315.0 ps and 70.8 fJ at tt. At tt a pair of edges draws 66.1 fJ against 4.85 fJ for `iv_inv_1`, and the cell leaks 157 and 147 pW against 0.50 and 0.71 pW. The leakage runs through the off pfet of the P0 and P2 pair (`doc/schmitt_study.md`). We have not simulated how the energy splits among the devices.

The longer devices that keep `iv_inv_1` at its rails through a 0.15 V sag cost about a quarter of the rising drive at tt. The comparison is a one-off run, not a check. The datasheets will carry it for every cell.
