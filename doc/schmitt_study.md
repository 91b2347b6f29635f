# Schmitt-trigger study

`iv_schmitt_1` is the six-transistor Schmitt-trigger inverter of "Study of the Schmitt Trigger Inverter at Ultra-Low Voltage" (UFSC, 2015), section 3, Figure 8. N0 and N1 are in series from VGND to Y with their gates on A, and the feedback nfet N2 joins their middle node XN to VPWR with its gate on Y. P0, P1 and P2 mirror this around XP, with P2's drain on VGND. While Y is high, N2 holds XN up and so delays the turn-on of N1, which raises the upper threshold. P2 lowers the lower threshold in the same way.

| device | from, to | gate | drawn W/L (um) | fingers |
|---|---|---|---|---|
| N0 | VGND, XN | A | 0.555/0.30 | 1 |
| N1 | XN, Y | A | 0.555/0.66 | 1 |
| N2 | XN, VPWR | Y | 0.555/0.90 | 2 |
| P0 | VPWR, XP | A | 0.755/0.15 | 1 |
| P1 | XP, Y | A | 0.755/0.15 | 1 |
| P2 | XP, VGND | Y | 0.755/0.16 | 2 |

We sized the cell in two steps, as the thesis does. The node equations of its Appendix B give the current ratios that a loop needs at a low supply, and a simulation of the SKY130 devices gives the drawn sizes.

## Node-equation solver

`ivdex/study/schmitt.py` solves the thesis's node equations (B3), (B4) and (B6) with numpy and scipy. Each device has its own slope factor, threshold and current factor in the weak-inversion law of eq. (2), so the n and p networks need not match. For each input voltage the solver finds every operating point by the method of currents (section 3.3): it solves XN and XP from (B3) and (B4), then finds every output voltage at which I_N1 = I_P1 (B5). A point is stable when the current balance rises with the output voltage. The loop is traced by following the stable branch up and down, and each threshold is refined to the fold where two operating points merge. The midpoint gain is the implicit derivative of the current balance at the switching point. From these the solver gives the optimum I2/I0, the least supply for hysteresis, the least supply with a gain of one and the loop width.

Three misprints of the thesis are followed in their corrected form: (B6) has VX where (B9) has VY in the P1 term, eq. (22) in section 3.1 has the signs of (B3) reversed in its denominator, and the abstract gives 31.6 mV against eq. (35)'s 31.5 mV. The model holds in weak inversion only and leaves out DIBL, leakage and mismatch. At the corner supplies every on device is in strong inversion, so the solver gives no usable loop there, and the 1.6 V and 1.8 V loops below come from ngspice.

`tests/test_schmitt.py` recomputes the thesis's 36 mV and 31.5 mV limits from the node equations (within 0.2 mV), checks the solver's XN against eq. (25) at VI = VO = 0 and its midpoint gain against a gain derived by hand from (B3) and (B6), and takes each supply limit one step either side.

## Against the thesis

The tables in this section are the output of one run of `build/venv/bin/python -m ivdex.study.schmitt_study`, at 300 K, with n = 1, balanced networks and I1/I0 = 1e-4 standing for I1/I0 = 0 unless a table says otherwise. The thesis's values are compared here and used as pass marks nowhere.

| quantity | solver | thesis |
|---|---|---|
| plain inverter, gain of one (I2 = 0) | 35.84 mV | eq. (11): 35.84 mV |
| Schmitt trigger, least supply with gain of one | 31.48 mV at I2/I0 = 0.333 | eq. (35): 31.48 mV |
| least supply for hysteresis | 74.64 mV at I2/I0 = 1.000 | eq. (28): 74.64 mV |
| hysteresis with I1 = I2 = I0 | 86.93 mV | section 3.2: above 90 mV |

The three limits agree. Section 3.2 states that there is no hysteresis below 90 mV with I1 = I2 = I0, while the solver finds a loop from 86.93 mV. Figure 14, which might show the supplies behind that statement, did not survive the text extraction.

### Table 1

