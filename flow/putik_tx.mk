# putik_tx through the stock flow
export DESIGN_NAME = putik_tx
include $(PUTIK_ROOT)/flow/common.mk

# The transmit block and the scrambler that it shares with the receive block.
export VERILOG_FILES = $(PUTIK_ROOT)/rtl/putik_scrambler.sv $(PUTIK_ROOT)/rtl/putik_tx.sv
