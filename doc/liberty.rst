Liberty and Verilog views
=========================

The library's timing and power views are written by ``flipcapture.characterise`` from the netlists that ``signoff extract`` writes, so that the Liberty describes the same netlist that signoff simulates again. ``make lib`` writes both corners in one run, spread over every core that the process may use, with one ngspice thread and one run folder per job under ``build/characterise``. The jobs and their order are fixed, so every machine writes the same file. ``make lib-commit`` copies the result into ``lib/``, and signoff's rebuilt check holds the committed copy to a fresh build.

.. list-table::
   :header-rows: 1

   * - File
     - Process
     - VDD
     - Temperature
   * - ``lib/flipcapture_typ_1p20V_25C.lib``
     - tt
     - 1.20 V
     - 25 C
   * - ``lib/flipcapture_slow_1p08V_125C.lib``
     - ss
     - 1.08 V
     - 125 C

The corners come from ``signoff/flipcapture.limits.toml``. The hot fast corner serves the receiver benches only and has no Liberty, and the cold corner comes after capture8.

The characteriser is built in layers, listed below from the bottom up. A module imports only the layers below it and the plain helpers (``library``, ``logic``, ``ngspice`` and ``spice``), which ``tests/test_layers.py`` checks. Every ``.option`` and ``tran`` card of the characteriser is written by ``engine.py``, so a run setting is changed there alone.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``flipcapture/engine.py``
     - Corners, deck text, run settings, the ngspice call, and the reading of the printed values and supply waveforms
   * - ``flipcapture/energy.py``
     - The energy integral of one event, and the energy tables of a cell
   * - ``flipcapture/combinational.py``
     - The logic cells and the receiver
   * - ``flipcapture/sequential.py``
     - The flip-flops' arcs, capacitance, energy and leakage
   * - ``flipcapture/constraints.py``
     - The flip-flops' setup, hold, recovery, removal and pulse-width search
   * - ``flipcapture/liberty.py``
     - The Liberty text and the checks on it once read back
   * - ``flipcapture/characterise.py``
     - The command, which characterises each cell and writes one file per corner

How a table point is measured
-----------------------------

Every arc comes from the cell's function in ``flipcapture/library.py``. For each input that the function depends on, the side states are the assignments of the other inputs under which that input moves the output. Each table point is simulated in every side state, and the slowest one is written, as signoff expects. For rx_dmc_sl_1 this gives A to Y with SLEEP low (positive unate) and SLEEP to Y with A high (negative unate). The inverters have one negative unate arc from A to Y and buf_2 one positive unate arc from A to X, each with no side state. The characteriser stops on a signal output with no function and on an input that moves no output, because either would leave an arc out.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Input and output delay thresholds
     - 50 % of the pin's swing
   * - Slew thresholds
     - 20 % and 80 %, so a straight ramp lasts the slew divided by 0.6
   * - Input slews (index_1)
     - 0.01, 0.03, 0.06, 0.1, 0.2, 0.4 and 1 ns
   * - Output loads (index_2)
     - 1, 4, 10, 20 and 40 fF, and max_capacitance is 40 fF
   * - A's levels
     - VDD/2 - 100 mV and VDD/2 + 100 mV, with VREF biased at VDD/2, as signoff drives it
   * - Other inputs
     - rail to rail
   * - Start of an edge
     - 0.2 ns after the DC point at the input's starting level
   * - Simulation
     - the run engine's settings (Run settings, below), fine over 3 ns after the edge for the logic cells, 4 ns for the flip-flops and 12 ns for rx_dmc_sl_1, and as long again on the coarse step

The SLEEP to Y rising arc (wake-up) is the exception. The cell starts awake at its DC point with A high, SLEEP rises at 1 ns, stays high for 10 ns, which is the shortest sleep of the datasheet, and then falls with the table's slew. The arc is never taken from the DC sleep point, because N1 creeps towards VDD for microseconds and the wake-up depends on where it starts. signoff re-simulates this arc from its own DC sleep points, and at the point it chose it found 753.8 to 761.5 ps at typ against the table's 755.7 ps, and 1144 to 1171 ps at slow against 1163 ps. At both corners the table's figure after a 10 ns sleep lies inside signoff's range from the DC sleep points.

