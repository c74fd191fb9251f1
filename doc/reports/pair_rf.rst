Matched pair: the RF form
=========================

``rf 1`` draws the pair for the self-mixer's input. Every active gate finger has four rows of poly
cuts at each end, with a li pad, mcons and a met1 pad over them, and its neck widens to 0.42 um
between the cuts and the strip. Each device's pads reach two met2 buses: the near bus runs over the
pads (via1 on the pads of that device) and the far bus beyond it, reached by met1 stubs from the
other device's pads. GA is near above the strip and far below it, GB the other way round. A met3
strap joins each device's two buses and carries its port; it crosses the strip over that
device's own drain nearest the middle, so that DA and DB each lie under one strap. Every
diffusion strap has met1 over its whole length with mcons along it, and via1 to one of three met2
buses over the strip: S in the middle, DA above, DB below. The dummies have no heads: each end's
dummies join a poly bar just off the strip, contacted past the strip's end and tied in li to the
outer S strap. The plain form (``rf 0``) is unchanged.

The RF form needs W of 1 to 22 um: the three buses and their via1 must fit over the strip, and the
heads and buses move the ring's taps out, so the middle of a wider finger would lie more than
15 um from the nearest tap cut's centre (LU.2, LU.3). The cut lies up to 0.375 um inside the
ring's tap, as Magic centres the cuts in each contact strip. The limit stood at 23 um, without
that offset, until the grid sweep of 2026-12-21 found 23 um fingers failing in a 1 um ring. In ``abba`` it needs at least 56 um of device (see Balance). The
generator refuses the rest by name.

As extracted, the RF form takes the gate path of the self-mixer's devices from 1.7 and 2.2 kOhm
down to 7.2 and 6.5 Ohm, and the drain path from 16 and 21 Ohm down to 5.7 and 7.9 Ohm. That is
still more than the pair's share of the RF loss budget, 2.4 Ohm per device on the gate path and
1.2 Ohm on the drain path, so all eight rf rows are open (``signoff/pending``). At the self-mixer's
tt point the four paths together would cost about 11 % of R_in, against 7 % for every loss of the
RF path. Three things hold the form up, each shown below: the kit's contact resistances, the
extraction's model of the finger, and the capacitance of the gate wiring.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - budget
     - ``make -f studies/pair_rf/Makefile results``: the sizing study's four-stage mixer at its
       chosen tt lines (60/90 um, L = 0.35 um, C_X = 0.875 pF, fb = 0.1 V) with 10 Ohm in series
       with every NMOS gate, every PMOS gate, every NMOS X lead or every PMOS X lead, at 5 um
       and 2.5 um fingers (``studies/pair_rf/results/budget.txt``), commit 18aeba8
   * - rf8
     - ``make -f studies/pair_rf/Makefile rf8``: eight cells drawn by ``lib/pair.tcl`` of commit
       33fb9c8, NMOS 24 x 2.5 um abba, PMOS 36 x 2.5 um abba, NMOS 12 x 5 um abba and PMOS
       18 x 5 um abab (18 fingers cannot be abba), each with ``rf 1`` and ``rf 0``, L = 0.35 um,
       2 dummies, 1 um ring, ``parasitics = "rc"``, through ``signoff run`` with
       ``bench/pair_rf.sh`` as each cell's command bench (``studies/pair_rf/results/rf8.txt``).
       DRC and LVS passed on all eight. Figures at tt.
   * - caps
     - ``signoff sim`` of the caps bench (``lib/grid.py``) at all five corners on RF-form abba
       cells of 8 to 90 um of device, drawn by ``lib/pair.tcl`` of commit 1269ad0 (gate straps
       at the middle; the cells under 56 um could still be drawn), configuration in a scratch
       folder, not kept
   * - sign-off
     - ``signoff run signoff/primitives.toml`` at commit 33fb9c8: DRC, LVS and extraction pass
       on all 50 instances, ``SIGNOFF OPEN`` on the eight rf rows
   * - rf12
     - ``signoff run signoff/primitives.toml`` of ``.ci/run`` on a clean clone at commit
       ede4e23 (two cores), whose CI subset holds the self-mixer's pairs at the chosen sizes,
       NMOS 12 x 2.5 um and PMOS 18 x 2.5 um in abab (the RF form draws abba only from 56 um of
       device), ``rf 1``, L = 0.35 um, 2 dummies, 1 um ring, ``parasitics = "rc"``: DRC, LVS and
       extraction pass on all 54 instances, and ``bench/pair_rf.sh`` runs on both pairs at all
       five corners at the sizing rerun's tt lines
   * - attempts
     - the same bench through ``signoff run`` on configurations in a scratch folder, not kept:
       the six-row form with dummy heads of commit c4a3f33, and a one-line change of 1269ad0
       that puts the far bus 0.6 um from the near bus
   * - sums
     - ``signoff extract`` of single cells and a sum of the extracted capacitors by the pair of
       nets they join, in a scratch folder, not kept
   * - hand
     - ``python3 model/pair_rf.py``
   * - test
     - ``tests/test_pair_rf.py``, which builds the two 2.5 um sizes in both forms and runs them
       through ``signoff`` with the rows of ``signoff/primitives.toml``

