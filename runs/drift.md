# Drift after training

The logic trains the sampling phase once, and the receive clock path (clock amplifier, delay
line and receive buffers) has no matching delay on the data side. These runs train the logic on
the model at one end of the supply and temperature range and run the model at the other end with
the codes that the logic left, for each process. Every figure below is from the link model on
block runs of the schematics (`model/blocks.py`) at the named corner, or from the logic in Icarus
on that model, except the lane run, which is the transistor lane in ngspice. Nothing is drawn, so
no figure comes from an extracted layout. CPU seconds are those of the bench and its ngspice and
Icarus children. The machine was shared with other work throughout, so wall times are long.

## Bench

`python3 benches/drift.py --train A --run B` makes the model's block runs at both corners, two at
once, trains `putik_tx` and `putik_rx` in Icarus on the model at A (`tb/train.py`, seed 1), then
runs 10⁶ random bits (seed 1) in the model at B on the trained trim and delay codes. A crossing
fails when the long run makes an error or `pulse_min_mv` falls under the specification's 50 mV.

| Figure | Meaning |
|---|---|
| `errors`, `bits` | Errors in the long run at B with noise and jitter |
| `margin_even_mv`, `margin_odd_mv`, `pulse_min_mv` | Smallest margin and pulse over the long run at B, no noise |
| `instant_from_peak_train_*_ps`, `instant_from_peak_run_*_ps` | Each amplifier's sampling instant (aperture centroid) less the peak of its main pulse, at A and at B |
| `move_even_ps`, `move_odd_ps`, `move_worst_ps` | The change of that distance from A to B, and the larger of the two with its sign |
| `move_*_arrival_ps`, `_line_ps`, `_buffer_ps`, `_aperture_ps`, `_pulse_ps` | The move split into the clock's arrival at `ck_rx`, the delay line at its code, the receive buffer, the aperture centroid and the pulse peak (its sign turned) |
| `code_*`, `room_dly_e`, `room_dly_o` | Trained codes and each delay code's room to the nearer end of its line |

`make drift` runs the six crossings below in turn and writes each one's output to
`build/drift/A-to-B.txt`. With `--tracker` the bench also runs the logic's drift case with the
tracker (see below) and prints the `tracked_*` figures. `--ring` adds the replica ring cell's block
run at both corners, and `--params-from FOLDER` takes the block runs of an earlier run folder of
this bench in place of new ones. Under signoff the bench reads the cells from `$SIGNOFF_NETLIST`
and writes into `$SIGNOFF_DIR`, and it writes its own two corner headers.

## Crossing runs on the trained codes

`make drift`, 10⁶ bits, model on block runs of the schematics. The slow end is 0.665 V and
105 °C, the fast end 0.735 V and 0 °C. Block runs at the same corner gave identical parameters in
both directions.

| Train at | Run at | errors / bits | `pulse_min_mv` | Margin even / odd (mV) | Move even / odd (ps) | trim e / o | dly e / o | Room e / o | CPU s | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_hot | tt_high_cold | 495,934 / 10⁶ | −38.3 | −38.3 / −38.3 | −43.1 / −41.6 | 2 / 4 | 17 / 19 | 17 / 19 | 608 | fails |
| tt_high_cold | tt_low_hot | 499,528 / 10⁶ | −158.7 | −144.0 / −149.3 | +49.3 / +47.9 | 5 / 2 | 28 / 31 | 28 / 31 | 622 | fails |
| ss_hot | ss_high_cold | 501,133 / 10⁶ | −199.2 | −179.8 / −119.4 | −68.7 / −63.3 | 11 / 33 | 29 / 33 | 29 / 30 | 622 | fails |
| ss_high_cold | ss_hot | 749,484 / 10⁶ | −79.2 | −10.3 / −70.0 | +79.9 / +73.8 | 9 / 0 | 50 / 52 | 13 / 11 | 620 | fails |
| ff_low_hot | ff_cold | 500,420 / 10⁶ | −20.7 | −20.1 / −18.4 | −38.6 / −38.3 | 6 / 2 | 29 / 31 | 29 / 31 | 656 | fails |
| ff_cold | ff_low_hot | 500,383 / 10⁶ | −90.7 | −80.9 / −92.1 | +44.1 / +43.6 | 6 / 1 | 41 / 43 | 22 / 20 | 654 | fails |