Before each edge the output must sit within 10 % of VDD of the rail it starts from, and every measure must find its crossing. A run that stops with an error, a measure with no crossing or a printed figure that cannot be read stops the characteriser with the cell, arc, corner and table point named. The Liberty text is read back with liberty-parser. It must hold every arc of each function with its four tables, and no other arc, and only a complete file replaces the previous one.

Pin capacitance is the charge drawn through the pin's source over its swing, from the start of the edge to 2 ns after it ends, at the middle slew (0.1 ns) and load (10 fF). It is taken in every side state and on both edges, and the greatest is written. For A that is the awake state, where the pair's drain swings with a gain of about 18 and multiplies its gate-drain capacitance: 50.0 fF at typ against 13.8 fF asleep. A timer should see the larger value, because A is only timed while the receiver is awake.

Leakage is the power drawn from every source (VDD, VREF and the inputs) at the DC point of each input combination, in pW. The awake states of the receiver carry its bias current, so their figures are tens of microwatts. tiehilo has no inputs, so its one state is written as ``cell_leakage_power`` alone, with no ``leakage_power`` group, as in the kit's tie cells. Its outputs have the functions "1" and "0" and no timing. tap_1 and the fillers have area and power pins only, because they hold no device. The characteriser fails if the netlist of a cell with no function holds a transistor, diode or bipolar, or a resistor between two of its ports. The resistors that the extractor adds from a filler's untied substrate and well to ground are no device.

Switching energy
----------------

Every arc carries ``rise_power`` and ``fall_power`` tables on its delay grid (``energy_template_7x5``), in pJ, under its output pin. They come from the same transients as the delays. After each load's run ngspice writes the current of the VDD source and the outputs' voltages with ``wrdata``, and after the last run the deck takes the operating point at the sources' dc levels, which are the final state's, for the final state's DC current. ``flipcapture/energy.py`` integrates the supply current from the start of the input edge until the window closes, and takes off the DC current over the window and, on a rising output, the load's C VDD^2. The whole event counts, so a flip-flop's clock inverter, master and slave are billed to the clock's arc even though they switch before Q moves (design review R19).

A window closes on charge, not on a fixed time. It closes once every output is within 1 % of the supply of its final level and the current above the DC level has fallen below 0.1 % of its peak, and the run must stay so over its last tenth. Subthreshold tails take microseconds to reach the leakage itself (2.76 us for sg13g2_dfrbp_1 at typ to come within 1 % of 0.45 nA), but they hold little charge, so the charge left after the window is measured once an arc and corner instead. A run at the middle slew and lightest load goes on for 5 us on the coarse step, and the characteriser stops if the charge above the DC level after the window is 1 % or more of the charge moved within it. In the characterisation of this section's commit the largest share was 0.44 % (dfrbp_1's RESET_B to Q at typ, a window of 0.67 ns), so RESET_B's edges no longer need runs of their own. The run also fails where the supply gives less charge over the window than the load alone takes on a rising output.

Each point of the two tables holds half of the rise and fall events together. The switching input's own edge pushes charge through the gate overlaps into VDD on one edge and takes it back on the other, so the falling event of an inverter on its own comes out below zero. The receiver's stage draws more in one input state than the other, so its rising A event alone is negative. The pair is what a net that toggles draws, and it is what signoff's arcs check compares. A pair below zero, a failed run and a figure that cannot be read stop the characteriser with the cell, arc, corner and point named. Where an arc has one edge only, the clear of a flip-flop, that event is written alone and must not be negative.

