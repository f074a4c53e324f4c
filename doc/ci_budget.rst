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

With dfrbp_1
------------

dfrbp_1 added a sequential cell with seven arcs' worth of delay tables, twelve leakage states and nine constraint tables at each corner. The 8-core run is of commit c836dd3 and the 2-core run of 5a3e7ea, which adds only a document, both on clean clones with an empty HOME and nothing else running. The 2-core run was pinned with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
     - Share on 8 cores
   * - Python packages into the venv
     - 21 s
     - 27 s
     -
   * - Layout, LEF and extraction
     - 5 s
     - 15 s
     - 3 min
   * - Liberty characterisation, both corners
     - 331 s
     - 1369 s
     - 16 min
   * - pytest (585 tests)
     - 56 s
     - 72 s
     - 2 min
   * - Leakage recompute
     - 5 s
     - 4 s
     -
   * - Tables between their points
     - 110 s
     - 430 s
     -
   * - Constraint check
     - 40 s
     - 78 s
     -
   * - signoff run, faults included
     - 103 s
     - 401 s
     - 25 min
   * - Whole run
     - 11 min 11 s
     - 39 min 56 s
     - 60 min

Inside signoff the spec check took 88 s on 8 cores and 382 s on 2, arcs 21 and 87 s, logic 18 and 77 s, abutment 19 and 54 s, drc 7 and 19 s and faults 14 and 18 s. Every measured step is within its share. The characterisation share is the architecture's 16 minutes for four corners, of which two are run today.

dfrbp_1's constraint tables were also timed alone on the extracted netlist of 420cda1, through ``flipcapture.constraints.constraint_tables`` with one job a core. They took 641 runs at typ and 667 at slow, 119 s and 133 s on 8 cores and 316 s and 338 s on 2. That is about 1.0 core-second a run on 2 cores and 1.5 on 8, where the cores share their caches. On the schematic, whose totals (633 and 655 runs) are within 3 % of these, a table point took 8.3 to 8.7 runs on average and a pulse width about 21 for its two variants, where R22 had assumed 4 to 5 runs at 0.45 s. The rest of dfrbp_1's characterisation, the delay and slew tables, capacitance and leakage, costs about as much again, because every run first resets the cell and, for half the arcs, stores a 1 before the timed edge. Against the run with the logic cells, dfrbp_1 added 299 s to characterisation on 8 cores and 1238 s on 2, and 341 s on 2 cores to the tables between their points.

With sdfrbp_1 and the energy tables
-----------------------------------

sdfrbp_1 added 24 timing cases against dfrbp_1's 12 (the clock under all eight levels of D, SI and SE), 48 leakage states and 17 constraint tables a corner, and every cell gained energy tables and passive runs. The receiver's and the flip-flops' RESET_B energies come from long runs of their own (doc/liberty.rst, Switching energy), and the flip-flops' timing window grew from 3 to 4 ns. The run is of commit 37a7da3 on a clean clone with an empty HOME, on all 8 cores with nothing else running. No 2-core run was made with these cells. The 2-core column below is an estimate, each step scaled by the ratio between the 2-core and 8-core runs of dfrbp_1 above (4.1 for characterisation, 3.9 for the tables between their points and for signoff, 2.0 for the constraint check).

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores, estimated
     - Share on 8 cores
   * - Python packages into the venv
     - 21 s
     - 27 s
     -
   * - Layout, LEF and extraction
     - 5 s
     - 15 s
     - 3 min
   * - Liberty characterisation, both corners
     - 1284 s
     - about 5300 s
     - 16 min
   * - pytest (858 tests, 2 listed misses)
     - 74 s
     - about 90 s
     - 2 min
   * - Leakage recompute
     - 13 s
     - about 13 s
     -
   * - Energy check
     - 2 s
     - about 2 s
     -
   * - Tables between their points
     - 268 s
     - about 1050 s
     -
   * - Constraint check (both flip-flops)
     - 91 s
     - about 180 s
     -
   * - signoff run, faults included
     - 116 s
     - about 450 s
     - 25 min
   * - Whole run
     - 31 min 13 s
     - about 2 h
     - 60 min

Characterisation (21.4 min) is over its 16-minute share on 8 cores, although the whole run is within 60 minutes. On 2 cores the estimate is about two hours against 110 minutes. sdfrbp_1's constraint tables took 1622 runs at typ and 1675 at slow, 225 s and 235 s on 8 cores, about 2.5 times dfrbp_1's 641 and 667 (99 and 93 s), because each SE table is searched on two pairs of side levels and the greater is written. Inside signoff the spec check took 85 s, arcs 48 s, faults 31 s, logic 27 s, abutment 22 s and drc 7 s. The between-points check found no miss among 2112 midpoints.

With the run engine
-------------------