The whole `make drift` took 3,795 CPU s and 71 minutes of wall time. Runs 1 and 2 (the tt pair)
were made by the bench before it printed the `move_*_arrival_ps` split, and runs 3 to 6 by the
bench with its tracker options, whose crossing figures are computed the same way.

Every crossing fails, so a tracker is needed. The sampling instant sits within 6 ps of its pulse
peak at the training corner and moves 39 to 80 ps at the other end, against a pulse about 26 ps
wide at half height.

The move splits as follows for the even amplifier (ps, A to B, from `move_parts` in the bench on
the same block runs):

| Train at | Run at | `ck_rx` arrival | Delay line | Receive buffer | Aperture | Pulse peak | Move |
|---|---|---|---|---|---|---|---|
| tt_low_hot | tt_high_cold | −16.4 | −33.9 | −9.0 | −0.2 | +16.3 | −43.1 |
| tt_high_cold | tt_low_hot | +16.4 | +40.1 | +9.0 | +0.2 | −16.3 | +49.3 |
| ss_hot | ss_high_cold | −24.3 | −52.4 | −12.4 | −0.3 | +20.8 | −68.7 |
| ss_high_cold | ss_hot | +24.3 | +63.6 | +12.4 | +0.3 | −20.8 | +79.9 |
| ff_low_hot | ff_cold | −12.9 | −31.9 | −6.9 | −0.1 | +13.2 | −38.6 |
| ff_cold | ff_low_hot | +12.9 | +37.4 | +6.9 | +0.1 | −13.2 | +44.1 |

The clock's arrival at `ck_rx` (transmit clock buffers, clock bridge, coils and clock amplifier)
moves with the data pulse's peak (serialiser, pulse generator and data bridge) to within 3.5 ps.
What is left is the delay line and the receive buffers, which is exactly what a replica ring of
those cells measures.

## Tracker

The replica ring (`cells/ring_osc.sch`) is a copy of `dly_line` with its six code inputs,
followed by a copy of `rx_clkbuf`'s even path into the load of one amplifier's clock pins and the
clock spine, closed through a NAND with the enable `ring_en`. Its period is twice the line's and
buffers' delay plus the NAND's, so it moves as the receive clock path moves. Its output
`ring_ck` goes to a counter in `putik_rx`.

| Port of `putik_rx` | Direction | Width | Function |
|---|---|---|---|
| `ring_ck` | in | 1 | Replica ring output, counted on its rising edges |
| `ring_en` | out | 1 | Runs the ring for one count window |
| `ring_code` | out | 6 | Delay code of the ring's line, `dly_e` except during the first count |

| Parameter | Default | Function |
|---|---|---|
| `RING_WINDOW_WORDS` | 256 | `rx_word_clk` cycles that the ring runs for one count (512 ns) |
| `RING_SETTLE_WORDS` | 2 | Word clocks between the ring's stop and the count's hand-over |
| `TRACK_INTERVAL` | 256 | `clk_local` cycles between counts once tracking (about 0.5 µs) |

Once the link is trained, the tracker counts the ring one code above the trained `dly_e` (below
it at code 63), then at `dly_e` itself. The second count is the reference, and half the
difference of the two is the dead band, so the band is half the count change of one code as
measured at the training corner. From then on it counts at the present `dly_e` about every
1.1 µs, in data and in idle. A count above the reference by more than the band means that the line and
buffers have sped up, and both `dly_e` and `dly_o` step up by one code. A count below it by more
than the band steps both down. The codes stop at 0 and 63. The count window is timed on
`rx_word_clk`, which comes from the transmit die's clock, so it is a fixed interval whatever the
receive die's supply and temperature. The count crosses to `clk_local` by a toggle handshake and
is read while the ring is stopped.

