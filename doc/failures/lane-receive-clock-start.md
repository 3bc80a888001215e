# Receive clock starting late at ss_hot

The first lane run at ss_hot on the logic's codes (run 9 in `runs/lane.md`, 144 bits on the schematics) reported 62 errors in 129 compared bits, while each amplifier's latch agreed with the sign of its input at every one of its 66 instants. The receive clock had skipped edges from 2.0 ns to 5.3 ns after the start of the run: `ck_e` rose at 1.80 and 2.02 ns, then at 4.28 ns, and steadily only from 5.28 ns. The clock amplifier (mismatch seed 103) toggles at ss_hot on the full clock lobe but not at 0.8 of it, and the lobes are still building up in the first nanoseconds after the clock bridge starts. The receive window opened at 3 ns, so only 125 received bits overlapped the 144 sent ones at the true alignment, and the comparison, which needs 127, settled on a wrong one.

The lane now sends 160 bits and prints `rx_clock_start_ns`, the first `ck2_rx` edge after the last gap. Run 10 then read 2 errors at ss_hot, both in the first word after the gap, which holds the deserialiser's last capture from before it. The comparison now starts one word after the clock runs steadily (`compare_from_ns`), and run 11 compared 137 bits at ss_hot without error. The late start itself belongs to the clock amplifier's small threshold margin, which stays pending with review finding R8.
