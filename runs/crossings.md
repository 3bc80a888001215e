# Crossed corner runs

The locked corners pair the slow process with the low supply and slow passives, and the fast process with the high supply and fast passives. The specification's ranges (0.7 V ±5 %, 0 to 105 °C, passives ±20 %) also allow the crossings below, which `putik/spice.py` lists in `CROSSINGS`. Each block's shortest bench was run once at nine of them, outside `signoff`. Every figure below comes from ngspice on the schematics (the xschem netlists in `build/cells/` with their wire loads) with the ASAP7 models, except the model bench's error counts, margins and bit error rates, which come from the link model on block runs of those schematics. Nothing is drawn, so no figure comes from an extracted layout.

| Crossing | Process | vdd (V) | Temperature (°C) | rscale | cscale |
|---|---|---|---|---|---|
| ff_low_hot | ff | 0.665 | 105 | 0.8 | 0.8 |
| ss_high_cold | ss | 0.735 | 0 | 1.2 | 1.2 |
| ss_cold_rc_fast | ss | 0.665 | 0 | 0.8 | 0.8 |
| ss_hot_rc_fast | ss | 0.665 | 105 | 0.8 | 0.8 |
| ff_cold_rc_slow | ff | 0.735 | 0 | 1.2 | 1.2 |
| ff_hot_rc_slow | ff | 0.735 | 105 | 1.2 | 1.2 |
| tt_r_high_c_low | tt | 0.700 | 25 | 1.2 | 0.8 |
| ss_cold_r_high_c_low | ss | 0.665 | 0 | 1.2 | 0.8 |
| ff_hot_r_high_c_low | ff | 0.735 | 105 | 1.2 | 0.8 |

## How the benches were run

`make -j2 crossings` runs the benches below at every crossing into `build/crossings/CROSSING/`, one bench after the other within a crossing and two crossings at once. The clock path bench runs only after every other bench has finished at every crossing. A bench that fails is noted in its log and the loop goes on. `python3 benches/crossings.py summary` then reads every log and writes `build/crossings/summary.md`. A log that is missing, unfinished or holds a figure line that is no number fails. Each log ends with the bench's exit code and its CPU seconds (user and system time of the bench and all its children, as `benches/crossings.py run` measures them).

| Bench | Blocks | How it is run | Judged against |
|---|---|---|---|
| `coil` | channel into `rx_bias`, `sa_strongarm`, `trim_dac6` | `benches/coil.py --corner C --dir D` | `coil_self_resonance` |
| `tx` | `tx_clkbuf`, `ser_4to1`, `pulse_gen`, `hbridge` | `benches/tx.sp` with the crossing's header in place of its typical one and its waveforms written out (`benches/crossings.py deck-tx`) | the window's open and close margins above 0, the plan's energy budgets |
| `delay` | `dly_line` | `benches/delay.sp` as `signoff` assembles it (title, corner header, cell, deck), then `delay_post` (`benches/crossings.py deck-delay`) | `delay_step`, `delay_monotonic`, `delay_range`, and the line's targets of 6 ps and 185 ps |
| `sa_offset` | `sa_strongarm`, `trim_dac6`, `sr_latch` | `benches/sa_offset.py`, 24 seeds, fed the header and cells as files | `sa_offset_trimmed`, `sa_samples`, the DAC's targets of 2 mV a step and 60 mV of range |
| `aperture` | `sa_strongarm`, `sr_latch` | `benches/aperture.py`, fed as above | the model's fixed resolve time of 35 ps |
| `r1_gate` | `rx_clkbuf`, `deser_2to4` | `benches/r1_gate.py --corner C` | 8 `ck2_rx` edges in every window, no runt, 8 clean gate segments, no word error |
| `model` | every block | `benches/model.py --corner C --dir D`, 10⁶ bits | `model_errors`, `model_bits`, `ber_estimate` (stretch) |
| `clock_path` | `clk_hyst_amp` with the transmit cells and `rx_bias` | `benches/clock_path.py --corner C`, seed 1 | one edge per lobe, lobe and hold margins above 0 |

The open margin is the time from the last 50 % crossing of `dout` to the window's rise, and the close margin the time from the window's fall to the next crossing of `dout`, each the smallest over the windows after 1.3 ns. The tx deck's energies are its supply powers over 2 ns of data divided by 8 Gb/s, with the pulse generator counted in the data bridge.

The clock path and model figures in the Results section are on the design of run 11, before the duty-cycle loop in `clk_hyst_amp`. They are superseded by the section "Crossings on the final design", which ran both benches again.

## Results