The model (`model/link.py`) takes a second corner's parameters in the middle of a run
(`LinkModel.move_to`), and `blended` gives the parameters a fraction of the way between two
corners, with each pulse shifted to the interpolated peak time. The ring's period at a code comes
from the ring cell's block run when the parameters hold one (`ring.period`), and otherwise from
the even line's rising and falling delays plus the `ck_e` buffer's delay twice. The cocotb case
`drift` in `tb/test_link.py` trains at the first corner, sends 2,200 words, moves the model to the
second corner in 40 steps of 1,000 words (80 µs) while data flows, holds 2,000 words, then moves
it back in the same steps while the link idles, leaves idle and sends 200 more words. It fails on
any word mismatch or lost word, or when the link does not leave idle within 32 word clocks.

## Crossing runs with the tracker

`python3 benches/drift.py --train A --run B --tracker --params-from build/drift/A-to-B --jobs 1`,
so the block runs are those of the crossing runs above. The ring's period in these runs comes
from the line's and buffer's block runs (`ring_from_cell = 0`). `tracked_errors` is the long run
at B on the codes that the tracker held at the end of the drift out, over the same 10⁶ bits with
the model's noise drawn from seed 2.

| Run | Train at | Run at | Tracker | Word mismatches / words | Idle exit (words) | dly e / o trained, held at B, back at A | `tracked_errors` / bits | Margin even / odd at B (mV) | `tracked_pulse_min_mv` | CPU s case / all | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| T1 | tt_low_hot | tt_high_cold | interval 1024 | 0 / 42,460 | 11.35 | 17 / 19, 30 / 32, 17 / 19 | 0 / 10⁶ | 162.2 / 148.8 | 150.0 | 233 / 252 | passes |
| T2 | tt_high_cold | tt_low_hot | interval 1024 | 0 / 42,460 | 11.33 | 28 / 31, 15 / 18, 29 / 32 | 0 / 10⁶ | 120.1 / 133.1 | 123.7 | 228 / 249 | passes |
| T3 | ss_hot | ss_high_cold | interval 1024 | one bit wrong at 21.0 µs | | 29 / 33, 46 / 50 at the end of the drift out | | | | stopped | fails |
| T4 | ss_high_cold | ss_hot | interval 1024 | one bit wrong at 24.3 µs | | 50 / 52, 32 / 34 at the end of the drift out | | | | stopped | fails |
| T5 | ss_hot | ss_high_cold | interval 256 | 0 / 44,460 | 11.38 | 29 / 33, 47 / 51, 29 / 33 | 1 / 10⁶ | 100.8 / 144.4 | 114.7 | 259 / 281 | fails |
| T6 | ss_high_cold | ss_hot | interval 256 | 21,971 / 22,489, one bit wrong at 54.9 µs | none | 50 / 52, 32 / 34, 50 / 52 | 4,367 / 10⁶ | 52.5 / 89.2 | 43.1 | 257 / 280 | fails |
| T7 | ff_low_hot | ff_cold | interval 256 | 0 / 44,460 | 11.33 | 29 / 31, 40 / 42, 29 / 31 | 0 / 10⁶ | 173.1 / 174.3 | 174.5 | 225 / 246 | passes |
| T8 | ff_cold | ff_low_hot | interval 256 | 0 / 44,460 | 11.18 | 41 / 43, 30 / 32, 41 / 43 | 0 / 10⁶ | 147.1 / 120.3 | 126.2 | 227 / 247 | passes |
| T9 | tt_low_hot | tt_high_cold | interval 256 | 0 / 44,460 | 11.35 | 17 / 19, 31 / 33, 17 / 19 | 0 / 10⁶ | 146.7 / 125.1 | 124.6 | 197 / 216 | passes |
| T10 | tt_high_cold | tt_low_hot | interval 256 | 0 / 44,460 | 11.33 | 28 / 31, 15 / 18, 28 / 31 | 0 / 10⁶ | 120.1 / 133.1 | 123.7 | 201 / 219 | passes |

