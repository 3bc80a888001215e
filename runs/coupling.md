# Coupling margin

The coupling margin says how much of the coils' coupling the slice can lose, to thicker silicon or to a lateral offset of the dies, before it stops. It is given as the lowest coupling scale S at which the link still trains and carries 10⁶ bits without error, where S = 1 is the coil pair of `build/coil/chosen.json` as stacked by the channel model.

The link model (`model/link.py`) holds the scale in its `coupling` parameter. It scales the data pulses, the clock lobe, the clock's crosstalk into the data coil and the data coil's driven level together, and the clock runs only while the scaled lobe clears both the clock amplifier's start-up and settled thresholds. The block runs are made once at full coupling. The model's scale then stands for a weaker channel, so the clock's arrival and the pulses' shapes are taken as unchanged in time while their size shrinks. The check of that shortcut against a block run on a scaled channel is given below.

## Running it

| Command | What it does |
|---|---|
| `python3 benches/coupling.py --corner C --dir DIR` | The model's block runs at C, then the search on the model, printing the progress of each scale tried and the figures as `name = number` lines |
| `make coupling` | The bench at all five corners side by side, each into `runs/coupling/CORNER.txt` ending with `coupling exit status N`, then the table of the five outputs; `COUPLING_DIR` sets the run folders (`build/coupling` unless given) |
| `python3 benches/coupling.py --table runs/coupling` | The table again from the five outputs |
| `python3 benches/lane.py --corner C --coupling S` | The transistor lane on a channel whose couplings between the dies are scaled by S, trained by the logic on the model at S |

At each scale the bench writes the block runs' parameters with `coupling` = S, trains `putik_tx` and `putik_rx` in Icarus on that model (`tb/train.py`, seed 1) and runs 10⁶ random bits (seed 1) through the model on the trained codes, with the amplifier's noise and the clock path's jitter. A scale passes when the model's clock runs, training ends trained and the long run has no error. The search works on a grid of 0.01. It first runs S = 1, which must pass or the bench fails, then S = 0.5, halved until a scale fails, so both ends of the bracket are run before it is split. Bisection then narrows the bracket to 0.01. The bench exits non-zero when full coupling fails, when no scale fails, or when any block run, training or long run cannot run.

Just below the lowest passing scale the bench names the limit: `clock` when the scaled lobe lies below the start-up or the settled threshold, so the clock does not run, or `data` when the clock runs and training fails or the long run has errors. When the clock limits, the bench searches again with both clock thresholds at 10⁻⁶ of the lobe, so that the clock runs at every scale, and prints the data margin alone as `coupling_min_data`. At the lowest passing scale it prints the stretch estimate `ber_log10`, each sense amplifier's smallest margin with no noise, the clock lobe over each clock threshold, the smallest pulse and the trained codes. `fail_clock_margin_*_mv` gives the lobe over each threshold at the failing scale just below. `clock_scale_min` is the scale at which the lobe meets the higher threshold.

The search assumes that a scale which passes has every larger scale passing. The clock's limit is so by the model's construction, and in every search of the record each passing scale lay above each failing one. A corner costs 360 to 395 CPU s: 230 to 260 for the block runs, 110 to 140 for training at about 16 scales and 4 to 6 for the long runs.

The lane's option scales every coupling between an inductor of the logic die and one of the SRAM die in the channel netlist: data coil to data coil, clock coil to clock coil, and each transmit coil into the other pair's receive coil, which holds the clock's crosstalk into the data coil. The eddy loops stand for the logic die's thinned substrate, which lies between the coil planes under the transmit coils, so their couplings to the receive coils are scaled and those to the transmit coils are not. Couplings within one die are left alone (turn to turn, data coil to clock coil on the same die, transmit coil to eddy loop). Scaling the whole block between the dies keeps the inductance matrix positive definite for S ≤ 1, and the option checks that matrix at any scale, so S up to 1.25 is accepted. With the built channel, 108 of the 276 couplings are scaled (60 between transmit and receive turns, 48 between eddy loops and receive turns). The lane's block runs stay at full coupling, and training and the lane's model comparison take the model at S.

