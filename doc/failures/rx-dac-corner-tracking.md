# Trim DAC weight still drifts over corners

The DAC's ladders are ratios of resistors, so its voltage step follows the supply, which is 10.5 % higher at the fast corners than at the slow ones. The trim pair's gain over the input pair's is about 8 % higher at the slow corners, and the two leave the step at ff_hot about 3.5 % above the one at ss_cold. The amplifier also compresses the trim by about 2.5 % at full code at ss_cold. With run 11's design the range at ss_cold over the step at ff_hot is 28.9, where a 2 mV step and a 60 mV range need 30 (`sa_offset`, schematic).

Three changes to `trim_dac6` raised the ratio to 29.0, 29.7 and 29.8 on the bench: bit drivers sized with their legs, then 100 kΩ in series with `tp` and `tn`, then ladders that move `trim_high` 8 % further than `trim_low`. None closes it, so run 11's design stays and review R10 stays open. The figures and the changes that were dropped are in `runs/rx.md` (section "Trim DAC over corners (review R10)"). The drivers sized with their legs are worth keeping in a later fix, because at nfin=1 the driver of the 500k leg set the two trim nodes 0.5 to 0.7 mV apart at code 0.