Every table below is `build/crossings/summary.md` as `python3 benches/crossings.py summary` wrote it. A result lists every row that the bench missed, and a miss of a stretch row follows a pass. The model and clock_path tables, and their rows in the worst table, are on run 11's design and are kept as history.

### Each bench over the crossings

#### coil

| Crossing | rx_fsr_ghz | eta_gain_pct | s21_db_4g | CPU s | Result |
|---|---|---|---|---|---|
| ff_low_hot | 32.0 | 0.253 | -13.5 | 3 | pass |
| ss_high_cold | 26.0 | 1.063 | -14.9 | 2 | pass |
| ss_cold_rc_fast | 32.1 | 0.253 | -13.5 | 2 | pass |
| ss_hot_rc_fast | 32.1 | 0.253 | -13.5 | 3 | pass |
| ff_cold_rc_slow | 25.9 | 1.063 | -14.9 | 2 | pass |
| ff_hot_rc_slow | 25.9 | 1.063 | -14.9 | 3 | pass |
| tt_r_high_c_low | 31.8 | 1.033 | -15.1 | 3 | pass |
| ss_cold_r_high_c_low | 31.9 | 1.033 | -15.1 | 3 | pass |
| ff_hot_r_high_c_low | 31.8 | 1.033 | -15.1 | 3 | pass |

#### tx

| Crossing | win_open_ps | win_width_ps | win_spacing_ps | open_margin_ps | close_margin_ps | vrx_max_mv | vrx_min_mv | data_pj_per_bit | clock_pj_per_bit | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 48.1 | 42.4 | 124.0 | 16.8 | 61.8 | 170.3 | -185.7 | 0.081 | 0.134 | 260 | pass |
| ss_high_cold | 59.5 | 61.8 | 124.4 | 21.6 | 37.8 | 196.5 | -196.5 | 0.139 | 0.124 | 273 | pass |
| ss_cold_rc_fast | 58.7 | 56.0 | 124.2 | 20.8 | 43.8 | 170.7 | -160.8 | 0.089 | 0.099 | 346 | pass |
| ss_hot_rc_fast | 63.2 | 61.0 | 124.6 | 22.7 | 37.0 | 150.1 | -144.7 | 0.089 | 0.091 | 309 | pass |
| ff_cold_rc_slow | 45.2 | 42.6 | 124.0 | 15.9 | 63.0 | 223.0 | -231.0 | 0.125 | 0.183 | 316 | pass |
| ff_hot_rc_slow | 48.8 | 46.5 | 124.1 | 17.3 | 57.5 | 205.6 | -215.1 | 0.128 | 0.171 | 324 | pass |
| tt_r_high_c_low | 49.2 | 44.9 | 124.1 | 17.3 | 59.0 | 185.6 | -200.3 | 0.090 | 0.134 | 312 | pass |
| ss_cold_r_high_c_low | 58.7 | 56.0 | 124.2 | 20.8 | 43.8 | 177.6 | -169.3 | 0.088 | 0.098 | 310 | pass |
| ff_hot_r_high_c_low | 44.2 | 38.5 | 123.9 | 15.6 | 67.4 | 205.5 | -222.8 | 0.097 | 0.173 | 302 | pass |

#### delay

| Crossing | step_max_ps | step_min_ps | range_ps | delay_min_ps | CPU s | Result |
|---|---|---|---|---|---|---|
| ff_low_hot | 5.224 | 1.783 | 226.9 | 118.7 | 90 | pass |
| ss_high_cold | 4.377 | 1.615 | 212.9 | 165.5 | 85 | pass |
| ss_cold_rc_fast | 5.301 | 2.054 | 247.1 | 154.6 | 106 | pass |
| ss_hot_rc_fast | 5.891 | 2.542 | 266.1 | 167.2 | 106 | pass |
| ff_cold_rc_slow | 4.350 | 1.239 | 189.8 | 117.0 | 108 | pass |
| ff_hot_rc_slow | 4.859 | 1.579 | 203.0 | 127.1 | 100 | pass |
| tt_r_high_c_low | 4.888 | 1.585 | 222.6 | 124.4 | 110 | pass |
| ss_cold_r_high_c_low | 5.342 | 2.083 | 247.4 | 154.2 | 95 | pass |
| ff_hot_r_high_c_low | 5.106 | 1.624 | 213.8 | 108.4 | 94 | pass |

#### sa_offset

