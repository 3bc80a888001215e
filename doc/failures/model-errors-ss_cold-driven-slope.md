# One model error at ss_cold after the driven coil level

Once the model carried the data coil's level while the driver is on, the model bench at ss_cold made 1 error in 10^6 bits and estimated a bit error rate of 10^-7.0 (run 12 and run 13, model). Run 11 had 0 errors and 10^-17.6. The level's slope at the sampling instant adds to the pulse's, and the assumed jitter (1.5 ps rms random, and 0.75 ps/mV of the clock path times 5 mV rms of supply noise) turns both into noise. The trained even code lies one code before the model's best even margin (review R7 runs in `runs/lane.md`).

Fix: the model's delay table by halves (doc/failures/model-delay-table-superposition.md) moved the trained even code from 39 to 40 and the noiseless even margin from 104.2 to 113.4 mV. The model bench at ss_cold then makes no error in 10^6 bits, with an estimate of 10^-26.5 (`runs/model.md`, section on the halves delay table). Neither the clock path's supply sensitivity nor the phase search was changed.
