export DESIGN_NAME = megmira_seq
export DESIGN_NICKNAME = megmira_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(MEGMIRA_ROOT)/rtl/megmira_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MEGMIRA_ROOT)/flow/megmira_seq.sdc

# the slow view sits below the macro's 1.62 V and the fast view below its 0 C,
# so both lie beyond its range on the pessimistic side
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so the SDC is read again after
# clock tree synthesis and the repair runs there instead
export SKIP_CTS_REPAIR_TIMING = 1
export MEGMIRA_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(MEGMIRA_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(MEGMIRA_ROOT)/flow/corners.tcl
