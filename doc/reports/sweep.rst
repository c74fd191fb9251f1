Grid sweep
==========

The sweep builds every valid point of every generator's full Cartesian grid
(``tests/cases/grid_*.csv``) and runs signoff's DRC and LVS on it. CI signs off only the
covering subset of ``signoff/primitives.instances``, so the sweep is what shows that the
points between the subset's corners draw clean too. It is run with ``make sweep`` or
``python3 checks/sweep.py run``, outside CI, and this report gives the run of 2026-12-21.

Run of 2026-12-21
-----------------

The generators are those of commit c73d5a0, which added the deep n-well option. Later commits
of this run left the drawing unchanged (15c4a0e changed a comment of ``lib/guardring.tcl``),
and the resistor and capacitor arrays draw as at commit a9403df. Every run used batches of four
cells per signoff run, except the capacitor and resistor arrays (eight), on the 8-core session
machine while other runs shared it, so the wall times are those of a loaded machine.

.. list-table::
   :header-rows: 1

   * - Generator
     - Grid
     - Run
     - Passed
     - Failed
     - Wall time (s)
     - Worker seconds per cell
     - Workers
   * - caparray
     - 24
     - 24
     - 24
     - 0
     - 40
     - 4.8
     - 3
   * - resarray
     - 360
     - 360
     - 360
     - 0
     - 672
     - 5.6
     - 3
   * - ringtest
     - 144
     - 144
     - 144
     - 0
     - 210
     - 6.7
     - 5
   * - mirror
     - 1,800
     - 1,800
     - 1,800
     - 0
     - 5,912
     - 15.9
     - 5
   * - pair
     - 5,616
     - 3,352
     - 3,316
     - 36
     - 8,060
     - 9.7
     - 3, then 6
   * - total
     - 7,944
     - 5,680
     - 5,644
     - 36
     -
     -
     -

Every cell of the capacitor arrays, resistor arrays, ring test cells and mirrors passed both
checks, 648 of the ring test cells and mirrors in deep n-well. Of the pairs that ran, 36 fail DRC and every one passes LVS.
The pair grid was not finished, and its 2,264 cells that did not run keep the row
``todo:r1:grid`` open.

The 36 failures are all RF-form pairs of w = 23 um, the widest that the RF form accepts, with
l = 4 um and a 1 um ring: 36 of the 39 such pairs that ran. Magic flags latch-up at the middle of
the strip, LU.2 for the nfet (LU.2.1 in deep n-well) and LU.3 for the pfet, for example
``pair_nfet_w23_l4_f2_abab_d2_r1_rf1`` at (17.26, 11.5) um, the middle of its 23 um fingers.
The same pairs at l = 0.35 and 0.5 um, and with rings of 0.41 and 5 um, pass (the CI subset holds
``pair_nfet_w23_l0p35_f4_abba_d2_r1_rf1_dnw1``), and l = 20 um with a 1 um ring did not run. The
generator's widest RF finger (``cravet::pair::rf_w_max``) keeps 0.5 um of w in hand. By our
reading of Magic's rule, which grows 14.915 um from the tap contacts, that leaves about 0.04 um of
reach over a ring of one row of contacts. A 1 um ring holds two rows centred in its strip, whose
inner row sits 0.125 um further out, which is enough to fail. Why the length of the gate matters as well is not known.
The cells are listed as ``miss:sweep:rf-latchup`` in ``signoff/pending``, and the generator's
limit must be lowered before the sweep is run again.

The commands were these, from the project's root:

.. list-table::
   :header-rows: 1

   * - Grids
     - Command
     - Time (UTC)
   * - caparray, resarray
     - ``make sweep SWEEP_GENERATORS="caparray" SWEEP_JOBS=3``, then the same for resarray
     - 10:04 to 10:20
   * - ringtest, mirror
     - ``python3 checks/sweep.py run ringtest mirror pair --jobs 5 --batch 4``, stopped when the
       mirror grid was done
     - 10:24 to 12:06
   * - pair
     - ``taskset -c 5,6,7 python3 checks/sweep.py run pair --jobs 3 --batch 4 --folder
       build/sweep-pair``, on the three cores the other run left, then from 12:06 the same on
       ``taskset -c 0-5`` with ``--jobs 6``, and from 12:31 with ``--cheap-first``
     - 11:03 to 13:29

The pair grid holds 5,616 points, 1,872 of them in deep n-well. With the longest cells first,
its 432 strips of 64 fingers at 20 um length came first, and they took 20 to 30 minutes a batch
of four. At that pace those strips alone need about 7 hours on six workers, and the estimate for
the whole grid, from the times of the arrays, was about 8 hours. The run was
therefore restarted with ``--cheap-first``, so that the points that ran before it had to stop are
the most, and those left are the longest strips. Of the pair cells that ran, 1,115 are in deep
n-well, and 28 are strips of 64 fingers at 20 um length, run before the restart.

Results and resuming
--------------------

The results of each grid are kept in ``doc/reports/sweep/GENERATOR.csv``, one row per cell with
its parameters, the DRC and LVS outcome, a reason for a failure, its share of the batch's time,
and the start and end of its batch. ``python3 checks/sweep.py summary --folder
doc/reports/sweep`` reads them and prints the table above with the list of failing cells, and
exits 1 because of those failures and the unfinished pair grid. A later sweep of the rest of the pair grid copies
``doc/reports/sweep/pair.csv`` to ``build/sweep/`` and runs ``python3 checks/sweep.py run
pair``, which signs off only the cells that have no passing row. That holds only while the pair
generator draws as at c73d5a0. After a change of the drawing the whole grid is run again with
``--again``.

What the sweep does not do
--------------------------

The sweep runs DRC and LVS alone. It does not run the ring check, extraction or the benches,
which CI runs on the covering subset only. A batch shares one signoff run, so a cell's time is
its batch's time shared by the cells' count, not its own.
