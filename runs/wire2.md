# Lane at doubled wire loads

The datasheet reports how the lane's margins move when the wire loads inside the sense amplifiers and the delay lines double. Every 0.15 fF load inside `sa_strongarm` (7 nets) is scaled by `wire_sa`, and every one inside `dly_line` (82 capacitors) by `wire_dly`. Both are set to 2 here and stay at 1 everywhere else.

`benches/lane.py --wire-sa 2 --wire-dly 2` appends both parameters to its corner header, so the same loads reach every deck of the run: the model's block runs (driver into channel, clock amplifier threshold, delay lines, aperture, offset against trim code and input noise), the training of `putik_tx` and `putik_rx` in Icarus on that model, and the whole transistor lane on the codes that the logic found. With `wire_dly` other than 1, the bench then steps one delay line over all 64 codes on the delay bench's own deck (`benches/delay.sp` with its `wire_dly` set to the lane's, read by `benches/delay_post.py`) and prints its step, range and CPU time as `delay_*` figures, after the lane's own figures so that a failed sweep still leaves them in the output. Every figure below is from ngspice on the schematics, and every model figure from the link model on block runs of those schematics at the same corner and loads. Nothing is drawn, so no figure comes from an extracted layout.

## Running it

| Command | What it does |
|---|---|
| `make lane-wire2` | Runs the lane at all five corners side by side into `build/wire2/CORNER`, writes each output to `runs/wire2/CORNER.txt` ending with `lane exit status N`, and then writes the tables below |
| `python3 benches/wire2_table.py runs/wire2 --update runs/wire2.md` | Writes the tables again from the five outputs |
| `python3 benches/wire2_table.py runs/wire2 --corners tt ss_hot` | Prints the tables of some corners only |

The make target starts the five corners at once, and each corner runs one ngspice process at a time, so the target takes five cores while it runs. A corner costs about 22 CPU minutes (1,244 to 1,292 CPU s for the block runs, training and lane, and 84 to 89 s for the delay sweep, on a loaded machine). The five corners took about 50 minutes of wall time side by side. The table script fails on an output that it cannot read (a figure that is not a number, a figure given twice, a missing file). A corner whose lane failed or whose output ends early is written as failed with its reason.

## Five corners on the halves delay table

After run 13 the model's delay table changed to the lower half's binary weights and the upper half's ends, the aperture block run to 2.5 ps between delays, and the logic's restart check to a scan (commit e909d05 for the lanes' model and training, with the wake wait of commit 8eda3df in the logic making no difference to training). The five lanes ran side by side with the make target's command, `python3 benches/lane.py --corner C --wire-sa 2 --wire-dly 2 --dir DIR`, into a scratch folder, with logic and drift benches on the machine at the same time; their outputs are kept in `runs/wire2-halves/`. The tables below are `python3 benches/wire2_table.py` on those outputs, whose normal-load reference is run 11, fixed in the script. Schematic lanes, model on block runs of the schematics at the doubled loads.

Each cell with an arrow gives run 11's figure at normal loads, then the figure at doubled loads. Where run 11 kept no figure for the corner, the cell holds the doubled loads' figure alone.

| Corner | Outcome | errors / bits | Pulse (mV) | Margin even (mV) | Margin odd (mV) | Model margin even / odd (mV) | Model error (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | exited 0 | 0 / 140 | 142.2 → 146.2 | 151.1 → 151.0 | 140.7 → 143.4 | 150.3 / 146.4 | 5.2 → 2.1 | 0.399 → 0.402 |
| ss_cold | exited 0 | 0 / 143 | 107.3 → 106.2 | 98.8 → 114.2 | 103.1 → 93.4 | 114.8 / 99.9 | 14.5 → 6.9 | 0.345 → 0.348 |
| ss_hot | exited 0 | 0 / 143 | 86.4 → 87.6 | 88.6 → 85.1 | 86.0 → 85.5 | 95.5 / 87.9 | 18.0 → 12.2 | 0.334 → 0.338 |
| ff_cold | exited 0 | 0 / 140 | 177.5 → 175.3 | 174.9 → 175.0 | 174.4 → 167.3 | 166.9 / 161.7 | 0.7 → 4.6 | 0.471 → 0.477 |
| ff_hot | exited 0 | 0 / 140 | 135.7 → 167.5 | 165.7 → 164.9 | 138.5 → 164.0 | 157.7 / 156.8 | 18.8 → 4.4 | 0.472 → 0.477 |

| Corner | Trim even / odd | Delay even / odd | Room even / odd | Offset at trim even / odd (mV) | Largest step (ps) | Smallest step (ps) | Range (ps) | Delay at code 0 (ps) | CPU s (blocks, train, lane, delay) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 / 4 → 3 / 3 | 24 / 27 → 12 / 12 | 24 / 27 → 12 / 12 | 2.82 / -0.49 | 4.73 → 4.76 | 1.68 → 1.41 | 216.0 → 186.0 | 189.2 | 300, 14, 789, 83 |
| ss_cold | 9 / 32 → 11 / 33 | 36 / 40 → 23 / 23 | 27 / 23 → 23 / 23 | -9.59 / 10.34 | 5.21 | 1.61 | 188.5 | 263.3 | 299, 18, 791, 78 |
| ss_hot | 11 / 33 → 12 / 33 | 29 / 33 → 15 / 13 | 29 / 30 → 15 / 13 | -11.85 / 10.80 | 5.50 → 5.57 | 1.98 | 203.1 | 283.8 | 289, 17, 784, 79 |
| ff_cold | 6 / 1 → 6 / 1 | 41 / 43 → 36 / 36 | 22 / 20 → 27 / 27 | -1.37 / 4.93 | 4.51 | 0.93 → 1.10 | 199.3 → 180.6 | 131.6 | 297, 15, 808, 83 |
| ff_hot | 6 / 1 → 6 / 1 | 35 / 36 → 30 / 29 | 28 / 27 → 30 / 29 | -1.61 / 4.88 | 4.38 | 1.47 | 192.5 | 143.7 | 299, 14, 801, 79 |

| Row | Limit | Run 11 | Doubled loads | Corner | Met |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | tt | yes |
| PRBS7 bits compared | 127 or more | 137 | 140 | tt | yes |
| Pulse at the sampling instant (mV) | 50 or more | 86.4 | 87.6 | ss_hot | yes |
| Sampling margin, both amplifiers (mV) |  | 86.0 | 85.1 | ss_hot |  |
| Model against transistors on margin (%) | 20 or less | 18.8 | 12.2 | ss_hot | yes |
| Offset at the trained trim code (mV) |  |  | 11.85 | ss_hot |  |
| Delay codes to the line's nearer end |  | 20 | 12 | tt |  |
| Energy per bit, typical (pJ) | 1.2 or less | 0.399 | 0.402 | tt | yes |
| Largest delay step (ps) | 8 or less | 5.50 | 5.57 | ss_hot | yes |
| Smallest delay step (ps) | 0 or more | 0.93 | 1.10 | ff_cold | yes |
| Delay range (ps) | 130 or more | 199.3 | 180.6 | ff_cold | yes |

Every row with a limit is met at doubled loads, with a pulse of 87.6 mV or more and the model within 12.2 % of the lane. Against the normal loads of the same design (run 15 in `doc/datasheet.md`), the doubled loads train to delay codes 12 to 30 codes lower, since the line's fixed delay grows and its range shrinks.

## Five corners on the slvt clock path and slower bridge edges

`make lane-wire2` ran on commit 71d9d8d: the delay line's chain and the receive buffers' clock stages on slvt, the bridge's gate drivers at nfin=1/2, and the model that moves each decision's instant by its jitter. The five corners ran side by side with three lanes and a model bench on the machine, so the CPU seconds run high. Every lane exited 0, and the table script read all five outputs. Note that the aperture block run of that commit still copied the receive buffers' earlier lvt devices, which commit e14fedb corrected. That copy shapes only the model's aperture weights, so the lanes' own transistor figures are those of the design, and the model margins may move slightly.

Every corner is free of errors over 140 to 143 compared bits. The pulse at the sampling instant is 70.8 mV or more (ss_hot), and the model agrees with the transistors on margin within 6.2 % (ff_cold). Every row that has a limit is met at doubled loads. The pulse is about 30 mV lower than before at every corner, because the slower bridge edges trade height for width.

The arrow tables compare with run 11, so each arrow mixes the effect of the doubled loads with that of every design change since. The first table gives the lane's outcome and margins, the second the trained codes, the offsets at the trained trim codes, the delay line's sweep at `wire_dly` 2 and the CPU seconds, and the third each row's worst over the corners against its limit. The tables of the previous design at doubled loads (commit 1c58798) are in this file's history, at commit dbd3101.

<!-- wire2 table -->
Each cell with an arrow gives run 11's figure at normal loads, then the figure at doubled loads. Where run 11 kept no figure for the corner, the cell holds the doubled loads' figure alone.

| Corner | Outcome | errors / bits | Pulse (mV) | Margin even (mV) | Margin odd (mV) | Model margin even / odd (mV) | Model error (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | exited 0 | 0 / 140 | 142.2 → 113.1 | 151.1 → 114.0 | 140.7 → 110.0 | 111.3 / 115.0 | 5.2 → 4.6 | 0.399 → 0.396 |
| ss_cold | exited 0 | 0 / 143 | 107.3 → 91.6 | 98.8 → 86.4 | 103.1 → 79.7 | 90.0 / 83.5 | 14.5 → 4.7 | 0.345 → 0.334 |
| ss_hot | exited 0 | 0 / 143 | 86.4 → 70.8 | 88.6 → 69.2 | 86.0 → 59.1 | 70.8 / 60.2 | 18.0 → 2.3 | 0.334 → 0.327 |
| ff_cold | exited 0 | 0 / 140 | 177.5 → 130.1 | 174.9 → 125.3 | 174.4 → 153.0 | 133.0 / 146.8 | 0.7 → 6.2 | 0.471 → 0.482 |
| ff_hot | exited 0 | 0 / 140 | 135.7 → 131.8 | 165.7 → 135.1 | 138.5 → 131.1 | 129.8 / 130.1 | 18.8 → 3.9 | 0.472 → 0.481 |

| Corner | Trim even / odd | Delay even / odd | Room even / odd | Offset at trim even / odd (mV) | Largest step (ps) | Smallest step (ps) | Range (ps) | Delay at code 0 (ps) | CPU s (blocks, train, lane, delay) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 / 4 → 3 / 4 | 24 / 27 → 23 / 22 | 24 / 27 → 23 / 22 | 2.82 / -1.08 | 4.73 → 4.71 | 1.68 → 1.29 | 216.0 → 196.6 | 164.0 | 269, 11, 811, 102 |
| ss_cold | 9 / 32 → 12 / 33 | 36 / 40 → 42 / 42 | 27 / 23 → 21 / 21 | -10.65 / 10.34 | 5.46 | 1.52 | 196.7 | 221.0 | 285, 11, 819, 100 |
| ss_hot | 11 / 33 → 10 / 33 | 29 / 33 → 31 / 30 | 29 / 30 → 31 / 30 | -8.69 / 10.80 | 5.50 → 5.61 | 2.06 | 214.7 | 241.6 | 270, 11, 822, 98 |
| ff_cold | 6 / 1 → 8 / 2 | 41 / 43 → 40 / 41 | 22 / 20 → 23 / 22 | -3.82 / 3.03 | 5.01 | 0.93 → 1.14 | 199.3 → 192.0 | 117.4 | 273, 11, 858, 104 |
| ff_hot | 6 / 1 → 6 / 2 | 35 / 36 → 34 / 33 | 28 / 27 → 29 / 30 | -1.61 / 2.87 | 4.79 | 1.53 | 207.9 | 128.3 | 267, 11, 839, 106 |

| Row | Limit | Run 11 | Doubled loads | Corner | Met |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | tt | yes |
| PRBS7 bits compared | 127 or more | 137 | 140 | tt | yes |
| Pulse at the sampling instant (mV) | 50 or more | 86.4 | 70.8 | ss_hot | yes |
| Sampling margin, both amplifiers (mV) |  | 86.0 | 59.1 | ss_hot |  |
| Model against transistors on margin (%) | 20 or less | 18.8 | 6.2 | ff_cold | yes |
| Offset at the trained trim code (mV) |  |  | 10.80 | ss_hot |  |
| Delay codes to the line's nearer end |  | 20 | 21 | ss_cold |  |
| Energy per bit, typical (pJ) | 1.2 or less | 0.399 | 0.396 | tt | yes |
| Largest delay step (ps) | 8 or less | 5.50 | 5.61 | ss_hot | yes |
| Smallest delay step (ps) | 0 or more | 0.93 | 1.14 | ff_cold | yes |
| Delay range (ps) | 130 or more | 199.3 | 192.0 | ff_cold | yes |
<!-- end wire2 table -->

## Trial on the design of run 11

This trial is superseded by the five corners on the final design above and is kept as the record of the ss_hot findings. The tables above no longer hold its figures.

The lane ran at tt and at ss_hot on commit eded5c3, whose cells, decks, logic and model are those of run 11 (`runs/lane.md`). Each was run from the worktree's root, one after the other, while other benches shared the machine's 8 cores (load about 9):

```
python3 benches/lane.py --corner tt --wire-sa 2 --wire-dly 2 --dir build/helpers/wire2/tt
python3 benches/lane.py --corner ss_hot --wire-sa 2 --wire-dly 2 --dir build/helpers/wire2/ss_hot
```

Both exited 0. tt took 1,288 CPU s (25 minutes of wall time) and ss_hot 1,305 CPU s (23 minutes). Their outputs were kept as `runs/wire2/tt.txt` and `runs/wire2/ss_hot.txt` in commit 317a4ae, and the five-corner run has since replaced them. The trial ran outside make, so the exit status line was added to each in the form that the make target writes.

### tt

Every row of the lane is met at tt with doubled loads. The pulse at the sampling instant rises from 142.2 to 149.7 mV, the two margins move by −3.1 and +8.5 mV, and the model agrees within 3.2 %. Energy rises by 0.008 pJ a bit, nearly all of it in the clock amplifier, delay lines and receive buffers (0.056 to 0.064 pJ).

The delay line is slower and shorter. Its delay at code 0 is 189.2 ps, its range falls from 216.0 to 186.0 ps, and the largest step stays at 4.76 ps. The extra fixed delay moves the even amplifier's first eye to codes 6 to 13 in the model's sweep, one UI before a second eye at codes 48 to 56. The phase search takes the eye whose centre lies further from the line's ends (the second), so the trained codes move from 24 and 27 to 52 and 54, and their room to the line's end falls from 24 and 27 codes to 11 and 9 codes (about 27 ps). That room is about the 26 ps that the sampling instant moves over the supply range at tt (design review finding L4), so the doubled loads leave the trained code almost no room for drift.

### ss_hot

The lane exited 0 at ss_hot, but three rows are missed as printed: 1 error in 136 compared bits, a pulse of −96.9 mV and a model error of 222.5 %. The same run's waveforms were read again with scratch scripts in the run folder.

| Reading of the ss_hot waveforms | errors / bits | Pulse (mV) | Margin even / odd (mV) | Model margin even / odd (mV) | Model error (%) |
|---|---|---|---|---|---|
| As printed (instants from 3 ns, words from one word after the clock runs) | 1 / 136 | −96.9 | 55.8 / −82.5 | 99.1 / 101.1 | 222.5 |
| Instants from the receive clock's steady start | | 83.8 | 70.7 / 85.5 | 99.1 / 101.1 | 40.2 |
| Words from two words after the clock runs | 0 / 132 | | | | |

The receive clock skipped edges until 5.50 ns (5.38 ns in run 10 at normal loads), and each amplifier was clocked once inside the gap. The bench took those two edges as sampling instants, and the odd decision among them set the printed pulse, the odd margin and the one received error (`doc/failures/wire2-gap-instants.md`). After the gap, the input at every sampling instant had the sign of its sent bit.

With the gap left out, the pulse (83.8 mV) meets its limit, but the model still misses its own (40.2 %), because the even amplifier's input lies about 20 mV below the model's. The model leaves out the data coil's level while the driver is on, which is 21.5 mV below its reading at the even amplifier's phase and 12.5 mV above it at the odd one's (`doc/failures/wire2-driven-coil-level.md`). The same term at normal loads, read at the phases of run 11's codes, is +11.0 and −19.7 mV. The doubled loads add 83 ps to the delay line at code 0, so each amplifier takes the eye one UI later, the two swap phases, and the even amplifier now samples where the level is low.

The trained delay codes at ss_hot are 48 and 52 (room 15 and 11), and the trim codes 34 and 9. Their offsets in the model's table (12.4 and −11.4 mV) cancel the clock crosstalk at the chosen phases with the driver off. The delay line's largest step is 5.57 ps and its range 203.1 ps.

### Runs that placed the ss_hot findings

These scratch runs were made at ss_hot with doubled loads unless a row says otherwise, one at a time, in the run folder.

| Run | Figures | CPU s |
|---|---|---|
| The trial's lane deck with the data driver off (`en` low), 9 ns, amplifiers clocked | input at the even and odd instants 12.5 and −11.3 mV, against 13.3 and −11.1 mV of crosstalk in the model | not recorded (362 s of wall time) |
| The same with the amplifiers' clocks gated (`gate` high) | 12.5 and −11.3 mV, with no amplifier clock edge | not recorded |
| The model's block runs at normal loads (`wire_sa` and `wire_dly` at 1) | even line 201.8 to 451.2 ps against 285.0 to 490.1 ps at doubled loads, phases of run 11's codes 14.4 and 142.1 ps against 143.6 and 14.2 ps | 291 (304 s of wall time) |
| `delay_sweep` of the lane bench alone at tt, before the trial | 4.76 ps largest step, 1.41 ps smallest, 186.0 ps range, the same as in the trial | 105 |

