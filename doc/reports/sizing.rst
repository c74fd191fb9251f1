Self-mixer sizing
=================

The self-mixer is sized as follows. Each of the four stages has NMOS devices of 60 um (12 fingers
of 5 um) and PMOS devices of 90 um (18 fingers), all at L = 0.35 um. Each X node has
C_X = 0.875 pF of MIM capacitance and each gate node has C_G = 2 pF. VCM sits at 0.159 V. The
wells get 0.1 V of forward bias at tt, none at 85 C and 0.2 V at -40 C. The replicas aim R_in at
37 kOhm at tt. Elsewhere R_in follows the reference resistor, which gives 45.5 kOhm at ss_hot and
30.0 kOhm at ff_hot.

This point closes tt, ss_hot and ff_hot with at least 10 % on k_ed, C_in and bandwidth, and with
53 mV or more of gate budget. It also passes every row at ff_cold. ss_cold is out of reach. There
the gate lines would need 0.725 V against the 0.455 V the supply allows, and R_in at the loops'
limits is 571 kOhm. The MIM total is 15 pF (eight C_X and four C_G), within the 16 pF of the area plan.

Runs
----

Every figure below names one of these runs. They were made with ngspice 45 and the kit's
continuous models on the corner files that signoff includes. Each ngspice run used one thread,
and six ran at once on 8 cores. The grid and point decks were those of commit c824d1a, and the
tables were written by the ``tables.py`` of the commit that holds this report.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - sweep
     - ``make -f studies/sizing/Makefile`` grid: 135 jobs, every corner, L of 0.35, 0.5 and
       0.7 um, W_n of 30, 60 and 120 um, W_p of 20, 45 and 90 um, C_X of 0.25, 0.5, 1 and
       1.5 pF, forward body bias of 0, 0.1 and 0.2 V (``build/study_sizing/sweep.csv``)
   * - refine
     - the same deck at L = 0.35 um, every size and corner, C_X of 0.625, 0.75 and 0.875 pF
       (``refine.csv``)
   * - choice
     - ``tables.py choose`` over sweep and refine (``choice.csv``, copied to
       ``studies/sizing/results/``)
   * - point
     - ``point.sp`` at the chosen point and its rivals at every corner, lines as the loops would
       set them at the chosen VCM (``points.csv``, copied to ``studies/sizing/results/``)
   * - coldbias
     - the sweep deck at ss_cold for the chosen size with 0.3 and 0.4 V of forward bias
       (``coldbias.csv``), and ``tables.py cold`` over sweep, refine and coldbias for the gate
       budget of every attempt (``cold.csv``, copied to ``studies/sizing/results/``)
   * - rectify
     - ``rectify.sp``, one nfet at four lengths
   * - channel
     - ``channel_noise.sp``, one nfet and one pfet at the lines of the first tt point
       (60/45 um, C_X = 1 pF)
   * - timestep
     - ``timestep.sp``, rf and conv at the first tt point with several time steps
   * - probe
     - the one-transistor probe of the shared studies folder, run on to 24 us
   * - hand
     - ``python3 model/hand.py`` and the hand columns of ``tables.py``

Hand model
----------

``model/hand.py`` codes the figures of *Energy-Detecting Receivers for Wake-Up Radio
Applications* (sections 2.5, 3.3.2 and 3.4.2) with the plan's two changes. The X node divides the
drive between C_X and the devices, and the chain is held at its middle. Temperatures are in
kelvin, and a value below 150 is refused as a Celsius figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Form
   * - k_ed
     - N [(2ab/n_n + a^2) + (2ab/n_p + a^2)] / (8 Vt), with a = C_X / (C_X + C_node) the source
       share and b the gate share; N (2 + n) / (4 n Vt) = 93.9 per V for n = 1.4 at 27 C
   * - R_in
     - (r/N)(1 + C_node/C_X)^2
   * - R_out
     - N r, which is N^2 R_in / (1 + C_node/C_X)^2
   * - bandwidth
     - 0.46 / ((N/2)^2 r C_stage) with C_stage = 2 (C_X + C_node), and the RC ladder of the half
       chain solved in numpy (``ladder_bandwidth``)
   * - noise
     - 4kT N^2 R_in (the noise row's reference) and 4kT R_out (the chain's thermal noise)
   * - R_in,opt
     - Q / (omega C_in) = 36.67 kOhm for Q = 100 and C_in = 1 pF
   * - IREF law
     - 2 nA at 27 C, PTAT, over the reference resistor: 10 MOhm of res_xhigh_po with 0.73 of
       res_iso_pw, each with the kit's tc1, tc2 and sheet corner

