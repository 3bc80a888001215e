# Link model runs

The link model (`model/link.py`) takes its parameters from block runs in ngspice on the
schematics (`model/blocks.py`), so every pulse, delay, offset and noise figure below is from the
schematic, and every error count, margin and bit error rate is from the model on those
parameters. Nothing is drawn, so no figure comes from an extracted layout. The runs were made
outside `signoff`, one corner at a time, with the corner headers that `putik/spice.py` writes,
the cell netlists in `build/cells` and one thread a run. CPU seconds are those of the bench and
its ngspice and Icarus children.

## Block runs

| Block run | What it gives the model | Deck |
|---|---|---|
| Link | Each parity's pulse response from its nominal launch, the clock crosstalk over one period, `ck_rx` after the `ck4_in` edges, the clock lobe, the clock amplifier's delay per volt | `putik_tx`, channel, data-coil bias with both amplifiers held in precharge, clock-coil bias and `clk_hyst_amp_mm`, one lone 1 of each parity |
| Thresholds | The start-up and settled shares of the clock lobe, each within 2 % of the lobe, and the sign missed first below the settled one (before the runs of `runs/rxclk.md`, section on start-up and settled thresholds, one share from runs of 1.5 ns) | `clk_hyst_amp_mm` alone on one settled period of the link run's clock coil voltages, repeated and scaled: from rest for 6 ns then checked for 3 ns (start-up), or 6 ns at the full lobe then 3 ns at the share (settled) |
| Capture | The deserialiser's setup and clock to output, the amplifier's clock to its SR latch's output (added with the lane's clock-path figures, `runs/lane.md`) | `deser_2to4` fed by two `sr_latch` copies with the data lead stepped before each `ck_des` edge, and a short latch run in the aperture bench |
| Delay | Both lines' rising and falling delays at every code from the lower half's binary weights and the upper half's ends (six dwells; before run 14 from six binary weights, doc/failures/model-delay-table-superposition.md), the receive buffers' delays, the lines' and buffers' delay per volt | Two `dly_line` copies into `rx_clkbuf`, its outputs on the amplifiers' and deserialiser's clock inputs |
| Aperture | Aperture weights and centroid | `benches/aperture.measure_aperture` |
| Offset | Each amplifier's offset at every trim code from the DAC's binary weights | `benches/sa_offset` deck on seeds 101 and 102 (DAC seeds 1101 and 1102) |
| Noise | The even amplifier's input noise, filtered by the aperture | ngspice `.noise`, sparse solver, the drains held at 0.55 of the supply with the clock high |

Every deck uses the lane's 4 GHz `ck4_in` source and reset, so a bit's launch and each sampling
instant sit on the lane's time axis. The amplifiers, DACs and clock amplifier are the lane's
mismatched copies.

## Bench `model`, five corners

Each row is one run of `python3 benches/model.py --corner C`: block runs, training by the logic
in Icarus on the model (`tb/train.py`), then 10⁶ random bits in the model with the trained codes.
The long run and the estimate carry the amplifier's noise from the `.noise` run and 1.5 ps rms of
random jitter plus the clock path's supply sensitivity times 5 mV rms of supply noise.

Block runs, all five corners (the same runs as the table below; CPU seconds of ngspice):

| Corner | Pulse peaks even / odd (mV) | `ck_rx` after `ck4_in` (ps) | Clock lobe (mV), threshold share | Even line, codes 0 to 63 (ps) | Weighted sum at code 39 (ps off) | Aperture centroid (ps) | Noise (mV rms) | Link / threshold / delay / aperture / offset / noise CPU s | Block runs CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 169.0 / 167.6 | 92.4 | 273, 0.70 | 140.1 to 356.3 | 2.05 | 2.1 | 2.57 | 96.8 / 4.7 / 38.6 / 41.0 / 16.8 / 0.2 | 198.1 |
| ss_cold | 131.5 / 130.2 | 118.8 | 241, 0.90 | 189.9 to 419.7 | 1.76 | 3.7 | 2.35 | 103.0 / 6.8 / 38.5 / 45.8 / 16.6 / 0.2 | 210.9 |
| ss_hot | 116.4 / 116.4 | 128.0 | 229, 0.90 | 204.9 to 452.9 | 1.56 | 3.2 | 3.01 | 89.6 / 5.6 / 37.8 / 46.0 / 17.1 / 0.1 | 196.2 |
| ff_cold | 192.3 / 191.1 | 71.7 | 310, 0.53 | 101.1 to 302.3 | 3.41 | 1.1 | 2.36 | 93.0 / 5.7 / 44.4 / 41.4 / 15.7 / 0.2 | 200.4 |
| ff_hot | 182.7 / 180.9 | 76.8 | 300, 0.53 | 109.6 to 325.4 | 2.91 | 1.0 | 3.00 | 98.3 / 6.1 / 43.9 / 36.2 / 18.8 / 0.2 | 203.5 |

The threshold share is the fraction of the measured clock lobe below which the clock amplifier
(seed 103) stops toggling, taken midway between the scales 1.0, 0.8, 0.6, 0.45 and 0.3. At both
slow corners it toggles at the full lobe and not at 0.8 of it.

The bench's figures (model on the block runs above):

| Corner | errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min (mV) | Supply (ps/mV) | Supply jitter (ps rms) | trim e / o | dly e / o | Effective offset e / o (mV) | CPU s blocks / training / bench | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −16.72 | 147.1 / 147.6 | 149.8 | 0.490 | 2.45 | 4 / 4 | 22 / 26 | 1.28 / 1.38 | 199.1 / 17.5 / 220.4 | pass |
| ss_cold | 0 / 10⁶ | −19.67 | 114.1 / 117.3 | 109.0 | 0.784 | 3.92 | 9 / 32 | 35 / 39 | 1.07 / −1.61 | 211.7 / 16.6 / 232.2 | pass |
| ss_hot | 0 / 10⁶ | −25.47 | 100.4 / 102.7 | 92.9 | 0.770 | 3.85 | 10 / 33 | 28 / 32 | 2.45 / −1.69 | 197.1 / 16.8 / 216.8 | pass |
| ff_cold | 0 / 10⁶ | −33.37 | 176.0 / 166.8 | 167.1 | 0.281 | 1.40 | 6 / 1 | 40 / 43 | 2.63 / 1.40 | 201.2 / 16.8 / 222.2 | pass |
| ff_hot | 0 / 10⁶ | −24.87 | 159.4 / 164.7 | 161.4 | 0.299 | 1.50 | 6 / 1 | 35 / 35 | 0.99 / 1.08 | 204.5 / 17.7 / 225.9 | pass |

The margins are the smallest over the 10⁶ bits with no noise. The effective offset is the offset
at the trained trim code less the clock crosstalk that the amplifier sees at its trained delay
code, so it is what a quiet channel must overcome. The estimate adds 1.5 ps rms of random jitter
to the supply jitter in the table. The block runs take 196 to 212 CPU s a corner, over the three
minutes planned for them, and the whole bench 217 to 232 CPU s, within its four minutes. Of the
block runs, the link run takes about half. An earlier ff_cold run with a finer threshold search
and seven search steps a trim bit took 241.7 CPU s, just over four minutes.

The working copy of `benches/aperture.py` failed at its first transient at every try (`Timestep
too small` at the initial time point on `ck_line`, the node that now feeds `rx_clkbuf`), so the
aperture in these runs came from the committed `benches/aperture.py`, which clocks the amplifier
straight from the bench source. The bench was started through a wrapper in the run folder that
loads that version in its place. No run was made under `signoff`.

## Planted fault

`tests/faults/pulse_gen_even_window_spine_load.patch` puts 3 fF on one node of the chain that
closes the even data window. The patched schematic, netlisted again with xschem, gave at ss_hot
257 errors in 10⁶ bits, ber_log10 −3.61, an even margin of 37.7 mV against 104.1 mV for the odd amplifier, a smallest pulse of 34.6 mV, and trained codes 0 / 33 / 23 / 32 (190.2 CPU s of block runs, 210.4 CPU s in all). The block runs gave pulse peaks of 116.1 mV (even) and 102.7 mV (odd), against 116.4 mV for both without the fault. The clean run at ss_hot gave 0 errors (table above). The fault was run at ss_hot only.

After the delay block run's step was fixed, `make check-model` (the model bench at ss_hot with `--strict`) on a patched copy gave 1,647 errors in 10⁶ bits, an even margin of 40.6 mV against 103.0 mV for the odd amplifier, and failed as it must (286 s of wall time, 289 CPU s). The clean bench at ss_hot gave 0 errors in run 10. In run 10 the same fault was judged on the `model_errors` row at five corners, and was not counted, because with the fault the training timed out at ff_cold (status 0x80, alignment) and the bench gave no value there. The fault is now aimed at the model bench at ss_hot alone.

## Earlier attempts

All at tt unless stated, schematic, model bench or its block runs alone.