The bench
---------

``bench/pair_rf.sh`` runs in ``signoff`` as the command bench of each of the self-mixer's four
RF-form pairs (both patterns of both sizes). It biases the cell at the sizing study's tt point
(VCM 0.159 V, the NMOS gate 0.304 V above it and the PMOS gate 0.123 V below it, the wells 0.1 V
forward), drives one port with a 1 V tone at 434 MHz, and holds every other port at its bias. It
reads the resistors of the driven port's net from the extracted netlist and sums the power they
lose. That power over the square of the current that the devices draw from the net is the
resistance in series with the devices that loses the same, which is what the budget study put in
each device's gate or X lead. The bench prints it as ``r_gate_ohm`` (GA driven) and
``r_drain_ohm`` (DA driven; DA is the X node in the mixer).

It also prints each net's own resistance with an equal current into every device terminal and the
port at 0 V (``r_gate_net_ohm``, ``r_drain_net_ohm``), from an operating-point run of the net's
resistors alone. The difference between the two figures is the loss of the current that the net's
own wiring capacitance draws through the same resistors. The bench fails when it finds no
resistor on the net, which is what a schematic gives, and on an unreadable value or an ngspice
error (``tests/test_pair_rf.py``).

A port measurement alone was tried first and dropped. Re(1/Y) at GA with every other port held
counts the return through the well as Magic extracts it, a p-well of 4.4 kOhm per square to the
ring's taps: 11.8 Ohm for the first RF NMOS where the gate net itself held 6.6 Ohm, and 26.6 Ohm
for the PMOS. Driving A and B in antiphase, as the mixer does, cancels that return but lets the
30 to 43 fF between GA and GB dilute the figure, which then moved from 3.5 to 5.6 Ohm for a layout
change that lowered the gate net's resistance.

The budget
----------

The RF loss budget holds every loss on the self-mixer's RF path to 7 % of R_in at tt. R_B drawn
as a line of res_xhigh_po takes 3.2 % today (design review L5), and the input route with its
vias is allowed 0.5 %, about 0.05 Ohm. The pair gets the remaining 3.3 %: 2.5 % for the gate
paths and 0.8 % for the X paths.

.. list-table:: Cost of 10 Ohm in every lead of one kind (run budget)
   :header-rows: 1

   * - Fingers
     - R_in, none (kOhm)
     - NMOS gates
     - PMOS gates
     - NMOS X leads
     - PMOS X leads
   * - 5 um
     - 36.81
     - -6.60 %
     - -2.92 %
     - -3.73 %
     - +0.48 %
   * - 2.5 um
     - 26.74
     - -4.92 %
     - -2.47 %
     - -2.97 %
     - -1.64 %

At the same lines the 2.5 um fingers give 26.7 kOhm, and the point will be aimed at 37 kOhm
again at that finger. The loss of a series resistance scales with R_in, so per ohm in every device
the gate paths cost (4.92 + 2.47) / 10 x 37 / 26.74 = 1.02 % of R_in and the X paths 0.64 %.
Hence the first limits, one per path for every device of either type: 2.5 / 1.02 = 2.4 Ohm on
the gate path and 0.8 / 0.64 = 1.2 Ohm on the drain path, for the devices of 60 and 90 um.

