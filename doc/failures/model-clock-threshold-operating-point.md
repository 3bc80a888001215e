# Clock amplifier stuck low in the threshold run

The model's block run that finds the clock amplifier's threshold drives `clk_hyst_amp` alone
with the clock coil voltages of the link run, scaled down step by step. At ss_hot the amplifier
did not toggle even at full scale (model bench at ss_hot, schematic). The log showed a singular
matrix at the first stage's load node `o1n` and failed gmin stepping, so the operating point
left the amplifier stuck low. The run used the lane's options (gear, KLU, `rshunt=1e8`), and its
inputs sat mid-lobe at the first time point. A start from zero with `uic` and a ramped supply left
it stuck low at tt as well, because the input coupling network then settles over about 1.5 ns.

Fix: the run takes the clock-path bench's options (`rshunt=1e9`, default solver), and the
lobes ramp up over the first two periods. The amplifier then toggles at full scale at every
corner, and the threshold is taken midway between the last share of the lobe that toggles it
and the first that does not.