| Run | Result | CPU s | Outcome |
|---|---|---|---|
| Link run of 7.9 ns (lookback 1 ns) | Pulse peaks 169.6 / 166.3 mV, `ck_rx` 95.9 ps after `ck4_in` | 119.0 | too slow, run shortened |
| Delay lines, all 64 codes held three periods, codes split between the two lines | Even line 139.3 to 356.3 ps, lines within 0.1 ps | 131.6 | too slow, replaced by binary weights |
| Link run of 5.7 ns | Same pulses | 86.6 | shortened again to 4.6 ns |
| First whole block run | Delay run stopped: the supply plateaus of three periods held too few edges | about 115 | plateaus of four periods |
| Delay weights, loads switched off between codes | Missed code 63 by 5.46 ps, fell 1.8 ps from code 15 to 16 | 29.9 | failure note `model-delay-weights-switch-off` |
| Delay weights, loads only switched on | Missed code 39 by 2.05 ps | 33.0 | kept |
| Block runs with the working copy's aperture bench | `aperture_timing` stopped at its first time point (`ck_line`) | about 130 | committed aperture bench used |
| Amplifier runs alone | Aperture centroid 2.07 ps, width 5.80 ps; raw offsets 9.26 / 8.79 mV; noise 2.57 mV rms | 36.8 + 18.5 + 0.25 | kept |
| Training in Icarus on the tt parameters | Codes 3 / 4 / 23 / 25, trained, no flag | 16.6 | |
| Bench, model run without jitter | 0 errors, margins 156.0 / 155.4 mV, ber_log10 −41.4 | 222.6 | the long run now carries the clock path's jitter |
| Bench at ss_hot | Stopped: the crosstalk grew from 9.7 to 17.3 mV over three periods | 78.4 | failure note `model-crosstalk-settling` |
| Bench at ss_hot | Stopped: clock amplifier stuck low in the threshold run | 92.6 | failure note `model-clock-threshold-operating-point` |
| Bench at ss_hot and ss_cold, model run without jitter | 0 errors; ber_log10 −24.7 and −9.39 | 201.6, 228.8 | superseded |
| Bench at ff_cold, finer threshold search | 0 errors, ber_log10 −33.36 | 241.7 | over four minutes, searches shortened |
| Fault exploration at ss_hot: 1.5 fF on `tail_t5`, faulted link run on the clean ss_hot parameters | Trained, 0 errors, margins 105.4 / 46.2 mV, ber_log10 −14.3 | 81.1 + 15.3 | too mild |
| Same with 3 fF | Trained, 271 errors, margins 37.7 / 104.1 mV, ber_log10 −3.59 | 84.3 + 16.8 | taken as the planted fault |

## Clock timing against the lane

The first lane run at tt with the model of the five-corner table gave a `margin_error_pct` of
40.9. The model's clock edges at the amplifiers came about 5 ps (even) and 4 ps (odd) later
than the lane's, because the delay run stepped at 4 ps where the lane steps at 2 ps (failure
note `model-delay-step-limit`). The delay run now steps at 2 ps. The block-run tables above
were made before that change.

Short runs at tt on the schematic, each with the lane's mismatch samples, trim codes 4 / 4 and
delay codes 22 / 26:

| Run | Result | CPU s |
|---|---|---|
| Link run, data bridge on from the start, clock amplifier supply held | Pulses unmoved (0.00 ps), `ck_rx` 91.77 ps after `ck4_in` against 92.13 ps | 81.4 |
| Same, whole receive slice, both amplifiers clocked at 4 GHz | Pulses unmoved (0.00 ps), peaks 169.3 / 167.3 mV; `ck_rx` to `ck_e` 255.86 ps, to `ck_o` 268.92 ps, against the model's 260.96 and 273.93 ps | 156.3 |
| Link run, clock amplifier into both delay lines | `ck_rx` 91.87 ps after `ck4_in` | 115.6 |
| Delay deck, codes and supplies held from the start, 4 ps steps | `ck_rx` to `ck_e` 259.94 ps, to `ck_o` 272.90 ps | 23.7 |
| Delay deck, codes and supplies held from the start, 2 ps steps | `ck_rx` to `ck_e` 255.73 ps, to `ck_o` 268.92 ps | 46.1 |

With the earlier parameters moved by these differences, the model's margins on the first lane
run's bits and codes became 110.0 mV (even) and 154.0 mV (odd) against the lane's 105.7 and
155.1 mV (4.1 %), from a reading of that run's waveforms without a new simulation.

Lane runs with the new delay run (`python3 benches/lane.py --corner C`, schematic for the lane,
model for the model columns):

| Corner | Trained trim e / o, dly e / o | errors / bits | pulse_min (mV) | Margin even / odd (mV) | Model margin even / odd (mV) | margin_error_pct | Model pulse_min (mV) | CPU s blocks / training / lane / all | Outcome |
|---|---|---|---|---|---|---|---|---|---|
| tt, before the change | 4 / 4, 22 / 26 | 0 / 150 | 103.7 | 105.7 / 155.1 | 148.8 / 145.1 | 40.9 | 147.7 | 1,530 in all | model agreement missed |
| tt | 3 / 4, 24 / 27 | 0 / 142 | 143.8 | 151.3 / 142.1 | 153.1 / 148.9 | 4.8 | 151.3 | 496.6 / 16.4 / 705.0 / 1,218.1 | model agreement met |
| ss_hot | 11 / 33, 29 / 33 | 62 / 129 | 87.2 | 88.1 / 86.3 | 102.1 / 101.6 | 17.7 | 92.9 | 449.5 / 16.8 / 714.4 / 1,180.7 | model agreement met, PRBS check failed |

The new model puts the clock edges at tt with delay codes 22 / 26 1.1 ps later (even) and
0.3 ps earlier (odd) than the receive slice in the link deck does. The 1.1 ps left on the even
side comes from the table's binary weights, which are switched on just before the measured
edge while the lane holds its codes.

The ss_hot errors come from the receive clock's start. `ck_e` rose at 1.80 and 2.02 ns, then
not until 4.28 and 5.28 ns, and ran steadily from there. The deserialiser's first word after the
3 ns settling time was wrong in two bits, and the received stream was short enough that the
true alignment (19 bits) lay outside the shifts that leave 127 bits to compare. At that shift
2 of 125 bits differ, both in the first word. The latch outputs `qe` and `qo`, read 240 ps after
each amplifier's clock edge, matched the sent bits in all 121 decisions.

Block runs at tt now take 87.0 (link), 3.7 (threshold), 45.3 (delay), 346.1 (aperture), 13.0
(offset) and 0.2 (noise) CPU s, and at ss_hot 63.6, 3.1, 40.1, 326.0, 15.4 and 0.1 CPU s. The
delay run costs about 11 CPU s more at tt than at 4 ps steps. Without the aperture run the block
runs take 149 CPU s at tt and 148 CPU s at ss_hot. The aperture run alone keeps them over three
minutes.

Model bench runs with the new delay run (`python3 benches/model.py --corner C`, model on
schematic block runs). They took their aperture from the aperture bench as it stood after the
lane runs above, which gave centroids of 2.7 ps (tt) and 3.5 ps (ss_hot) in 93 and 94 CPU s.

| Corner | errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min (mV) | trim e / o | dly e / o | Supply jitter (ps rms) | CPU s blocks / training / bench | Outcome |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −18.52 | 152.6 / 148.1 | 150.4 | 3 / 4 | 24 / 27 | 2.38 | 272.3 / 17.2 / 294.5 | pass |
| ss_hot | 0 / 10⁶ | −49.04 | 102.2 / 101.5 | 92.7 | 11 / 33 | 29 / 33 | 3.80 | 250.9 / 18.6 / 273.8 | pass |

The trained codes are those of the lane runs at both corners. The other three corners were
not run again.

## Datasheet runs

Five runs of the model bench on commit eded5c3 (the design of run 11), one corner at a time outside sign-off, `python3 benches/model.py --corner C --dir build/helpers/datasheet/model_C`. Their parameter files and training traces fed the first `doc/bathtub.png`, `doc/margin_scan.png` and `doc/training_tt.png`, which are now drawn from run 12's model bench folders. Every run had 0 errors in 10⁶ bits and trained to the codes of run 11. CPU seconds are user plus system of the whole bench.

| Corner | ber_log10 | Margin even / odd (mV) | trim e / o, dly e / o | CPU s |
|---|---|---|---|---|
| tt | −18.52 | 152.6 / 148.1 | 3 / 4, 24 / 27 | 320 |
| ss_cold | −17.60 | 113.1 / 117.6 | 9 / 32, 36 / 40 | 322 |
| ss_hot | −49.04 | 102.2 / 101.5 | 11 / 33, 29 / 33 | 289 |
| ff_cold | −46.93 | 173.9 / 175.6 | 6 / 1, 41 / 43 | 305 |
| ff_hot | −67.54 | 168.1 / 164.5 | 6 / 1, 35 / 36 | 300 |

## Driven level of the data coil

The link run's stretch of zeros with the data driver on, from 750 ps after the driver is enabled
to 200 ps after the even lone bit's launch (three periods), is now folded into one period. Less
the zeros' lone-bit pulses and the crosstalk with the driver off, it gives the `driven` table of
the parameters (`model/blocks.py`). The model adds it at each amplifier's instant wherever the
data driver is on, and leaves it out of the quiet windows, trims and idle words. The folds
repeated within 0.98 mV rms at every corner, against the 2 mV at which the measurement fails.