The scoreboard of the drift case counts every word after a wrong one as a mismatch, since it
keeps waiting for the word that was lost, so a count of thousands of mismatches in T6 started
from one wrong bit. Runs T3 and T4 were stopped once that first wrong bit was in their logs. In
T1 to T4 the tracker counted every 2.6 µs (`TRACK_INTERVAL` 1024) and the drift began 200 words
after training, while the reference count was still being taken. The tracker then lagged the ss
drift by two to three codes. It now counts every 1.1 µs (`TRACK_INTERVAL` 256), and the case
sends 2,000 words before the drift begins, so the reference belongs to the training corner.

With the tracker as it now stands (T5 to T10), the tt and ff pairs pass. The ss pair fails in
both directions, by 1 error and by 4,367 errors in the long run on the held codes, and by one
wrong bit during the drift to ss_hot. The model's best even code at ss_hot is 29, where the margin is 98 mV, and it falls to
52 mV at code 32 and to 15 mV at code 35 (quiet model, trims 9 / 0). On the way from
ss_high_cold to ss_hot, the code at which the ring's period equals its training count falls one
to two codes short of the model's best even code, and in the other direction the tracker held
47 where the best code at ss_high_cold is 49. The shortfall has two parts. The clock's arrival
moves 3.5 ps more than the data pulse at ss, which no ring on the receive die can see, and the
logic trains to the centre of the error-free run (code 50 at ss_high_cold), one code from the
best margin (49). The ss eyes are steep on one side, so those codes and the tracker's dead band
of half a code take the margin down to where the clock path's jitter of about 4 ps rms at ss
makes errors.

## Replica ring cell

The ring cell's block run (`ring_deck` in the bench) enables the ring and steps its code through
0, 1, 3, 7, 15, 31 and 63, each held 6.5 ns, and takes the median period over each hold after
1.5 ns. The other codes follow from the binary weights, as the model's delay tables do. With
`--ring` the model takes the ring's period from this run.

| Corner | Period at code 0 (ps) | Period at code 63 (ps) | Change per code at code 50 (ps) | CPU s | Source |
|---|---|---|---|---|---|
| ss_high_cold | 454.4 | 878.8 | 6.7 | 323 for both corners, one at a time | schematic |
| ss_hot | 548.8 | 1048.0 | 7.5 | | schematic |

The first try at ss_hot stopped in the measurement with "time must be finite and strictly
increasing", 160 CPU s. The solver had stepped below the print precision where a code bit
switched its loads, so the table held 29 repeated times at 19.6 ns. The bench now drops repeated
time points before it looks for edges.

Run R1 is the worst pair with the ring cell's periods in place of the stand-in:
`python3 benches/drift.py --train ss_high_cold --run ss_hot --tracker --ring --params-from
build/drift/ss_high_cold-to-ss_hot --jobs 1 --dir build/drift/ss_high_cold-to-ss_hot-ring`.

| Run | Word mismatches / words | dly e / o trained, held at ss_hot | `tracked_errors` / bits | Margin even / odd (mV) | `tracked_pulse_min_mv` | CPU s ring runs / case / all | Outcome |
|---|---|---|---|---|---|---|---|
| R1 | 21,971 / 22,489, one bit wrong at 54.9 µs | 50 / 52, 31 / 33 | 0 / 10⁶ | 88.1 / 98.2 | 82.3 | 323 / 201 / 544 | fails |
| R2 | 21,971 / 22,489, one bit wrong at 54.9 µs | 50 / 52, 31 / 33 | 0 / 10⁶ | 88.1 / 98.2 | 82.3 | 821 with the block runs / 173 / 1,013 | fails |

Run R2 is the same pair as one whole command with its own block runs, two at once, `python3
benches/drift.py --train ss_high_cold --run ss_hot --tracker --ring --dir
build/helpers/drift/row_ss_high_cold-to-ss_hot`. It gave the same figures as run 4 of `make
drift` and as R1 to the last printed digit, in 10 minutes of wall time.

