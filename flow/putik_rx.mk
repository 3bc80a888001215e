# putik_rx through the stock flow
export DESIGN_NAME = putik_rx
include $(PUTIK_ROOT)/flow/common.mk

# Buffer the inputs alone. A buffer on the rx_word_clk port makes the clock tree builder take
# the word clock's net as buffered already, and it leaves the 135 word-domain registers on the
# divider's bare output.
export BUFFER_PORTS_ARGS = -inputs
