Design review
=============

Three readers went through the plan before any design work and found R1 to R12, a second reading added R13 to R18, a third reading, of the plan with flip-flops and switching energy, added R19 to R23, and a fourth, of the plan with faster characterisation runs, added R24 to R28. This table carries each finding as the project tracks it: the case that fails, how serious it is, what changed, and the test or run that covers it. Where that test comes with a later part, the row names the part and stays open in ``signoff/pending`` under ``review:R<n>``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Constraint tables of 5 x 5 for four flip-flops at two corners need about 19,000 transient runs, some 68 min on 8 cores for constraints alone.
     - critical
     - Constraint tables of 3 x 3, each bisection bracketed from its neighbour, several staggered flop copies per deck. CI held to 60 min on 8 cores and 110 min on 2.
     - doc/ci_budget.rst holds the timed runs. With the run engine (doc/liberty.rst, Run settings) CI took 19 min 45 s on 8 cores at 42d6fa1, against 35 min 48 s at 1a3ebfc, with characterisation at 531 s. The 2-core run of that commit was stopped unfinished. The projection to 13 cells at three Liberty corners and capture8 is about 51 min on 8 cores and 174 min on 2, within the 60-minute bound on 8 cores but over the shares and the 110-minute bound on 2. Open.
   * - R2
     - With the planning sizes the stage gain at the trip point is 12.4 at typ and 11.3 at slow, against at least 15 and 10.
     - serious
     - The gain rows stay. The pair is lengthened to 0.26 um and the loads to about 1 um as the first step of sizing.
     - Rows ``dmc_gain_typ`` and ``dmc_gain_slow``, met on the sized schematic and on the extracted netlist (worst 16.8 at typ, 13.2 at slow, the same on both), and the .ac cross-check in tests/test_receiver_cross.py. Closed.
   * - R3
     - The offset budget used one device's sigma. A pair difference has the square root of 2 times that, and the kit's dl term adds 4.5 to 12.7 mV, so the total reaches 35 to 43 mV.
     - serious
     - Threshold shift of 3 sigma of the difference, and a conductance change from factuo, dw and dl combined. The 35 mV row stays.
     - The offset split bench ``rx_dmc_offset`` on the extracted netlist, whose single-device runs agree with the hand calculation of doc/receivers.rst within 15 %. On the re-sized cell (the signoff run at 5c769d3) the total offset is 18.3 to 27.3 mV at typ, slow -40 C and slow 125 C up to VDD/2, and 39.6 mV at slow 125 C with VREF = VDD/2 + 0.1 V, where the common-mode part (20.5 mV) misses. The Monte Carlo study comes with the next release. Open.
   * - R4
     - The supply current is 78.7 uA at tt, 1.32 V and 107 uA at ff, 1.32 V, -40 C, against one 60 uA row.
     - serious
     - The fast condition gets its own 120 uA row, and the current is also reported at VREF +- 100 mV.
     - Rows ``dmc_supply_*``, including ``dmc_supply_hotfast``. The fast library corner is not added yet. Open.
   * - R5
     - The delay cross-check compared signoff's VREF +- 100 mV arc with the paper's 300 mV step, which differ by 22 to 37 % on the rising edge.
     - serious
     - The Liberty arc is compared with a bench at the Liberty drive within 5 %, and the 300 mV delay is a datasheet figure only.
     - ``tests/test_characterise_cross.py`` runs the delay bench from VREF +- 100 mV with its 50 ps step (a 30 ps slew) into 10 fF on the extracted netlist, and holds it to the typ Liberty's A to Y entry at 0.03 ns and 0.01 pF within 5 %. On the Liberty of f6066f8 the bench gave 0.5102 ns rising and 0.5546 ns falling, and the Liberty the same to four places. Closed.
   * - R6
     - OpenROAD's tapcell staggers taps in alternate rows, so there are no tap columns and LU.b breaks near row starts.
     - serious
     - The floorplan script places tap_1 at both row ends and every 60 sites, aligned. tap_1 has no Metal2.
     - ``signoff run --early`` and drc and lvs of the routed block, with capture8. tap_1 without Metal2 is drawn. Open.
   * - R7
     - At ss, 1.08 V, -40 C the planning cell falls in 2.18 ns at 100 mV, against 0.86 ns at 125 C, so a 125 C slow view is optimistic.
     - serious
     - The library is specified from -40 C to 125 C. Slow rows run at both temperatures, with their own limits at -40 C.
     - The ``*_slow_cold`` rows, and the cold Liberty corner after capture8. Open.
   * - R8
     - The flow buffers input ports by default, so each rx_in would pass through buf_2 first, which draws current near VREF and moves the threshold.
     - serious
     - DONT_BUFFER_PORTS = 1, dont_touch on the receivers, their analog nets and the clock buffers.
     - The final-netlist test and its planted buffer, with capture8. Open.
   * - R9
     - Asleep, the direct-drive cell's N1 follows A and Q2 conducts from the park into VREF, 2.7 uA at slow with A 300 mV above VREF.
     - serious
     - One header per load, and an NMOS clamping N1 to VSS in sleep.
     - Rows ``dd_sleep_*`` with their input search, with rx_dd_sl_1. Open.
   * - R10
     - One VREF net at VDD/2 put the direct-drive receiver on the wrong reference, where Y reaches only 0.19 V.
     - serious
     - capture8 gets vref_lo and rx_lo_in on a row of its own, and each row's rail is assigned to one net.
     - LVS of the routed block and the final-netlist test, with capture8 and rx_dd_sl_1. Open.
   * - R11
     - Three planned checks could not fail: a Kirchhoff sum, a recompute that walked the Liberty under test, and a settling time with no crossing.
     - serious
     - Sleep current against signoff's leakage and a gear transient, states listed from each cell's function, and a settling run that fails without a crossing.
     - The settling run is ``benches/rx_dmc_settle.sp`` with method=gear, whose end value agrees with the sleep bench within 10 % at typ and slow at both temperatures (``tests/test_receiver_cross.py``), and which prints no settling time when the current has not settled, which ``make datasheet-check`` then fails on (a test stops the cold run at 200 us). The leakage recompute (``make leakage-check``) lists the states from each cell's function, and its two planted faults, a halved value and a deleted state, both fail it. The typ Liberty's greatest SLEEP state, which signoff's arcs check re-simulates, is held to the sleep bench within 10 % (63.5 against 63.9 pA). Closed.
   * - R12
     - With the sleep gate contact removed, signoff's extraction refuses the layout, so the sleep row would crash rather than catch it.
     - minor
     - The fault's entry fails lvs.
     - The ``sleep_contact_removed`` fault of signoff/flipcapture.toml, which fails lvs. Closed.
   * - R13
     - At ss, -40 C and VREF = 0.44 V the NMOS pair draws 1 uA and falls in 16 ns at 100 mV, and wider pairs do not bring it under 12 ns.
     - critical
     - QCS headroom is reported, not required. The sizing study reports the lowest VREF at which every row holds and tries a parallel PMOS pair. The VREF range row stays.
     - Rows ``dmc_vref_range_*`` and the low-VREF study in doc/receivers.rst. With a pair 0.5 um long every row with a bench holds on the schematic down to 0.37 V at slow, -40 C. The PMOS-pair variant did worse. On the extracted netlist of the cell re-sized on extracted netlists (QCS and the mirror 3 um, the pair 0.45 um long), every row with a deck holds over the whole search, VDD/2 +- 120 mV, at typ, slow 125 C and slow -40 C, in the signoff run of ``bash .ci/run`` at 5c769d3. The offset rows are not part of that search, and capture8 states its window. Open until capture8.
   * - R14
     - At mos_ff, 1.32 V, 125 C the planning cell leaks 35 to 38 nA asleep, while every typ and slow row passes.
     - serious
     - A hot fast condition with 30 nA at the worst input, and sleep devices sized against it.
     - Row ``dmc_sleep_hotfast`` on the hotfast corner of signoff/flipcapture.limits.toml, met on the sized schematic (19.8 nA), on its extracted netlist (19.7 nA) and on the re-sized cell's extracted netlist (18.6 nA, run at 5c769d3). Closed.
   * - R15
     - At slow, -40 C a 50 mV input against 35 mV of offset leaves 15 mV of drive, and the planning cell needs 4.1 ns, or 22.5 ns at the low VREF end, while STA assumes the 100 mV arc.
     - serious
     - A delay row at 50 mV with the total offset against the input, and capture8's SDC adds its excess over the arc.
     - Rows ``dmc_delay50_offset_*``, met on the extracted netlist of the re-sized cell (1.41 ns at typ, 2.85 ns at slow, 125 C and 3.86 ns at slow, -40 C, each at VREF = VDD/2 - 0.1 V, in the run at 5c769d3), and capture8's SDC check. Open until capture8.
   * - R16
     - Seven receivers switching together put about 2.3 fC into VREF, 12 mV on 200 fF, close to the 15 mV margin of an eighth input at 50 mV.
     - serious
     - A transient on capture8's extracted netlist with seven inputs stepping and the eighth at 50 mV less the total offset, through the datasheet's source impedance.
     - The reference-kick bench of capture8. Open.
   * - R17
     - At hot fast with A = VREF the planning cell draws 133 to 137 uA, against the fast limit of 120 uA.
     - serious
     - The supply row is judged at hot fast with the fast limit from the first receiver bench.
     - Row ``dmc_supply_hotfast``, met on the extracted netlist of the re-sized cell (116.4 uA at VDD/2 + 0.1 V in the run at 5c769d3; 83.2 uA before the re-sizing, which raised the stage current to meet the delay rows). Closed.
   * - R18
     - One row with at = {temp = [-40, 125]} has one limit, so either the cold item fails its own column or the 125 C row is eased by a factor of two.
     - serious
     - A figure whose limit differs between the two slow temperatures is two rows.
     - signoff/flipcapture.limits.toml, where every delay and wake-up figure has a ``_slow_hot`` and a ``_slow_cold`` row. Done.
   * - R19
     - On the kit's sg13g2_dfrbp_1 at typ (18.6 ps clock edge, 1 fF) VDD delivers 22.4 fC from the clock edge until the cell settles, but only 4.8 fC inside Q's own 10 to 90 % edge, so an energy table taken over the output edge is about 5 times low.
     - serious
     - Energy is integrated from the start of the input edge until the supply current is back within 1 % of its final value, less the final state's standing current, with equal windows for both edges.
     - signoff's arcs check in the clean-clone CI of a00c2c5, whose energy items passed for every cell with an arc: on dfrbp_1 at typ, 10 ps and 1 fF, CLK's passive pair 19.72 fJ against signoff's own 19.72 fJ and CLK to Q 53.41 fJ against 51.43 fJ, and on sdfrbp_1 22.93 against 22.93 fJ and 56.71 against 53.54 fJ. buf_2's whole-run deck in ``make energy-check`` agrees with its tables within 0.01 % at typ and slow. Closed.
   * - R20
     - The planned inv_1 hand check counted the input gate, which VDD does not charge: drains plus gate give 6.7 fJ against 3.03 fJ simulated.
     - serious
     - The hand figure is the drain junctions plus twice the gate-drain overlap on Y, within 30 % at the fastest slew and the lightest load.
     - ``make energy-check`` in CI (``flipcapture/energy_check.py``): the drain junctions over the swing, twice the gate-drain overlap and its outer fringe, and Y's wiring, from the extracted netlist and the kit's PSP cards, give 4.41 fJ at typ and 3.63 fJ at slow against the Liberty's 3.84 and 3.31 fJ at 10 ps and 1 fF (1.15 and 1.10, within 30 %), in the run on the Liberty of 0917e38. Closed.
   * - R21
     - A fixed 64 ps bracket centred on the neighbour's setup fails at every trial where the setup moves 206 ps between grid points, and returns the bracket's end, 174 ps optimistic.
     - serious
     - Both ends of a starting bracket are simulated first and the bracket is doubled until the outcome changes. A point that 2 ns either way does not bracket fails with its cell, arc, corner and point.
     - ``tests/test_constraints.py``: a point 300 ps from its neighbour, a threshold just inside and just past the bracket, and a point with no crossing, which fails with its name. ``make constraint-check`` in CI runs dfrbp_1 at its written constraint and 10 ps short of it at the slowest slews (1 ns on both pins), which signoff does not simulate, in decks of its own, at typ and slow, and finds the setup again by a 5 ps sweep. At 420cda1 every table held, and the sweep agreed with the Liberty within 3.9 ps at typ and 2.4 ps at slow. Closed.
   * - R22
     - With four Liberty corners a bisection from a wide bracket needs about 11 runs a point, and CI on 2 cores reaches about 124 min against 110.
     - serious
     - Regula falsi on the clock-to-Q against data-time curve once the bracket is proved, with a limit on the number of runs. Staggered copies save nothing, so each deck holds one flip-flop.
     - doc/ci_budget.rst. With the run engine a constraint run costs about 0.5 core-seconds, but a table point still takes about nine runs (651 and 667 for dfrbp_1, 1638 and 1672 for sdfrbp_1 at typ and slow), so characterisation at three corners projects to about 24 min on 8 cores and 96 on 2, against shares of 12 and 45. Open.
   * - R23
     - The kit's flip-flop energy tables climb 0.72 fJ/fF with load (half of C VDD^2 at 1.2 V), while its inverter tables are flat, so a comparison at 40 fF favours our cells two to one by bookkeeping alone.
     - serious
     - Energy is compared with the kit at the lightest load, and the document says which kit tables carry the load's share.
     - The energy sections of doc/logic_cells.rst (run at d8dcedc) and doc/flip_flops.rst (run at cf61b36), at 18.6 ps and 1 fF. The kit's inverter and buffer tables are flat (about 0.001 fJ/fF), and its sg13g2_dfrbp_1 and sg13g2_sdfrbp_1 CLK to Q tables climb 0.72 fJ/fF at typ and 0.58 fJ/fF at slow, half of C VDD^2, which both documents state. Closed.
   * - R24
     - A print step caps ngspice's step, and sg13g2_dfrbp_1's supply current needs 2.76 us after a clock edge to come within 1 % of its leakage, so a run that ends where the energy rule says it has settled costs about 16 s. With trapezoidal integration the settled current rings by 0.59 uA and never settles.
     - critical
     - Gear integration, a breakpoint grid over the measured edges with a coarse step after, and a window that closes on charge, with the charge after it measured once an arc and corner and held under 1 %.
     - ``tests/test_run_settings.py::test_dfrbp_1_window_closes_on_charge``: on dfrbp_1 at typ the window is under 2 ns, its energy within 1 % of a 5 us gear run, and that run's last tenth reads a positive current within 10 % of the DC leakage. The characteriser's own tail runs (doc/liberty.rst, Switching energy). Closed.
   * - R25
     - A receiver entering sleep settles over 35 us at typ and milliseconds at slow, -40 C, and 14 % of the event's charge comes after 20 ns, so its window cannot be cut, and a coarse step over the whole run is 12 % low on the first 20 ns.
     - critical
     - The grid over the first 20 ns and a coarse step after it, a window measured once a corner and stated, and the wake from a settled sleep.
     - ``tests/test_run_settings.py::test_rx_dmc_sl_1_split_sleep_run_against_its_whole_window`` (the split run within 1 % of a 2 ps first 20 ns and a coarse tail at typ), the step check's SLEEP rows, the windows stated in doc/liberty.rst, and the energy check's sleep-and-wake deck, which the Liberty's SLEEP pair now meets within 10 %. Closed.
   * - R26
     - RESET_B released 200 ps before the measured clock edge stores cleanly at typ but pushes sg13g2_dfrbp_1's clock-to-Q out by 16 % at slow, moving the setup search's baseline.
     - serious
     - The gap is chosen at the slowest corner with a view on the extracted netlist and accepted only if clock-to-Q matches a 5 ns gap within 0.2 ps and the middle setup point within 1 ps. A trial in which Q never crosses fails that trial.
     - ``tests/test_run_settings.py::test_reset_preamble_at_slow`` for dfrbp_1 and sdfrbp_1 on both D edges with the 0.5 ns gap, and ``test_a_trial_in_which_q_never_crosses_fails_it``. Closed.
   * - R27
     - At ss and 1.08 V the kit's cells are slower cold than hot, so setup STA at slow 125 C is optimistic without the cold view.
     - serious
     - Until the cold view exists, capture8's STA takes derates at least the ratios that a temperature bench measures on our extracted cells.
     - The capture8 timing issue, not yet built. Open.
   * - R28
     - The step check sampled two of a table's four corners, and at the slowest slew and 1 fF the settings put inv_1's, inv_4's and buf_2's output slews 2 to 4 % off a 0.5 ps step.
     - moderate
     - The step check runs all four corners of every table kind, and a finer setting goes only on arcs that fail.
     - ``make step-check`` in CI (doc/liberty.rst, Run settings), which made rx_dmc_sl_1's SLEEP and the flip-flops' CLK and RESET_B arcs take finer settings, and ``tests/test_step_check.py`` with inv_1 at the slowest slew and 1 fF, where a 200 ps grid misses and the engine holds. Closed.

