# Trim step drifted 7.7 % over corners

In the first cut both the input pair and the trim pair of `sa_strongarm` were slvt. The trim step is the fin ratio of the two pairs times the DAC's voltage step, and the voltage step scales with the supply, so the step at ff_hot came out 7.7 % above the one at ss_cold (`sa_offset`, schematic). With a 5-bit magnitude the step target of 2 mV at the strongest corner and the range target of 60 mV at the weakest allow 3.3 %, and the first cut met the step (1.995 mV at ff_hot) but reached only 55.2 mV of range at ss_cold.

The input pair is now lvt while the trim pair stays slvt. The lvt pair loses more transconductance than the slvt pair at the slow corners, which offsets most of the supply term, and the drift fell to 4.1 %. Changing the common mode of the trim nodes had no useful effect (1.077 to 1.072 over a 17 % shift), and an rvt input pair overshot (0.83). The resolve time at ss_hot grew by 1 ps.