## Five corners in the model

`make coupling` on commit 4b93f41, whose block runs judge the clock's start-up once its loop has settled from rest (`doc/failures/coupling-clock-startup.md`). The five corners ran side by side in about 9 minutes of wall time. Every figure is from the model on block runs of the schematics at the corner, and the thresholds and pulses quoted are from those block runs.

| Corner | Lowest scale | Limit | Start-up / settled share | Data margin alone | ber_log10 | Margin even / odd (mV) | Smallest pulse (mV) | Codes (trim e / o, dly e / o) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.55 | clock, settled | 0.516 / 0.547 | 0.27 | −21.6 | 61.5 / 66.5 | 64.5 | 4 / 4, 34 / 33 | 476 |
| ss_cold | 0.71 | clock, settled | 0.641 / 0.703 | 0.29 | −14.9 | 59.5 / 66.3 | 68.8 | 0 / 6, 20 / 19 | 463 |
| ss_hot | 0.83 | clock, settled | 0.766 / 0.828 | 0.40 | −14.0 | 58.5 / 50.8 | 58.9 | 9 / 32, 44 / 43 | 466 |
| ff_cold | 0.46 | clock, settled | 0.391 / 0.453 | 0.23 | −13.7 | 62.5 / 57.4 | 55.2 | 6 / 2, 46 / 45 | 441 |
| ff_hot | 0.52 | clock, settled | 0.484 / 0.516 | 0.20 | −12.9 | 69.4 / 58.2 | 56.2 | 6 / 2, 40 / 39 | 487 |

