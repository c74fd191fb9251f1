Matched pair: balance, mismatch and latch-up
============================================

The pair generator draws the two halves of a pair as mirror images. DA runs over the A gate bus
with an S bus above it, and DB over the B gate bus with a second S bus below it. Both drain
buses span every drain of the strip, and both gate buses run up to the dummy bar of their band.
In the first release DA ran 0.14 um from the S bus while DB had no neighbour, and in the abba
pattern the DB bus and the B gate bus were one unit shorter than their A twins. The netlist now
writes ``mult`` equal to the finger count beside ``m`` and the junction of each finger, and the
finger width stops at 25 um.

This report gives the figures behind those changes. Every number names the run that made it.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - first
     - ``signoff sim CONFIG caps --corner tt`` on the 12 pair instances of the first release's
       grid, drawn by the generator of commit 7fb2329 (config in ``build/old``, not kept)
   * - balanced
     - the same command on the same 12 instances, drawn by the generator of commit 0198783
   * - corners
     - ``signoff sim signoff/primitives.toml caps`` at all five corners, commit 4618456
   * - extracted
     - ``signoff sim signoff/primitives.toml match --samples 16``, commit 4618456
   * - schematic
     - the same with ``--schematic``, commit 4618456
   * - study
     - ``make -f studies/pair_mismatch/Makefile SAMPLES=200``, 200 samples per case, and the
       hand calculation of ``studies/pair_caps`` (each README gives its own runs)
   * - sign-off
     - ``signoff run signoff/primitives.toml``, commit 4618456, ``SIGNOFF PASS``
   * - gate
     - ``.venv/bin/python -m pytest tests/test_mismatch.py --basetemp=build/tests/mismatch`` on two
       cores, commit c21e94f, which runs ``signoff sim CONFIG match mirror --schematic --samples 16
       --corner tt`` on the CI subset's generated netlists and on the fault cases (2 min 3 s)
   * - no-mult
     - the first two tests of run gate (``-k "ci_subset or agree"``) with ``mult=$fingers``
       taken out of ``lib/pair.tcl`` and ``lib/mirror.tcl``, commit c21e94f otherwise
   * - hand
     - the decks of ``tests/test_match.py``, run by its ``run_deck`` at commit 244a6ca

Bus capacitance
---------------

The ``caps`` bench drives one port of the extracted pair with a 1 V tone at 434 MHz, holds every
other port at its bias, and takes C = Im(I) / (2 pi f). The figure is the total capacitance of a
node, devices and wiring together, because that is what the self-mixer's X node and gate see.
The bias is that of the ``match`` bench (gate drive 0.25 V, drains at VDD/2).

On the first release's grid at tt, DA and DB differed by up to 39 % and GA and GB by up to 6 %.
Every abab pair now reads exactly equal, because the layout is symmetric under a half turn that
swaps A and B. The abba pairs keep a small residue from the ends of the strip.

.. list-table:: DA against DB and GA against GB at tt, difference over the mean (%)
   :header-rows: 1

   * - Instance
     - DA, first (fF)
     - DB, first (fF)
     - Drain, first
     - Gate, first
     - Drain, balanced
     - Gate, balanced
   * - pair_nfet_w0p42_l0p35_f2_abab_d1_r0p41
     - 0.691
     - 0.663
     - 4.07
     - 1.23
     - 0
     - 0
   * - pair_pfet_w5_l4_f8_abba_d2_r1
     - 27.19
     - 22.73
     - 17.86
     - 0.36
     - 0.081
     - 0.032
   * - pair_nfet_w0p42_l0p35_f8_abab_d2_r1
     - 4.053
     - 3.602
     - 11.77
     - 1.24
     - 0
     - 0
   * - pair_nfet_w0p42_l4_f8_abba_d1_r0p41
     - 13.78
     - 9.265
     - 39.21
     - 2.42
     - 0.103
     - 0.049
   * - pair_pfet_w2_l1_f4_abba_d2_r0p41
     - 4.947
     - 3.880
     - 24.18
     - 2.94
     - 0.067
     - 0.105
   * - pair_pfet_w1_l0p5_f4_abba_d1_r1
     - 2.873
     - 2.168
     - 27.98
     - 6.06
     - 0.023
     - 0.551