The characteriser's runs were rebuilt on gear with a breakpoint grid over the measured edges and a coarse step after them, energy windows that close on charge, and every cell at both corners in one pool (doc/liberty.rst, Run settings). The step check joined ``make test``, and the receiver's SLEEP pair joined the energy check. The 8-core run is of commit 42d6fa1 on a clean clone with an empty HOME and nothing else running. The "before" column is the clean clone of 1a3ebfc that the characterisation issue quotes, on the same machine kind.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, before (1a3ebfc)
     - 8 cores, 42d6fa1
     - Share on 8 cores
   * - Python packages into the venv
     -
     - 25 s
     -
   * - Layout, LEF and extraction
     -
     - 6 s
     - 1 min
   * - Liberty characterisation, both corners
     - 1433 s
     - 531 s
     - 12 min for three corners
   * - pytest (919 tests, 1 listed miss)
     -
     - 110 s
     - 2 min with the next two
   * - Leakage recompute
     -
     - 15 s
     -
   * - Energy check
     -
     - 4 s
     -
   * - Tables between their points
     - 335 s
     - 151 s
     - 4 min with the next two
   * - Step check
     -
     - 93 s
     -
   * - Constraint check
     - 103 s
     - 107 s
     -
   * - signoff run, faults included
     - 153 s
     - 143 s
     - 10 min
   * - Whole run
     - 35 min 48 s
     - 19 min 45 s
     - 34 min

Characterisation took 531 s against the issue's bar of 7 minutes, so it stays in ``signoff/pending``. The runs used 4177 core-seconds in a local run of the same settings (8 cores kept busy throughout), and the constraint searches are the larger part: 651 and 667 runs for dfrbp_1 and 1638 and 1672 for sdfrbp_1 at typ and slow, about 9 runs a table point as before. Run alone, one of dfrbp_1's timing decks (five loads) took 5.0 s with the 2 ps step and 1.3 s with the engine's settings, and one sdfrbp_1 constraint trial 0.5 s, of which reading the model library is about 0.1 s. The between-points check found no miss among 2112 midpoints, and the step check held all 156 of its figures. Inside signoff the spec check took 97 s, arcs 54 s, faults 44 s, logic 39 s, abutment 25 s and drc 7 s.

The run pinned to 2 cores (``taskset -c 0,1``) of the same commit was stopped after its first steps, so the 2-core column is missing and ``budget:two_cores`` stays in ``signoff/pending``.

Projection to the whole library
-------------------------------

The figures below are estimates for the architecture's 13 cells at three Liberty corners (typ, slow and fast) and capture8, scaled from the 8-core run of 42d6fa1. Characterisation used about 2090 core-seconds a corner. Of these we put about 180 on the receiver and the logic cells, 360 on dfrbp_1's constraint runs (C, 651 runs at 0.55 core-seconds) and 214 on the rest of dfrbp_1 (A), which makes sdfrbp_1 2.5 C and 2 A. dfsbp_1 counts as C and A, edfrbp_1, with the setup and hold of DE, as 1.67 C and 1.5 A, and rx_dd_sl_1 as rx_dmc_sl_1. The four flip-flops then cost 6.2 C + 5.5 A, about 3400 core-seconds a corner, and the library about 3740. The 2-core column takes 1.95 busy cores, and for the checks four times the 8-core time, as the earlier 2-core runs showed.

.. list-table::
   :header-rows: 1

   * - Step
     - Basis
     - 8 cores
     - 2 cores
     - Share, 8 and 2 cores
   * - Packages, layout, LEF and extraction
     - today's
     - 0.6 min
     - 0.8 min
     - 1 and 1 min
   * - Liberty characterisation, three corners
     - 3 x 3740 core-seconds
     - 24 min
     - 96 min
     - 12 and 45 min
   * - Tables between their points, step and constraint checks
     - the flip-flops' 5.5 A against today's 3 A at three corners, the step check as today
     - 14 min
     - 44 min
     - 4 and 14 min
   * - capture8 through OpenROAD
     - the architecture's share
     - 5 min
     - 10 min
     - 5 and 10 min
   * - pytest, leakage recompute and energy check
     - today's, somewhat grown
     - 2.5 min
     - 3.5 min
     - 2 and 3 min
   * - signoff run, faults included
     - the receiver benches doubled for rx_dd_sl_1, arcs for four flip-flops at three corners
     - 5 min
     - 20 min
     - 10 and 30 min
   * - Whole run
     -
     - about 51 min
     - about 174 min
     - 34 and 103 min

The projection is within the 60-minute bound on 8 cores but misses the architecture's 34-minute share there, and misses both the share and the 110-minute bound on 2 cores. Characterisation alone is twice its share. The constraint searches are the largest part: about nine runs a table point, each of which reads the kit's model library again, so the next savings are in the search (a narrower first bracket from the neighbouring point and fewer reference runs) rather than in the step. ``review:R1``, ``review:R22`` and ``budget:projection`` stay in ``signoff/pending``.