| Crossing | raw_max_mv | trimmed_max_mv | dac_step_mv | dac_range_mv | CPU s | Result |
|---|---|---|---|---|---|---|
| ff_low_hot | 38.7 | 2.031 | 1.931 | 58.6 | 114 | FAIL: target trim DAC range: dac_range_mv 58.643 |
| ss_high_cold | 44.1 | 2.031 | 2.136 | 64.5 | 119 | FAIL: target trim DAC step: dac_step_mv 2.136 |
| ss_cold_rc_fast | 48.0 | 1.719 | 2.019 | 60.4 | 121 | FAIL: target trim DAC step: dac_step_mv 2.019 |
| ss_hot_rc_fast | 44.1 | 1.719 | 1.905 | 58.2 | 116 | FAIL: target trim DAC range: dac_range_mv 58.232 |
| ff_cold_rc_slow | 39.5 | 2.031 | 2.112 | 64.8 | 116 | FAIL: target trim DAC step: dac_step_mv 2.112 |
| ff_hot_rc_slow | 37.1 | 2.344 | 2.083 | 63.1 | 119 | FAIL: target trim DAC step: dac_step_mv 2.083 |
| tt_r_high_c_low | 42.6 | 1.719 | 2.048 | 63.2 | 100 | FAIL: target trim DAC step: dac_step_mv 2.048 |
| ss_cold_r_high_c_low | 48.0 | 2.031 | 2.038 | 60.6 | 110 | FAIL: target trim DAC step: dac_step_mv 2.038 |
| ff_hot_r_high_c_low | 36.3 | 1.719 | 2.083 | 63.0 | 97 | FAIL: target trim DAC step: dac_step_mv 2.083 |

#### aperture

| Crossing | aperture_centroid_ps | aperture_width_ps | resolve_ps | CPU s | Result |
|---|---|---|---|---|---|
| ff_low_hot | 2.260 | 5.670 | 18.9 | 104 | pass |
| ss_high_cold | 3.190 | 7.130 | 24.8 | 108 | pass |
| ss_cold_rc_fast | 3.690 | 6.030 | 23.6 | 107 | pass |
| ss_hot_rc_fast | 3.150 | 6.970 | 25.9 | 108 | pass |
| ff_cold_rc_slow | 2.270 | 6.170 | 17.8 | 112 | pass |
| ff_hot_rc_slow | 1.970 | 6.780 | 20.0 | 112 | pass |
| tt_r_high_c_low | 2.650 | 5.800 | 19.3 | 89 | pass |
| ss_cold_r_high_c_low | 3.750 | 6.340 | 23.7 | 90 | pass |
| ff_hot_r_high_c_low | 1.970 | 5.790 | 17.4 | 96 | pass |

#### r1_gate

| Crossing | ck2_edges_min | ck2_edges_max | ck2_spacing_error_ps | runt_pulses | word_errors | CPU s | Result |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 8 | 8 | 2.730 | 0 | 0 | 233 | pass |
| ss_high_cold | 8 | 8 | 3.140 | 0 | 0 | 233 | pass |
| ss_cold_rc_fast | 8 | 8 | 3.510 | 0 | 0 | 224 | pass |
| ss_hot_rc_fast | 8 | 8 | 3.620 | 0 | 0 | 220 | pass |
| ff_cold_rc_slow | 8 | 8 | 2.380 | 0 | 0 | 228 | pass |
| ff_hot_rc_slow | 8 | 8 | 2.450 | 0 | 0 | 231 | pass |
| tt_r_high_c_low | 8 | 8 | 2.920 | 0 | 0 | 174 | pass |
| ss_cold_r_high_c_low | 8 | 8 | 3.510 | 0 | 0 | 210 | pass |
| ff_hot_r_high_c_low | 8 | 8 | 2.420 | 0 | 0 | 178 | pass |

#### model

Superseded by the section "Crossings on the final design".

| Crossing | errors | bits | ber_log10 | margin_even_mv | margin_odd_mv | code_trim_e | code_trim_o | code_dly_e | code_dly_o | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 0 | 1000000 | -40.9 | 145.6 | 141.5 | 6 | 2 | 29 | 31 | 299 | pass |
| ss_high_cold | 0 | 1000000 | -17.3 | 142.6 | 153.4 | 9 | 0 | 50 | 52 | 305 | pass |
| ss_cold_rc_fast | 0 | 1000000 | -12.7 | 129.9 | 124.1 | 5 | 2 | 46 | 49 | 321 | pass |
| ss_hot_rc_fast | - | - | - | - | - | - | - | - | - | 317 | FAIL: bench exited 1 |
| ff_cold_rc_slow | 0 | 1000000 | -32.7 | 177.7 | 166.5 | 6 | 0 | 35 | 36 | 310 | pass |
| ff_hot_rc_slow | 0 | 1000000 | -36.0 | 167.7 | 156.5 | 6 | 0 | 30 | 31 | 284 | pass |
| tt_r_high_c_low | 0 | 1000000 | -85.1 | 158.9 | 160.0 | 4 | 2 | 26 | 29 | 309 | pass |
| ss_cold_r_high_c_low | 0 | 1000000 | -9.338 | 139.4 | 127.8 | 5 | 2 | 44 | 48 | 331 | pass, stretch ber_estimate: ber_log10 -9.33753 |
| ff_hot_r_high_c_low | 0 | 1000000 | -22.6 | 168.2 | 172.2 | 6 | 1 | 35 | 35 | 288 | pass |

