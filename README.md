# Cravet

Cravet is a SKY130 library of parameterised analog layout primitives and, built from them, the always-on wake-up front end of a sensor node. The primitives are Magic Tcl generators: a matched pair and a mirror of lvt devices on one diffusion strip, guard rings, a res_xhigh_po array and a MIM capacitor array. Each generator draws the cell from layers and writes its SPICE netlist from the same parameters by a separate code path, so LVS compares the drawing with the intended circuit. The blocks to come are a four-stage differential self-mixer energy detector at 0.5 V and 434 MHz, and the 2 nA PTAT reference that biases it. Everything is built from source and judged by `signoff`.

## Set-up

On a fresh chip machine, from the repository root:

```
make          # builds every layout and netlist, then runs signoff run on every configuration
make test     # makes the Python venv (numpy, scipy, pytest) and runs the tests
```

The project needs Magic 8.3, netgen, KLayout, ngspice 45, xschem 3.4, OpenVAF, tclsh, the sky130A kit at `$PDK_ROOT`, a Python with KLayout's module at `$PYTHON_EXE` (for the ring check), and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row. CI (`.ci/run`) runs the same steps, prints the open items and the time of each stage.

The benches are plain ngspice decks run by `signoff`. CACE datasheets come with the self-mixer (`todo:r2:cace` in `signoff/pending`).

## Primitives

### Matched pair (`lib/pair.tcl`)

Two devices A and B share one diffusion strip and a common source S. The strip is built from units of two gate fingers around one drain, with the sources outside, so every drain lies inside the strip and both ends of the strip are S. The A gates run up to a poly bus and the B gates down to another. Dummy fingers at each end have their gate and both diffusions on S, so they never conduct and LVS drops them. The pair sits in its own ring, a p-tap ring for nfet and an n-tap ring with its n-well for pfet.

The two halves are drawn as mirror images of each other. DA runs over the A gate bus with an S bus above it, and DB over the B gate bus with an S bus below it. Both drain buses span every drain of the strip and both gate buses run up to the dummy bar of their band, so DA and DB, and GA and GB, have the same wiring in every pattern. The S buses are joined by the source straps, and only the upper one carries the S label.

The RF form (`rf` 1) has the same devices and netlist, with every active gate finger contacted at both ends and every diffusion strap along its whole length. Each active finger carries four rows of poly cuts at both ends, and its pads go up to two met2 buses of its own device, a near bus over the pads and a far bus beyond it. GA has its near bus on top and its far bus below, and GB the other way round, so both gates see the same wiring, and a met3 strap at the middle of the strip joins the two buses of each device and carries its port. The dummies have no heads: each end's dummies join a poly bar just off the strip, contacted past the strip's end and tied in li to the outer S strap. Every diffusion strap is covered by met1 with mcons along its length, and three met2 buses run over the strip, S in the middle with DA above it and DB below it. These three buses and their via1 must fit over the strip, so the RF form refuses `w` under 1 um, and the heads and buses move the ring's taps out, so it refuses `w` over 22 um (latch-up, LU.2 and LU.3: the reach of 15 um runs from a tap cut's centre, which lies up to 0.375 um inside the ring's tap). In `abba` both ends of the strip are A fingers, whose heads face open field where every other head faces another gate; that adds a fixed excess to GA, so the RF form draws `abba` only from 56 um of device (`w` times `fingers`). At that floor a PMOS of four 14 um fingers still fails the 1 % cap_gate row. The CI subset holds the self-mixer's pairs in this form at the chosen sizes, `nfet w=2.5 l=0.35 fingers=12` and `pfet w=2.5 l=0.35 fingers=18` in `abab` with `dummies=2 ring=1` (`MIXER_PAIRS` in `lib/grid.py`). `doc/reports/pair_rf.rst` gives its resistances and capacitances against the plain form.

| Parameter | Values | Notes |
|---|---|---|
| `device` | `nfet`, `pfet` | drawn as Magic `nfetlvt` / `pfetlvt`, netlisted as `sky130_fd_pr__nfet_01v8_lvt` / `pfet_01v8_lvt` |
| `w` | 0.42 to 25 um | width of one finger; the middle of a wider finger would lie more than 15 um from the ring's taps (LU.2, LU.3), so wider devices take more fingers |
| `l` | 0.35 to 20 um | gate length |
| `fingers` | 2 to 64, even | gate fingers per device; a multiple of 4 for `abba` |
| `pattern` | `abab`, `abba` | units interdigitated, or in common-centroid order |
| `dummies` | 1 to 4 | dummy fingers at each end |
| `ring` | 0.41 to 5 um | width of the guard ring |
| `rf` | 0 (default), 1 | 1 draws the RF form, which needs `w` of 1 to 22 um, and in `abba` at least 56 um of `w` times `fingers` |
| `dnw` | 0 (default), 1 | 1 puts an nfet into an isolated p-well over deep n-well (see Guard ring); refused for pfet |

