# flipcapture

flipcapture is a small standard-cell library for IHP SG13G2 that receives single-ended, small-swing lines against one shared reference and registers them at 1.2 V CMOS levels. Its receivers are the compensated circuits of "Fast CMOS ECL Receivers With 100-mV Worst-Case Sensitivity" (Section III), re-sized for the kit's low-voltage devices, and every receiver has a sleep pin that leaves it drawing only leakage. They share one row template with inverters, a buffer, a tie cell, taps, fillers and flip-flops, so that a block of receivers and a scan chain can be placed and routed by OpenROAD.

Today the library holds tap_1, the receiver rx_dmc_sl_1, the logic cells inv_1, inv_4, buf_2, tiehilo, fill_1 and fill_4, the flip-flop dfrbp_1 and the scan flip-flop sdfrbp_1, with Liberty at typ and slow (delays, constraints, switching energy and leakage) and Verilog models. The receiver is sized and floorplanned on extracted netlists (doc/receivers.rst, Sizing and floorplan study), doc/logic_cells.rst sets the logic cells beside the kit's own, measured by one testbench on both, and doc/flip_flops.rst does the same for dfrbp_1 and sdfrbp_1 beside sg13g2_dfrbp_1 and sg13g2_sdfrbp_1. signoff judges its specification rows on the netlist that `signoff extract` writes from the layout, the offset split and sensitivity among them, and doc/datasheet.rst gives its DC and transient figures. The cells still to come, and every figure not met yet, are listed in signoff/pending.

## Building and checking

    make          # every view, then signoff run
    make test     # pytest, the leakage recompute, the energy check, the between-points check, the step check, the constraint check, signoff run and the datasheet check

Only a run of `signoff run signoff/flipcapture.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

`make` needs nothing set beforehand except PDK_ROOT, which must hold ihp-sg13g2. It stops at once when the kit is missing. Views can also be made one kind at a time:

| Target | Makes |
| --- | --- |
| `make gds` | build/gds/CELL.gds from cells/CELL/CELL.rb |
| `make lef` | build/lef/CELL.lef from the GDS |
| `make extract` | build/extracted/CELL.spice through `signoff extract` |
| `make lib` | build/lib/flipcapture_typ_1p20V_25C.lib and flipcapture_slow_1p08V_125C.lib, characterised from the extracted netlists |
| `make verilog` | build/verilog/CELL.v, the function with specify delays from the typ Liberty |
| `make lib-commit` | copies the built Liberty into lib/ and the built Verilog into cells/CELL/ |
| `make between` | compares the committed tables with ngspice at every midpoint between their grid points, within 5 % or 2 ps |
| `make step-check` | the characteriser's run settings against a 0.5 ps cap over the measured edges, on every table kind of inv_1, inv_4, buf_2, rx_dmc_sl_1 and dfrbp_1 at typ (doc/liberty.rst, Run settings) |
| `make constraint-check` | runs dfrbp_1 and sdfrbp_1 at each written constraint and 10 ps short of it at the slowest slews, in decks of their own, and finds their setup again by a 5 ps sweep |
| `make energy-check` | inv_1's energy against a hand calculation from its extracted drains, overlaps and wiring, buf_2's against a whole-run integral in a deck of its own, and rx_dmc_sl_1's SLEEP pair against a sleep-and-wake deck |
| `make leakage-check` | recomputes every leakage entry of lib/*.lib in a DC run of its own, with the states taken from each cell's function |
| `make lef-commit` | copies the built LEF into cells/CELL/ after a layout change |
| `make datasheet-check` | reads every datasheet figure of the last signoff run and fails, naming the bench and condition, where one is missing; signoff only notes a stretch row with no value |
| `make kit-compare RUN=...` | doc/logic_cells.rst, the logic cells against the kit's sg13g2_stdcell cells at typ and slow, naming that run |
| `make flop-compare RUN=...` | doc/flip_flops.rst, dfrbp_1 and sdfrbp_1 against the kit's sg13g2_dfrbp_1 and sg13g2_sdfrbp_1 at typ and slow, naming that run |
| `make datasheet RUN=...` | doc/datasheet.rst and its plots from the last signoff run, naming that run; PYTHON must have matplotlib, as the venv that .ci/run builds does |

Cells build in parallel under `make -j`. Everything made goes under build/, which is never committed. `bash .ci/run` is what CI runs: it installs the packages below, builds every view and calls `make test`, which runs pytest (the Icarus scan test of a four-flop sdfrbp_1 chain among them), the leakage recompute, the energy check, the between-points comparison, the step check, the constraint check, signoff and the datasheet check.

## Tools

| Tool | Used for |
| --- | --- |
| signoff | the project's sign-off (drc, abutment, lvs, pex, lef, original and the specification rows) and `signoff extract` |
| KLayout 0.30 | layout macros, run as `klayout -zz -r` |
| Magic, Netgen, ngspice | called by signoff |
| GNU make, patch | the build and the planted faults |
| Icarus Verilog | the scan test of sdfrbp_1's Verilog model, installed by .ci/run where it is missing |
| Python 3.11 with pytest, klayout, matplotlib, numpy and liberty-parser (PyPI) | the LEF writer, the characteriser, the Verilog writer, the leakage recompute, the geometry test, the receiver's VREF window, offset budget, offset split, output-sense test and sizing study, and the tests |

matplotlib draws the datasheet's plots, and liberty-parser reads every Liberty file that the project writes or checks.

## Layout of the repository

| Path | Contents |
| --- | --- |
| cells/CELL/ | layout macro, schematic, LEF and Verilog of one cell |
| layout/template.rb, layout/flop.rb | the row template's numbers and the helpers every macro uses, and the flip-flop's clock buffer and latches |
| lef/ | flipcapture_site.lef |
| lib/ | the Liberty files at typ and slow, generated |
| flipcapture/ | the Python package (LEF writer, characteriser in layers from its run engine up to the Liberty writer, Verilog writer, leakage recompute, energy check, scan test runner, constraint check, between-points comparison, geometry test, extracted-net check, VREF window search, offset budget, offset split, output-sense test, sizing study runner, datasheet writer, kit comparisons) |
| benches/ | the receiver testbenches that signoff's [[bench]] entries name, the flip-flops' schematic function benches, which pytest runs, and buf_2's energy deck |
| benches/study/ | the PMOS-pair variant of the low-VREF study, not a product cell |
| benches/planning/ | runs of the planning schematic behind the design-review cases, not run in CI |
| signoff/ | flipcapture.toml, flipcapture.limits.toml and pending |
| tests/ | pytest tests, with our own inputs in cases/, files from elsewhere in fixtures/ and the planted faults' patches in faults/ |
| doc/ | template.rst, receivers.rst, liberty.rst, logic_cells.rst and flip_flops.rst (generated), logic_layout.rst, datasheet.rst (generated, with its plots in datasheet/), design_review.rst and ci_budget.rst |
