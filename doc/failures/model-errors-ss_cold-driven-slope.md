# One model error at ss_cold after the driven coil level

Once the model carried the data coil's level while the driver is on, the model bench at ss_cold made 1 error in 10^6 bits and estimated a bit error rate of 10^-7.0 (run 12 and run 13, model). Run 11 had 0 errors and 10^-17.6. The level's slope at the sampling instant adds to the pulse's, and the assumed jitter (1.5 ps rms random, and 0.75 ps/mV of the clock path times 5 mV rms of supply noise) turns both into noise. The trained even code lies one code before the model's best even margin (review R7 runs in `runs/lane.md`).

Fix: not made yet. Candidates are a lower supply sensitivity of the receive clock path, or a phase search that places the code on the margin's peak rather than on the centre of the error-free run. The row stays in `signoff/pending`.
