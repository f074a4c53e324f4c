Receivers
=========

rx_dmc_sl_1
-----------

rx_dmc_sl_1 is the double-mirror-compensated receiver of "Fast CMOS ECL Receivers With 100-mV Worst-Case Sensitivity" (Section III), sized for the kit's low-voltage devices. The input A drives Q2 on the N2 side of an NMOS pair and VREF drives Q1 on the diode side. N1 drives both the mirror load Q2L and the current source QCS, so a rise of A pulls N2 down through both, and the output inverter turns the low N2 into a high Y. Asleep, QSL opens the tail, QPK holds N2 at VDD and Y is low.

The schematic is ``cells/rx_dmc_sl_1/rx_dmc_sl_1.spice``. W is the total width over all fingers. These are the sizes after the re-sizing on extracted netlists (see Sizing and floorplan study below). Up to commit 4f809f0 the pair was 0.50 um long, the mirror devices 2 um in two fingers, QCS 2 um in two fingers and the output PMOS 1.5 um wide.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - XQ1
     - sg13_lv_nmos
     - N1, VREF, TAIL
     - 8.0
     - 0.45
     - 8
   * - XQ2
     - sg13_lv_nmos
     - N2, A, TAIL
     - 8.0
     - 0.45
     - 8
   * - XQ1L
     - sg13_lv_pmos
     - N1, N1, VDD
     - 3.0
     - 0.50
     - 4
   * - XQ2L
     - sg13_lv_pmos
     - N2, N1, VDD
     - 3.0
     - 0.50
     - 4
   * - XQCS
     - sg13_lv_nmos
     - TAIL, N1, CS
     - 3.0
     - 0.26
     - 3
   * - XQSL
     - sg13_lv_nmos
     - CS, SLEEP_B, VSS
     - 2.0
     - 0.13
     - 2
   * - XQPK
     - sg13_lv_pmos
     - N2, SLEEP_B, VDD
     - 0.3
     - 0.13
     - 1
   * - XN (output inverter)
     - sg13_lv_nmos
     - Y, N2, VSS
     - 0.3
     - 0.13
     - 1
   * - XP (output inverter)
     - sg13_lv_pmos
     - Y, N2, VDD
     - 1.2
     - 0.18
     - 1
   * - XSN (sleep inverter)
     - sg13_lv_nmos
     - SLEEP_B, SLEEP, VSS
     - 0.3
     - 0.13
     - 1
   * - XSP (sleep inverter)
     - sg13_lv_pmos
     - SLEEP_B, SLEEP, VDD
     - 0.3
     - 1.0
     - 1

How the sizes were reached
~~~~~~~~~~~~~~~~~~~~~~~~~~

This list covers the sizing on the schematic, which gave the sizes of the cell up to 4f809f0. We started from the planning sizes with the changes that the design review asked for (pair length 0.26 um, loads of about 1 um) and moved one group of devices at a time, judging every row with ``signoff sim`` on the schematic after each move. The figures in this list come from those runs on intermediate schematics, which were not kept.

- The gain was the first row to miss. It falls as VREF rises, because TAIL follows VREF and leaves Q2 less drain-source voltage at the trip point (0.35 V at typ with VREF at 0.70 V, with the final sizes). Loads of 2 um by 0.5 um and a pair length of 0.4 um brought the worst typ gain from 12.7 to 15.3. A pair length of 0.5 um gives 16.6, at the cost of about 30 ps on the typ 100 mV delay, and its larger area cuts the pair's threshold mismatch by about a quarter against 0.26 um.
- A narrow output NMOS (0.3 um) raises the inverter's threshold, so N2 trips higher and Q2 keeps more drain voltage. That added about 0.3 to the gain.
- In the kit's low-voltage NMOS the shortest gate leaks least. QSL at 0.26 um leaked 48 nA at hot fast against 12 nA at 0.13 um, so QSL stays at 0.13 um. The PMOS behaves the other way round, which is why the sleep inverter's PMOS is 1 um long and the output PMOS 0.18 um.
- The output PMOS sets the rising edge of Y. At 1 um by 0.26 um it leaked 2.7 nA but missed the typ 100 mV delay (0.62 ns), and 1.5 um by 0.18 um is the compromise that holds both rows.

The pair is 8 fingers of 1 um at 0.5 um. Before the layout we estimated the NMOS band at about 30 sites (14.4 um); the layout below needs 43 sites.

Layout
~~~~~~

``cells/rx_dmc_sl_1/rx_dmc_sl_1.rb`` draws the cell on the row template from the kit's nmos and pmos PCells, with the sizes of the schematic. It is 43 sites wide (20.64 um), as before the re-sizing. In the signoff run of ``bash .ci/run`` on a clean clone of main at 5c769d3 its area is 104.03 um2 (``rx_dmc_sl_1.area_um2``, about twice the kit's sg13g2_dfrbp_1 at 52.6 um2), and drc, abutment (with tap_1 in every flip), lvs, pex, lef, original and the four planted faults pass. The geometry test passes on ``build/gds/rx_dmc_sl_1.gds``.

