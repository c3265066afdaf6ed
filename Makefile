# nervetap build and checks

BUILD   ?= build
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL     := rtl/nt_logic.sv
COSIM   := $(BUILD)/cosim/nt_cosim.so
CORE    := $(BUILD)/layout/nt_core.gds

.PHONY: all cosim layout layout-plot budgets logic logic-bench reset-test unit test signoff check detect clean

all: cosim

# Build the co-simulation library for ngspice's d_cosim
cosim: $(COSIM)

$(COSIM): rtl/nt_cosim.v $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen ../../rtl/nt_cosim.v ../../$(RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	@# The benches list the d_cosim inputs in this port order
	grep -o 'VL_DATA([0-9]*,[a-z_]*' $(BUILD)/cosim/nt_cosim_obj_dir/inputs.h | cut -d, -f2 | tr '\n' ' ' \
		| grep -qx 'control samples_high samples_low ' \
		|| { echo "vlnggen changed the input order"; cat $(BUILD)/cosim/nt_cosim_obj_dir/inputs.h; exit 1; }

# Draw the core
layout: $(CORE)

$(CORE): layout/nt_core.py
	$(PYTHON) layout/nt_core.py --out $@

# Plot the drawn core for the documents
layout-plot: $(CORE)
	$(PYTHON) scripts/plot_layout.py --gds $(CORE) --out doc/nt_core_layout.png

# Check the drawn core's skew, tap loading and area
budgets: $(CORE)
	$(SIGNOFF) extract signoff/nt_core.toml nt_core
	$(PYTHON) layout/budgets.py --gds $(CORE) --netlist $(BUILD)/extracted/nt_core.spice

# Build and run the self-checking logic bench
$(BUILD)/logic/Vnt_logic: verif/logic_tb.cpp $(RTL)
	rm -rf $(BUILD)/logic
	mkdir -p $(BUILD)/logic
	verilator --cc --exe --build -j 2 -Wall --top-module nt_logic $(RTL) verif/logic_tb.cpp \
		-Mdir $(BUILD)/logic > $(BUILD)/logic/build.log 2>&1 || { cat $(BUILD)/logic/build.log; exit 1; }

logic-bench: $(BUILD)/logic/Vnt_logic
	$(BUILD)/logic/Vnt_logic

# Run the reset test in Icarus
$(BUILD)/reset/reset.vvp: verif/reset_tb.sv $(RTL)
	mkdir -p $(BUILD)/reset
	iverilog -g2012 -o $@ verif/reset_tb.sv $(RTL)

reset-test: $(BUILD)/reset/reset.vvp
	vvp -n $(BUILD)/reset/reset.vvp

logic: logic-bench reset-test

# Run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration
signoff: cosim layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Run the detection bench at the typical corner
detect: cosim
	$(SIGNOFF) sim signoff/nervetap.toml detect --corner typical

check: unit logic budgets signoff

clean:
	rm -rf $(BUILD)