The other six instances read 0.15 to 9.4 % (drain) and 0.01 to 1.4 % (gate) in run first, and 0 in
run balanced. On the present grid (run corners) the worst over all five corners is 0.135 % for the
drains and 0.078 % for the gates, both in pair_pfet_w1_l4_f8_abba_d2_r1, at ff_cold. The rows
``cap_drain`` and ``cap_gate`` hold both to 1 %, which the first release missed on 10 and 9 of its
12 pairs. ``tests/test_rows.py`` runs the rows through ``signoff sim`` on a netlist that is 1.19 %
off, and both fail.

Hand calculation
~~~~~~~~~~~~~~~~

``studies/pair_caps/hand.py`` estimates C(DA) and C(GA) of pair_nfet_w0p42_l0p35_f2_abab_d1_r0p41
from the drawing, the model's junction and overlap parameters and Magic's extraction
coefficients. The bench reads 0.956 fF and 2.313 fF (run balanced).

.. list-table::
   :header-rows: 1

   * - Port
     - Part
     - Hand (fF)
     - Simulated or extracted (fF)
     - Ratio
   * - DA
     - devices (junction and overlap)
     - 0.458
     - 0.446
     - 1.03
   * - DA
     - wiring
     - 0.515
     - 0.510
     - 1.01
   * - DA
     - total
     - 0.973
     - 0.956
     - 1.02
   * - GA
     - devices
     - 0.697
     - 1.070
     - 0.65
   * - GA
     - wiring
     - 1.087
     - 1.243
     - 0.87
   * - GA
     - total
     - 1.784
     - 2.313
     - 0.77

C(DA) agrees within 2 %. C(GA) is 23 % low, and the gap is in the device. The lvt bin's C-V
model (capmod 2, noff 3.87, voffcv -0.17) already holds 0.155 fF of channel charge per finger at
0.28 V below threshold, where a weak-inversion estimate has none. With noff = 1 and voffcv = 0 in
a copy of the bin, that charge vanishes. The bench itself is exact. The layout's devices alone
plus Magic's wiring capacitors give its two figures to four digits.

Mismatch
--------

The kit draws one threshold offset per device instance, with a sigma of
``sw_mm_vth0 / sqrt(l w mult)``, where ``mult`` is a parameter of the kit's subcircuit and
ngspice's ``m`` does not enter it. So the answer on ``m`` is no. An instance with ``m=N`` carries
one finger's offset on all N fingers, while the extracted layout has N instances with N draws.
In the study, the spread of an ``m=N`` pair stayed at its one-finger value for every N, sqrt(N)
too large, and ``m=N mult=N`` fell within 200-sample scatter of N separate fingers.

.. list-table:: Sigma of (IA - IB) over their mean (%), 200 samples, run study
   :header-rows: 1

   * - Device, W/L (um)
     - N
     - m=N
     - N instances
     - m=N mult=N
     - Pelgrom
   * - nfet 0.42/0.35
     - 2
     - 54.8
     - 39.2
     - 38.1
     - 41.2
   * - nfet 0.42/0.35
     - 64
     - 53.7
     - 7.39
     - 7.43
     - 7.27
   * - nfet 5/4
     - 8
     - 5.15
     - 1.78
     - 1.97
     - 1.89
   * - pfet 0.42/0.35
     - 8
     - 50.0
     - 18.6
     - 18.5
     - 20.8
   * - pfet 5/4
     - 64
     - 7.32
     - 0.92
     - 0.82
     - 0.97