| Port | Description |
|---|---|
| DA, DB | drains of A and B (met1 buses, met2 in the RF form) |
| GA, GB | gates of A and B (met1 pads at the poly bus ends, met3 straps in the RF form) |
| S | common source (met1 bus, met2 in the RF form) |
| B | bulk: the ring, and for pfet the n-well; with `dnw` 1 the isolated p-well and its p-tap ring |
| DNW | with `dnw` 1 only: the deep n-well and its n-tap ring (met1 of the ring's lower side) |

### Mirror (`lib/mirror.tcl`)

A reference device R and one to four outputs O1 to O4 share one diffusion strip, one gate G, one source S and the bulk. The strip is built from units of two fingers around one drain, as in the pair. R has `fingers` fingers and each output `ratio` times as many. Every finger can be a stack of `stack` gates in series, with the diffusion between them left uncontacted, so a stack of s gates of length L is built at the unit's pitch. The self-mixer's bias replicas are made this way from the mixer's own finger.

In `abab` order the units are interleaved so that every device stays within one unit of its share at every point along the strip. In `abba` order half of each device is placed that way and then mirrored, so the centroid of every device lies at the middle of the strip. All active gates run down to one poly bus with a contacted pad at each end. The dummy fingers run up to bars at the ends of the strip and have their gate and both diffusions on S, as in the pair. The sources go down to the S bus under the gate bus. Each drain has its own met1 bus above the strip, the reference lowest, and every drain bus spans all drain straps, so the buses are alike. The mirror sits in a p-tap ring for nfet and an n-tap ring with its n-well for pfet. The reference is not diode-connected inside the cell. DR is joined to G at the level above, or G is driven by a loop as in the self-mixer's bias.

| Parameter | Values | Notes |
|---|---|---|
| `device` | `nfet`, `pfet` | lvt, as in the pair |
| `w` | 0.42 to 25 um | width of one finger; the same latch-up limit as the pair |
| `l` | 0.35 to 20 um | length of one gate; a stack of s gates counts as one gate of area W s L for mismatch, but keeps the threshold of a gate of length L, so it does not carry the current of a device of length s L |
| `fingers` | 2 to 16, even | fingers of R; a multiple of 4 for `abba` |
| `ratio` | 1 to 8 | each output has `ratio` times the fingers of R |
| `outputs` | 1 to 4 | |
| `stack` | 1 to 8 | gates in series in every finger |
| `pattern` | `abab`, `abba` | interdigitated, or common centroid |
| `dummies` | 1 to 4 | dummy fingers at each end |
| `ring` | 0.41 to 5 um | width of the guard ring |
| `dnw` | 0 (default), 1 | 1 puts an nfet into an isolated p-well over deep n-well (see Guard ring); refused for pfet |

A strip longer than 1000 um is refused, with the parameters that set its length named.

| Port | Description |
|---|---|
| DR | drain of the reference (met1 bus) |
| D1 to Dn | drains of the outputs (met1 buses) |
| G | common gate (met1 pad at the left end of the gate bus) |
| S | common source (met1 bus) |
| B | bulk: the ring, and for pfet the n-well; with `dnw` 1 the isolated p-well and its p-tap ring |
| DNW | with `dnw` 1 only: the deep n-well and its n-tap ring |

Unstacked fingers are netlisted as one line per device with `m` and `mult` equal to its finger count, as in the pair. netgen does not merge devices in series, so stacked fingers are written one stack at a time, each gate with `m=1` and inner nodes of its own (for example `XO1_3_2` is the second gate of the third stack of O1, between `o1_3_1` and `o1_3_2`). Every gate thus has its own mismatch draw, as in the layout, and `tests/test_mismatch.py` holds the spread of every output of the CI subset's mirrors against R to its Pelgrom figure (see Grids and sign-off).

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

The netlist writes `l` as Magic extracts it, the body plus 0.16 um (0.08 um of each head), so a schematic bench and the extracted layout simulate the same resistor. Its header states the nominal resistance per unit and, for a series array, in total, at tt and 27 C, from the kit's model equations (rs = 2000 Ohm/sq, sw_polycd = 0, both heads, and the kit's temperature coefficients). ngspice leaves out the body's temperature coefficient (design-review finding D13), so at 27 C it reads about 0.5 % above the header, at -40 C 15 % below the model and at 85 C 16 % above it. A bench that depends on the resistor's temperature behaviour must model tc1 and tc2 itself. `checks/res_opinion.py` compares the header with an ngspice operating point of the extracted layout and fails beyond 1 %, twice that offset, so that a unit too many or too few in a 32-unit series array (2.5 % or more) cannot pass. `doc/reports/resarray_r.rst` gives the figures of the CI subset.

