# A stop after the start word that delayed its match

The first run of `loss_wake_even_words` on the guard words failed one of its four losses (run G2 in `runs/logic.md`, model with logic, run 22's tt parameters). The forwarded clock missed 24 cycles of 4 GHz about 20 ns after the transmitter left idle, and the burst after that wake stayed invalid until the next wake, 87.6 word clocks after the wake that the case judged. The case expected right words within 32 word clocks of that wake, because it took the start word as matched after the monitor's flag.

Two things met here. The stop fell in the bit stream just after the start word, but before the word clock edge that matched it, so that edge came only when the clock was back. The monitor's clean window begins at the last `clk_local` edge before the match, so the missing periods lay before it and the monitor reported the window clean. The stop had removed three guard words, however, so the receiver's sixteenth guard word was a user word, and the check of every guard word against the alignment word at the start word's offset kept the burst invalid. That is the intended result: a flag that rises after the match keeps the burst invalid. The case, for its part, recorded each match one word clock late, because it read the framing's state at the rising edge before the edge's own update, so the match seemed to follow the flag and the case judged the wrong wake.

Fix: the guard check stays as the guard against stops that the clean window cannot see, and the guide says so. The case reads the framing's state after each edge has settled, so each match carries the time of its own edge. The same sequence then passed all four losses, with the third judged at the next wake (run G6).