The ring cell puts the target at the same codes as the stand-in at both ends (50 at
ss_high_cold, 31 at ss_hot). The tracker held 31 / 33, one code nearer the best code than in T6,
and the long run at ss_hot on those codes made no error. The drift case still took one wrong
bit at 54.9 µs, in the middle of the drift, where the same noise draw hit T6.

## Transistor lane at the worst pair

The worst crossing is ss_high_cold to ss_hot, with the largest move (+79.9 ps) and the most
errors. The lane bench ran it once on the transistors with its new option, `python3
benches/lane.py --corner ss_hot --train-corner ss_high_cold --dir
build/helpers/drift/lane_ss_high_cold-to-ss_hot`. It made the model's block runs at both
corners, trained the logic on the model at ss_high_cold, and ran the whole transistor lane at
ss_hot on those codes (trim 9 / 0, delay 50 / 52), with the model at ss_hot for the comparison.
Schematic, 160 bits of PRBS7, no tracker.

| Figure | Lane (schematic) | Model at ss_hot |
|---|---|---|
| `errors` / `bits` | 62 / 133 | |
| `pulse_min_mv` | −93.0 | −79.2 |
| Margin even / odd (mV) | −5.4 / −92.0 | −10.3 / −70.0 |
| `margin_error_pct` | 91.7 | |
| `rx_clock_start_ns`, `compare_from_ns` | 5.46, 5.96 | |
| `energy_pj_per_bit` | 0.337 | |
| CPU s (block runs at both corners, training, lane, all) | 578, 18, 919, 1,514 | |

The transistors fail as the model does. The odd amplifier's worst bit lies 92 mV on the wrong
side of its threshold, and the even amplifier's margin is −5 mV. The lane took 29.7 minutes of wall
time. It was not run on the tracker's codes then.

The lane bench now takes given codes in place of training (`--codes`). On commit e909d05 it ran the whole transistor lane at ss_hot on the codes that the tracker held in run S2 (trims 32 / 5 from the training at ss_high_cold, delay codes 2 / 1), `python3 benches/lane.py --corner ss_hot --codes 32,5,2,1`, with its own block runs at ss_hot for the comparison. Schematic, 144 bits of PRBS7, the ring not in the transistor slice.

| Figure | Lane (schematic) | Model at ss_hot |
|---|---|---|
| `errors` / `bits` | 0 / 144 | |
| `pulse_min_mv` | 85.7 | |
| Margin even / odd (mV) | 76.5 / 93.1 | 84.3 / 98.8 |
| `margin_error_pct` | 10.1 | |
| `energy_pj_per_bit` | 0.333 | |
| CPU s (all, PRBS run) | 1,080, 792 | |

The transistors read the tracker's codes as the model does, within the specification's limit of 20 % on the margin.

## Logic bench with the tracker

The tracker runs in every case of the logic bench once the link is trained. `python3
benches/logic.py --synthetic` with the tracker at `TRACK_INTERVAL` 1024 gave 5 failures in 61 cases (`even_odd_20ps`,
`idle_phase1`, `idle_phase2`, `idle_phase5`, `idle_phase7`), 1,172 CPU s. The same cases fail in
the same way at the checked-out revision without the tracker (a copy of the committed tree, `python3
benches/logic.py --synthetic --only idle_phase` and `--only even_odd`, 4 and 1 failures with the
same mismatch counts), so they do not come from the tracker. With the tracker as it now stands
(`TRACK_INTERVAL` 256) the bench gave the same 5 failures with the same mismatch counts,
`latency_words` 3.118 and `idle_exit_words` 12.118, 1,108 CPU s. The bench was not rerun on the
tt block runs of its run of record. The reset test reads 0 unknown outputs with the ring's
ports.

## Sign-off bench drift on the final design

