# Receive clock path runs

Every figure below comes from the schematics of `clk_hyst_amp`, `rx_clkbuf` and `deser_2to4` (their xschem netlists in `build/cells/`) simulated in ngspice with the ASAP7 models, at the five locked corners. None comes from a layout or from the model. The benches were run outside `signoff` from the project root, one corner at a time and at most two at once. CPU seconds are those of the ngspice children as each bench reports them.

## Bench `clock_path` (design review R8)

`python3 benches/clock_path.py --corner C`. The bench clock (4 GHz through 1 kohm, 15 ps edges) drives `tx_clkbuf`, whose `ck4` drives a clock `hbridge` with its window held open and a data `hbridge` windowed by `pulse_gen`. PRBS7 (127 bits) drives the data bridge's `d` through 1 kohm. Both bridges feed the generated `coil_channel`, each receive pair is biased by its own `rx_bias`, and `clk_hyst_amp` (mismatch seed 1 from `benches/mismatch.py`) sits on the clock pair with an inverter standing in for `dly_line`. Each coil terminal carries 10 fF and each net between blocks 1 fF.

The thresholds are lobe-peak thresholds. A second run feeds the same mismatch sample the corner's own mean lobe shape at amplitudes stepped by 3 mV, each test lobe preceded by a 250 mV lobe of the other sign, and takes the midpoint between the last lobe that holds and the first that flips. The lobe margin is the smallest lobe minus its threshold. The hold margin is the threshold minus the largest excursion of the other sign within half a UI after a lobe, the worse of both signs. The amplifier delay runs from the lobe peak to the 50 % crossing of `ck_out`.

| Corner | threshold_upper_mv | threshold_lower_mv | lobe_min_mv | opposite_max_mv | lobe_margin_mv | hold_margin_mv | edges_per_lobe_ok | amp_delay_ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 87.8 | −96.7 | 260.9 | 27.7 | 173.1 | 60.4 | 1 | 25.7 | 373.6 |
| ss_cold | 93.8 | −106.0 | 215.3 | 59.1 | 121.6 | 34.6 | 1 | 40.1 | 334.5 |
| ss_hot | 115.7 | −128.1 | 201.7 | 56.6 | 86.1 | 59.0 | 1 | 39.3 | 358.9 |
| ff_cold | 69.0 | −78.4 | 299.5 | −18.8 | 230.6 | 95.3 | 1 | 16.2 | 357.7 |
| ff_hot | 91.6 | −101.2 | 289.3 | −7.9 | 197.7 | 102.8 | 1 | 16.7 | 395.3 |

Every run checked 134 lobes. A negative `opposite_max_mv` means that no excursion of the other sign occurred. The offset of this sample (half the difference of the two thresholds) is 4 to 6 mV in lobe-peak terms.

### Failed attempts

| Attempt | Corner | Result |
|---|---|---|
| Cross pair 3x diode, input bias at vdd/2 | tt | thresholds 27.2 and −38.7 mV, hold margin 0.2 mV |
| Same | ss_cold | hold margin −24.7 mV against a 54.9 mV excursion |
| Cross pair 8x diode, input bias at vdd/2 | ss_cold, ss_hot | `edges_per_lobe_ok = 0`, output stuck high after about 3 ns |

The notes in `doc/failures/` (rxclk-hyst-window, rxclk-tail-headroom, rxclk-offset-gain) give the causes.

## clk_hyst_amp with mismatch (lane fault at ss_cold, seed 103)

The lane at ss_cold held `ck_out` low after one edge with the mismatch sample of seed 103 on `clk_hyst_amp_mm`. The cause and the change are in `doc/failures/rxclk-mismatch.md`. The cell now has diode loads of 24 fins and a cross pair of 96 (ratio 4), an input pair of 128 fins on a tail of 32, a second stage of 8 fins with a mirror of 4 and a tail of 8, and 28 fF from each gate to ground. Its device lines keep their order, so seed 103 draws the lane's sample. Every figure below is from the schematic in the `clock_path` bench, run outside `signoff` from the project root in a scratch folder, at most two at once.

`python3 benches/clock_path.py --corner C --seeds 1-24,103` runs the clock path once with the first seed and then the threshold run of each listed seed against the lobes of that path, and prints every seed and the spread. Without `--seeds` the bench runs as before on `SIGNOFF_SEED` or seed 1. The threshold run now forces each test lobe with a 400 mV lobe at the source (about 218 mV at the pins, near the smallest real lobe) instead of 250 mV (136 mV), and steps from 45 to 426 mV by 3 mV. A larger forcing lobe gives lower thresholds for the same sample, so the table of the earlier cell above does not compare directly with these.