LVS merges the units in series and drops the shorted dummies, so it matches the total length between A and Z and the ports, but it does not compare the third terminal of a resistor. `tests/test_resarray.py` checks Magic's extraction directly: the number of units, the model, l, the chain from A to Z or the pairs Ak, Zk, and B on every third terminal and on both ends of each dummy.

The grid is `tests/cases/grid_resarray.csv`, with both ends of every range above. Its CI subset, padded to at least 6, holds 9 instances, among them a 32 x 0.35 x 200 um series array of 47.0 MOhm, and all of them pass DRC and LVS.

### MIM capacitor array (`lib/caparray.tcl`)

Two matched capacitors A and B are built from square `sky130_fd_pr__cap_mim_m3_1` units of one size. The units stand in columns, and each column holds units of one capacitor on one met3 bottom plate. Every column spans every row, so A and B are alike in y, and the columns are ordered so that A and B have the same centroid in x. With two columns each the order is ABBA. From four columns each, column k and its mirror column hold one column of A and one of B, so the whole array, wiring included, maps onto itself under a half turn that swaps A and B (for example ABBABAAB).

A's top plate goes up on met4 to the TA bus above the array and its bottom plate down on met3 to the BA bus below it. B's go the other way, to TB below and BB above. The met3 bus lies nearer the array on each side and the met4 bus 2 um beyond it, and all four buses span the full width of the array, so each capacitor crosses the other's bottom-plate bus once per column and both see the same wiring. Each unit's top plate is contacted by a via3 strip down its middle, a fifth of the unit wide, with one met4 strip joining the contacts of a column. Magic cuts the via3 inside each contact strip itself and may leave only 0.06 um from the outer cut to the strip's edge, so the met4 runs 5 nm past the contact strips on every side, the 0.065 um of met4.3 around every cut. Magic counts met4 over met3 as wiring even where the capm, tied to that met4, shields it, and a met4 over the whole unit would add 4 % to the extracted capacitor.

Within a column the units are 0.84 um apart (capm.2a) on one plate. Between columns the bottom plates are 1.2 um apart (capm.2b), which keeps every capm 1.34 um from the met3 of another plate (capm.11). The met3 buses keep the same 1.34 um from every capm, because Magic flags any met3 within that distance of a capm that is not the plate around it, whatever its net. Made 5 nm closer, each of these spacings fails DRC. The smallest unit is the capm width of 1 um (capm.1), which holds a via3 strip with its enclosures, and the largest is 30 um.

With `stack` 1 a `sky130_fd_pr__cap_mim_m3_2` unit (capm2, met4 to met5) of the same size sits over every unit, in parallel with it, which doubles the capacitance on the same footprint. The met4 of each column becomes one plate over all its units, 0.14 um past every capm2 (cap2m.3), and carries the top terminal (TA, TB). The bottom terminal is met3 and met5 together (BA, BB). The capm2 contact (via4) takes the middle strip of each unit and two capm contacts run down its sides, 0.1 um clear of it, so the two plates' contacts never cross (cap2m.8). One met5 strip per column covers only the capm2 contacts, at least 1.6 um wide (met5.1), because Magic counts met5 over met4 as wiring where the capm2 screens it. At the foot of an A column (the head of a B column) the strip ends on a via stack, a met4 island with via4 and via3, over the capacitor's own met3 bus, 1.34 um from every capm2 (cap2m.11). The island, the strips and the capm2 contacts keep 5 nm more than their rules around the cuts, because Magic may place a cut that much nearer an edge, and every strip and island is centred on a grid point, so a unit of an odd count of grid steps gets widths of an odd count too (a via4 area 5 nm short holds no cut at all). The smallest stacked unit is 2.18 um, two capm contacts (0.32 um each, 0.08 um inside the capm) and the capm2 contact of 1.18 um between them. The stacked columns have the same pitch as the single ones, because cap2m.11 from capm2 to another plate's met4 is the same 1.34 um as capm.11.

With `shield` 1 the array sits in a p-tap ring of 0.41 um, 0.3 um clear of every bus, and the ring's opening is filled with li fingers of 2 um at a pitch of 2.5 um. The fingers run across the columns from the ring's left side and stop 0.17 um short of its right side (li.3), so the shield holds no loop of its own and carries no eddy current under the units. The ring is the cell's only tap and carries the port B, labelled on the met1 of its lower side. The input plates then couple to the shield instead of the substrate, whose spreading resistance would be a loss on the input that Magic cannot extract (design review M3). Seen through the li, the plates' capacitance has about R_sheet (L / H) (2.5 / 2) / 3 in series, 5.3 Ohm for a square array (`model/hand.py`, `shield_resistance`).

