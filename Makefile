CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
DRAWN := popmix_switch_quad popmix_lo_final popmix_ota
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl rx budget layout extract pictures test test-tools test-merge test-logic signoff pending clean

all: rtl rx

rtl: build/popmix_cal.vvp

build/popmix_cal.vvp: rtl/popmix_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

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
SUITES := test-tools test-merge test-logic signoff

test:
	@passed=0; failed=0; for suite in $(SUITES); do \
	  if $(MAKE) --no-print-directory $$suite; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "make test: $$suite failed"; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: $$passed of $$((passed + failed)) suites passed ($(SUITES))"; \
	test $$failed -eq 0

test-tools:
	tclsh tests/tone.test

test-merge:
	tclsh tests/merge.test

test-logic:
	mkdir -p build
	iverilog -g2012 -o build/popmix_cal_tb.vvp rtl/popmix_cal.sv tests/popmix_cal_tb.sv
	vvp -n build/popmix_cal_tb.vvp

signoff: rtl layout extract
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
