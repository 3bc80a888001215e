# The transmitter reset case counted the words around the reset in the wrong place

The first version of the case `tx_reset_alone` passed all three resets (run U4 in `runs/logic.md`, model with logic), but it judged less than it said. It polled `tx_ready` every 64 word clocks, so by the time it dropped the words sent before the reset from the scoreboard, the tolerant scoreboard had already skipped them on the first new word and counted them lost, and up to 64 of the words after the relock went unjudged for order. With `tx_ready` polled every word clock, the two resets in data failed (run U7): one word was counted lost after the relock. That word had been offered on the last `tx_word_clk` edge before the reset fell and was never taken, because the reset stopped the divider, but its taking time lay after the reset, so the case did not count it among the words lost at the reset.

Fix: the case polls `tx_ready` every word clock and, when it rises, counts every word still expected whose taking time lies before that rise as lost at the reset, then judges the order of every word after it. All three resets then passed with 3, 0 and 3 words lost at the reset and none after the relock (run U8).