| Parameter | Values | Notes |
|---|---|---|
| `size` | 1 to 30 um, 5 nm grid; 2.18 to 30 um with `stack` 1 | side of one square unit (capm) |
| `units` | 2 to 16, even | units per capacitor; one unit each, or any odd count, has no common centroid in columns and is refused |
| `rows` | 1 to 8 | units per column; `units` / `rows` must be an even whole number, the columns of one capacitor |
| `stack` | 0 (default), 1 | 1 stacks a cap_mim_m3_2 over every unit |
| `shield` | 0 (default), 1 | 1 draws the li shield in its p-tap ring, with the port B |

| Port | Description |
|---|---|
| TA | top plate of A (met4 bus above the array) |
| BA | bottom plate of A (met3 bus below the array) |
| TB | top plate of B (met4 bus below the array) |
| BB | bottom plate of B (met3 bus above the array) |
| B | with `shield` 1 only: the li shield, its p-tap ring and the substrate |

The netlist holds one line per capacitor, top plate first, for example `XA TA BA sky130_fd_pr__cap_mim_m3_1 W=14.65 L=14.65 m=2 mult=2`. As in the pair, `mult` equals `m`, because the kit gives all `m` copies one mismatch draw and scales it by 1/sqrt(mult). A stacked array holds two lines per capacitor, `XA1 TA BA sky130_fd_pr__cap_mim_m3_1 ...` and `XA2 BA TA sky130_fd_pr__cap_mim_m3_2 ...`, because a MIM's top plate comes first, and the capm2's top plate is the met5 of the bottom terminal. netgen neither swaps MIM pins nor merges the two models (design review M5). The header states the nominal capacitance of each capacitor at tt from the kit's continuous models, units x 2 fF/um^2 x (size + 0.15 um)^2 per layer, for example `* nominal C 876.16 fF each`. Both models give sw_cap_mim_ca = 2 fF/um^2 and grow each side by sw_cap_mim_dw = 0.15 um, which is their perimeter term, so a stacked unit holds twice the single one. A single array has no guard ring and no dummy units, so its ring list holds only its header line. A shielded array lists its p-tap ring.

Two examples for the self-mixer are its stacked, shielded C_X pair array, `size=6.695 units=4 rows=2 stack=1 shield=1` (749.66 fF each, 32.9 x 26.3 um with its ring), and its C_G pair array, `size=13.545 units=4 rows=2 stack=1 shield=1` (3.001 pF each, 60.3 x 40.0 um). The C_G of 4 pF that the sizing had before its rerun, `size=15.66`, takes 68.8 x 44.3 um stacked and took 93.6 x 55.9 um in one layer, where the C_X pair took 42.8 x 30.6 um. The largest instance, `size=30 units=16 rows=8 stack=1`, holds 58.2 pF each in 124.7 x 256.6 um.

`checks/cap_opinion.py` compares the nominal figure with an ngspice AC run of signoff's extraction at tt, which counts every wiring capacitor on the top plate too, with B grounded. Each capacitor must read from 0 to 5 % over the nominal figure, because the wiring only adds to the MIM, so a header that claims even one unit too many reads under it. From 6 um units on, both capacitors pass (2.3 % over for the 0.875 pF class, 1.2 % for the largest). Below that the buses outgrow the limit, and 1 um units read up to 37 % over, so small units suit only capacitors whose wiring is budgeted apart. A and B read the same from four columns each. With two columns each, A holds both end columns and reads up to 1.6 % more than B on 1 um units, 0.015 % more for `size=10.35 units=4 rows=2` and 0.003 % more for `size=14.65 units=2 rows=1`. Stacked, an array reads at least 2.7 % over, 4.4 % for the C_X array and 3.3 % for the C_G array of 4 pF, because Magic counts the met4 plate over the met3 plate (84 aF/um^2) and the met5 strip over the met4 as wiring between the two terminals (design review M2). The smallest stacked units read 13 % over. `doc/reports/caparray_c.rst` gives the figures.

The grid is `tests/cases/grid_caparray.csv`, with both ends of every range at each value of `stack` and `shield` (its size of 2.18 um is the stacked end). The CI subset holds twelve instances, among them the self-mixer's C_X array and its C_G arrays of 3 and 4 pF (`MIXER_ARRAYS` in `lib/grid.py`). Its size of 22.485 um is one where the via3 cuts fill the contact strip to within 5 nm. A met4 strip that ended flush with the contact strips failed met4.3 there in KLayout, while Magic's own rule, which asks for the 5 nm in one direction only, passed it.

