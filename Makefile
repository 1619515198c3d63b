# ---------------------------------------------------------------------------
#  Makefile   builds, tests and signs off valtank
# ---------------------------------------------------------------------------

PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD     := build
CELLS     := $(basename $(notdir $(wildcard xschem/vt_*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)

STACK_ITF := $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN     := $(patsubst layout/%.tcl,%,$(wildcard layout/vt_*.tcl))
LAYOUTS   := $(DRAWN:%=$(BUILD)/layout/%.gds)
MERGED    := $(DRAWN:%=$(BUILD)/merged/%.spice)
RTL       := rtl/vt_sync.sv rtl/vt_counter.sv rtl/vt_search.sv rtl/vt_ctrl.sv

export PDK := ihp-sg13g2

.PHONY: all netlist layout extract coil model rtl flow test check crossings plots clean

CPU_BUDGET_MIN := 190
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist layout extract coil model rtl

# ---------------------------------------------------------------------------
#  Schematics
# ---------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, so make one first.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# ---------------------------------------------------------------------------
#  Layout
# ---------------------------------------------------------------------------

# Each script draws its cell with the kit's device generators and writes
# CELL.gds in the folder it runs in.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null
	@test -s $@

# Magic's extraction, by the same match that signoff runs, reduced for
# simulation: identical parallel fingers merged into one device with m, and
# small capacitors between inner nets decoupled to ground. The empty merged
# variable takes the reduced netlist out of the configuration for this step.
# Every configuration simulates the drawn cells from build/merged.
extract: $(MERGED)

.SECONDARY: $(DRAWN:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice
	signoff extract -D merged= --out $(BUILD)/signoff/extract_$* signoff/$*.toml $*
	@test -s $@

$(BUILD)/merged/%.spice: $(BUILD)/extracted/%.spice layout/reduce_extraction.py
	$(PYTHON) layout/reduce_extraction.py $< -o $@

# The bank with the units of each bit joined, which signoff does not take in
# place of the extraction (signoff/pending, bank_units_joined). A test holds
# its admittance against the full extraction.
extract: $(BUILD)/joined/vt_bank.spice

$(BUILD)/joined/vt_bank.spice: $(BUILD)/extracted/vt_bank.spice layout/reduce_extraction.py
	$(PYTHON) layout/reduce_extraction.py --units $< -o $@

# ---------------------------------------------------------------------------
#  Coil
# ---------------------------------------------------------------------------

coil: $(BUILD)/coil/vt_coil.spice

$(BUILD)/coil/vt_coil.spice: coil/vt_coil.toml coil/vt_coil.py $(STACK_ITF)
	$(PYTHON) coil/vt_coil.py coil/vt_coil.toml -o $@ --stack $(STACK_ITF)

# ---------------------------------------------------------------------------
#  Verilog-A model
# ---------------------------------------------------------------------------

model: $(BUILD)/model/vt_vco.osdi

$(BUILD)/model/vt_vco.osdi: model/vt_vco.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@

# ---------------------------------------------------------------------------
#  Logic
# ---------------------------------------------------------------------------

rtl: $(BUILD)/rtl/vt_ctrl_cosim.vvp

# The wrapper goes first so that the RTL takes its timescale.
$(BUILD)/rtl/vt_ctrl_cosim.vvp: rtl/vt_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s vt_ctrl_cosim -o $@ $^

# The stock OpenROAD flow on vt_ctrl, from an empty build/flow, on two cores.
# The flow bench of signoff runs the same script.
flow:
	$(PYTHON) flow/flow.py

# ---------------------------------------------------------------------------
#  Tests
# ---------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(LAYOUTS)
	$(PYTHON) benches/logic.py

# ---------------------------------------------------------------------------
#  Sign-off
# ---------------------------------------------------------------------------

# Every configuration is signed off, and their CPU time together, children
# included, is kept against the budget of the simulation plan.
check: test
	@mkdir -p $(BUILD)
	@status=0; rm -f $(BUILD)/signoff.cpu; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -a -f '%U %S' -o $(BUILD)/signoff.cpu signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending ---"; \
	cat signoff/pending; \
	awk '{ total += $$1 + $$2 } END { printf "signoff run CPU time: %.1f min of a %d min budget\n", total / 60, $(CPU_BUDGET_MIN) }' $(BUILD)/signoff.cpu; \
	exit $$status

# ---------------------------------------------------------------------------
#  Crossings
# ---------------------------------------------------------------------------

# The shortest bench of each block at every corner of the crossings
# configuration, outside CI. doc/crossings.md is written from the runs.
CROSSINGS         := crossings/valtank_crossings.toml
CROSSING_CORNERS  := slow_cold,slow_cold_wcs,slow_cold_high_bcs,slow_cold_high_wcs,fast_hot,fast_hot_bcs,typ_wcs,typ_bcs
CROSSING_BENCHES  ?= tune gm detector startup

# Each bench's run folder keeps the commit it ran at. CROSSING_BENCHES can
# name fewer benches to rerun, and the report takes the others' last runs.
CROSSING_REPORT   := tune gm detector startup

crossings: all
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 || status=1; \
	  git describe --always --dirty=+changes > $(BUILD)/signoff/valtank_crossings.sim.$$bench/commit || status=1; \
	done; \
	$(PYTHON) crossings/report.py $(BUILD)/signoff $(CROSSING_CORNERS) $(CROSSING_REPORT) > doc/crossings.md || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
#  Datasheet plots
# ---------------------------------------------------------------------------

# Needs matplotlib and a finished sign-off run, so it is not part of check.
plots: coil layout
	$(PYTHON) doc/plots.py $(BUILD)/signoff/valtank
	for gds in $(LAYOUTS); do \
	  $(PYTHON) doc/layout_plot.py $$gds doc/plots/layout_$$(basename $$gds .gds).png || exit 1; \
	done

clean:
	rm -rf $(BUILD)
