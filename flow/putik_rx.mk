# putik_rx through the stock flow
export DESIGN_NAME = putik_rx
include $(PUTIK_ROOT)/flow/common.mk

# The receive block is a module a file, its package read first.
export VERILOG_FILES = $(PUTIK_ROOT)/rtl/putik_rx_pkg.sv $(filter-out %/putik_rx_pkg.sv,$(sort $(wildcard $(PUTIK_ROOT)/rtl/putik_rx*.sv))) \
  $(PUTIK_ROOT)/rtl/putik_scrambler.sv

# Buffer the inputs alone. A buffer on the rx_word_clk port makes the clock tree builder take
# the word clock's net as buffered already, and it leaves the 135 word-domain registers on the
# divider's bare output.
export BUFFER_PORTS_ARGS = -inputs