### Guard ring (`lib/guardring.tcl`)

A ring closed in tap, li and met1 around an empty inner box, with its lower-left inner corner at the origin. The n-tap ring's n-well covers the inner box.

With `dnw` 1 a p-tap ring ties an isolated p-well, for NMOS devices whose body must not sit on the substrate. Around the p-tap ring lies a ring of n-well over the edge of a deep n-well, with an n-tap ring of the same width inside it, and the deep n-well spans everything inside. Going outwards from the p-tap ring, the n-well's hole keeps 0.13 um from the p-tap (difftap.11), the deep n-well reaches at least 1.03 um past the edge of that hole (nwell.6), and the n-well exactly 0.4 um past the deep n-well (nwell.5a). The n-well ring is thus 1.43 um wide, or for rings over 1.07 um the n-tap ring plus 0.18 um on each side (difftap.10), and the deep n-well's edge moves out with it. The n-tap ring's outer edge thus lies 1.38 um outside the p-tap ring's for rings up to 1.07 um, and the n-well reaches 0.18 um further. The pair and the mirror draw the same rings around their own p-tap ring. Each of the three spacings, drawn 5 nm short by the deliberate bugs `tests/faults/dnw_*.patch`, fails DRC. Magic reports the p-tap too near the hole as n-well missing at the hole's edge (nwell.5a, 7), and the KLayout deck does not flag it. The deep n-well's spacing to other n-wells (4.5 um, nwell.7) and other deep n-wells (6.3 um, dnwell.3) is left to the level above.

| Parameter | Values | Notes |
|---|---|---|
| `type` | `ptap`, `ntap` | |
| `width` | 1.42 to 200 um | inner size |
| `height` | 1.405 to 200 um | inner size |
| `ring` | 0.41 to 5 um | ring width, of both rings with `dnw` 1 |
| `dnw` | 0 (default), 1 | 1 draws the p-tap ring in deep n-well as above; refused for `ntap` |

The port B is labelled on the met1 of the lower side. With `dnw` 1, B is the p-tap ring and the isolated p-well, and DNW the n-tap ring and the deep n-well, labelled on the met1 of its lower side.

The opening must hold the library's smallest device, an lvt nfet or pfet of W = 0.42 um and L = 0.35 um with its contacts, as the ring test cell below draws it, so a smaller width or height is refused. Across, the diffusion keeps 0.27 um (diff/tap.3) from the tap on both sides. Upwards, it keeps the same spacing from the tap below, the gate contact sits 0.235 um above the diffusion (licon.9, for a P-diffusion), and the met1 over that contact keeps 0.28 um (met1.3b) from a ring wider than 3 um. One minimum serves every ring width and both types. Both values are derived in `lib/rules.tcl`. Made 5 nm narrower, the test cell fails DRC on diff/tap.3, and made 5 nm lower in a 5 um ring, on met1.3b.

### Ring test cell (`lib/ringtest.tcl`)

A bare ring has nothing for LVS to match, so the ring is signed off inside this small cell. The ring is drawn by the guard ring code as its own subcell `CELL_ring`, placed unmoved in the top cell `CELL`. One minimal lvt device of the ring's kind sits in the opening, an nfet in a p-tap ring and a pfet in an n-tap ring, with W = 0.42 um, L = 0.35 um and the ring as its bulk. Its diffusion is placed 0.27 um up and right of the lower-left inner corner, not centred, because a centred device in a 200 um opening would be more than 15 um from a tap (LU.2, LU.3).

The parameters are those of the guard ring, with the same ranges. With `dnw` 1 the device is the nfet in the isolated p-well, and the DNW port is joined to nothing in the netlist, as in the pair and the mirror, because Magic extracts no device between the wells. The netlist holds one line, for example `X0 D G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1`. Every port is labelled on met1 in the top cell.

| Port | Description |
|---|---|
| D | drain (met1 pad on the right contact) |
| G | gate (met1 pad over the gate contact above the diffusion) |
| S | source (met1 pad on the left contact) |
| B | bulk: the ring, labelled on a met1 patch over its lower-left corner, and for pfet the n-well; with `dnw` 1 the p-tap ring and the isolated p-well |
| DNW | with `dnw` 1 only: the n-tap ring and the deep n-well, labelled on a met1 patch over the ring's lower-left corner |

### Building one instance

```
tclsh lib/generate.tcl pair mypair build device=nfet w=1 l=0.5 fingers=4 pattern=abba dummies=1 ring=0.41
```

This writes `build/mag/mypair.mag`, `build/gds/mypair.gds`, `build/netlist/mypair.spice` and `build/netlist/mypair.rings` (type, outer box and width of every ring drawn), or nothing at all. A ring test cell also writes `build/mag/CELL_ring.mag`, and its GDS holds both cells. A bad parameter stops the generator with a message that names it. Design rules live in `lib/rules.tcl`.

## Grids and sign-off

Every generator has its parameter grid in `tests/cases/grid_GENERATOR.csv` (`grid_ring.csv` for the ring, built as ring test cells), and each grid holds both ends of every range in the tables above. `make grid` runs `lib/grid.py`, which picks a covering subset (every value at least once, and every pair of extreme values that a valid point holds, padded to at least 12 pairs, 8 mirrors, 4 rings, 6 resistor arrays and 5 capacitor arrays) and writes the generated files `signoff/primitives.instances`, `signoff/primitives.toml`, `bench/pair_caps.sp`, `bench/pair_match.sp` and `bench/mirror_match.sp`. A test fails when they are out of date.

A cell name holds every parameter, `dnw` only when it is 1 (for example `pair_nfet_w0p42_l0p5_f2_abab_d4_r0p41_rf0_dnw1`), so names from before that key stay the same. The CI subset holds 14 pairs, 10 mirrors and 9 ring test cells, of which 5, 3 and 2 are in deep n-well, beside 9 resistor arrays and 12 capacitor arrays. `stack` and `shield` are left out of a name at 0 in the same way, and written `st` and `sh` (for example `cap_s6p695_u4_r2_st1_sh1`).

The full Cartesian grids run outside CI with `make sweep` (`checks/sweep.py`), which builds every valid point of every grid and runs signoff's DRC and LVS on it, in batches of a few cells, one signoff run folder per worker. `SWEEP_GENERATORS` picks grids and `SWEEP_JOBS` the workers, which are held to that many cores. The results go to `build/sweep/GENERATOR.csv` after every batch, so a stopped sweep resumes, and a cell that passed with the same parameters is not run again unless `--again` is given. A later change of a generator is not seen that way, so a sweep after such a change is run with `--again`. Each worker takes its longest cells first, unless `--cheap-first` asks for the shortest, which covers the most points in a sweep that has to be stopped. The runs of 2026-12-21 and the capacitor grid's run of 2026-12-22 with `stack` and `shield` (`doc/reports/sweep.rst`, results in `doc/reports/sweep/`) passed DRC and LVS on every point of every grid, 8,028 cells, 2,520 of them in deep n-well and 48 stacked arrays. The first pair run found RF-form pairs of w = 23 um failing Magic's latch-up rule, and the RF form now stops at 22 um. `python3 checks/sweep.py summary` prints the table of `doc/reports/sweep.rst` and fails on a missing, garbled or short result file, and on any failing cell.

The ring check (see below) runs on the CI subset. A planted fault of `signoff/primitives.toml`, `ring_removed`, erases the p-tap ring of the first pair in deep n-well from its built GDS with `tests/faults/remove_ring.py`, and the ring check must then fail on that cell.

`signoff run signoff/primitives.toml` runs DRC, LVS and extraction on every instance, two benches on every pair after extraction, and the rf bench on the self-mixer's pairs. The limits are the project's own, and each is written with its reason in `signoff/primitives.toml`. Mismatch is gated by our own test on the schematics, because the extracted layout gives every finger its own draw whatever our netlist says.

| Row | Bench | Figure | Limit | Where |
|---|---|---|---|---|
| `cap_drain` | `caps` | total capacitance of DA against DB, difference over the mean | 1 % | every corner |
| `cap_gate` | `caps` | total capacitance of GA against GB, difference over the mean | 1 % | every corner |
| `mismatch_CELL` | `match` | sigma of (IA - IB) over their mean, over the Pelgrom figure of the pair; a stretch row that characterises the kit | 0.54 to 1.5, gates nothing | tt, 16 mismatch samples |
| `tests/test_mismatch.py` | `match`, `mirror` | the same figure of every pair, and of every mirror output against R, on the CI subset's generated schematics | 0.54 to 1.5 | tt, 16 mismatch samples |
| `rf_gate_CELL` | `rf_CELL` | power lost in the GA net's resistors over the devices' gate current squared, 434 MHz, the self-mixer's tt point; the two RF-form pairs of the self-mixer's sizes, extracted with `parasitics = "rc"` | 6.5 Ohm | every corner |
| `rf_drain_CELL` | `rf_CELL` | the same for the DA net and the devices' drain current | 3.2 Ohm | every corner |