### On the datasheet block runs

No ngspice run was made for this part, and the short reading scripts took about 2 CPU s each.
The five link runs of the datasheet runs above (schematic, design of run 11) were read again
with the new measurement, which gave the stored pulse and crosstalk tables unchanged. The model's margins were then taken on run 11's trained codes over
the bits that the lane compared, the way the lane bench does it. Run 11 did not record where its
compared span begins, so every start was tried, and the starts that give run 11's model margins
to within 0.06 mV without the new term all give the same figures with it. The lane margins are
run 11's (schematic).

| Corner | Level over the period (mV) | Level at the even / odd instant (mV) | Lane margin even / odd (mV) | Model margin before (mV) | Model margin with the level (mV) | Error before (%) | Error with the level (%) |
|---|---|---|---|---|---|---|---|
| tt | −23.5 to 26.7 | −12.6 / −7.8 | 151.1 / 140.7 | 152.6 / 148.1 | 140.1 / 140.2 | 5.2 | 7.3 |
| ss_cold | −24.8 to 16.8 | 5.5 / −17.3 | 98.8 / 103.1 | 113.1 / 117.6 | 109.0 / 104.7 | 14.5 | 10.3 |
| ss_hot | −22.9 to 22.8 | 10.8 / −18.6 | 88.6 / 86.0 | 102.2 / 101.5 | 92.5 / 86.3 | 18.0 | 4.4 |
| ff_cold | −25.2 to 14.9 | −16.8 / −17.6 | 174.9 / 174.4 | 173.9 / 175.6 | 157.1 / 158.0 | 0.7 | 10.2 |
| ff_hot | −22.4 to 18.0 | −13.8 / −4.6 | 165.7 / 138.5 | 168.1 / 164.5 | 154.2 / 159.9 | 18.7 | 15.5 |

The worst error over the corners falls from 18.7 to 15.5 %. The ff_hot row gives 18.7 % where
run 11 printed 18.8 %, because the table's margins are rounded.

The level's slope at the instant enters the error rate estimate through the jitter, and there it
weighs more than the level itself. At tt it is −2.7 mV/ps at the even instant, beside −4.4 mV/ps
for the main cursor. The estimate on run 11's codes (model, same block runs):

| Corner | ber_log10 before | ber_log10 with the level | Even amplifier with the level but not its slope |
|---|---|---|---|
| tt | −18.52 | −10.05 | −19.07 |
| ss_cold | −17.60 | −11.53 | −15.92 |
| ss_hot | −49.04 | −18.86 | |
| ff_cold | −46.93 | −23.30 | |
| ff_hot | −67.54 | −27.92 | |

Training in Icarus on the same parameters with the level (`tb/train.py`, then 10⁶ bits in the
model, about 22 CPU s a corner):

| Corner | trim e / o, dly e / o | errors / bits | Margin even / odd (mV) | ber_log10 |
|---|---|---|---|---|
| tt | 3 / 3, 24 / 26 | 0 / 10⁶ | 140.1 / 154.2 | −10.35 |
| ss_cold | 9 / 32, 36 / 40 | 0 / 10⁶ | 109.0 / 104.7 | −11.53 |
| ss_hot | 12 / 33, 30 / 33 | 0 / 10⁶ | 96.3 / 86.3 | −16.85 |
| ff_cold | 6 / 1, 41 / 43 | 0 / 10⁶ | 157.1 / 158.0 | −23.30 |
| ff_hot | 6 / 1, 35 / 37 | 0 / 10⁶ | 154.2 / 155.6 | −27.92 |

With the level, the estimate misses the specification's limit of −12 at tt and ss_cold. The even
amplifier sets it at both corners.

### Against the doubled-load lanes

The two lane runs of the trial on the design of run 11 in "Lane at doubled wire loads"
(schematic, `wire_sa` and `wire_dly` at 2) were read again
without a new simulation. Their own block runs gave the level, and the instants were taken from
the receive clock's steady start.

| Corner | Level at the even / odd instant (mV) | Lane margin even / odd (mV) | Model before (mV) | Model with the level (mV) | Error before (%) | Error with the level (%) |
|---|---|---|---|---|---|---|
| tt | −9.8 / −5.0 | 148.0 / 149.2 | 143.2 / 153.9 | 133.4 / 148.9 | 3.2 | 9.9 |
| ss_hot | −19.4 / 10.9 | 70.7 / 85.5 | 99.1 / 101.1 | 81.4 / 91.3 | 40.2 | 15.2 |

Both lanes send zeros with the driver on before their first word. From 1.76 ns on, that stretch
matches the link run's folded stretch within 1.2 mV rms at tt and 0.7 mV rms at ss_hot, so the
level is in the lane's input as well. At ss_hot every class of bit in the lane then agrees with
the model within 7 mV on average. At tt the odd amplifier agrees within 2 mV, and the even
amplifier's zeros within 7 mV, but its ones read 14 to 16 mV above the model after a zero and
after a one alike. That part is not a level. The lane's slope at those instants for ones
(−6.2 mV/ps) is nearer the model's without the level's slope (−6.1 mV/ps) than with it
(−7.9 mV/ps), while at the other three amplifier and bit classes at tt the slope with the level
is the nearer one. The cause of the tt ones is not found.

### Bench `model` at ss_hot

`python3 benches/model.py --corner ss_hot --dir build/helpers/model/model_ss_hot`, block runs
in ngspice on the schematics, training and 10⁶ bits in the model with the level:

| errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min (mV) | trim e / o | dly e / o | Effective offset e / o (mV) | CPU s blocks / training / bench |
|---|---|---|---|---|---|---|---|
| 0 / 10⁶ | −16.85 | 96.3 / 86.3 | 97.0 | 12 / 33 | 30 / 33 | 0.79 / −1.70 | 266.2 / 20.0 / 289.1 |

The noise was 2.77 mV rms, the aperture centroid 3.5 ps and the supply sensitivity
0.760 ps/mV. The trained codes moved by one code on the even amplifier's trim and delay from
run 11's. No lane was run on them, and no other corner of the bench was run.

## Final design, five corners

The model bench at every locked corner on commit 1c58798's design (clock amplifier with its duty-cycle loop on seed 131, the driven coil level in the model, the odd phase search keeping the run nearest the even code), `python3 benches/model.py --corner C --dir build/final/model_C`, five at once on a machine that other runs also loaded. Model on block runs of the schematics.

| Corner | errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min (mV) | trim e / o | dly e / o | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −12.92 | 150.7 / 145.3 | 147.3 | 3 / 4 | 26 / 26 | 323 |
| ss_cold | 1 / 10⁶ | −7.00 | 104.2 / 104.6 | 110.6 | 8 / 32 | 39 / 40 | 343 |
| ss_hot | 0 / 10⁶ | −14.24 | 96.2 / 87.7 | 95.0 | 12 / 33 | 33 / 32 | 303 |
| ff_cold | 0 / 10⁶ | −19.58 | 160.9 / 146.5 | 152.0 | 6 / 1 | 43 / 43 | 315 |
| ff_hot | 0 / 10⁶ | −24.32 | 158.1 / 155.5 | 162.2 | 6 / 1 | 36 / 36 | 346 |

At ss_cold the long run makes one error and the estimate is 10^−7.0, which misses both the specification's `model_errors` row (0) and the stretch row (1e−12). Against run 11 (−17.6 at ss_cold), the estimate fell because the model now adds the data coil's driven level and its slope at the sampling instant, and the sampling jitter (1.5 ps rms random, plus 0.78 ps/mV of the clock path times 5 mV rms of supply noise at ss_cold) turns both slopes into noise. The trained even code lies one code before the model's best even margin (`runs/lane.md`, review R7 runs), on the rising side of the pulse. Both rows are listed in `signoff/pending`.

## Lane at ss_hot on the final design

`python3 benches/lane.py --corner ss_hot --dir build/final/lane_ss_hot` on the same commit, 160 bits, schematic: 0 errors in 159 bits, the receive clock steady from 1.15 ns, pulse 98.0 mV, margins 93.1 / 86.5 mV against the model's 96.2 / 87.7 mV, `margin_error_pct` 3.3, trained codes 12 / 33 and 33 / 32, 0.338 pJ/bit, 1,252 CPU s under load (block runs 349, training 22, PRBS run 881).

## Delay table by halves (`model_agreement` and `model_errors` after run 13)

Run 13 left two model rows unmet: `model_agreement` 26.0 % at ff_hot (the lane's even margin 125.5 mV against the model's 158.1 mV) and `model_errors` 1 in 10⁶ at ss_cold (estimate 10^−7.0).

Attempt M1, diagnosis on run 12's ff_hot lane waveforms (schematic) and its block-run parameters (model), by scripts run outside the project's benches and not kept. Moving every lane sampling instant by the same shift, and the model's clock edges alike, over the same bits:

