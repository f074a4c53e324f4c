Receivers
=========

rx_dmc_sl_1
-----------

rx_dmc_sl_1 is the double-mirror-compensated receiver of "Fast CMOS ECL Receivers With 100-mV Worst-Case Sensitivity" (Section III), sized for the kit's low-voltage devices. The input A drives Q2 on the N2 side of an NMOS pair and VREF drives Q1 on the diode side. N1 drives both the mirror load Q2L and the current source QCS, so a rise of A pulls N2 down through both, and the output inverter turns the low N2 into a high Y. Asleep, QSL opens the tail, QPK holds N2 at VDD and Y is low.

The schematic is ``cells/rx_dmc_sl_1/rx_dmc_sl_1.spice``. W is the total width over all fingers.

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
     - 0.50
     - 8
   * - XQ2
     - sg13_lv_nmos
     - N2, A, TAIL
     - 8.0
     - 0.50
     - 8
   * - XQ1L
     - sg13_lv_pmos
     - N1, N1, VDD
     - 2.0
     - 0.50
     - 2
   * - XQ2L
     - sg13_lv_pmos
     - N2, N1, VDD
     - 2.0
     - 0.50
     - 2
   * - XQCS
     - sg13_lv_nmos
     - TAIL, N1, CS
     - 2.0
     - 0.26
     - 2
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
     - 1.5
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

We started from the planning sizes with the changes that the design review asked for (pair length 0.26 um, loads of about 1 um) and moved one group of devices at a time, judging every row with ``signoff sim`` on the schematic after each move. The figures in this list come from those runs on intermediate schematics, which were not kept.

- The gain was the first row to miss. It falls as VREF rises, because TAIL follows VREF and leaves Q2 less drain-source voltage at the trip point (0.35 V at typ with VREF at 0.70 V, with the final sizes). Loads of 2 um by 0.5 um and a pair length of 0.4 um brought the worst typ gain from 12.7 to 15.3. A pair length of 0.5 um gives 16.6, at the cost of about 30 ps on the typ 100 mV delay, and its larger area cuts the pair's threshold mismatch by about a quarter against 0.26 um.
- A narrow output NMOS (0.3 um) raises the inverter's threshold, so N2 trips higher and Q2 keeps more drain voltage. That added about 0.3 to the gain.
- In the kit's low-voltage NMOS the shortest gate leaks least. QSL at 0.26 um leaked 48 nA at hot fast against 12 nA at 0.13 um, so QSL stays at 0.13 um. The PMOS behaves the other way round, which is why the sleep inverter's PMOS is 1 um long and the output PMOS 0.18 um.
- The output PMOS sets the rising edge of Y. At 1 um by 0.26 um it leaked 2.7 nA but missed the typ 100 mV delay (0.62 ns), and 1.5 um by 0.18 um is the compromise that holds both rows.

The pair is 8 fingers of 1 um at 0.5 um. Before the layout we estimated the NMOS band at about 30 sites (14.4 um); the layout below needs 43 sites.

Layout
~~~~~~

``cells/rx_dmc_sl_1/rx_dmc_sl_1.rb`` draws the cell on the row template from the kit's nmos and pmos PCells, with the sizes of the schematic. It is 43 sites wide (20.64 um). In the run of ``make test`` at commit 450305d signoff gives its area as 104.03 um2 (``rx_dmc_sl_1.area_um2``, about twice the kit's sg13g2_dfrbp_1 at 52.6 um2) and its wiring capacitance as 22.98 fF (``rx_dmc_sl_1.wiring_fF``). drc, abutment (with tap_1 in every flip), lvs, pex, lef and original pass, and so does the geometry test on ``build/gds/rx_dmc_sl_1.gds``.

