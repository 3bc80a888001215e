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

## Duty-cycle loop in clk_hyst_amp (design review R8, finding L5)

`clk_hyst_amp` now holds its own duty cycle, and through it the balance of its two thresholds. Rdh and Cdh average `ck_out`, and Rdl and Cdl average its complement `o3`, each over 0.5 ns at tt. The two averages (`duty_hi`, `duty_lo`) drive a source-coupled slvt pair, Ntp and Ntn, whose tail is Rtt and whose drains sit on the input gates `gp` and `gn`. When `ck_out` stays high longer than low, Ntp draws more of the tail current from `gp` through Rbp, which raises the positive threshold and lowers the negative one until the high and low times match again. Because the lobes alternate in sign, a threshold offset shows up as a duty-cycle error, so the loop takes out most of the offset of the diode loads that set the spread over seeds. A stuck output steers the whole tail current to one gate and lowers the threshold of the lobe that the output waits for. The ports, the logic and the lane's netlists are unchanged.

| Device | Value | Reason |
|---|---|---|
| Rdh, Rdl | 50 kohm | with 10 fF, 0.5 ns at tt and 0.72 ns at ss, so the filters settle from the rails within 3 ns |
| Cdh, Cdl | 10 fF | as above |
| Ntp, Ntn | nmos_slvt, 8 fins | they conduct with their gates at half the supply, and at 8 fins their offset moves the duty target by about 2 ps |
| Rtt | 300 kohm | about 1.2 µA with the output stuck, which moves the gates 24 mV apart at tt, too little to flip the output with a quiet coil |

The gate nodes settle more slowly than the filters, because the pair's current reaches them through Rbp against about 60 fF.

### Bench `clock_path` with the loop