| Shift (ps) | −4 | −2 | 0 | +2 | +4 | +6 | +8 |
|---|---|---|---|---|---|---|---|
| Lane even / odd (mV) | 74.6 / 113.8 | 100.1 / 138.4 | 125.5 / 159.4 | 148.7 / 165.8 | 165.2 / 162.2 | 165.8 / 152.2 | 157.8 / 136.4 |
| Model even / odd (mV) | 124.5 / 157.5 | 147.2 / 159.8 | 158.1 / 155.5 | 159.2 / 145.8 | 154.3 / 132.4 | 144.5 / 117.8 | 130.5 / 103.3 |

The lane's best margins lie about 4 ps later than the model's on both amplifiers, and the trained even instant sat on the steep side of the lane's eye. The even margins were low on every bit (125.5 to 130.1 mV on the six worst, spread from 4.8 to 19.8 ns), so the cause is steady, not the clock's start. The delay bench's 64 codes at ff_hot in run 12 put code 36 4.6 ps (rising) and 5.1 ps (falling) below the model's table above code 0, and code 32 6.1 ps below: the six binary weights took the top bit's weight with the five lower loads on (doc/failures/model-delay-table-superposition.md). With the delay bench's tables in place of the model's, the same bits agree within 0.8 % (tt), 8.1 % (ss_cold), 2.3 % (ss_hot), 5.1 % (ff_cold) and 7.9 % (ff_hot), against 3.0, 12.6, 3.3, 12.6 and 26.0 % on the model's own tables.

Attempt M2, the change kept: the block run measures the lower half's binary weights on the even line and the upper half's ends on the odd line, and the table scales the lower half's shape into the upper half (`halves_delays` in `model/blocks.py`, six dwells). Against the delay bench's codes it is within 2.6 ps in the upper half at every corner. Block run alone at ff_hot and tt (`model.blocks.run_delay`, one at a time): table within 1.91 and 0.84 ps at the check codes 33, 35 and 39; against the delay bench's codes, code 36 within 0.27 and 0.73 ps, the worst code (24) 4.7 and 2.9 ps; 79 and 83 CPU s, against about 65 for five dwells.

Runs on commit 970662f, `python3 benches/model.py --corner C --strict` and `python3 benches/lane.py --corner C`, each in its own folder under a scratch directory, up to eleven runs at once on 8 cores (CPU seconds inflated by the load). Model on block runs of the schematics; lane on the schematics with its amplifiers' mismatch sample.

| Corner | Model errors / bits | ber_log10 | Model margin e / o (mV) | Lane errors / bits | Lane margin e / o (mV) | `margin_error_pct` | Lane pulse (mV) | dly e / o | CPU s model / lane |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −12.28 | 150.5 / 144.0 | 0 / 140 | 152.8 / 149.7 | 3.8 | 152.2 | 26 / 26 | 359 / 1,160 |
| ss_cold | 0 / 10⁶ | −21.87 | 113.4 / 104.7 | 0 / 143 | 107.0 / 101.5 | 6.1 | 111.4 | 40 / 40 | 378 / 1,217 |
| ss_hot | 0 / 10⁶ | −47.36 | 95.5 / 89.1 | 0 / 143 | 94.4 / 86.5 | 3.1 | 98.0 | 33 / 32 | 349 / 1,142 |
| ff_cold | 0 / 10⁶ | −39.15 | 169.5 / 161.1 | 0 / 140 | 177.6 / 167.6 | 4.6 | 175.0 | 43 / 43 | 357 / 1,197 |
| ff_hot | 0 / 10⁶ | −31.16 | 159.2 / 159.9 | 0 / 140 | 162.5 / 164.7 | 2.9 | 165.3 | 38 / 37 | 351 / 1,194 |

At ff_hot the training now takes codes 38 / 37 and the lane's even margin rises from 125.5 to 162.5 mV. At ss_cold the even code moves from 39 to 40, the model's noiseless even margin from 104.2 to 113.4 mV, and the long run makes no error. The planted model fault (`make check-model` on a copy with `tests/faults/pulse_gen_even_window_spine_load.patch`) still ends in "model check failed" (training stops with `no_eye`).

### Aperture sweep at 2.5 ps

The halves table adds one dwell to each delay block run, about 10 CPU s, and run 13 had taken 197 of the 200 CPU minutes that a CI run may use (review R9). The aperture block run measured 25 pulse delays 1.25 ps apart, each by a bisection of eight transients; with the 5 ps test pulse, delays 2.5 ps apart still overlap. Reading every second delay of the 1.25 ps sweeps of the five model runs above (model, schematic block runs) moved the noiseless margins at the trained codes by 0.3 mV or less (ff_hot even 159.18 to 159.47 mV, the largest) and the aperture-filtered input noise by 0.6 % or less (ff_hot 3.005 to 2.986 mV rms), so `benches/aperture.py` now sweeps 13 delays 2.5 ps apart.

On commit e909d05 (the same design with the aperture swept at 2.5 ps), the model and lane benches at the five corners again, each in its own scratch folder, ten at once with other runs on the machine:

| Corner | Model errors / bits | ber_log10 | Model margin e / o (mV) | Lane errors / bits | Lane margin e / o (mV) | `margin_error_pct` | Lane pulse (mV) | dly e / o | CPU s model / lane (block runs) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −12.74 | 150.7 / 143.8 | 0 / 140 | 152.7 / 149.6 | 3.9 | 152.2 | 26 / 26 | 321 / 1,050 (236) |
| ss_cold | 0 / 10⁶ | −26.55 | 113.5 / 104.7 | 0 / 143 | 106.9 / 101.4 | 6.1 | 111.4 | 40 / 40 | 331 / 1,085 (239) |
| ss_hot | 0 / 10⁶ | −49.78 | 95.4 / 89.1 | 0 / 143 | 94.3 / 86.4 | 3.1 | 98.0 | 33 / 32 | 313 / 1,053 (225) |
| ff_cold | 0 / 10⁶ | −38.07 | 169.5 / 161.0 | 0 / 140 | 177.5 / 167.7 | 4.5 | 175.0 | 43 / 43 | 319 / 1,090 (224) |
| ff_hot | 0 / 10⁶ | −31.02 | 159.5 / 159.8 | 0 / 140 | 162.6 / 164.6 | 2.9 | 165.3 | 38 / 37 | 320 / 1,080 (233) |

Every code is the same as on the 1.25 ps sweep, the margins move by 0.3 mV or less, and the lane's block runs fall from about 330 to about 230 CPU s. The estimate now lies below 10^−12 at every corner, the closest at tt (10^−12.74).

## Block-run CPU time

A CI run makes the block runs about 15 times, so their ngspice time was cut without changing a
circuit, a seed, a check or any figure in `params.json`. On commit 8db7c53 at tt, `rusage` in
copies of the decks showed where the time goes. The link run is about half of it. Its 3,794 time
points sit at the lane's 2 ps step limit and spend 90 % of their time in device evaluation, and
its operating point took about 10 CPU s, because dynamic and true gmin stepping fail before
source stepping converges. The delay run is about a quarter, nearly all transient. The aperture
run made 115 decisions, 48 of them at delays outside the aperture that never flip, and the
threshold run made five transients where two or three decide the share.

| Commit | Change | What it saves |
|---|---|---|
| 18f7aa3, 2e6955a | The aperture's delays are swept from each end inwards. While they still lie outside the aperture, the bisection's largest amplitude is tried first, and when it does not flip, the top window is taken without the other seven steps | 115 to 75 decisions at tt, 115 to 96 at ss_hot |
| b314a22 | The threshold run makes one ngspice run a share and stops at the first share that does not toggle | 5 to 3 transients at tt, 5 to 2 at ss_hot |
| fcf94de | The link deck goes straight to source stepping (`.options noopiter gminsteps=0`) | Operating point from 7.0 to 13.9 CPU s down to 1.0 to 1.4 CPU s |
| a41d394 | The link record ends at 6.625 ns instead of 6.75 ns, the delay record 62.5 ps instead of 250 ps after its second supply plateau | 1.9 % and 2.6 % of the two transients |

The aperture change relies on the decision rising with the pulse amplitude, which the bisection
already assumes. The link deck's operating point was checked at tt, ss_cold, ss_hot, ff_cold,
ff_hot and ss_high_cold with both option sets, and every node voltage was identical. The
records were cut after the last edge read, with at least 120 ps to spare at ss_hot. A coarser
step in the link or delay run was not tried, since `test_block_runs_step_like_the_lane` holds
both at the lane's 2 ps. The threshold run keeps its stock operating point, because that point
sets the clock amplifier's state (`doc/failures/model-clock-threshold-operating-point.md`).

### Runs

Every run was made outside `signoff` with the corner headers of `putik/spice.py`, one thread an
ngspice run and at most two runs at once, while other jobs loaded the machine. The same offset
runs took 8.8 to 17.3 CPU s from one run to the next, so before and after are best compared on
the pairs that ran side by side (rows 5 and 6, 8 and 9). The block runs alone were started with
a short script that calls `model.blocks.measure_blocks` as `benches/model.py` does. CPU seconds
are those of ngspice (link / threshold / delay / aperture / offset / noise).

