# Coil runs

All figures below come from the channel model (the coil solver and its generated netlist in ngspice), not from a layout.

## Optimiser

`make channel` runs `python3 -m coil.optimise --out build/coil/chosen.json --spice build/coil_channel.spice`. Its latest run, with one thread, took 8.0 CPU s in the optimiser (9.0 s user for the whole make step).

| Stage | Result |
|---|---|
| Fill factor, 0.10 to 0.80 in steps of 0.05 | 0.50 (eta 0.182 on the stage's coarse pair) |
| Receive coil, largest L with fsr of 20 GHz or more at R and C 20 % high | 200 um, 3 turns, w 1.0 um, s 21.0 um, 2.69 nH, fsr 23.65 GHz alone |
| Transmit coil, outer size 200 to 120 um | 200 um, 5 turns, w 12.0 um, s 1.5 um |
| Graduation, -0.3 to 0.3 in steps of 0.1 | rx chi_w 0.0, chi_s +0.2; tx chi_w +0.3, chi_s +0.1 |

| Figure at tt | Value |
|---|---|
| eta at 4 GHz, graduated pair | 0.1945 (-14.22 dB) |
| eta at 4 GHz, uniform pair of equal area | 0.1931 |
| eta_gain_pct | 0.69 |
| L tx, L rx, low frequency with the internal part | 4.241 nH, 2.701 nH |
| Internal part of L tx, L rx | 0.050 nH, 0.129 nH |
| M of the data pair | 1.155 nH |
| R tx, R rx (DC) | 5.1 ohm, 41.0 ohm |
| k data, k clock to data | 0.341, -0.0096 |
| rx fsr with load, tx fsr with source | 27.6 GHz, 15.2 GHz |
| Worst skin-ladder fit error, 0.1 to 40 GHz | 0.85 % |

The transmitter's source resistance is taken as 100 ohm differential and the receiver's load as 12 fF per terminal with 1 kohm differential damping.

The drawn turns, outer turn first, are these. Both coils are 200 um outside.

| Coil | Drawn widths (um) | Drawn spaces (um) | Inner size (um) |
|---|---|---|---|
| tx, chi_w +0.3, chi_s +0.1 | 11, 11.5, 12, 12.5, 13 | 1, 1.5, 1.5, 2 | 68 |
| rx, chi_w 0.0, chi_s +0.2 | 1, 1, 1 | 20.5, 21.5 | 110 |

## Bench `coil`, five corners

Run one at a time as `python3 benches/coil.py --corner NAME` on build/coil/chosen.json above. The netlist's |S21| at 4 GHz agrees with the solver within 0.001 dB at every corner.

| Corner | rx_fsr_ghz | eta_gain_pct | s21_db_4g | xtalk_db_4g | k_data | l_tx_nh | l_rx_nh | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 27.64 | 0.69 | -14.22 | -46.90 | 0.3519 | 4.191 | 2.573 | 2.17 |
| ss_cold | 25.09 | 1.06 | -14.92 | -47.19 | 0.3519 | 4.191 | 2.573 | 2.25 |
| ss_hot | 25.09 | 1.06 | -14.92 | -47.19 | 0.3519 | 4.191 | 2.573 | 2.45 |
| ff_cold | 31.06 | 0.25 | -13.52 | -46.72 | 0.3519 | 4.191 | 2.573 | 2.23 |
| ff_hot | 31.06 | 0.25 | -13.52 | -46.72 | 0.3519 | 4.191 | 2.573 | 2.31 |

The k_data, l_tx_nh and l_rx_nh columns above were printed before the inductances took in their internal part, so they are the lower values of the old record. The section below gives the bench at tt since then.

The hot and cold corners agree because the channel has no temperature dependence in the model. The receive coil's self-resonance in the AC run is higher than the optimiser's bound (25.1 against 23.65 GHz at the slow spread) because the transmit coil, terminated in its source, sits above it. The bound in the optimiser is taken with the receive coil alone, which is the more cautious case.

A 20 ns transient of the channel alone with 1 ps steps took 5.5 CPU s in ngspice (data and clock sources on, slow spread).

## Tests

`python3 -m pytest -q tests/test_coil.py`: 52 passed and 7 listed misses (the strict xfail of Table II) in 3.7 s, 4.0 s user.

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

The solver column holds the coupled turn inductors alone. With the internal part added, which is 1.4 to 2.3 % on these coils, FEM/solver runs from 1.33 to 1.52, so the listed miss stands either way and the test keeps the figure it had.

## Drawn turns and internal inductance in chosen.json

chosen.json (format 2) now holds each coil's drawn geometry beside its graduation coefficients, and inductances that include the internal part. A `notes` entry in the file says what each figure is. The drawn geometry sits under `drawn` in each coil entry, with each turn's width and each space as the 0.5 um grid draws them, outer turn first, and the outer and inner sizes. `read_chosen` rejects a record whose drawn sizes differ from those its mean sizes and graduation give.

Before, l_tx_nh and l_rx_nh summed the coupled turn inductors alone. The solver takes each turn's internal inductance off its own term and puts it into the skin ladder in series, so the netlist holds it but the record left it out. An ngspice AC run at 1 MHz of the channel netlist, capacitors scaled to nothing and the other coils open, gives the inductance at each coil's terminals.

| Figure | Old record | Netlist in ngspice | New record |
|---|---|---|---|
| l_rx_nh | 2.5727 | 2.7015 | 2.7015 |
| l_tx_nh | 4.1912 | 4.2411 | 4.2411 |
| k_data | 0.3519 | | 0.3413 |
| k_clock_data | -0.0099 | | -0.0096 |

The old receive figure was 4.8 % below the netlist's, the transmit figure 1.2 %. k_data now divides the mutual inductance (1.155 nH) by the inductances with their internal parts. The optimiser's receive stage now ranks coils on the same inductance, and picks the same coil. The channel netlist's elements did not change, only its title lines, which now give the drawn turns and both inductances. The lane and every other bench therefore see the same channel as before.

| Run | Result | CPU s | Outcome |
|---|---|---|---|
| `make channel`, one thread | Same pair, figures as in the table at the top | 8.0 (9.0 user for make) | pass |
| `python3 -m pytest -q tests/test_coil.py` | 52 passed, 7 listed misses | 4.0 user | pass |
| `signoff sim signoff/putik.toml coil --corner tt` | rx_fsr_ghz 28.556, eta_gain_pct 0.686, s21_db_4g -14.223, xtalk_db_4g -46.899, k_data 0.3413, l_tx_nh 4.2411, l_rx_nh 2.7015 | 1.91 (bench), 2.94 user | pass, coil_self_resonance met |
| `python3 doc/plot_channel.py` into a scratch folder | Both plots, the pair labelled with its drawn turns | 2.9 user | written, the plots under doc/ not replaced |

Only the tt corner was run. The self-resonance, efficiency and crosstalk figures did not move, and k_data and the inductances do not depend on the corner.

## Failed attempts

| Attempt | Outcome | Note |
|---|---|---|
| One wide eddy ring per coil site | Turn inductance matrix not positive definite at fill factor 0.50 | doc/failures/coil-eddy-not-passive.md |
| Clock source switched on with `alter acmag` | Crosstalk read 34 dB low (common-mode drive) | doc/failures/coil-ac-common-mode.md |
| Graduated widths snapped one by one, round half up | Inner hole closed by 3 um on a graduated coil | doc/failures/coil-graduation-rounding.md |
| Inductances in chosen.json taken from the coupled turn inductors alone | l_rx_nh 4.8 % below the channel netlist | doc/failures/coil-record-internal-inductance.md |
| Graduation coefficients stored without the drawn turns | Readers had to redo the grid rounding to know the drawn widths | doc/failures/coil-record-drawn-geometry.md |
| Fill-factor stage on matched pairs (transmit coil equal to receive coil) | Efficiency fell with fill factor until the receive bound let a third turn in, so the stage mostly measured the receive bound | Replaced by the receive coil of most turns at each fill factor with the best transmit coil at that fill factor |

## Plots

`python3 doc/plot_channel.py` ran the bench's AC deck at tt on build/coil/chosen.json and wrote doc/channel_loss.png and doc/coil_pair.png (5.3 s wall).
