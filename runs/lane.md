# Lane runs

Every figure below comes from the whole transistor lane (schematics of every leaf cell, the
generated coil channel) in ngspice with the ASAP7 models, run as `python3 benches/lane.py
--corner C` outside signoff unless a row says otherwise. CPU seconds are those of the bench and
its ngspice children. None comes from a layout. From run 8 on, the bench first makes the model's
block runs, trains `putik_tx` and `putik_rx` in Icarus on the model, and runs the lane on the
codes that the logic found; the `model_*` figures and `margin_error_pct` compare the model's
figures with the transistors' over the same sent bits.

## Attempts

| Run | Corner | Change against the run before | errors / bits | pulse_min_mv | margins even / odd (mV) | energy pJ/bit | CPU s | Outcome |
|---|---|---|---|---|---|---|---|---|
| 1 | tt | first deck | none | | | | 245 | stopped at the delay table: the table's repeated transients failed at the initial time point (doc/failures/lane-delay-table-reruns.md) |
| 2 | tt | delay table in one stepped transient | none | | | | 215 | stopped: the deck had no receive slice (doc/failures/lane-missing-receive-slice.md) |
| 3 | tt | receive slice instantiated | none | | | | 215 | stopped: singular operating point (doc/failures/lane-singular-operating-point.md) |
| 4 | tt | `rshunt=1e12`, 48 words, SPARSE solver | 0 / 188 | 51.8 | 42.9 / 147.6 | 0.371 | 1335 | met; the even amplifier sampled 15 ps after the peak (doc/failures/lane-even-odd-placement.md) |
| 5 | tt | placement on both amplifiers, KLU solver, 42 words | 0 / 163 | 125.3 | 120.5 / 142.7 | 0.377 | 872 | met, delay code 58 |
| 5 | ss_cold | same | none | | | | 372 | stopped: the receive clock never ran, because `clk_hyst_amp` with its mismatch sample (seed 103) stuck low after one edge; the nominal cell toggled on every lobe (12 edges in 3 ns) |

| 6 | all five | clock bridge at full strength, `rshunt=1e8`, reset at 100 ps after a clock edge; before these changes the operating point failed at ss_cold and ff_cold with `rshunt=1e12`, and with the clock bridge at two segments the receive clock stopped at ss_cold and ss_hot | see below | | | | about 1,080 each | run as benches outside signoff: ss_cold and ss_hot gave 63 errors of 128, because the one-bit run took the trailing lobe's echo (larger than the leading lobe at the slow corners) for the pulse peak and placed the sample 60 ps late |
| 7 | all five | pulse response cut before the trailing lobe's echo | 0 / 166 at every corner | 28.8 (ss_hot) | see below | 0.390 (tt) | 1,059 to 1,105 | the sign-off run of record; `pulse_at_sample` missed at ss_hot, first attempt on that row |

Run 5 at tt split its CPU time as follows: aperture 50 s, two trim searches 10 s, word clock
15 s, delay table 40 s, one-bit run about 200 s, PRBS run of 168 bits about 560 s.

## Figures of run 5 at tt

| Figure | Value |
|---|---|
| isolated pulse at the sampling instants (one-bit run), smaller of even and odd | 137.0 mV |
| isolated pulse peak | 166.7 mV |
| energy: serialiser and transmit clock buffers | 0.005 pJ/bit |
| energy: data bridge and pulse generator | 0.106 pJ/bit |
| energy: clock bridge | 0.221 pJ/bit |
| energy: bias, amplifiers, DACs, latches, deserialiser | 0.010 pJ/bit |
| energy: clock amplifier, delay line, receive clock buffers | 0.036 pJ/bit |
| trim codes even / odd | 5 / 3 |
| offsets raw even / odd | 8.98 / 8.98 mV |
| offsets after trim even / odd | 0.16 / 1.72 mV |
| aperture centroid | 2.07 ps |

## Run 7, the sign-off run of record

`signoff run signoff/putik.toml` from `.ci/run` on a clean clone, 8 cores, 1,346 s of wall time
for the whole CI run. A second whole run on the next commit gave the same figures in 1,116 s. Every figure below is from `build/signoff/putik/spec/lane/CORNER/command.log`
of that run, on the schematics.