At every corner the clock amplifier's settled threshold stops the link first: just below the lowest scale the lobe lies 0.8 to 2.0 mV under it, while it still clears the start-up threshold by 7 to 19 mV. In the model the slice therefore keeps 45 % of its coupling in hand at tt, 29 % at ss_cold, 17 % at ss_hot, 54 % at ff_cold and 48 % at ff_hot. Each share is placed within 0.02 of the lobe, twice the search's grid, so each lowest scale carries that uncertainty. At the lowest scale every corner trains and carries 10⁶ bits without error, with a stretch estimate of 10⁻¹²·⁹ to 10⁻²¹·⁶. With the clock's thresholds taken away, the data alone would train down to 0.20 to 0.40, but that figure keeps the clock's full-coupling arrival (section on the model's shortcut), so it is not given as a margin.

Each corner tried 8 scales in the main search and 7 or 8 in the search of the data margin alone. A scale at which the model's clock does not run fails in about 1 CPU s of Icarus, with status 0x104 (`trim_timeout` and `clock_lost`). Below the data margin alone, training ends with status 0x80 (`align_timeout`).

## Transistor lane at ss_hot

The lane of record ran at 5 % above the model's ss_hot limit of 0.83, on commit a47dd03 (the lane with its clock-path figures), trained by the logic on the model at that coupling: `python3 benches/lane.py --corner ss_hot --coupling 0.87 --dir build/confirm/lane_ss_hot_0.87`. Lane figures are from ngspice on the schematics, and model figures from the model at the same scale on the lane's own block runs.

| Figure | Lane at 0.87, ss_hot |
|---|---|
| Errors / bits compared (of 152 simulated) | 0 / 131 |
| Trained codes (trim e / o, dly e / o) | 10 / 32, 44 / 43 |
| Receive clock steady from | 3.68 ns (1.17 ns at full coupling) |
| `pulse_min_mv` | 60.0 |
| Margin even / odd, lane (mV) | 59.7 / 51.0 |
| Margin even / odd, model (mV) | 60.0 / 53.7 |
| `margin_error_pct` | 5.2 |
| Clock lobe, smallest positive / negative (mV) | 194.9 / 193.7 |
| Settled threshold, positive / negative (mV) | 183.6 / 188.6 |
| `clock_lobe_margin_mv` | 5.1, negative lobe |
| `capture_setup_ps` | 38.7 |
| Duty loop's drift over the compared stretch (mV) | 5.4 |
| CPU s (blocks, training, lane) | 1,230 (355, 12, 861) |

The lane carries every bit it compares at 0.87, with the model within 5.2 % of it. Its clock lobe clears the clock amplifier's settled threshold by 5.1 mV, which is the model's limit seen from the transistor side: the lobe at 0.87 of the coupling stands 5 % above 0.828 of the full lobe. From rest its receive clock skipped lobes until 3.68 ns while the duty-cycle loop pulled it in, as the start-up block run allows (the first quiet window of training lasts 512 words), and the comparison starts at 5.5 ns.

### Lanes below the model's limit

Four earlier lanes ran on commit 7b521a1, before the start-up threshold was judged after the loop settles, when the model put the ss_hot limit at 0.99 (`doc/failures/coupling-clock-startup.md`). The lane at 1.04 was the run of record then. The three below it could not train on that model, whose clock did not run there, so they took the codes that the logic trained on the model at 0.99 and 1.00 (`--codes 10,32,44,43`). They compared from 3 ns, with 144 bits simulated.

| Scale | Codes (trim e / o, dly e / o) | errors / bits | pulse_min_mv | Margin even / odd, lane (mV) | Margin even / odd, model (mV) | margin_error_pct | Receive clock steady from (ns) | CPU s (blocks, training, lane) |
|---|---|---|---|---|---|---|---|---|
| 1.04 | 10 / 33, 44 / 43, trained on the model at 1.04 | 0 / 143 | 72.9 | 71.6 / 61.4 | 73.6 / 62.4 | 2.75 | 1.16 | 1,077 (276, 12, 786) |
| 0.90 | 10 / 32, 44 / 43, given | 0 / 141 | 62.8 | 62.3 / 53.8 | 62.4 / 55.8 | 3.71 | 1.92 | 1,065 (262, 0, 801) |
| 0.80 | 10 / 32, 44 / 43, given | 0 / 135 | 45.6 | 48.1 / 38.9 | 54.5 / 48.7 | 25.2 | 3.18 | 1,002 (243, 0, 757) |
| 0.75 | 10 / 32, 44 / 43, given | failed | | | | | never steady | about 1,000, not printed |

At 0.80, below the model's settled share of 0.828, the lane still carries every bit it compares, but its receive clock has gaps until 3.18 ns, and its margins fall 6 and 10 mV below the model's (25 %). At 0.75 the lane fails (`lane bench failed: ck2_rx has too few edges in the lane run`, exit status 1). Its clock amplifier keeps missing cycles to the end of the run, with 46 rising edges of `ck_e` in 21.6 ns where a running clock gives about 80. The transistor lane at ss_hot therefore stops between 0.75 and 0.80 of the coupling, so the model's limit of 0.83 is 4 to 10 % on the safe side.

The sampling clocks move late as the coupling falls. Read from the lanes' own waveforms after 6 ns (schematic), the amplifiers' clock edges `ck_e` and `ck_o` come late against the lane at 1.04 by 3.2 and 4.5 ps at 0.90 and by 6.7 and 10.4 ps at 0.80, and at 0.80 the odd clock's edges spread over 6 ps from period to period. The model holds the clock's arrival fixed, and the lanes below the limit sample on codes trained at full coupling, so the lane at 0.80 takes a timing loss that the model does not see, largest on the odd amplifier, whose clock moves most. How much of the 6 and 10 mV it accounts for was not separated.

## Check of the model's shortcut

The model takes the block runs at full coupling and scales them, so the clock's arrival and the data pulses' shapes stay fixed in time while the lobe shrinks. The model's link block run (`model/blocks.link_deck`, the transmit slice, the channel and the receive coils with both sense amplifiers held and the mismatched clock amplifier) was run at ss_hot on the channel scaled by `coupled_channel` and compared with the same run at full coupling, by a script in the run folder `build/helpers/coupling` that calls the block run's own deck and readers. The runs at 0.99, the model's ss_hot limit, and at 0.80 compare with the ss_hot block run of `make coupling`. The runs at 0.90 and 0.70 compare with the link run of a model bench at ss_hot made before the merge of the two clock thresholds, whose link deck and pulses are the same. Schematic, ngspice.

| Scale | Pulse peak over S, even / odd (mV) | Peak time moved (ps) | Largest difference of the pulse over S (mV) | `ck_rx` rising / falling after `ck4_in` moved (ps) | Clock lobe over S (mV) | First `ck_rx` rise (ns) | CPU s |
|---|---|---|---|---|---|---|---|
| 1 (reference) | 82.34 / 82.29 | | | 116.50 / 123.19 (absolute) | 221.7 | 0.38 | |
| 0.99 | 82.39 / 82.34 (+0.06 %) | 0.00 | 0.24 | +0.19 / +0.29 | 221.9 | 0.38 | 127 |
| 0.90 | 82.85 / 82.77 (+0.6 %) | +0.04 | 2.2 | +2.46 / +2.96 | 223.7 | 1.14 | 98 |
| 0.80 | 83.27 / 83.20 (+1.1 %) | +0.08 | 4.1 | not read, see below | 225.3 | 1.39 | 111 |
| 0.70 | 83.64 / 83.54 (+1.6 %) | +0.10 | 5.8 | clock stops | 226.9 | 1.90, 3 rises only | 108 |

The pulse keeps its peak time and grows slightly faster than S, since the eddy loops' load on the receive coil falls with the square of the scale. The clock's arrival moves late by about 0.3 ps at 0.99 and 3 ps at 0.90, because the smaller lobe crosses the amplifier's threshold later. At the ss_hot limit these moves are far inside the 51 ps eye and the 0.02 uncertainty of the threshold, so they cannot move the coupling figure, which the clock's settled threshold sets. Further down they grow: the lanes above show the sampling clocks 7 to 10 ps late at 0.80, and the model's data margin alone (0.40 at ss_hot), which assumes the clock's full-coupling arrival at every scale, is optimistic by that much timing. Training on the real link would move the delay codes after the late clock and win part of it back.

The link run also shows that the first start-up threshold was wrong. On the channel scaled by 0.90 the clock amplifier starts about 0.8 ns later than at full coupling and then runs on every lobe, while the start-up threshold of that time, taken from the first four periods after the lobes ramp up from rest, was 0.984 of the lobe at ss_hot. At 0.80 it starts at 1.39 ns and misses two cycles while the run holds its supply 35 mV low (2.0 to 2.75 ns), then runs again, and the block run's arrival reader rejects the run because one edge delay in its window differs from the others by a whole period. At 0.70 it gives three rising edges and stops. These runs place the amplifier's own limit between 0.70 and 0.90. The start-up block run now checks the lobes after its loop has settled from rest, which gives 0.766 at ss_hot, below the settled share of 0.828.

## Runs that gave no figure of the record, and failed attempts

| Run | Command | Corner | CPU s | Outcome |
|---|---|---|---|---|
| Model bench before the merge | `python3 benches/model.py --corner ss_hot --dir build/helpers/coupling/dev_model_ss_hot` | ss_hot | 257 | 0 errors in 10⁶ bits, `ber_log10` −14.20, margins 70.4 / 62.9 mV, its one clock threshold at 0.90 of the lobe, midway between the shares 1.0 and 0.8, model |
| Search before the merge | The bench's search on that model, with the one threshold standing for both | ss_hot | 42 | Lowest scale 0.90, limit clock, set by the old threshold's midpoint between 0.8 and 1.0 of the lobe, model |
| Data margin alone before the merge | The search of the data margin alone on that model | ss_hot | 82 | 0.40, the same as after the merge, model |
| Bench after the merge | `python3 benches/coupling.py --corner ss_hot --dir build/helpers/coupling/dev_bench_ss_hot` | ss_hot | 351 | The same figures as the record's ss_hot row, model |
| First lane below the limit | `python3 benches/lane.py --corner ss_hot --coupling 0.90 --dir ...` | ss_hot | about 60 | Stopped during its block runs: the model's clock does not run at 0.90, so training on the model would fail before the transistor lane. Rerun with `--codes` in the lane table |

### First run: the start-up threshold from the first four periods

`make coupling COUPLING_DIR=build/helpers/coupling/make` on commit 7b521a1, whose block runs measure both clock thresholds. The five corners ran side by side in about 8 minutes of wall time, beside other benches on the machine. The commit after it only removed an option that the bench parsed and never used, so the figures stand for the final code. Every figure is from the model on block runs of the schematics at the corner, and the thresholds and pulses quoted are from those block runs.

| Corner | Lowest scale | Limit | Data margin alone | ber_log10 | Margin even / odd (mV) | Clock lobe over start-up / settled threshold (mV) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.65 | clock | 0.27 | -18.4 | 71.5 / 78.5 | 2.7 / 29.6 | 395 |
| ss_cold | 0.80 | clock | 0.29 | -15.2 | 68.2 / 75.5 | 0.8 / 23.6 | 390 |
| ss_hot | 0.99 | clock | 0.40 | -14.2 | 69.6 / 62.2 | 1.2 / 35.9 | 358 |
| ff_cold | 0.49 | clock | 0.23 | -16.8 | 66.6 / 70.7 | 1.8 / 11.9 | 368 |
| ff_hot | 0.58 | clock | 0.20 | -16.5 | 77.3 / 76.3 | 0.6 / 20.1 | 381 |

The clock amplifier's start-up threshold limits the link at every corner. Its share of the lobe (the model's `clock_scale_min`) is 0.641 at tt, 0.797 at ss_cold, 0.984 at ss_hot, 0.484 at ff_cold and 0.578 at ff_hot, and the settled share lies 0.03 to 0.16 below it (0.547, 0.703, 0.828, 0.453 and 0.516). Each share comes from a bisection of the block run to within 0.02 of the lobe, so the lowest scale carries that uncertainty, twice the search's grid. The data margin alone reaches 0.20 to 0.40. The start-up share then came from the first four periods after the lobes ramped up from rest, and at ss_hot it stood at 0.984, so that run gave the clock's start-up as the limit at every corner. Its figures are kept as a failed attempt.

