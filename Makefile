# caret-bridge build and test targets

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout layout-png plots model-tt model-mismatch model-density check test test-measure test-logic logic signoff pending codes weights crossings clean

all: rtl

# debian packages that the scripts use; the eda tools and the kit come with the machine image
setup:
	@for tool in signoff ngspice iverilog vvp magic klayout netgen openroad yosys; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: no OpenROAD flow scripts under FLOW_HOME" >&2; exit 1; }
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib procps gnuplot-nox time make >/dev/null

rtl: $(BUILD)/rtl/sar_cosim.vvp

$(BUILD)/rtl/sar_cosim.vvp: rtl/sar_cosim.sv rtl/sar_logic.sv rtl/kit_cells.f
	mkdir -p $(BUILD)/rtl
	PDK_ROOT=$(PDK_ROOT) iverilog -g2012 -c rtl/kit_cells.f -o $@ rtl/sar_cosim.sv rtl/sar_logic.sv

LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)

# magic goes on past a script error, so a missing gds is the failure
$(BUILD)/layout/%.gds: layout/%.tcl
	rm -f $@
	mkdir -p $(BUILD)/layout
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null >$(BUILD)/layout/$*.log 2>&1 || { cat $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { cat $(BUILD)/layout/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

# the committed pictures of the drawn cells, rendered from the built gds
PYTHON_EXE ?= /opt/eda/bin/python
layout-png: layout
	for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) scripts/layout_png.py $$gds doc/$$(basename $$gds .gds).png || exit 1; \
	done

test-measure:
	tclsh tests/test_measure.tcl
	tclsh tests/test_sine_fit.tcl
	tclsh tests/test_model.tcl

test-logic:
	bash tests/run_logic.sh

# the logic inside the model with ideal parameters and the reset test, as signoff's logic bench runs it
logic:
	tclsh scripts/logic_bench.tcl $(BUILD)/logic

# every configuration in signoff/, whole; the last line of each run is its verdict
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: test-measure test-logic
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

check: setup
	$(MAKE) --no-print-directory test

# the converter at typical, with the codes it gave for the six dc inputs, one run without mismatch
codes: setup rtl layout
	$(SIGNOFF) sim signoff/adc.toml dc --corner tt --samples 0 --out $(BUILD)/codes
	@cat $(BUILD)/codes/spec/dc/tt/post.log

# each block's shortest bench, the dc deck and the wake deck at the crossings of the ranges, the
# wake deck alone where VDDD sits below VDDA, and the wake deck at other clocks and with a reset
# during the wake-up, outside ci; a point whose run fails still gets its entry, and the target
# fails after writing the table
CROSSING_POINTS := ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := sampler comparator_noise buffer_loop startup buffer_ripple vref_kick dac_weights dc wake
SPLIT_POINT := ff_hot_split_supply
crossings: setup rtl layout
	@for point in $(CROSSING_POINTS); do \
	  $(SIGNOFF) sim crossings/adc.toml $(CROSSING_BENCHES) --corner $$point --samples 0 -j 3 \
	    --out $(BUILD)/crossings/$$point > $(BUILD)/crossings-$$point.log 2>&1 || true; \
	done
	@$(SIGNOFF) sim crossings/adc.toml wake --corner $(SPLIT_POINT) --samples 0 \
	  --out $(BUILD)/crossings/$(SPLIT_POINT) > $(BUILD)/crossings-$(SPLIT_POINT).log 2>&1 || true
	@$(SIGNOFF) sim signoff/adc.toml wake --corner tt,ss_cold --samples 0 -j 2 \
	  --out $(BUILD)/crossings/corners > $(BUILD)/crossings-corners.log 2>&1 || true
	@tclsh scripts/wake_variants.tcl $(BUILD)/crossings/wake_variants.md \
	  tt $(BUILD)/crossings/corners ss_cold $(BUILD)/crossings/corners || true
	tclsh scripts/crossings.tcl -append $(BUILD)/crossings/wake_variants.md doc/crossings.md $$(git rev-parse --short HEAD) \
	  $(foreach point,$(CROSSING_POINTS) $(SPLIT_POINT),$(point) $(BUILD)/crossings/$(point))

# model records too long for ci, on block runs at tt made first; results in doc/
model-tt: setup rtl layout
	$(SIGNOFF) sim signoff/adc.toml model --corner tt --out $(BUILD)/model-tt
model-mismatch: model-tt
	tclsh scripts/model_sweeps.tcl mismatch $(BUILD)/model-tt/spec/model/tt/model.par \
	  $(BUILD)/model-mismatch doc/model_mismatch.md $$(git rev-parse --short HEAD)
model-density: model-tt
	tclsh scripts/model_sweeps.tcl density $(BUILD)/model-tt/spec/model/tt/model.par \
	  $(BUILD)/model-density doc/model_density.md $$(git rev-parse --short HEAD)

# integer weights for the logic, fitted to the dac_weights steps at tt
weights: setup layout
	$(SIGNOFF) sim signoff/adc.toml dac_weights --corner tt --out $(BUILD)/weights
	tclsh scripts/fit_weights.tcl $(BUILD)/weights/spec/dac_weights/tt

# the datasheet's plots from the last whole signoff run of adc.toml
plots:
	tclsh scripts/plots.tcl $(BUILD)/signoff/adc doc

clean:
	rm -rf $(BUILD)