An input whose edge moves no output carries a passive table by its input slew, under the ``when`` state it was measured in, with the outputs at the lightest load. The receiver has one for SLEEP with A low. After SLEEP rises the stage's nodes drift on subthreshold current, and 14 % of the event's charge comes more than 20 ns after the edge, so SLEEP's edges do not close on charge. They run for a stated window with the grid over their first 20 ns and the coarse step after it, up to a thousandth of the window (``.option chgtol=1e-18`` follows the picoamp tail). The windows were measured once a corner with a 2 ms run of the passive SLEEP rise at the fastest slew and lightest load on the extracted netlist of 3b7e0eb: at typ 0.95 % of the charge comes after 30 us and none after 100 us, and at slow 0.12 % after 10 us and 0.02 % after 30 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - SLEEP window
     - Charge after it, from a run ten windows long
   * - typ
     - 100 us
     - 0.09 % (SLEEP to Y rising, the characterisation of this section's commit)
   * - slow
     - 30 us
     - under 0.1 %

The wake edge of these energy runs starts from a settled sleep, the DC point with SLEEP high, so that the pair of edges is the energy of a sleep that has fully entered. The SLEEP to Y timing arc still starts after the 10 ns held sleep. The pair of A's edges while asleep is zero within what a window this long resolves (-0.04 fJ at slow), so that table is left out, and signoff/pending lists it. signoff's arcs check passes the receiver's SLEEP energies, but the figures it prints from its own runs were lower than ours by a factor of 1.46 to 1.57 in the clean-clone CI of a00c2c5. We take the difference to be the sleep transition's slow tail, which our window holds, but we have not read how signoff sets its window, so signoff/pending carries it as a tool row.

A flip-flop's clock and clear arcs get their energy from the same runs as their delays, which start at the timed edge of the scenario described under Flip-flops below. The operating point after the runs holds the storage nodes at the final state by a nodeset, which cannot pick the transient's own starting state because the clear is asserted at the start of every scenario. The clear arcs have one edge each (Q falls, Q_N rises), so their events are written alone. The passive tables are CLK with the next state equal to the stored value, under both stored values (``!D&RESET_B&!Q`` and ``D&RESET_B&Q`` for dfrbp_1), each data pin with CLK low under the first levels of the other data pins that let it steer the master (D with SE and SI low, SI with SE high, SE with D low and SI high), and RESET_B with CLK and D low while Q is already 0.

Run settings
------------

A run's cost is set by its time points. ngspice caps its step at the print step, so the characteriser no longer prints finely. Every deck integrates with gear under truncation-error control (``.option method=gear trtol=1 reltol=1e-5``), and a dummy PWL source (``vgrid``) puts a breakpoint every 50 ps over the measured edges, from the input edge to the end of the cell's timing window. ngspice lands on each breakpoint and restarts its step small after it. Outside the grid the step may grow to 10 ns, or to a thousandth of a long run. A constraint trial's grid starts where Q is first watched, so its reset release and preload pulse run on the coarse step. Gear matters for energy, because trapezoidal integration rings by about 0.6 uA on a settled flip-flop's supply current (design review R24).

The inputs listed in ``fine`` of ``flipcapture/library.py`` take finer settings for their timing runs (a 25 ps grid, ``reltol=1e-6``), because the step check found their output edges at 1 fF off by more than 0.5 ps with the ordinary ones. They are rx_dmc_sl_1's SLEEP (Y's transition 0.66 ps long) and the flip-flops' CLK and RESET_B (Q_N's rising transition 0.60 ps long).

The run settings are one object in ``flipcapture/engine.py``, the bottom of the characteriser.

.. list-table::
   :header-rows: 1

   * - Layer
     - Module
     - Holds
   * - run engine
     - ``engine.py``
     - deck text, run settings, the ngspice call, waveform reading
   * - energy integral
     - ``energy.py``
     - windows that close on charge, the tail share, the rise and fall pair
   * - cell classes
     - ``combinational.py``, ``sequential.py``
     - logic cells and the receiver, and the flip-flops
   * - constraint search
     - ``constraints.py``
     - setup, hold, recovery, removal and pulse widths
   * - Liberty writer
     - ``liberty.py``
     - the text and its read-back
   * - command
     - ``characterise.py``
     - ``make lib``