#### clock_path

Superseded by the section "Crossings on the final design".

| Crossing | threshold_upper_mv | threshold_lower_mv | lobe_min_mv | lobe_margin_mv | hold_margin_mv | edges_per_lobe_ok | amp_delay_ps | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 84.5 | -100.3 | 271.3 | 186.8 | 74 | 1 | 13.6 | 359 | pass |
| ss_high_cold | 95.2 | -107.9 | 276.8 | 181.6 | 46.2 | 1 | 18.5 | 297 | pass |
| ss_cold_rc_fast | 100.2 | -114.3 | 232.2 | 132 | 60 | 1 | 20.2 | 340 | pass |
| ss_hot_rc_fast | 119.7 | -134 | 219.8 | 100.1 | 80.1 | 1 | 23 | 334 | pass |
| ff_cold_rc_slow | 61.6 | -74.5 | 327.7 | 266.1 | 73.8 | 1 | 10.7 | 557 | pass |
| ff_hot_rc_slow | 80.7 | -96.3 | 316.8 | 236.2 | 75.4 | 1 | 12.3 | 563 | pass |
| tt_r_high_c_low | 94.7 | -109.2 | 285.7 | 191 | 63.8 | 1 | 16.4 | 521 | pass |
| ss_cold_r_high_c_low | 106 | -120.9 | 242.3 | 136.3 | 60.4 | 1 | 23 | 452 | pass |
| ff_hot_r_high_c_low | 89 | -103.5 | 322.6 | 233.6 | 77 | 1 | 12.3 | 570 | pass |

### Worst over the crossings

| Bench | Row | Bound | Worst | At |
|---|---|---|---|---|
| coil | limit coil_self_resonance | >= 20 | 25.9 | ff_hot_rc_slow |
| tx | target window opens after dout settles | >= 0 | 15.6 | ff_hot_r_high_c_low |
| tx | target window closes before dout moves | >= 0 | 37.0 | ss_hot_rc_fast |
| tx | target data bridge budget | <= 0.25 | 0.139 | ss_high_cold |
| tx | target clock bridge budget | <= 0.35 | 0.183 | ff_cold_rc_slow |
| tx | target serialiser budget | <= 0.12 | 0.006 | ff_hot_rc_slow |
| delay | limit delay_step | <= 8 | 5.891 | ss_hot_rc_fast |
| delay | limit delay_monotonic | >= 0 | 1.239 | ff_cold_rc_slow |
| delay | limit delay_range | >= 130 | 189.8 | ff_cold_rc_slow |
| delay | target largest step | <= 6 | 5.891 | ss_hot_rc_fast |
| delay | target range | >= 185 | 189.8 | ff_cold_rc_slow |
| sa_offset | limit sa_offset_trimmed | <= 12 | 2.344 | ff_hot_rc_slow |
| sa_offset | limit sa_samples | >= 24 | 24 | ff_low_hot |
| sa_offset | target trim DAC step | <= 2 | 2.136 | ss_high_cold |
| sa_offset | target trim DAC range | >= 60 | 58.2 | ss_hot_rc_fast |
| aperture | target model resolve time | <= 35 | 25.9 | ss_hot_rc_fast |
| r1_gate | target fewest ck2_rx edges | = 8 | 8 | ff_low_hot |
| r1_gate | target most ck2_rx edges | = 8 | 8 | ff_low_hot |
| r1_gate | target runt pulses | = 0 | 0 | ff_low_hot |
| r1_gate | target gate segments | = 8 | 8 | ff_low_hot |
| r1_gate | target word errors | = 0 | 0 | ff_low_hot |
| model | limit model_errors | <= 0 | 0 | ff_low_hot |
| model | limit model_bits | >= 1e+06 | 1000000 | ff_low_hot |
| model | stretch ber_estimate | <= -12 | -9.338 | ss_cold_r_high_c_low |
| clock_path | target one edge per lobe | = 1 | 1 | ff_low_hot |
| clock_path | target lobe margin | >= 0 | 100.1 | ss_hot_rc_fast |
| clock_path | target hold margin | >= 0 | 46.2 | ss_high_cold |

