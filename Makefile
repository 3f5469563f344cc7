# caret-bridge build and test targets

SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test test-measure test-logic signoff pending codes clean

all: rtl

rtl: $(BUILD)/rtl/sar_cosim.vvp

$(BUILD)/rtl/sar_cosim.vvp: rtl/sar_cosim.sv rtl/sar_logic.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/sar_cosim.sv rtl/sar_logic.sv

test-measure:
	tclsh tests/test_measure.tcl

test-logic:
	bash tests/run_logic.sh

# every configuration in signoff/, whole; the last line of each run is its verdict
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: test-measure test-logic
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# the converter at typical, with the codes it gave for the six dc inputs
codes: rtl
	$(SIGNOFF) sim signoff/adc.toml dc --corner tt

clean:
	rm -rf $(BUILD)