No module imports one above it, which ``tests/test_layers.py`` checks.

``make step-check``, which ``make test`` runs, compares the settings with a reference that caps the step at 0.5 ps over the whole run, with no grid and the old ``reltol=1e-4``, ending with the measured edges. It runs at typ on inv_1, inv_4, buf_2, rx_dmc_sl_1 and dfrbp_1, which cover the three cell classes, and fails on a difference over the greater of 1 % and 0.5 ps for a delay or slew, over 1 ps for a constraint and over 2 % for an energy.

.. list-table::
   :header-rows: 1

   * - Table kind
     - Where it is compared
   * - Delay and transition of every arc edge
     - the four corners of the table (0.01 and 1 ns, 1 and 40 fF)
   * - Energy of every arc
     - the pair of edges at 0.01 ns and 1 fF
   * - Passive energy of every flip-flop table
     - the pair of edges at 0.01 ns
   * - Every constraint kind of dfrbp_1
     - the middle point (0.2 ns on both pins), the reference search starting from the engine's value and closing to 0.1 ps
   * - rx_dmc_sl_1's SLEEP edges
     - the first 20 ns against the reference, and the tail against a run capped at a thousandth of the window throughout, within 2 % of the whole edge

sdfrbp_1 and the slow corner are not compared. sdfrbp_1's arcs and constraint kinds are dfrbp_1's behind a multiplexer. In a local run of ``make step-check`` on the working tree of this section's commit every one of 156 figures held. The largest differences against the reference were:

.. list-table::
   :header-rows: 1

   * - Kind
     - Largest difference
     - Share of its bound
     - Where
   * - Delay
     - -0.34 ps
     - 0.35
     - inv_1 A falling, 1 ns, 1 fF
   * - Transition
     - 0.44 ps
     - 0.88
     - dfrbp_1 RESET_B to Q_N rising, 0.01 ns, 1 fF
   * - Constraint
     - 0.91 ps
     - 0.91
     - dfrbp_1 setup of D falling, 0.2 ns on both pins
   * - Energy
     - -0.021 fJ
     - 0.14
     - inv_4 A to Y pair, 0.01 ns, 1 fF

Results
-------

Middle table point (0.1 ns slew, 10 fF), from the Liberty committed at f6066f8, in ns:

.. list-table::
   :header-rows: 1

   * - Arc
     - Corner
     - Delay, Y rising
     - Delay, Y falling
     - Transition, rising
     - Transition, falling
   * - A to Y
     - typ
     - 0.512
     - 0.561
     - 0.142
     - 0.181
   * - A to Y
     - slow
     - 0.871
     - 1.001
     - 0.246
     - 0.326
   * - SLEEP to Y
     - typ
     - 0.749
     - 0.415
     - 0.110
     - 0.125
   * - SLEEP to Y
     - slow
     - 1.236
     - 0.656
     - 0.182
     - 0.210

Leakage per state of rx_dmc_sl_1, in pW:

.. list-table::
   :header-rows: 1

   * - State
     - typ
     - slow
   * - !A&!SLEEP
     - 4.173e7
     - 2.004e7
   * - !A&SLEEP
     - 73.41
     - 764.9
   * - A&!SLEEP
     - 5.522e7
     - 2.569e7
   * - A&SLEEP
     - 76.24
     - 787.4

Input capacitance is 50.0 fF on A and 3.88 fF on SLEEP at typ, and 43.0 fF and 3.65 fF at slow.

Between the table points
------------------------

signoff's arcs check compares a table with ngspice at one grid point and at any sharp bend, within 5 % or 2 ps. ``python3 -m flipcapture.between`` measures every arc at the midpoints between the grid points, in every side state, and compares the slowest with the bilinear interpolation that a timer reads. ``make between`` reruns the comparison, fails on any midpoint that misses, and runs in ``make test``. A cell whose function gives no arc (tiehilo, tap_1 and the fillers) is printed by name, and a Liberty that lacks an arc of a function, or holds one that no function gives, stops the comparison.

