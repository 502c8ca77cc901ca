PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = refbuf_seq
export DESIGN_NICKNAME = refbuf_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/refbuf_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS

# Both views are at -40 C, where the cells are slowest at 1.60 V and fastest at
# 1.95 V, the kit's nearest supplies to the macro's 1.62 to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND ROUTING

export CORE_UTILIZATION = 20

# The stock grid's met5 straps need about 29 um of core height, or pdngen
# stops with PDN-0185. The counter alone snapped to 10 rows (27.2 um) with the
# default 1 um margin, and the 2 um margin gave it an eleventh. With the level
# select the core has 17 rows, and the margin is kept.
export CORE_MARGIN = 2
export OR_SEED = 7
export NUM_CORES = 2
