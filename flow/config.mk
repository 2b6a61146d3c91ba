NIPOX := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nipox_ctrl
export DESIGN_NICKNAME = nipox_ctrl
export PLATFORM = sky130hd

# the cells that the macro benches simulate, placed as they are
export VERILOG_FILES = $(NIPOX)/rtl/nipox_ctrl_cells.sv
export NIPOX_SDC = $(NIPOX)/flow/nipox_ctrl.sdc
export SDC_FILE = $(NIPOX_SDC)
export PRE_CTS_TCL = $(NIPOX)/flow/nipox_ctrl_cts.tcl
export POST_CTS_TCL = $(NIPOX)/flow/nipox_ctrl_cts.tcl
export SYNTH_HDL_FRONTEND = slang

# nearest Liberty to the VDDC range of 1.14 to 1.26 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export HOLD_SLACK_MARGIN = 0.05
export NUM_CORES = 2