The Pelgrom column is sqrt(2) (gm/Id) A_VT / sqrt(W L N) with the kit's A_VT (5.456 mV um for
nfet lvt, 10.89 mV um for pfet lvt) and the simulated gm/Id at the bias. It holds within 10 % for
nfet. For pfet it is 7 to 11 % high, because the pfet's current follows a threshold shift less
than a gate shift (13.1 against 14.7 per V in the small device). The kit has no other mismatch
term for these devices. A gm/Id of 1/(n UT) from the subthreshold slope serves the nfet, but the
small pfet is in moderate inversion at this bias (gm/Id 14.7 per V), where it would be twice too
large.

The netlister therefore writes ``m=N mult=N``, and the schematic now spreads as the layout does.
This matters for the self-mixer's k_ed spread. A Monte Carlo on a schematic with ``m`` alone
overstates the mismatch of an N-finger device by sqrt(N).

One hand figure for pair_nfet_w0p42_l0p35_f2_abab_d1_r0p41: n = 1.326 from the model's slope
gives gm/Id = 29.2 per V, and sqrt(2) x 29.2 x 5.456 mV um / sqrt(0.294 um2) = 41.5 %. The bench's
own reference, with its measured gm/Id, is 41.3 %. The 16 extracted samples spread by 47.9 %, 1.16
times that, and 200 samples of the study spread by 39.2 %.

The pfet is checked by hand in ``tests/test_match.py`` as well. At this drive it is in moderate
inversion, where 1/(n UT) would give twice its gm/Id, so the hand figure takes the gm/Id that the
bench prints. For ``tpcase`` (W 2, L 0.35, two fingers) the bench reads 15.97 per V (run hand),
near the 14.7 per V of the study's 0.42 um finger, and its reference for the 0.294 um2 of the point
is sqrt(2) x 15.97 x 10.89 mV um / sqrt(0.294 um2) = 45.4 %, as the bench has it to 1e-3. The
nfet's A_VT in its place would read half of that.

.. list-table:: Sigma over 16 samples at tt, extracted and schematic (runs extracted and schematic)
   :header-rows: 1

   * - Instance
     - Pelgrom (%)
     - Extracted (%)
     - Ratio
     - Schematic (%)
     - Ratio
   * - pair_nfet_w0p42_l0p35_f2_abab_d1_r0p41
     - 41.3
     - 47.9
     - 1.16
     - 47.3
     - 1.15
   * - pair_nfet_w0p42_l0p35_f64_abab_d4_r5
     - 7.29
     - 8.09
     - 1.11
     - 6.00
     - 0.82
   * - pair_nfet_w0p42_l20_f64_abba_d1_r0p41
     - 0.953
     - 0.815
     - 0.85
     - 1.03
     - 1.08
   * - pair_nfet_w25_l0p35_f4_abba_d2_r1
     - 3.63
     - 3.57
     - 0.98
     - 2.38
     - 0.66
   * - pair_nfet_w1_l0p5_f2_abab_d1_r5
     - 21.4
     - 23.7
     - 1.11
     - 28.9
     - 1.35
   * - pair_nfet_w5_l4_f2_abab_d4_r0p41
     - 3.80
     - 3.84
     - 1.01
     - 2.13
     - 0.56
   * - pair_nfet_w5_l0p5_f8_abba_d2_r5
     - 4.81
     - 3.99
     - 0.83
     - 5.62
     - 1.17
   * - pair_pfet_w25_l20_f64_abba_d4_r5
     - 0.199
     - 0.217
     - 1.09
     - 0.155
     - 0.78
   * - pair_pfet_w25_l20_f2_abab_d1_r0p41
     - 1.13
     - 0.981
     - 0.87
     - 1.05
     - 0.93
   * - pair_pfet_w0p42_l0p35_f8_abab_d1_r0p41
     - 20.4
     - 20.4
     - 1.00
     - 17.1
     - 0.84
   * - pair_pfet_w1_l4_f8_abba_d2_r1
     - 5.81
     - 5.40
     - 0.93
     - 6.93
     - 1.19
   * - pair_pfet_w5_l0p5_f4_abab_d1_r1
     - 10.2
     - 8.77
     - 0.86
     - 11.5
     - 1.12