The IREF law (run hand) sets R_in at each corner, because r = Vt / (s p I_REP) follows the
reference resistor.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (nA)
     - Poly alone (nA)
     - R_in against tt
     - Design R_in (kOhm)
   * - tt
     - 2.000
     - 2.000
     - 1.000
     - 37.0
   * - ss_cold
     - 1.277
     - 1.138
     - 1.217
     - 45.0
   * - ss_hot
     - 1.942
     - 2.422
     - 1.229
     - 45.5
   * - ff_cold
     - 1.893
     - 1.565
     - 0.821
     - 30.4
   * - ff_hot
     - 2.945
     - 3.209
     - 0.810
     - 30.0

A tt aim of 37 kOhm centres the corners between 25 and 55 kOhm. They span 30.0 to 45.5 kOhm,
which is 17 % under the upper limit and 20 % over the lower one before mismatch. At ff_hot the law is 1.47 times its tt value. If the rest
of the block draws 8 nA at tt and scales with IREF, it reaches 11.8 nA at ff_hot, which leaves
0.22 nA of the 12 nA row for the wells. The same rule leaves 4.0 nA at tt and 4.2 nA at ss_hot.
The study holds every corner's well current to that allowance.

Method
------

The study decks (``studies/sizing``) hold the four stages with ideal gate lines, an ideal VCM and
two well lines at VCM + fb and VCM - fb. Ideal sources are allowed there, because the decks are
studies and not signed-off blocks. C_X and C_G are the kit's MIM capacitor, so the cap corner
applies to them. For every grid point the deck searches the channel conductance that gives a
target R_in, with equal conductance in the NMOS and PMOS devices as one replica current would
give. It reads the drive for that conductance from a DC sweep of one device of each type. Then it
runs the rf transient and rescales, until R_in is within 0.3 % of the target. It does this for
37 and 55 kOhm, then runs the conv transient at the 37 kOhm lines. The lines for the corner's
design R_in are interpolated in ln R between the two. Of the 2025 grid points, 64 did not reach
0.3 % within six rf runs. All of them have C_X of 0.25 or 0.5 pF with 120 um devices or
L above 0.35 um, and they are left out of the choice.

R_in and C_in come from a 1 mV tone over the last 87 whole cycles of 0.4 us, never from ``.ac``.
k_ed comes from a 10 mV tone over 4 us. Bandwidth comes from a 10 mV tone modulated by 8 % on
each of seven tones at odd multiples of 100 kHz, whose products fall on even multiples. The grid
estimates bandwidth as the hand ladder times 0.90, the ratio of the AM figure to the ladder at
the chosen point (0.894 to 0.901 over its four settled corners, run point). Every design point
then has its AM figure measured. The study's README gives the details.

Checks of the measurement (runs point and timestep):

- 1 pA forced through the chain either way moves R_in by at most 0.003 % at every settled
  corner and 0.03 % at ss_cold, against the 2 % the bench must show. ``.noise`` moves by at most
  0.0005 % at settled corners.
- R_in with a 0.05 ns step is within 0.23 % of a 0.025 ns step. A 0.1 ns step reads 1.9 % high.
- k_ed with a 0.2 ns step is within 0.01 % of a 0.05 ns step.
- The conv output changes by at most 0.28 % between the last two half-microsecond windows at
  every settled design point. In the grid it changes by at most 1.1 %, except at one point
  (L = 0.5 um, 30/90 um, C_X = 0.5 pF at ss_hot) with 2.0 %. At ss_cold the chosen point and
  its attempts change by 7 to 14 %, so k_ed and bandwidth there are left blank, not estimated.
- k_ed at 20 mV is 0.96 to 0.99 of k_ed at 10 mV, so the output stays square-law.

Gate drive
----------

The gate-line sum is Vgs_n + Vsg_p, the drive that the NMOS line sits above VCM plus the drive
that the PMOS line sits below it. Each line stays 10 mV inside its rail, so the budget is the
corner's supply less 20 mV. The sum for the design R_in at the chosen size (run sweep and
refine):