The `caps` bench drives one port at a time with a 434 MHz tone, every other port at its bias (DNW of a cell in deep n-well on VDD, in every bench), and takes C from the quadrature current. The `match` bench biases both halves at a gate drive of 0.25 V, weak inversion for the nfet and moderate for the smallest pfet, and steps the gate by 1 mV for their gm/Id. The Pelgrom figure is sqrt(2) (gm/Id) A_VT / sqrt(W L N), with the kit's A_VT of 5.456 mV um (nfet lvt) and 10.89 mV um (pfet lvt). The pair's netlist writes `mult` equal to the finger count beside `m`, because the kit gives all `m` copies of an instance one mismatch draw and scales that draw by 1/sqrt(mult). The schematic then matches as the extracted fingers do. The netlist also gives each finger its half of the diffusion on either side (ad, as, pd, ps), as Magic extracts it, so a schematic bench sees the drain junctions too. The `mirror` bench holds R and the outputs of every mirror at the same bias and drain voltage and compares each output's current over its ratio with R's, against (gm/Id) A_VT sqrt(1/(W s L N_R) + 1/(W s L N_O)) with R's gm/Id, a stack of s gates counting as one gate of area W s L. The window fails a correct cell once in about 270 at either end, and catches fingers that share one draw (sqrt(N) too large) and a Pelgrom figure twice too large (0.5) over the subset. `doc/reports/pair_match.rst` compares the figures with hand calculations and gives the odds.

The `rf` benches (`bench/pair_rf.sh`, a command bench per cell) drive GA, then DA, of the self-mixer's two RF-form pairs with a 434 MHz tone at the sizing study's tt point and sum the power lost in that net's extracted resistors. The limits are the pair's share of the self-mixer's RF loss budget (all losses on the RF path at most 7 % of R_in at tt), worked out in `lib/grid.py` from the sizing rerun's budget at the chosen point (run stacked-budget). The bench biases the pair at that point's tt lines. Both rows are open today: at tt the RF form of the chosen sizes (12 and 18 fingers of 2.5 um) reads 14.2 Ohm (NMOS) and 18.1 Ohm (PMOS) on the gate path and 7.8 and 11.8 Ohm on the drain path (`doc/reports/pair_rf.rst`, run rf12; `signoff/pending`). The pairs of 24 and 36 fingers read half as much, and their plain form 1.7 and 2.2 kOhm and 16 and 21 Ohm (run rf8).

signoff's LVS cannot match a cell whose schematic holds no device, so the rings are signed off as ring test cells, where LVS matches the device and finds its bulk on the ring's port. LVS cannot see an opened ring, because the pieces meet again through the substrate or well, so a test cell whose ring is cut still passes LVS. The ring check below covers that, and `make rings` (a stage of CI) runs it on every instance that CI builds.

`make bench-primitives` prints the generation and DRC and LVS time of every instance on one core.

### Ring check (`checks/ring_check.py`)

The check reads a cell's GDS beside its ring list and netlist, in KLayout's Python:

```
$PYTHON_EXE checks/ring_check.py build/gds/CELL.gds build/netlist/CELL.rings build/netlist/CELL.spice
```

Every listed ring must be present and closed. Its annulus, the outer box less the inner box, must be wholly covered by tap, by li1 and by met1, each on its own. A p-tap annulus must lie under psdm and outside the n-well, and an n-tap annulus under nsdm and inside the n-well. Every channel (poly over diffusion) must lie under nsdm (nfet) or psdm (pfet), and the smallest closed tap loop around it must be a listed ring (the same outer box within 5 nm) of its type, a p-tap ring for an nfet and an n-tap ring for a pfet. A ring that is only enclosed by a larger ring therefore counts as missing. In deep n-well the nfet's nearest ring is its p-tap ring, inside the n-tap ring. The number of channels must equal the netlist's MOS count, the sum of `m` over the nfet and pfet lines plus the line `* dummy channels N` that every MOS netlist carries, because LVS drops the dummies and the netlist does not list them. A netlist with MOS devices needs at least one channel, a netlist without them (the resistor and capacitor arrays) must show none, and a netlist with no device at all fails. The GDS must hold exactly one top cell, which must not be empty. A missing or unreadable file fails with a message, and so does every line of the ring list or netlist that cannot be read, named by file and line. The check prints one line per listed ring and one on the channels, and exits 0 only when everything holds (1 on a fault, 2 on a wrong call).

