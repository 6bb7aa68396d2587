# Wake-up sequencer on sky130hd

# Paths count from this folder, so a copy of the project builds its own RTL
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lna_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../../rtl/lna_seq.sv)
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Corners, slow at 1.60 V and fast at 1.95 V, both at -40 C
# At 1.60 V the cold library is slower than the 100 C one in this kit, so the
# slow corner is taken cold too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair
export HOLD_SLACK_MARGIN = 0.1

# Two threads, since the machine is shared
export NUM_CORES = 2
