### MIM capacitor array (`lib/caparray.tcl`)

Two matched capacitors A and B are built from square `sky130_fd_pr__cap_mim_m3_1` units of one size. The units stand in columns, and each column holds units of one capacitor on one met3 bottom plate. Every column spans every row, so A and B are alike in y, and the columns are ordered so that A and B have the same centroid in x. With two columns each the order is ABBA. From four columns each, column k and its mirror column hold one column of A and one of B, so the whole array, wiring included, maps onto itself under a half turn that swaps A and B (for example ABBABAAB).

A's top plate goes up on met4 to the TA bus above the array and its bottom plate down on met3 to the BA bus below it. B's go the other way, to TB below and BB above. The met3 bus lies nearer the array on each side and the met4 bus 2 um beyond it, and all four buses span the full width of the array, so each capacitor crosses the other's bottom-plate bus once per column and both see the same wiring. Each unit's top plate is contacted by a via3 strip down its middle, a fifth of the unit wide, with one met4 strip joining the contacts of a column. Magic counts met4 over met3 as wiring even where the capm, tied to that met4, shields it, and a met4 over the whole unit would add 4 % to the extracted capacitor.

Within a column the units are 0.84 um apart (capm.2a) on one plate. Between columns the bottom plates are 1.2 um apart (capm.2b), which keeps every capm 1.34 um from the met3 of another plate (capm.11). The met3 buses keep the same 1.34 um from every capm, because Magic flags any met3 within that distance of a capm that is not the plate around it, whatever its net. Made 5 nm closer, each of these spacings fails DRC. The smallest unit is the capm width of 1 um (capm.1), which holds a via3 strip with its enclosures, and the largest is 30 um.

| Parameter | Values | Notes |
|---|---|---|
| `size` | 1 to 30 um, 5 nm grid | side of one square unit (capm) |
| `units` | 2 to 16, even | units per capacitor; one unit each, or any odd count, has no common centroid in columns and is refused |
| `rows` | 1 to 8 | units per column; `units` / `rows` must be an even whole number, the columns of one capacitor |

| Port | Description |
|---|---|
| TA | top plate of A (met4 bus above the array) |
| BA | bottom plate of A (met3 bus below the array) |
| TB | top plate of B (met4 bus below the array) |
| BB | bottom plate of B (met3 bus above the array) |

The netlist holds one line per capacitor, top plate first, for example `XA TA BA sky130_fd_pr__cap_mim_m3_1 W=14.65 L=14.65 m=2 mult=2`. As in the pair, `mult` equals `m`, because the kit gives all `m` copies one mismatch draw and scales it by 1/sqrt(mult). The header states the nominal capacitance of each capacitor at tt, units x 2 fF/um^2 x (size + 0.15 um)^2, for example `* nominal C 876.16 fF each`. There is no guard ring and there are no dummy units, so the ring list holds only its header line.

Two examples for the self-mixer are the X-node pair, `size=14.65 units=2 rows=1` (876.16 fF each, 63.3 x 25.3 um), and the gate capacitors, `size=22 units=2 rows=1` (1.96 pF each, 92.7 x 32.7 um). The largest instance, `size=30 units=16 rows=8`, holds 29.1 pF each in 124.7 x 256.6 um.

`lib/cap_opinion.py` compares the nominal figure with an ngspice AC run of signoff's extraction at tt, which counts every wiring capacitor on the top plate too. From 6 um units on, both capacitors agree within 5 % (2.3 % for the 0.875 pF class, 1.2 % for the largest). Below that the buses outgrow the limit, and 1 um units read up to 37 % over, so small units suit only capacitors whose wiring is budgeted apart. A and B read the same from four columns each. With two columns each, A holds both end columns and reads up to 1.6 % more than B on 1 um units, and 0.003 % more on the 0.875 pF class. `doc/reports/caparray_c.rst` gives the figures.

The grid is `tests/cases/grid_caparray.csv`, with a CI subset of six instances.
