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

# The core is one row in from the top and bottom edges and six sites in from
# the sides, which leaves room to route from the edge pins into the rows.
# CORE_MARGIN applies only to CORE_UTILIZATION and is dropped with it: it was
# widened for the stock grid's met5 straps (PDN-0185), and this grid has none.
export DIE_AREA = 0 0 46 65.28
export CORE_AREA = 2.76 2.72 43.24 62.56
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl

# The block is a cell of the drawn macro, which keeps met5 for itself, so the
# signals stop at met4 as the grid does.
export MAX_ROUTING_LAYER = met4

export OR_SEED = 7
export NUM_CORES = 2
