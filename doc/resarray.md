### Resistor array (`lib/resarray.tcl`)

A row of res_xhigh_po units of one of the kit's widths, joined in series or brought out one by one, with one dummy unit at each end and a p-tap ring around them. Each unit is a vertical `uhrpoly` body w wide and l long, with an `xpc` head of 2.16 um at each end (the 2 um contact slot and its 0.08 um enclosure, licon.1c and li.5). The units are 0.21 um apart (poly.2), and the ring keeps 0.48 um from every body and head (poly.9). The ring is the only tap in the cell.

In a series array, li links join the heads of neighbouring units, alternately at the top and at the bottom, so the current snakes from A on the bottom head of the first unit to Z on the last unit (on its top head for an odd count, on its bottom head for an even one). In a separate array every head carries its own met1 pad and label. The dummies have both heads tied to the ring in li, and their bodies, like those of every unit, sit on the substrate that the ring taps, so all three terminals of a dummy are on B. The 10 MOhm resistor of the PTAT reference is `w=0.35 l=100 units=14 connect=series` (10.29 MOhm at 27 C, 10.53 x 106.1 um with a 0.41 um ring).

| Parameter | Values | Notes |
|---|---|---|
| `w` | 0.35, 0.69, 1.41, 2.85, 5.73 um | the kit's widths, netlisted as `sky130_fd_pr__res_xhigh_po_0p35` to `_5p73` |
| `l` | 0.5 to 200 um | drawn body length, on the 5 nm grid |
| `units` | 1 to 32 | active units, not counting the two dummies |
| `connect` | `series`, `separate` | |
| `ring` | 0.41 to 5 um | width of the p-tap ring |

| Port | Description |
|---|---|
| A, Z | series: the two ends (met1 pads on the end heads) |
| A1, Z1, ..., An, Zn | separate: bottom and top head of unit k (met1 pads) |
| B | the ring and the substrate under every unit, labelled on the met1 of the ring's lower side |

The netlist writes `l` as Magic extracts it, the body plus 0.16 um (0.08 um of each head), so a schematic bench and the extracted layout simulate the same resistor. Its header states the nominal resistance per unit and, for a series array, in total, at tt and 27 C, from the kit's model equations (rs = 2000 Ohm/sq, sw_polycd = 0, both heads, and the kit's temperature coefficients). ngspice leaves out the body's temperature coefficient (design-review finding D13), so at 27 C it reads about 0.5 % above the header, at -40 C 15 % below the model and at 85 C 16 % above it. A bench that depends on the resistor's temperature behaviour must model tc1 and tc2 itself. `lib/res_opinion.py` compares the header with an ngspice operating point of the extracted layout and fails beyond 5 %, and `doc/reports/resarray_r.rst` gives the figures of the CI subset.

LVS merges the units in series and drops the shorted dummies, so it matches the total length between A and Z and the ports, but it does not compare the third terminal of a resistor. `tests/test_resarray.py` checks Magic's extraction directly: the number of units, the model, l, the chain from A to Z or the pairs Ak, Zk, and B on every third terminal and on both ends of each dummy.

The grid is `tests/cases/grid_resarray.csv`, with both ends of every range above. Its CI subset, padded to at least 6, holds 9 instances, among them a 32 x 0.35 x 200 um series array of 47.0 MOhm, and all of them pass DRC and LVS.