| Corner | errors / bits | pulse_min_mv | isolated_pulse_mv | isolated peak (mV) | margin even / odd (mV) | delay code | energy pJ/bit | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 166 | 96.7 | 162.9 | 166.8 | 142.4 / 118.7 | 25 | 0.390 | 1077 |
| ss_cold | 0 / 166 | 76.6 | 120.9 | 134.8 | 57.3 / 118.5 | 7 | 0.334 | 1085 |
| ss_hot | 0 / 166 | 28.8 | 92.8 | 116.2 | 14.1 / 97.0 | 2 | 0.326 | 1059 |
| ff_cold | 0 / 166 | 124.0 | 182.0 | 192.3 | 168.5 / 139.5 | 42 | 0.458 | 1105 |
| ff_hot | 0 / 167 | 149.5 | 178.9 | 181.7 | 141.2 / 151.4 | 1 | 0.454 | 1083 |

Energy at tt by block (pJ/bit): serialiser and transmit clock buffers 0.005, data bridge and
pulse generator 0.106, clock bridge 0.221, bias, amplifiers, DACs, latches and deserialiser
0.010, clock amplifier, delay line and receive clock buffers 0.048.

At ss_hot the even amplifier samples 20 ps after the pulse peak (`doc/eye_ss_hot.png`), and its
instant follows the odd one's by 113 ps and precedes the next by 137 ps. The one-bit run had
predicted 107 mV for the even amplifier at the chosen code, against a margin of 14 mV in the
PRBS run. The cause of that gap is not found yet. Two candidates are the delay table, whose
rising and falling delays are averaged although `ck_e` follows the rising edge and `ck_o` the
falling one, and the choice of code 2 at the low end of the range. The delay codes at ss_hot
(2) and ff_hot (1) leave no room for drift after training.

## Runs on the logic's codes

Runs 8 and 9 use one delay line for each amplifier, the transmit windows started from one edge
direction, and no one-bit run. The model's margins are taken over the same sent bits as the
lane's.

| Run | Corner | Change against the run before | errors / bits | pulse_min_mv | margins even / odd (mV) | model margins even / odd (mV) | margin_error_pct | codes trim e/o, dly e/o | CPU s (blocks, train, lane) | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | tt | two delay lines, block runs and training in the bench, 152 bits | 0 / 150 | 103.7 | 105.7 / 155.1 | 148.8 / 145.1 | 40.9 | 4/4, 22/26 | 680, 18, 833 | `model_agreement` missed: the model's delay block run stepped at 4 ps, where the lane steps at 2 ps, and read the line and buffers about 4 ps slow, so the logic placed the even amplifier off its peak (doc/failures/model-delay-step-limit.md); the aperture block run cost 515 CPU s |
| 9 | tt | the model's delay block run at the lane's 2 ps step, 144 bits | 0 / 142 | 143.8 | 151.3 / 142.1 | 153.1 / 148.9 | 4.8 | 3/4, 24/27 | 497, 16, 705 | met |
| 9 | ss_hot | same | 62 / 129 | 87.2 | 88.1 / 86.3 | 102.1 / 101.6 | 17.7 | 11/33, 29/33 | 450, 17, 714 | both latches agreed with the input's sign at every instant, but the receive clock skipped edges until 5.3 ns, so too few bits overlapped (doc/failures/lane-receive-clock-start.md); the lane now sends 160 bits |

Run 9 was made with the aperture bench that clocks the amplifier through the whole `rx_clkbuf`
(about 330 to 350 CPU s of its block runs); the bench now uses a copy of its even path (70 CPU s,
`runs/rx.md`).

## Run 10