`python3 benches/clock_path.py --corner C --seeds 1-24` now runs each seed on its own: a path run and a threshold run, in a folder of its own. The path run is as before (clock bridge, PRBS7 on the data bridge, channel, both `rx_bias`, `clk_hyst_amp` with the seed's mismatch sample, inverters standing in for `dly_line`), but 4.8 ns long, with `method=gear`, `reltol=1e-3`, KLU and a 2 ps largest step. Against the 1 ps steps of the earlier bench, a scratch run of the first loop at tt (seed 1, 4.3 ns) read the same delays within 0.5 ps for 52 instead of 85 CPU s. The loop starts saturated from the operating point, so only the lobes after 3 ns (13 of them) are checked for one output edge of their own sign, and `steady_ns` gives the first lobe from which every lobe to the end of the run gets its edge. `high_time_ps` is the mean high time of `ck_out` over the checked lobes, and `duty_hi_v` and `duty_lo_v` are the filter nodes' time averages over the same stretch.

The thresholds move while the loop acts. A test lobe that does not flip the output leaves it in one state for two UI, and a live loop would answer by moving the threshold under test. The threshold run therefore holds the loop: in the bench's copy of the cell the filter capacitors are replaced by sources at the levels that the path run settled to, so the pair draws the settled current and the gates sit where the loop put them. The thresholds are then the lobe-peak thresholds of the settled amplifier, found as before against the path run's mean positive lobe shape, with a 400 mV forcing lobe and 1 ps steps. The loop's ripple is left out of the held run. It is about 45 mV either way at the filter nodes, and the gate nodes integrate the pair's current, so the gates see far less. The test lobes now run from 30 to 435 mV at the source in 15 mV steps (about 16 to 237 mV at the pins, in steps of about 8 mV), so each threshold is known within about 4 mV, and a threshold above about 237 mV cannot be bracketed and counts as a failure. The lobe margin and the hold margin are as before.

Without `--seeds`, the bench runs `SIGNOFF_SEED` or seed 1 and prints the same figures as plain lines. A seed fails when its path or threshold run fails, when a checked lobe misses its edge, or when either margin is not positive, and the bench then exits non-zero.

### Sweep over 24 seeds

Each corner's seeds ran in chunks of four, `SIGNOFF_DIR=build/helpers/rxclk/sweep/C_A-B python3 benches/clock_path.py --corner C --seeds A-B`, three or four chunks at once on a machine shared with other runs. The CPU seconds are those of the ngspice children, summed over the seeds.

| Corner | Seeds run | Failed | Stuck | threshold_upper_mv | threshold_lower_mv | lobe_margin_min_mv | hold_margin_min_mv | Worst seed (lobe, hold) | high_time_ps | amp_delay_ps | steady_ns, largest | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 to 24 (24) | 0 | 0 | 76.3 to 118.8 | −67.5 to −127.5 | 153.2 | 41.6 | 16 (153.5, 41.6) | 121.2 to 127.6 | 13.3 to 18.4 | 0.3 | 1831 |
| ss_cold | 1 to 24 (24) | 0 | 0 | 80.5 to 137.9 | −73.0 to −152.4 | 100.2 | 31.3 | 16 (114.7, 31.3) | 119.4 to 126.4 | 20.5 to 29.0 | 1.3 | 2017 |
| ss_hot | 1 to 24 (24) | 0 | 0 | 88.7 to 146.2 | −88.5 to −146.3 | 77.4 | 39.8 | 18 (91.8, 39.8) | 118.0 to 132.2 | 25.1 to 30.6 | 1.6 | 2032 |
| ff_cold | 1 to 24 (24) | 1 | 0 | 63.2 to 104.2 | −53.0 to −103.9 | 202.8 | 60.1 | 14 (224.6, 60.1) | 121.1 to 127.7 | 6.2 to 9.6 | 0.2 | 1956 |
| ff_hot | 1 to 24 (24) | 0 | 0 | 74.1 to 114.4 | −73.3 to −114.5 | 184.8 | 70.0 | 6 (224.9, 70.0) | 121.2 to 127.2 | 8.8 to 11.4 | 0.2 | 2135 |

No seed stuck, and every checked lobe gave one output edge of its own sign, at every corner run. Both slow corners, where the earlier cell failed, ran all 24 seeds. There the smallest lobe margin is 77.4 mV (ss_hot, seed 7) and the smallest hold margin 31.3 mV (ss_cold, seed 16). Seeds 6 and 13, whose hold margins were −1.8 and −3.9 mV at ss_cold, now read 34.8 and 46.0 mV, and seed 13, which stuck low at ss_hot, gives one edge per lobe from the first lobe with margins of 84.3 and 54.6 mV. The positive threshold spans 80.5 to 137.9 mV at ss_cold, against 47.0 to 166.9 mV for the earlier cell over 25 seeds, a factor of 1.7 instead of 3.5. The earlier screen measured every seed against one path run with 3 mV steps, so the two sets compare only roughly. `steady_ns` is 1.6 ns at most, so every seed toggles on every lobe long before its loop has settled. The amplifier's delay from the lobe peak stays near the earlier figures (25.1 to 30.6 ps at ss_hot, against 30.2 ps for seed 103 on the earlier cell), and the high time of `ck_out` lies within 7.2 ps of 125 ps for every seed run. What remains of the duty-cycle error comes from the pair's offset and the loop's finite gain.

The sweep ran the threshold run with a 2 ps largest step. At ff_cold the threshold run of seed 4 aborted with "Timestep too small" at 110.6 ps, a failure that the table counts. Run again from the same path record with 1 ps steps (scratch, 22.4 CPU s), it read thresholds of 104.0 and −73.4 mV, a lobe margin of 203.2 mV and a hold margin of 80.4 mV, so the bench's threshold run now takes 1 ps steps. The 120 seed runs cost 9,970 CPU s (2.8 hours), 83 s a seed on average, against about 155 s for a seed of the earlier bench, so they still take more than the 2 CPU hours planned for them.

Seeds 21 to 24 at ff_cold and ff_hot ran last, in chunks of two, after that change. All 120 seed runs are in the table, and the worst seed over all five corners is seed 16 at ss_cold, with a lobe margin of 114.7 mV and a hold margin of 31.3 mV.

### Model at tt and lane at ss_hot on seed 131

`SEED_CLOCK` in `putik/decks.py` is now 131, a seed on which the cell was never sized, and the lane prints it in its first log line. Both benches were run outside `signoff` from the worktree's root, `python3 benches/model.py --corner tt --dir build/helpers/rxclk/model_tt` and `python3 benches/lane.py --corner ss_hot --dir build/helpers/rxclk/lane_ss_hot`, on the schematics.

The first runs on the loop read the clock's arrival in the model's link run from 0.76 to 1.76 ns, as before. The model at tt passed (0 errors in 10⁶ bits, margins 154.8 and 153.4 mV, `ck_rx` 87.5 ps after `ck4_in`, 0.466 ps/mV, 347 CPU s), but the lane at ss_hot trained on such a model read margins of 37.1 and 61.1 mV against the model's 99.4 and 99.4 mV, so `margin_error_pct` was 168 and `pulse_min_mv` 43.9 (1,301 CPU s, 0 errors in 159 bits). The loop was still moving the amplifier's edges when the model read them (`doc/failures/rxclk-loop-model-arrival.md`). The link run in `model/blocks.py` now runs to 6.75 ns and reads the arrival over four periods from 5.5 ns, and nothing else in the block runs changed. At ss_hot this moved `ck_rx` from 123.0 to 113.9 ps after `ck4_in` and took the link run from 111 to 131 CPU s.

With the later arrival, the final runs read:

| Figure | Model, tt | Lane, ss_hot | Lane, ss_hot, run 11 (seed 103, earlier cell) |
|---|---|---|---|
| errors / bits | 0 / 10⁶ | 0 / 159 | 0 / 137 |
| `rx_clock_start_ns` | | 1.15 | 5.38 (edges skipped before it) |
| `pulse_min_mv` | 153.9 | 88.3 | 86.4 |
| Margin even / odd (mV) | 154.7 / 151.2 | 93.1 / 76.1 | 88.6 / 86.0 |
| Model margin even / odd (mV) | | 100.2 / 95.5 | 102.2 / 101.5 |
| `margin_error_pct` | | 25.5 | 18.0 |
| `ber_log10` | −25.4 | | |
| `ck_rx` after `ck4_in` (ps) | 83.1 | 113.9 | |
| Supply sensitivity (ps/mV) | 0.466 | | |
| trim e / o, dly e / o | 3 / 4, 26 / 26 | 12 / 33, 33 / 33 | 11 / 33, 29 / 33 |
| `energy_pj_per_bit` (clock receiver's share) | | 0.338 (0.047) | 0.334 |
| CPU s (blocks, training, all) | 348, 17, 368 | 319, 19, 1,241 (PRBS run 902) | 251, 16, 1,074 (PRBS run 806) |

At ss_hot the receive clock now runs steadily from 1.15 ns, so the lane compares from 3 ns and 159 bits, and the pulse at the sampling instant is 88.3 mV against the specification's limit of 50 mV. The odd amplifier's transistor margin, however, falls 19.4 mV short of the model's, so `margin_error_pct` reads 25.5 against the limit of 20, where run 11 read 18.0 with both amplifiers about 14 mV short. The link run's `ck_rx` edges settle by 5 ns (114.0 ps rising, 119.4 ps falling), and `ck_e` and `ck_o` in the lane settle by 5 ns as well, so the model now reads the settled clock. The cause of the larger odd shortfall was not found in that run. The model at tt gives the same supply sensitivity as before the later arrival (0.466 ps/mV), against 0.490 ps/mV for seed 103 on the earlier cell in the model bench's record.

The lane at ss_hot on seed 131 was run once more after the model gained the data coil's level while the driver is on (`driven` in `model/blocks.py`) and the odd phase search began to take the run nearest the even code, `python3 benches/lane.py --corner ss_hot --dir build/final/lane_ss_hot` (output `build/final/lane_ss_hot.txt`). It reads 0 errors in 159 bits and a pulse of 98.0 mV, with margins of 93.1 and 86.5 mV against the model's 96.2 and 87.7 mV, so `margin_error_pct` is 3.3, within the limit of 20. The logic trained trim codes 12 / 33 and delay codes 33 / 32. Against the run above, the model's odd margin fell from 95.5 to 87.7 mV and the lane's rose from 76.1 to 86.5 mV on the odd code one lower, which closes the odd shortfall. The run took 1,252 CPU s (block runs 349, training 22, PRBS run 881) on a machine under a load of about 16.

### Failed attempts

Every run below was made outside `signoff` from the worktree's root, on the schematics, in scratch folders. The first loop had Rdh and Rdl at 100 kohm (1 ns at tt), Ntp and Ntn at 2 fins and Rtt at 200 kohm.

| Attempt | Corner, seed | Result | CPU s |
|---|---|---|---|
| Earlier bench on the earlier cell (no loop), path run of 18 ns at 1 ps steps | ss_hot, 13 | stopped before its end to free the cores, no figures | about 270 |
| First loop, scratch path run of 7.3 ns with the solver options above | ss_hot, 13 | one output edge per lobe from the first lobe (the earlier cell stuck low here), filter nodes 3.5 mV apart at the end | 84.4 |
| Same | ss_cold, 13 | one output edge per lobe from the first lobe | 81.9 |
| First loop, scratch path run of 4.3 ns, with and without the solver options | tt, 1 | delays 89.3 and 81.2 ps against 88.8 and 81.1 ps with 1 ps steps | 51.7 against 85.0 |
| First loop, bench with a 7.3 ns path run | ss_cold 13, ss_cold 6, ss_hot 13 | path runs passed (high times 125.5, 123.3 and 124.9 ps), threshold runs failed: the held copy also replaced the wire-load capacitors on the filter nodes, and after that fix the first test lobe of 8 mV had no peak of its own sign behind the forcing lobe | 84.8, 93.7, 87.5 |
| Same, threshold runs again from the path records with 5 mV steps from 20 mV | ss_cold 13 | thresholds 97.8 and −112.1 mV, lobe margin 140.2 mV, hold margin 52.0 mV (the earlier cell read 168.6, −41.2, 68.0 and −3.9) | 53.8 |
| Same | ss_hot 13 | thresholds 120.2 and −125.0 mV, lobe margin 103.3 mV, hold margin 75.4 mV | 40.6 |
| Trim pair's drains on `o1p` and `o1n` with a tail mirrored from `vbn`, scratch path run | ss_hot, 13 | the deck did not run (the scratch script doubled the transient's arguments), not run again | 0 |
| First loop, quiet clock coil (the amplifier alone, inputs at a fixed common mode through 500 ohm), 20 ns | tt, ff_cold, ff_hot with no mismatch, ff_cold seeds 6 and 13, ss_cold seed 6 | no free-running output: at most one edge, then the output held with the gates 32 to 36 mV apart | not recorded |
| First loop, bench sweep with a 4.8 ns path run and test lobes of 30 to 250 mV at the source | ss_hot 1, 5, 9 | one edge per lobe, but the filter nodes were still 86, 13 and 36 mV apart and the high times 129.2, 119.8 and 117.8 ps (`doc/failures/rxclk-loop-settling.md`). Every threshold run failed to bracket one sign, because 250 mV at the source is only about 136 mV at the pins | 76.7, 73.7, 73.9 |
| Final cell, same bench | ss_hot 1, ss_hot 5 | filter nodes 3.8 and 1.3 mV apart, high times 125.9 and 123.3 ps, one sign unbracketed for the same reason | 78.8, 75.9 |
| Same | tt, seed 0 | thresholds 100.4 and −100.4 mV, lobe margin 171.7 mV, hold margin 68.4 mV, high time 124.9 ps | 83.6 |
| Final cell, quiet clock coil as above, 20 ns | tt, ff_cold with no mismatch, ff_cold seeds 6 and 13, ss_cold seed 6 | no output edge, the gates held 23.1 to 25.6 mV apart | 1.4 to 2.1 each |
| Model bench at tt on the first loop | tt | stopped after its link and threshold runs to keep to three runs at once (`ck_rx` 90.2 ps after `ck4_in`, threshold share 0.70) | about 120 |

## Supply sensitivity of the clock path

The link model turns the clock path's delay per mV of supply into sampling jitter, and at the slow corners of run 17 that figure (0.746 ps/mV at ss_cold, 0.719 at ss_hot) gave 3.7 ps rms of supply jitter against a pulse about 26 ps wide at half height. These runs split the figure between the clock amplifier, the delay line and the receive clock buffers, and then try two changes that lower it. Every run was made outside `signoff` on the schematics, one thread a run and at most two at once, with the corner headers of `putik/spice.py`.

### How the split is measured

The clock amplifier's share is the model's own link run (`run_link` in `model/blocks.py`, mismatch seed 131), in which only `vdd_ckamp` steps by ±35 mV while lone bits pass. The line's and buffers' shares come from a scratch testbench built from the model's delay run. It holds one copy of that run's path for each code: the bench clock through 1 kohm, the two output inverters of the clock amplifier on a held supply, both `dly_line` copies at the same fixed code, and `rx_clkbuf` with the model's pin loads on `ck_e`, `ck_o`, `ck_des` and `ck2_rx`. After 1.5 ns the lines' supply steps by −35 mV and +35 mV for five periods each, and then the buffers' supply does the same. The line's share is the change of the rising `ck_rx` to rising `ck_e` delay (even) and of the falling `ck_rx` to rising `ck_o` delay (odd) over the lines' steps, and the buffers' share is the change over the buffers' steps. Both are central differences over ±35 mV, as in the model. The model's figure is the clock amplifier's share plus the line and buffers at code 32.

### Split on the run 17 schematics

Every figure is in ps/mV. The buffers' share is that of the even path, with the odd path's in parentheses.

| Corner | Clock amplifier | Line, code 0 | 16 | 32 | 36 | 40 | 48 | 63 | Buffers | Model's figure | Run 17 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.058 | 0.209 | 0.275 | 0.338 | 0.343 | 0.358 | 0.385 | 0.438 | 0.070 (0.087) | 0.466 | 0.466 |
| ss_cold | 0.101 | 0.354 | 0.447 | 0.528 | 0.544 | 0.566 | 0.604 | 0.668 | 0.120 (0.143) | 0.749 | 0.746 |
| ss_hot | 0.094 | 0.346 | 0.429 | 0.506 | 0.521 | 0.542 | 0.580 | 0.635 | 0.115 (0.144) | 0.715 | 0.719 |

| Corner | Line delay, code 0 (ps) | code 63 (ps) | Buffers, even path (ps) | `ck_rx` after `ck4_in` (ps) |
|---|---|---|---|---|
| tt | 137.0 | 354.0 | 46.2 | 83.1 |
| ss_cold | 186.5 | 417.4 | 61.7 | 106.5 |
| ss_hot | 201.5 | 450.2 | 67.5 | 113.9 |

The line carries 71 to 73 % of the figure at every corner, and its fixed part alone (code 0) 45 to 48 %. At ss_cold the fixed part moves 1.90 ps per mV for each ns of delay and the switched loads 1.36, likely because the MOS capacitors' charge below half the swing grows with the supply and partly cancels the faster drive. The line's share rises with the code by 0.0050 ps/mV a code at ss_cold. At the code that the logic trains at ss_cold (40), the path moves 0.783 ps/mV: 13 % from the clock amplifier, 72 % from the line and 15 % from the buffers.

The sampling phase is set by the data's arrival, so removing fixed delay from the line only moves the trained code up and trades fixed delay for load delay. Each ps traded saves 0.54 fs/mV, so the 29 ps that trial 1 takes off the fixed part saves only about 0.016 ps/mV in this way. The delay per mV for each ns of delay of the devices themselves is the larger lever. An inverter chain on the same loads (eight stages, nfin=2, one 13-fin lvt MOS capacitor a node) gives these figures:

| Chain, load a node | ss_cold, ps a stage | ss_cold, per V | tt, ps a stage | tt, per V |
|---|---|---|---|---|
| lvt, none | 4.73 | 1.90 | 3.64 | 1.47 |
| lvt, 13-fin lvt capacitor | 9.97 | 1.67 | 8.23 | 1.28 |
| slvt, none | 3.92 | 1.29 | 3.12 | 0.97 |
| slvt, 13-fin lvt capacitor | 8.05 | 1.04 | 6.86 | 0.75 |
| slvt, 16-fin lvt capacitor | 9.00 | 1.02 | 7.72 | 0.73 |
| slvt nfin=1, 13-fin lvt capacitor | 13.66 | 1.03 | 11.54 | 0.74 |
| lvt, 13-fin rvt capacitor | 9.44 | 1.60 | 7.77 | 1.18 |
| lvt, 13-fin slvt capacitor | 10.46 | 1.76 | 8.66 | 1.36 |

The per V column is the stage's delay per mV over its delay. A 16-fin capacitor on the slvt chain adds the same delay a unit as the 13-fin one on the lvt chain (5.08 against 5.24 ps at ss_cold, 4.60 against 4.59 ps at tt, 4.11 against 4.02 ps at ff_cold), so the line's range holds with 16-fin and 32-fin units. The capacitor's own flavour moves the figure by 8 % or less.

### Trial 1: the line's chain on slvt

All 20 chain inverters of `dly_line` are slvt at their old sizes, the 13-fin units are 16 fins with 4-fin switches and the 26-fin units 32 fins with 8-fin switches. The replica ring's copy of the line in `ring_osc` has the same changes.

| Corner | Line, code 0 | 32 | 40 | 48 | 63 | Line delay, code 0 to 63 (ps) | Model's figure |
|---|---|---|---|---|---|---|---|
| tt | 0.128 | 0.183 | 0.189 | 0.205 | 0.221 | 119.7 to 344.0 | 0.312 |
| ss_cold | 0.210 | 0.295 | 0.309 | 0.328 | 0.359 | 157.7 to 390.8 | 0.516 |
| ss_hot | 0.206 | 0.289 | 0.304 | 0.327 | 0.346 | 172.4 to 427.5 | 0.502 |

The tt run held codes 0, 22, 32, 40, 48 and 63 (line 0.163 ps/mV at 22). The line's share at code 32 falls by 44 % at ss_cold, 43 % at ss_hot and 46 % at tt.

The delay bench (`benches/delay.sp`, `benches/delay_post.py`) on the changed line:

| Corner | step_max_ps | step_min_ps | range_ps | delay at code 0 (ps) | duty shift (%) | CPU s |
|---|---|---|---|---|---|---|
| tt | 5.110 | 1.496 | 222.26 | 120.13 | 0.837 | 93.4 |
| ss_cold | 5.417 | 1.735 | 232.03 | 156.77 | 0.967 | 102.3 |
| ss_hot | 5.835 | 2.200 | 253.34 | 172.30 | 0.771 | 99.6 |
| ff_cold | 5.051 | 1.018 | 208.18 | 90.62 | 0.964 | 109.2 |
| ff_hot | 5.171 | 1.506 | 225.49 | 98.77 | 0.850 | 99.1 |

Every row of the specification holds (largest step 8 ps or less, smallest 0 or more, range 130 ps or more), and so do the design targets: the largest step at ss_hot is 5.84 ps (6 ps or less, 5.50 ps before) and the range at ff_cold 208.2 ps (185 ps or more, 199.3 ps before). The model's delay run (`run_delay`) misses its check codes by 1.49 ps at ss_cold and 2.18 ps at ff_cold, within its 10 ps.

### Trial 2: the buffers' clock stages on slvt

Every stage of `rx_clkbuf` from a line input to `ck_e`, `ck_o` and `ck_des` is slvt at its old size: both input inverters, `NI2e`, the three gating NANDs, the odd pass gate and the inverter chains `NIe1` to `NIe5`, `NIo1` to `NIo5` and `NId3`. The flops, their clock inverters and the divider stay lvt. The replica ring's copy of the even path has the same change. The line is that of trial 1.

| Corner | Buffers, even (odd) (ps/mV) | Trial 1 (ps/mV) | `ck_e` / `ck_o` / `ck_des` / `ck2_rx` (ps) | Trial 1 (ps) |
|---|---|---|---|---|
| tt | 0.043 (0.057) | 0.070 (0.086) | 39.3 (`ck_e` only) | 46.0 |
| ss_cold | 0.070 (0.089) | 0.121 (0.143) | 50.8 / 49.5 / 31.1 / 56.5 | 61.5 / 60.3 / 37.6 / 57.6 |
| ss_hot | 0.070 (0.091) | 0.120 (0.143) | 56.0 (`ck_e` only) | 67.1 |
| ff_cold | | | 30.0 / 28.9 / 17.9 / 32.2 | 34.0 / 32.9 / 20.3 / 32.7 |

The trial 1 columns are the same testbenches with run 17's buffers, at code 40. The ss_cold and ff_cold delays come from the model's delay run, and the `ck_e` delays at tt and ss_hot from the split testbench at code 40. `ck_des` still leads `ck_e`, by 19.7 ps at ss_cold and 12.1 ps at ff_cold (23.9 and 13.7 ps before). `r1_gate` passes at tt and ss_hot with the same figures as before (8 `ck2_rx` edges in every window, no runt, 8 gate segments, 17 words without error, lag 1 cycle), with `ck2_spacing_error_ps` 2.94 and 3.73 (2.93 and 3.72 before).

### Both trials together

| Corner | Clock amplifier | Line, code 32 | Buffers | Model's figure | Run 17 | Supply jitter (ps rms) | Run 17 |
|---|---|---|---|---|---|---|---|
| tt | 0.058 | 0.183 | 0.043 | 0.283 | 0.466 | 1.41 | 2.33 |
| ss_cold | 0.101 | 0.295 | 0.070 | 0.463 | 0.746 | 2.31 | 3.73 |
| ss_hot | 0.094 | 0.289 | 0.070 | 0.453 | 0.719 | 2.27 | 3.59 |

The model's figure and the jitter are those of the model bench on both trials (`python3 benches/model.py --corner C`), and the other columns come from the split runs, whose sum at tt is 0.284 ps/mV. Where the path's total delay equals that of run 17's trained codes, ss_cold moves about 0.50 ps/mV against 0.78 before. At the codes that the logic trains on the trials (below) it moves about 0.43 ps/mV.

| Corner | Cells | supply_ps_per_mv | trim e / o | dly e / o | Margin even / odd (mV) | pulse_min (mV) | ber_log10 | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss_cold | run 17 | 0.746 | 10 / 32 | 40 / 40 | 113.5 / 104.7 | 115.0 | −26.55 | 315.5 |
| ss_cold | both trials | 0.463 | 33 / 8 | 18 / 17 | 97.5 / 118.1 | 111.1 | −24.03 | 282.6 |
| ss_hot | run 17 | 0.719 | 11 / 33 | 33 / 32 | 95.4 / 89.1 | 102.2 | −49.78 | 302.3 |
| ss_hot | both trials | 0.453 | 11 / 33 | 42 / 42 | 95.5 / 82.9 | 96.1 | −29.01 | 261.1 |
| tt | run 17 (datasheet) | 0.466 | 3 / 4 | 26 / 26 | 150.7 / 143.8 | 145.7 | −12.74 | |
| tt | both trials | 0.283 | 3 / 4 | 33 / 32 | 142.7 / 149.0 | 148.2 | −18.74 | 282.9 |
| ff_cold | run 17 (datasheet) | 0.284 | 8 / 1 | 43 / 43 | 169.5 / 161.0 | 167.8 | −38.07 | |
| ff_cold | both trials | 0.165 | 8 / 1 | 46 / 45 | 169.3 / 166.9 | 169.1 | −51.74 | 272.1 |

Every long run has no error in 10⁶ bits. The run 17 rows at ss_cold and ss_hot were run again on the run 17 netlists and match the record to the last digit, and those at tt and ff_cold are taken from the datasheet. The trained codes move up by 9 and 10 at ss_hot, 7 and 6 at tt and 3 and 2 at ff_cold, as the fixed delay that the trials remove predicts. The room to the nearer end of the line falls to 17 codes at ff_cold and ss_cold and 21 at ss_hot (20, 23 and 30 before). At tt, whose estimate set the stretch row in run 17 (−12.7), the estimate rises to −18.74. At ss_cold the logic trains at codes 18 and 17, where the whole path is about 120 ps shorter than at run 17's codes, close to one UI, and the trims become 33 and 8 (10 and 32 in run 17). The cause of the trim change was not looked into.

The `ber_log10` column above comes from the model before the jitter correction of review T6, which carried the jitter through the input's slope at the sampling instant. That estimate hardly saw the jitter and moved by 10 to 180 decades for one delay code either side of a trained code, so it cannot judge a change of the clock path.

Run J2 judges both trials on the corrected model (`runs/model.md`, section on jitter as a shift of the instant). It takes the block-run parameters of the four model bench runs above, trains the logic on the corrected model and runs 10⁶ bits (a script outside the project that calls `tb/train.py`, `LinkModel.run` and `LinkModel.timing_figures` of commit b917b4f). Model on block runs of the schematics.

| Corner | errors / bits | trim e / o | dly e / o | Jitter (ps rms) | Eye even (ps) | Eye odd (ps) | ber_log10 (even / odd) | Run J1, run 17's cells |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | 2 / 4 | 34 / 32 | 2.06 | −23.6 to +19.1 | −23.3 to +21.7 | −20.29 (−19.98 / −25.25) | −13.56 |
| ss_cold | 0 / 10⁶ | 33 / 9 | 18 / 18 | 2.76 | −22.9 to +25.2 | −22.7 to +17.2 | −10.26 (−16.81 / −9.96) | −7.00 |
| ss_hot | 0 / 10⁶ | 11 / 33 | 42 / 41 | 2.72 | −20.1 to +22.2 | −19.6 to +28.0 | −12.80 (−12.80 / −12.79) | −7.55 |
| ff_cold | 0 / 10⁶ | 8 / 0 | 45 / 44 | 1.71 | −14.8 to +21.6 | −13.5 to +22.8 | −15.25 (−17.51 / −14.95) | −15.62 |

Both trials gain about 5 decades at ss_hot and 3 at ss_cold, where the odd amplifier's instant sits 2.8 ps late of the middle of its worst-pattern eye. The trials were adopted (attempt 2 in `runs/model.md`).

### Power

A copy of the path at code 40 at tt (two lines and one `rx_clkbuf`) draws, averaged over five periods:

| Cells | `vdd_dly` (µA) | `vdd_ckbuf` (µA) | CPU s |
|---|---|---|---|
| run 17 | 213.4 | 61.7 | 76.9 |
| Trial 1 | 259.3 | 62.1 | 83.6 |
| Both trials | 259.4 | 64.2 | 82.5 |

The 48.5 µA more at 0.7 V is 34 µW, or 4.2 fJ a bit at 8 Gb/s, mostly the larger load units. The lane's energy per bit at tt (0.402 pJ in run 17, limit 1.2 pJ) would rise to about 0.406 pJ. The lane was not run on the trials.

### CPU time

| Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Link run, run 17 schematics | 126.0 | 118.2 | 95.3 | | |
| Split, run 17 schematics, seven codes | 494.1 | 507.0 | 504.1 | | |
| Split, trial 1, five codes (six at tt) | 525.1 | 438.2 | 443.5 | | |
| Delay bench, trial 1 | 93.4 | 102.3 | 99.6 | 109.2 | 99.1 |
| Model's delay run, trial 1 | | 79.0 | | 81.3 | |
| Split, both trials, code 40 | 82.5 | 77.5 | 73.7 | | |
| Split, run 17 schematics and trial 1, code 40 (power) | 76.9, 83.6 | | | | |
| Model's delay run, both trials | | 78.7 | | 70.3 | |
| `r1_gate`, both trials | 205.6 | | 227.9 | | |
| Model bench, run 17 schematics | | 315.5 | 302.3 | | |
| Model bench, both trials | 282.9 | 282.6 | 261.1 | 272.1 | |

The chain comparison took about 1.4 CPU s a run (4.2 CPU s for one chain's three supplies, 39 runs at each of ss_cold and tt and 12 at ff_cold, and 3 more to time one chain).

### Not run

The lane, the drift bench with the replica ring, `clock_path`, `sa_offset` and the crossings were not run on the trials. The trials move the trained delay codes (by 9 and 10 at ss_hot, to about one UI earlier at ss_cold), so the room to the line's ends and the drift tracker's steps change, and the drift bench should run on them before they are adopted.

## Start-up and settled thresholds in the model (review T2)

The link model needs the clock coil lobe below which the clock amplifier stops, as a share of the lobe that the model's link run measures. The amplifier's duty-cycle loop starts saturated from the operating point and settles in about 6 ns, so the model's block run (`lobe_thresholds` in `model/blocks.py`) now finds two shares, each by bisection within 2 % of the lobe, with both ends of each bracket run:

| Share | Run | Passes when |
|---|---|---|
| `startup_share` | The amplifier alone from its operating point, the lobes ramping up to the share over two periods, 1.6 ns | every lobe of the four periods after the ramp gets exactly one output edge of its own sign |
| `settled_share` | The full lobe for 6 ns after the same ramp, then the share from a quiet instant between lobes for 3 ns, 9.7 ns | every lobe after the step gets exactly one output edge of its own sign |

Both runs repeat one period of the link run's clock coil voltages, folded from its last four periods after the supply steps, where the loop has settled. The period is given to ngspice as a sum of 24 harmonics of 4 GHz (it misses the folded period by 0.23 mV at ss_hot), so no table point cuts the time step. The start-up search tries 0.5 below the full lobe and then halves the bracket, six runs. The settled search starts one bracket above the start-up share and moves one bracket at a time to the same bracket, three runs where the settled share lies one or two brackets above the start-up share (`runs/model.md`, section on the block runs' CPU time). The lobe, `peak_positive` and `peak_negative` are read over the same settled stretch, so each threshold in volts is a share of the waveform the amplifier was run on. Until now the lobe was read before the supply steps, 227.3 mV at ss_hot against 221.7 mV over the settled stretch. Just below the settled share, `settled_missed_sign` names the sign of the first lobe that misses its edge, or "both" when lobes of both signs miss their edge on their own. `LinkModel.clock_runs` needs the lobe to clear the larger of the two thresholds, and the weak-coupling case of the logic bench sets the coupling to half the start-up share.

Every figure below is from ngspice on the schematics with the clock amplifier's mismatch seed 131, run outside `signoff` from the worktree's root.

### Model bench at tt, ss_cold and ss_hot

`python3 benches/model.py --corner C --dir build/helpers/thresholds/model_last_C`, the three corners side by side on a machine under a load of about 10 (model on block runs of the schematics).

| Figure | tt | ss_cold | ss_hot |
|---|---|---|---|
| Lobe, positive / negative peak (mV) | 289.4 / 286.5 | 244.1 / 248.5 | 221.7 / 227.7 |
| `startup_share`, bracket | 0.641 (0.625 to 0.656) | 0.797 (0.781 to 0.812) | 0.984 (0.969 to 1.000) |
| `startup_threshold` (mV) | 183.6 | 194.5 | 218.2 |
| `settled_share`, bracket | 0.547 (0.531 to 0.562) | 0.703 (0.688 to 0.719) | 0.828 (0.812 to 0.844) |
| `threshold` (mV) | 156.7 | 171.6 | 183.6 |
| `settled_missed_sign` | negative | negative | negative |
| Trained codes, trim e / o, delay e / o | 2 / 4, 34 / 33 | 33 / 8, 20 / 18 | 10 / 32, 44 / 43 |
| Errors in the long run | 0 in 10⁶ bits | 0 in 10⁶ bits | 0 in 10⁶ bits |
| Margin even / odd (mV) | 110.2 / 120.4 | 85.0 / 89.3 | 70.4 / 62.9 |
| `ber_log10` | −24.64 | −11.53 | −14.20 |
| CPU s, both thresholds | 41.0 | 40.9 | 41.3 |
| CPU s, blocks, training, all | 309.8, 12.6, 326.5 | 315.0, 13.1, 332.9 | 310.2, 12.5, 326.8 |

The trained codes, margins and estimates equal run 18's at all three corners, because the thresholds enter the model only through `clock_runs`. Both thresholds took about 41 CPU s under that load and 27.6 CPU s in an earlier ss_hot run under a load of about 4, against a few CPU s for the single threshold before. The old run put the threshold at ss_hot at 0.90 of its lobe (227 mV, read before the supply steps). Settled, the amplifier keeps running down to 0.83 of the lobe at ss_hot and 0.55 at tt, and it misses a negative lobe first at each corner. From rest it toggles on every lobe of the first four periods only from 0.98 of the lobe at ss_hot, so at nominal coupling the start-up threshold leaves 1.6 % to spare there, 20 % at ss_cold and 36 % at tt.

Two earlier sets of these runs gave the same shares and model figures. The first, at ss_hot only (259.5 CPU s, both thresholds 27.6), and the second, at all three corners (321 to 333 CPU s), ran before the threshold runs were lengthened by 65 ps, and the second set's start-up runs checked 7 lobes instead of 8.

### Scratch runs on the same link record

The link run alone (`run_link`, 119.7 CPU s) gave the record for these runs, `build/helpers/thresholds/link_ss_hot`.

| Run | Result | CPU s |
|---|---|---|
| Start-up, shares 1.0 and 0.9 | 8 of 8 lobes; 2 of 8, positive missed first | 1.6, 1.5 |
| Settled, shares 1.0, 0.8 and 0.7 | 24 of 24; 20 of 24, negative missed first, every lobe again from 7.2 ns; 3 of 24, both | 3.5, 3.6, 4.1 |
| Both searches, as in the model bench | start-up 0.984, settled 0.828, negative | 33.6 |
| From rest for 5 ns, shares 0.95, 0.90, 0.85 and 0.80 | every lobe from 1.22, 1.22, 3.09 and 3.09 ns to the end | not recorded |

From rest the loop first pulls the input gates about 18 mV apart, and at 0.97 of the lobe the output glitches back within 45 ps of a rising edge before the loop has let go. At 0.80 to 0.95 of the lobe the clock does start, after 1.2 to 3.1 ns, and lower shares were not run this way. The start-up share therefore says from which lobe the clock runs at once, not whether it runs at all.

## Thresholds of seed 131: the settled run against the clock_path bench

At ss_hot the model's settled run put seed 131's negative threshold near 189 mV (0.83 of the 227.6 mV negative lobe, all lobes scaled together), while the `clock_path` bench read at most 146.3 mV over seeds 1 to 24. These runs separate the possible causes. The settled-run variants are scratch decks built from `threshold_deck` and the link record above, in which the positive and negative lobes of the period can be scaled apart and the loop's filter nodes held as `clock_path` holds them. Their thresholds are the bisected share (1 % steps) times the period's peak of that sign (221.6 and 227.6 mV). The `clock_path` variants rerun the bench's threshold run from the path record of `SIGNOFF_SEED=131 python3 benches/clock_path.py --corner ss_hot` with one change each. Every run is at ss_hot on the schematics.

| Run | Loop | Lobes | Positive (mV) | Negative (mV) | CPU s |
|---|---|---|---|---|---|
| `clock_path` as it was: path run of 4.8 ns, test lobe through 1.2 kohm behind 400 mV at the source | held at 0.3345 / 0.3195 V | each sign behind a forcing lobe | 66.7 | −151.7 | 68.8 |
| Same threshold run, loop held at the settled run's levels | held at 0.3433 / 0.3112 V | as above | 80.8 | −137.5 | 15.3 |
| Same, pins driven directly, forcing lobe 220 mV at the pins | held at 0.3345 / 0.3195 V | as above | 100.0 | −203.9 | 17.4 |
| Pins driven directly, settled run's levels | held at 0.3433 / 0.3112 V | as above | 116.0 | −187.9 | 21.0 |
| Pins driven directly, loop live | live | as above | 92.0 | −100.0 | 23.8 |
| Settled run, all lobes scaled | live | all scaled | | −189.0 (0.830, negative missed first) | 46.4 |
| Settled run, one sign scaled, the other at full | live | forcing lobe of full size | 130.7 | −186.5 | 42.1, 41.0 |
| Settled run, all lobes scaled | held at 0.3433 / 0.3112 V | all scaled | | −194.0 (0.852, negative missed first) | 41.4 |
| Settled run, one sign scaled, the other at full | held at 0.3433 / 0.3112 V | forcing lobe of full size | 125.8 | −191.5 | 37.8, 38.3 |
| `clock_path` as mended (below), `rshunt=1e9` | held at 0.3482 / 0.3065 V | behind a forcing lobe of the real size | 124.0 | −180.0 | 119.7 |

The loop levels are the filter nodes `duty_hi` / `duty_lo`. A run with the forcing lobe equal to the test lobe was also made in the `clock_path` framework (132.0 and −211.9 mV, 18.9 CPU s), but there a forcing lobe below threshold does not set the output, so that figure does not judge the forcing lobe. The settled-run variants judge it instead.

The settled run against three seeds of the sweep, all lobes scaled with the loop live, gives shares of 0.776 (seed 1), 0.852 (seed 7) and 0.754 (seed 18), each with both signs missed just below, against 0.830 for seed 131 (42.0, 41.5 and 40.0 CPU s). The mended bench reads 188.0 and −172.0 mV for seed 7 (95.1 CPU s, `rshunt=1e9`).

The `clock_path` threshold run was the wrong one. Its test lobe was the path run's mean lobe at the pins, driven into the pins again through 1.2 kohm, so it reached them wider than any real lobe, and a lower peak flipped the amplifier. That alone lowered seed 131's thresholds by 33 and 52 mV. Its loop levels came from a path run of 4.8 ns, in which the filter nodes were still moving from 3 to 29 mV apart (the settled run holds them 38 mV apart from 7 ns), and they split the thresholds between the signs by another 14 mV either way. Between the settled run's variants, the forcing lobe's size moves the thresholds by 3 mV or less, and holding the loop against leaving it live by about 5 mV. Seed 131 is no outlier under either method: the bench as it was read −151.7 mV for it against −146.3 mV for the worst of 24 seeds, and the settled run places seeds 1, 7 and 18 on both sides of it. `doc/failures/rxclk-threshold-widened-lobe.md` gives the cause and the change.

## Bench clock_path with the pins driven and the loop settled

`clock_path` now reads the thresholds as the settled run does. The path run lasts 7.8 ns. Every lobe from 3 ns is still checked for its own output edge (39 lobes), and `high_time_ps` and the loop's levels are read over the lobes after 6 ns, once the input gates have settled. The threshold run drives the amplifier's pins directly with each sign's own mean lobe shape from the path run, and puts a forcing lobe of the path run's mean size of the other sign before each test lobe. The test lobes run from 16 to 264 mV at the pins in 8 mV steps, so each threshold is known within 4 mV, and a threshold above about 260 mV cannot be bracketed and counts as a failure. The path run takes the model's link-run shunts (`rshunt=1e8`) and goes straight to source stepping, because on the present bridge drivers its operating point failed at ss_cold (`doc/failures/rxclk-clock-path-operating-point.md`). The margins are defined as before.

### Sweep over 24 seeds, mended bench

Each corner ran on its own, five at once, `SIGNOFF_DIR=build/clock-seeds/C python3 benches/clock_path.py --corner C --seeds 1-24`, the command of `make clock-seeds` for one corner, on a machine under a load of about 10. CPU seconds are those of the ngspice children, summed over the seeds.

| Corner | Seeds run | Failed | Stuck | threshold_upper_mv | threshold_lower_mv | lobe_margin_min_mv | hold_margin_min_mv | Worst seed (lobe, hold) | high_time_ps | amp_delay_ps | steady_ns, largest | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 to 24 (24) | 0 | 0 | 116.0 to 156.0 | −100.0 to −164.0 | 121.3 | 72.4 | 16 (143.0, 72.4) | 120.4 to 127.7 | 12.5 to 17.7 | 0.3 | 2587 |
| ss_cold | 1 to 24 (24) | 0 | 0 | 124.0 to 180.0 | −116.0 to −196.0 | 46.7 | 75.8 | 17 (46.7, 111.9) | 118.9 to 128.5 | 22.0 to 29.8 | 1.1 | 2599 |
| ss_hot | 1 to 24 (24) | 1 | 1 | 148.0 to 196.0 | −140.0 to −204.0 | 16.8 | 96.1 | 17 (16.8, 132.4) | 119.6 to 129.2 | 25.2 to 32.7 | 3.3 | 2425 |
| ff_cold | 1 to 24 (24) | 0 | 0 | 84.0 to 132.0 | −84.0 to −140.0 | 184.9 | 92.5 | 2 (230.9, 92.5) | 120.7 to 127.4 | 6.1 to 9.6 | 0.2 | 2631 |
| ff_hot | 1 to 24 (24) | 0 | 0 | 108.0 to 148.0 | −100.0 to −156.0 | 155.8 | 96.9 | 18 (196.9, 96.9) | 121.0 to 127.1 | 8.0 to 11.5 | 0.2 | 2656 |

The smallest lobes were 283.5, 242.1, 220.4, 322.1 and 309.8 mV. The thresholds rose by 20 to 60 mV at every corner against the earlier sweep (section on the duty-cycle loop), so the smallest lobe margin at ss_hot fell from 77.4 to 16.8 mV and at ss_cold from 100.2 to 46.7 mV, while the hold margins rose (96.1 mV at ss_hot, against 39.8). Seed 17 is the worst lobe margin at every corner, through its negative threshold (−204.0 mV at ss_hot against a negative lobe of at least 220.8 mV).

At ss_hot seed 17 fails the check. Its output glitched on the positive lobe near 2.8 ns and then skipped the next negative and positive lobes, while `duty_hi` less `duty_lo` swung from −56 to +261 mV, and it gave every lobe its edge from 3.3 ns to the end of the run. The old path run checked the same stretch from 3 ns and passed this seed on the earlier bridge drivers. Its thresholds (164.0 and −204.0 mV) come from the settled levels and are in the table. The 120 seed runs cost 12,898 CPU s.