| VDD (mV) | Table 1 | solver | solver against Table 1 | midpoint gain at the solver's optimum | derived by hand | eq. (34) as printed | solver at phi_t = 26 mV against Table 1 |
|---|---|---|---|---|---|---|---|
| 100 | 1.54 | 1.5623 | +1.4% | +5.56 | 1.5622 | 3.869 | +0.5% |
| 90 | 1.31 | 1.3226 | +1.0% | +8.20 | 1.3226 | 3.395 | +0.1% |
| 80 | 1.09 | 1.1067 | +1.5% | +20.76 | 1.1067 | 2.959 | +0.7% |
| 75 | 0.99 | 1.0070 | +1.7% | +291.24 | 1.0069 | 2.755 | +0.9% |
| 70 | 0.90 | 0.9124 | +1.4% | -20.83 | 0.9124 | 2.558 | +0.6% |
| 60 | 0.73 | 0.7380 | +1.1% | -5.63 | 0.7380 | 2.188 | +0.3% |
| 50 | 0.57 | 0.5816 | +2.0% | -2.78 | 0.5816 | 1.849 | +1.3% |
| 40 | 0.43 | 0.4414 | +2.7% | -1.58 | 0.4414 | 1.537 | +2.0% |
| 36 | 0.38 | 0.3895 | +2.5% | -1.28 | 0.3895 | 1.419 | +1.8% |
| 31 | 0.33 | 0.3276 | -0.7% | -0.97 | 0.3276 | 1.277 | -1.4% |

The solver's optimum lies 1.0% to 2.7% above Table 1 from 36 mV to 100 mV and 0.7% below it at 31 mV, so nine of the ten rows miss at the table's printed precision. With phi_t at 26 mV in place of 25.85 mV the gaps shrink to 2.0% or less, which suggests a rounded phi_t in the table without proving it. From 75 mV up the midpoint is inside a loop (positive gain), and the optimum is the stationary point of the gain rather than a maximum. The table is a listed miss in `tests/test_schmitt.py` (`test_table_1_to_its_printed_precision`).

### Closed forms

Eq. (34) as printed gives an optimum I2/I0 of 1.28 at 31 mV where the solver and Table 1 give 0.33. The optimum derived by hand from the node equations for n = 1 and I1 = 0, I2/I0 = (sqrt((1 + E - E^2)/E) - 1)/(1 + E) with E = exp(-VDD/(2 phi_t)), matches the solver to four decimals in the table above, and eq. (34) resembles its form for general n without equalling it.

| VDD (mV) | I1/I0 | I2/I0 | solver gain | eq. (26) as printed |
|---|---|---|---|---|
| 31 | 0.0001 | 0 | -0.821 | +0.821 |
| 31 | 0.0001 | 0.33 | -0.974 | +0.778 |
| 50 | 0.0001 | 0.58 | -2.780 | +1.904 |
| 60 | 0.1 | 0.5 | -4.781 | +3.218 |
| 50 | 0.5 | 1 | -2.084 | +1.459 |
| 70 | 0.0001 | 1 | -20.402 | +6.326 |

Eq. (26) as printed has no minus sign and agrees with the solver in magnitude only without feedback (I2 = 0). Its pole at I1 = 0 and I2 = I0 lies at 2 phi_t ln 5 = 83.2 mV, against 74.6 mV from the solver and from eq. (28).

| I1/I0 | I2/I0 | solver (mV) | eq. (27) as printed (mV) | eq. (27) with the sum of eq. (37) (mV) |
|---|---|---|---|---|
| 0.0001 | 0.3 | 90.9410 | 65.9341 | 90.9410 |
| 0.0001 | 0.5 | 80.1517 | 68.5558 | 80.1517 |
| 0.0001 | 1 | 74.6432 | 74.6432 | 74.6432 |
| 0.0001 | 2 | 80.1501 | 85.1696 | 80.1501 |
| 0.0001 | 3 | 88.2805 | 94.0219 | 88.2805 |
| 0.5 | 0.3 | 104.1785 | 73.7114 | 104.1785 |
| 0.5 | 0.5 | 90.5340 | 75.9570 | 90.5340 |
| 0.5 | 1 | 81.2300 | 81.2300 | 81.2300 |
| 0.5 | 2 | 83.7001 | 90.5340 | 83.7001 |
| 0.5 | 3 | 90.5340 | 98.5246 | 90.5340 |
| 1 | 0.3 | 114.6541 | 80.2722 | 114.6541 |
| 1 | 0.5 | 99.0697 | 82.2493 | 99.0697 |
| 1 | 1 | 86.9275 | 86.9275 | 86.9275 |
| 1 | 2 | 86.9275 | 95.3000 | 86.9275 |
| 1 | 3 | 92.6411 | 102.6031 | 92.6411 |

Eq. (27) as printed agrees with the solver only at I2/I0 = 1. Read with the sum of eq. (37), 2 + I2/I0 + I0/I2 + I1/I2, in place of its own, it agrees to four decimals in every case. Eqs. (26), (27) and (34) as printed are listed misses in `tests/test_schmitt.py`.