### Threshold screen over 25 seeds

| Corner | threshold_upper_mv | threshold_lower_mv | lobe_margin_min_mv | hold_margin_min_mv | Worst seed | CPU s |
|---|---|---|---|---|---|---|
| ss_cold | 47.0 to 166.9 | −41.6 to −153.6 | 69.2 | −3.0 | 13 | 2033.6 |
| ss_hot | 59.1 to 185.9 | −54.2 to −172.9 | 36.1 | 7.5 | 13 | 2560.9 |

The path runs for the screen read a smallest lobe of 236.3 mV and an opposite excursion of up to 48.6 mV at ss_cold, and 222.0 and 46.7 mV at ss_hot. At ss_cold the first pass stepped only to 330 mV and left seeds 6, 8, 13, 23 and 103 unbracketed, so seeds 6, 8, 13 and 23 were rerun with the full sweep and seed 103 comes from its own bench run. Its CPU figure adds both passes. Two of the 25 seeds miss the hold margin at ss_cold: seed 13 (−3.0 mV, upper threshold 166.9 mV, lower −41.6 mV) and seed 6 (−1.8 mV, upper 47.0 mV, lower −153.6 mV). Seed 13 is also the worst at ss_hot.

### Full bench, seed 103 and seed 13

| Seed | Corner | threshold_upper_mv | threshold_lower_mv | lobe_min_mv | opposite_max_mv | lobe_margin_mv | hold_margin_mv | edges_per_lobe_ok | amp_delay_ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 103 | tt | 137.2 | −61.5 | 278.5 | 32.4 | 141.3 | 31.1 | 1 | 16.3 | 275.7 |
| 103 | ss_cold | 155.7 | −68.4 | 236.6 | 48.5 | 81.0 | 23.3 | 1 | 27.1 | 229.4 |
| 103 | ss_hot | 171.9 | −87.8 | 222.2 | 47.8 | 50.3 | 40.0 | 1 | 30.2 | 261.3 |
| 103 | ff_cold | 115.4 | −45.6 | 317.5 | −9.3 | 202.1 | 54.9 | 1 | 9.7 | 340.7 |
| 103 | ff_hot | 134.3 | −64.4 | 307.3 | 2.4 | 173.0 | 63.8 | 1 | 11.3 | 433.0 |
| 13 | tt | 149.0 | −39.8 | 278.5 | 32.4 | 129.5 | 9.4 | 1 | 15.8 | 437.6 |
| 13 | ss_cold | 168.6 | −41.2 | 236.6 | 48.4 | 68.0 | −3.9 | 1 | 26.6 | 416.6 |
| 13 | ss_hot | stuck low | | | | | | 0 | | about 250 |
| 13 | ff_cold | 127.3 | −32.0 | 317.6 | −9.2 | 190.3 | 41.3 | 1 | 8.7 | 433.9 |
| 13 | ff_hot | 146.3 | −40.6 | 307.4 | 2.5 | 161.1 | 40.0 | 1 | 10.9 | 413.4 |

Every completed run checked 134 lobes. With seed 103 the amplifier gives one edge per lobe at all five corners, with a lobe margin of 50.3 mV or more and a hold margin of 23.3 mV or more. With seed 13 at ss_hot it toggles once at 0.31 ns and then holds `ck_out` low, which is the lane's fault again, although its threshold run put the positive threshold at 185.9 mV against lobes of 222.0 mV. The bench stops there with "no output edge matched a lobe" and prints no CPU figure, so the one given is the path transient's run time. At ss_cold, seed 13 still gives one edge per lobe, but its hold margin is negative.

### Supply current

A scratch testbench (schematic, tt) fed the amplifier 40 alternating lobes of 400 mV, with the bench's stand-in for `dly_line` on `ck_out`. The average current from `vdd_rxck` is 445 µA (312 µW) against 241 µA (168 µW) for the earlier cell, because the first stage now runs at twice the current. The clock amplifier, delay line and receive clock buffers share about 1.4 mW, and no run has yet recorded the delay line's share.

## Bench `r1_gate` (design review R1)

