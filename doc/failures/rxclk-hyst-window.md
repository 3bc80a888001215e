# clk_hyst_amp hysteresis below the channel's ringing

The first sizing of `clk_hyst_amp` put the cross-coupled loads at three times the diode loads, which gave lobe-peak thresholds of 45 to 60 mV with half-sine test lobes of 80 mV. On the generated channel the clock lobes are much larger (211 to 306 mV), but each lobe is followed within half a UI by an excursion of the other sign of 29 mV at tt and 55 mV at ss_cold. The `clock_path` bench then read a hold margin of 0.2 mV at tt and −24.7 mV at ss_cold (schematic, mismatch seed 1), so the output could toggle early on the ringing.

The cross-coupled loads were raised to eight times the diode loads (48 fins against 6). With the bias change of rxclk-tail-headroom, the `clock_path` bench (schematic, mismatch seed 1) reads thresholds of 69 to 128 mV in magnitude over the five corners, a lobe margin of 86 mV or more and a hold margin of 34.6 mV or more. Set the hysteresis from the measured channel and never from the design lobe alone.