| Row | Run | Commit | Corner | CPU s by run | Block runs CPU s |
|---|---|---|---|---|---|
| 1 | Block runs, beside row 2 | 8db7c53 | tt | 147.5 / 7.0 / 61.7 / 49.8 / 16.1 / 0.2 | 282.4 |
| 2 | Block runs, beside row 1 | 8db7c53 | ss_hot | 140.1 / 8.1 / 64.5 / 42.7 / 17.3 / 0.1 | 272.9 |
| 3 | Block runs, beside row 4 | a41d394 | tt | 73.6 / 3.5 / 42.4 / 20.8 / 8.8 / 0.1 | 149.3 |
| 4 | Block runs, beside row 3 | a41d394 | ss_hot | 71.4 / 2.3 / 36.3 / 25.7 / 9.6 / 0.1 | 145.4 |
| 5 | Block runs, beside row 6 | 8db7c53 | tt | 98.4 / 5.3 / 42.5 / 29.3 / 8.8 / 0.2 | 184.5 |
| 6 | Block runs, beside row 5 | a41d394 | tt | 83.0 / 3.3 / 42.1 / 19.8 / 12.8 / 0.1 | 161.3 |
| 7 | `python3 benches/model.py --corner ss_hot` | 8db7c53 | ss_hot | 99.1 / 6.9 / 46.3 / 31.0 / 10.1 / 0.1 | 194.1 |
| 8 | `python3 benches/model.py --corner ss_hot`, beside row 9 | 8db7c53 | ss_hot | 88.8 / 5.4 / 40.6 / 31.4 / 10.0 / 0.1 | 176.7 |
| 9 | `python3 benches/model.py --corner ss_hot`, beside row 8 | a41d394 | ss_hot | 80.0 / 2.2 / 39.1 / 28.1 / 10.7 / 0.1 | 160.8 |
| 10 | Block runs, beside row 11 | 2e6955a | tt | 81.6 / 2.9 / 47.9 / 22.9 / 11.4 / 0.1 | 166.9 |
| 11 | Block runs, beside row 10 | 2e6955a | ss_hot | 77.6 / 2.1 / 43.8 / 38.3 / 14.6 / 0.1 | 176.6 |
| 12 | `python3 benches/model.py --corner ss_hot` | 2e6955a | ss_hot | 79.0 / 2.3 / 38.9 / 25.1 / 10.2 / 0.1 | 156.2 |

Side by side, the block runs fell from 184.5 to 161.3 CPU s at tt and from 176.7 to 160.8 CPU s
at ss_hot, before commit 2e6955a took another 5 aperture decisions at tt and 8 at ss_hot (about
0.25 CPU s each). Rows 10 and 11 ran under a heavier load than rows 3 and 4.

Every field of `params.json` was compared with the reference at both corners (rows 1 and 2
against rows 3, 4, 10 and 11, and the rows before and after the change in each pair), 46 figures
with the pulse peak times and the aperture centroids. The largest change of every figure is
zero, and apart from `cpu_s` the files are identical, those of the model bench (rows 7, 8, 9
and 12) as well.

The model bench printed the same figures on both commits (rows 7 to 9 and 12).

| errors / bits | ber_log10 | Margin even / odd (mV) | pulse_min (mV) | Noise (mV rms) | Supply (ps/mV) | trim e / o | dly e / o | Effective offset e / o (mV) |
|---|---|---|---|---|---|---|---|---|
| 0 / 10⁶ | −49.78 | 95.42 / 89.09 | 102.22 | 2.761 | 0.719 | 11 / 33 | 33 / 32 | 1.27 / −1.08 |

The whole bench took 191.9 CPU s before (row 8) and 177.7 CPU s after (row 9), and 177.2 CPU s
on the final commit (row 12). `python3 -m pytest -q tests/test_model_blocks.py` passed (24 tests)
on commit 2e6955a.

### Second cut, on run 22's design

Run 22 made a set of block runs 14 times, 340 to 356 CPU s a set (`runs/ci.md`). Run 22's own
ss_hot decks were run again alone, each with `rusage all`, to see where the time goes. Every
transient sits at the 2 ps step limit except after a source's breakpoint, and 90 % of its time
is device evaluation.

| Deck (ss_hot, run 22) | Time points | Newton iterations | Operating point CPU s | Transient CPU s |
|---|---|---|---|---|
| Link, 6.625 ns | 3,772 (3,312 at 2 ps) | 13,459 | under 2 | 123.6 (load 113.0) |
| Delay, 7.06 ns | 3,886 (3,531 at 2 ps) | 14,079 | 0.7 | 54.2 |
| Capture, 3.875 ns | 2,283 (1,937 at 2 ps) | 6,812 | 0.4 | 9.0 |
| One threshold run, 9.68 ns | 4,856 | 13,560 | 1.0 | 4.4 |
| One aperture decision, 182.5 ps | 126 | 378 | 0.06 | 0.37 |

Every stretch of simulated time is read or is needed for the state that is read. The link run
ends 1.1 ns after the arrival window that starts at 5.5 ns, when the clock amplifier's loop has
settled, and the delay run's plateaus hold exactly two measured edges each. The trials below
were made on copies of run 22's decks, CPU s of ngspice alone, one thread, at most three at once
on a machine that other jobs loaded.

| Trial | Corner | CPU s before / after | What moved | Kept |
|---|---|---|---|---|
| `abstol=1e-9`, `vntol=1e-4`, both, `chgtol=1e-11` and `reltol=3e-3` on the capture deck; `reltol=1e-2` on one aperture decision | ss_hot | iterations 6,812 to 6,380 at best, 378 to 341 | the iterations hardly fall, since ngspice takes at least two a time point and the devices report no convergence of their own | no |
| The link deck's `ck4_in` pulse source written as a B source of the same trapezoid, which sets no breakpoints | ss_hot | 123.6 / 115.3 (3,772 / 3,456 time points) | the lone pulses by up to 2.3 mV (peaks 82.34 / 82.29 to 82.20 / 82.12 mV), `ck_rx` 0.22 ps later, clock slope 95.5 to 96.8 ps/V | no |
| Threshold runs straight to source stepping (`noopiter gminsteps=0`), first try on one run | ss_hot | 4.5 / 5.0 | `ck_rx` by up to 53 nV | see the next row |
| The same on all 24 threshold runs of run 22's ss_hot and tt sets, each beside its stock copy | ss_hot, tt | 105.5 / 91.0 in all (54.8 / 43.5 at ss_hot, 50.7 / 47.5 at tt), 16,629 / 13,717 iterations in one run | `ck_rx` by up to 3.2 µV on the same time points, every run's lobe count and missed sign as before | yes |
| Threshold runs at a 4 ps step limit, all 12 runs of the set | ss_hot, tt | about 5 / 2.5 each | every run passed or failed as before, but two failing runs changed: settled 0.500 at ss_hot from 0 to 1 of 24 lobes with "both" in place of "positive" missed first, start-up 0.750 at ss_hot from 10 to 8 lobes | no |
| The settled threshold search starts one bracket above the start-up share (commit 8b02773) | ss_hot, tt | 59.4 / 41.1, 60.5 / 43.1 | nothing | yes |
| Link deck in trapezoidal integration at 3 ps and 2.5 ps step limits, against the lane's gear at 2 ps and a gear run at 1 ps as the reference | ss_hot | 123.6 / 85.4 (trap, 3 ps) and 85.0 (trap, 2.5 ps), 3,772 / 2,727 and 3,092 time points | every figure, toward the 1 ps run (table below) | no, see `runs/lane.md` |
| Delay deck in the same ways (trap at 2, 2.5 and 3 ps), the gear at 2 ps and the trap at 3 ps side by side | ss_hot | 61.7 / 47.8 (3,886 / 2,758 time points, 14,079 / 10,427 iterations) | the table by up to 1.0 ps and the buffers by up to 0.4 ps, toward the 1 ps run | no |

Against a gear run at 1 ps, run 22's own gear at 2 ps is the farthest of the settings tried.
Largest difference from the 1 ps run, link and delay decks at ss_hot, schematic:

| Setting | Lone pulse peaks (mV) | Lone pulse, any point (mV) | `ck_rx` rise after `ck4_in` (ps) | Clock peaks (mV) | Delay table (ps) | Buffers (ps) |
|---|---|---|---|---|---|---|
| Gear, 1 ps (reference) | 84.07 / 83.91 | 0 | 115.93 | 225.3 / 231.3 | 0 | 0 |
| Gear, 2 ps (run 22) | 82.34 / 82.29 | 14.6 | 116.50 | 221.7 / 227.7 | 1.41 | 0.63 |
| Trap, 3 ps | 83.02 / 82.94 | 9.3 | 116.34 | 223.3 / 229.6 | 0.97 | 0.40 |
| Trap, 2.5 ps | 83.51 / 83.35 | 5.0 | 116.14 | 224.5 / 231.0 | 0.49 | 0.23 |
| Trap, 2 ps | not run | not run | not run | not run | 0.14 | 0.06 |

The settled share ended one bracket (tt, ff_hot) or two (ss_cold, ss_hot, ff_cold) above the
start-up share in run 22. The settled search now runs the bracket above the start-up share
first and moves it one bracket at a time, and the bisection takes a share at or above one that
ran as running and one at or below a failure as failing, which it already assumes. It ends on
the same bracket, with the same missed sign, in 3 runs instead of 6 at both corners.