CPU seconds over every bench and crossing: 14299

## Crossings on the final design

The clock path and model benches were run again at the nine crossings on the final design. Against run 11's design, `clk_hyst_amp` holds its duty cycle with a loop (review R8), the model's block runs use clock amplifier seed 131, the model carries the data coil's level while the driver is on (`driven` in `model/blocks.py`), and the odd amplifier's phase search in `putik_rx` keeps every run at least half as long as its longest and takes the one nearest the even code. Each bench was run as one command, three at once, into `build/crossings2/CROSSING/`:

```
python3 benches/crossings.py run --corner CROSSING --bench clock_path --dir build/crossings2/CROSSING
python3 benches/crossings.py run --corner CROSSING --bench model --dir build/crossings2/CROSSING
```

All 18 runs exited 0, and every log ends with its exit code and CPU seconds. The model bench prints its errors as a figure, so its exit code does not depend on them. Other runs shared the machine, with a load of about 16 on its 8 cores, so the CPU seconds run high. The clock path bench now makes a 4.8 ns path run and a threshold run with the loop held, for seed 1 ("Receive clock path runs", section "Bench clock_path with the loop"), so it took 76 to 103 CPU s against 297 to 570 s on run 11's design. The results below apply the runner's rules (`judge` in `benches/crossings.py`) to these logs from a Python session, and no summary file was written for this folder. The clock path figures come from ngspice on the schematics, and the model bench's from the link model on block runs of the schematics.

### model

| Crossing | errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min_mv | trim e / o | dly e / o | Supply jitter (ps rms) | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 0 / 10⁶ | −9.23 | 110.7 / 137.0 | 111.9 | 5 / 2 | 32 / 31 | 2.02 | 362 | pass, stretch ber_estimate: ber_log10 −9.23 |
| ss_high_cold | 0 / 10⁶ | −23.7 | 133.2 / 149.8 | 145.2 | 32 / 5 | 16 / 15 | 2.45 | 382 | pass |
| ss_cold_rc_fast | 0 / 10⁶ | −12.7 | 115.7 / 128.7 | 122.2 | 2 / 4 | 17 / 16 | 3.22 | 394 | pass |
| ss_hot_rc_fast | 2 / 10⁶ | −5.74 | 87.5 / 112.0 | 84.7 | 6 / 1 | 42 / 40 | 3.01 | 381 | FAIL: limit model_errors: errors 2; stretch ber_estimate: ber_log10 −5.74 |
| ff_cold_rc_slow | 0 / 10⁶ | −52.3 | 176.0 / 171.1 | 181.4 | 7 / 1 | 38 / 37 | 1.71 | 364 | pass |
| ff_hot_rc_slow | 0 / 10⁶ | −8.55 | 130.5 / 164.0 | 138.6 | 2 / 1 | 33 / 31 | 1.66 | 346 | pass, stretch ber_estimate: ber_log10 −8.55 |
| tt_r_high_c_low | 0 / 10⁶ | −23.1 | 153.5 / 155.0 | 159.4 | 4 / 2 | 29 / 28 | 2.21 | 326 | pass |
| ss_cold_r_high_c_low | 0 / 10⁶ | −6.81 | 130.9 / 125.4 | 129.9 | 3 / 4 | 16 / 15 | 3.31 | 348 | pass, stretch ber_estimate: ber_log10 −6.81 |
| ff_hot_r_high_c_low | 0 / 10⁶ | −38.1 | 169.8 / 168.2 | 173.9 | 6 / 1 | 36 / 35 | 1.51 | 336 | pass |

The margins and the smallest pulse are those of the long run without noise. The supply jitter is the clock path's supply sensitivity times 5 mV rms, and the model adds 1.5 ps rms of random jitter to it.