`.ci/run` on a clean clone of commit 53f7f02 with the locked limits beside it and an empty HOME,
8 cores (the whole run's time is in `runs/ci.md`). Every figure below is from
`build/signoff/putik/spec/lane/CORNER/command.log` of that run, on the schematics, and the model
figures from the model of the same run's block runs. At ss_hot the receive clock ran steadily only
from 5.38 ns, and the run read 2 errors in 141 bits, both in the first word after the clock's
gap, which holds the deserialiser's last capture from before it. Each amplifier's latch agreed
with the sign of its input at every instant. The comparison now starts one word after the clock
runs steadily (`doc/failures/lane-receive-clock-start.md`); read again from the same run's
waveforms that way, ss_hot gives 0 errors in 137 bits, and the other corners are unchanged.

| Corner | errors / bits | pulse_min_mv | margins even / odd (mV) | model margins even / odd (mV) | margin_error_pct | codes trim e/o, dly e/o | energy pJ/bit | CPU s (blocks, train, lane, all) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 158 | 142.2 | 151.1 / 140.7 | 152.6 / 148.1 | 5.2 | 3/4, 24/27 | 0.399 | 296, 16, 930, 1,241 |
| ss_cold | 0 / 157 | 107.3 | 98.8 / 103.1 | 113.1 / 117.6 | 14.5 | 9/32, 36/40 | 0.345 | 290, 16, 957, 1,263 |
| ss_hot | 0 / 137 (run: 2 / 141) | 86.4 | 88.6 / 86.0 | 102.2 / 101.5 | 18.0 | 11/33, 29/33 | 0.334 | 271, 17, 912, 1,200 |
| ff_cold | 0 / 158 | 177.5 | 174.9 / 174.4 | 173.9 / 175.6 | 0.7 | 6/1, 41/43 | 0.471 | 282, 18, 962, 1,262 |
| ff_hot | 0 / 158 | 135.7 | 165.7 / 138.5 | 168.1 / 164.5 | 18.8 | 6/1, 35/36 | 0.472 | 287, 17, 921, 1,226 |

`pulse_at_sample` is met at every corner on the logic's codes, 86.4 mV at ss_hot against 28.8 mV
in run 7, and no delay code sits within 20 codes of either end of its line. `model_agreement` is
met at every corner, with the least room at ff_hot (18.8 %, the odd amplifier, whose transistor
margin of 138.5 mV falls 26 mV short of the model's) and ss_hot (18.0 %). The lane costs 1,200
to 1,263 CPU seconds a corner under the whole run's load, over the 18 minutes (1,080 s) that the
plan allows, and the PRBS run alone 912 to 962 s for 160 bits (5.7 to 6.0 CPU seconds a bit).

## Run 11, the sign-off run of record

`.ci/run` on a clean clone of commit 14421e4 (the comparison window that starts one word after
the receive clock runs, and the model fault aimed at the model bench at ss_hot), 8 cores, ended
`SIGNOFF OPEN` with exit 0 (`runs/ci.md`). Every figure of the table in run 10 came out the same
to the last printed digit, the trained codes too, except these:

| Corner | errors / bits | compare from (ns) | CPU s (blocks, train, lane, all) |
|---|---|---|---|
| tt | 0 / 158 | 3.00 | 280, 16, 836, 1,133 |
| ss_cold | 0 / 157 | 3.00 | 266, 17, 862, 1,145 |
| ss_hot | 0 / 137 | 5.88 | 251, 16, 806, 1,074 |
| ff_cold | 0 / 158 | 3.00 | 254, 16, 875, 1,145 |
| ff_hot | 0 / 158 | 3.00 | 261, 18, 862, 1,141 |

Every binding row of the lane is met at every corner: no errors, 137 bits or more compared,
`pulse_at_sample` 86.4 mV at worst (ss_hot), `energy_per_bit` 0.399 pJ at tt and
`model_agreement` 18.8 % at worst (ff_hot). The lane still costs more than the plan's 18 CPU
minutes a corner at four corners, by up to 65 s.

## Trained codes and their neighbours at ss_cold (review R7)

Seven lanes at ss_cold on commit 1c58798's design (the clock amplifier with its duty-cycle loop on seed 131, the model with the driven coil level, 160 bits), `python3 benches/lane.py --corner ss_cold --code-offset N --dir build/final/r7_N` for N from −3 to 3. Each lane made its own block runs and training, which gave the same codes every time (trim 8 / 32, delay 39 / 40), and then moved both delay codes by N before the transistor run. The model's margins are over the same bits at the same moved codes. All seven ran side by side with other runs (load about 16), so their CPU figures (1,253 to 1,280 s) are high. Figures are schematic, and model on block runs of the schematics.

| N | Delay even / odd | errors / bits | Pulse (mV) | Margin even / odd, lane (mV) | Margin even / odd, model (mV) |
|---|---|---|---|---|---|
| −3 | 36 / 37 | 0 / 159 | 3.7 | 3.0 / 52.5 | 23.0 / 69.4 |
| −2 | 37 / 38 | 0 / 159 | 38.4 | 35.9 / 88.1 | 56.4 / 92.4 |
| −1 | 38 / 39 | 0 / 159 | 72.2 | 67.1 / 98.1 | 85.5 / 101.5 |
| 0 | 39 / 40 | 0 / 159 | 98.0 | 92.5 / 101.6 | 104.2 / 104.6 |
| +1 | 40 / 41 | 0 / 159 | 102.9 | 110.7 / 93.4 | 116.8 / 99.4 |
| +2 | 41 / 42 | 0 / 159 | 87.2 | 110.8 / 78.6 | 110.7 / 86.8 |
| +3 | 42 / 43 | 0 / 159 | 66.4 | 99.8 / 59.8 | 97.2 / 66.1 |

The transistors and the model put each amplifier's best margin on the same code within one step. The odd amplifier's best is at the trained code in both (101.6 and 104.6 mV). The even amplifier's best is at +1 in the model (116.8 mV) and at +1 or +2 in the transistors (110.7 and 110.8 mV). The smaller of the two margins is best at the trained code in the model (104.2 mV) and at +1 in the transistors (93.4 mV against 92.5 mV at the trained code, 0.9 mV apart). The trained code is the centre of the error-free run, which at ss_cold lies one code before the even amplifier's best margin in both. The margin error grows at N of −2 and −3 only because the even margin there approaches zero.

## Run 12

The lane bench in run 12 (`.ci/run` on a clean clone of commit 1c58798, `runs/ci.md`), 144 bits, schematic and model on block runs of the schematics, clock amplifier with its duty-cycle loop on seed 131, the model with the driven coil level.

| Corner | errors / bits | Pulse (mV) | Margin even / odd, lane (mV) | Margin even / odd, model (mV) | Model error (%) | trim e / o, dly e / o | Room e / o | Energy (pJ/bit) | CPU s (blocks, lane, all) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 140 | 152.2 | 152.8 / 149.7 | 150.7 / 145.3 | 3.0 | 3/4, 26/26 | 26 / 26 | 0.402 | 301, 771, 1,085 |
| ss_cold | 0 / 143 | 98.0 | 92.5 / 101.6 | 104.2 / 104.6 | 12.6 | 8/32, 39/40 | 24 / 23 | 0.348 | 304, 768, 1,086 |
| ss_hot | 0 / 143 | 98.0 | 93.1 / 86.5 | 96.2 / 87.7 | 3.3 | 12/33, 33/32 | 30 / 31 | 0.338 | 296, 773, 1,084 |
| ff_cold | 0 / 140 | 175.0 | 174.9 / 167.6 | 160.9 / 146.5 | 12.6 | 6/1, 43/43 | 20 / 20 | 0.477 | 298, 832, 1,142 |
| ff_hot | 0 / 140 | 127.0 | 125.5 / 159.4 | 158.1 / 155.5 | 26.0 | 6/1, 36/36 | 27 / 27 | 0.476 | 294, 796, 1,105 |

At ff_hot the lane's even margin sits 32.6 mV under the model's, which misses `model_agreement` (listed); the odd amplifier agrees within 2.5 %. The same corner at doubled wire loads, on other codes (29 / 28), agreed within 2.2 % (`runs/wire2.md`). The cause is not found.

## Settled comparison, clock path and capture timing

The lane now compares bits and measures its margins from 5.5 ns, or three periods after the receive clock runs steadily if that is later, since the clock amplifier's duty-cycle loop moves the receive clock for about 5 ns after the start. It sends 152 bits (38 words) so that at least 127 are still compared. It also saves the clock coil (`rxk_p`, `rxk_n`), `ck_rx`, `ck_des`, the duty loop's `duty_hi` and `duty_lo`, and the first flops' outputs of the deserialiser, and prints the figures below over the same settled stretch. The model's capture timing is no longer fixed. The block runs measure it at each corner, and the lane prints it beside its own figures.

| Figure | How it is measured |
|---|---|
| `clock_lobe_margin_mv` | smallest lobe of each sign at `rxk_p - rxk_n` less the clock amplifier's settled threshold of that sign (`settled_share` times the block run's peak of the sign), the smaller of the two signs |
| `capture_setup_ps`, `capture_setup_even_ps` | smallest time from the odd (even) SR latch's `q` crossing half the supply to the next rising `ck_des`, over the compared decisions |
| `lane_resolve_even_ps`, `lane_resolve_odd_ps` | largest time from the amplifier's clock rising to its latch's `q` crossing half the supply |
| `lane_clock_to_q_ps` | largest time from `ck_des` rising to the deserialiser's first flop output, both parities |
| `duty_drift_mv` | largest move of the one-period mean of `duty_hi` or `duty_lo` over the settled stretch |
| `timing_resolve_ps` | the model's resolve: aperture block run, the amplifier's clock pin to its latch's `q`, for 50 mV either side of the threshold, alternating, the slower edge |
| `timing_setup_ps` | the model's setup: capture block run, the lead of the latch's `q` over `ck_des` at which the deserialiser's clock to output grows by 10 %, the slower edge |
| `timing_clock_to_q_ps` | the model's clock to output: capture block run, `ck_des` to the first flop's output at large leads, the slower edge |

Each row below is `python3 benches/lane.py --corner C --dir build/helpers/lanefig/lane_C`, with its own block runs and training on the model, then the transistor lane on the trained codes. Lane figures are schematic, and model figures come from the model on block runs of the schematics. At most two lanes ran side by side. The earlier runs' folders were renamed after them (`lane1_C` and so on).

| Run | Corner | Code | errors / bits | pulse_min_mv | margins even / odd, lane (mV) | margins even / odd, model (mV) | margin_error_pct | trim e/o, dly e/o | CPU s (blocks, train, lane, all) |
|---|---|---|---|---|---|---|---|---|---|
| L1 | ss_hot | before the settled thresholds were merged | 0 / 131 | 70.4 | 69.2 / 62.1 | 70.4 / 62.9 | 1.7 | 10/32, 44/43 | 252, 13, 797, 1,063 |
| L1 | ff_cold | same | 0 / 128 | 129.5 | 143.5 / 133.1 | 133.8 / 123.7 | 7.1 | 8/1, 46/45 | 266, 11, 787, 1,066 |
| L2 | ss_hot | settled thresholds merged, latch run at a 0.25 ps step | 0 / 131 | 70.4 | 69.2 / 62.1 | 70.4 / 62.9 | 1.7 | 10/32, 44/43 | 258, 10, 753, 1,022 |
| L2 | ff_cold | same | 0 / 128 | 129.5 | 143.5 / 133.1 | 133.8 / 123.7 | 7.1 | 8/1, 46/45 | 257, 14, 774, 1,047 |
| L2 | tt | same | 0 / 132 | 120.6 | 113.5 / 124.2 | 110.2 / 120.4 | 3.1 | 2/4, 34/33 | 324, 13, 750, 1,089 |
| L2 | ff_hot | same | 0 / 128 | 127.4 | 134.6 / 126.6 | 132.9 / 111.6 | 11.8 | 6/1, 40/39 | 314, 13, 767, 1,097 |
| L2 | ss_cold | same | 0 / 132 | 93.5 | 83.9 / 89.3 | 85.0 / 89.3 | 1.3 | 33/8, 20/18 | 297, 11, 814, 1,124 |
| L3 | ss_hot | latch run at a 1 ps step limit | 0 / 131 | 70.4 | 69.2 / 62.1 | 70.4 / 62.9 | 1.7 | 10/32, 44/43 | 293, 12, 837, 1,145 |
| L4 | ss_hot | final code: threshold runs that check every lobe of the hold merged | 0 / 131 | 70.4 | 69.2 / 62.1 | 70.4 / 62.9 | 1.7 | 10/32, 44/43 | 349, 13, 865, 1,230 |
| L4 | ff_cold | same | 0 / 128 | 129.5 | 143.5 / 133.1 | 133.8 / 123.7 | 7.1 | 8/1, 46/45 | 345, 12, 902, 1,261 |

Run L1 printed every figure but the lobe margin and then failed, as it should, because its block runs gave no settled clock threshold. Every compared bit and margin of L2 equals L1's. The training took the same codes, because the full lobe clears both the start-up run's threshold and the settled one. Every corner met every row of the lane: no errors, 128 bits or more compared (128 at both fast corners, 131 and 132 at the others), `pulse_min_mv` 70.4 at worst (ss_hot) and `margin_error_pct` 11.8 at worst (ff_hot). The energy per bit is 0.396 pJ at tt, read from 5.5 ns on. Run L3 gave every figure of L2 again, except `timing_resolve_ps` (58.21 against 58.16 ps). Runs L4 are the final code at ss_hot and ff_cold. They gave every figure of L3 and L2 again, the settled shares too (0.828 and 0.453), except `timing_resolve_ps` at ff_cold (27.11 against 27.03 ps at the 0.25 ps step). The CPU time of L3 and L4 is higher because they ran beside another lane on a busier machine.

| Run | Corner | clock_lobe_margin_mv (positive / negative) | smallest lobe positive / negative (mV) | settled threshold positive / negative (mV) | duty_drift_mv | capture_setup_ps, odd / even | lane resolve even / odd (ps) | timing_resolve_ps | lane clock to q (ps) | timing_clock_to_q_ps | timing_setup_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| L2 | ss_hot | 31.3 (37.7 / 31.3) | 221.2 / 219.9 | 183.6 / 188.6 | 1.6 | 40.8 / 168.0 | 59.3 / 59.7 | 58.2 | 42.6 | 42.3 | 20.6 |
| L2 | ff_cold | 176.3 (182.0 / 176.3) | 332.9 / 322.9 | 150.9 / 146.6 | 0.7 | 87.3 / 210.6 | 27.3 / 28.0 | 27.0 | 22.5 | 22.2 | 7.3 |
| L2 | tt | 127.7 (131.0 / 127.7) | 289.3 / 284.4 | 158.3 / 156.7 | 0.9 | 70.9 / 195.6 | 38.6 / 39.4 | 38.4 | 29.8 | 29.6 | 15.0 |
| L2 | ff_hot | 150.8 (154.5 / 150.8) | 319.2 / 311.7 | 164.7 / 160.9 | 0.8 | 83.4 / 206.8 | 29.8 / 30.7 | 29.9 | 24.4 | 24.1 | 7.8 |
| L2 | ss_cold | 67.9 (71.6 / 67.9) | 243.3 / 242.7 | 171.6 / 174.8 | 3.1 | 52.4 / 175.8 | 54.1 / 54.7 | 53.4 | 39.5 | 39.2 | 19.9 |
| L3 | ss_hot | 31.3 (37.7 / 31.3) | 221.2 / 219.9 | 183.6 / 188.6 | 1.6 | 40.8 / 168.0 | 59.3 / 59.7 | 58.2 | 42.6 | 42.3 | 20.6 |
| L4 | ss_hot | 31.3 (37.7 / 31.3) | 221.2 / 219.9 | 183.6 / 188.6 | 1.6 | 40.8 / 168.0 | 59.3 / 59.7 | 58.2 | 42.6 | 42.3 | 20.6 |
| L4 | ff_cold | 176.3 (182.0 / 176.3) | 332.9 / 322.9 | 150.9 / 146.6 | 0.7 | 87.3 / 210.6 | 27.3 / 28.0 | 27.1 | 22.5 | 22.2 | 7.3 |

The block runs' resolve and clock to output agree with the lane's own within 1.5 ps at every corner. The odd latch is the late one: at ss_hot it settles 40.8 ps before the `ck_des` edge that captures it, which leaves 20.2 ps over the deserialiser's setup of 20.6 ps. The clock lobe's margin is smallest at ss_hot, 31.3 mV on the negative lobe, whose threshold is 0.828 of the block run's 227.7 mV negative peak. At ss_cold the duty loop's nodes still move by 3.1 mV over the settled stretch, against 0.7 to 1.6 mV at the other corners. The lane at ss_cold still met every row.

The block runs' CPU time, in seconds, with the two new runs:

| Corner | link | clock thresholds | delay | aperture (latch run in it) | capture | offsets | all |
|---|---|---|---|---|---|---|---|
| ss_hot | 99 | 32 | 61 | 40 | 9 | 17 | 258 |
| ff_cold | 102 | 33 | 67 | 29 | 10 | 15 | 257 |
| tt | 133 | 38 | 75 | 43 | 15 | 18 | 324 |
| ff_hot | 136 | 33 | 77 | 35 | 16 | 17 | 314 |
| ss_cold | 120 | 35 | 66 | 45 | 13 | 17 | 297 |
| ss_hot (L3) | 125 | 38 | 69 | 37 | 11 | 11 | 293 |
| ss_hot (L4) | 136 | 43 | 85 | 49 | 15 | 20 | 349 |
| ff_cold (L4) | 140 | 44 | 92 | 34 | 15 | 19 | 345 |

The capture run costs 9 to 16 CPU s a corner on a quiet machine. The latch run in L2 took 8.0 CPU s at ss_hot at a 0.25 ps step, and 2.4 s at a 1 ps step limit, which read the settling within 0.1 ps of it (58.21 against 58.16 ps), so the final code runs it at 1 ps. Together they add about 11 to 20 CPU s to each set of block runs, which one CI run makes 14 times.

The capture run and the latch run were first tried alone on the schematics, through short scripts that call `capture_deck` and `latch_resolve` with the corner's header. With the first staircase of leads (44 to −12 ps after two cycles at 60 ps), the capture run read a setup of 20.6 ps and a clock to output of 42.4 ps at ss_hot in 13.3 CPU s. The rising data failed between leads of 20.6 and 16.6 ps, and the falling data only grew slower, to 46.6 ps at a lead of 5.3 ps. At ff_cold the staircase from 32 ps read 7.3 and 22.2 ps in 9.2 CPU s, and its last trial lead was 2.5 ps, so the staircase was taken down to −16 ps with one cycle at 60 ps, and a lead is now counted to the nearest `ck_des` edge so that data after its edge reads as not taken. That staircase read the same figures at both corners (13.9 and 14.4 CPU s, side by side). The latch run alone at ss_hot, with four decisions at a 0.25 ps step, read 58.2 ps in 7.3 CPU s together with the aperture's timing run.

`python3 benches/aperture.py --corner tt` on the final code, with its run folder under `build/helpers/lanefig/`, printed `aperture_centroid_ps` 3.04, `aperture_width_ps` 6.24, `resolve_ps` 20.85 and the new `latch_resolve_ps` 38.49 in 42.5 CPU s of ngspice (schematic).

## CPU time of the lane run

Run 22's lane run cost 843 to 900 CPU s a corner, 880.8 at ss_hot (`runs/ci.md`). Its deck keeps
the lane's gear integration, KLU, 2 ps step limit and every saved vector. Two changes leave
every figure as it was.

The lane's operating point failed in direct Newton and in dynamic and true gmin stepping at
every corner before source stepping found it. Run 22's lane decks were run with `op` alone,
with the stock sequence and with `.options noopiter gminsteps=0`, and all 3,424 node voltages
that ngspice prints were equal at every corner (commit c1a1ded).

| Corner | Operating point, stock (CPU s, iterations) | Straight to source stepping (CPU s, iterations) |
|---|---|---|
| tt | 13.4, 1,101 | 3.5, 242 |
| ss_cold | 13.4, 887 | 4.8, 297 |
| ss_hot | 27.0, 1,904 | 3.2, 234 |
| ff_cold | 15.0, 1,080 | 1.7, 148 |
| ff_hot | 10.0, 589 | 2.5, 228 |

The run ended 2.5 ns after the last word's change, and the latest strobe of a compared bit came
1.42 (ff_cold) to 1.56 ns (ss_hot) after it. Run 22's five lane records were cut short and
measured again with the bench's own functions: at 0.5 and 0.75 ns shorter every corner kept its
compared bits, errors, margins, pulse and capture figures, and at 1.0 ns ss_hot lost a word
(128 in place of 131 bits). The run now ends 2.0 ns after the last word (commit ad7c8a1).

A short trial at ss_hot ran the lane deck on 14 words with run 22's codes (trims 10 / 32, delay
codes 44 / 43), through `run_lane` from a script, side by side with other jobs. Schematic.

