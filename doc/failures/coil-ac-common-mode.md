# Clock source driven in common mode in the AC deck

The AC deck switches from the data source to the clock source with `alter vtxkp acmag=0.5` and `alter vtxkn acmag=0.5`. `alter` sets the magnitude and keeps the phase, and both halves had been declared at 0 degrees, so the clock coil was driven in common mode. The clock-to-data crosstalk read 9.2e-5 per volt at 4 GHz against 4.5e-3 from the solver, 34 dB low.

The second half of each differential source is now declared `ac 0 180`, so `alter` only scales it. The bench also fails when the AC run and the solver differ by more than 0.2 dB on the data pair at 4 GHz.
