Logic cell layouts
==================

The logic cells are drawn on the row template (doc/template.rst) from the kit's nmos and pmos PCells, like the receiver. Every device has L = 0.13 um. The NMOS sits at the bottom of its band (y = 0.60 um) and the PMOS at the top of its own (y = 4.44 um), so that source columns reach the rails in a short run. Gates run straight from the NMOS up to the PMOS on GatPoly, under the VREF rail. A drain node crosses the rail on a GatPoly run of its own beside the devices where the cell has room for one, and on a short Metal2 bridge only where it has not.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Kit cell and area (um2)
     - Ratio
     - NMOS / PMOS
     - Metal2 bridges
   * - inv_1
     - 3
     - 7.258
     - sg13g2_inv_1, 5.443
     - 1.33
     - 0.74 / 1.12 um
     - 0
   * - inv_4
     - 4
     - 9.677
     - sg13g2_inv_4, 10.89
     - 0.89
     - 2 x 1.24 / 2 x 1.61 um
     - 1 (Y)
   * - buf_2
     - 4
     - 9.677
     - sg13g2_buf_2, 9.072
     - 1.07
     - 1.24 / 1.24 um in each stage
     - 1 (N1)
   * - tiehilo
     - 4
     - 9.677
     - sg13g2_tiehi and sg13g2_tielo, 7.258 each
     - 0.67 of the pair
     - 2 x 0.74 / 2 x 1.0 um
     - 0
   * - fill_1
     - 1
     - 2.419
     - sg13g2_fill_1, 1.814
     - 1.33
     -
     - 0
   * - fill_4
     - 4
     - 9.677
     - sg13g2_fill_4, 7.258
     - 1.33
     -
     - 0

The areas are signoff's ``CELL.area_um2`` figures, and every cell passed drc, abutment, lvs, pex, lef, original, logic, liberty and arcs in the signoff run of commit e99eb9b. The kit's areas come from its LEF (3.78 um rows).

What sets the width
-------------------

A contacted device needs 0.81 um of Activ for one finger and 1.32 um for two: a 0.30 um source or drain on each side (Cnt.c, 0.07 um of Activ around a 0.16 um contact) and 0.11 um from each contact to the gate (Cnt.f). Two cells side by side must keep their Activ 0.21 um apart (Act.b), so the template keeps Activ 0.105 um inside each cell edge. One finger therefore needs 1.02 um and does not fit in two sites (0.96 um), and two fingers need 1.53 um, more than three sites (1.44 um). The kit's DigiBnd marker (16/0) lowers Cnt.c to 0.05 um inside it, and it changes no other rule of the deck. That would give 0.98 um for one finger and 1.49 um for two, still more than two and three sites, so our cells do not draw it.

We drew inv_1 in two sites to check this, with Y bridged over the rail on Metal2 and the keep-out check switched off in the copy (``benches/study/inv_1_two_sites.patch``). It passed drc and lvs on its own and failed signoff's abutment check on Act.b, with 0.15 um between neighbours. inv_1 is therefore three sites wide, the same width as the kit's, and a third larger in area because our rows are taller. buf_2 and tiehilo each need two gates in one band, so neither fits in three sites, and buf_2 misses the kit's 9.07 um2 by 7 %. inv_4 gains from the tall bands, because two fingers of 1.24 and 1.61 um carry about what the kit's four fingers of 0.74 and 1.12 um do, and it is 11 % smaller than the kit's.

The pin that takes the gate's contact limits one band. The only room for A's contact is on track 5 between the NMOS and the VREF rail (or on track 7 between the rail and the PMOS), and the Metal1 of the neighbouring source columns must stay 0.18 um below it (M1.b). That caps the NMOS at 1.24 um wherever a column lies under A's pad. A Metal1 pad must also hold 0.09 um2 (M1.d), so every short pin runs at least 0.56 um along its track.

The cells
---------

inv_1
  A is contacted on the gate above the NMOS, on track 5. Y leaves both drains on Metal1 and meets a GatPoly run right of the devices, contacted on track 4 below the rail and on track 9 above it. The Y pin is the lower line, and it covers the Metal2 track at x = 0.96 um.

inv_4
  Two fingers share the Y drain in the middle, with a source on each side. A is contacted on a GatPoly bar that joins both gates above the NMOS. The shared drain has no side free for a GatPoly run, so Y crosses the rail on one Metal2 bridge on the drain column, at x = 0.96 um, which is also where the Y pin sits.

