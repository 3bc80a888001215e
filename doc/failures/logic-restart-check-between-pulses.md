# Restart check misses an active channel between pulses

In run 12 the logic bench failed `rx_release_+600` (trained where the restart flag is expected) and `rx_reset_in_data` (flagged `no_eye` where restart is expected), model with logic on run 12's tt block runs. The training trace of `rx_release_+600` shows the cause. At mid delay code both amplifiers sample between the PRBS7 pulses, where the input stays inside the trim's ±62 mV, so the extreme trim codes read 64 and 0 ones and the check that marks a channel that is not quiet passes. The same logic passed both cases on the tt block runs made before the clock amplifier's duty-cycle loop, whose clock arrives a few picoseconds earlier.

Fix: a second delay code was not enough, because on the model the blind stretches between active codes reach 19 codes at some corners. While the extreme trims are set, both delay codes now step by 4 codes every cycle over 16 words of decisions, so each amplifier crosses the whole line. On run 12's tt block runs the logic bench then passes all 61 cases (`runs/logic.md`, section on the restart check by a scan).
