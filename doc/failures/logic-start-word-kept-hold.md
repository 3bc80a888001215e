# A start word that came before the hold's release kept the burst dark

With the receive logic split into blocks and before any change to its behaviour, the logic bench's new cases of losses in idle failed in six of seven sequences (run R3 in `runs/logic.md`, model with logic, run 22's tt parameters). The forwarded clock missed 24 to 56 cycles of 4 GHz while the receiver slept, and the transmitter left idle during the stop or up to six words after it began. The monitor flagged every stop, the receiver took the wake and matched the start word, and then sat in data with `rx_valid` low and the `resync` bit high (status 0x2101 or 0x2501) until the case ended. The same sequences with the wake twelve words after the stop passed. A stop early in the wake ones, flagged before the start word, lost its burst the same way (run R2). This is finding H1 of the review of the self-protecting lane, and a stuck hold is also what let the short miss of H2 through.

The start word set `lost` from the hold, and the hold was released only once `lost` had crossed to `clk_local` and the monitor's flag had dropped. The flag stays high for a whole window after the clock is back, so the release came 12 to 14 words after the clock returned, through two flops on `clk_local` and two on `rx_word_clk`. A wake that followed the stop sooner matched its start word while the hold still stood, and the framing stayed marked lost for the whole burst. Whether a loss was recovered depended on the race between that path and the wake, not on the loss.

Fix: the start word releases the hold itself. The framing clears `lost` at the start word and sends a toggle to `clk_local`, and the monitor releases the hold when the toggle arrives, unless its flag rose in the two cycles before, which may belong to a stop after the match. For a window after that only a new rise of the flag sets the hold again, because the flag of the earlier stop is still draining. In the framing, a hold that still stands in the eight word clocks after a start word is the one being released and does not mark the framing lost, but it still holds `rx_valid` low. Every sequence of losses then recovers at the next wake (runs R4 to R8).
