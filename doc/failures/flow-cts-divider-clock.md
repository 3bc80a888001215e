# Clock tree builder stops on the word clock divider

Clock-tree synthesis of `putik_rx` ended with a segmentation fault in three forms of the word clock's generated clock (flow runs F1 and F2 in `runs/flow.md`). It crashed with the clock on the inverter that synthesis placed after the divider register, and again once synthesis had merged the divider with the nibble counter's top bit, whose output also feeds the counter's own logic, whether or not the clock was inverted or declared as a plain clock on that pin. It built the tree with the clock on the output of a divider register that drives nothing but the clock.

The high-true divider `word_clock <= nibble_count == 1 || nibble_count == 2` equals the next value of `nibble_count[1]`, so synthesis keeps one register for both.

Fix: the divider is held low-true (`word_clock_n`), which no other register equals, and `rx_word_clk` is its complement. `flow/putik_rx.sdc` walks back from the `rx_word_clk` port through single-input cells to the divider register, checks that it is a register on `ck2_rx`, and creates the generated clock on its output with the inversion that it counted, so the constraint does not depend on the names that synthesis gives.
