CI budget
=========

CI must finish within 60 minutes on 8 cores and within 110 minutes on 2 cores, which a later machine may have. Each step of ``bash .ci/run`` prints its wall time as a line starting with ``== time``, and signoff prints the time of each of its checks, so a run's log is enough to fill the tables below. The runs are repeated whenever a cell is added.

Timed runs
----------

Both runs are of commit f6066f8, on a clean clone with an empty HOME, on an 8-core AMD EPYC machine with nothing else running. The 2-core run was pinned with ``taskset -c 0,1 bash .ci/run``. The library then held tap_1 and rx_dmc_sl_1.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
     - Share on 8 cores
   * - Python packages into the venv
     - 21 s
     - 20 s
     -
   * - Layout, LEF and extraction
     - 3 s
     - 3 s
     - 3 min
   * - Liberty characterisation, both corners
     - 21 s
     - 64 s
     - 12 min
   * - pytest (311 tests)
     - 31 s
     - 32 s
     - 2 min
   * - Leakage recompute
     - 2 s
     - 2 s
     -
   * - Tables between their points
     - 13 s
     - 43 s
     -
   * - signoff run, faults included
     - 94 s
     - 336 s
     - 25 min
   * - Whole run
     - 3 min 5 s
     - 8 min 19 s
     - 60 min

The receiver benches run inside signoff's spec check, which took 84 s of the signoff run on 8 cores and 321 s on 2. The other checks run beside it: arcs 14 s, logic 9 s, abutment 7 s, drc 6 s and faults 10 s on 8 cores, and 33, 36, 33, 24 and 13 s on 2. capture8 does not exist yet, so its OpenROAD step (5 min share) is missing from both runs. Every measured step is within its share.

The characteriser ran 64 ngspice decks, 32 per corner, all of them for rx_dmc_sl_1. On 2 cores that is 2.0 core-seconds a deck. Before the time step was limited to 10 ps (commit edcd182) the same step took 68 s on 8 cores and 123 s on 2.

With the logic cells
--------------------

The logic cells added six cells, 7 x 5 tables in place of 5 x 5 and a 2 ps time step for the logic cells' timing runs (doc/liberty.rst, Between the table points). The 8-core run is of commit e99eb9b and the 2-core run of a86274c, which adds only documents and a paragraph of the comparison's text, both on clean clones with an empty HOME. During the 2-core run other work ran on the remaining cores, and a layout rebuild on all eight for about 10 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
     - Share on 8 cores
   * - Python packages into the venv
     - 19 s
     - 19 s
     -
   * - Layout, LEF and extraction
     - 3 s
     - 11 s
     - 3 min
   * - Liberty characterisation, both corners
     - 32 s
     - 131 s
     - 12 min
   * - pytest (430 tests)
     - 35 s
     - 38 s
     - 2 min
   * - Leakage recompute
     - 2 s
     - 2 s
     -
   * - Tables between their points
     - 18 s
     - 89 s
     -
   * - signoff run, faults included
     - 83 s
     - 345 s
     - 25 min
   * - Whole run
     - 3 min 12 s (the steps' sum)
     - 10 min 35 s
     - 60 min

Inside signoff the spec check took 73 s on 8 cores and 328 s on 2, arcs 10 and 67 s, logic 9 and 67 s, abutment 9 and 34 s, drc 5 and 20 s and faults 9 and 16 s. Every step is within its share. Characterisation on 2 cores doubled (64 to 131 s), mostly from the seven slews and the logic cells' finer step, and the between-points check grew in the same way (43 to 89 s).

Projection to the whole library
-------------------------------

The figures below are estimates for 13 cells and capture8, not measurements. They scale today's runs by the work that each step will have. The flip-flops' run time was measured on the kit's sg13g2_dfrbp_1 netlist with ``benches/study/flop_run_cost.sp`` (run on one core through ``flipcapture.ngspice``, in the commit that added the deck): one 5 ns transient with a data edge 200 ps before the clock took 1.61 s of analysis with ngspice's default step limit, which is the 1 ps print step, as in design review R1. With the step limited to 10 ps, as the characteriser runs, it took 0.19 s, and loading the models adds about 0.25 s to each run. Both runs gave the same clock to Q delay within 0.1 ps (195.2 ps). That one edge says nothing yet about how finely a 10 ps step resolves a setup time, which the flip-flop issue must check before it relies on it.

.. list-table::
   :header-rows: 1

   * - Step
     - Basis
     - 8 cores
     - 2 cores
   * - Layout, LEF and extraction
     - 13 cells at today's cost a cell
     - 0.5 min
     - 1 min
   * - Delay, capacitance and leakage
     - about 270 decks a corner (rx_dd_sl_1 as rx_dmc_sl_1, 14 for each inverter and the buffer, about 40 for each flip-flop), flip-flop decks 1.6 times as slow, about 1500 core-seconds
     - 3 min
     - 13 min
   * - Constraint tables, 10 ps step
     - 36 tables of 3 x 3 at two corners, about 6 runs a point after bracketing from the neighbour, 0.45 s a run with loading, about 1750 core-seconds
     - 4 min
     - 15 min
   * - capture8 through OpenROAD
     - the architecture's share
     - 5 min
     - 8 min
   * - pytest, leakage recompute, tables between their points
     - three times today
     - 2.5 min
     - 6 min
   * - signoff run, faults included
     - the receiver benches doubled for rx_dd_sl_1, the per-cell checks for 13 cells, DRC and LVS of capture8
     - 10 min
     - 25 min
   * - Whole run
     -
     - about 25 min
     - about 68 min

With the 10 ps step the projection holds both bounds, and characterisation (about 7 min) stays within its 12-minute share. If the constraint runs need the 1 ps step, they cost about 6600 core-seconds (14 min on 8 cores, 55 min on 2), characterisation grows to about 17 min on 8 cores, over its share, and the whole run to about 35 and 108 min, at the 110-minute bound on 2 cores. The flip-flop issue must therefore time one constraint table, and check its step limit against a finer one, before it writes the others. This projection is listed in ``signoff/pending`` under ``review:R1`` until the flip-flops have been characterised and timed.
