# clk_hyst_amp stuck on a mismatch sample

In the transistor lane at ss_cold, the clock amplifier with the mismatch sample of seed 103 toggled once and then held `ck_out` low, while the nominal cell toggled on every lobe. The `clock_path` bench with the same seed on the earlier cell (schematic, ss_cold) shows the cause: the first stage never flipped on the positive lobes of 216 mV, `o1p` rose only to 340 mV against 650 mV on the other side, and the threshold run found no positive threshold within its sweep.

Short lobe trains with all draws but one group set to zero (schematic, scratch testbench, ss_cold) showed that the diode loads alone move the thresholds. Nld2 (−19 mV on 6 fins) pushed the positive threshold past the lobes by itself, while the draws of the input pair, the tails, the cross pair, the second stage and the output buffer changed nothing. With the load mirror at a ratio of 8, the threshold spread grew with the threshold itself, and loads three times larger at the same current left the first stage too slow to flip within a 40 ps lobe even without mismatch.

The cell now has diode loads of 24 fins and a cross pair of 96 (ratio 4), twice the first-stage current with an input pair of 128 fins so that the tail keeps its headroom, and a second stage of 8 fins with a mirror of 4. The lower ratio halves the hysteresis, so 28 fF from each gate to ground divides the input and brings the thresholds back above the ringing. The capacitors carry no mismatch, so the relative spread stays that of the loads.

The threshold run also understated the lobes. Its forcing lobe of 250 mV at the source reached 136 mV at the pins, about half the real lobes. An intermediate sizing with 12 fF gate capacitors read 77 and −86 mV with it and 46 and −59 mV with a 400 mV forcing lobe (schematic, threshold run at ss_cold, seed 1). The bench now forces with 400 mV and steps from 45 mV. Judge the thresholds with forcing lobes as large as the channel's, and screen a new sizing over many seeds before the full bench.

This sizing fixes seed 103 at all five corners but not every sample. Over seeds 1 to 24 and 103, seeds 6 and 13 have hold margins of −1.8 and −3.0 mV at ss_cold. Seed 13 sticks low at ss_hot in the `clock_path` bench although its threshold run gives 185.9 mV against lobes of 222.0 mV, so the real lobes flip it less easily than the differential test lobes do. Over the 25 seeds the positive threshold spans 47 to 167 mV at ss_cold, a factor of 3.5, while the window from the ringing to the smallest lobe spans a factor of 4.6 to 4.9 at the slow corners. Sizing at this current cannot leave margin on both sides. It needs more load area with proportionally more current, or an offset trim of the amplifier.