| Trial | Stop (ns) | Time points | Decisions from 5.5 ns | Margin even / odd (mV) | CPU s |
|---|---|---|---|---|---|
| Before (stock operating point, 2.5 ns tail) | 10.613 | 5,974 | 29, 0 errors | 69.812 / 62.160 | 362.7 |
| After (commits c1a1ded and ad7c8a1) | 10.113 | 5,697 | 29, 0 errors | 69.812 / 62.160 | 364.9 |

Every saved vector of the two runs is equal on a 0.1 ps grid over the shorter run, and `rxd`
carried the same bits. The CPU times do not show the 24 s of the operating point and the 5 %
fewer time points, because the two ran beside different loads.

`python3 benches/lane.py --corner ss_hot --dir build/helpers/simcpu/lane_ss_hot` on commit
8b02773 (with the settled threshold search of `runs/model.md`) printed every figure of run 22's
ss_hot lane, all 55 apart from CPU time, the energy of 0.326812 pJ per bit included. It took
310.1 CPU s of block runs, 12.1 of training and 735.5 of lane run, 1,059.6 in all, against
350.0, 13.3, 880.8 and 1,245.8 in run 22 on a fully loaded machine. The same at tt
(`--dir build/helpers/simcpu/lane_tt`), beside the ss_hot lane, printed every figure of run
22's tt lane, and took 264.0, 12.1, 729.3 and 1,006.9 CPU s against 349.2, 12.7, 842.3 and
1,205.9.

