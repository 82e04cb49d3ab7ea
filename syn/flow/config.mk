export DESIGN_NAME = wimn_seq
export PLATFORM    = sky130hd

WIMN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
PDK_ROOT  ?= /opt/pdk
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(WIMN_ROOT)/rtl/wimn_seq.sv
export SDC_FILE           = $(WIMN_ROOT)/syn/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit has no view at 1.62 V or 1.98 V. At 1.60 V the ss cells are slower
# at -40 C than at 100 C, and at 1.95 V the ff flip-flops are faster at -40 C,
# so both corners use the cold views.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30

# RUN
export OR_SEED   = 1
export NUM_CORES = 2

# REPORTS
# Slack at each corner, the antenna count and the powered netlist
export POST_FINAL_REPORT_TCL = $(WIMN_ROOT)/syn/flow/final.tcl