- NMOS band, left to right: the sleep inverter's NMOS (x = 0.24 to 1.05 um), QSL (1.26 to 2.58), QCS (2.79 to 5.01), the input pair (5.22 to 18.80) and the output inverter's NMOS (19.33 to 20.14). The 1 um fingers have their Activ from y = 0.82 to 1.82 um and the 0.3 um devices from 1.52 to 1.82 um. The NMOS band is full from end to end, and it sets the width.
- PMOS band: the sleep inverter's PMOS (one GatPoly with its NMOS carries SLEEP) and QPK, which shares its VDD column (x = 0.24 to 2.43 um), the mirror Q1L and Q2L in four fingers of 0.75 um each, sharing their middle VDD column (4.04 to 11.38, Activ from y = 3.44 to 4.19), and the output PMOS (19.28 to 20.14), which shares one GatPoly with the output NMOS. From 11.4 to 19.3 um the PMOS band holds no device.
- The input pair: each drain-sharing finger pair is one PCell with two fingers, and the eight PCells abut on their source columns, Q1 Q2 Q1 Q2 ..., so one Activ strip carries the 16 fingers as Q1 Q1 Q2 Q2 ... with a TAIL diffusion at every change of device. Each of Q1's fingers runs up on GatPoly to its own contact inside the VREF rail. Q2's fingers run down to a GatPoly bar under the TAIL line, which is contacted to A beyond the pair's right end.
- QCS has three fingers with its columns in the order CS, TAIL, CS, TAIL, so that its last column faces the pair's first TAIL diffusion. TAIL runs on Metal1 below the NMOS Activ (y = 0.44 to 0.64 um) from QCS's first TAIL column across the pair. Between the NMOS Activ and the rail three Metal1 lines share y = 2.00 to 2.21 um: SLEEP_B from the sleep inverter to a contact on QSL's gate bar, CS from QSL's middle column to QCS's two CS columns, and N1 from a contact on QCS's gate bar across Q1's four drains. QSL's gate bar rises on GatPoly under the rail to QPK's gate. The mirror's gate bar drops on GatPoly straight to QCS's N1 contact, so one contact serves both gates, where the cell at 4f809f0 had a second contact for the mirror.
- Q1L's two N1 columns each reach the N1 line over a Metal2 bridge (x = 5.07 and 6.83 um), and Q2L's two N2 columns drop on Metal1 to the N2 line below the mirror.
- N2 runs above the rail on Metal1: from QPK under the mirror to x = 11.5 um at y = 3.00 to 3.16 um, then up to track 9 (3.70 to 3.86 um) and along it to a contact on a GatPoly branch that reaches the output inverter's gate under the output PMOS. Each of Q2's four drains is bridged on Metal2 to whichever part of the line lies above it: the first two (x = 7.86 and 11.18 um) to the low part, the last two (14.50 and 17.82 um) to track 9. The step up sits clear of the mirror's last column and, by a notch's width, of the last via on the low part (M1.b).
- Metal2 is used only for vertical bridges, the longest 1.9 um: SLEEP_B over the rail, Q1L's two N1 columns, Q2's four drains and Y over the rail.
- SLEEP, A and Y are Metal1 pins on track 2 (y = 0.84 um), each covering a Metal2 track. VREF, VDD and VSS are the rails.

Three planted faults, each a patch in ``tests/faults/`` that signoff applies to a copy, check that the sign-off sees what matters in this layout: QCS's gate moved from N1 to VDD (and with it the mirror's gates, which drop from the same contact) and the contact of the sleep switch's gate left out both fail lvs, and the pair drawn side by side (all of Q1's fingers, then Q2's) passes lvs and fails the geometry test. The patches were written again for the re-sized macro, with the same faults. ``tests/test_netcheck.py`` checks that the extracted netlist keeps the schematic's internal nets N1, N2, TAIL, CS and SLEEP_B, which the benches probe.

What extraction costs
^^^^^^^^^^^^^^^^^^^^^

This subsection describes the cell at 4f809f0, before the re-sizing, and its figures are that cell's. The DC rows hardly move after extraction. Gain and supply current are the same as on the schematic to every digit printed, because the extracted netlist adds capacitance, which DC does not see. The sleep current moves by a few per cent (0.0697 against 0.0715 nA at typ, 19.74 against 19.76 nA at hot fast), because the extracted netlist gives each device its drawn junction areas, which set the junction leakage. The delays grow, and four delay rows miss (``dmc_delay100_typ``, ``dmc_delay100_slow_hot``, ``dmc_delay50_offset_typ`` and ``dmc_delay50_offset_slow_hot``), as do the VREF range rows at typ and at slow, 125 C, which need every delay row to hold.

Most of it is the wiring on N2, the stage's high-impedance output. At typ and VDD/2 - 0.1 V the 100 mV rising and falling delays are 0.616 and 0.661 ns on the extracted netlist. We ran signoff's own deck of that condition (the run folder ``spec/rx_dmc_delay/typ_dvref_-0.1`` of the run at 450305d) in ngspice again on copies of its extracted netlist with capacitors taken out. The script that made the copies was a scratch script and was not kept.

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - 100 mV, rising / falling (ns)
     - 50 mV with the offset, rising / falling (ns)
   * - as extracted
     - 0.616 / 0.661
     - 1.522 / 1.664
   * - without the capacitors on N2
     - 0.512 / 0.458
     - 1.176 / 0.824
   * - without the capacitors on N1
     - 0.573 / 0.625
     - 1.433 / 1.646
   * - without the capacitors on TAIL
     - 0.605 / 0.639
     - 1.482 / 1.589
   * - without any wiring capacitor
     - 0.488 / 0.439
     - 1.143 / 0.895

N2 carries 4.40 fF of wiring: 1.80 fF to VDD (mostly the N well under its line), 1.05 fF to VREF, 0.57 fF to TAIL, 0.46 fF to N1 and the rest to VSS, A, Y and the sleep nets, summed from the extracted netlist's capacitors. N1 carries 6.34 fF, but its mirror and QCS gates are several times larger. The first layouts drew N2 on a line 0.18 um above the rail and reached the output gate with a Metal1 line between the NMOS Activ and the rail. That gave 7.1 fF on N2 and 0.79 ns at the condition above. Moving the line away from the rail, the GatPoly branch to the output gate and lower vias on the drains brought it to 4.40 fF and 0.661 ns. These layouts were not committed, and their figures come from ``signoff run`` on each of them. What is left is the line's length (QPK at the left end and Q2's last drain at the right end set it), the four bridges and the drains' own columns. The template allows no shorter N2 with one row of Q1 and Q2 fingers.

Meeting the four rows after extraction therefore needs more current in the stage or less capacitance on N2 than the sized schematic has. The same scratch method, with device widths scaled in the extracted netlist and its wiring left as it is, gives these figures for QCS and the mirror both 1.5 times as wide: 0.567 ns and 1.45 ns at typ, 1.05 ns and 2.95 ns at slow, 125 C, and 113 uA of hot fast supply current against 120 uA. These margins are thin, and wider devices change the floorplan and add wiring that this scaling leaves out. The cell at 4f809f0 kept the sizes of its schematic, and the study below takes up that route with the study's own bench runner in place of the scratch script.

Sizing and floorplan study
~~~~~~~~~~~~~~~~~~~~~~~~~~

The study judges every candidate with the same decks that signoff runs for the receiver's rows (``rx_dmc_dc``, ``rx_dmc_delay``, ``rx_dmc_sleep``, ``rx_dmc_wake``), at typ, slow 125 C, slow -40 C and hot fast, each with VREF at VDD/2 and VDD/2 +- 0.1 V. ``python3 -m flipcapture.study`` runs them on one netlist and writes the worst value of each row at each condition, the nominal trip point (``rx_dmc_dc``'s ``offset_mv``, Y's crossing of VDD/2 less VREF) and N2's wiring capacitance (the sum of the extracted netlist's capacitors on N2) to ``figures.csv``. On the netlist of the cell at 4f809f0 it gives signoff's own figures to every printed digit (for instance 0.6610636 ns for ``dmc_delay100_typ`` at typ and VDD/2 - 0.1 V). A candidate is one of:

- drawn: a macro built and extracted by ``signoff extract``;
- scaled: a copy of a drawn candidate's extracted netlist with some devices' widths multiplied (``--scale``) or lengths set (``--length``), with its wiring and junction areas left as drawn. These figures leave out the wiring that the wider devices would add, which for the chosen sizes was 0.41 fF more on N2 (D1 against A).

A candidate whose netlist cannot be read, or whose bench stops with an ngspice error, stops the runner with the cell, the candidate and the condition named, and no ``figures.csv`` is written; a delay that finds no crossing is written as a miss with no value, never as zero.

Three candidates were drawn: A, the cell at 4f809f0 (the floorplan described in What extraction costs); D1, the chosen floorplan with the output inverter at 0.4 um NMOS and 1.5 um PMOS, drawn in the working tree before f68c860 and never committed (its macro differed from f68c860's in those two sizes and in the output NMOS's Activ, from y = 1.42 um); and D2, the chosen cell, committed at f68c860. A and D2 are different floorplans: D2 moves the mirror right and doubles its length, gives QCS a third finger, feeds the mirror's gates from QCS's contact and runs N2 under the mirror.

Delays are the slower edge at the worst VREF of the condition, and the hot fast supply current is the greatest over the three VREF values; a figure in bold misses its row (0.6, 1.2 and 2.5 ns for delay100; 0.9, 1.8 and 3.5 ns for delay50; 1.5, 3.0 and 6.0 ns with the offset; 120 uA; a gain of at least 15). Every candidate is 43 sites wide, because the NMOS band is full in both floorplans.

.. list-table::
   :header-rows: 1

What the study shows:

- Widening QCS and the mirror together (B) is what meets the four delay rows; either alone (J, K) is not enough. It raises the stage current, and with it the hot fast supply current, from 83 to 113 uA against 120 uA.
- QCS runs in triode, and its current falls when its gate is shorter than 0.26 um (L, G, M): the kit's short low-voltage NMOS has a higher threshold, as the sleep-switch sizing found. A longer QCS (N, O) does not help either, so QCS gets a third finger at 0.26 um, which the NMOS band holds only if the pair's fingers are shortened.
- The pair at 0.45 um instead of 0.50 um (P) pays for QCS's third finger in width and costs little: the least typ gain goes from 17.0 to 16.5 against 15, and the pair's threshold mismatch grows by about 5 %.
- A stronger output NMOS (C, E, Q, D1) raises the inverter's threshold less than it lowers it: it pulls the trip point towards VREF and speeds the offset-loaded falling edge, but at A = VREF the inverter then sits nearer its switching point and draws more crowbar current, which the supply row counts. D1 missed the hot fast supply row by 0.45 uA (120.45 uA at VDD/2 + 0.1 V).
- D1c, the scaled copy of D1 with the output inverter at 0.3 um NMOS and 1.2 um PMOS, met every row, and D2 draws exactly that. The drawn D2 agrees with D1c to 0.03 fF of N2 wiring and within 1 % on every delay, because only the output PMOS's Activ changed between them.

D2 is the chosen cell. N2 carries 4.81 fF of wiring on it against 4.40 fF on A, because the low part of the N2 line now runs under a mirror twice as long. Three things set N2's length in this template: QPK sits at the left end because its gate is SLEEP_B, which rises on GatPoly from QSL's bar; the output inverter sits at the right end beyond the pair; and Q2's four drains are spread over the interleaved pair, 10 um from the first to the last. Moving QPK to the right end needs SLEEP_B across the cell, and the only free layer for that is Metal2 running along the cell, which would block the router's vertical Metal2 tracks. A fourth drawn candidate, E (``benches/study/rx_dmc_floorplan_e.patch``, against the macro of 8fa5ba3), tried to cut N2 to the span from Q2's first drain to the output inverter: QPK stands above Q2's first drain and takes SLEEP_B from a Metal1 line below the PMOS band, where N2's low line ran before, and the mirror moves right of QPK. Its mirror then needs its own GatPoly contact on the N1 line above the pair, and ``signoff extract`` stopped on E: "the layout does not match the schematic: 10 nets in the layout, 11 in the schematic; ... unmatched nets of the schematic: n1". The contact's GatPoly pad ends 0.135 um above the pair's Activ, inside the 0.18 um by which the PCell's gate fingers run past it, so where the pad meets a finger of Q2 it joins N1 to A, which is the merge that the extraction reports. The pair's gates stand 0.38 um apart, and a contact pad needs 0.66 um between gate ends, so no place on the N1 line over the pair serves; the mirror's contact has to sit left of the pair, as in D2, and the mirror with it. E has no figures in the table. The cell cannot be narrowed either, because the NMOS band holds devices from 0.24 um to 20.14 um of its 20.64 um.

The nominal trip point of each candidate, in mV (Y's crossing of VDD/2 less VREF), at each condition's VREF - VDD/2. S0 and S are the schematics of A and D2, run with ``--schematic``:

   * - Candidate
     - How it was made
     - Sites
     - N2 wiring (fF)
     - delay100, typ / slow 125 C / slow -40 C (ns)
     - delay50 (ns)
     - delay50 with offset (ns)
     - Hot fast supply (uA)
     - Least typ gain
     - Rows missed
   * - A
     - drawn, cell at 4f809f0
     - 43
     - 4.399
     - **0.661** / **1.24** / 1.99
     - 0.856 / 1.64 / 2.38
     - **1.66** / **3.46** / 4.24
     - 83.2
     - 16.8
     - delay100_slow_hot, delay100_typ, delay50_offset_slow_hot, delay50_offset_typ
   * - B
     - A scaled: QCS, Q1L, Q2L x1.5
     - 43 (A's)
     - 4.399
     - 0.567 / 1.05 / 1.67
     - 0.762 / 1.41 / 2
     - 1.45 / 2.95 / 3.65
     - 113
     - 17
     - none
   * - C
     - A scaled: XN x2
     - 43 (A's)
     - 4.399
     - **0.629** / 1.11 / 1.82
     - 0.882 / 1.57 / 2.15
     - **1.62** / 2.83 / 4.25
     - 95.4
     - 16.4
     - delay100_typ, delay50_offset_typ
   * - D
     - A scaled: QCS, Q1L, Q2L x1.5, XN x2
     - 43 (A's)
     - 4.399
     - 0.551 / 0.95 / 1.53
     - 0.783 / 1.36 / 1.81
     - 1.42 / 2.45 / 3.5
     - **125**
     - 16.6
     - supply_hotfast
   * - E
     - A scaled: XN x1.5
     - 43 (A's)
     - 4.399
     - **0.622** / 1.15 / 1.89
     - 0.869 / 1.54 / 2.24
     - **1.57** / 2.98 / 4.18
     - 88.9
     - 16.6
     - delay100_typ, delay50_offset_typ
   * - F
     - A scaled: QCS, Q1L, Q2L x1.5, XN x1.5, XP x1.2
     - 43 (A's)
     - 4.399
     - 0.55 / 1.01 / 1.66
     - 0.762 / 1.34 / 1.97
     - 1.4 / 2.75 / 3.52
     - 119
     - 16.9
     - none
   * - J
     - A scaled: Q1L, Q2L x1.5
     - 43 (A's)
     - 4.399
     - **0.606** / 1.13 / 1.84
     - 0.852 / 1.5 / 2.19
     - **1.54** / 2.94 / 3.98
     - 102
     - 16.9
     - delay100_typ, delay50_offset_typ
   * - K
     - A scaled: QCS x1.5
     - 43 (A's)
     - 4.399
     - **0.622** / 1.15 / 1.81
     - 0.809 / 1.55 / 2.16
     - **1.68** / **3.54** / 3.96
     - 90.5
     - 16.9
     - delay100_typ, delay50_offset_slow_hot, delay50_offset_typ
   * - L
     - A with QCS at L = 0.17 um
     - 43 (A's)
     - 4.399
     - **0.71** / **1.35** / **2.51**
     - **0.919** / 1.77 / 2.96
     - **1.7** / **3.52** / 5.53
     - 82.3
     - 16.7
     - delay100_slow_cold, delay100_slow_hot, delay100_typ, delay50_offset_slow_hot, delay50_offset_typ, delay50_typ
   * - G
     - J with QCS at L = 0.17 um
     - 43 (A's)
     - 4.399
     - **0.646** / **1.22** / 2.29
     - **0.905** / 1.6 / 2.69
     - **1.68** / **3.02** / 5.22
     - 102
     - 16.8
     - delay100_slow_hot, delay100_typ, delay50_offset_slow_hot, delay50_offset_typ, delay50_typ
   * - M
     - J with QCS at L = 0.2 um
     - 43 (A's)
     - 4.399
     - **0.624** / 1.17 / 2.06
     - 0.874 / 1.54 / 2.43
     - **1.6** / 2.98 / 4.57
     - 103
     - 16.8
     - delay100_typ, delay50_offset_typ
   * - N
     - J with QCS at L = 0.35 um
     - 43 (A's)
     - 4.399
     - **0.607** / 1.13 / 1.73
     - 0.858 / 1.51 / 2.06
     - **1.54** / 2.89 / 3.72
     - 100
     - 16.9
     - delay100_typ, delay50_offset_typ
   * - O
     - J with QCS at L = 0.5 um
     - 43 (A's)
     - 4.399
     - **0.637** / 1.15 / 1.69
     - **0.904** / 1.61 / 2.02
     - **1.63** / 2.87 / 3.66
     - 95.2
     - 16.9
     - delay100_typ, delay50_offset_typ, delay50_typ
   * - P
     - B with the pair at L = 0.45 um
     - 43 (A's)
     - 4.399
     - 0.569 / 1.05 / 1.77
     - 0.745 / 1.4 / 2.08
     - 1.47 / 2.97 / 3.79
     - 113
     - 16.5
     - none
   * - Q
     - P scaled: XN x1.3
     - 43 (A's)
     - 4.399
     - 0.545 / 1 / 1.71
     - 0.751 / 1.33 / 2.01
     - 1.37 / 2.7 / 3.59
     - 116
     - 16.4
     - none
   * - D1
     - drawn, uncommitted: the chosen floorplan with XN 0.4 um and XP 1.5 um
     - 43
     - 4.832
     - 0.56 / 1.04 / 1.84
     - 0.772 / 1.38 / 2.15
     - 1.41 / 2.79 / 3.83
     - **120**
     - 16.5
     - supply_hotfast
   * - D1c
     - D1 scaled: XN x0.75, XP x0.8
     - 43 (D1's)
     - 4.832
     - 0.567 / 1.06 / 1.82
     - 0.783 / 1.41 / 2.14
     - 1.42 / 2.87 / 3.88
     - 116
     - 16.5
     - none
   * - D2
     - drawn, chosen cell (f68c860)
     - 43
     - 4.808
     - 0.564 / 1.06 / 1.82
     - 0.781 / 1.4 / 2.13
     - 1.41 / 2.85 / 3.86
     - 116
     - 16.5
     - none

The trip point does not come from extraction: each schematic gives the same figure as its extracted netlist, because DC does not see the wiring. It is the output inverter's switching point against N2's level at balance. At A = VREF the stage is balanced, so N2 sits at N1, one PMOS source-gate voltage below VDD. On D2's extracted netlist at typ and VDD/2 that is 0.549 V, while an inverter of XN and XP's sizes switches at 0.645 V (both from an ngspice operating point and DC sweep at commit f68c860). N2 must therefore rise by 96 mV before Y crosses VDD/2, and with a stage gain of 18.2 that takes an input 5.3 mV below VREF; the sweep gives 5.4 mV. At slow 125 C with VREF = VDD/2 + 0.1 V the same numbers are 0.493 V against 0.593 V, 100 mV at a gain of 13.0, so 7.7 mV, against 8.0 mV measured. The planning schematic's trip point of 1.7 mV has the same cause on a smaller scale: its N1 sits at 0.585 V at typ and VDD/2, and its output inverter (0.74 um NMOS, 1.12 um PMOS, both 0.13 um long) switches at 0.606 V, 21 mV higher (the same operating point and sweep on ``benches/planning/rx_dmc_planning.sp``). The narrow output NMOS chosen during the schematic sizing to raise the gain (How the sizes were reached) raised the switching point: the output inverter of the cell at 4f809f0 (0.3 um NMOS, 1.5 um by 0.18 um PMOS) switches at 0.656 V at typ, against N1 at 0.542 V, by the same kind of run. Bringing the switching point down to N2's level needs a stronger output NMOS or a weaker output PMOS, and at A = VREF that inverter then sits nearer its switching point and draws more crowbar current, which the hot fast supply row counts. Four scaled copies of D2 show the trade (``python3 -m flipcapture.study --netlist build/extracted/rx_dmc_sl_1.spice --scale ...`` at 06320ed):

.. list-table::
   :header-rows: 1

   * - Copy of D2
     - Trip point, typ at VDD/2 (mV)
     - Trip point, slow 125 C at VDD/2 + 0.1 V (mV)
     - Hot fast supply (uA, at most 120)
     - Rows missed
   * - D2 as drawn (XN 0.3 um, XP 1.2 um)
     - -5.4
     - -8.0
     - 116.4
     - none
   * - XN x1.5, XP x1 (0.45 um, 1.2 um)
     - -4.3
     - -6.4
     - 122.5
     - dmc_supply_hotfast
   * - XN x1.5, XP x0.8 (0.45 um, 0.96 um)
     - -3.7
     - -5.6
     - 122.3
     - dmc_supply_hotfast
   * - XN x2, XP x0.8 (0.6 um, 0.96 um)
     - -2.7
     - -4.3
     - 128.9
     - dmc_supply_hotfast, dmc_delay50_offset_typ
   * - XN x2, XP x0.67 (0.6 um, 0.8 um)
     - -2.2
     - -3.6
     - 128.2
     - dmc_supply_hotfast, dmc_delay100_typ, dmc_delay50_offset_typ

Every step towards a centred trip point costs more hot fast supply current than the 3.6 uA that D2 has left, so the chosen cell keeps its trip point. The trip point adds to every common-mode case, so it stays in the common-mode offset, which misses at slow 125 C and VDD/2 + 0.1 V (20.5 mV against 10 mV, of which 8.0 mV is the trip point and the rest the fs case at 0.972 V with VREF held at 0.64 V).

The offset split of A, B, D1 and D2 at that condition (``python3 -m flipcapture.offset_split --corner slow --process ss --vdd 1.08 --temp 125 --dvref 0.1``), in mV:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Nominal trip point
     - Stick-low (fs, 0.972 V)
     - Common-mode
     - Total
     - Sensitivity
   * - A
     - -9.24
     - -29.5
     - 29.5
     - 48.29
     - 52
   * - B
     - -9.04
     - -24.31
     - 24.31
     - 42.64
     - 46
   * - D1
     - -7.70
     - -20.3
     - 20.3
     - 39.11
     - 43
   * - D2
     - -8.03
     - -20.5
     - 20.5
     - 39.62
     - 43

These are the three attempts that ``signoff/pending`` names for ``dmc_cm_offset_slow`` and ``dmc_total_offset_slow``, with D1 and D2 counted as one floorplan: the common-mode offset came down from 29.5 to 20.5 mV and the total from 48.3 to 39.6 mV, and both still miss. Sensitivity at slow now holds (43 mV against 50).

How the study's runs were made, from the repository root with PDK_ROOT set, at commit f68c860 with the study tool of the commit that adds this section. The first screening ran the same candidates with an earlier form of the tool, or with the lengths edited in a copy of the netlist, and its ``figures.csv`` files are identical to these. A's netlist came from a worktree of 4f809f0 (``git worktree add /tmp/wtA 4f809f0``, then ``make views`` there), and D1's from the working tree before f68c860 was committed:

    python3 -m flipcapture.study --candidate A --netlist /tmp/wtA/build/extracted/rx_dmc_sl_1.spice --out build/study_final/A
    python3 -m flipcapture.study --candidate B --netlist /tmp/wtA/build/extracted/rx_dmc_sl_1.spice --scale QCS=1.5,Q1L=1.5,Q2L=1.5 --out build/study_final/B
    python3 -m flipcapture.study --candidate P --netlist /tmp/wtA/build/extracted/rx_dmc_sl_1.spice --scale QCS=1.5,Q1L=1.5,Q2L=1.5 --length Q1=0.45,Q2=0.45 --out build/study_final/P
    python3 -m flipcapture.study --candidate D2 --netlist build/extracted/rx_dmc_sl_1.spice --out build/study_final/D2
    python3 -m flipcapture.study --candidate S --netlist cells/rx_dmc_sl_1/rx_dmc_sl_1.spice --schematic --out build/study_final/S

and the same for the other candidates with the scales and lengths of the table.

Figures on the schematic and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row with a deck bench is met after extraction by the re-sized cell. The extracted figures are signoff's, from the signoff run of ``bash .ci/run`` on a clean clone of main at 5c769d3, read from ``spec/values.csv``. The schematic figures come from the study runner on ``cells/rx_dmc_sl_1/rx_dmc_sl_1.spice`` at f68c860 (candidate S above), which runs the same decks. A delay is the slower of the rising and falling edges, and VREF is VDD/2 plus the offset in each column, so 0.5, 0.6 and 0.7 V at typ, 0.44, 0.54 and 0.64 V at slow and 0.56, 0.66 and 0.76 V at hot fast. Supply current is taken at A = VREF, and sleep current at the worst input across VREF +- 300 mV.

* - Row
     - Condition
     - Limit
     - Schematic, VDD/2 - 0.1 V
     - VDD/2
     - VDD/2 + 0.1 V
     - Extracted, VDD/2 - 0.1 V
     - VDD/2
     - VDD/2 + 0.1 V
   * - ``dmc_gain_typ``
     - typ
     - at least 15 V/V
     - 20.09
     - 18.24
     - 16.55
     - 20.09
     - 18.24
     - 16.55
   * - ``dmc_gain_slow``
     - slow, -40 C
     - at least 10 V/V
     - 26.01
     - 22.78
     - 20.09
     - 26.01
     - 22.78
     - 20.09
   * - ``dmc_gain_slow``
     - slow, 125 C
     - at least 10 V/V
     - 16.08
     - 14.46
     - 13.02
     - 16.08
     - 14.46
     - 13.02
   * - ``dmc_supply_typ``
     - typ
     - at most 60 uA
     - 46.35
     - 49.26
     - 50.53
     - 46.35
     - 49.26
     - 50.53
   * - ``dmc_supply_slow``
     - slow, -40 C
     - at most 60 uA
     - 9.537
     - 11.22
     - 11.74
     - 9.537
     - 11.22
     - 11.74
   * - ``dmc_supply_slow``
     - slow, 125 C
     - at most 60 uA
     - 23.38
     - 25.15
     - 25.97
     - 23.38
     - 25.15
     - 25.97
   * - ``dmc_supply_hotfast``
     - hot fast
     - at most 120 uA
     - 110.1
     - 114.2
     - 116.4
     - 110.1
     - 114.2
     - 116.4
   * - ``dmc_sleep_typ``
     - typ
     - at most 0.5 nA
     - 0.0634
     - 0.06556
     - 0.06791
     - 0.0616
     - 0.06386
     - 0.06625
   * - ``dmc_sleep_slow``
     - slow, -40 C
     - at most 5 nA
     - 0.00162
     - 0.001434
     - 0.001316
     - 0.001332
     - 0.001201
     - 0.001117
   * - ``dmc_sleep_slow``
     - slow, 125 C
     - at most 5 nA
     - 0.749
     - 0.7684
     - 0.7862
     - 0.7479
     - 0.7674
     - 0.7852
   * - ``dmc_sleep_hotfast``
     - hot fast
     - at most 30 nA
     - 17.26
     - 17.93
     - 18.57
     - 17.24
     - 17.91
     - 18.55
   * - ``dmc_delay100_typ``
     - typ
     - at most 0.6 ns
     - 0.4606
     - 0.4594
     - 0.4702
     - 0.5639
     - 0.5411
     - 0.546
   * - ``dmc_delay100_slow_hot``
     - slow, 125 C
     - at most 1.2 ns
     - 0.7878
     - 0.7847
     - 0.8056
     - 1.056
     - 0.9392
     - 0.9479
   * - ``dmc_delay100_slow_cold``
     - slow, -40 C
     - at most 2.5 ns
     - 1.12
     - 0.9622
     - 0.9661
     - 1.816
     - 1.332
     - 1.166
   * - ``dmc_delay50_typ``
     - typ
     - at most 0.9 ns
     - 0.6387
     - 0.6106
     - 0.602
     - 0.7805
     - 0.7422
     - 0.7248
   * - ``dmc_delay50_slow_hot``
     - slow, 125 C
     - at most 1.8 ns
     - 1.104
     - 1.048
     - 1.031
     - 1.403
     - 1.292
     - 1.256
   * - ``dmc_delay50_slow_cold``
     - slow, -40 C
     - at most 3.5 ns
     - 1.345
     - 1.259
     - 1.225
     - 2.135
     - 1.609
     - 1.54
   * - ``dmc_delay50_offset_typ``
     - typ
     - at most 1.5 ns
     - 1.122
     - 1.034
     - 0.986
     - 1.409
     - 1.287
     - 1.222
   * - ``dmc_delay50_offset_slow_hot``
     - slow, 125 C
     - at most 3.0 ns
     - 1.923
     - 1.746
     - 1.647
     - 2.85
     - 2.415
     - 2.062
   * - ``dmc_delay50_offset_slow_cold``
     - slow, -40 C
     - at most 6.0 ns
     - 2.799
     - 2.457
     - 2.337
     - 3.857
     - 3.197
     - 3.024
   * - ``dmc_wake_typ``
     - typ
     - at most 2 ns
     - 0.6404
     - 0.6353
     - 0.649
     - 0.743
     - 0.7302
     - 0.7402
   * - ``dmc_wake_slow_hot``
     - slow, 125 C
     - at most 4 ns
     - 1.052
     - 1.043
     - 1.069
     - 1.244
     - 1.22
     - 1.239
   * - ``dmc_wake_slow_cold``
     - slow, -40 C
     - at most 6 ns
     - 0.9972
     - 0.9508
     - 0.9636
     - 1.208
     - 1.137
     - 1.139

The rows of the offset split have no schematic figure here: the study runner runs only deck benches, and the offset split was not run on the re-sized schematic. After extraction, in mV at VDD/2 - 0.1 V, VDD/2 and VDD/2 + 0.1 V: sensitivity 23, 24 and 26 at typ, 19, 21 and 22 at slow -40 C and 27, 30 and 43 at slow 125 C (at most 50); common-mode offset 4.6, 5.4 and 6.7 at typ, 2.6, 3.4 and 4.2 at slow -40 C and 6.5, 8.5 and **20.5** at slow 125 C (at most 10); total offset 21.5, 22.6 and 24.1 at typ, 18.3, 19.4 and 20.5 at slow -40 C and 25.0, 27.3 and **39.6** at slow 125 C (at most 35). The two misses stay in ``signoff/pending``.

The window rows search only 120 mV either way in CI to keep the run short, so a figure of 120 is the search's limit. After extraction every row with a deck holds over the whole search at typ, slow 125 C and slow -40 C, so each window row reads 120 mV against its 100 mV. The offset rows are not part of that search, because their bench is a command and not a deck. The DC bench also reports, with no limit, the current at A = VREF +- 100 mV and the voltage across QCS; the figures of the following subsections up to Offset split and sensitivity were made on the schematic before the re-sizing, at the commits they name, except the offset budget, which was run again on the re-sized schematic.

Low end of the reference
~~~~~~~~~~~~~~~~~~~~~~~~

At the low end of the reference the NMOS pair loses gate-source voltage, and the review found that the planning schematic needs 16 ns for its 100 mV fall at slow, -40 C and VREF = 0.44 V. The kit's shortest NMOS has the highest threshold, and a longer pair is most of the cure. Lengthening only the planning schematic's pair from 0.13 um to 0.5 um raises its current there from 1.2 uA to 8.3 uA (``benches/planning/headroom_op.sp`` filled by ``benches/planning/fill.py`` with CORNER=ss VDD=1.08 TEMP=-40 VREF=0.44 FINGERS=8, and the same deck with the pair's l set to 0.5u, at commit ad192ab), and the sized cell draws 6.9 uA there, with its slower 100 mV edge at 1.19 ns against the 2.5 ns limit.

``flipcapture/vref_window.py`` steps VREF away from VDD/2 in 10 mV steps and runs the dc, delay, sleep and wake benches at each step, judging every row of that condition against its limit, until a row misses. The lowest VREF is the last step before the first miss. We ran it at each condition on the product schematic and on a bench-only variant with a PMOS pair in parallel with the NMOS pair (``benches/study/rx_dmc_pmos_pair.spice``), with ``python3 -m flipcapture.vref_window --corner typ --temp 25 --steps 30 --out build/study2/nmos_typ_25`` and the same for slow at 125 C and -40 C, adding ``--netlist benches/study/rx_dmc_pmos_pair.spice`` for the variant, at commit 22e70fd. The offset rows had no bench then and were not searched. The window search still leaves them out, because the offset bench is a command of its own rather than a deck.

.. list-table::
   :header-rows: 1

   * - Condition
     - VDD/2
     - Product, lowest VREF
     - First miss below it
     - Variant, lowest VREF
     - First miss below it
   * - typ
     - 0.60 V
     - 0.42 V
     - ``dmc_delay100_typ`` 0.602 ns
     - 0.53 V
     - ``dmc_delay100_typ`` 0.607 ns
   * - slow, 125 C
     - 0.54 V
     - 0.34 V
     - ``dmc_delay100_slow_hot`` 1.257 ns
     - 0.42 V
     - ``dmc_delay100_slow_hot`` 1.201 ns
   * - slow, -40 C
     - 0.54 V
     - 0.37 V
     - ``dmc_delay100_slow_cold`` 2.884 ns
     - 0.41 V
     - ``dmc_delay50_offset_slow_cold`` 7.84 ns

At the top end the product holds up to 0.81 V at typ (the gain falls to 14.9 at 0.82 V), 0.72 V at slow, 125 C (the offset-loaded delay reaches 3.13 ns at 0.73 V) and beyond 0.84 V at slow, -40 C, where the search stopped. Taken about each condition's own VDD/2, every condition holds from VDD/2 - 170 mV to VDD/2 + 180 mV, and that is the window we state for capture8's VREF (0.43 V to 0.78 V at typ, 0.37 V to 0.72 V at slow). Its offset-loaded 50 mV delay is slowest at the low edge of each condition's own window (1.39 ns at typ, 2.99 ns at slow, 125 C and 4.65 ns at slow, -40 C).

The variant reaches less far down at every condition. Its PMOS current can only leave through the NMOS pair, so the mirror diode starves as VREF falls, and its typ 100 mV delay misses at VDD/2 - 0.1 V (0.625 ns), which also narrows its typ window to 70 mV. It raises the gain everywhere and the typ sleep current about sevenfold (0.47 nA of 0.5 nA), mostly as gate current of the PMOS pair. ``benches/study/README.md`` has its devices and figures. The product cell therefore stays the circuit of the architecture.

Sleep current at hot fast
~~~~~~~~~~~~~~~~~~~~~~~~~

Asleep, both inverters have their input high, so their PMOS devices are off and leak, and the stage leaks from the park device through Q2, QCS and the sleep switch. The split comes from the operating point at A = VREF + 300 mV, which is the worst input of the sleep bench at hot fast, at typ and at slow, 125 C (at slow, -40 C the worst is 300 mV below VREF, with under 2 pA). It was made by ``signoff sim signoff/flipcapture.toml rx_dmc_sleep_split --schematic --corner hotfast --at dvref=-0.1,0,0.1`` at commit 22e70fd (mos_ff, 1.32 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Current from VDD (nA)
     - VREF 0.56 V
     - VREF 0.66 V
     - VREF 0.76 V
   * - Output inverter, XP
     - 6.91
     - 6.91
     - 6.91
   * - Park, XQPK, through Q2, QCS and XQSL
     - 10.89
     - 11.56
     - 12.21
   * - Sleep inverter, XSP
     - 0.34
     - 0.34
     - 0.34
   * - Mirror, XQ1L and XQ2L
     - 0.04
     - 0.03
     - 0.02
   * - Total drawn from VDD
     - 18.46
     - 19.12
     - 19.76

The limit is 30 nA. The devices' drain currents add up to 0.28 nA less than the total, which is the junction and gate current that a drain current leaves out. The sleep switch itself carries 10.8 to 12.1 nA, almost all of the park current. The planning schematic drew 35 to 38 nA here, and most of the saving is in the output PMOS, which is 0.18 um long instead of 0.13 um, and the sleep inverter's PMOS, which is 1 um long.

Offset budget
~~~~~~~~~~~~~

The offset budget is a hand calculation from the kit's mismatch model, made by ``python3 -m flipcapture.offset_budget --corner typ`` (and ``slow_hot``, ``slow_cold``) at commit 6840c32, on the re-sized schematic. The kit draws each device's mismatch on its own (``sg13g2_moslv_mod_mismatch.lib``), so a matched pair's difference has the square root of 2 times one device's sigma, and we take 3 sigma of that difference. The parameters are those of ``sg13g2_moslv_mismatch.lib``:

.. list-table::
   :header-rows: 1

   * - Term
     - sg13_lv_nmos
     - sg13_lv_pmos
     - One device's sigma
   * - Threshold (delvto_mm)
     - 3.9 mV um
     - 2.2 mV um
     - delvto_mm / sqrt(W L)
   * - Mobility (factuo_mm)
     - 0.005 um
     - 0.0033 um
     - factuo_mm / sqrt(W L), relative
   * - Width (dw_mm)
     - 4 nm
     - 4 nm
     - dw_mm / W, relative
   * - Length (dl_mm)
     - 2 nm
     - 2 nm
     - dl_mm / L, relative

For the pair (8 um by 0.45 um) one device's threshold sigma is 3.9 / sqrt(3.6) = 2.055 mV, so 3 sigma of the difference is 3 x 1.414 x 2.055 = 8.72 mV. For the loads (3 um by 0.5 um) it is 3 x 1.414 x 2.2 / sqrt(1.5) = 7.62 mV at the load, which reaches the input scaled by gm(load) / gm(pair). The conductance terms (mobility, width and length by root sum square, 0.52 % for one pair device and 0.50 % for one load) become a current mismatch, which reaches the input multiplied by Id / gm of the pair. The gm and Id values come from an ngspice operating point at A = VREF = VDD/2. Each term is taken in the sense that adds.

.. list-table::
   :header-rows: 1

   * - Term at the input (mV)
     - typ
     - slow, 125 C
     - slow, -40 C
   * - Pair threshold
     - 8.72
     - 8.72
     - 8.72
   * - Load threshold
     - 3.16 (x 0.415)
     - 3.78 (x 0.496)
     - 3.72 (x 0.488)
   * - Pair conductance
     - 1.39
     - 1.48
     - 0.78
   * - Load conductance
     - 1.34
     - 1.43
     - 0.75
   * - Threshold and conductance
     - 14.6
     - 15.4
     - 14.0

Before the re-sizing (pair 0.5 um long, loads 2 um) the same sums were 14.2, 15.2 and 13.9 mV.

The total-offset row allows 35 mV for this sum plus the common-mode offset, which has its own limit of 10 mV, so the budget leaves about 10 mV for the output inverter's mismatch against the stage and for anything the split finds beyond the calculation. The script leaves the inverter out. As a rough bound, XN alone (0.3 um by 0.13 um) has 3.9 / sqrt(0.039) = 19.7 mV of threshold sigma, so 3 sigma of a difference is about 84 mV at N2, or about 5 mV at the input after a stage gain of 16. The offset split on the extracted netlist replaces all of this with simulated figures, described below.

Cross-checks
~~~~~~~~~~~~

Three figures are checked against a second method in ``tests/test_receiver_cross.py``, which CI runs. The gain and sleep-current figures below were taken on the schematic before the re-sizing; the tests run on today's schematic.

- Gain. The DC slope dV(N2)/dA at the trip point is compared with an .ac run biased at that trip point (``benches/rx_dmc_gain_ac.sp``), within 10 %. At typ and VREF = VDD/2 the two give 18.620 and 18.625.
- Sleep current. At hot fast with A = VREF + 300 mV, the total from VDD is compared with the sum of the devices' drain currents from the same operating point (within 10 %, 19.48 against 19.76 nA), and with the worst point of the sleep bench's sweep (within 2 %). The first comparison only catches a device or an operating point that is missing from the split, because the two sides obey the same current law.
- Sleep settling. ``benches/rx_dmc_settle.sp`` finds the sleep bench's worst input with the same sweep, holds A there, lets the awake cell fall asleep in a gear transient and reports the time for the supply current to come within twice its DC sleep value and the current 20 ms after SLEEP rises. That end value is compared with ``rx_dmc_sleep``'s figure at the same condition, on the extracted netlist at typ, slow 125 C and slow -40 C with VREF = VDD/2, within 10 %. In the signoff run at 5c769d3 the end values are 0.06387, 0.7674 and 0.001225 nA against 0.06386, 0.7674 and 0.001201 nA. A second test stops the cold run after 200 us, when the current is still about four times its DC value, and checks that the deck then prints no settling time, so that ``make datasheet-check`` fails rather than reading a crossing on the way down.

Gear's error control needed tightening for the settling run: with the default tolerances the settling time at typ read 4.4 us with a 2 us largest step and 9.7 us with a 1 ns step. With ``trtol=1 reltol=1e-4 abstol=1e-15 chgtol=1e-18`` it reads 9.63 us with a 2 us or a 20 us largest step, against 9.63 and 9.70 us with 20 ns and 1 ns steps at the default tolerances (runs of the bench's deck at typ on the extracted netlist of f68c860).

The two datasheet benches have stretch rows in ``signoff/flipcapture.toml``, so that signoff runs them, and signoff only notes a stretch row whose run gave no value. ``make test`` therefore ends with ``make datasheet-check``, which reads every datasheet figure of the run and fails with the bench and condition named where one is missing. Run on a copy whose amplitude deck stopped 1.15 ns after the edge and whose settling run stopped after 200 us, signoff noted both rows as not measured and the check failed with "rx_dmc_amplitude at slow_dvref_0_temp_125: ngspice reported: Error: measure rise25 trig(TARG) : out of interval".

The delay-against-amplitude bench (``benches/rx_dmc_amplitude.sp``) gives the same 50 and 100 mV delays as ``rx_dmc_delay`` at VREF = VDD/2 to every printed digit, because both decks use the same drive; that is a check of the deck's wiring, not a second method. At slow -40 C its falling delay grows again above 100 mV (1.33 ns at 100 mV, 1.47 ns at 300 mV), while the rising delay keeps falling. We have not traced the cause; the datasheet shows the figures as simulated.

Offset split and sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``flipcapture/offset_split.py`` is the command of the ``rx_dmc_offset`` bench, which signoff runs on the extracted netlist at typ and at slow at both temperatures, each with VREF at VDD/2 and VDD/2 +- 0.1 V. Every run is a DC sweep of A from VREF - 300 mV to VREF + 300 mV in 1 mV steps, and the offset is read where Y rises through VDD/2.

- Common mode. The kit's MOS corner is moved to sf and fs and VDD by 10 % up and down, eight cases with the condition's own corner, and VREF is held at the condition's value while VDD moves, as the paper holds the ECL reference while its supplies move. The cases that put N2 highest and lowest at A = VREF are stick-high and stick-low.
- Threshold mismatch. A voltage source is placed in series with every finger's gate of Q2 (against Q1), Q2L (against Q1L), and the output inverter's XN and XP (against QCS and Q2L, the stage's own inverter-like pair). Each is 3 sigma of the pair's difference, which is the root sum of squares of the two devices' sigma from the kit's delvto term for their W and L, so 3 x sqrt(2) x sigma for a matched pair.
- Conductance mismatch. The widths of the same devices are scaled by 3 sigma of the relative difference, from the kit's factuo, dw and dl terms combined.

Each mismatch is first run alone to find the sign in which it raises the trip point. All four are then applied together in that pattern and in its negative, and the larger shift is the figure. Sensitivity applies the higher of the two common-mode cases and the raising patterns against a rising Y, and the others against a falling one, and finds the smallest whole-mV amplitude from which Y stays within 10 % of the rail.

The extracted netlist has one device per finger and the nets in lower case, so the bench finds each role by model, gate net and channel nets, never by instance name, and it stops with the missing role's name when one is absent. The single-device figures of this paragraph come from the signoff run of ``bash .ci/run`` on a clean clone of main at a4dee1b, before the re-sizing, and the hand budget from ``python3 -m flipcapture.offset_budget --corner typ`` at the same commit. At typ and VDD/2 the single runs agree with the hand budget above: Q2's threshold moves the trip point 8.26 mV (8.27 in the budget), Q2L's 3.53 (3.44), Q2's conductance 1.24 (1.16) and Q2L's 1.28 (1.35). ``tests/test_offset_split.py`` holds the four within 15 %, and the inverter adds 1.5 and 0.4 mV of threshold and 0.2 and 0.1 mV of conductance offset.

The figures of each condition, with the cases picked and the transfer curves, are in ``doc/datasheet.rst``, from the signoff run of ``bash .ci/run`` on a clean clone of main at 5c769d3. Common-mode offset misses at slow, 125 C and VDD/2 + 0.1 V (20.5 mV against 10 mV); at VDD/2 it is 8.5 mV. The nominal trip point is 8.0 mV of it, and the fs case at 0.972 V with VREF held at 0.64 V adds the rest (see Sizing and floorplan study). The total offset misses there too (39.6 mV against 35 mV), sensitivity holds at 43 mV, and every typ and slow -40 C row holds. Before the re-sizing these figures were 29.5 mV, 48.3 mV and 52 mV.

Output sense
~~~~~~~~~~~~

``flipcapture/sense.py`` drives A to VREF - 100 mV and VREF + 100 mV on the extracted netlist at typ and at slow at both temperatures, and fails unless Y is within 10 % of VSS and of VDD. Its planted fault ``tests/faults/signal_vref_swapped.patch`` gives Q1's fingers A and Q2's fingers VREF in the layout macro and the schematic together. lvs still passes on that copy, and the sense test fails.

The second method for the offset is a 10 mV source in series with Q2's gate, which moves the extracted netlist's trip point by -10.00 mV at typ and VDD/2 (a sweep of ``flipcapture.offset_split`` at a4dee1b; the test holds it within 20 %). Because A drives only Q2, the source is an exact shift of the input, so the check proves the source's placement and sign rather than any gain. The sleep current's second method compares the sleep bench with the greatest SLEEP-state leakage of the typ Liberty, which signoff's arcs check re-simulates (63.5 against 63.9 pA at f6066f8, held within 10 % by ``tests/test_characterise_cross.py``; doc/liberty.rst, Second methods).
