# ivdex

ivdex is a small SKY130 standard-cell library built around a dual-edge flip-flop whose storage loops use a six-transistor Schmitt-trigger inverter. It is meant for a sensor-interface register row that keeps its state while the supply sags, and that halves clock power by capturing on both clock edges with matched clock-to-Q delays.

Every cell is drawn by our own Python generators on a 2.38 um row of `unitiv` sites (0.46 um), checked by `signoff`, and characterised by our own ngspice runs on the extracted netlist.

## Cells

| cell | function | size | status |
|---|---|---|---|
| `iv_inv_1` | Y = !A | 3 sites, 3.28 um2 (`signoff run` lvs figure) | drawn; DRC, LVS, LEF, logic, Liberty and arcs clean at both corners |
| `iv_schmitt_1` | Y = !A, with hysteresis | 10 sites, 10.95 um2 (`signoff run` lvs figure) | drawn; DRC, LVS, LEF, logic, Liberty and arcs clean at both corners; hysteresis rows met at both corners |
| `iv_tap_1` | well and substrate taps | 1 site | drawn; DRC, LVS and LEF clean, held by a rail-current bench in place of logic |
| `iv_dedfxtp_1` | Q takes D at both CLK edges | not drawn; two rows high, a study layout of its netlist routes at 29 `unitivdbl` sites (63.50 um2, `make router` lvs figure) | schematic chosen and sized for a steady sagged supply; `signoff run` holds it to the skew (equal 100 ps CLK edges), transient and static retention (with 30 mismatch samples) and clock-energy rows at both corners; the two-row study layout is clean in drc, lvs and abutment (`make router`) |

The Liberty files are `lib/ivdex__tt_025C_1v80.lib` and `lib/ivdex__ss_100C_1v60.lib`, and the Verilog models in `verilog/` carry `specify` delays from the tt tables. `doc/characterisation.md` describes how they are made and compares `iv_inv_1` with `sky130_fd_sc_hd__inv_1`.

`doc/schmitt_study.md` ports the node equations of the reference thesis to a solver (`ivdex/study/schmitt.py`), compares it with the thesis's tables and closed forms, extracts the SKY130 device parameters by the thesis's gm/ID method (`ivdex/study/devices_gmid.py`) and sizes `iv_schmitt_1` (`ivdex/study/schmitt_sizing.py`). `python3 -m ivdex.study.schmitt_study` and `python3 -m ivdex.study.schmitt_sizing` print its tables again.

Every cell is wired by our negotiated-congestion router (`ivdex/router/`), described in `doc/layout.md` with the widths at which it wires a latch, a master-slave flip-flop and three dual-edge cores. A cell may be two rows high, with its upper row flipped under a shared VPWR rail and nets crossing between the rows in poly (`doc/layout.md`, Two rows high). `python -m ivdex.study.router_study` routes those study cases again (`--orders` counts the density and capacity of each column order first), and `signoff run signoff/router_study.toml --only drc,lvs,abutment` and `signoff/router_cases.toml` check what it wrote. `block/probe/run.sh` places and routes a small block of the drawn cells on `unitiv` rows in OpenROAD and fails unless detailed routing ends with no violation. `block/probe/run.sh probe_dbl` does the same with the routed two-row study layout of `iv_dedfxtp_1` on `unitivdbl` rows among them.