The tables were 5 x 5 until the logic cells came. The receiver's delays are nearly linear in the input slew, but an inverter's delay bends between its fast-input and slow-input regimes. In runs of ``make between`` on the netlists of commit e99eb9b, before its tables were changed, on the 5 x 5 grid 51 of 640 midpoints missed, the inverters' delays by up to 6.6 % at 0.65 ns. Two other five-point slew grids (0.01, 0.05, 0.2, 0.5, 1 and 0.01, 0.04, 0.15, 0.45, 1 ns) still missed 31 and 43 midpoints. With the seven slews above none of the 960 midpoints misses, in the ``make between`` of the clean-clone CI run at e99eb9b. The worst delay error is -4.7 % on the slow inv_1 A to Y rising delay at 0.7 ns and 7 fF, and the worst transition errors (+8 % at 0.02 ns and 2.5 fF on inv_4) are under 1 ps. The loads stayed as they were.

A plain cap on the step is not what keeps the tables within these bounds any more. With a 10 ps cap the inv_4 rising transition at 60 ps and 1 fF came out at 23.3 ps at slow against 20.9 ps with a 0.5 ps step, and the step check (Run settings, above) now holds every table kind to the finer reference.

Second methods
--------------

``tests/test_characterise_cross.py`` holds two figures to an independent bench on the extracted netlist at typ. The figures below are of the Liberty at f6066f8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Liberty
     - Bench
     - Bound
   * - A to Y at 0.03 ns and 10 fF, rising and falling
     - the delay bench, stepping A over 50 ps from VREF - 100 mV to VREF + 100 mV and back
     - 0.5102 / 0.5546 ns
     - 0.5102 / 0.5546 ns
     - 5 %
   * - Greatest SLEEP-state leakage over VDD
     - the sleep bench's supply current at the worst input within VREF +- 300 mV
     - 63.5 pA
     - 63.9 pA
     - 10 %

Both methods run the same ngspice on the same netlist, so they agree closely. What they catch is a table written for the wrong edge or sense, a factor of two in a unit, or a leakage figure taken from the wrong state.

The leakage recompute
---------------------

``make leakage-check`` runs ``flipcapture.leakage`` on both committed Liberty files. It lists the states from each cell's function in ``flipcapture/library.py``, never from the Liberty under test. It solves all of a cell's states as copies in one DC run, and fails on any entry more than 10 % from its own figure, on a missing, extra or repeated when-state, and on a when that covers more than one input combination. For tiehilo the one state is compared with its ``cell_leakage_power``. A cell with no function (tap_1, fill_1, fill_4) has no state to recompute, and it is printed by name as such. It fails if its netlist holds anything but capacitors or its Liberty gives it a leakage figure other than zero. Two planted faults, each a patch to a copy of the committed typ Liberty, must fail it: ``tests/faults/leakage_halved.patch`` halves the A&SLEEP value, and ``tests/faults/leakage_state_deleted.patch`` deletes the !A&SLEEP state.

Verilog
-------

``make verilog`` writes ``cells/CELL/CELL.v`` from the typ Liberty through ``flipcapture.verilog``. Each model holds the function as a continuous assignment and, for a cell with arcs, a specify block whose rise and fall delays are the middle table point of each arc (0.1 ns slew, 10 fF). The power pins and VREF are ports only under ``USE_POWER_PINS``. The tie cell's model assigns constants (``assign HI = 1'b1;``), and a filler's model has its power pins only. The writer fails when the Liberty lacks an arc of the cell's function or holds an arc that the function does not give.

