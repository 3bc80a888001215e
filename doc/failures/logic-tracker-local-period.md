# The tracker discards its windows when clk_local is off 500 MHz

With `clk_local` at 1980, 2020, 1900 or 2100 ps the link trained and delivered every one of 3,667 words, but the drift tracker dropped its count windows and did not follow a drift of the clock path (finding H6). In the logic bench's cases `tracker_local_*`, which scale both delay lines and the receive clock buffers by 3 % after training, every case ended with `track_discard` set (status 0x1001). At 1900 and 2100 ps the codes stayed at the trained 34 / 33 against 37 and 32 for the ring's reference period, and at 2020 ps they moved one code of the three. At 1980 ps they reached 32 / 31, since some windows were still kept there. The case of a stop inside a window at 1980 ps found windows discarded before its stop (runs S1 and S3 in `runs/logic.md`, model with logic).

Each window of 256 word clocks was timed on `clk_local` from `ring_en` through two flops and was kept only within 2 cycles of its nominal 256. At 1980 ps a window lasts 258.6 cycles and reads 258 or 259, so about half the windows were dropped, and at 1900 or 2100 ps it lasts 269.5 or 243.8 cycles, so every window was. The tolerance was meant for a stop of the forwarded clock inside the window, and it took a steady offset of `clk_local` for one.

Fix: the tracker keeps the `clk_local` length of its first two windows at training. The first window, one code off the trained code, is kept unless the monitor flagged during it. The reference window must lie within 2 cycles of the first, or else both are counted again, and its length becomes the reference. Every later window is kept when it lies within 2 cycles of that reference and the monitor did not flag. A steady offset of `clk_local` then changes nothing, and only a change of length within a window discards it. With the fix every `tracker_local_*` case followed the drift to within one code of the ring's reference period with no window discarded, and a stop at 1980 ps in a measuring window or in the reference window discarded that window and left the codes (runs S9 to S11).