- NMOS band, left to right: the sleep inverter's NMOS, QSL, QCS, the input pair and the output inverter's NMOS. The 1 um fingers have their Activ from y = 0.82 to 1.82 um and the 0.3 um devices from 1.52 to 1.82 um.
- PMOS band: the sleep inverter's PMOS (one GatPoly with its NMOS carries SLEEP), QPK (sharing that PMOS's VDD column), the mirror Q1L and Q2L (sharing their middle VDD column, above QCS and the pair's first fingers) and the output PMOS (one GatPoly with the output NMOS).
- The input pair: each drain-sharing finger pair is one PCell with two fingers, and the eight PCells abut on their source columns, Q1 Q2 Q1 Q2 ..., so one Activ strip carries the 16 fingers as Q1 Q1 Q2 Q2 ... with a TAIL diffusion at every change of device. Each of Q1's fingers runs up on GatPoly to its own contact inside the VREF rail. Q2's fingers run down to a GatPoly bar under the TAIL line, which is contacted to A beyond the pair's right end.
- Below the NMOS Activ, TAIL runs on Metal1 from QCS across the pair (y = 0.44 to 0.64 um). Between the NMOS Activ and the rail three Metal1 lines share y = 2.00 to 2.21 um: SLEEP_B from the sleep inverter to a contact on QSL's gate bar, CS from QSL's middle column to QCS's, and N1 from a contact on QCS's gate bar across Q1's four drains. QSL's gate bar rises on GatPoly under the rail to QPK's gate, and the mirror's gate bar drops on GatPoly to its own contact on the N1 line.
- N2 runs above the rail on Metal1: from QPK past the mirror to Q2's first drain at y = 3.00 to 3.16 um, then on track 9 (3.70 to 3.86 um) to a contact on a GatPoly branch that reaches the output inverter's gate under the output PMOS.
- Metal2 is used only for vertical bridges, the longest 2.4 um: SLEEP_B over the rail, N1 from Q1L's drain down to the N1 line, N2 from the top of each of Q2's four drains up to the N2 line, and Y over the rail.
- SLEEP, A and Y are Metal1 pins on track 2 (y = 0.84 um), each covering a Metal2 track. VREF, VDD and VSS are the rails.

Three planted faults, each a patch in ``tests/faults/`` that signoff applies to a copy, check that the sign-off sees what matters in this layout: QCS's gate moved from N1 to VDD and the contact of the sleep switch's gate left out both fail lvs, and the pair drawn side by side (all of Q1's fingers, then Q2's) passes lvs and fails the geometry test. ``tests/test_netcheck.py`` checks that the extracted netlist keeps the schematic's internal nets N1, N2, TAIL, CS and SLEEP_B, which the benches probe.

What extraction costs
^^^^^^^^^^^^^^^^^^^^^

The DC rows hardly move after extraction. Gain and supply current are the same as on the schematic to every digit printed, because the extracted netlist adds capacitance, which DC does not see. The sleep current moves by a few per cent (0.0697 against 0.0715 nA at typ, 19.74 against 19.76 nA at hot fast), because the extracted netlist gives each device its drawn junction areas, which set the junction leakage. The delays grow, and four delay rows miss (``dmc_delay100_typ``, ``dmc_delay100_slow_hot``, ``dmc_delay50_offset_typ`` and ``dmc_delay50_offset_slow_hot``), as do the VREF range rows at typ and at slow, 125 C, which need every delay row to hold.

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

Meeting the four rows after extraction therefore needs more current in the stage or less capacitance on N2 than the sized schematic has. The same scratch method, with device widths scaled in the extracted netlist and its wiring left as it is, gives these figures for QCS and the mirror both 1.5 times as wide: 0.567 ns and 1.45 ns at typ, 1.05 ns and 2.95 ns at slow, 125 C, and 113 uA of hot fast supply current against 120 uA. These margins are thin, and wider devices change the floorplan and add wiring that this scaling leaves out. The cell keeps the sizes of its schematic, and the four rows stay in ``signoff/pending`` with both figures.

Figures on the schematic and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row with a bench is met on the schematic, and after extraction the delay rows at typ and at slow, 125 C miss (see Layout below). The schematic figures are signoff's, from ``signoff run signoff/flipcapture.toml`` (through ``bash .ci/run``) at commit ad192ab, when the cell had no layout and signoff judged its schematic. The extracted figures come from ``make test`` at commit 450305d, where signoff judges the netlist that ``signoff extract`` writes from the layout. Both are read from ``spec/values.csv``. A delay is the slower of the rising and falling edges, and VREF is VDD/2 plus the offset in each column, so 0.5, 0.6 and 0.7 V at typ, 0.44, 0.54 and 0.64 V at slow and 0.56, 0.66 and 0.76 V at hot fast. Supply current is taken at A = VREF, and sleep current at the worst input across VREF +- 300 mV.

.. list-table::
   :header-rows: 2

   * - Row
     - Condition
     - Limit
     - Schematic
     -
     -
     - Extracted
     -
     -
   * -
     -
     -
     - VDD/2 - 0.1 V
     - VDD/2
     - VDD/2 + 0.1 V
     - VDD/2 - 0.1 V
     - VDD/2
     - VDD/2 + 0.1 V
   * - ``dmc_gain_typ``
     - typ
     - at least 15 V/V
     - 20.6
     - 18.6
     - 16.8
     - 20.6
     - 18.6
     - 16.8
   * - ``dmc_gain_slow``
     - slow, -40 C
     - at least 10 V/V
     - 27.1
     - 23.7
     - 20.8
     - 27.1
     - 23.7
     - 20.8
   * - ``dmc_gain_slow``
     - slow, 125 C
     - at least 10 V/V
     - 16.4
     - 14.7
     - 13.2
     - 16.4
     - 14.7
     - 13.2
   * - ``dmc_supply_typ``
     - typ
     - at most 60 uA
     - 33.1
     - 34.4
     - 35.1
     - 33.1
     - 34.4
     - 35.1
   * - ``dmc_supply_slow``
     - slow, -40 C
     - at most 60 uA
     - 6.91
     - 7.69
     - 8.02
     - 6.91
     - 7.69
     - 8.02
   * - ``dmc_supply_slow``
     - slow, 125 C
     - at most 60 uA
     - 16.7
     - 17.6
     - 18
     - 16.7
     - 17.6
     - 18
   * - ``dmc_sleep_typ``
     - typ
     - at most 0.5 nA
     - 0.067
     - 0.0691
     - 0.0715
     - 0.0651
     - 0.0673
     - 0.0697
   * - ``dmc_sleep_slow``
     - slow, -40 C
     - at most 5 nA
     - 0.00165
     - 0.00147
     - 0.00135
     - 0.00135
     - 0.00122
     - 0.00114
   * - ``dmc_sleep_slow``
     - slow, 125 C
     - at most 5 nA
     - 0.844
     - 0.864
     - 0.881
     - 0.843
     - 0.863
     - 0.88
   * - ``dmc_delay100_typ``
     - typ
     - at most 0.6 ns
     - 0.519
     - 0.513
     - 0.521
     - 0.661
     - 0.604
     - 0.605
   * - ``dmc_delay100_slow_hot``
     - slow, 125 C
     - at most 1.2 ns
     - 0.896
     - 0.885
     - 0.9
     - 1.24
     - 1.06
     - 1.06
   * - ``dmc_delay100_slow_cold``
     - slow, -40 C
     - at most 2.5 ns
     - 1.19
     - 1.13
     - 1.13
     - 1.99
     - 1.49
     - 1.35
   * - ``dmc_delay50_typ``
     - typ
     - at most 0.9 ns
     - 0.705
     - 0.678
     - 0.665
     - 0.856
     - 0.819
     - 0.799
   * - ``dmc_delay50_slow_hot``
     - slow, 125 C
     - at most 1.8 ns
     - 1.23
     - 1.18
     - 1.15
     - 1.64
     - 1.44
     - 1.4
   * - ``dmc_delay50_slow_cold``
     - slow, -40 C
     - at most 3.5 ns
     - 1.56
     - 1.47
     - 1.43
     - 2.38
     - 1.83
     - 1.77
   * - ``dmc_delay50_offset_typ``
     - typ
     - at most 1.5 ns
     - 1.23
     - 1.14
     - 1.09
     - 1.66
     - 1.41
     - 1.34
   * - ``dmc_delay50_offset_slow_hot``
     - slow, 125 C
     - at most 3 ns
     - 2.31
     - 1.95
     - 1.83
     - 3.46
     - 2.89
     - 2.45
   * - ``dmc_delay50_offset_slow_cold``
     - slow, -40 C
     - at most 6 ns
     - 3.19
     - 2.88
     - 2.73
     - 4.24
     - 3.69
     - 3.48
   * - ``dmc_wake_typ``
     - typ
     - at most 2 ns
     - 0.653
     - 0.647
     - 0.66
     - 0.757
     - 0.743
     - 0.752
   * - ``dmc_wake_slow_hot``
     - slow, 125 C
     - at most 4 ns
     - 1.08
     - 1.07
     - 1.09
     - 1.28
     - 1.25
     - 1.27
   * - ``dmc_wake_slow_cold``
     - slow, -40 C
     - at most 6 ns
     - 1.06
     - 1.01
     - 1.02
     - 1.28
     - 1.21
     - 1.2
   * - ``dmc_supply_hotfast``
     - hot fast
     - at most 120 uA
     - 80.5
     - 82.2
     - 83.2
     - 80.5
     - 82.2
     - 83.2
   * - ``dmc_sleep_hotfast``
     - hot fast
     - at most 30 nA
     - 18.5
     - 19.1
     - 19.8
     - 18.4
     - 19.1
     - 19.7
   * - ``dmc_vref_range_typ``
     - typ
     - at least 100 mV
     -
     - 120 (searched to 120 mV)
     -
     -
     - no value (dmc_delay100_typ misses at VDD/2)
     -
   * - ``dmc_vref_range_slow``
     - slow, -40 C
     - at least 100 mV
     -
     - 120 (searched to 120 mV)
     -
     -
     - 120 (searched to 120 mV)
     -
   * - ``dmc_vref_range_slow``
     - slow, 125 C
     - at least 100 mV
     -
     - 120 (searched to 120 mV)
     -
     -
     - 10
     -

The window rows search only 120 mV either way in CI to keep the run short, so a figure of 120 is the search's limit. After extraction the typ search has no value, because dmc_delay100_typ already misses at VDD/2 (0.604 ns), and at slow, 125 C the window is 10 mV, where dmc_delay50_offset_slow_hot reaches 3.01 ns at VDD/2 - 20 mV. The study below was run on the schematic and searches 300 mV. The DC bench also reports, with no limit, the current at A = VREF +- 100 mV and the voltage across QCS. At typ and VDD/2 the supply current is 23.1 uA at VREF - 100 mV, 34.4 uA at VREF and 31.4 uA at VREF + 100 mV, and QCS has 216 mV across it.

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

The offset budget is a hand calculation from the kit's mismatch model, made by ``python3 -m flipcapture.offset_budget --corner typ`` (and ``slow_hot``, ``slow_cold``) at commit 22e70fd. The kit draws each device's mismatch on its own (``sg13g2_moslv_mod_mismatch.lib``), so a matched pair's difference has the square root of 2 times one device's sigma, and we take 3 sigma of that difference. The parameters are those of ``sg13g2_moslv_mismatch.lib``:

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

For the pair (8 um by 0.5 um) one device's threshold sigma is 3.9 / sqrt(4) = 1.95 mV, so 3 sigma of the difference is 3 x 1.414 x 1.95 = 8.27 mV. For the loads (2 um by 0.5 um) it is 3 x 1.414 x 2.2 = 9.33 mV at the load, which reaches the input scaled by gm(load) / gm(pair). The conductance terms (mobility, width and length by root sum square, 0.47 % for one pair device and 0.56 % for one load) become a current mismatch, which reaches the input multiplied by Id / gm of the pair. The gm and Id values come from an ngspice operating point at A = VREF = VDD/2. Each term is taken in the sense that adds.

.. list-table::
   :header-rows: 1

   * - Term at the input (mV)
     - typ
     - slow, 125 C
     - slow, -40 C
   * - Pair threshold
     - 8.27
     - 8.27
     - 8.27
   * - Load threshold
     - 3.44 (x 0.368)
     - 4.20 (x 0.450)
     - 4.16 (x 0.446)
   * - Pair conductance
     - 1.16
     - 1.25
     - 0.66
   * - Load conductance
     - 1.35
     - 1.47
     - 0.77
   * - Threshold and conductance
     - 14.2
     - 15.2
     - 13.9

The total-offset row allows 35 mV for this sum plus the common-mode offset, which has its own limit of 10 mV, so the budget leaves about 10 mV for the output inverter's mismatch against the stage and for anything the split finds beyond the calculation. The script leaves the inverter out. As a rough bound, XN alone (0.3 um by 0.13 um) has 3.9 / sqrt(0.039) = 19.7 mV of threshold sigma, so 3 sigma of a difference is about 84 mV at N2, or about 5 mV at the input after a stage gain of 16. The offset split on the extracted netlist replaces all of this with simulated figures, described below.

Cross-checks
~~~~~~~~~~~~

Two figures are checked against a second method in ``tests/test_receiver_cross.py``, which CI runs.

- Gain. The DC slope dV(N2)/dA at the trip point is compared with an .ac run biased at that trip point (``benches/rx_dmc_gain_ac.sp``), within 10 %. At typ and VREF = VDD/2 the two give 18.620 and 18.625.
- Sleep current. At hot fast with A = VREF + 300 mV, the total from VDD is compared with the sum of the devices' drain currents from the same operating point (within 10 %, 19.48 against 19.76 nA), and with the worst point of the sleep bench's sweep (within 2 %). The first comparison only catches a device or an operating point that is missing from the split, because the two sides obey the same current law.

Offset split and sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``flipcapture/offset_split.py`` is the command of the ``rx_dmc_offset`` bench, which signoff runs on the extracted netlist at typ and at slow at both temperatures, each with VREF at VDD/2 and VDD/2 +- 0.1 V. Every run is a DC sweep of A from VREF - 300 mV to VREF + 300 mV in 1 mV steps, and the offset is read where Y rises through VDD/2.

- Common mode. The kit's MOS corner is moved to sf and fs and VDD by 10 % up and down, eight cases with the condition's own corner, and VREF is held at the condition's value while VDD moves, as the paper holds the ECL reference while its supplies move. The cases that put N2 highest and lowest at A = VREF are stick-high and stick-low.
- Threshold mismatch. A voltage source is placed in series with every finger's gate of Q2 (against Q1), Q2L (against Q1L), and the output inverter's XN and XP (against QCS and Q2L, the stage's own inverter-like pair). Each is 3 sigma of the pair's difference, which is the root sum of squares of the two devices' sigma from the kit's delvto term for their W and L, so 3 x sqrt(2) x sigma for a matched pair.
- Conductance mismatch. The widths of the same devices are scaled by 3 sigma of the relative difference, from the kit's factuo, dw and dl terms combined.

Each mismatch is first run alone to find the sign in which it raises the trip point. All four are then applied together in that pattern and in its negative, and the larger shift is the figure. Sensitivity applies the higher of the two common-mode cases and the raising patterns against a rising Y, and the others against a falling one, and finds the smallest whole-mV amplitude from which Y stays within 10 % of the rail.

The extracted netlist has one device per finger and the nets in lower case, so the bench finds each role by model, gate net and channel nets, never by instance name, and it stops with the missing role's name when one is absent. The figures of this section come from the signoff run of ``bash .ci/run`` on a clean clone of main at a4dee1b, and the hand budget from ``python3 -m flipcapture.offset_budget --corner typ`` at the same commit. At typ and VDD/2 the single runs agree with the hand budget above: Q2's threshold moves the trip point 8.26 mV (8.27 in the budget), Q2L's 3.53 (3.44), Q2's conductance 1.24 (1.16) and Q2L's 1.28 (1.35). ``tests/test_offset_split.py`` holds the four within 15 %, and the inverter adds 1.5 and 0.4 mV of threshold and 0.2 and 0.1 mV of conductance offset.

The figures of each condition, with the cases picked and the transfer curves, are in ``doc/datasheet.rst``. Common-mode offset misses at slow, 125 C (29.5 mV at VDD/2 + 0.1 V and 10.4 mV at VDD/2). Most of it is the nominal trip point, 7.8 mV below VREF at VDD/2 and 9.2 mV at VDD/2 + 0.1 V, and the fs case at 0.972 V with VREF held at 0.64 V adds the rest. The total offset and the sensitivity miss there too (48.3 mV and 52 mV), and every typ and slow -40 C row holds.

Output sense
~~~~~~~~~~~~

``flipcapture/sense.py`` drives A to VREF - 100 mV and VREF + 100 mV on the extracted netlist at typ and at slow at both temperatures, and fails unless Y is within 10 % of VSS and of VDD. Its planted fault ``tests/faults/signal_vref_swapped.patch`` gives Q1's fingers A and Q2's fingers VREF in the layout macro and the schematic together. lvs still passes on that copy, and the sense test fails.

The second method for the offset is a 10 mV source in series with Q2's gate, which moves the extracted netlist's trip point by -10.00 mV at typ and VDD/2 (a sweep of ``flipcapture.offset_split`` at a4dee1b; the test holds it within 20 %). Because A drives only Q2, the source is an exact shift of the input, so the check proves the source's placement and sign rather than any gain. The sleep current's second method, against signoff's leakage figure for the SLEEP state, waits for the Liberty view, because the arcs check gives that figure only then. It stays in ``signoff/pending``.
