# Pair RF budget study

`budget.sp` is the sizing study's four-stage self-mixer (`studies/sizing/mixer.cir`) at the chosen point's tt lines (60/90 um at L = 0.35 um, C_X = 0.875 pF, C_G = 2 pF, VCM 0.159 V, 0.1 V of forward body bias), with one change to the stage cell: a resistor in series with each device's gate and each device's X terminal. The deck measures R_in from a 1 mV tone as the sizing study does, once with every resistor at 1 mOhm and then with 10 Ohm in every NMOS gate, every PMOS gate, every NMOS X lead or every PMOS X lead. It is a study deck with ideal lines, not a signed-off bench.

`make -f studies/pair_rf/Makefile results` runs it at 5 um and 2.5 um fingers (one ngspice thread each) and writes `results/budget.txt`. `doc/reports/pair_rf.rst` turns the table into the cost per ohm of each path and the rf rows' limits.

| Fingers | R_in, none (kOhm) | 10 Ohm, NMOS gates | PMOS gates | NMOS X leads | PMOS X leads |
|---|---|---|---|---|---|
| 5 um | 36.81 | 34.38 | 35.74 | 35.44 | 36.99 |
| 2.5 um | 26.74 | 25.43 | 26.08 | 25.95 | 26.30 |

The 2.5 um fingers are searched at the 5 um point's lines, so their R_in is 26.7 kOhm and not the 37 kOhm that the point will be aimed at again.
