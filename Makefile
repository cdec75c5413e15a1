CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all rtl rx budget test test-tools test-logic signoff pending clean

all: rtl rx

rtl: build/popmix_cal.vvp

build/popmix_cal.vvp: rtl/popmix_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

rx: rtl
	signoff sim signoff/popmix.toml rx --corner tt -j $(JOBS)

budget:
	signoff sim signoff/popmix.toml rx_capacitive --corner tt --at f_lo=915e6 -j $(JOBS)

test: test-tools test-logic signoff pending
	@echo "make test: 3 passed, 0 failed (tone extraction tests, logic testbench, signoff run)"

test-tools:
	tclsh tests/tone.test

test-logic:
	mkdir -p build
	iverilog -g2012 -o build/popmix_cal_tb.vvp rtl/popmix_cal.sv tests/popmix_cal_tb.sv
	vvp -n build/popmix_cal_tb.vvp

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