The logic trained at every crossing, including ss_hot_rc_fast, where run 11's design stopped with `align_timeout`. There the odd amplifier took delay code 40 next to the even amplifier's 42. The long run at ss_hot_rc_fast, however, made 2 errors in 10⁶ bits, with an estimate of 10^−5.7. Both noiseless margins are positive (87.5 and 112.0 mV), so the errors come from the noise and jitter that the model adds (3.1 mV rms at the amplifier's input, 1.5 ps rms of random jitter and 3.0 ps rms of supply jitter). The other eight crossings made no error.

The stretch estimate misses 10^−12 at four crossings: ff_low_hot (−9.2), ff_hot_rc_slow (−8.5), ss_cold_r_high_c_low (−6.8) and ss_hot_rc_fast (−5.7). ss_cold_rc_fast meets it narrowly at −12.7. On run 11's design only ss_cold_r_high_c_low missed, and ff_low_hot and ff_hot_rc_slow read −40.9 and −36.0. The misses do not follow the supply jitter alone, because ff_low_hot and ff_hot_rc_slow carry 2.0 and 1.7 ps rms of it while ss_high_cold meets the row with 2.5 ps rms. No run in this session separates the causes.

At ss_high_cold, ss_cold_rc_fast and ss_cold_r_high_c_low the trained delay codes moved from 44 to 52 on run 11's design to 15 to 17, which leaves 15 to 17 codes to the line's near end.

### clock_path

| Crossing | threshold upper / lower (mV) | lobe_min_mv | lobe_margin_mv | hold_margin_mv | edges_per_lobe_ok | steady_ns | amp_delay_ps | high_time_ps | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 84.1 / −84.0 | 264.6 | 180.6 | 72.9 | 1 | 0.1 | 12.8 | 125.0 | 99 | pass |
| ss_high_cold | 86.9 / −115.2 | 273.6 | 186.8 | 39.2 | 1 | 0.3 | 17.4 | 122.2 | 84 | pass |
| ss_cold_rc_fast | 95.3 / −105.4 | 227.2 | 131.9 | 54.4 | 1 | 0.3 | 20.5 | 124.5 | 90 | pass |
| ss_hot_rc_fast | 116.8 / −116.8 | 215.3 | 98.5 | 78.1 | 1 | 0.5 | 23.8 | 124.4 | 86 | pass |
| ff_cold_rc_slow | 62.4 / −84.0 | 322.3 | 260.0 | 81.0 | 1 | 0.2 | 10.1 | 122.9 | 103 | pass |
| ff_hot_rc_slow | 100.4 / −71.5 | 311.2 | 210.8 | 81.5 | 1 | 0.1 | 12.7 | 127.5 | 93 | pass |
| tt_r_high_c_low | 90.2 / −98.5 | 277.9 | 187.7 | 59.0 | 1 | 0.2 | 16.2 | 124.7 | 79 | pass |
| ss_cold_r_high_c_low | 101.1 / −109.6 | 235.8 | 134.7 | 55.8 | 1 | 0.3 | 23.2 | 124.4 | 79 | pass |
| ff_hot_r_high_c_low | 97.6 / −81.0 | 314.0 | 216.4 | 73.6 | 1 | 0.1 | 12.1 | 125.8 | 76 | pass |

The clock path passes at every crossing. Every checked lobe (12 or 13 after 3 ns) gave one output edge of its own sign, and every lobe did so from 0.5 ns at the latest. The smallest lobe margin is 98.5 mV at ss_hot_rc_fast and the smallest hold margin 39.2 mV at ss_high_cold, against 100.1 and 46.2 mV on run 11's design. The high time of `ck_out` lies between 122.2 and 127.5 ps.

### Worst over the crossings on the final design

| Bench | Row | Bound | Worst | At |
|---|---|---|---|---|
| model | limit model_errors | <= 0 | 2 | ss_hot_rc_fast |
| model | limit model_bits | >= 1e+06 | 1000000 | ff_low_hot |
| model | stretch ber_estimate | <= −12 | −5.738 | ss_hot_rc_fast |
| clock_path | target one edge per lobe | = 1 | 1 | ff_low_hot |
| clock_path | target lobe margin | >= 0 | 98.5 | ss_hot_rc_fast |
| clock_path | target hold margin | >= 0 | 39.2 | ss_high_cold |

The two benches took 4,030 CPU s over the nine crossings (3,241 s for the model bench and 789 s for the clock path).

## What failed

The model bench's part of this section is superseded by "Model bench at the crossings on the halves delay table" above: there ss_hot_rc_fast makes no error, and the stretch estimate misses at ff_low_hot and ss_cold_r_high_c_low only.

On the final design, the model bench fails at ss_hot_rc_fast with 2 errors in 10⁶ bits and an estimate of 10^−5.7, although its logic now trains there. The noiseless margins are 87.5 and 112.0 mV, so the errors come from the model's noise and jitter on a narrow eye. No fix was made in this session.

On run 11's design the same bench failed at ss_hot_rc_fast in training. Its block runs finished, but the logic's training stopped with `align_timeout` (status 0x80), so the bench printed no figure and made no long run. The training trace shows that the odd amplifier took delay code 13 while the even one took 38, which puts both instants on the same bits. The sweep had split the odd amplifier's eye near code 38 with 3 errors at code 44, and the search dropped both pieces as too short (failure note "Odd amplifier trained one UI away at ss_hot_rc_fast"). The phase search in `putik_rx` now keeps the odd amplifier's runs at least half as long as its longest and takes the one nearest the even code, and with it the bench trains at this crossing (delay codes 42 and 40).

The model's error-rate estimate, a stretch row that gates nothing, misses 10^−12 at four crossings on the final design: 10^−9.2 at ff_low_hot, 10^−8.5 at ff_hot_rc_slow, 10^−6.8 at ss_cold_r_high_c_low and 10^−5.7 at ss_hot_rc_fast. The cause was not found, and the misses do not follow the clock path's supply jitter alone (see "Crossings on the final design").

On run 11's design the estimate read 10^−9.34 at ss_cold_r_high_c_low against 10^−12, and 10^−12.68 at ss_cold_rc_fast, although both long runs were free of errors with margins of 124 mV or more. Both crossings pair the slow process at the low supply with small capacitors, and the clock path's supply sensitivity there (0.67 and 0.73 ps/mV) gives 3.4 and 3.7 ps rms of supply jitter. The estimate at each delay code, from the same block runs in the link model, shows how narrow the eye is at ss_cold_r_high_c_low. The even amplifier reaches 10^−147 at its trained code 44 but only 10^−10.8 one code to either side, and the odd amplifier's best code (47) reaches 10^−10.6, with 10^−9.0 at its trained code 48. The locked ss_cold corner, with larger capacitors, gave 10^−17.6 in run 11, and the reason for the difference was not found in this session. The case belongs with the pending review finding S4 on the clock path's supply sensitivity, and no failure note was written for it.

The trim DAC misses one of its own targets at every crossing, by up to 6.8 % on the step (2.136 mV at ss_high_cold) and 3 % on the range (58.2 mV at ss_hot_rc_fast), because its step follows the supply (`doc/failures/crossing-trim-step-supply.md`). The offset after trim, which is the specification's row, stays at 2.4 mV or less. `trim_dac6` was not changed.

No other bench missed a row or a target at the crossings where it ran. The clock path passes at every crossing on the final design.

The misses stand in the sign-off's pending list as `crossing-ss_hot_rc_fast`, `crossing-ber-estimate` and `crossing-trim-dac`.

## Model bench at the crossings on the halves delay table

After run 13 the model's delay table changed (the lower half's binary weights and the upper half's ends, doc/failures/model-delay-table-superposition.md), and the aperture block run went from 1.25 to 2.5 ps between pulse delays. The model bench was run once more at the nine crossings on commit 970662f and its successor, `python3 benches/crossings.py run --corner CROSSING --bench model --dir DIR`, five and then four at once, with other runs on the machine. The first five rows below used the 1.25 ps aperture sweep (25 delays), the last four the 2.5 ps sweep (13 delays). Model on block runs of the schematics.

| Crossing | errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min_mv | trim e / o | dly e / o | Supply jitter (ps rms) | Aperture delays | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 0 / 10⁶ | −9.90 | 115.4 / 115.2 | 116.3 | 5 / 2 | 33 / 32 | 2.02 | 25 | 360 | pass, stretch ber_estimate: ber_log10 −9.90 |
| ss_high_cold | 0 / 10⁶ | −26.8 | 134.7 / 150.2 | 146.9 | 32 / 5 | 16 / 15 | 2.44 | 25 | 366 | pass |
| ss_cold_rc_fast | 0 / 10⁶ | −13.6 | 116.3 / 129.9 | 123.1 | 2 / 4 | 17 / 16 | 3.21 | 25 | 377 | pass |
| ss_hot_rc_fast | 0 / 10⁶ | −17.2 | 119.4 / 106.0 | 112.9 | 6 / 1 | 41 / 41 | 3.01 | 25 | 366 | pass |
| ff_cold_rc_slow | 0 / 10⁶ | −50.1 | 174.8 / 171.4 | 181.5 | 8 / 1 | 39 / 38 | 1.69 | 25 | 364 | pass |
| ff_hot_rc_slow | 0 / 10⁶ | −12.5 | 144.2 / 164.0 | 151.1 | 3 / 1 | 34 / 31 | 1.67 | 13 | 283 | pass |
| tt_r_high_c_low | 0 / 10⁶ | −17.1 | 153.3 / 145.3 | 151.9 | 4 / 2 | 29 / 29 | 2.21 | 13 | 280 | pass |
| ss_cold_r_high_c_low | 0 / 10⁶ | −8.47 | 131.1 / 130.5 | 134.9 | 3 / 4 | 16 / 15 | 3.30 | 13 | 286 | pass, stretch ber_estimate: ber_log10 −8.47 |
| ff_hot_r_high_c_low | 0 / 10⁶ | −21.1 | 168.7 / 167.4 | 174.3 | 6 / 2 | 37 / 37 | 1.51 | 13 | 280 | pass |

Every crossing now runs free of errors: at ss_hot_rc_fast the even code moved from 42 to 41 and the odd from 40 to 41, and the noiseless margins rose from 87.5 / 112.0 to 119.4 / 106.0 mV. The stretch estimate still misses 10^−12 at ff_low_hot (10^−9.90) and ss_cold_r_high_c_low (10^−8.47), and now passes at ff_hot_rc_slow and ss_hot_rc_fast.

## Checks on the link model

These runs took the block runs of a model bench (`build/crossings/CROSSING/model/blocks/params.json`) into the link model alone, from a short Python session, with no ngspice run. The table is on the block runs of the failed bench at ss_hot_rc_fast in run 1, on run 11's design. The long runs took 2.2 CPU s, and the estimates at each delay code for ss_cold_r_high_c_low, quoted above, 0.1 CPU s.

| Codes trim e / o, dly e / o | Errors in 10⁶ bits | Undecided bits | Noiseless margin even / odd (mV) | ber_log10 |
|---|---|---|---|---|
| 7 / 5, 38 / 41 | 0 | 0 | 118.7 / 113.2 | −119.6 |
| 7 / 5, 38 / 13 | 500,000 | 500,000 | 118.7 / 112.4 | −15.6 |

The first row is the odd eye that the search dropped, the second the codes it chose. At trim codes 2 and 5 the noiseless odd margin at code 44 is 65.4 mV, with an error-rate estimate of 10^−3.3, so the 3 errors there came from noise and sampling jitter.

## Checks of the runner

The delay deck as `benches/crossings.py deck-delay` assembles it was run once at tt, in `build/helpers/crossings/tt/delay`, and gave a largest step of 4.725 ps, a smallest step of 1.679 ps, a range of 215.95 ps, 136.74 ps at code 0 and a duty shift of 0.67 %, the figures of `signoff sim` at tt in `runs/delay.md` to the last digit (94.8 CPU s). The transmit deck was not run at tt with the runner, so its margins were not compared with the tt row of `runs/tx.md`. At ff_low_hot the window's opening and width read from the written waveforms (48.14 ps and 42.42 ps) equal the deck's own `.meas` results.

## Runs of record and CPU time

Runs 1 to 5 were made in one session on a shared machine of 8 cores, at most two ngspice runs at once, with one thread each. The machine carried other work, so the CPU seconds of a bench often run above those in the blocks' own records (r1_gate took 174 to 233 CPU s here against 130 to 155 s there). Run 6 was made later on the final design, three benches at once, while the machine carried a load of about 16.

| Run | What was run | CPU s | Outcome |
|---|---|---|---|
| 1 | `make -j2 crossings`: coil, tx, delay, sa_offset, aperture, r1_gate and model at all nine crossings, then clock_path at every crossing, and the summary | see the tables | the model bench failed at ss_hot_rc_fast, every other bench ran; the summary exited 1 |
| 2 | `python3 benches/crossings.py run --corner ss_cold_r_high_c_low --bench clock_path --dir build/crossings/ss_cold_r_high_c_low`, by hand on a free slot while the last crossing's block benches ran | 452.5 | ran, its log is the one in the table |
| 3 | the clock path at ss_cold_r_high_c_low again, started by `make` after run 2 | not counted | stopped by hand after a minute, since run 2 had made it, and run 2's log put back |
| 4 | `python3 benches/crossings.py deck-delay --corner tt --dir build/helpers/crossings/tt/delay` | 94.8 | equal to the tt record of `signoff sim` |
| 5 | the link model on the block runs of ss_hot_rc_fast and ss_cold_r_high_c_low, Python only | 2.3 | see the checks above |
| 6 | `python3 benches/crossings.py run --corner C --bench B --dir build/crossings2/C` for the clock_path and model benches at all nine crossings, three at once, on the final design | 4,030 | All 18 runs exited 0. The model bench fails at ss_hot_rc_fast with 2 errors, and the stretch estimate misses at four crossings |
