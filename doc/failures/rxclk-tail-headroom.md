# clk_hyst_amp stuck high at the slow corners

With the cross-coupled loads at eight times the diode loads, `clk_hyst_amp` stopped toggling after about 3 ns in the `clock_path` bench at ss_cold and ss_hot (`edges_per_lobe_ok = 0`), although its threshold run with purely differential lobes gave 103 and 115 mV against lobes of 215 mV or more. The input gates were biased at half the supply, which left the tail transistor 75 mV of drain voltage at ss_cold. The tail was in triode, so the common-mode part of the coil's lobes moved the tail current, and the latched first stage no longer released on a negative lobe.

The bias divider now sets the gates at 0.6 of the supply (`Rtop` 40 kohm, `Rbot` 60 kohm), which gives the tail 140 mV at ss_cold, and the amplifier toggles once per lobe again. Note that a threshold run with purely differential lobes does not show this failure, so judge the amplifier in the `clock_path` bench with the real channel.