Cases from the second reading, run on the planning schematic
------------------------------------------------------------

Four cases of the second reading were run on the planning schematic, one short simulation each, with the decks in ``benches/planning`` (``sh benches/planning/run_all.sh``). All four held for the plan, so each is kept as rows of our own configuration. The rule of each case sits in rows of our own, and the case stays on the pending list until the part's own bench judges it after extraction.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Case
     - What the planning schematic does
     - Rule, rows and state
   * - 1. Sleep current where leakage is worst (R14)
     - Asleep at mos_ff, 1.32 V, 125 C it draws 37.7 nA at the worst input (A = VREF + 300 mV). The output inverter takes 16.6 nA, the sleep inverter 8.5 nA and QSL 12.3 nA, with 0.88 V across QSL. At ss, 125 C it draws 1.00 nA and at typ 0.137 nA.
     - The receiver's sleep current is judged at hot fast with the specification's 30 nA at the worst input, and the sleep devices and both inverters are sized against it from the first cell. Row ``dmc_sleep_hotfast`` on the hotfast corner. The sized schematic drew 19.8 nA there and its extracted netlist 19.7 nA; the re-sized cell's extracted netlist draws 18.6 nA (run at 5c769d3). Held.
   * - 2. A legal 50 mV input with the full offset is slower than the Liberty arc (R15)
     - At ss, 1.08 V, -40 C with 15 mV of net drive it rises in 3.80 ns and falls in 4.10 ns at VREF = 0.54 V, against 1.14 and 2.18 ns at 100 mV. At VREF = 0.44 V it needs 17.3 and 22.5 ns.
     - The offset-loaded delay is a row at each column, and capture8's SDC adds its excess over the arc at the edge of the stated VREF window to each rx_in's input delay. Rows ``dmc_delay50_offset_*``, which hold on the extracted netlist of the re-sized cell at typ (1.41 ns), slow, 125 C (2.85 ns) and slow, -40 C (3.86 ns), each at VDD/2 - 0.1 V. Open, because the SDC comes with capture8.
   * - 3. The NMOS pair has no headroom at the low VREF end when cold (R13)
     - At ss, 1.08 V, -40 C and VREF = 0.44 V it draws 1.19 uA with 2.2 mV across QCS and falls in 16.7 ns at 100 mV. A pair of 16 or 32 fingers falls in 13.7 or 12.3 ns.
     - Before layout, the sizing issue shows a schematic against every row at slow, -40 C and VDD/2 - 0.1 V, or lists each missed row with its three best attempts, and tries a PMOS pair in parallel. Rows ``dmc_delay100_slow_cold`` and ``dmc_vref_range_slow``. The sized schematic, with its pair 0.5 um long, draws 6.9 uA there and its slower 100 mV edge takes 1.19 ns, and every row with a bench holds down to 0.37 V. On the extracted netlist of the re-sized cell the slower 100 mV edge takes 1.82 ns at slow, -40 C and VDD/2 - 0.1 V, and every row with a deck holds over the whole search at all three conditions (VDD/2 +- 120 mV). Open until capture8 states its window.
   * - 4. The receivers' own kick into VREF (R16)
     - Seven receivers stepping together put a net 2.35 fC into a 200 fF VREF at typ (1.01 fC at ss, -40 C). Through 1 kOhm and 10 kOhm the peak excursion is 14 to 19 mV, at or above the 15 mV margin. The eighth output, held at 15 mV against the step, moved by at most 50 mV and never switched.
     - capture8's reference gets a transient on its extracted netlist with seven inputs stepping and the eighth at 50 mV less the total offset, in both directions, through the datasheet's source impedance, and the eighth output must stay correct. Open, with capture8.

The source impedance of the reference is not stated yet, so case 4 was run at 1 kOhm and 10 kOhm. The datasheet must state it before capture8's run can judge the case.