buf_2
  Both stages share one diffusion in each band: N1's drain, the first gate (A), the rail column, the second gate (N1) and X's drain. A is contacted above the NMOS on track 5. N1 leaves the PMOS drain on track 7, below the PMOS, to a contact on the second gate, so the PMOS band must start at y = 3.20 um and the PMOS is 1.24 um wide. N1's NMOS drain reaches the same net over a Metal2 bridge, because track 5 is taken by A. X meets a GatPoly run right of the devices as in inv_1. Two PCells of different widths cannot share the rail column, because the narrower device's gate would stand 0.04 um from the wider device's Activ (Gat.d asks 0.07 um). Both stages are therefore 1.24 um wide in both bands, which makes the first stage larger and the second smaller than the kit's (0.64 / 1.0 um and 1.48 / 2.24 um).

tiehilo
  Four devices, and neither output reaches a gate. A diode-connected NMOS holds GL near VSS, and GL is the gate of the PMOS that pulls HI up. A diode-connected PMOS holds GH near VDD, and GH is the gate of the NMOS that pulls LO down. Both gates run straight across the rail, so the cell needs no crossing of its own. LO is the last NMOS drain on track 3 and HI the first PMOS drain on track 9.

fill_1 and fill_4
  Rails, NWell and pSD only, so that a filled row carries VDD, VSS and VREF and its wells without a break.

dfrbp_1
-------

The flip-flop is 22 sites wide (10.56 x 5.04 um, 53.22 um2), 1.01 times sg13g2_dfrbp_1 (52.62 um2), against an aim of 21 sites. Its 30 devices sit in one row per band, in five strips from the left: the clock inverters, the master's input transmission gate, the latch core (the master's inverter, NOR and feedback gate, the slave's input gate), the reset inverter with the slave's inverter, NAND and feedback gate, and the two output inverters. Every device is 0.42 um wide except the clock PMOS (0.64 um) and the output inverters (0.74 / 1.12 um). The pieces live in layout/flop.rb (``clock_buffer`` and ``reset_latches``), so that the scan flip-flop can reuse the latches. CN, the inverted clock, runs on GatPoly lines under the VSS and VDD rails to every transmission gate that takes it.

Crossings of the VREF rail:

.. list-table::
   :header-rows: 1

   * - On
     - Nets
   * - Gates, on GatPoly
     - CLK, CN, RESET_B, M, MB, R, S, SB
   * - Drain runs, on GatPoly
     - CP, MF, SF, Q_N
   * - Metal2 bridges
     - D, M, MB, S, R, SB, Q (7)

The seven bridges each take a vertical Metal2 track above the cell, which is the cost of the narrow floorplan.

21 sites was tried and dropped. The same floorplan built at 21 sites ends the output Activ at x = 10.095 um against the 9.975 um that the Activ keep-out allows (0.105 um, half of Act.b), even with Q_N moved onto a bridge. The two diffusion chains cannot be made continuous with fewer than five strips, which costs four gaps of 0.21 um (Act.b), and the left edge of the first strip must be 0.18 um in, not 0.105, because the 0.64 um clock PMOS's pSD would otherwise stand 0.25 um from tap_1's (pSD.b asks 0.31). Three stacked floorplans were worked on paper and not drawn. The reset inverter stacked on the NAND's RESET_B gate puts P3's VDD tie across SF's PMOS line (M1.b, 0.18 um). The slave's inverter stacked on the Q driver fits the NMOS band (0.74 + 0.21 + 0.42 = 1.37 um of 1.61) but not the PMOS band (1.12 + 0.21 + 0.42 = 1.75 um). The slave's transmission gate stacked on the master's leaves all twelve source and drain columns of the two rows wanting the same gaps. The missed aim is the row logic:dfrbp_1:area_um2 of signoff/pending.

sdfrbp_1
--------

The scan flip-flop is dfrbp_1's latches behind a multiplexer, 28 sites wide (13.44 x 5.04 um, 67.74 um2), 0.98 times sg13g2_sdfrbp_1 (68.95 um2, 18.24 x 3.78 um). The aim was 28 sites. The multiplexer goes between the clock buffer and the master in two strips: the SE inverter (VSS/VDD | SE | SEB) and a two-finger strip that holds both transmission gates around a shared DM column (D | N17 SEB, P17 SE | DM | N18 SE, P18 SEB | SI). ``scan_mux`` in layout/flop.rb draws them, and ``reset_latches``, given its result, starts the master after it and takes DM in place of D. The master, core, reset and output strips are therefore dfrbp_1's, moved 2.865 um to the right, and every device has the schematic's size.

