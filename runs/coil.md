# Coil runs

All figures below come from the channel model (the coil solver and its generated netlist in ngspice), not from a layout.

## Optimiser

`make channel` runs `python3 -m coil.optimise --out build/coil/chosen.json --spice build/coil_channel.spice`. It took 10.5 CPU s (12.6 s user for the whole make step).

| Stage | Result |
|---|---|
| Fill factor, 0.10 to 0.80 in steps of 0.05 | 0.50 (eta 0.182 on the stage's coarse pair) |
| Receive coil, largest L with fsr of 20 GHz or more at R and C 20 % high | 200 um, 3 turns, w 1.0 um, s 21.0 um, 2.57 nH, fsr 23.65 GHz alone |
| Transmit coil, outer size 200 to 120 um | 200 um, 5 turns, w 12.0 um, s 1.5 um |
| Graduation, -0.3 to 0.3 in steps of 0.1 | rx chi_w 0.0, chi_s +0.2; tx chi_w +0.3, chi_s +0.1 |

| Figure at tt | Value |
|---|---|
| eta at 4 GHz, graduated pair | 0.1945 (-14.22 dB) |
| eta at 4 GHz, uniform pair of equal area | 0.1931 |
| eta_gain_pct | 0.69 |
| L tx, L rx | 4.19 nH, 2.57 nH |
| R tx, R rx (DC) | 5.1 ohm, 41.0 ohm |
| k data, k clock to data | 0.352, -0.0099 |
| rx fsr with load, tx fsr with source | 27.6 GHz, 15.2 GHz |
| Worst skin-ladder fit error, 0.1 to 40 GHz | 0.85 % |

The transmitter's source resistance is taken as 100 ohm differential and the receiver's load as 12 fF per terminal with 1 kohm differential damping.

## Bench `coil`, five corners

Run one at a time as `python3 benches/coil.py --corner NAME` on build/coil/chosen.json above. The netlist's |S21| at 4 GHz agrees with the solver within 0.001 dB at every corner.

| Corner | rx_fsr_ghz | eta_gain_pct | s21_db_4g | xtalk_db_4g | k_data | l_tx_nh | l_rx_nh | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 27.64 | 0.69 | -14.22 | -46.90 | 0.3519 | 4.191 | 2.573 | 2.17 |
| ss_cold | 25.09 | 1.06 | -14.92 | -47.19 | 0.3519 | 4.191 | 2.573 | 2.25 |
| ss_hot | 25.09 | 1.06 | -14.92 | -47.19 | 0.3519 | 4.191 | 2.573 | 2.45 |
| ff_cold | 31.06 | 0.25 | -13.52 | -46.72 | 0.3519 | 4.191 | 2.573 | 2.23 |
| ff_hot | 31.06 | 0.25 | -13.52 | -46.72 | 0.3519 | 4.191 | 2.573 | 2.31 |

The hot and cold corners agree because the channel has no temperature dependence in the model. The receive coil's self-resonance in the AC run is higher than the optimiser's bound (25.1 against 23.65 GHz at the slow spread) because the transmit coil, terminated in its source, sits above it. The bound in the optimiser is taken with the receive coil alone, which is the more cautious case.

A 20 ns transient of the channel alone with 1 ps steps took 5.5 CPU s in ngspice (data and clock sources on, slow spread).

## Tests

`python3 -m pytest -q tests/test_coil.py`: 40 passed in 3.6 s.

The segment-pair solver lands within 3 to 6 % of the current-sheet expression (equation 6) of "Design and Optimization of Inductive-Coupling Links for 3-D-ICs" on all seven coils of its Table II. The FEM inductances of that table sit 1.36 to 1.56 times above both. The test holds FEM/solver to 1.42 within 12 %, and no factor is applied to the solver.

| Coil | Solver (nH) | Equation 6 (nH) | FEM (nH) | FEM/solver |
|---|---|---|---|---|
| I | 6.71 | 7.02 | 9.22 | 1.373 |
| II | 6.22 | 6.55 | 8.55 | 1.375 |
| III | 3.93 | 4.10 | 5.32 | 1.355 |
| IV | 10.45 | 10.87 | 14.9 | 1.426 |
| V | 17.02 | 17.54 | 23.9 | 1.404 |
| VI | 9.25 | 9.82 | 14.4 | 1.556 |
| VII | 17.79 | 18.36 | 25.4 | 1.428 |

## Failed attempts

| Attempt | Outcome | Note |
|---|---|---|
| One wide eddy ring per coil site | Turn inductance matrix not positive definite at fill factor 0.50 | doc/failures/coil-eddy-not-passive.md |
| Clock source switched on with `alter acmag` | Crosstalk read 34 dB low (common-mode drive) | doc/failures/coil-ac-common-mode.md |
| Graduated widths snapped one by one, round half up | Inner hole closed by 3 um on a graduated coil | doc/failures/coil-graduation-rounding.md |
| Fill-factor stage on matched pairs (transmit coil equal to receive coil) | Efficiency fell with fill factor until the receive bound let a third turn in, so the stage mostly measured the receive bound | Replaced by the receive coil of most turns at each fill factor with the best transmit coil at that fill factor |

## Plots

`python3 doc/plot_channel.py` ran the bench's AC deck at tt on build/coil/chosen.json and wrote doc/channel_loss.png and doc/coil_pair.png (5.3 s wall).
