# flipcapture: layout, abstracts, extraction and sign-off

CELLS := tap_1 rx_dmc_sl_1 inv_1 inv_4 buf_2 tiehilo fill_1 fill_4 dfrbp_1 sdfrbp_1
CONFIG := signoff/flipcapture.toml
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3

# The kit's PCells are registered by KLayout's autorun macros, which -zz runs and -b skips.
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PDK := ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := build/lib/flipcapture_typ_1p20V_25C.lib build/lib/flipcapture_slow_1p08V_125C.lib
TYP_LIB := build/lib/flipcapture_typ_1p20V_25C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := flipcapture/engine.py flipcapture/energy.py flipcapture/combinational.py flipcapture/sequential.py \
	flipcapture/constraints.py flipcapture/liberty.py flipcapture/characterise.py \
	flipcapture/library.py flipcapture/logic.py flipcapture/ngspice.py flipcapture/spice.py

.PHONY: all views gds lef extract lib verilog lef-commit lib-commit leakage-check energy-check constraint-check between step-check signoff datasheet datasheet-check kit-compare flop-compare test pytest kit clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views
	$(MAKE) signoff

views: gds lef extract lib verilog

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIBS)
verilog: $(VERILOG)

kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(KIT)/libs.tech/klayout" || { echo "error: the kit ihp-sg13g2 is missing from PDK_ROOT ($(PDK_ROOT))"; exit 1; }

build/gds/%.gds: $$(wildcard cells/$$*/$$*.rb) layout/template.rb layout/flop.rb | kit
	@test -r cells/$*/$*.rb || { echo "error: $*: no readable layout macro cells/$*/$*.rb"; exit 1; }
	@mkdir -p $(@D)
	@# The kit's PCell library writes its preprocessed modules under the temporary folder and deletes
	@# them after import, so KLayout runs side by side get a folder each.
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r cells/$*/$*.rb -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "error: $* (cells/$*/$*.rb) wrote no GDS"; exit 1; }

build/lef/%.lef: build/gds/%.gds flipcapture/lef.py flipcapture/gdsread.py flipcapture/library.py
	$(PYTHON) -m flipcapture.lef $< --cell $* -o $@

build/extracted/%.spice: build/gds/%.gds $$(wildcard cells/$$*/$$*.spice) $(CONFIG) | kit
	@test -r cells/$*/$*.spice || { echo "error: $*: no readable schematic cells/$*/$*.spice"; exit 1; }
	signoff extract $(CONFIG) $*
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }

# One run writes both corners and spreads its simulations over every core it may use.
$(LIBS) &: $(EXTRACTED) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(CHARACTERISER) signoff/flipcapture.limits.toml
	$(PYTHON) -m flipcapture.characterise --out build/lib --work build/characterise

build/verilog/%.v: $(TYP_LIB) flipcapture/verilog.py flipcapture/library.py flipcapture/logic.py flipcapture/engine.py \
		flipcapture/combinational.py flipcapture/sequential.py flipcapture/liberty.py
	$(PYTHON) -m flipcapture.verilog $(TYP_LIB) --cell $* -o $@

lef-commit: $(LEF)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

lib-commit: $(LIBS) $(VERILOG)
	mkdir -p lib && cp $(LIBS) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# Every leakage entry of the committed Liberty against its own DC run, states taken from the cells' functions
leakage-check:
	$(PYTHON) -m flipcapture.leakage lib/flipcapture_typ_1p20V_25C.lib --corner typ --work build/leakage/typ
	$(PYTHON) -m flipcapture.leakage lib/flipcapture_slow_1p08V_125C.lib --corner slow --work build/leakage/slow

# The flip-flops at their written constraints and 10 ps short of them, at a point that signoff does not
# simulate, in decks of their own; and their setup found again by a 5 ps sweep
FLOPS := dfrbp_1 sdfrbp_1
constraint-check:
	for cell in $(FLOPS); do \
	  for corner in typ slow; do \
	    lib=lib/flipcapture_typ_1p20V_25C.lib; test $$corner = slow && lib=lib/flipcapture_slow_1p08V_125C.lib; \
	    $(PYTHON) -m flipcapture.constraint_check $$lib --corner $$corner --cell $$cell --work build/constraint_check/$${cell}_$$corner || exit 1; \
	    $(PYTHON) -m flipcapture.constraint_check $$lib --corner $$corner --cell $$cell --work build/constraint_check/$${cell}_$${corner}_sweep --sweep || exit 1; \
	  done; \
	done

# inv_1's energy against a hand calculation, buf_2's against a whole-run integral of a deck of its own and the
# receiver's SLEEP pair against a sleep-and-wake deck
energy-check:
	$(PYTHON) -m flipcapture.energy_check lib/flipcapture_typ_1p20V_25C.lib --corner typ --work build/energy_check/typ
	$(PYTHON) -m flipcapture.energy_check lib/flipcapture_slow_1p08V_125C.lib --corner slow --work build/energy_check/slow

# The committed tables against ngspice at every midpoint between their grid points
between:
	$(PYTHON) -m flipcapture.between --work build/between -o build/between/between.csv

# The engine's run settings against a 0.5 ps cap over the measured edges, on every table kind of each cell class
step-check:
	$(PYTHON) -m flipcapture.step_check --work build/step_check -o build/step_check/report.txt

# signoff's bench and fault commands call python3, so the one that PYTHON names comes first on PATH
signoff: | kit
	PATH="$$(dirname "$$(command -v $(PYTHON))"):$$PATH" signoff run $(CONFIG)

# After a signoff run: make datasheet RUN="the run that made the figures"
datasheet:
	@test -n "$(RUN)" || { echo "error: name the run that made the figures, as RUN=..."; exit 1; }
	$(PYTHON) -m flipcapture.datasheet --run "$(RUN)"

# The logic cells against the kit's: make kit-compare RUN="the commit and date of the netlists"
kit-compare:
	@test -n "$(RUN)" || { echo "error: name the run that made the figures, as RUN=..."; exit 1; }
	$(PYTHON) -m flipcapture.kitcompare --doc --run "$(RUN)"

# dfrbp_1 against the kit's flip-flop: make flop-compare RUN="the commit and date of the netlists"
flop-compare:
	@test -n "$(RUN)" || { echo "error: name the run that made the figures, as RUN=..."; exit 1; }
	$(PYTHON) -m flipcapture.flopcompare --doc --run "$(RUN)"

# After a signoff run: every datasheet figure must be there, since signoff only notes a stretch row with no value
datasheet-check:
	$(PYTHON) -m flipcapture.datasheet --run "the check after make test" --no-plots -o build/datasheet-check.rst

# Each step prints its wall time for doc/ci_budget.rst, and keeps its exit status.
timed = start=$$(date +%s); $(1); status=$$?; echo "== time $(2): $$(( $$(date +%s) - start )) s"; exit $$status

pytest: views
	@$(call timed,$(PYTHON) -m pytest -q tests,pytest)

test: pytest
	@$(call timed,$(MAKE) --no-print-directory leakage-check,leakage recompute)
	@$(call timed,$(MAKE) --no-print-directory energy-check,energy check)
	@$(call timed,$(MAKE) --no-print-directory between,between points)
	@$(call timed,$(MAKE) --no-print-directory step-check,step check)
	@$(call timed,$(MAKE) --no-print-directory constraint-check,constraint check)
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff run)
	@$(call timed,$(MAKE) --no-print-directory datasheet-check,datasheet check)

clean:
	rm -rf build