`signoff sim signoff/putik.toml drift` runs the worst pair with the tracker and the ring cell, `python3 benches/drift.py --train ss_high_cold --run ss_hot --tracker --ring`, with the cells from the sign-off's netlists and its own block runs, two at once. It ran on the final design, with the duty-cycle loop in `clk_hyst_amp`, clock amplifier seed 131, the data coil's level while the driver is on in the model, and the odd phase search that takes the run nearest the even code. The output is `build/signoff/putik.sim.drift/spec/drift/tt/command.log`, filed under tt because the bench writes its own corner headers. Every figure is from the model and the logic on block runs of the schematics. Other runs shared the machine, with a load of about 16 on its 8 cores, so the CPU seconds run high.

| Run | Train at | Run at | Tracker | Word mismatches / words | Idle exit (words) | dly e / o trained, held at B, back at A | `tracked_errors` / bits | Margin even / odd at B (mV) | `tracked_pulse_min_mv` | CPU s block runs / case / all | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| S1 | ss_high_cold | ss_hot | interval 256, ring cell | 0 / 44,460 | 11.35 | 16 / 15, 2 / 1, 16 / 15 | 0 / 10⁶ | 84.3 / 98.9 | 94.1 | 1,002 / 278 / 1,302 | passes |

The logic trained at ss_high_cold to trim codes 32 / 5 and delay codes 16 / 15. On those codes without the tracker, the crossing still fails. The long run at ss_hot made 500,418 errors in 10⁶ bits, with margins of −131.3 and −112.3 mV, because the sampling instants moved against their pulses by up to +56.3 ps (+79.9 ps on the earlier design).

With the tracker the pair passes. The drift case lost no word in 44,460 while the model moved to ss_hot during data and back during idle, the codes returned to 16 / 15, and the long run at ss_hot on the held codes made no error. On the earlier design this direction failed in T6, R1 and R2, each with one wrong bit in the drift case at 54.9 µs, and T6 also with 4,367 errors in the long run, so the ss pair that failed there passes here. The other direction, trained at ss_hot and run at ss_high_cold, which failed in T5 with 1 error, was not run on the final design. The tt and ff pairs with the tracker (T7 to T10) were not run again on it either.

The tracker stepped both codes down by 14, to 2 and 1, which leaves one or two codes of room at the line's end. The codes stop at 0, so a move one or two codes larger than this one would leave the tracker no code to step to.

## Drift bench on the halves delay table

`python3 benches/drift.py --train ss_high_cold --run ss_hot --tracker --ring` on commit 970662f, after the model's delay table changed to the lower half's binary weights and the upper half's ends (doc/failures/model-delay-table-superposition.md), in its own scratch folder with other runs on the machine. Model and logic on block runs of the schematics.

| Run | Train at | Run at | Tracker | Word mismatches / words | Idle exit (words) | dly e / o trained, held at B | `tracked_errors` / bits | Margin even / odd at B (mV) | `tracked_pulse_min_mv` | CPU s block runs / case / all | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| S2 | ss_high_cold | ss_hot | interval 256, ring cell | 0 / 44,460 | 11.35 | 16 / 15, 2 / 1 | 0 / 10⁶ | 84.3 / 98.9 | 94.1 | 922 / 222 / 1,165 | passes |

The trained and held codes are those of S1, and on the trained codes without the tracker the long run at ss_hot again made 500,418 errors in 10⁶ bits (largest move +56.1 ps). The new table leaves this pair's codes unchanged because they lie in the lower half, where the table is the weighted sum as before.

## Failed attempts

| Run | Command | Result | CPU s |
|---|---|---|---|
| Q1 | The drift case with the tt pair's block runs (train at tt_low_hot), 10 steps of 500 words, `TRACK_INTERVAL` 1024 | 12,724 word mismatches. The model moved 13 codes in 10 µs, while the tracker then moved one code in about 2.6 µs, so it lagged (codes 17 / 19 went to 22 / 24) | 60 |
| Q2 | The same case, 40 steps of 1,000 words, before the bench ran it | passed, 0 word mismatches in 42,460 words, codes 17 / 19 to 30 / 32 and back, the same as T1 | 228 |
