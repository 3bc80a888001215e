# Lane reads sampling instants inside the receive clock's start-up gap

The lane at ss_hot with `wire_sa` and `wire_dly` at 2 (the trial in `runs/wire2.md`, schematic, on the design of run 11) exited 0 but printed 1 error in 136 bits, a pulse of −96.9 mV, an odd margin of −82.5 mV and a model error of 222.5 %. After the receive clock ran steadily, the input at every sampling instant had the sign of its sent bit.

The receive clock skipped edges until 5.50 ns, and each amplifier was clocked once inside the gap (4.40 and 4.51 ns). The bench takes every amplifier edge after 3 ns as a sampling instant, and the comparison treats the instants as consecutive bits. The odd decision at 4.51 ns read −96.9 mV on a zero, which was right for that moment, but it was set against the bit that follows the even decision at 4.40 ns. The odd latch held the same decision until the next odd edge at 5.51 ns, so the first compared word (read at 6.004 ns, one word after the clock runs steadily) still carried it as `rxd1`. In run 11 at normal loads the gap's instants happened to fall on bits of the right sign.

Read again from the same waveforms with the instants taken from the clock's steady start, the pulse is 83.8 mV and the margins 70.7 and 85.5 mV. Words compared from two words after the clock runs give 0 errors in 132 bits.

Fix: the lane bench now takes its sampling instants from the receive clock's steady start, the same start as the word comparison, and compares from three clock periods after it, the first word whose four bits were all decided after the gap. The gap itself comes from the clock amplifier's small threshold margin at ss_hot (review finding R8), which the clock amplifier's duty-cycle loop addresses.