.. list-table:: Chosen size, 60/90 um at L = 0.35 um, C_X = 0.875 pF
   :header-rows: 1

   * - Corner
     - fb (V)
     - Sum for 37 kOhm (V)
     - Sum for 55 kOhm (V)
     - Sum for design R_in (V)
     - Budget (V)
     - Margin (mV)
     - Well current (nA)
   * - tt
     - 0
     - 0.472
     - 0.438
     - 0.471
     - 0.480
     - 9
     - 0.000
   * - tt
     - 0.1
     - 0.427
     - 0.392
     - 0.427
     - 0.480
     - 53
     - 0.054
   * - tt
     - 0.2
     - 0.378
     - 0.343
     - 0.378
     - 0.480
     - 102
     - 0.211
   * - ss_hot
     - 0
     - 0.410
     - 0.371
     - 0.389
     - 0.455
     - 66
     - 0.000
   * - ss_hot
     - 0.2
     - 0.311
     - 0.269
     - 0.289
     - 0.455
     - 166
     - 19.0
   * - ff_hot
     - 0
     - 0.151
     - 0.111
     - 0.172
     - 0.505
     - 333
     - 0.000
   * - ff_cold
     - 0.2
     - 0.481
     - 0.451
     - 0.495
     - 0.505
     - 10
     - 0.096
   * - ss_cold
     - 0.2
     - 0.740
     - 0.711
     - 0.725
     - 0.455
     - -270
     - 0.096

At ss_hot, 0.2 V of forward bias draws 19 nA from the wells, which repeats the case of the
design review (D3). At ff_hot the PMOS line must sit 74 mV above VCM. The loop reaches 100 mV past
VCM, so 26 mV remain (D6).

Length, width and C_X pull as follows (run sweep and refine, tt).

.. list-table:: Length, 60/45 um, C_X = 1 pF, no body bias
   :header-rows: 1

   * - L (um)
     - Sum for 37 kOhm (V)
     - k_ed (1/V)
     - C_in (pF)
     - C_node (fF)
   * - 0.35
     - 0.497
     - 57.4
     - 0.533
     - 87
   * - 0.5
     - 0.583
     - 52.7
     - 0.664
     - 104
   * - 0.7
     - 0.625
     - 47.9
     - 0.834
     - 130

A longer channel costs drive and k_ed at once. It adds capacitance to the X node, lowers W/L,
and raises the lvt threshold. The plan expected longer channels to recover rectification. They
don't, for the reason given under second opinions below. The finer C_X grid therefore runs at
L = 0.35 um only.

.. list-table:: Width, L = 0.35 um, C_X = 0.875 pF, tt with 0.1 V, ss_cold with 0.2 V
   :header-rows: 1

   * - W_n / W_p (um)
     - tt sum, 37 kOhm (V)
     - tt sum, 55 kOhm (V)
     - k_ed (1/V)
     - C_in (pF)
     - ss_cold margin (mV)
   * - 30 / 45
     - 0.473
     - 0.437
     - 61.5
     - 0.362
     - -310
   * - 30 / 90
     - 0.444
     - 0.410
     - 59.9
     - 0.461
     - -284
   * - 60 / 45
     - 0.456
     - 0.420
     - 55.2
     - 0.541
     - -296
   * - 60 / 90
     - 0.427
     - 0.392
     - 53.8
     - 0.637
     - -270
   * - 120 / 45
     - 0.445
     - 0.410
     - 45.6
     - 0.815
     - -288
   * - 120 / 90
     - 0.416
     - 0.381
     - 44.6
     - 0.906
     - -262

Doubling W_p saves about 30 mV of drive and costs 2 to 3 % of k_ed. Doubling W_n saves only
11 to 17 mV, because the added C_node asks for a lower channel resistance, and costs 10 to 17 %
of k_ed. The pfet's larger slope factor (1.8 against 1.45) makes width worth more there, so
W_p sits above W_n.

.. list-table:: C_X, 60/90 um, tt with 0.1 V
   :header-rows: 1

   * - C_X (pF)
     - k_ed (1/V)
     - Bandwidth, estimate (kHz)
     - Sum for 37 kOhm (V)
   * - 0.5
     - 45.0
     - 791
     - 0.447
   * - 0.625
     - 48.9
     - 596
     - 0.437
   * - 0.75
     - 51.7
     - 477
     - 0.431
   * - 0.875
     - 53.8
     - 398
     - 0.427
   * - 1.0
     - 55.5
     - 341
     - 0.424
   * - 1.5
     - 59.3
     - 217
     - 0.416