### Loop width

| VDD (mV) | I2/I0 | solver, V_L/VDD | eq. (36), V_L/VDD | eq. (36) less solver (% of VDD) |
|---|---|---|---|---|
| 240 | 0.2 | 0.104 | 0.072 | -3.3 |
| 240 | 0.5 | 0.161 | 0.140 | -2.1 |
| 240 | 1 | 0.204 | 0.192 | -1.2 |
| 240 | 2 | 0.243 | 0.220 | -2.3 |
| 240 | 5 | 0.278 | 0.207 | -7.1 |
| 180 | 0.2 | 0.053 | 0.054 | +0.2 |
| 180 | 0.5 | 0.114 | 0.119 | +0.5 |
| 180 | 1 | 0.161 | 0.164 | +0.4 |
| 180 | 2 | 0.198 | 0.181 | -1.7 |
| 180 | 5 | 0.209 | 0.146 | -6.3 |
| 120 | 0.2 | 0.000 | 0.004 | +0.3 |
| 120 | 0.5 | 0.039 | 0.065 | +2.5 |
| 120 | 1 | 0.077 | 0.100 | +2.3 |
| 120 | 2 | 0.096 | 0.099 | +0.3 |
| 120 | 5 | 0.047 | 0.035 | -1.2 |

The table uses I1/I0 = 0.5, the condition of the thesis's Figures 34 to 36, with VX from (B7) at VI = VO = VDD/2. The figures themselves did not survive the text extraction, so the I2/I0 values were chosen here. Section 4.2 gives the error of the semi-empirical eq. (36) as about 7% of VDD. For I2/I0 up to 2 we see 3.3% or less, and at I2/I0 = 5 it reaches 7.1%.

## SKY130 devices

`ivdex/study/devices_gmid.py` extracts the threshold voltage, specific current and slope factor of one device by the gm/ID method of section 5.1: V_T is the gate voltage at which gm/ID falls to 53.1% of its maximum, I_S is 1.13 times the drain current there, and n follows from eq. (38). Each device is swept from 0 to 1.8 V in 1 mV steps with source and bulk at 0 V. Section 5.1 gives its test circuit only as Figure 37, which the text extraction lost, so we chose V_DS = phi_t/2, the bias at which both numbers of the method hold in the ACM model. Eq. (38) as printed, with its factor 2 x 0.531, returns 0.942 n on an ideal ACM device, while 1/(phi_t (gm/ID)max) returns n; both are reported, the solver takes the second, and the first is a listed miss in `tests/test_devices_gmid.py`. For the nfet at tt the second agrees with the subthreshold slope of the same sweep within 3% (`test_nfet_slope_factor_matches_the_subthreshold_slope`).

The drawn devices, from the same run of `python3 -m ivdex.study.schmitt_study`, one finger each:

| corner | device | W/L (um) | V_T (mV) | I_S per finger (nA) | n, eq. (38) | n, 1/(phi_t (gm/ID)max) | V_T shift per 1% of the 53.1% share (mV) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | N0 | 0.555/0.3 | 657.4 | 215.68 | 1.376 | 1.462 | 3.8 |
| tt_025C_1v80 | N1 | 0.555/0.66 | 640.0 | 106.07 | 1.383 | 1.468 | 3.7 |
| tt_025C_1v80 | N2 | 0.555/0.9 | 626.4 | 78.73 | 1.376 | 1.461 | 3.6 |
| tt_025C_1v80 | P0, P1 | 0.755/0.15 | 514.9 | 9.52 | 1.445 | 1.534 | 89.7 |
| tt_025C_1v80 | P2 | 0.755/0.16 | 490.9 | 4.80 | 1.414 | 1.502 | 72.2 |
| ss_100C_1v60 | N0 | 0.555/0.3 | 659.4 | 258.44 | 1.385 | 1.471 | 4.3 |
| ss_100C_1v60 | N1 | 0.555/0.66 | 639.6 | 126.88 | 1.394 | 1.480 | 4.3 |
| ss_100C_1v60 | N2 | 0.555/0.9 | 627.8 | 97.73 | 1.400 | 1.487 | 4.3 |
| ss_100C_1v60 | P0, P1 | 0.755/0.15 | 518.3 | 62.91 | 1.527 | 1.622 | 16.1 |
| ss_100C_1v60 | P2 | 0.755/0.16 | 517.0 | 48.64 | 1.481 | 1.573 | 19.3 |