Each row below is `python3 benches/model.py --corner C --dir build/helpers/simcpu/<folder>`,
the two corners of a commit side by side, with a lane of another bench on the machine. CPU s of
ngspice by block run (link / threshold / delay / aperture / capture / offset / noise).

| Commit | Corner | CPU s by run | Block runs | Bench |
|---|---|---|---|---|
| 4e9fd1e (run 22's design) | ss_hot | 122.0 / 59.4 / 75.7 / 38.7 / 13.5 / 18.8 / 0.1 | 329.0 | 344.3 |
| 4e9fd1e | tt | 129.4 / 60.5 / 76.7 / 32.9 / 13.8 / 17.4 / 0.2 | 331.8 | 346.7 |
| 8b02773 | ss_hot | 111.0 / 41.1 / 68.4 / 41.2 / 12.1 / 17.0 / 0.1 | 291.9 | 307.3 |
| 8b02773 | tt | 114.5 / 43.1 / 69.9 / 35.5 / 12.2 / 15.7 / 0.2 | 292.0 | 307.2 |
| c582b54 | ss_hot | 118.3 / 35.0 / 55.7 / 30.0 / 7.2 / 10.5 / 0.1 | 257.7 | 275.2 |
| c582b54 | tt | 101.8 / 33.2 / 61.9 / 33.9 / 13.4 / 15.7 / 0.2 | 260.9 | 276.4 |
| e502a24 | ss_cold | 112.2 / 33.2 / 65.5 / 36.3 / 13.4 / 15.1 / 0.2 | 276.5 | 292.4 |
| e502a24 | ff_cold | 114.9 / 38.2 / 55.6 / 29.8 / 7.9 / 11.0 / 0.2 | 258.3 | 274.7 |

The ss_cold and ff_cold rows ran beside two lanes, and their `params.json` and model bench figures
equal run 22's at those corners, where the threshold runs had taken 60 CPU s.
All three commits gave `params.json` equal in all 55 fields but `cpu_s`, and the model bench printed
the same figures: at ss_hot 0 errors in 10⁶ bits, `ber_log10` −14.20, margins 70.41 / 62.89 mV,
codes 10 / 32 and 44 / 43; at tt 0 errors, −24.64, codes 2 / 4 and 34 / 33. Commit c582b54's
rows ran beside three lanes and after them, on a machine less loaded than before, so the link,
aperture and offset runs read lower than their decks explain. The two kept changes take about
25 CPU s off a set (the threshold runs from about 60 to 34 CPU s), about 8 % of its 330, against
the 40 % asked for. No other change that leaves the figures as they are was found. The link and
delay runs make up 60 % of a set and each is bounded by what it reads, so a larger cut takes a
coarser step, another integration method or a smaller circuit, and each moves the figures that
the lane compares against. Trapezoidal integration at 2.5 ps comes nearer a 1 ps run than the
lane's gear at 2 ps and takes about 20 % off the link and delay runs, but it was not kept
(`runs/lane.md`, section on trapezoidal integration).

## Jitter as a shift of the sampling instant (review T6)

Up to run 17 the model carried the clock path's jitter through the input's slope at the sampling instant (`doc/failures/model-jitter-slope-at-peak.md`). Each decision of the long run and of the training now takes the cursors at its own drawn instant, and the estimate integrates over the jitter's distribution. The assumed noise and jitter are unchanged: the amplifier's `.noise` figure, 1.5 ps rms of random jitter, and the measured supply sensitivity times 5 mV rms of supply noise.

Run J1 is `python3 benches/model.py --corner C --dir /work/trial/m14/C` on commit b917b4f at every locked corner, four at a time beside other runs. Model on block runs of the schematics. The eye is each amplifier's worst-pattern eye about its trained instant, without noise or jitter. The tolerance is the rms supply noise at which the estimate reaches 10⁻¹².

| Corner | errors / bits | ber_log10 (even / odd) | Jitter (ps rms) | Eye even (ps) | Eye odd (ps) | Supply noise tolerance (mV rms) | trim e / o | dly e / o | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −13.56 (−13.40 / −13.83) | 2.77 | −22.2 to +20.4 | −24.2 to +20.7 | 5.51 | 3 / 4 | 27 / 26 | 248 |
| ss_cold | 0 / 10⁶ | −7.00 (−6.83 / −7.29) | 4.02 | −19.8 to +20.6 | −20.4 to +29.4 | 3.34 | 11 / 32 | 41 / 40 | 250 |
| ss_hot | 0 / 10⁶ | −7.55 (−7.26 / −8.84) | 3.90 | −20.0 to +22.3 | −24.2 to +23.4 | 3.40 | 11 / 33 | 33 / 33 | 262 |
| ff_cold | 0 / 10⁶ | −15.62 (−15.32 / −17.46) | 2.06 | −16.5 to +19.9 | −17.6 to +17.9 | 6.63 | 8 / 1 | 43 / 43 | 249 |
| ff_hot | 0 / 10⁶ | −13.89 (−16.75 / −13.59) | 2.07 | −17.5 to +20.7 | −15.5 to +22.1 | 5.94 | 6 / 1 | 38 / 37 | 222 |

`model_errors` holds at every corner. The stretch estimate misses 10⁻¹² at both slow corners, by about five decades. There the trained instants already sit within 1 ps of the middle of the even eye, which is only about 40 ps wide, while the jitter is 4.0 ps rms, so the eye is five sigma of jitter either side. The training moved ss_cold's even code from 40 to 41 and tt's from 26 to 27 against run 17, because its eye check now sees the jitter too. The estimate would reach 10⁻¹² at ss_cold with 3.3 mV rms of supply noise, or with the stated 5 mV at a supply sensitivity of about 0.50 ps/mV in place of 0.75.

### Attempts at the stretch estimate at the slow corners

The stretch row asks for 10⁻¹² or less at every corner with the stated noise and jitter. These are the attempts made on the circuits and the training, each judged on the corrected model at every corner it names.

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot | Record |
|---|---|---|---|---|---|---|---|
| 1 | None to the circuits: the phase search itself runs on the corrected model (run J1) | −13.56 | −7.00 | −7.55 | −15.62 | −13.89 | this section |
| 2 | Delay line chain and the receive buffers' clock stages on slvt, 0.46 in place of 0.75 ps/mV at the slow corners (run J2) | −20.29 | −10.26 | −12.80 | −15.25 | −18.69 | `runs/rxclk.md`, section on the clock path's supply sensitivity |
| 3 | Attempt 2 with the bridge's gate drivers at nfin=1/2 in place of 4/6, for slower switch edges and a wider received pulse | −24.19 | −14.85 | −14.03 | −14.93 | −14.64 | `runs/tx.md`, section on the gate drivers and the width of the received pulse |

In attempt 1 the training already places each instant within 1 ps of the middle of the even eye at ss_cold, so the phase search has nothing left to give there. The ff_hot figure of attempt 2 is `python3 benches/model.py --corner ff_hot` on commit 405e59b. In attempt 2 the odd amplifier at ss_cold limits the corner. Its worst-pattern eye runs from −22.7 to +17.2 ps about its trained instant (code 18), and one code earlier (code 17, about 3.7 ps) it would read −11.7. The delay line's step at ss_cold is too coarse to centre the instant within 1 ps.

Attempt 3 takes the voltage margin, which is about 100 mV against 2.2 mV rms of amplifier noise at ss_cold, and spends it on width. The received voltage follows the coil current's rate of change, so slower bridge switch edges give a lower and wider pulse: at ss_cold the lone pulse's peak falls from 131.5 to 102.0 mV and its width at half height grows from 27.0 to 34.0 ps, and the narrower worst-pattern eye widens from 39.9 to 48.8 ps. The turn-on edge carries most of the gain. A window of 13 stages in place of 11 was not kept, because the window's close at ss_hot had only 19.1 ps of room in the transmit path's runs. In the trial's own model bench runs on the bridge change (`runs/tx.md`, the tt, ss_cold, ss_hot and ff_cold figures above) and in `python3 benches/model.py --corner ff_hot` after the merge, the estimate met 10⁻¹² at every corner. Those runs still took the aperture from a copy of the receive buffers with their earlier lvt devices, which commit e14fedb corrected. At ff_cold the eye narrows from 36.2 to 33.6 ps, because the later pulse meets the window's closing lobe, and the estimate stays at −14.93.

### Run 18, the run of record

Run 18 (`runs/ci.md`) made the model bench at every corner on commit e14fedb, the three attempts together with the corrected aperture copy. Model on block runs of the schematics.

| Corner | errors / bits | ber_log10 (even / odd) | Jitter (ps rms) | Supply sensitivity (ps/mV) | Eye even (ps) | Eye odd (ps) | Supply noise tolerance (mV rms) | trim e / o | dly e / o | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10⁶ | −24.64 (−24.35 / −26.12) | 2.06 | 0.283 | −21.4 to +21.3 | −24.7 to +22.4 | 9.51 | 2 / 4 | 34 / 33 | 273 |
| ss_cold | 0 / 10⁶ | −11.53 (−17.22 / −11.23) | 2.76 | 0.463 | −23.4 to +26.1 | −18.3 to +30.5 | 4.83 | 33 / 8 | 20 / 18 | 266 |
| ss_hot | 0 / 10⁶ | −14.20 (−13.89 / −17.88) | 2.73 | 0.455 | −20.8 to +30.2 | −24.4 to +29.5 | 5.77 | 10 / 32 | 44 / 43 | 267 |
| ff_cold | 0 / 10⁶ | −15.16 (−19.29 / −14.86) | 1.71 | 0.164 | −15.9 to +18.9 | −13.5 to +20.1 | 7.82 | 8 / 1 | 46 / 45 | 268 |
| ff_hot | 0 / 10⁶ | −14.92 (−23.06 / −14.62) | 1.72 | 0.167 | −20.3 to +17.0 | −13.8 to +22.1 | 7.68 | 6 / 1 | 40 / 39 | 255 |

`model_errors` holds at every corner, and the stretch estimate meets 10⁻¹² at four of the five. At ss_cold it reads 10^−11.53, set by the odd amplifier, whose instant sits 6 ps before the middle of its worst-pattern eye. The phase search took the middle of the odd line's run of codes with no error in 128 bits, codes 14 to 23, which is code 18. The odd amplifier's error rate falls more gently on the early side of that run than on the late side, so the middle of the error-free run is not the middle of the eye at 10⁻¹². At code 20 the odd estimate would read 10^−18.1 and the corner 10^−17.2, set by the even amplifier. Attempt 3's own run at ss_cold read 10^−14.85 on the same circuits with the earlier aperture copy, so where the search lands moves the figure by several decades. A search that centres on equal error counts, or counts more bits near the run's ends, is the next lever, and it is a change of the receive logic that was not made.


## Search centred on the eye (review A3)

After the phase search has chosen each amplifier's run, the receiver now checks each run again from one code before it to one code after it with both trims moved by a margin of M codes from their held codes, once towards deciding 0 and once towards deciding 1, and takes the middle of the longest run of codes that pass at both (`doc/logic.md`, training step 6). These runs chose M. Every figure is model with logic: the model on block runs of the schematics, trained by the logic in Icarus, and the estimate `LinkModel(params).ber_log10(codes)` on the trained codes with the stated noise and jitter, as the model bench takes it.

Run E1 made the block runs, one corner at a time with its three groups side by side: `python3 benches/model.py --corner C --dir build/helpers/search/base_C`. Its training ran on the first version of the margin checks (not committed), which kept the results by delay code and rounded the middle down, at M = 6. It reads 0 errors in 10^6 bits at every corner.

| Corner | log10 BER estimate (even / odd) | Trim even / odd | Delay even / odd | CPU s (blocks, training) |
|---|---|---|---|---|
| tt | −24.64 (−24.35 / −26.12) | 2 / 4 | 34 / 33 | 254 (237, 12) |
| ss_cold | −15.06 (−17.22 / −14.76) | 33 / 8 | 20 / 19 | 292 (277, 11) |
| ss_hot | −14.20 (−13.89 / −17.88) | 10 / 32 | 44 / 43 | 310 (292, 13) |
| ff_cold | −15.16 (−19.29 / −14.86) | 8 / 1 | 46 / 45 | 337 (319, 13) |
| ff_hot | −14.92 (−23.06 / −14.62) | 6 / 1 | 40 / 39 | 305 (287, 13) |

### Attempts at the margin (run E2)

Run E2 trained the logic again on E1's `params.json` at each corner, with `tb/train.py`'s `train(params, folder, seed)` from a copy of the logic whose `EYE_MARGIN_CODES` was M, and took the estimate on the trained codes. "Earlier" rounds the middle of an even-length passing run down, as the first search does, and "later" takes the later of the two middle codes. These copies are the first version of E1. Seed 1 is the training's own seed, which the model bench uses. Each cell gives the delay codes even / odd and the corner's log10 estimate. The "before" rows are the logic before the margin checks (commit 87ad10a). CPU s is the five trainings' sum, each 9 to 17 CPU s with the estimate.

| Seed | M, middle | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | CPU s |
|---|---|---|---|---|---|---|---|---|
| 1 | before | 34 / 33, −24.64 | 20 / 18, −11.53 | 44 / 43, −14.20 | 46 / 45, −15.16 | 40 / 39, −14.92 | −11.53 | 69 |
| 1 | 3, earlier | 33 / 32, −19.43 | 20 / 19, −15.06 | 44 / 43, −14.20 | 46 / 45, −15.16 | 40 / 40, −17.03 | −14.20 | 72 |
| 1 | 4, earlier | 33 / 33, −19.45 | 20 / 19, −15.06 | 44 / 43, −14.20 | 46 / 45, −15.16 | 40 / 40, −17.03 | −14.20 | 68 |
| 1 | 5, earlier | 33 / 33, −19.45 | 20 / 19, −15.06 | 44 / 43, −14.20 | 46 / 45, −15.16 | 40 / 40, −17.03 | −14.20 | 66 |
| 1 | 6, earlier | 34 / 33, −24.64 | 20 / 19, −15.06 | 44 / 43, −14.20 | 46 / 45, −15.16 | 40 / 39, −14.92 | −14.20 | 70 |
| 1 | 7, earlier | 34 / 33, −24.64 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 70 |
| 1 | 8, earlier | 34 / 33, −24.64 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 67 |
| 1 | 9, earlier | 33 / 33, −19.45 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 65 |
| 1 | 10, earlier | 33 / 33, −19.45 | 20 / 19, −15.06 | 44 / 44, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 70 |
| 1 | 3, later | 34 / 33, −24.64 | 20 / 19, −15.06 | 44 / 44, −14.20 | 46 / 45, −15.16 | 41 / 40, −14.35 | −14.20 | 60 |
| 1 | 4, later | 34 / 33, −24.64 | 20 / 19, −15.06 | 44 / 44, −14.20 | 46 / 45, −15.16 | 40 / 40, −17.03 | −14.20 | 66 |
| 1 | 5, later | 34 / 34, −19.02 | 20 / 20, −17.47 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 70 |
| 1 | 6, later | 34 / 34, −19.02 | 20 / 20, −17.47 | 45 / 44, −19.26 | 46 / 45, −15.16 | 40 / 40, −17.03 | −15.16 | 62 |
| 1 | 7, later | 34 / 34, −19.02 | 20 / 20, −17.47 | 45 / 44, −19.26 | 46 / 45, −15.16 | 40 / 40, −17.03 | −15.16 | 64 |
| 1 | 8, later | 34 / 34, −19.02 | 20 / 20, −17.47 | 44 / 44, −14.20 | 46 / 45, −15.16 | 40 / 40, −17.03 | −14.20 | 66 |
| 1 | 9, later | 34 / 34, −19.02 | 20 / 20, −17.47 | 44 / 44, −14.20 | 46 / 45, −15.16 | 41 / 40, −14.35 | −14.20 | 63 |
| 1 | 10, later | 34 / 34, −19.02 | 20 / 20, −17.47 | 44 / 44, −14.20 | 46 / 45, −15.16 | 41 / 40, −14.35 | −14.20 | 65 |
| 2 | before | 34 / 33, −25.25 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 39, −14.25 | −14.20 | 63 |
| 2 | 4, earlier | 33 / 32, −19.71 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 63 |
| 2 | 5, earlier | 33 / 32, −19.71 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 61 |
| 2 | 6, earlier | 34 / 33, −25.25 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 68 |
| 2 | 7, earlier | 34 / 33, −25.25 | 20 / 19, −15.06 | 44 / 44, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 62 |
| 2 | 8, earlier | 34 / 33, −25.25 | 20 / 19, −15.06 | 44 / 44, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 68 |
| 2 | 9, earlier | 34 / 33, −25.25 | 20 / 19, −15.06 | 44 / 44, −14.20 | 45 / 45, −14.57 | 40 / 39, −14.25 | −14.20 | 62 |
| 2 | 4, later | 34 / 33, −25.25 | 21 / 19, −15.04 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 66 |
| 2 | 5, later | 34 / 33, −25.25 | 21 / 20, −16.36 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 64 |
| 2 | 6, later | 34 / 33, −25.25 | 21 / 20, −16.36 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 61 |
| 2 | 7, later | 35 / 34, −17.83 | 21 / 20, −16.36 | 45 / 44, −19.26 | 46 / 46, −19.59 | 40 / 40, −17.03 | −16.36 | 65 |
| 2 | 8, later | 35 / 34, −17.83 | 21 / 20, −16.36 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 61 |
| 2 | 9, later | 35 / 34, −17.83 | 21 / 20, −16.36 | 44 / 44, −14.20 | 46 / 46, −19.59 | 41 / 40, −14.35 | −14.20 | 65 |
| 3 | before | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 44, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 55 |
| 3 | 4, earlier | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 40, −17.03 | −14.20 | 60 |
| 3 | 5, earlier | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 39, −14.92 | −14.20 | 61 |
| 3 | 6, earlier | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 39, −14.92 | −14.20 | 55 |
| 3 | 7, earlier | 34 / 33, −25.38 | 20 / 19, −15.06 | 43 / 43, −10.79 | 45 / 45, −14.57 | 40 / 39, −14.92 | −10.79 | 56 |
| 3 | 8, earlier | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 39, −14.92 | −14.20 | 55 |
| 3 | 9, earlier | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 43, −14.20 | 45 / 45, −14.57 | 40 / 39, −14.92 | −14.20 | 57 |
| 3 | 4, later | 34 / 33, −25.38 | 20 / 19, −15.06 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 56 |
| 3 | 5, later | 34 / 33, −25.38 | 20 / 20, −17.47 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 59 |
| 3 | 6, later | 34 / 34, −19.02 | 20 / 19, −15.06 | 44 / 44, −14.20 | 46 / 46, −19.59 | 40 / 40, −17.03 | −14.20 | 56 |
| 3 | 7, later | 34 / 34, −19.02 | 20 / 19, −15.06 | 44 / 44, −14.20 | 46 / 46, −19.59 | 41 / 40, −14.35 | −14.20 | 60 |
| 3 | 8, later | 34 / 34, −19.02 | 20 / 19, −15.06 | 44 / 44, −14.20 | 46 / 46, −19.59 | 41 / 40, −14.35 | −14.20 | 53 |
| 3 | 9, later | 34 / 34, −19.02 | 21 / 19, −15.04 | 44 / 44, −14.20 | 46 / 46, −19.59 | 41 / 40, −14.35 | −14.20 | 54 |

Every training trained, and every estimate is at or below 10^−12 except the "before" row on seed 1 (ss_cold, the review's figure) and M = 7 rounded down on seed 3 (ss_hot at 43 / 43, 10^−10.79). With the middle rounded down, no margin moved the worst corner: ss_hot's even code stayed at 44 (10^−14.20, where code 45 reads 10^−19.0), because its passing runs at both margins were 41 to 48 or 40 to 47, whose middles lie between two codes (failure note "Eye walk took the earlier of two middle codes"). Taking the later middle, M = 6 and M = 7 give the best worst corner on seed 1, 10^−15.16 at ff_cold, whose odd code 45 reads 10^−14.86 and 46 reads 10^−21.7. M = 7 is kept, because on seed 2 it also moves ss_hot and reads 10^−16.36 at worst where M = 6 reads 10^−14.20, and on seed 3 every later-middle margin reads 10^−14.20 at worst. Without the margin checks the three seeds read 10^−11.53, 10^−14.20 and 10^−14.20 at worst, so the gain at ss_cold on seed 1 is the margin checks', and the gain at ss_hot is the later middle's. At 3 to 5 codes the margin (6 to 10 mV against 2.3 to 3.0 mV rms of noise) moves each run's ends by less than the 128-bit check's own scatter, and at 8 to 10 codes it cuts ss_hot's even run on its late side as well.

The same trainings on commit 746117e and again on commit 4c1d5fb, whose margin checks keep their results by step (failure note "Margin checks kept by delay code grew the control"), gave the codes and estimates of the "7, later" rows on all three seeds at every corner (15 trainings each, 57 to 62 CPU s a seed on 746117e), and 4c1d5fb wrote the same training traces as 746117e, row for row. The first start of tt on seed 3 gave no figure: three trainings copied the logic into the same scratch folder at once, and it found no compiled bench. Run alone, it gave the row's figures.

The estimates quoted at codes that no training chose (ss_hot's even code 45 at 10^−19.0, ff_cold's odd code 46 at 10^−21.7, ss_cold's odd code 20 at 10^−18.1) are `LinkModel(params).ber_log10` on E1's parameters at the trained trims with that one delay code changed, about one CPU second each.

### Model bench on the final logic (run E3)

Run E3 is `python3 benches/model.py --corner C --dir build/helpers/search/final_C` at every corner on commit 746117e (M = 7, later middle), one corner at a time. Model on block runs of the schematics, and the block runs' figures equal E1's. Commit 4c1d5fb trains to the same codes (above), so these figures hold for it too.

| Corner | Errors / bits | log10 BER estimate (even / odd) | Eye even (ps) | Eye odd (ps) | Supply noise tolerance (mV rms) | Trim even / odd | Delay even / odd | CPU s (blocks, training) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10^6 | −19.02 (−24.35 / −18.72) | −21.4 to +21.3 | −28.8 to +18.3 | 7.80 | 2 / 4 | 34 / 34 | 279 (263, 12) |
| ss_cold | 0 / 10^6 | −17.47 (−17.22 / −18.14) | −23.4 to +26.1 | −24.6 to +24.2 | 6.68 | 33 / 8 | 20 / 20 | 236 (221, 10) |
| ss_hot | 0 / 10^6 | −19.26 (−18.96 / −20.84) | −24.8 to +26.3 | −27.6 to +26.3 | 7.22 | 10 / 32 | 45 / 44 | 269 (252, 12) |
| ff_cold | 0 / 10^6 | −15.16 (−19.29 / −14.86) | −15.9 to +18.9 | −13.5 to +20.1 | 7.82 | 8 / 1 | 46 / 45 | 288 (271, 12) |
| ff_hot | 0 / 10^6 | −17.03 (−23.06 / −16.73) | −20.3 to +17.0 | −21.4 to +14.2 | 8.81 | 6 / 2 | 40 / 40 | 303 (288, 10) |

`model_errors` holds and the stretch estimate meets 10^−12 at every corner, 10^−15.16 at worst (ff_cold), against 10^−11.53 at ss_cold before. ss_cold's odd instant now sits 0.2 ps from the middle of its worst-pattern eye, and ss_hot's even instant 0.8 ps. tt's odd code moved from 33 to 34, because its odd run passes at both margins from 30 to 37 and the later middle is taken, which costs that corner 5.6 decades and leaves it at 10^−19.02. ff_cold is unchanged: its odd run passes at both margins from 43 to 47, whose middle is 45, while the odd estimate is lowest at 46, because that run's late side is the steep one. The supply noise at which the estimate would reach 10^−12 is 6.7 to 8.8 mV rms over the corners, against 4.8 mV rms at ss_cold before.

The training trace of E3 gives the time of each step. tt is the slowest corner, because its runs are the longest (11 codes, 26 margin checks). There the sweep starts at 1,068 ns, ends at 4,268 ns, and the margin checks end at 6,216 ns, after which the walk takes 130 `clk_local` cycles (0.26 µs). The transmitter's PRBS7 runs until about 9,236 ns (4,608 words after its release at about 20 ns), so the search ends about 2.76 µs (1,380 words) before it. From the sweep's start to the walk's end the step takes 2,704 of the 3,072 cycles of `SWEEP_LIMIT`. The margin checks took 500 to 650 words at the five corners.

Run E7 is `python3 tb/train.py build/helpers/search/train_tt_final build/helpers/search/final_tt/blocks/params.json` on commit 10159be (the margin checks' comment changed), run twice, the second time printing the step ends in the schedule's order. Both trained to trims 2 / 4 and delay codes 34 / 34, E3's tt codes, and printed the step ends of E3's tt trace: watch 1,068.2 ns, sweep 4,268.2 ns, no second measurement, margin checks 6,216.2 ns, second quiet window 9,252.2 ns, second trim 9,456.2 ns and alignment 9,886.2 ns (model with logic, 13.7 and about 13 CPU s).

### Model bench on the merged logic (run M1)

Run M1 is `python3 benches/model.py --corner C --dir build/modelM/C` at every corner, one after the other, on commit 3606cd7: the margin checks of E3 together with the scrambler, the start and guard words after the alignment words, and the forwarded clock held off for 16 word clocks after the transmitter's reset. The clock's later start moves each training's noise draws against its steps, so ff_cold and ff_hot trained on other codes than in E3. Model on block runs of the schematics.

| Corner | Errors / bits | log10 BER estimate (even / odd) | Eye even (ps) | Eye odd (ps) | Supply noise tolerance (mV rms) | Trim even / odd | Delay even / odd | CPU s (blocks, training) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10^6 | −19.02 (−24.35 / −18.72) | −21.4 to +21.3 | −28.8 to +18.3 | 7.80 | 2 / 4 | 34 / 34 | 213 (200, 8) |
| ss_cold | 0 / 10^6 | −17.47 (−17.22 / −18.14) | −23.4 to +26.1 | −24.6 to +24.2 | 6.68 | 33 / 8 | 20 / 20 | 217 (199, 13) |
| ss_hot | 0 / 10^6 | −19.26 (−18.96 / −20.84) | −24.8 to +26.3 | −27.6 to +26.3 | 7.22 | 10 / 32 | 45 / 44 | 205 (193, 8) |
| ff_cold | 0 / 10^6 | −19.59 (−19.29 / −21.67) | −15.9 to +18.9 | −17.3 to +16.2 | 10.55 | 8 / 1 | 46 / 46 | 184 (172, 9) |
| ff_hot | 0 / 10^6 | −14.35 (−14.05 / −16.73) | −24.3 to +12.9 | −21.4 to +14.2 | 7.02 | 6 / 2 | 41 / 40 | 221 (203, 12) |

`model_errors` holds and the stretch estimate meets 10^−12 at every corner, 10^−14.35 at worst (ff_hot, whose even code moved from 40 to 41). The spread between E3 and M1 at the fast corners is that of the training's own noise, as run E2's three seeds show.