The full tables hold every figure of every grid point at every corner. They are rebuilt by the
study's Makefile and are not committed.

Choice
------

``tables.py choose`` picks in three steps. For each size and C_X, it first gives each corner the
least forward bias from the grid that closes the gate budget within the well allowance (at least
20 mV at tt and both hot corners). A candidate must then pass k_ed, C_in and the bandwidth
estimate at tt, ss_hot and ff_hot, keep both lines within 0.1 V past VCM, and share a VCM window
across those three corners. Of 135 candidates, 18 do. They are ranked first by whether every one
of those rows keeps 10 %, then by how many of the five corners pass with the loops in their
range, then by the least margin.

.. list-table:: Leading candidates (run choice)
   :header-rows: 1

   * - Rank
     - W_n / W_p (um)
     - C_X (pF)
     - Least margin at tt and hot
     - Corners passing
     - Bias at tt, ss_hot
   * - 1
     - 60 / 90
     - 0.875
     - 12.5 % (k_ed, ff_hot)
     - 4
     - 0.1 V, none
   * - 2
     - 30 / 45
     - 0.625
     - 23.3 %
     - 3
     - 0.2 V, 0.1 V
   * - 3
     - 30 / 90
     - 0.75
     - 22.4 %
     - 3
     - 0.1 V, none
   * - 4
     - 30 / 45
     - 0.75
     - 22.2 %
     - 3
     - 0.2 V, 0.1 V

We take rank 1. It needs no body bias at either hot corner, and its loops stay in range at four
corners. Its drawback is k_ed at ff_hot, 44.3 per V against 40, which leaves less room for the
extracted netlist than the rivals have.

Rank 3 (30/90 um, C_X = 0.75 pF) is the fallback. It keeps 22 % on every row at tt and both hot
corners, has 0.46 pF of C_in, and also needs no bias at 85 C. At ff_cold its lines need 6 mV more
than the rails allow. R_in there reads 37.2 kOhm against 30.4 kOhm aimed, which still passes the row. If
the extracted k_ed at ff_hot falls under 42 per V, we move to this point.

Ranks 2 and 4 need 0.1 V of forward bias at ss_hot. That draws 0.75 nA from the wells, and
0.67 nA of it returns through VCM, which the weak VCM generator would have to sink.

Margins at the chosen point
---------------------------

R_in, C_in, k_ed, bandwidth and well current are measured on the chosen point at its own corner
(run point). The lines of that run are those the loops would set with VCM = 0.159 V, clamped at
the loops' limits where a corner asks for more. Their gate margin is therefore 17.5 mV at
ff_cold, where the PMOS line sits at its limit, and 0 at ss_cold, where both lines do. The margin
that each corner needs, for the lines that give its design R_in, comes from the grid (run
choice). The second row of the table names the run of each column.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_in (kOhm)
     - C_in (pF)
     - k_ed (1/V)
     - Bandwidth (kHz)
     - Gate margin, lines as set (mV)
     - Gate margin, lines needed (mV)
     - Well current (nA)
   * - run
     - point
     - point
     - point
     - point
     - point
     - choice
     - point
   * - limit
     - 25 to 55
     - at most 1
     - at least 40
     - at least 250
     -
     - at least 0
     - see above
   * - tt
     - 37.0
     - 0.637
     - 53.9
     - 396
     - 53
     - 53
     - 0.054
   * - ss_hot
     - 45.5
     - 0.643
     - 49.4
     - 282
     - 66
     - 66
     - 0.000
   * - ff_hot
     - 30.0
     - 0.629
     - 44.3
     - 569
     - 333
     - 333
     - 0.000
   * - ff_cold
     - 33.2
     - 0.627
     - 60.0
     - 511
     - 17.5 (PMOS line at its limit)
     - 10
     - 0.096
   * - ss_cold
     - 571
     - 0.591
     - not settled
     - not settled
     - 0 (both lines at their limits)
     - -270
     - 0.096

The binding rows are k_ed at ff_hot (10.7 %), bandwidth at ss_hot (12.7 %) and R_in at ss_cold
(run point).