`python3 benches/r1_gate.py --corner tt`. `rx_clkbuf` drives `deser_2to4`, 3 fF of spine on each gated clock and a transistor stand-in for each StrongARM clock input. Two bench flops clocked by `ck_e` and `ck_o` stand in for the SR latches and feed a fixed-seed bit pattern to `qe` and `qo`. The gate is raised for two cycles at each of eight phases of `ck_in` (0 to 218.75 ps in steps of 31.25 ps), one phase in each window of eight cycles. A runt is a pulse that misses either rail or whose high time is outside 35 to 65 % of the period.

| Figure | tt |
|---|---|
| ck2_edges_expected | 8 |
| ck2_edges_min | 8 |
| ck2_edges_max | 8 |
| ck2_spacing_error_ps | 3.88 |
| runt_pulses | 0 |
| gate_segments_ok | 8 |
| words_checked | 17 |
| word_errors | 0 |
| word_lag_cycles | 1 |
| CPU s | 155.0 |

The edge count is taken in each window of eight cycles, so 8 edges is exactly 2 GHz. The spacing error is the duty-cycle error of `ck2_rx`. Every clock stopped and restarted in all eight windows, and the 17 words read outside the gated cycles all matched the bench pattern at one fixed alignment, so no gate edge moved the word boundary.

### Rerun with the shared edge measurements

`r1_gate` now takes its crossings from `putik/measure.py` and counts each runt once: an excursion that turns back before the far rail counts one, and so does a full pulse whose high time is outside 35 to 65 % of the period. The earlier count gave two or more for a single runt, and runts toward opposite rails could cancel. A rerun at tt in a scratch folder matches every figure of the table above (ck2_edges_expected 8, ck2_edges_min 8, ck2_edges_max 8, ck2_spacing_error_ps 3.88, runt_pulses 0, gate_segments_ok 8, words_checked 17, word_errors 0, word_lag_cycles 1) and took 129.7 CPU s.

## Cell timing, scratch testbench

These delays come from a scratch testbench in the run folder (the same loads as `r1_gate`, 24 cycles, 1 ps steps). Delays are taken between 50 % crossings. `ck_e` and `ck_des` are referred to the rising edge of `ck_in`, `ck_o` and `ck2_rx` to its falling edge, and `rxd` to the rising edge of `ck2_rx`.

| Corner | ck_e ps | ck_o ps | ck_des ps | ck2_rx ps | rxd ps | CPU s |
|---|---|---|---|---|---|---|
| tt | 47.2 | 45.1 | 30.4 | 46.6 | 27.9 to 30.7 | 57.2 |
| ss_cold | 62.7 | 60.4 | 40.2 | 61.0 | 38.4 to 41.7 | 55.4 |
| ss_hot | 68.1 | 65.6 | 43.6 | 65.8 | 41.7 to 44.8 | 61.9 |
| ff_cold | 35.1 | 33.4 | 22.8 | 35.4 | 20.1 to 22.4 | 58.3 |
| ff_hot | 38.2 | 36.2 | 24.6 | 38.2 | 22.0 to 24.2 | 47.5 |

`ck_des` leads `ck_e` by 17 to 24 ps, so the capture falls after `qo` has settled and before `qe` changes. The average supply current of `rx_clkbuf` is 48 µA at tt and of `deser_2to4` 16 µA, both with the gate open for most of the run.

## Word timing of deser_2to4

`deser_2to4` captures `qe` and `qo` on each rising edge of `ck_des` and keeps the previous pair one stage behind. On each rising edge of `ck2_rx` it loads the two pairs into `rxd[3:0]`.

| Bit | Source | Sampled before the loading edge of ck2_rx |
|---|---|---|
| rxd0 | even amplifier, older pair | 2.5 cycles (625 ps) |
| rxd1 | odd amplifier, older pair | 2 cycles (500 ps) |
| rxd2 | even amplifier, newer pair | 1.5 cycles (375 ps) |
| rxd3 | odd amplifier, newer pair | 1 cycle (250 ps) |

The even bits (`rxd0`, `rxd2`) come from the amplifier clocked by `ck_e` and the odd bits (`rxd1`, `rxd3`) from the one clocked by `ck_o`. A cycle is one period of `ck_in` (250 ps). `rxd` changes 20 to 45 ps after the rising edge of `ck2_rx`, so a word leaves the deserialiser between 270 ps (newest bit) and 670 ps (oldest bit) after its amplifier's clock edge. `ck2_rx` comes from a divider without reset, so which pairs form a word depends on its start-up phase, and the word alignment in the logic takes it out.

## Duty cycle of ck_out

