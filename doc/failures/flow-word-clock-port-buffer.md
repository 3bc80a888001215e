# Port buffer hides the word clock from the clock tree builder

With the divider fixed, clock-tree synthesis of `putik_rx` ran but built no tree for `rx_word_clk` (flow run F3 in `runs/flow.md`). The flow buffers every port before global placement, and the buffer on the `rx_word_clk` output made the tree builder report the net as buffered already ("already has clock buffer") and skip it. The divider's own output drove all 135 word-domain registers with a 1.3 ns slew, 670 ps of clock-to-output delay, and the path from the slip toggle into the `ck2_rx` domain missed setup by 646 ps at the slow library corner.

Fix: `flow/putik_rx.mk` buffers the inputs alone (`BUFFER_PORTS_ARGS = -inputs`). The tree builder then finds the word clock's net with its 134 sinks and the port, and builds its tree.
