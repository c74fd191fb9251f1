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
R = V / I. The two must agree within 5 %. A missing ngspice, an ngspice error, a missing or
garbled ``resistance =`` line, a header without the figure and an extraction without the ports
all fail. ``tests/test_res_opinion.py`` covers each of these (the ngspice run itself, shared with the
capacitor array's check, is ``checks/spice.py`` with ``tests/test_spice.py``), and a real instance at 5.01 % off
in both directions.

Both sides use the same model equations, so the comparison does not test the kit's model. What it
tests is the drawing as the generator understands it: the length Magic extracts, the width that
picks the model, the number of units between A and Z, and the links between them. A unit left out
of the chain or a link that shorts a unit moves the figure by a whole unit, far past 5 %.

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

At commit 224172a, from the worktree root, with ``build/scratch.toml`` listing the nine resarray
cells of ``signoff/primitives.instances`` and res_w0p35_l100_u14_series_r0p41:

.. code-block:: sh

   grep '^resarray' signoff/primitives.instances | while read generator cell params; do
       tclsh lib/generate.tcl $generator $cell build $params
   done
   tclsh lib/generate.tcl resarray res_w0p35_l100_u14_series_r0p41 build \
       w=0.35 l=100 units=14 connect=series ring=0.41
   signoff extract build/scratch.toml
   python3 checks/res_opinion.py build/netlist/CELL.spice build/extracted/CELL.spice ...

with one netlist and extraction pair per cell. The command took 73 s for ten cells, one ngspice
run each on one thread, most of it spent loading the tt library.
