# settings that both logic blocks share
export PLATFORM = asap7
export DESIGN_NICKNAME = $(DESIGN_NAME)

export VERILOG_FILES = $(PUTIK_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE      = $(PUTIK_ROOT)/flow/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# synthesise on the slow library, repair at both ends
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 10

# worst slack at each library corner, written after the final report
export POST_FINAL_REPORT_TCL = $(PUTIK_ROOT)/flow/corner_slack.tcl

# Route on the access points that global routing stored. The stock detailed router computes
# them again, about 150 CPU s for putik_rx, and finds the same ones when nothing moved since.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
