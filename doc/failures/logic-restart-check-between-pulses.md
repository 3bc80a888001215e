# Restart check misses an active channel between pulses

In run 12 the logic bench failed `rx_release_+600` (trained where the restart flag is expected) and `rx_reset_in_data` (flagged `no_eye` where restart is expected), model with logic on run 12's tt block runs. The training trace of `rx_release_+600` shows the cause. At mid delay code both amplifiers sample between the PRBS7 pulses, where the input stays inside the trim's ±62 mV, so the extreme trim codes read 64 and 0 ones and the check that marks a channel that is not quiet passes. The same logic passed both cases on the tt block runs made before the clock amplifier's duty-cycle loop, whose clock arrives a few picoseconds earlier.

Fix, not made yet: repeat the extreme-code check at a second delay code about half a UI from the first, so that one of the two samples a pulse. The row stays in `signoff/pending` until then.
