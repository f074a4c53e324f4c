# Planning schematic runs

These decks simulate the planning schematic of rx_dmc_sl_1, the receiver with the sizes the plan gives, with kit devices (sg13_lv_nmos, sg13_lv_pmos) that carry m= for their fingers, as the planning decks did. They back the four cases of the second design reading (R13 to R16 in doc/design_review.rst). They are not product benches, and they are not run in CI.

## Running

PDK_ROOT must hold ihp-sg13g2, and ngspice (we used ngspice-45) and python3 must be on the PATH. From the repository root:

    sh benches/planning/run_all.sh

This runs the four cases below in order and prints a heading per case and one line per ngspice run, as NAME followed by KEY=VALUE pairs in SI units (A, V, s, C). Each case can also be run on its own with its script. Every run gets its own folder in build/planning/, holding the filled deck.sp, log.txt, ngspice's exit status and the kit's .spiceinit with `set num_threads=1` added. A single run can be repeated there:

    cd build/planning/sleep_ff && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp

Every ngspice run uses one thread, at most four run at a time, and transients stop at a fixed simulated time. A script exits non-zero when PDK_ROOT or ngspice is missing, when ngspice exits non-zero, or when a log lacks one of the expected values. A failed run is named on stderr and never printed as a result.

## Cases

| Case | Deck | Command | Prints |
| --- | --- | --- | --- |
| Sleep current at the worst input (R14) | sleep_sweep.sp | `sh benches/planning/run_sleep.sh` | worst and lowest supply current over A = VREF +/- 300 mV, the input where it peaks, and the device currents and QSL's VDS at that input, for mos_ff 1.32 V 125 C, mos_ss 1.08 V 125 C and mos_tt 1.2 V 25 C |
| Offset-loaded delay (R15) | edge_delay.sp | `sh benches/planning/run_offset_delay.sh` | delay from A crossing VREF to Y crossing VDD/2 at mos_ss 1.08 V -40 C, for VREF = 0.54 and 0.44 V, 15 and 100 mV of drive, both edges |
| Low VREF headroom (R13) | headroom_op.sp, edge_delay.sp | `sh benches/planning/run_headroom.sh` | supply current, V(TAIL) - V(CS) and node voltages at A = VREF, then the 100 mV delays at VREF = 0.44 V, for pairs of 8, 16 and 32 fingers |
| Reference kick (R16) | reference_kick.sp, rx_dmc_planning.sp | `sh benches/planning/run_kick.sh` | VREF excursion, charge through RSRC and the eighth output's range, then one line per run from kick_waveforms.py with the peak time, the time beyond 15 mV and the receivers' charge |

The planning sizes are written out in each deck. In headroom_op.sp and edge_delay.sp the pair's finger count is a field (FINGERS), and reference_kick.sp places eight copies of the subcircuit in rx_dmc_planning.sp. fill.py fills the @KEY@ fields of a deck for each run.

## Conditions

In the delay and headroom cases every edge runs twice. The run named `_0` starts from the DC operating point at its starting level, and the run named `_40e-9` starts from the opposite level and holds the starting level for 40 ns before the step. The two must agree. Rising edges step from VREF - 300 mV and falling edges from VREF + 300 mV, with a 50 ps edge into 10 fF, and 60 ns is simulated after the step.

In the kick case seven receivers on one VREF net step together at 2 ns while the eighth is held at VDD/2 + 15 mV when they rise and at VDD/2 - 15 mV when they fall, so a kick of 15 mV takes away all of its drive. VREF has 200 fF to ground and is driven from an ideal VDD/2 through RSRC. The datasheet states no source impedance yet, so we run 1 kOhm and 10 kOhm, plus 1 Ohm to show that the net charge does not depend on it. The charge is positive into VREF.
