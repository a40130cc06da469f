export DESIGN_NAME = fagus_seq
export PLATFORM    = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/fagus_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SEQ_OUTPUT_LOADS   = $(FLOW_SOURCE)/output_loads.sdc
export SEQ_DERATE         = $(FLOW_SOURCE)/derate.tcl

# repair at the slow cold corner and the fast one; ss_100C_1v60 is timed after the flow
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# OR gates, wide NOR gates and the non-inverting mux take 0.55 to 1.4 ns at
# ss_n40C_1v60, two to five times a NAND of the same inputs, so they are not used.
export DONT_USE_CELLS = sky130_fd_sc_hd__or* sky130_fd_sc_hd__nor4* \
    sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__mux4_* sky130_fd_sc_hd__a2111* \
    sky130_fd_sc_hd__o41* sky130_fd_sc_hd__xor3* sky130_fd_sc_hd__xnor3* \
    sky130_fd_sc_hd__a222* sky130_fd_sc_hd__a221o* sky130_fd_sc_hd__a311o* \
    sky130_fd_sc_hd__o311a* sky130_fd_sc_hd__o32a* sky130_fd_sc_hd__maj3*

# Every output leaves its register through at most one gate, so neither the
# ports nor placement get buffers, and one clock buffer drives every register.
export DONT_BUFFER_PORTS      = 1
export GPL_TIMING_DRIVEN      = 0
export POST_CTS_TCL           = $(FLOW_SOURCE)/clock_one_level.tcl
export SKIP_CTS_REPAIR_TIMING = 1

export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.55
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

export OR_SEED = 1

# The written SDC of each step drops the derate, so every step that times
# the design sets it again after loading.
export PRE_FLOORPLAN_TCL                = $(SEQ_DERATE)
export PRE_RESIZE_TCL                   = $(SEQ_DERATE)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_DERATE)
export PRE_CTS_TCL                      = $(SEQ_DERATE)
export PRE_GLOBAL_ROUTE_TCL             = $(SEQ_DERATE)
export PRE_DETAIL_ROUTE_TCL             = $(SEQ_DERATE)
export PRE_FINAL_REPORT_TCL             = $(SEQ_DERATE)
