# Word register one ck2_rx period ahead of the word clock

Clock-tree synthesis of `putik_rx` on the first stock-flow placement, with the word clock defined (flow run F1b in `runs/flow.md`), ended with 76 setup violations, the worst −518 ps at the slow library corner, and 105 hold violations, the worst −144 ps at the fast one.

The word register `word_hold` loaded on the `ck2_rx` edge one period before `rx_word_clk` rose, so every path from it into the word domain had 500 ps. Behind it sit the shift into the previous word, both PRBS7 checkers, their error counts and the ones counts of calibration, about 1.1 ns on the slow library with the 5 % derate. The checkers counted zeros and failures bit by bit, which synthesis maps to ripple chains of full adders. STA also took the hold check at the same edge, because nothing told it that the register moves once in four `ck2_rx` cycles, and the word clock comes 130 ps late through its divider.

Fix: the word clock now rises two `ck2_rx` periods after the load (`word_clock_n` in `rtl/putik_rx.sv`), and the constraints give the paths from `word_hold` two periods of setup and place the hold check at the next load, two periods after the capture (`set_multicycle_path` in `flow/putik_rx.sdc`). That alone left −59 ps after global routing (run F3b), so the checkers now judge all eight bits at once from the history and count with a balanced tree. An exhaustive Icarus comparison of the old and new checker over every word, history and zero count (262,144 cases) found no difference. The slip request from the word domain is sampled in the `ck2_rx` domain before it is used, since the word clock's late edge left the old compare −25 ps. The latency grows by a quarter of a word clock, from 3.335 to 3.585 (logic bench runs G1 and G2 in `runs/flow.md`, model with logic).