The same rule at the chosen point of the sizing rerun (30/45 um, C_X 0.75 pF, C_G 3 pF, stacked
arrays) takes its costs from that point's own budget, 1 Ohm in every gate lead and 1 Ohm in every
X lead of both types at tt (``doc/reports/sizing.rst``, section Stacked, shielded arrays, run
stacked-budget). Smaller devices carry less of the input's current each, so an ohm costs less:
up to 0.383 % of R_in on the gate path and 0.246 % on the X path, the largest readings at rf
steps of 0.005 ns and finer. The limits are now 2.5 / 0.383 = 6.5 Ohm and 0.8 / 0.246 = 3.2 Ohm
(``RF_GATE_MAX_OHM``, ``RF_DRAIN_MAX_OHM`` in ``lib/grid.py``), and
``tests/test_pair_rf.py::test_limits_follow_from_the_budget`` holds them to the table. A PMOS X lead at 5 um fingers raises R_in, because the resistance in series with
that device's channel outweighs the loss of its capacitive current there.

Figures
-------

.. list-table:: Run rf8 at tt; per device, Ohm and fF
   :header-rows: 1

   * - Cell
     - Form
     - r_gate
     - gate net
     - r_drain
     - drain net
     - C at GA
     - C at DA
   * - NMOS 24 x 2.5 um
     - RF
     - 7.25
     - 6.43
     - 5.75
     - 3.24
     - 149.5
     - 70.7
   * - NMOS 24 x 2.5 um
     - plain
     - 1712
     - 1512
     - 15.52
     - 11.58
     - 91.9
     - 52.9
   * - PMOS 36 x 2.5 um
     - RF
     - 6.47
     - 4.52
     - 7.86
     - 5.81
     - 147.2
     - 67.7
   * - PMOS 36 x 2.5 um
     - plain
     - 2231
     - 2042
     - 20.61
     - 12.45
     - 75.9
     - 50.5
   * - NMOS 12 x 5 um
     - RF
     - 19.92
     - 19.53
     - 3.87
     - 2.97
     - 133.1
     - 64.2
   * - NMOS 12 x 5 um
     - plain
     - 1038
     - 1000
     - 24.09
     - 21.96
     - 103.2
     - 50.9
   * - PMOS 18 x 5 um
     - RF
     - 17.82
     - 13.20
     - 5.87
     - 5.35
     - 118.8
     - 64.3
   * - PMOS 18 x 5 um
     - plain
     - 1292
     - 1176
     - 26.30
     - 21.16
     - 79.8
     - 45.7

With the budget study's costs per ohm, the RF form at 2.5 um fingers costs 4.9 % of R_in in the
NMOS gates, 2.2 % in the PMOS gates, 2.4 % in the NMOS X leads and 1.8 % in the PMOS X leads,
11.3 % in all. At 5 um fingers (costs per ohm at 5 um) it is 13.1 %, 5.2 %, 1.4 % and -0.3 %,
19.5 % in all, so the 2.5 um finger is the better of the two by far. The plain form's NMOS gates
alone would cost more than R_in itself, which is the collapse to 3 kOhm of design review L1.

Where the resistance sits
-------------------------

``model/pair_rf.py`` adds up each path from the kit's extraction values (poly 48.2 Ohm per square,
a poly cut 152 Ohm, a diffusion cut 185 Ohm on N and 585 Ohm on P, mcon 9.3 Ohm, via1 4.5 Ohm) and
the drawn geometry, with equal current per finger. It leaves out the buses, the straps and the li
pads.

.. list-table:: Hand against the nets' own figures (runs hand and rf8)
   :header-rows: 1

   * - Cell
     - Gate, hand
     - Gate net
     - Ratio
     - Drain, hand
     - Drain net
     - Ratio
   * - NMOS 24 x 2.5 um
     - 5.15
     - 6.43
     - 1.25
     - 2.54
     - 3.24
     - 1.28
   * - PMOS 36 x 2.5 um
     - 3.43
     - 4.52
     - 1.32
     - 4.87
     - 5.81
     - 1.19
   * - NMOS 12 x 5 um
     - 17.47
     - 19.53
     - 1.12
     - 2.60
     - 2.97
     - 1.14
   * - PMOS 18 x 5 um
     - 11.64
     - 13.20
     - 1.13
     - 4.91
     - 5.35
     - 1.09