A flip-flop's model is an always block on the clock's rising edge and the clear's falling edge, written from the ff group, with ``Q`` and ``Q_N`` assigned from the stored value. The stored value is the ff group's next_state in Verilog operators, so sdfrbp_1's model stores ``(SE & SI) | (~SE & D)``, and the same expression is the data source of its clock paths. Its specify block holds the clock and reset paths at the middle table point, a ``$setuphold`` on both edges of every data pin (D, SI and SE for sdfrbp_1), and ``$recrem`` and ``$width`` checks, each with the middle of its 3 x 3 constraint table (0.2 ns on both pins) or pulse-width row. Hold, recovery and removal keep their sign.

Flip-flops
----------

dfrbp_1 and sdfrbp_1 are characterised by ``flipcapture/sequential.py`` and ``flipcapture/constraints.py`` from the same extracted netlists. Each Liberty cell holds an ``ff (IQ, IQN)`` group with ``clocked_on : "CLK"``, the next state as ``flipcapture/library.py`` writes it (``"D"`` for dfrbp_1 and ``"(SE&SI) | (!SE&D)"`` for sdfrbp_1) and ``clear : "!RESET_B"``, and Q and Q_N have the functions IQ and IQN.

The data pins of a flip-flop are the inputs that its next state reads, D for dfrbp_1 and D, SI and SE for sdfrbp_1. The characteriser stops on a next state that names a pin the cell does not have, reads the clock or the clear, or never depends on one of the pins it names, and on a cell input that is none of the clock, the clear and the data pins.

Every run starts from a defined state. RESET_B is low from t = 0 and released at 0.1 ns. Where the arc needs a stored 1, a clock pulse from 0.6 to 1.1 ns takes it from data levels whose next state is 1, of those the nearest to the arc's own side levels (D = 1 for dfrbp_1). The side levels follow, the clock at 1.3 ns and the data pins at 1.5 ns, so that a change of data never races a clock edge, and the timed edge starts at 2.3 ns. The preparing edges take 20 ps. These steps are each 0.2 ns or more apart because the kit's flip-flop at slow needs more than 0.15 ns of recovery before its first clock pulse, and our bench runs that netlist too (doc/flip_flops.rst).

.. list-table::
   :header-rows: 1

   * - Arc
     - Timing type
     - Edges and side states
   * - CLK to Q and Q_N
     - rising_edge, non_unate
     - CLK rising with D = 1 after a reset, and with D = 0 after a stored 1
   * - RESET_B to Q
     - clear, positive_unate
     - RESET_B falling with a stored 1, at each level of CLK and D; the slowest is written
   * - RESET_B to Q_N
     - preset, negative_unate
     - as RESET_B to Q

sdfrbp_1 has the same arcs. Its CLK edge is run under all eight levels of D, SI and SE, four of which take a 1 and four a 0, each with the other value stored before, and the slowest is written at each table point. Its RESET_B arcs are run as dfrbp_1's, at each level of CLK and D, with SE and SI low, because the reset acts on the latches behind the multiplexer.

Delay and slew tables use the grid of the other cells (7 slews by 5 loads). Pin capacitance is taken with Q low throughout, and the greatest is written. A data pin is run at every level of CLK and the other data pins, CLK under every data level whose next state is 0, and RESET_B with CLK and every data pin low. Leakage is written for every input combination and both stored values, except that only Q = 0 exists while RESET_B is low. That gives twelve states for dfrbp_1 and 48 for sdfrbp_1, named with Q (``D&!CLK&RESET_B&Q``). The stored value is set by a ``.nodeset`` on the storage nodes M, MB, S and SB, as the cell's entry in ``flipcapture/library.py`` gives them from the inputs and Q, and the run fails unless Q holds that value at the DC point. The leakage recompute takes its states from the same entry, not from the Liberty.

Setup, hold, recovery, removal and the three minimum pulse widths follow the definitions at the head of ``flipcapture/constraints.py``, which are the architecture's 10 % definitions. Their tables are 3 x 3 (``constraint_template_3x3``), index_1 the clock's slew and index_2 the constrained pin's, both 0.03, 0.2 and 1.0 ns, with 10 fF on Q and Q_N. The pulse widths are one row by the pulsed pin's slew. Each table is a chain of searches in a fixed order, row by row and every other row backwards, so that each point starts from its neighbour's value. A search simulates both ends of a 62.5 ps bracket about that start, doubles the side that has not changed up to 2 ns either way, and fails with the cell, arc, corner and point named where that brings no change. Once the bracket holds a change, Illinois regula falsi on the logarithm of the delay's excess over its reference narrows it to 1 ps, with at most 24 runs, and bisects while one end gives no change of Q at all. The value written is the passing end. Hold, recovery and removal are written with their sign.