The high time of `ck_out` in the `clock_path` runs (after 3 ns, against a 125.0 ps high time of the bench clock) is 131.7 ps at tt, 136.6 ps at ss_cold and 130.2 ps at ff_hot. The lobes themselves arrive unevenly, with 129.0, 130.1 and 128.0 ps from a positive lobe to the next negative one, and the negative lobes are larger than the positive ones. Fed equal lobes of the tt shape at exactly 125 ps spacing (scratch testbench, no mismatch), the amplifier's rising and falling delays differ by 0.1 ps at tt and 1.4 ps at ss_cold. Most of the duty-cycle error therefore enters before the amplifier, and the remainder comes from the offset of the sample against the unequal lobes.

## rx_clkbuf with one input for each delay line

`rx_clkbuf` now takes the even amplifier's clock from `ck_in_e` and the odd one's from `ck_in_o`, each the output of its own `dly_line`. The port order is `ck_in_e ck_in_o gate ck_e ck_o ck_des ck2_rx vdd_rxck vss`.

| Output | Taken from | Gated |
|---|---|---|
| `ck_e` | rising edges of `ck_in_e` | yes, by the enable retimed on `ck_in_e` |
| `ck_des` | rising edges of `ck_in_e`, two stages ahead of `ck_e` | yes, as `ck_e` |
| `ck2_rx` | divided by 2 on the falling edges of `ck_in_e` | no |
| `ck_o` | falling edges of `ck_in_o` | yes, by the enable retimed on `ck_in_o` |

The gate is retimed in two stages on the even line, on the rising and then the falling edge of `ck_in_e`, and the second stage enables `ck_e` and `ck_des`. A third flop takes that enable on the rising edge of `ck_in_o` and enables `ck_o`. Each enable therefore changes only while its own clock output is low. The two lines run at any phase to each other, so the third flop is a synchroniser, and `ck_o` can stop or restart one 4 GHz cycle away from `ck_e`. The odd input has its own nfin=3 inverter, with an nfin=2 clock inverter for the third flop and the always-on pass gate as its load, which matches the even input's two nfin=2 inverters.

### Bench `r1_gate` with two clock inputs

`python3 benches/r1_gate.py --corner C`, run with `SIGNOFF_DIR` set to a scratch folder. The bench now drives `ck_in_e` and `ck_in_o` from two sources (4 GHz through 1 kohm, 15 ps edges), with `ck_in_o` 20 ps behind `ck_in_e`, as two delay codes trained on skewed pulses leave them. The gate is raised at eight phases of `ck_in_e`. Everything else is as before.

| Figure | tt | ss_hot |
|---|---|---|
| ck2_edges_expected | 8 | 8 |
| ck2_edges_min | 8 | 8 |
| ck2_edges_max | 8 | 8 |
| ck2_spacing_error_ps | 2.93 | 3.72 |
| runt_pulses | 0 | 0 |
| gate_segments_ok | 8 | 8 |
| words_checked | 17 | 17 |
| word_errors | 0 | 0 |
| word_lag_cycles | 1 | 1 |
| CPU s | 166.2 | 167.1 |

Every clock stopped and restarted cleanly in all eight windows, and no gate edge moved the word boundary. The other three corners were not run.

### Cell timing from the same run

These delays were read from the waveforms of the `r1_gate` runs above, between 50 % crossings at the pins.

| Delay | tt (ps) | ss_hot (ps) |
|---|---|---|
| `ck_in_e` rising to `ck_e` rising | 44.2 | 64.4 |
| `ck_in_o` falling to `ck_o` rising | 43.5 | 63.5 |
| `ck_in_e` rising to `ck_des` rising | 28.1 | 40.7 |
| `ck_in_e` falling to `ck2_rx` rising | 43.8 | 61.9 to 62.1 |
| `ck_in_e` falling to `ck2_rx` falling | 40.9 to 41.3 | 58.4 to 58.8 |
| `ck2_rx` rising to `rxd` changing | 27.8 to 30.7 | 41.4 to 44.9 |

The even path is about 3 ps faster than in the table above, because the even input no longer drives the odd pass gate. Each `ck2_rx` edge follows a falling edge of `ck_in_e`, so `ck2_rx` lies a quarter of its period after the rising `ck_e` edge that it follows, whatever the odd line does. The word timing of `deser_2to4` is unchanged: `rxd0` and `rxd2` come from `ck_e`, `rxd1` and `rxd3` from `ck_o`, and the odd decisions reach the deserialiser at a fixed place as long as each odd instant lies about one UI after its even one.