The hand reads 8 to 24 % under the extraction, as expected of what it leaves out.
``tests/test_pair_rf.py`` holds the ratio from 0.7 to 1.43 on both 2.5 um sizes, which a factor
of 2 either way leaves. The nets' own figures come out of an ngspice operating-point run of the
net's resistors alone; a numpy solution of the same extracted networks gave the same figures to
the last digit printed.

Three parts of each path stand out.

- **Magic takes the gate at the middle of the finger.** The path from each end's cuts to the
  device holds R_sq (W/2)/L of channel poly, 172 Ohm per end at 2.5 um. Two- and four-row
  versions of the cuts read 328 and 296 Ohm per end, 32 Ohm apart as 152/2 - 152/4 gives, and
  the rest is the neck and that half finger. A finger contacted at both ends has R_sq W/(12 L) of
  distributed gate, a third of the 86 Ohm that the two halves in parallel give. By the hand
  model, the extracted NMOS gate path is 5.15 Ohm where the distributed one is 2.76 Ohm. The
  kit's lvt models have ``rgatemod = 0``, so the extraction's half finger is the only gate
  resistance that any simulation of the block sees.
- **Diffusion cuts.** A 2.5 um strap holds seven cuts, 26 Ohm on N and 84 Ohm on P diffusion.
  Over 12 and 18 drain straps that is 2.2 and 4.6 Ohm, already above the 1.2 Ohm limit. Only a
  second column of cuts (a wider region, and more junction on the X node) or wider fingers lower
  it.
- **Gate wiring capacitance.** The RF form adds 58 fF at GA on the NMOS and 71 fF on the PMOS
  against the plain form (run rf8). On the NMOS 22 fF of it lies between GA and GB (run sums),
  where the near and far buses run side by side and each device's stubs pass under the other's
  near bus. On the PMOS, whose weak gate
  drive leaves about 70 fF of its own, the wiring draws much of the current through the gate
  net, and r_gate reads 1.43 times the net's own resistance. In the mixer each gate node holds
  four devices, so the form as drawn adds 0.23 to 0.28 pF to each gate node.

Attempts
--------

.. list-table:: NMOS 24 x 2.5 um abba, gate path per device at tt (runs rf8 and attempts)
   :header-rows: 1

   * - Form
     - Gate net (Ohm)
     - r_gate (Ohm)
     - C at GA (fF)
   * - one cut per end on a poly bus (the plain form)
     - 1512
     - 1712
     - 91.9
   * - six rows of cuts, necks widened, dummies with heads tied to S
     - 6.19
     - 6.73
     - 162.0
   * - four rows, dummies without heads, straps at the middle
     - 6.42
     - 7.22
     - 149.9
   * - the same with 0.6 um between the near and far buses
     - 6.42
     - 7.77
     - 146.6
   * - four rows, each strap over its own drain (the form drawn)
     - 6.43
     - 7.25
     - 149.5

The six-row form with dummy heads read 0.23 Ohm less on the NMOS gate net and 12 fF more at its
port, and 13.9 Ohm against 6.1 Ohm of r_gate on the PMOS, both against the four-row form with
the straps at the middle. Moving the far bus away cut GA to GB by
3.8 fF (run sums) and raised r_gate from 7.22 to 7.77 Ohm. What is left is the half finger and the cuts. The rf rows
stay open until the form and the self-mixer's point are chosen together (release 2, step 1
repairs): narrower fingers, a second column of diffusion cuts, or a point with a smaller C_in,
whose lower Q makes every ohm cost less.

Balance
-------

In ``abba`` both ends of the strip are A fingers. Their heads face open field, where every other
head faces another gate, so GA gathers more capacitance than GB. Summed from the extracted
networks of a PMOS of 4 x 5 um at L = 0.5 um (run sums), dummies with heads tied to S gave GA 1.27 fF more
towards S, and dummies without heads 0.87 fF more towards the well. With four rows in place of six
the excess fell to 0.59 fF, and the caps bench then reads (run caps, worst corner):