`doc/dual_edge_study.md` compares three dual-edge topologies on the schematic at tt and ss, with their area counts and routing, picks the circuit of `iv_dedfxtp_1` (`cells/iv_dedfxtp_1.cdl`), sizes it to hold its state at a steady sagged supply, and picks its floorplan, two rows high, against local clock stages. `python -m ivdex.study.dual_edge -j N` runs its figure table and pick again (`iv_dedfxtp_1` as a name runs the cell's own netlist, `--cell-loop` its loop thresholds), `python -m ivdex.study.retention_currents` the current balances of the held state at 0.15 and 0.3 V, `python -m ivdex.study.router_study --cases-dir tests/cases/dual_edge` the orders and routing of both floorplans, and `python -m ivdex.study.floorplan` the clock crossings' delay and the skew on a two-row layout's rc extraction.

`signoff/pending` lists every cell, specification row, check and fault of the plan that is not built or met yet.

## Setting up and running

The EDA tools (`signoff`, Magic, Netgen, KLayout, ngspice, Yosys, OpenROAD) and the SKY130 kit in `$PDK_ROOT` must be installed, with Python 3 and its `venv` module. On a fresh machine:

```
make
make test
```

The first `make` creates `build/venv` and installs `requirements.txt` into it; every target runs the package from there. `make` builds every drawn cell's GDS under `build/gds/` and its LEF under `build/lef/`, extracts each cell with `signoff extract` into `build/extracted/`, and characterises those netlists into Liberty under `build/lib/` and Verilog under `build/verilog/` (`make lib`). `make views` copies the LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`, and `signoff`'s `rebuilt` check holds each pair equal. `make test` extracts the cells, runs the unit tests, routes the flip-flop study case, a two-row study layout of `iv_dedfxtp_1` and the crossing case `rt_row2` at their routed widths, checks them in `signoff`, times the two-row layout's clock crossings against a hand estimate and places it in the two-row block probe (`make router`), builds the views and ends with `signoff run signoff/ivdex.toml`, which fails the target when it fails. CI runs `.ci/run`, which installs any missing Debian package (`make`, `python3`, `python3-venv`) and then calls `make test`.

Every ngspice deck of ours sets gmin to 1e-15 S and ngspice's iteration limits in an `.option` line, and takes the kit from `$PDK_ROOT`. No run is bounded by a clock: the iteration limits and each analysis's own step count bound it, a run that ends without its last expected line fails, and a hang fails CI as a whole. `tests/test_gmin.py` holds the leakage, sag and 0.3 V hysteresis figures within 1% when gmin falls to 1e-18 S, and `tests/test_dual_edge.py` does the same for the retention figure.

## Sign-off

The project needs the `signoff` command, which judges DRC, abutment, LVS, extraction, LEF, originality against the kit, logic, Liberty, the specification rows, the committed views and the planted faults. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The specification in `signoff/ivdex.limits.toml` is a locked copy of the shared specification, refreshed by hand with `rsync` (`signoff help project` gives the command). `signoff run` compares the copy with the lock itself.

## Layout

| path | contents |
|---|---|
| `ivdex/` | the Python package: `tech` (layers and rule values), `devices`, `template`, `columns` (placement from a column order), `router` (grid, poly straps, search and drawing), `density` (density and capacity of a column order), `netlist` (CDL reader), `lef`, `bench_figures` (reads the flip-flop benches' figures for `signoff`'s post steps), one generator per cell in `ivdex/cells/`, the characteriser with its Liberty and Verilog writers in `ivdex/liberty/`, and the studies in `ivdex/study/` |
| `ivdex/study/` | the router study (`router_study`), the Schmitt-trigger study (`schmitt`, `devices_gmid`, `schmitt_sizing`, `schmitt_study`), the dual-edge topology study (`dual_edge`), the clock crossings of a two-row layout (`floorplan`) and the current balances of the held state at a sag (`retention_currents`) |
| `cells/` | hand-written CDL netlists |
| `lef/` | generated LEF, the `unitiv` and `unitivdbl` sites and the track file |
| `lib/` | generated Liberty, one file per corner |
| `verilog/` | generated functional models with `specify` delays |
| `benches/` | ngspice decks for the specification rows |
| `signoff/` | `ivdex.toml`, the locked limits, the pending list, `router_study.toml` and `router_cases.toml` |
| `block/probe/` | small OpenROAD place-and-route runs of the drawn cells, one-row and with a two-row cell |
| `tests/` | unit tests, with inputs in `tests/cases/` |
| `doc/` | design notes and the design review table |
