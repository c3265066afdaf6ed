# nt_logic on sky130hd

export DESIGN_NAME = nt_logic
export DESIGN_NICKNAME = nt_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/nt_logic.sv
export SDC_FILE = $(DESIGN_DIR)/nt_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave the adders to abc. The kit's full-adder cells cost about 3.5 ns on
# the slow corner's adder paths in an earlier form of the logic.
export ADDER_MAP_FILE :=

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair against both corners. The libraries nearest the macro's slow
# (ss, 1.62 V, -20 C) and fast (ff, 1.98 V, 85 C) corners are taken, since
# the input delays in the SDC were measured there.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing only after the tree is built, in post_cts.tcl, which reads
# the SDC again under its own name because SDC_FILE is unset by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export NT_SDC_FILE = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl
