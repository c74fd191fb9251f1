# Pair RF budget study

`budget.sp` is the sizing study's four-stage self-mixer (`studies/sizing/mixer.cir`) at the chosen point's tt lines (60/90 um at L = 0.35 um, C_X = 0.875 pF, C_G = 2 pF, VCM 0.159 V, 0.1 V of forward body bias), with one change to the stage cell: a resistor in series with each device's gate and each device's X terminal. The deck measures R_in from a 1 mV tone as the sizing study does, once with every resistor at 1 mOhm and then with 10 Ohm in every NMOS gate, every PMOS gate, every NMOS X lead or every PMOS X lead. It is a study deck with ideal lines, not a signed-off bench.

`make -f studies/pair_rf/Makefile results` runs it at 5 um and 2.5 um fingers (one ngspice thread each) and writes `results/budget.txt`. `doc/reports/pair_rf.rst` turns the table into the cost per ohm of each path and the rf rows' limits.

| Fingers | R_in, none (kOhm) | 10 Ohm, NMOS gates | PMOS gates | NMOS X leads | PMOS X leads |
|---|---|---|---|---|---|
| 5 um | 36.81 | 34.38 | 35.74 | 35.44 | 36.99 |
| 2.5 um | 26.74 | 25.43 | 26.08 | 25.95 | 26.30 |

The 2.5 um fingers are searched at the 5 um point's lines, so their R_in is 26.7 kOhm and not the 37 kOhm that the point will be aimed at again.

## Loss elements of the candidate sizes

The sizing study will be run again with the layout's losses as elements of its deck, so each candidate size needs its series resistances and wiring capacitances. `make -f studies/pair_rf/Makefile sizes` draws the RF-form pairs (L = 0.35 um, 2 dummies, 1 um ring) and the MIM arrays into `build/study_pair_rf/sizes` and runs them through `signoff` once, as `study-pair-sizes`. The pairs are extracted with `parasitics = "rc"` and measured by `bench/pair_rf.sh` at all five corners, and the arrays are extracted with `"c"`. `ports.sp` then reads the capacitance at GA, DA and S at 434 MHz and the bench's tt bias, once on each pair's extraction and once on the generator's netlist, one ngspice thread each. `losses.py` collects everything into `studies/sizing/results/losses.csv` and writes nothing if a log, a figure or a number is missing or unreadable, if a cell failed DRC, LVS or extraction in signoff's `report.json`, or if a wiring capacitance reads below -0.5 fF.

| Device | Width (um) | Finger (um) | Fingers | Pattern |
|---|---|---|---|---|
| nfet | 30 | 2.5 | 12 | abab |
| nfet | 30 | 5 | 6 | abab |
| nfet | 60 | 2.5 | 24 | abba |
| nfet | 60 | 5 | 12 | abba |
| pfet | 45 | 2.5 | 18 | abab |
| pfet | 90 | 2.5 | 36 | abba |
| pfet | 90 | 5 | 18 | abab |

The pattern is abba from 56 um of device. The generator refuses 18 fingers in abba and the 9 fingers of a 45 um PMOS at 5 um, and the target checks that it still does. Each MIM array holds two capacitors of C = units x 2 fF/um^2 x (size + 0.15 um)^2 at tt, the generator's nominal law.

| C (pF) | Size (um) | Units | Rows | Nominal C (fF) |
|---|---|---|---|---|
| 0.625 | 8.69 | 4 | 2 | 625.16 |
| 0.75 | 9.53 | 4 | 2 | 749.62 |
| 0.875 | 10.35 | 4 | 2 | 882.00 |
| 2.0 | 22.485 | 2 | 1 | 2049.37 |

| Element | What it is | Corners |
|---|---|---|
| rg, rx | r_gate_ohm and r_drain_ohm of the bench, per device | all five |
| cg, cx, cs | capacitance at GA, DA and S, extracted less the generator's netlist | tt |
| ct, cb | TA and BA to the substrate, mean of the A and B sides | all (one extraction) |
| ctb, cbb, ctx, ctt | TA to BA beside the MIM, BA to BB, TA to BB, TA to TB | all |

At commit 39599d6 all eleven cells pass DRC, LVS and extraction, and the signoff run took 45 s of wall time on two cores. The target then stops: cx of the 30 um NMOS at 2.5 um fingers reads -10.8 fF, and no table is written.

The cause is the kit's lvt models, whose drain and source capacitance changes in a step at Vds = 0, and the bench's bias holds the drains exactly at VCM. The generator's netlist alone shows it. Its 60 um NMOS at 2.5 um fingers reads 44.3 fF at DA with the drains 1 mV below VCM and 92.8 fF 1 mV above. Magic extracts about half of the fingers with drain and source swapped, so at the bias itself the two netlists sit on different sides of the step. `make -f studies/pair_rf/Makefile sizes-step` reads the ports again 1 mV either side of the bias (`results/ports_step.txt`, commit 39599d6). On either side the extracted cell reads above the generator's netlist at every port, and the two sides agree within 1.4 fF.

| Cell | DA at the bias (fF) | DA, -1 mV | DA, +1 mV | S at the bias | S, -1 mV | S, +1 mV |
|---|---|---|---|---|---|---|
| nfet 30 um, 2.5 um | -10.84 | 12.11 | 12.10 | 53.15 | 32.29 | 32.38 |
| nfet 30 um, 5 um | -9.78 | 10.88 | 10.88 | 85.95 | 44.62 | 44.66 |
| nfet 60 um, 2.5 um | -23.00 | 22.90 | 22.61 | 143.08 | 47.12 | 48.49 |
| nfet 60 um, 5 um | -29.81 | 19.78 | 19.69 | 149.04 | 58.12 | 58.57 |
| pfet 45 um, 2.5 um | 3.23 | 17.76 | 17.76 | 71.22 | 42.14 | 42.12 |
| pfet 90 um, 2.5 um | 3.45 | 34.18 | 34.22 | 126.67 | 66.94 | 66.77 |
| pfet 90 um, 5 um | 15.93 | 29.13 | 29.14 | 88.19 | 75.78 | 75.77 |

GA has no step, and its three readings agree within 0.01 fF. The PMOS readings at the bias pass the -0.5 fF floor but are off by up to 60 fF as well, so the floor alone does not guard cx and cs. Both need a bias off the step before the table can be written.
