CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
DRAWN := popmix_switch_quad popmix_lo_final popmix_ota
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl gates rx budget layout extract pictures model-args model-records linearity test test-tools test-merge test-gates test-logic test-logic-routed check-model-args signoff pending clean

all: rtl rx

rtl: build/popmix_cal.vvp

build/popmix_cal.vvp: rtl/popmix_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# popmix_cal as XSPICE gates for the benches and as a Verilog netlist, both from Yosys's BLIF
GATES := build/gates/popmix_cal

gates: $(GATES).spice

$(GATES).blif: rtl/popmix_cal.sv tools/gates_synth.tcl
	mkdir -p build/gates
	yosys -q -l $(GATES).synth.log -c tools/gates_synth.tcl -- popmix_cal $@.tmp rtl/popmix_cal.sv
	mv $@.tmp $@

$(GATES).spice $(GATES).v &: $(GATES).blif tools/gates.tcl
	tclsh tools/gates.tcl $< $(GATES).spice $(GATES).v

# drawn core: one magic script per cell, run in build/layout
layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	test -f $@

# capacitance extraction with parallel fingers merged
extract: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.mag cells/%.spice tools/extract.tcl tools/merge.tcl
	mkdir -p build/pex
	cd build/pex && EXTRACT_CELL=$* $(MAGIC) ../../tools/extract.tcl > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	tclsh tools/merge.tcl build/pex/$*.flat.spice > $@.tmp && mv $@.tmp $@

# layout pictures for the documents
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.mag tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=build/layout/$*.gds -rd png=$@

rx: rtl layout extract
	signoff sim signoff/popmix.toml rx --corner tt -j $(JOBS)

budget:
	signoff sim signoff/popmix.toml rx_capacitive --corner tt --at f_lo=915e6 -j $(JOBS)

# every suite runs even after a failure, and the summary counts what ran
# signoff's flow bench leaves the routed netlist in build/flow, so test-logic after it does not route again
SUITES := test-tools test-merge test-gates signoff check-model-args test-logic

test:
	@passed=0; failed=0; for suite in $(SUITES); do \
	  if $(MAKE) --no-print-directory $$suite; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "make test: $$suite failed"; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: $$passed of $$((passed + failed)) suites passed ($(SUITES))"; \
	test $$failed -eq 0

test-tools:
	@status=0; for suite in tone trim trim_sweep check_model_args datasheet_plots; do tclsh tests/$$suite.test || status=1; done; exit $$status

test-merge:
	tclsh tests/merge.test

# the converter's tests, the netlist proven against the RTL, and the gates run in ngspice against Icarus.
# The netlist's flop has an asynchronous set and reset, which Yosys reports as a complex reset
test-gates: gates
	tclsh tests/gates.test
	yosys -q -w 'Complex async reset' -l $(GATES).equiv.log -c tools/gates_equiv.tcl -- popmix_cal $(GATES).v rtl/popmix_cal.sv
	@grep -h 'Of those cells\|Equivalence successfully proven' $(GATES).equiv.log
	tclsh tests/gates_sim.tcl build/gates/sim

# the logic command bench as signoff runs it, logs in build/logic, then the same benches on the routed netlist
test-logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh tools/logic.tcl > build/logic/figures.txt
	@cat build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt && grep -qx 'unknown_outputs = 0' build/logic/figures.txt \
	  || { echo "test-logic: the logic benches failed, see build/logic"; exit 1; }
	@$(MAKE) --no-print-directory test-logic-routed

# the kit's functional models without their unit delay; the benches read the outputs 10 ns after each
# clock edge, so UNIT_DELAY=#1 passes as well
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ROUTED := build/flow/results/sky130hd/popmix_cal/base/6_final.v

test-logic-routed: $(ROUTED)
	@mkdir -p build/logic/routed
	SIGNOFF_DIR=build/logic/routed tclsh tools/logic.tcl \
	  -sources "$(ROUTED) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v" \
	  -defines "FUNCTIONAL=1 UNIT_DELAY=" > build/logic/routed/figures.txt
	@cat build/logic/routed/figures.txt
	@grep -qx 'failures = 0' build/logic/routed/figures.txt && grep -qx 'unknown_outputs = 0' build/logic/routed/figures.txt \
	  || { echo "test-logic: the logic benches failed on the routed netlist, see build/logic/routed"; exit 1; }

# the routed netlist, routed again only when it is older than the RTL or the flow's settings
$(ROUTED): rtl/popmix_cal.sv flow/config.mk flow/popmix_cal.sdc
	$(MAKE) --no-print-directory flow

signoff: rtl gates layout extract
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# stock OpenROAD flow for popmix_cal, logs in build/flow/run
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow/run tclsh tools/flow.tcl

# the model's parameters at tt and ss_hot for the logic bench, from the model bench at each corner
model-args: rtl gates layout extract
	for corner in tt ss_hot; do \
	  signoff sim signoff/popmix.toml model --corner $$corner --out build/model_args_$$corner -j 1 || exit 1; \
	  { echo "# generated by 'make model-args' from the model bench at $$corner; do not edit"; \
	    cat build/model_args_$$corner/spec/model/$$corner/model.args; } > model/popmix_model_$$corner.args; \
	done

# committed model parameters against the model bench of the last signoff run at the same corner
check-model-args:
	@status=0; for corner in tt ss_hot; do \
	  tclsh tools/check_model_args.tcl model/popmix_model_$$corner.args build/signoff/popmix/spec/model/$$corner/model.args || status=1; \
	done; exit $$status

# records too long for CI, on the model with its typical parameters, written to doc/model_records.rst
model-records:
	tclsh tools/model_records.tcl

# transistor compression, two-tone and blocker sweeps at tt and ss_hot, written to doc/linearity_records.rst
linearity: rtl gates layout extract
	tclsh tools/linearity.tcl -corners "tt ss_hot" -jobs $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# datasheet plots in doc/ from a whole run, LABEL naming the run on each plot
RUN ?= build/signoff/popmix
.PHONY: datasheet-plots
datasheet-plots:
	@test -n "$$LABEL" || { echo 'make datasheet-plots: LABEL="..." must name the run'; exit 1; }
	tclsh tools/datasheet_plots.tcl $(RUN) "$$LABEL"