In each transmission gate the NMOS and the PMOS take opposite phases of SE, so neither of the strip's gates can run straight across the rail. SE comes from the inverter's gate on the PMOS high line to P17, whose gate jogs under the VREF rail to N18's. SEB leaves the inverter's drains on the middle lines to N17 and P18 and crosses the rail on a run of its own. DM runs on both low lines from the middle column to the master's first column, with a run in the gap before the master, and that run replaces dfrbp_1's D bridge. Because SE now holds the PMOS high line over the multiplexer, CP's PMOS line can no longer start at the clock's run as it does in dfrbp_1. Instead P4's gate is carried down across the rail and contacted on CP's NMOS high line, and the PMOS line starts there.

Crossings of the VREF rail:

.. list-table::
   :header-rows: 1

   * - On
     - Nets
   * - Gates, on GatPoly
     - CLK, CN, CP (P4), SE (the inverter, and the jog from N18 to P17), RESET_B, M, MB, R, S, SB
   * - Drain runs, on GatPoly
     - CP, SEB, D, DM, MF, SF, Q_N
   * - Metal2 bridges
     - SI, M, MB, S, R, SB, Q (7)

The cell has as many bridges as dfrbp_1, with SI's in place of D's. The SI column needs one because DM's low lines pass over it on their way to the master and leave it no way into either channel. The pins sit on tracks as in dfrbp_1. D is on its NMOS column on track 2 and reaches left over the gap to the Metal2 track at x = 2.88 um, SI is on track 2 over its bridge, and SE is the PMOS high line itself (track 7). signoff passes the cell in drc, abutment, lvs, pex, lef and original, with 25.9 fF of extracted wiring (sdfrbp_1.wiring_fF) against dfrbp_1's 20.9 fF.

The SEB and D runs share the gap between the inverter and the multiplexer. Each stands as near its left neighbour as Gat.b allows to pads one line over, which makes that gap 0.525 um instead of the 0.21 um of Act.b. That gap is what holds the cell at 28 sites. 27 sites was worked on paper and not drawn. The latches would have to move 0.39 um less, because dfrbp_1's Q_N run already ends within 0.075 um of the keep-out. Putting D on a bridge empties the gap down to Act.b and saves 0.315 um, and putting Q_N on a bridge removes the run beyond the outputs, after which the output Activ ends 0.135 um inside its keep-out. 27 sites therefore costs two more bridges, nine in all, and we kept 28 sites with seven.

Against the kit
---------------

doc/logic_cells.rst gives every figure three ways. Read against our own testbench on the kit's netlists, at the middle of the kit's tables and at typ (the run of commit e99eb9b), the cells come out as follows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Delay, output rise / fall
     - Leakage, each input state
   * - inv_1
     - 1.00 / 1.00
     - 0.92 (A low), 0.99 (A high)
   * - inv_4
     - 1.22 / 1.06
     - 0.80, 0.74
   * - buf_2
     - 1.28 / 0.98
     - 0.83, 1.07
   * - tiehilo
     -
     - 0.30 of tiehi and tielo together

The figures are our cell's over the kit's. At slow the delay ratios are 1.00 / 1.00, 1.26 / 1.07 and 1.35 / 1.00. inv_1 has the kit's device sizes, and its extracted wiring roughly makes up for the gate allowance that the kit's netlist carries, so the two agree within 0.2 %. inv_4's and buf_2's slower rise comes from the narrower PMOS that their width allows, and buf_2's rising transition is 1.79 times the kit's. Our bench on the kit's netlists gives delays and transitions 1.5 to 18 % shorter than the kit's own Liberty. The delay difference on the kit's inv_1, -8.7 % rising and -10.7 % falling, is within the 15 % that the second method allows. A trial run with a smooth input edge of the same 20 to 80 % slew in place of our straight ramp closed most of the gap, but that run was not kept, so the cause is not shown here.

tap_1 moved
-----------

With the logic cells in the library, signoff's abutment check placed two tap_1 two sites apart in neighbouring flipped rows, and their ptap1 pSD, then carried down to the cell edge, left a 0.30 um neck (pSD.a). The ptap1 now sits at y = 0.19 um, so its pSD ends 0.16 um above the edge and two taps in neighbouring rows are at least 0.32 um apart at any offset (doc/template.rst, Changes made for DRC and abutment).
