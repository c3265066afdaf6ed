# nervetap build and checks

BUILD   ?= build
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL     := rtl/nt_logic.sv
COSIM   := $(BUILD)/cosim/nt_cosim.so
CORE    := $(BUILD)/layout/nt_core.gds
LAUNCH  := $(BUILD)/layout/nt_launch.gds
ISOGATE := $(BUILD)/layout/nt_isogate.gds

.PHONY: all cosim layout layout-launch layout-isogate layout-plot budgets logic logic-bench reset-test unit test signoff check detect detect-routed map clean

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

# Draw the core, the launch block and the isolation gate
layout: $(CORE) $(LAUNCH) layout-isogate

$(CORE): layout/nt_core.py
	$(PYTHON) layout/nt_core.py --out $@

layout-launch: $(LAUNCH)

$(LAUNCH): layout/nt_launch.py layout/nt_core.py spice/nt_launch.sp
	$(PYTHON) layout/nt_launch.py --out $@

# Draw the isolation gate, and its row of 65 on the core's pitch for the area
layout-isogate: $(ISOGATE)

$(ISOGATE): layout/nt_isogate.py layout/nt_core.py
	$(PYTHON) layout/nt_isogate.py --out $@ --row $(BUILD)/layout/nt_isogate_row.gds

# Plot the drawn blocks for the documents
layout-plot: $(CORE) $(LAUNCH) $(ISOGATE)
	$(PYTHON) scripts/plot_layout.py --gds $(CORE) --out doc/nt_core_layout.png
	$(PYTHON) scripts/plot_layout.py --gds $(ISOGATE) --cell nt_isogate --out doc/nt_isogate_layout.png
	$(PYTHON) scripts/plot_layout.py --gds $(LAUNCH) --cell nt_launch --out doc/nt_launch_layout.png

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

# Run the logic through the OpenROAD flow and print its sign-off figures
.PHONY: flow
flow:
	$(PYTHON) flow/run.py --work $(BUILD)/flow

# Run the detection bench at the typical corner
detect: cosim layout
	$(SIGNOFF) sim signoff/nervetap.toml detect --corner typical

# Rerun detect at fast with the routed logic's clock insertion and input paths
ROUTED := $(BUILD)/detect-routed
detect-routed: cosim layout
	mkdir -p $(ROUTED)
	$(PYTHON) flow/run.py --work $(BUILD)/flow > $(ROUTED)/flow.txt || { cat $(ROUTED)/flow.txt; exit 1; }
	NERVETAP_CLOCK_INSERTION_NS=$$(sed -n 's/^clock_insertion_max_fast_ns = //p' $(ROUTED)/flow.txt) \
	NERVETAP_PH_PATH_NS=$$(sed -n 's/^ph_path_fast_ns = //p' $(ROUTED)/flow.txt) \
	NERVETAP_Q_PATH_NS=$$(sed -n 's/^q_path_fast_ns = //p' $(ROUTED)/flow.txt) \
	$(SIGNOFF) sim signoff/nervetap.toml detect --corner fast --samples 0 --out $(ROUTED)/sim

# Map detection over the attack from the model, fitted by the model bench at
# each corner and, at typical, at the coldest and hottest temperature; at most
# three benches run at once
MAP_CORNERS := typical slow fast
MAP_TEMPS := -20 85
MAP_RUN = $(BUILD)/map/$(1)/spec/model/$(2)/model_parameters.json
map: cosim layout
	mkdir -p $(BUILD)/map
	pids=""; for corner in $(MAP_CORNERS); do \
		echo "map: model bench at $$corner"; \
		$(SIGNOFF) sim signoff/nervetap.toml model --corner $$corner --samples 0 --out $(BUILD)/map/$$corner \
			> $(BUILD)/map/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	pids=""; for temp in $(MAP_TEMPS); do \
		echo "map: model bench at typical and $$temp C"; \
		$(SIGNOFF) sim signoff/nervetap.toml model --corner typical --at temp=$$temp --samples 0 \
			--out $(BUILD)/map/typical_$$temp > $(BUILD)/map/typical_$$temp.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) -m model.map $(foreach corner,$(MAP_CORNERS),$(call MAP_RUN,$(corner),$(corner))) \
		--temperatures $(foreach temp,$(MAP_TEMPS),$(call MAP_RUN,typical_$(temp),typical_temp_$(temp).0)) \
		--out doc --json $(BUILD)/map/detection_map.json
	$(PYTHON) scripts/plot_supply.py $(call MAP_RUN,typical,typical) \
		$(foreach temp,$(MAP_TEMPS),$(call MAP_RUN,typical_$(temp),typical_temp_$(temp).0)) \
		--out doc/reading_supply.png --label "(make map)"

check: unit logic budgets signoff

clean:
	rm -rf $(BUILD)