`tests/test_ring_check.py` builds its cases from the generators at test time and damages them with `tests/ring_cases.py` (KLayout Python), so no GDS is committed. A whole ring passes in every generator. Each of these fails: a ring opened by a gap of the smallest spacing plus 5 nm (0.275, 0.175 and 0.145 um) through tap, li and met1 together and in each alone, a ring removed, an inner ring deleted or opened inside a group ring, a ring of the wrong type (implant swapped, or listed as the other type), the deep n-well pair without its p-tap ring, an empty layout, two top cells, a garbled or missing GDS, a garbled or missing ring list or netlist, a netlist without its dummy line, and a dummy deleted or a channel added. The nearest ring is tested with the list in both orders.

The check does not look at the contacts along a ring, at the n-well's continuity to the devices, or at which channel is a dummy, so one finger too few with one dummy too many would pass it (LVS catches the first). A notch that does not cut through a ring still fails it, and so would a tap strap joined to a ring from outside, because the ring must be exactly its annulus.

## Self-mixer sizing

The self-mixer is not drawn yet. Its size comes from a study over every corner of the specification, reported in `doc/reports/sizing.rst`. It was chosen with the layout's losses in the study deck and rerun with the extracted stacked, shielded arrays (run stacked). The schematic takes this point:

| Part | Size |
|---|---|
| NMOS, each device | 30 um as 12 fingers of 2.5 um, L = 0.35 um, the pair's RF form |
| PMOS, each device | 45 um as 18 fingers of 2.5 um, L = 0.35 um, the pair's RF form |
| C_X, each X node | 0.75 pF, X on the shared met4 plate of a stacked, shielded array (`size=6.695 units=4 rows=2 stack=1 shield=1`) |
| C_G, each gate node | 3 pF, gate on the shared met4 plate (`size=13.545 units=4 rows=2 stack=1 shield=1`) |
| R_B, each gate node | 1 MOhm as eight series units of res_xhigh_po, 0.35 x 16.98 um |
| VCM | 0.159 V |
| forward body bias | p-well 0.2 V at tt and -40 C, 0.1 V at ss_hot, none at ff_hot; n-well the same but at most VCM, so its line stays at or above VSS |
| R_in aimed | 37 kOhm at tt, following the reference resistor elsewhere (45.5 kOhm at ss_hot, 30.0 kOhm at ff_hot) |

With the extracted pairs and stacked arrays, R_B as a ladder and a routing allowance in the deck, the point keeps 6.0 % or more on R_in, C_in, k_ed and bandwidth at tt, ss_hot and ff_hot (bandwidth at ss_hot binds, k_ed at ff_hot keeps 7.0 %), and 17.3 % without them. The layout runs with single-layer array parasitics had chosen C_G = 4 pF with 9.2 %. With the stacked arrays that point keeps 4.5 %, because their C_X reads larger at ss_hot, and 3 pF does best of the four C_G tried (3 to 6 pF). The aim was 15 % with the losses, and no candidate reached it. It passes ff_cold too. ss_cold stays out of reach and is listed in `signoff/pending`. The shield keeps the input plates' substrate path to 0.2 % of R_in, where the open plates would take 7.2 % with a p-tap ring round each array. The MIM total is 18 pF. `doc/reports/floorplan.rst` gives the core's measured footprints, which fit within 150 x 150 um before routing.

`model/hand.py` is the hand model. It gives k_ed, R_in with the X-node divider, R_out, the bandwidth of a chain held at its middle (the plan's form and an RC ladder), the noise references, R_in,opt and the IREF law of the planned reference at every corner. `python3 model/hand.py` prints its main figures. It uses numpy only, and its tests run in `make test`.

The study itself is in `studies/sizing` (ngspice decks, a Makefile, `tables.py` and `layout.py`). It runs outside CI: the grid takes about 80 minutes on six cores, the runs with the layout's losses about 15 minutes after `make -f studies/pair_rf/Makefile sizes` has extracted the loss elements. Its README gives the method. Its small result tables are kept in `studies/sizing/results/`, written by the `results`, `layout-results`, `budget-results`, `extra-results` and `stacked-results` targets of `studies/sizing/Makefile`.

## Repository

| Folder | Contents |
|---|---|
| `lib/` | Magic Tcl generators, rules and drawing helpers, and the grid script that picks the CI subset |
| `checks/` | the project's own checks: the second opinions on the resistor and capacitor arrays, their ngspice runner, the bench timer |
| `bench/` | ngspice decks that `signoff` runs |
| `signoff/` | configurations, the locked limits and `pending` |
| `model/` | the hand model of the self-mixer |
| `doc/` | the primitives with a picture of each (`doc/primitives.rst`, drawn by `make pictures`), design review table, reports |
| `studies/` | study decks and scripts run outside CI, each with a README naming its runs |
| `tests/` | pytest tests, `cases/` (inputs we write), `fixtures/` (files from elsewhere) |