The nfet figures are well conditioned: V_T moves by about 4 mV for each percentage point of the 53.1% share, close to the 2.5 to 2.8 mV of an ideal device. The pfet's gm/ID has a shoulder at 50% to 55% of its maximum, so its V_T moves by 16 to 90 mV per point and its I_S by a large factor. The pfet figures, and any strength ratio built on its I_S, are therefore not fit for sizing. Thesis Table 2 (IBM 130 nm low-Vt devices) gives 259 mV, 1.79 uA and n = 1.266 for its NMOS and 259 mV, 465 nA and 1.364 for its PMOS.

The thesis widens the pull-up network by its n/p strength ratio of 3.84 (section 5.1). Ours, the I_S per square of the nfet over the pfet, came out between 9 and 75 for equal sizes from 0.42/0.15 to 0.755/0.22 in one run of `python3 -m ivdex.study.devices_gmid n:0.42:0.15 p:0.42:0.15 n:0.555:0.2 p:0.555:0.2 n:0.755:0.22 p:0.755:0.22 n:0.42:0.5 p:0.42:0.5` and cannot be trusted. We therefore set the pull-up network at the full p band width and the least length, and lengthened the nfets until the loop was centred. On the extracted cell at tt the loop runs from 0.583 V to 1.137 V (`signoff sim signoff/ivdex.toml hysteresis_iv_schmitt_1`), centred 0.04 V below half the supply.

## Sizing for SKY130

Two bounds set the size of N2. The loop must clear the least hysteresis of the specification at both corners, and a halved N2 (one finger fewer, the planted fault) must fall below it, each by 30 mV, at ss. Halving N2 moves mainly the upper threshold and narrows the loop by 57 to 69 mV at ss in the sizings below, so a 60 mV window leaves almost no room and both margins must be found by simulation. Every nfet shares one 0.555 um run in the layout and every pfet is 0.755 um wide, so the sizes are set by the lengths.

The table is the output of one run of `build/venv/bin/python -m ivdex.study.schmitt_sizing`, loop widths in volts on the schematic, from the same slow input triangle as the hysteresis bench:

| sizing | tt drawn | tt halved | ss drawn | ss halved | tt at 0.3 V | ss at 0.3 V |
|---|---|---|---|---|---|---|
| plan probe, every L 0.15 | 0.5525 | 0.4737 | 0.4663 | 0.4093 | 0.0417 | 0.0226 |
| one run, N0 short | 0.5538 | 0.4778 | 0.4750 | 0.4143 | 0.0414 | 0.0399 |
| N0 0.30, N2 0.50 | 0.6277 | 0.5475 | 0.5300 | 0.4639 | 0.0551 | 0.0418 |
| N2 0.90, P2 0.15 | 0.5710 | 0.4883 | 0.4865 | 0.4181 | 0.0553 | 0.0420 |
| drawn: N2 0.90, P2 0.16 | 0.5538 | 0.4711 | 0.4729 | 0.4044 | 0.0531 | 0.0432 |
| N2 1.00, P2 0.16 | 0.5429 | 0.4603 | 0.4641 | 0.3957 | 0.0530 | 0.0432 |

- The plan's probe (N0 two fingers of 0.42 um, N1 0.42 um, N2 two fingers of 0.42 um, pfets 1.5 times wider, every length 0.15 um) leaves the drawn loop 26 mV above the limit at ss, and its loop at 0.3 V and ss is 22.6 mV, 2.6 mV above the sag row.
- A longer N0 (0.30 um) widens the step that a halved N2 makes, and a long N2 (0.90 um) brings the loop back down. P2's length then moves both loops together without changing that step.
- The drawn sizing clears 0.44 V by 32.9 mV at ss and the halved one falls 35.6 mV below it. At 0.3 V its loop is 43 mV at ss against the 20 mV of the sag row.

In the run of `python3 -m ivdex.study.schmitt_study` above, the solver puts the optimum I2/I0 for a 0.3 V supply at 7.1 (tt) and 2.8 (ss) for the drawn devices, against the drawn 0.73 to 0.76, so the ratio that the thesis would choose for the sagged supply lies well outside the window that the fault leaves. That optimum is a study figure only. The same run gives the least supply for hysteresis of the drawn devices as 123 mV (tt) and 206 mV (ss), and the least supply with a gain of one as 63 mV and 110 mV.

## At 0.3 V

Near the sag row's supply every device is in weak inversion (the largest V_GS - V_T is -191 mV at tt and -217 mV at ss), so the solver, eq. (36) and ngspice can be set side by side. From the same run of `python3 -m ivdex.study.schmitt_study`:

