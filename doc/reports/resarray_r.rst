Resistor array: nominal resistance against ngspice
==================================================

The resistor array generator writes the nominal resistance of its instance into the netlist
header, per unit and for a series array in total, at tt and 27 C. It takes the figure from the
kit's model equations (``sky130_fd_pr__res_xhigh_po`` in ``models_resistors.spice``), with
rs = 2000 Ohm/sq, sw_polycd = 0 (``parameters_fet_tt.spice``), both heads, and the temperature
coefficients of body and heads about their tnom of 25 C. The length is the one Magic extracts,
the drawn body plus 0.16 um.

``checks/res_opinion.py`` checks that figure against a simulation of the layout. It reads the
header of the generated netlist and Magic's extraction of the GDS (``signoff extract``), puts
10 mV on A with Z and B at 0 V, or on A1 with every other port at 0 V for a separate array, runs
an ngspice operating point with ``.lib sky130.lib.spice tt`` and ``.temp 27``, and takes
R = V / I. The two must agree within 1 %, a limit set below from the known offset of ngspice and
the share of one unit. A missing ngspice, an ngspice error, a missing or
garbled ``resistance =`` line, a header without the figure and an extraction without the ports
all fail. ``tests/test_res_opinion.py`` covers each of these (the ngspice run itself, shared with the
capacitor array's check, is ``checks/spice.py`` with ``tests/test_spice.py``), and a real instance at 1.01 % off
in both directions.

Both sides use the same model equations, so the comparison does not test the kit's model. What it
tests is the drawing as the generator understands it: the length Magic extracts, the width that
picks the model, the number of units between A and Z, and the links between them. A unit left out
of the chain, a link that shorts a unit or a header that counts one unit too many or too few moves
the figure by one unit, which is 1/n of a series array of n units.

Temperature
-----------

ngspice ignores the temperature coefficient of the kit's res_xhigh_po body (design-review finding
D13), so the comparison is run at 27 C, 2 C from tnom. The body is a resistor whose value depends
on its own voltage, and ngspice drops the tc1 and tc2 of its model (tc1 = -2.47e-3 /K,
tc2 = 2.7e-6 /K^2 at rs = 2000 Ohm/sq). The heads are plain resistors and keep theirs
(tc1 = -4.3e-4 /K, tc2 = -1.3e-5 /K^2). One w = 0.35 um, l = 10.16 um unit reads
74720.7, 74726.6 and 74710.5 Ohm at -40, 27 and 85 C in ngspice, exactly the body at 25 C plus
the heads at temperature. The full model gives 87532, 74359 and 64393 Ohm.

At 27 C the body term is 0.99507 of its value at tnom, so ngspice reads high by 0.495 % of the body
share. That is +0.495 % for long units and less for short wide ones, where the heads carry more
of the total. Every row below shows that offset, and what remains after it is under 0.001 %
except for the smallest instance, where the rounding of 264.9 Ohm to one decimal is 0.02 %.

The limit
---------

A right header therefore reads 0 to 0.495 % below ngspice. The smallest shift that one unit can
give is a header one unit high on the longest series array: ngspice then reads
(1 + 0.00495) x 32 / 33 - 1 = -2.55 % from the header. The limit of 1 % is twice the offset and
stays 1.5 % clear of that. The former limit of 5 % caught a header one unit high only up to 17
units, and passed it from 18 units on.

.. list-table:: One unit of a series array against the header, at the offset of long units (+0.495 %)
   :header-rows: 1

   * - Units in series
     - One unit of the total
     - Header one unit high
     - Header one unit low
     - One unit shorted
   * - 14
     - 7.1 %
     - -6.20 %
     - +8.23 %
     - -6.68 %
   * - 18
     - 5.6 %
     - -4.79 %
     - +6.41 %
     - -5.09 %
   * - 32
     - 3.1 %
     - -2.55 %
     - +3.74 %
     - -2.65 %