Schematic and layout draw their offsets in a different order, so the two columns differ sample
by sample, but both scatter around 1 as 16 samples do. 15 s16^2 / sigma^2 follows chi-square with
15 degrees of freedom, so the 98 % range of a 16-sample sigma is 0.590 to 1.428 of the true one,
and the 99 % range 0.554 to 1.479.

The gate
~~~~~~~~

On the extracted layout every finger is its own device with its own draw, whatever our netlist
says, so the extracted figure follows only W, L and the finger count, which LVS already holds.
The ``mismatch_CELL`` rows therefore stay in ``signoff/primitives.toml`` as stretch rows, which
characterise the kit for the datasheet and gate nothing. The defect that the figure is there for,
fingers that share one draw through ``m`` without ``mult``, can only live in our schematic
netlists. ``tests/test_mismatch.py`` generates the netlists of the CI subset with
``lib/generate.tcl``, runs the ``match`` bench and the mirror bench below on them with
``signoff sim CONFIG match mirror --schematic --samples 16 --corner tt``, reads every sample's
figure from the run logs, takes the sigma of each pair and of each mirror output itself, and holds
it to 0.54 to 1.5. A missing or failed sample, a figure line it cannot read and a cell without a
figure fail the test.

A correct cell reads above 1.5 once in 271 and below 0.54 once in 265, so the window fails a
correct cell as often at either end. Over the 31 figures of the present subset, about one new
grid in five would put some correct figure outside, and with fixed seeds the same figure then
fails on every run. Run gate reads 0.563 to 1.35 over all 31 figures (tables here and below).

.. list-table:: Faults through the gate (runs gate and no-mult)
   :header-rows: 1

   * - Case
     - Reads
     - Verdict
   * - pair, 8 fingers per half written with ``m`` alone (``tshared``)
     - 3.14
     - fails, above 1.5
   * - the same pair with ``mult`` (``tmult``)
     - 0.829
     - passes
   * - mirror 1:1, 8 fingers written with ``m`` alone (``mshared``)
     - 3.14
     - fails, above 1.5
   * - mirror with stacks of two gates, each gate position written once with ``m=8``
     - 3.10
     - fails, above 1.5
   * - the CI subset's pairs and unstacked mirrors, decks with the Pelgrom figure doubled
       (``tests/faults/double_pelgrom.patch``)
     - median 0.476, 13 of 21 below 0.54
     - fails, below 0.54
   * - the CI subset with ``mult`` removed from both netlisters
     - up to 8.60 (pair_nfet_w0p42_l20_f64_abba_d1_r0p41)
     - fails, above 1.5

A pair whose fingers share one draw reads sqrt(N), and at N = 4 a 16-sample figure still stays
under 1.5 in 9.5 % of draws, as does a half with a quarter of the gate area. A Pelgrom figure twice
too large gives a true ratio of 0.5, and a single cell still reads above 0.54 in 29 % of draws, so
only a set of cells catches it with certainty, as the 21 figures above do. The gate holds the
spread about the mean, so a systematic offset is not judged.

Current mirror
~~~~~~~~~~~~~~

The mirror bench (``bench/mirror_match.sp``, written by ``lib/grid.py``) biases every mirror as the
pair bench does: the gate at a drive of 0.25 V, the source and bulk on their rail, and the drain of
R and of every output held at VDD/2 by its own source. R is not diode-connected, so all devices
see the same drain voltage. Each output k prints (IOk / ratio - IR) over their mean, and that over
the Pelgrom figure (gm/Id) A_VT sqrt(1 / (W s L N_R) + 1 / (W s L N_O)), with N_R = fingers and
N_O = ratio x fingers. The gm/Id is R's own, from 1 mV more gate drive, because R is the reference
and every output runs at the same current density.