| Corner | Trained codes at the lowest scale (trim e / o, dly e / o) | Smallest pulse (mV) | Lobe over start-up / settled just below (mV) | Data margin alone fails at | CPU s (blocks, training, long runs) |
|---|---|---|---|---|---|
| tt | 4 / 4, 33 / 33 | 74.6 | -0.2 / 26.7 | 0.26 | 246, 140, 6 |
| ss_cold | 32 / 6, 20 / 19 | 77.6 | -1.7 / 21.2 | 0.28 | 256, 126, 5 |
| ss_hot | 10 / 32, 44 / 43 | 70.2 | -1.0 / 33.7 | 0.39 | 238, 113, 4 |
| ff_cold | 6 / 2, 46 / 46 | 67.1 | -1.4 / 8.7 | 0.22 | 241, 120, 4 |
| ff_hot | 6 / 2, 40 / 40 | 78.0 | -2.5 / 17.0 | 0.19 | 232, 140, 6 |

Each corner tried 8 scales in the main search and 7 or 8 in the search of the data margin alone. A scale at which the model's clock does not run fails in about 1 CPU s of Icarus, with status 0x104 (`trim_timeout` and `clock_lost`). Below the data margin alone, training ends with status 0x80 (`align_timeout`), or at 0.12 with 0x08 (`prbs_timeout`). Every scale that trained carried its 10⁶ bits without error, so the data limit is where the logic's training gives up, not where the long run starts to err.
