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
