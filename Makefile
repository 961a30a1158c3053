# Seiga LNTA build, runs and checks

CONFIG   := signoff/seiga.toml
BUILD    := build
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
TCLSH    ?= tclsh

.PHONY: all logic rx signoff test test-measure pending clean

all: logic

# LOGIC
# The co-simulation model of seiga_ctrl that the whole-circuit benches load through d_cosim
logic: $(BUILD)/ctrl/seiga_ctrl.vvp

$(BUILD)/ctrl/seiga_ctrl.vvp: rtl/seiga_ctrl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# MAIN JOB
# The receive run of the whole circuit, with its logic, at the typical corner
rx: logic
	$(SIGNOFF) sim $(CONFIG) rx --corner typ

# CHECKS
# signoff/pending is printed whatever the verdict, and the verdict's exit status is kept
test: test-measure logic
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test-measure:
	$(TCLSH) tests/run.tcl

signoff: logic
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