A finger is a stack of s gates in series, each with its own draw, and the bench counts it as one
gate of area W s L. In weak inversion a series stack carries, to first order, the current of one
of its gates divided by s, with exp(VT / n UT) the mean over its gates, so the stack's threshold
is the mean of s independent draws, with a variance s times smaller than one gate's.
That is the variance of one gate of area W s L. Towards strong inversion the gates no longer
weigh alike (the drain end, with less channel charge, weighs more), so there the area holds only
roughly. The stacked mirrors of the subset, nfet and pfet, read 0.847 to 1.07, in line with the
rest.

.. list-table:: Mirror figures, sigma over 16 schematic samples at tt in Pelgrom units (run gate)
   :header-rows: 1

   * - Instance
     - O1
     - O2
     - O3
     - O4
   * - mirror_nfet_w0p42_l0p35_f2_m1_o1_s1_abab_d1_r0p41
     - 1.15
     -
     -
     -
   * - mirror_pfet_w25_l0p35_f16_m1_o4_s8_abba_d4_r5
     - 0.925
     - 0.906
     - 0.869
     - 0.920
   * - mirror_pfet_w25_l20_f2_m8_o1_s1_abab_d4_r5
     - 0.830
     -
     -
     -
   * - mirror_nfet_w0p42_l0p35_f16_m8_o1_s8_abba_d1_r0p41
     - 0.944
     -
     -
     -
   * - mirror_nfet_w0p42_l20_f4_m1_o4_s1_abba_d1_r5
     - 1.14
     - 0.587
     - 0.881
     - 1.12
   * - mirror_nfet_w25_l0p35_f2_m8_o4_s8_abab_d4_r0p41
     - 1.07
     - 1.03
     - 0.861
     - 0.953
   * - mirror_pfet_w0p42_l20_f16_m1_o1_s1_abab_d1_r0p41
     - 0.853
     -
     -
     -
   * - mirror_nfet_w0p42_l20_f2_m1_o1_s8_abab_d4_r0p41
     - 0.847
     -
     -
     -
   * - mirror_nfet_w5_l0p35_f2_m1_o1_s1_abab_d1_r0p41
     - 0.746
     -
     -
     -
   * - mirror_nfet_w25_l0p35_f2_m1_o1_s1_abab_d1_r0p41
     - 1.34
     -
     -
     -

The outputs of one mirror share R's draw, so their figures are not independent. The mirror bench
has no rows in ``signoff/primitives.toml``. Its 16 samples of the ten mirrors (2367 devices) took
92 s on two cores in run gate, and the extracted mirrors would add at least that to every sign-off
run, for a figure that, as for the pair, follows the kit alone.

Latch-up
--------

Magic's full rules ask every diffusion to lie within 15 um of a tap contact (LU.2 for N
diffusion, LU.3 for P). A pair's only taps are its ring, above and below the strip, so the
middle of a wide finger is the farthest point. The widest finger that Magic passes was found by
trial, with the range check lifted, on nfet and pfet pairs of l 2.71 um, 6 fingers, 4 dummies and
a 2.92 um ring (``signoff run --only drc``).

.. list-table::
   :header-rows: 1

   * - Layout
     - Passes
     - Fails
   * - first release (one S bus)
     - 27.1 um
     - 27.2 um
   * - balanced (S bus above and below)
     - 26.7 um
     - 26.8 um

The range now stops at 25 um, and the generator refuses a wider finger by name with the rule.
``tests/test_latchup.py`` runs signoff's DRC on pairs of 25 um, which pass, and on pairs of 27 um
drawn by a copy of the generator with ``tests/faults/wide_finger.patch``, which fail LU.2 and LU.3.

Notes
-----

- Until this change the pair's netlist gave no junction area or perimeter, and the caps study
  found that a schematic bench then read the device part of C(DA) a third low (0.299 against
  0.446 fF). The netlister now writes ad, as, pd and ps per finger as Magic extracts them, and
  ``tests/test_pair.py`` holds the two equal. The device part of both now reads 0.4458 fF
  (``studies/pair_caps/device_only.sp``, rerun on the new netlist).
- The capacitance rows were not run on the schematic, which has no wiring.
- Mismatch is sampled at tt only, as signoff runs samples at the typical corner.
