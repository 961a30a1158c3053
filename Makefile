# Seiga LNTA build, runs and checks

CONFIG   := signoff/seiga.toml
BUILD    := build
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
TCLSH    ?= tclsh
MAGIC    ?= magic
PYTHON   ?= $(PYTHON_EXE)

.PHONY: all logic logic-bench rx layout extracted layout-png core-compare cmfb-poles iip3 plots flow crossings model-params signoff test test-measure pending clean

all: logic

# LOGIC
# The co-simulation model of seiga_ctrl that the whole-circuit benches load through d_cosim
logic: $(BUILD)/ctrl/seiga_ctrl.vvp

$(BUILD)/ctrl/seiga_ctrl.vvp: rtl/seiga_ctrl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# The logic testbench and the reset test as the logic bench runs them, with their logs in build/logic
logic-bench:
	$(TCLSH) tb/logic.tcl

# MAIN JOB
# The receive run of the whole circuit, with its logic, at the typical corner
rx: logic extracted
	$(SIGNOFF) sim $(CONFIG) rx --corner typ

# LAYOUT
# Each drawn block from its Magic script, and its picture in doc/. A script writes its GDS itself,
# and the old one is removed first, so a script that stops early leaves no target behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := lnta_core lnta_couple gain_switches test_mux

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/place.tcl layout/rhigh_layers.py
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f $@

# The netlists that the drawn blocks are signed off on: Magic's wiring capacitance from the
# flattened layout, with each device's fingers merged back and the kit's pre_layout=1 (Drawn core
# note)
extracted: $(DRAWN:%=$(BUILD)/layout/%.pex.spice)

$(BUILD)/layout/%.pex.spice: $(BUILD)/layout/%.gds layout/extract.tcl cells/%.spice
	rm -f $@
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null
	test -f $@

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/layout/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

# CMFB POLES
# The pole read-outs of the common-mode loop (Common-mode feedback note) read core devices, so they run on the
# schematic only, at fast_cold and slow_hot, from a configuration of their own that
# signoff/seiga.toml never lists.
POLES := $(BUILD)/poles

cmfb-poles:
	mkdir -p $(POLES)
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name = "cmfb_poles"' \
		'deck = "benches/cmfb_poles.sp"' 'post = "tclsh benches/post/cmfb_poles.tcl"' > $(POLES)/seiga_poles.toml
	$(SIGNOFF) sim $(POLES)/seiga_poles.toml cmfb_poles --corner fast_cold,slow_hot --schematic --out $(POLES)/run
	for corner in fast_cold slow_hot; do \
		echo "---- cmfb_poles, $$corner, schematic ----"; \
		cat $(POLES)/run/spec/cmfb_poles/$$corner/post.log || exit 1; \
	done

# CORE COMPARISON
# Pin capacitance and short-circuit Gm of the core at typ on the schematic, on signoff's own
# extraction (one device a finger, pre_layout=0) and on the netlist that it is signed off on.
# signoff's extraction needs a configuration without the extracted key, so it is the core's own
# configuration with that line dropped.
COMPARE := $(BUILD)/compare

core-compare: extracted
	mkdir -p $(COMPARE)
	grep -v '^extracted = ' signoff/lnta_core.toml > $(COMPARE)/lnta_core_magic.toml
	$(SIGNOFF) sim signoff/lnta_core.toml core --corner typ --samples 0 -j 1 --schematic --out $(COMPARE)/schematic
	$(SIGNOFF) sim $(COMPARE)/lnta_core_magic.toml core --corner typ --samples 0 -j 1 --out $(COMPARE)/magic
	$(SIGNOFF) sim signoff/lnta_core.toml core --corner typ --samples 0 -j 1 --out $(COMPARE)/signed
	for netlist in schematic magic signed; do \
		echo "---- core at typ, $$netlist ----"; \
		cat $(COMPARE)/$$netlist/spec/core/typ/post.log || exit 1; \
	done

# IIP3
# Two tones at the typical corner on the schematic, with the intercept from line fits over four input
# levels. It runs outside CI, from a configuration that adds the bench to signoff/seiga.toml.
IIP3 := $(BUILD)/iip3