.. list-table:: cap_gate of RF-form abba cells, worst of five corners (run caps)
   :header-rows: 1

   * - Cell
     - Device width (um)
     - cap_gate (%)
   * - NMOS 8 x 1 um
     - 8
     - 2.90
   * - PMOS 8 x 5 um, L = 0.5 um
     - 40
     - 1.10
   * - PMOS 16 x 2.5 um
     - 40
     - 1.15
   * - NMOS 16 x 2.5 um
     - 40
     - 0.92
   * - NMOS 40 x 1 um
     - 40
     - 0.64
   * - PMOS 40 x 1 um
     - 40
     - 0.73
   * - NMOS 24 x 2.5 um
     - 60
     - 0.62
   * - PMOS 36 x 2.5 um
     - 90
     - 0.44

The excess is a fixed end effect against a capacitance that grows with the device, so the RF form
draws ``abba`` only from 56 um of device. A PMOS of four 14 um fingers at that floor fails the 1 %
row. ``abab`` has a B finger at one end and an A finger at the other and balances to 0.01 %.

Each device's met3 strap first crossed the strip at its middle. In ``abba`` the middle holds B
units, so both straps lay over DB stripes, and a NMOS of 4 x 23 um at L = 0.5 um read 0.98 % on
cap_drain (``signoff run signoff/primitives.toml`` at commit db8d78b). Each strap now crosses over its own device's drain
nearest the middle, so DA and DB each lie under one strap; that cell reads 0.10 %. In run
sign-off the RF instances read at most 0.59 % on cap_gate (that cell) and 0.58 % (the
self-mixer's NMOS in abba), and at most 0.10 % on cap_drain, at the worst of five corners.

At the chosen sizes
-------------------

The sizing study's rerun with the layout's losses chose 30 and 45 um per device, half the devices
of run rf8, so the CI subset now holds the pairs of 12 and 18 fingers. With half the fingers in
parallel each device's gate and drain paths read about twice as much.

.. list-table:: Run rf12, per device, Ohm and fF; the range is over the five corners
   :header-rows: 1

   * - Pair
     - r_gate at tt
     - r_gate, range
     - r_drain at tt
     - r_drain, range
     - C_gate at tt
     - C_drain at tt
   * - NMOS 12 x 2.5 um abab
     - 14.22
     - 13.92 to 14.86
     - 7.77
     - 7.08 to 8.09
     - 82.5
     - 38.2
   * - PMOS 18 x 2.5 um abab
     - 18.07
     - 12.49 to 19.43
     - 11.83
     - 10.84 to 11.96
     - 81.2
     - 36.0

The bench biases the pairs at the tt lines of the sizing rerun's chosen point (run
``r4_fw2.5_stacked_cg3``). At the earlier tt lines of the grid's choice the same cells read
14.39, 8.00, 18.53 and 11.87 Ohm at tt (``studies/sizing/results/losses.csv``, run sizes, which
the sizing runs with the losses hold), so the bias moves the figures by at most 3 %. The gate
nets alone read 12.3 and 8.4 Ohm and the drain nets 5.9 and 10.7 Ohm.

Sign-off
--------

The RF instances of the CI subset, two of them the self-mixer's pairs, pass DRC and LVS
under ``signoff run signoff/primitives.toml``, and the balance rows hold for them as for every
pair (run rf12). The rf rows are open there, each named in ``signoff/pending`` with its
figure (the table above). Before the rerun, the pairs of 24 and 36 fingers read 7.1 to 7.5 Ohm
(NMOS) and 5.4 to 10.9 Ohm (PMOS) on the gate path and 4.5 to 6.3 Ohm and 5.9 to 8.0 Ohm on the
drain path (run sign-off). ``tests/test_pair_rf.py`` shows that the
plain form of the mixer's sizes fails both rows by far. That the RF form passes them is listed as
a miss (``miss:pair-rf:gate-row``, ``miss:pair-rf:drain-row``).
