# Eye case judged against a window without jitter

In run L4 of `runs/logic.md` (model at tt, Icarus), the case `eye_near_end54` failed with the odd delay code at 20 where the check expected 22, although the sweep, the search and the data were right. The check took the model's error-free run as the codes whose noiseless margin exceeded three times the amplifier noise (2.57 mV rms). The model also draws each decision's sampling-time jitter, and on a pulse about 26 ps wide at half height the slope turns 2 ps of jitter into tens of millivolts. The sweep then counted a few errors at codes with 37 to 58 mV of noiseless margin, so the receiver's run was two codes shorter at one end than the check's. The same case had passed in run L3 with other random draws.

Fix: each eye case now checks the choice twice. The chosen codes must equal the choice that the search rules give on the sweep's own error counts (from the calibration trace), and they must lie within two codes of the choice the model calls for from its own error-rate estimate, which includes noise, jitter and every ISI pattern, counting a code as failing where it expects half an error or more in the 128 decisions of each amplifier that the receiver counts.