iip3:
	mkdir -p $(IIP3)
	cp $(CONFIG) $(IIP3)/seiga_iip3.toml
	printf '%s\n' '' '[[bench]]' 'name = "iip3"' 'deck = "benches/iip3.sp"' \
		'post = "tclsh benches/post/iip3.tcl"' >> $(IIP3)/seiga_iip3.toml
	$(SIGNOFF) sim $(IIP3)/seiga_iip3.toml iip3 --corner typ --schematic --samples 0 -j 1 --out $(IIP3)/run
	cat $(IIP3)/run/spec/iip3/typ/post.log

# DATASHEET PLOTS
# The main curves at typ on the drawn blocks' extractions, drawn from the curves, cmfb, testmode and
# pd runs into doc/datasheet/. The label names the revision that the plots come from.
PLOTS := $(BUILD)/plots
PLOT_LABEL = typ, drawn blocks extracted, $(shell git rev-parse --short HEAD)

plots: logic extracted
	mkdir -p $(PLOTS)
	cp $(CONFIG) $(PLOTS)/seiga_plots.toml
	printf '%s\n' '' '[[bench]]' 'name = "curves"' 'deck = "benches/curves.sp"' >> $(PLOTS)/seiga_plots.toml
	$(SIGNOFF) sim $(PLOTS)/seiga_plots.toml curves --corner typ --samples 0 -j 1 --out $(PLOTS)/curves
	$(SIGNOFF) sim $(CONFIG) cmfb --corner typ --samples 0 -j 1 --out $(PLOTS)/cmfb
	$(SIGNOFF) sim $(CONFIG) testmode --corner typ --samples 0 -j 1 --out $(PLOTS)/testmode
	$(SIGNOFF) sim $(CONFIG) pd --corner typ --samples 0 -j 1 --out $(PLOTS)/pd
	$(TCLSH) benches/plots.tcl $(PLOTS) doc/datasheet "$(PLOT_LABEL)"

# FLOW
# seiga_ctrl through the kit's stock OpenROAD flow into build/flow, with its violations and its
# slack at the slow and fast corners (Logic flow note)
flow:
	$(TCLSH) flow/seiga_ctrl.tcl

# MODEL PARAMETERS
# The model bench at typ, and its parameter file kept as model/seiga_lnta_typ.params for the logic
# bench. The file names the corner and the revision that it came from.
MODEL_RUN := $(BUILD)/model-params

model-params: extracted
	rm -rf $(MODEL_RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner typ --samples 0 -j 1 --out $(MODEL_RUN)
	cp $(MODEL_RUN)/spec/model/typ/seiga_lnta.params model/seiga_lnta_typ.params

# CHECKS
# Every configuration in signoff/ runs whole, and signoff/pending is printed once whatever the
# verdicts. The run fails when any configuration fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: test-measure logic extracted
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test-measure:
	$(TCLSH) tests/run.tcl

signoff: logic extracted
	$(SIGNOFF) run $(CONFIG)

# CROSSINGS
# Each short bench once at every crossing of passives against transistors, outside CI. testmode and
# rx are left out, since they are long co-simulations whose blocks the short benches already cover.
# Every run is kept in its own folder with its log, and the target fails at the end if any run
# failed or missed a row. The row stack_fast_hot keeps its 105 C and 1.08 V under --corner, so ac
# also runs once at those conditions with each crossing's process and passives.
CROSS_DIR     := $(BUILD)/crossings
CROSS_CONFIG  := $(CROSS_DIR)/seiga_crossings.toml
CROSS_BENCHES := ac noise sparam cmfb testdc startup steps release pd

crossings: logic extracted
	$(TCLSH) benches/crossings.tcl config $(CROSS_CONFIG)
	$(SIGNOFF) validate $(CROSS_CONFIG)
	@corners=$$($(TCLSH) benches/crossings.tcl names) && [ -n "$$corners" ] || exit 1; \
	status=0; \
	for corner in $$corners; do \
	  for bench in $(CROSS_BENCHES); do \
	    run=$(CROSS_DIR)/$$bench.$$corner; \
	    echo "---- $$bench at $$corner ----"; \
	    $(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out $$run \
	      > $$run.log 2>&1 || { status=1; echo "MISSED OR FAILED, see $$run.log"; }; \
	    grep -E "^(row|$$bench) " $$run.log; \
	  done; \
	done; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