The VCM windows are [0.133, 0.186] V at tt, [0.121, 0.187] V at ss_hot and [-0.064, 0.269] V at
ff_hot (run choice). Their intersection is [0.133, 0.186] V, and VCM = 0.159 V at its centre
leaves 26 mV either way. At ff_cold the window is [0.167, 0.177] V. The fixed VCM lies 8 mV under
it, so the PMOS line stops 10 mV above VSS, 8 mV short of its need. R_in there reads 33.2 kOhm
instead of 30.4 kOhm (run point), within the row. A VCM generator that tracks the window would
remove this. The well lines return at most 0.02 nA through VCM at any corner (run point).

ss_cold
-------

At ss_cold the lines need 0.725 V with 0.2 V of forward bias (run choice), and the corner gives
0.455 V. With both lines at their limits, R_in is 571 kOhm (run point). The conv output does not
settle within 4 us there, so k_ed and bandwidth are left blank and no run has measured them.

The bandwidth there is an estimate of about 22 kHz, against at least 250 kHz. It is made by hand
from two tables. The grid's estimate at ss_cold for the design R_in of 45.0 kOhm is 285 kHz (the
hand ladder times 0.90, run choice). The ladder's bandwidth goes as 1/r at fixed capacitance, so
we scale it by 45.0 over the 571 kOhm measured with the lines at their limits (run point).

We made three attempts, each at ss_cold with the lines at their limits. The gate margin of each
is the one its lines need, from the grid and the forward-bias runs (runs sweep, refine and
coldbias, table ``cold.csv``). R_in is measured with the lines at their limits (run point).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Gate margin needed (mV)
     - R_in (kOhm)
     - Cost
   * - chosen point
     - none
     - -270
     - 571
     -
   * - 1, wider devices within C_in
     - 120/90 um
     - -262
     - 437
     - C_in 0.87 pF at ss_cold (run point), k_ed at ff_hot falls below 40 (run refine)
   * - 2, larger C_X
     - C_X = 1 pF
     - -268
     - 560
     - bandwidth at ss_hot 227 kHz by the estimate (``cold.csv``)
   * - 3, more forward bias at -40 C
     - 0.4 V on both wells
     - -157
     - 135
     - 0.23 nA of well current (run point)

The best figure is 135 kOhm, with 0.4 V of forward bias, against at most 55 kOhm. More bias helps
most, because at -40 C the junctions draw almost nothing. The margin improves by about 57 mV
per 0.1 V of bias (-270, -217 and -157 mV at 0.2, 0.3 and 0.4 V, runs refine and coldbias), so
closing the corner would take about 0.7 V, where the junctions conduct even at -40 C. A supply above the corner's
0.475 V is the other way. The rows rin and bw at ss_cold
are listed in ``signoff/pending`` as ``miss:sizing:ss_cold-rin`` and ``miss:sizing:ss_cold-bw``
until the self-mixer's configuration holds them.

Second opinions
---------------

The hand model was compared with the study at the chosen point at tt (run point and hand). Every
hand figure uses the corner's MIM value of C_X and the X-node capacitance C_node = 111 fF. That
C_node is measured with a 0.5 mV tone on a separate X node with the gates held. ``.ac`` at
Vds = 0 cannot serve: at the first tt point it read 58 or 106 fF from one operating point to
the next, as the sign of a picovolt Vds changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Study
     - Study over hand
   * - R_in with the divider (kOhm)
     - 35.1
     - 37.0
     - 1.06
   * - k_ed, C_node divider (1/V)
     - 73.2
     - 53.9
     - 0.74
   * - k_ed, measured swings (1/V)
     - 59.8
     - 53.9
     - 0.90
   * - bandwidth, 0.46 / ((N/2)^2 r C_stage) (kHz)
     - 528
     - 396
     - 0.75
   * - bandwidth, ladder (kHz)
     - 442
     - 396
     - 0.90
   * - output noise, 4kT R_out (nV per root Hz)
     - 85.6
     - 63.3
     - 0.74
   * - output noise, 4kT N^2 R_in (nV per root Hz)
     - 99.1
     - 63.3
     - 0.64

R_in agrees within 6 %. The other three differ by more than 20 %, for these reasons.