| corner | N2 fingers | I1/I0 | I2/I0 | ngspice V+ / V- / width (mV) | solver V+ / V- / width (mV) | eq. (36) width (mV) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 0.492 | 0.730 | 226.1 / 173.0 / 53.1 | 199.6 / 134.0 / 65.6 | 54.6 |
| tt_025C_1v80 | 1 | 0.492 | 0.365 | 220.5 / 172.8 / 47.7 | 192.4 / 133.3 / 59.1 | 36.9 |
| ss_100C_1v60 | 2 | 0.491 | 0.756 | 236.5 / 193.3 / 43.2 | 218.3 / 166.8 / 51.4 | 52.0 |
| ss_100C_1v60 | 1 | 0.491 | 0.378 | 232.2 / 192.8 / 39.4 | 211.4 / 165.9 / 45.5 | 35.4 |

The solver, fed with the extracted devices, puts the thresholds 18 to 39 mV below ngspice and the width 6 to 13 mV above it. The low thresholds follow from the pfet parameters, whose I_S is uncertain by a large factor. Eq. (36) assumes matched networks and takes its ratios from the nfets alone. It matches ngspice within 2 mV for the drawn cell at tt, 9 mV at ss, and misses the halved cell by 11 mV at tt. None of these is a check.

## Leakage

The leakage runs from VPWR through P0, XP and P2 to VGND, through whichever of the two pfets is off. From operating points of the schematic in the same run of `python3 -m ivdex.study.schmitt_study`:

| corner | input | leakage (pW) | drain currents, fingers summed (pA) |
|---|---|---|---|
| tt_025C_1v80 | A low | 156.9 | N0 0.16, N1 0.01, N2 0.22, P0 84.80, P1 0.01, P2 86.95 |
| tt_025C_1v80 | A high | 147.5 | N0 1.40, N1 1.29, N2 0.14, P0 80.42, P1 1.29, P2 80.55 |
| ss_100C_1v60 | A low | 1721.7 | N0 4.22, N1 0.01, N2 4.28, P0 1071.27, P1 0.01, P2 1071.74 |
| ss_100C_1v60 | A high | 1267.5 | N0 4.21, N1 0.28, N2 3.96, P0 787.86, P1 0.28, P2 787.92 |

The 0.15 um and 0.16 um pfets that give the pull-up network its strength leak about 80 pA at tt, so the cell leaks 200 to 300 times as much as `iv_inv_1` (`doc/characterisation.md`). At tt the schematic's figures agree with the characteriser's on the extracted cell within 2% (`tests/test_schmitt_sizing.py`). No specification row bounds the leakage of `iv_schmitt_1`, but the storage loops of the flip-flops are to use this cell, so the retention study must weigh longer pfets against the loop margins above.

## On the layout

`signoff run` judges the spec rows on the extracted layout with the bench `benches/hysteresis_iv_schmitt_1.sp`, which drives the input with a triangle of 20 s each way and reads the thresholds where the output crosses half the supply. A DC sweep would be quicker, but under the `ngbehavior=hsa` setting that `signoff` gives ngspice for SKY130, some sweep points restart from gmin stepping and land on the other branch. One `signoff sim --schematic` run of a DC-sweep version of the bench read the thresholds at ss as 0.66 V and 0.98 V, with the loop reversed. `tests/test_schmitt_cell.py` compares the bench's thresholds on the extracted cell with two DC sweeps run without that setting, within 3 mV at ss, and `tests/test_gmin.py` holds the 0.3 V loop to within 1% when gmin goes from 1e-15 S to 1e-18 S at both corners.

In `signoff run signoff/ivdex.toml` on the router change, which redrew the cell at 10 sites (spec rows and fault entries; the 12-site layout before it read the same to 0.1 mV):

| row | corner | drawn | margin | N2 halved (fault) | margin |
|---|---|---|---|---|---|
| hysteresis_iv_schmitt_1, at least 0.44 V | tt_025C_1v80 | 0.5538 V | +114 mV | 0.4710 V | not caught |
| hysteresis_iv_schmitt_1, at least 0.44 V | ss_100C_1v60 | 0.4729 V | +32.9 mV | 0.4044 V | caught, -35.6 mV |
| hysteresis_iv_schmitt_1_sag, at least 0.020 V at 0.3 V | tt_025C_1v80 | 0.0532 V | +33 mV | | |
| hysteresis_iv_schmitt_1_sag, at least 0.020 V at 0.3 V | ss_100C_1v60 | 0.0429 V | +23 mV | | |

The halved N2 is caught by lvs and by the hysteresis row at ss only, as the plan expected.