| Corner | Lane run CPU s, run 22 / cut | Lane bench CPU s, run 22 / cut | Saving of the lane run / bench |
|---|---|---|---|
| ss_hot | 880.8 / 735.5 | 1,245.8 / 1,059.6 | 16.5 % / 14.9 % |
| tt | 842.3 / 729.3 | 1,205.9 / 1,006.9 | 13.4 % / 16.5 % |

Part of these savings is the lighter load of this machine against CI's, so the cut itself is
best read from what it removes: the operating point's 10 to 24 CPU s and 0.5 of 22.6 ns of
simulated time, about 4 % of the lane run.

On commit e502a24, with the threshold runs of `runs/model.md` going straight to source stepping
too, `python3 benches/lane.py --corner C --dir build/helpers/simcpu/final_lane_C` at ss_hot and
tt, side by side, again printed every figure of run 22's lanes at those corners. CPU s (block
runs, training, lane run, all): ss_hot 277.6, 12.1, 705.3, 997.5 and tt 278.4, 11.7, 722.4,
1,015.1, against run 22's 1,245.8 and 1,205.9 for the whole bench, the threshold runs 34 and
36 CPU s of it against 62 and 60.

### Trapezoidal integration, not kept

The lane's gear integration at a 2 ps step limit was compared with a gear run at 1 ps and with
trapezoidal integration at 2.5 and 3 ps, on the same 14-word trial at ss_hot (run 22's codes,
commit ad7c8a1's operating point and tail). Schematic; CPU s beside different loads.

| Trial | Time points | Decisions from 5.5 ns | Margin even / odd (mV) | Largest edge shift of `ck_e` from the 1 ps run (ps) | Largest data-coil difference from the 1 ps run (mV) | CPU s |
|---|---|---|---|---|---|---|
| Gear, 1 ps (reference) | 10,682 | 29, 0 errors | 70.286 / 65.970 | 0 | 0 | 478.9 |
| Gear, 2 ps (the lane as it is) | 5,697 | 29, 0 errors | 69.812 / 62.160 | 2.145 | 18.7 | 364.9 |
| Trap, 2.5 ps | 4,631 | 29, 0 errors | 70.160 / 64.806 | 0.696 | 6.2 | 231.3 |
| Trap, 3 ps | 4,001 | 29, 0 errors | 69.982 / 63.689 | 1.343 | 12.3 | 217.6 |

Both trapezoidal settings come nearer the 1 ps run than the lane's own setting, with 19 and
30 % fewer time points, but they move the odd margin by 2.6 and 1.5 mV against the lane as it
is, more than the 1 mV that a change of settings may move it. The block runs' link and delay
decks show the same order (`runs/model.md`). Trapezoidal integration at 2.5 ps in both the
block runs and the lane was then run as a whole at every corner, on a copy of commit 5ea05ad
with only those two settings changed (`python3 benches/lane.py --corner C`, three at a time):

| Corner | errors / bits | pulse_min_mv, run 22 / trap | Margins even / odd, lane (mV) | margin_error_pct, run 22 / trap | Codes that moved | Clock lobe margin (mV), run 22 / trap | Lane time points, run 22 / trap | CPU s of the lane run, trap |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 132 | 120.6 / 119.7 | 115.2 / 123.2 | 3.13 / 3.43 | trim even 2 to 3 | 127.7 / 120.7 | 12,205 (cut run) / 10,134 | 654.1 |
| ss_cold | 0 / 132 | 93.5 / 101.2 | 87.8 / 91.8 | 1.28 / 1.79 | delay odd 18 to 19 | 67.9 / 68.7 | 12,557 / 10,221 | 655.1 |
| ss_hot | 0 / 131 | 70.4 / 72.3 | 69.4 / 64.6 | 1.67 / 2.56 | none | 31.3 / 32.2 | 12,498 (cut run) / 10,168 | 632.1 |
| ff_cold | 0 / 128 | 129.5 / 149.1 | 144.3 / 153.4 | 7.07 / 5.73 | delay odd 45 to 46 | 176.3 / 189.4 | 12,475 / 10,128 | 633.3 |
| ff_hot | 0 / 128 | 127.4 / 124.9 | 136.0 / 126.6 | 11.84 / 13.81 | none | 150.8 / 152.6 | 12,484 / 10,127 | 618.1 |

Every row is met at every corner, and the lane run takes about 19 % fewer time points, but the
model agrees less well with the lane at four corners of five, so the lane keeps gear at 2 ps.
At tt the settled clock threshold moved up by one bracket of 1/32 (0.547 to 0.578 of the lobe),
because the link run's clock lobe came out 4 mV larger.
