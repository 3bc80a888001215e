# putik_rx through the stock flow
export PLATFORM    = asap7
export DESIGN_NAME = putik_rx
export DESIGN_NICKNAME = putik_rx

export VERILOG_FILES = $(PUTIK_ROOT)/rtl/putik_rx.sv
export SDC_FILE      = $(PUTIK_ROOT)/flow/putik_rx.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesise on the slow library, repair at both ends
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export HOLD_SLACK_MARGIN = 10

# Buffer the inputs alone. A buffer on the rx_word_clk port makes the clock tree builder take
# the word clock's net as buffered already, and it leaves the 135 word-domain registers on the
# divider's bare output.
export BUFFER_PORTS_ARGS = -inputs

export POST_FINAL_REPORT_TCL = $(PUTIK_ROOT)/flow/corner_slack.tcl