A cell with more than one data pin holds the data pins that do not move at fixed levels in every constraint run. Setup and hold of a data pin are run at levels under which its edge changes the value taken, once for each value that Q can take that way. Recovery, removal and the pulse widths are run through D, as in dfrbp_1, with the other data pins at the levels that make the next state D.

.. list-table::
   :header-rows: 1

   * - sdfrbp_1 tables
     - Pin that moves
     - Held levels
   * - setup and hold of D
     - D
     - SE = 0, SI = 0
   * - setup and hold of SI
     - SI
     - SE = 1, D = 0
   * - setup and hold of SE
     - SE
     - D = 0 and SI = 1, then D = 1 and SI = 0, and the greater of the two at each point
   * - recovery, removal and pulse widths
     - D, or none
     - SE = 0, SI = 0

With SE low the SI gate of the multiplexer is off, and the other way round, so the idle pin's level hardly matters. At the middle grid point on the schematic D's four tables came out the same to 0.1 ps with SI high as with SI low, at typ and at slow, and SI's with D at either level. SE's two sides differ, because one makes Q rise and the other fall. At typ the setup of SE rising is 88.3 ps where Q rises and 81.2 ps where it falls, and the hold of SE rising after the edge is -55.5 ps where Q rises and -19.2 ps where it falls, so both are run and the greater is written, as for the pulse widths.

The constraint runs take the engine's settings, with the grid from where Q is first watched. The step check runs every constraint kind of dfrbp_1 at the middle point against the 0.5 ps reference within 1 ps. A trial's reset release comes 0.5 ns before the preload or measured edges (``GAP_NS``). At slow that gap gives the same clock-to-Q within 0.2 ps and the same middle setup point within 1 ps as a gap of 5 ns, for dfrbp_1 and sdfrbp_1 and for both D edges, which ``tests/test_run_settings.py`` checks (design review R26). Our flip-flops differ there by under 0.01 ps, unlike the kit's, whose clock-to-Q grows by 16 % at slow after a 200 ps gap. A trial in which Q never crosses is a failing trial of the search. Each written value lies 2 ps above the least passing time that the search finds. ``make constraint-check`` runs its own decks on a plain 2 ps cap at the slowest slews, which the step check does not compare. On the engine's unguarded values it found three tables of dfrbp_1 at typ disturbed at the written value by a few hundredths of a picosecond of delay, and with a 1 ps guard sdfrbp_1's hold of SI falling at slow, so the step check's 1 ps bound does not hold at every point, and signoff/pending lists that.

signoff's arcs check runs each constraint at one of the first two slews of each pin, and each pulse width at the first slew, and holds the cell to working at the written value and being disturbed 30 % short of it. ``make constraint-check`` (``flipcapture/constraint_check.py``) runs the cell at the slowest slews, 1 ns on both pins, which signoff does not simulate. It writes its own decks and does not use the search code, runs each table's written value and 10 ps less, and fails where the first is disturbed or the second is not. It also finds the setup of D rising at that point again by a plain sweep in 5 ps steps, which must agree with the Liberty within 5 ps. On the Liberty of 420cda1 every table held at both corners, with the setup sweep 3.9 ps above the written value at typ and 2.4 ps at slow. The written value is the least passing time within 1 ps, so several tables passed at it with less than 0.2 ps of delay to spare. With ``--cell sdfrbp_1`` the check takes the 17 tables of the scan flip-flop in the same way, its SE tables with both sides. Their side levels, those of the table above, are written out in the check itself rather than taken from the characteriser.