k_ed. The hand model with the C_node divider assumes that the X node swings 0.888 of the input's
half swing and the gate all of it. The tt run measures 0.800 on the X node and 0.908 on the gate.
The gate capacitance couples each X node to a gate of the opposite phase, so the X node swings
less than C_node alone predicts. The gate node also loses some swing to its own devices. With the
measured swings the hand figure is 59.8 per V. The rest is the device. Run rectify drives one
nfet with 5 mV on gate and source and sweeps the phase in a DC analysis, so only the DC curves
act. It rectifies 0.92 of (2 + n) / (2 n Vt) <v^2> with the device's own n, at every length from
0.35 to 1 um. 0.92 times 59.8 is 55.0, within 2 % of the study.

The lead's one-transistor probe reported 60 % of the law at L = 0.35 um and more at longer L. That
probe had not settled. Its source node charges through 20 pF and about 150 kOhm, and it was read
at 3 to 4 us. Run to 24 us (run probe), the same deck reads 0.535 mV at 23 to 24 us, where it
reads 0.349 mV at 3 to 4 us. That matches run rectify's 0.535 mV. Longer channels therefore do not recover
rectification at 434 MHz.

Bandwidth. The plan's 0.46 is the equivalent bandwidth of the thesis's erf step response, not
the -3 dB point of a distributed line. The ladder solves the actual half chain and reads 12 %
above the AM figure. The AM gains lie 1 % under the ladder's at 100 kHz and 5 % under from
700 kHz up, so the chain responds somewhat slower than the ladder, by a pole or a delay that the
ladder leaves out. We have not traced it. The log-log interpolation between tones reads about
3 % low on a single pole. The AM figure is what the conv bench will measure, so the choice uses
the ladder times 0.90.

Noise. With every device a resistor at Vds = 0, the chain's thermal noise is 4kT R_out, which is
below the row's reference 4kT N^2 R_in by the divider factor. The ``.noise`` figure is lower
still, because the kit's BSIM4 gives a channel at Vds = 0 less than its thermal noise (run
channel). At the first tt point an nfet has 1/gds = 118.5 kOhm but the noise of 89.4 kOhm
(0.75), and a pfet 119.1 kOhm but 43.4 kOhm (0.36). Physically the channel at Vds = 0 carries
2q(I_f + I_r), which is 4kT g. At the chosen point R_out is 442 kOhm, and 63.3 nV per root Hz is
the noise of 242 kOhm, 0.55 of it, as the two devices' ratios predict. The noise row (stretch, -3 to
+3 dB against 4kT N^2 R_in) will therefore read about -3.9 dB from the model alone. It is named
here for the step that builds the noise bench.

Speed
-----

The point runs time each transient with ngspice's ``rusage trantime``, with six runs at once on
8 cores, each on one core. The times below come from the point runs whose table is committed. An
earlier run of the same decks, with the same figures, took up to 1.6 times as long, so the load
of the machine moves them that much.

.. list-table::
   :header-rows: 1

   * - Transient
     - Length, step
     - Time, settled runs (s)
     - Time, unsettled runs (s)
   * - rf, 1 mV tone
     - 0.4 us, 0.05 ns
     - 1.3 to 2.6
     - 1.4 to 2.5
   * - conv, 10 mV tone
     - 4 us, 0.2 ns
     - 3.7 to 9.3
     - 6.4 to 9.7
   * - conv, AM
     - 13 us, 0.2 ns
     - 11 to 21
     - 13 to 26

The unsettled runs are those at ss_cold and one rival's ff_cold, where the lines sit at the loops'
limits. The devices are lumped here (one instance per device with m set to its fingers). The
plan's figure for split, extracted fingers was 2.7 times the lumped time (D10).

Not done
--------

- The two well lines were swept together (the p-well at VCM + fb and the n-well at VCM - fb).
  The NMOS drive depends on the p-well and the PMOS drive on the n-well, so each line can be
  set on its own from these tables, but no run had unequal biases.
- C_G stays at 2 pF, and R_B at 1 MOhm is ideal. The MIM model has no bottom-plate
  capacitance, and no wiring is modelled. The extracted C_node will be larger, which lowers k_ed
  and bandwidth.
- Each corner's VDD is the corner table's. The crossings (fast and hot at 0.475 V, for one)
  belong to the crossing study.
- Mismatch was not run. rin_mismatch belongs to the schematic step.
- The bias current of the block is not modelled beyond the wells. The 8 nA at tt is the plan's
  budget, not a figure of this study.