``tests/test_res_opinion.py`` recomputes this table. It also checks, for every count from 1 to 32
and for offsets of 0 and 0.495 %, that a header one unit off either way fails and the right one
passes, and it rewrites the header of a real 32-unit array (res_w1p41_l0p5_u32_series_r5, built and
extracted in the test) for 31 and for 33 units, both of which fail. A separate array is judged on
unit 1 alone, so a miscount there does not show.

Results
-------

.. list-table:: Reported nominal R against ngspice on the extracted layout, tt, 27 C
   :header-rows: 1

   * - Instance
     - Units x w x l (um)
     - Reported (Ohm)
     - ngspice (Ohm)
     - Difference
     - Body tc left out
   * - res_w5p73_l0p5_u1_series_r0p41 (smallest)
     - 1 x 5.73 x 0.5
     - 263.8
     - 264.9
     - +0.400 %
     - +0.396 %
   * - res_w0p35_l0p5_u1_series_r0p41
     - 1 x 0.35 x 0.5
     - 4633.3
     - 4655.1
     - +0.471 %
     - +0.471 %
   * - res_w0p35_l0p5_u1_separate_r5, unit 1
     - 1 x 0.35 x 0.5
     - 4633.3
     - 4655.1
     - +0.471 %
     - +0.471 %
   * - res_w1p41_l0p5_u32_series_r5
     - 32 x 1.41 x 0.5
     - 32612.0
     - 32751.9
     - +0.429 %
     - +0.429 %
   * - res_w5p73_l200_u32_separate_r5, unit 1
     - 1 of 32 x 5.73 x 200
     - 70238.0
     - 70585.2
     - +0.494 %
     - +0.495 %
   * - res_w2p85_l100_u1_separate_r0p41, unit 1
     - 1 x 2.85 x 100
     - 71390.4
     - 71743.2
     - +0.494 %
     - +0.495 %
   * - res_w0p69_l10_u14_series_r1 (middle)
     - 14 x 0.69 x 10
     - 446469.0
     - 448667.0
     - +0.492 %
     - +0.493 %
   * - res_w0p35_l200_u1_series_r0p41
     - 1 x 0.35 x 200
     - 1468879.4
     - 1476150.0
     - +0.495 %
     - +0.495 %
   * - res_w0p35_l100_u14_series_r0p41 (10 MOhm)
     - 14 x 0.35 x 100
     - 10288900.3
     - 10339800.0
     - +0.495 %
     - +0.495 %
   * - res_w0p35_l200_u32_series_r0p41
     - 32 x 0.35 x 200
     - 47004140.0
     - 47236800.0
     - +0.495 %
     - +0.495 %

The last column is the offset expected from the body's temperature coefficient alone, worked out
by hand from the formula in the netlist header. ngspice prints six significant digits, which sets
the resolution of the large rows. Every instance of the CI subset is in the table, and one more,
res_w0p35_l100_u14_series_r0p41, which is the size the PTAT reference needs (10.29 MOhm at 27 C,
in a ring of 10.53 x 106.1 um).

Run
---

At commit 4d07aa0 (the 1 % limit), from the worktree root, with ``build/resfig/scratch.toml``
written by ``checks/bench.py``'s ``config_text`` for the nine resarray cells of
``signoff/primitives.instances`` and res_w0p35_l100_u14_series_r0p41:

.. code-block:: sh

   grep '^resarray' signoff/primitives.instances | while read generator cell params; do
       tclsh lib/generate.tcl $generator $cell build/resfig $params
   done
   tclsh lib/generate.tcl resarray res_w0p35_l100_u14_series_r0p41 build/resfig \
       w=0.35 l=100 units=14 connect=series ring=0.41
   signoff extract build/resfig/scratch.toml CELL ...
   python3 checks/res_opinion.py build/resfig/netlist/CELL.spice build/extracted/CELL.spice ...

with one netlist and extraction pair per cell. Every figure is as at commit 224172a under the
former 5 % limit, and every instance passes the 1 % limit. The script took 68 s for ten cells, one
ngspice run each on one thread, most of it spent loading the tt library.
