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
