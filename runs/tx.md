# Transmit path runs

Every figure below comes from the schematics of `tx_clkbuf`, `ser_4to1`, `pulse_gen` and `hbridge` (their xschem netlists in `build/cells/`) simulated in ngspice with the ASAP7 models. None comes from a layout or from the model. The runs were made outside `signoff`, one corner at a time, with the corner headers that `putik/spice.py` writes, a 1 ps time step and one thread. CPU seconds are those of the ngspice child of each run.

## Testbenches

The transmit-path testbench contains the four cells as they are connected in the lane: `tx_clkbuf` drives `ser_4to1`, `pulse_gen` and the `d` input of a clock `hbridge` (window tied high, segments `0011`), and `dout` and `win` drive a data `hbridge` at full strength (segments `1111`). The bridges drive the generated `coil_channel` (`build/coil_channel.spice`) through 0 V sources that sense the terminal current. Each receive terminal is loaded by 500 ohm to a 0.35 V common mode and 12 fF, each coil terminal by 10 fF and each net between blocks by 1 fF. The 4 GHz clock, `rst`, `txd[3:0]` and the enables come from sources with 15 ps edges through 1 kohm. The pulse generator has its own supply here, as in `spice/putik_tx.spice`, and its power is counted with the data bridge. `benches/tx.sp` is a short version of this testbench at `tt`.

The word sequence is `0000 0000 0100 0000 1000 0100 0010 0001` followed by four words of PRBS7 (bits 60 to 75 of the sequence from the all-ones seed), `txd0` first. The isolated pulse is half the difference between the receive voltage after the lone 1 (bit 9) and the voltage four UI earlier, where every bit is 0. The power is averaged over eight words (4 ns), starting at the first bit of word 4.

The serialiser testbench contains `tx_clkbuf` and `ser_4to1` only, with a transistor load of the bridge's `d` input on `dout` and an nfin=8 inverter on each clock phase. It measures the word timing with 32 `txd` transitions placed at different offsets from the `ck2_tx` edges, and the reset release with one run for each `rst` timing.

## Word timing and reset

The word `txd[3:0]` is taken on the rising edge of `ck2_tx`. The sampling point lies before that edge because `ck2_tx` is buffered from the internal clock, so `txd` must not change during a short window before the edge and may change at any time after it.

| Corner | ck2_tx rise after ck4_in rise (ps) | Rising txd, taken / not taken (ps) | Falling txd, taken / not taken (ps) | First bit on dout after ck2_tx rise (ps) | CPU s |
|---|---|---|---|---|---|
| tt | 83.0 | -35.1 / -30.6 | -39.6 / -37.4 | 204 | 68 |
| ss_hot | 114.4 | -44.6 / -35.6 | -51.4 / -42.3 | 185 | 69 |
| ff_cold | 64.8 | -29.2 / -22.4 | -33.7 / -26.9 | 215 | 62 |

Offsets are from the 50 % point of the `txd` source to the 50 % point of the `ck2_tx` rising edge, negative before it, in steps of 2.3 ps. "Taken" is the latest offset at which the edge took the new value, "not taken" the earliest at which it kept the old one. A rising `txd` is sampled 3 to 7 ps later than a falling one, because the master's p-type pass device closes on the internal `ck2` and the n-type one on its complement. The first bit is the 50 % point of `dout` as it enters `txd0` of the word, so `txd0` occupies `dout` from about 200 ps to 325 ps after the `ck2_tx` edge that took it. A separate run at `ss_hot` with three bits rising and one falling together, 32 ps before the `ck2_tx` edge, took the new value of one rising bit, so the boundary moves by a few picoseconds with the data pattern. A source that changes `txd` between 0 ps and 420 ps after a `ck2_tx` rising edge keeps about 20 ps of margin or more on both sides at these corners.

| Corner | rst fall after ck4_in rise (ps) | First ck2_tx rise after ck4_in rise (ps) | Edge | CPU s |
|---|---|---|---|---|
| tt | -60, -30, -15, 0 | 82.3 to 83.2 | same | 70 |
| tt | 15, 30, 60, 125, 200, 230 | 332.4 to 332.8 | next | 94 |
| ss_hot | -20, 0 | 113.4, 115.3 | same | 31 |
| ss_hot | 10, 20, 30, 45, 60, 230 | 363.4 to 364.1 | next | 98 |
| ff_cold | -30, -15, 0 | 64.4 to 64.8 | same | 44 |
| ff_cold | 10, 20, 30, 45, 230 | 314.4 to 314.7 | next | 77 |

The release boundary lies between 0 and 10 ps after the `ck4_in` rising edge at `ss_hot` and `ff_cold`, and between 0 and 15 ps at `tt`. Every run on either side of it gave a clean divider start. You should hold `rst` high for at least one `ck4` period and release it between 40 ps and 200 ps after a rising edge of `ck4_in`, so `ck2_tx` and `tx_word_clk` first rise after the next rising edge of `ck4_in`.

`tx_word_clk` rises 26 ps after `ck2_tx` on the same `ck4` edge at `tt` (38 ps at `ss_hot`, 19 ps at `ff_cold`), on the first `ck2_tx` rising edge after reset and every fourth one after it.

## Transmit path at five corners

Runs of the transmit-path testbench with the final cells. Times are from the 50 % point of the `ck4_in` edge. The open margin is the time from `dout` settling (its last 50 % crossing) to `win` rising, and the close margin is the time from `win` falling to the next `dout` change, each the smallest over the run.

| Corner | Order | ck4 delay (ps) | ck4 skew (ps) | ck2_tx (ps) | tx_word_clk (ps) | win rises (ps) | win width (ps) | Open margin (ps) | Close margin (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | yes | 27.3 | 1.4 | 81.9 | 107.7 | 59.8 to 63.5 | 48.0 to 51.5 | 21.6 | 48.0 |
| ss_cold | yes | 33.8 | 1.7 | 104.5 | 139.5 | 76.7 to 81.9 | 67.1 to 71.2 | 28.3 | 19.9 |
| ss_hot | yes | 36.3 | 1.6 | 113.1 | 151.3 | 81.8 to 89.2 | 73.4 to 78.7 | 30.2 | 8.6 |
| ff_cold | yes | 22.1 | 1.3 | 63.6 | 82.7 | 46.4 to 48.9 | 33.7 to 36.7 | 16.5 | 70.1 |
| ff_hot | yes | 23.7 | 1.2 | 69.0 | 90.0 | 50.2 to 53.2 | 36.9 to 40.2 | 18.0 | 64.5 |

The coil current is the data bridge's terminal current, which includes the current into the coil's own capacitance. The isolated pulse is taken at its peak, so it is an upper bound on the value at the amplifier's sampling instant. The smallest PRBS peak is the smallest first-lobe peak, times the bit's sign, over the PRBS words.

| Corner | Current sign | Terminal current peak (mA) | Isolated current peak (mA) | Isolated pulse (mV) | Its time (ps) | Trailing lobe (mV) | Smallest PRBS peak (mV) | Clock terminal current (mA) | Clock lobes (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | yes | 3.88 | 2.91 | 175 | 120 | -168 | 166 | 2.22 | 226 / -244 |
| ss_cold | yes | 2.99 | 2.79 | 145 | 150 | -164 | 138 | 1.65 | 206 / -215 |
| ss_hot | yes | 2.69 | 2.55 | 123 | 160 | -141 | 112 | 1.49 | 191 / -198 |
| ff_cold | yes | 4.32 | 3.26 | 206 | 95 | -159 | 194 | 3.05 | 263 / -291 |
| ff_hot | yes | 4.23 | 3.00 | 195 | 102 | -158 | 185 | 2.77 | 249 / -276 |

| Corner | vdd_drv, data bridge (uW) | pulse_gen (uW) | Data path (pJ/bit) | vdd_ckdrv, 2 segments (uW, pJ/bit) | vdd_ser (uW) | vdd_txck (uW) | Serialiser and clocks (pJ/bit) | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 800 | 29 | 0.104 | 1052, 0.132 | 17.0 | 18.2 | 0.0044 | 491 |
| ss_cold | 914 | 26 | 0.117 | 751, 0.094 | 15.3 | 15.6 | 0.0039 | 484 |
| ss_hot | 922 | 27 | 0.119 | 692, 0.086 | 16.3 | 16.4 | 0.0041 | 454 |
| ff_cold | 703 | 32 | 0.092 | 1488, 0.186 | 19.0 | 21.4 | 0.0050 | 561 |
| ff_hot | 731 | 33 | 0.095 | 1391, 0.174 | 20.5 | 22.8 | 0.0054 | 544 |

The energy per bit is the power divided by 8 Gb/s. Against the budget at `tt`, the data bridge with the pulse generator uses 0.104 of 0.25 pJ/bit, the clock bridge at two segments 0.132 of 0.35, and the serialiser with the transmit clock buffers 0.0044 of 0.12.

`ngspice -b benches/tx.sp` from the project root (`tt`, six words) gave a window from 60.3 ps to 111.1 ps after the `ck4_in` edge, a data terminal current of 3.17 mA and -3.88 mA at its extremes, receive lobes of 184 mV and -191 mV, and 837 uW on `vdd_drv` (bridge and pulse generator), 1052 uW on `vdd_ckdrv`, 16.8 uW on `vdd_ser` and 18.2 uW on `vdd_txck`. It took 173 CPU s.

## Windows on one edge direction

Each window of `pulse_gen` now opens and closes on the rising edge of one clock phase: the even window (after a rising `ck4_in` edge) on `ck4`, the odd one on `ck4_b`. A window opens at the second inverter of its chain and closes at the thirteenth, and the two windows join in a NAND of NANDs whose output pull-down is split into two stacks in opposite order. The phase splitter `tx_clkbuf` was resized with it (input inverter pull-up nfin=4 over pull-down nfin=3, `ck4_b` pull-up nfin=5), because its `ck4_b` rose up to 7 ps late (`doc/failures/tx-window-phase-skew.md`).

These runs use the transient of `benches/tx.sp` (six words, 4.5 ns, 1 ps step) with the corner header that `putik/spice.py` writes and the waveforms of `ck4_in`, `win`, `dout`, `ck4` and `ck4_b` written out. They were run from the scratch folder with a short script that reads the waveforms. Times are from the 50 % point of the `ck4_in` edge before the window, over the 25 or 26 windows after 1.3 ns. The spacing is from one window's opening to the next one's, and the open and close margins are defined as in the table above.

| Corner | Even to odd (ps) | Odd to even (ps) | Even opens (ps) | Odd opens (ps) | Width (ps) | Open margin, even / odd (ps) | Close margin, even / odd (ps) | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 123.95 to 124.92 | 125.14 to 126.08 | 51.9 to 52.4 | 51.2 to 52.1 | 50.0 | 21.3 / 18.5 | 52.6 / 54.3 | 243.0 |
| ss_hot | 124.64 to 125.94 | 124.10 to 125.51 | 71.1 to 71.8 | 71.1 to 72.4 | 75.8 to 76.0 | 29.3 / 25.6 | 19.1 / 19.5 | 242.5 |
| ff_cold | 123.69 to 124.52 | 125.53 to 126.32 | 40.7 to 41.1 | 39.7 to 40.5 | 35.2 | 16.3 / 14.3 | 72.2 / 74.2 | 244.4 |
| ss_cold | 124.21 to 125.27 | 124.80 to 125.90 | 66.2 to 66.8 | 65.8 to 66.8 | 69.5 to 69.7 | 27.2 / 23.9 | 27.1 / 28.4 | 294.9 |
| ff_hot | 123.67 to 124.65 | 125.41 to 126.35 | 44.0 to 44.5 | 43.0 to 43.9 | 38.5 | 17.8 / 15.6 | 67.5 / 69.4 | 287.8 |

The spacing lies within 1.35 ps of 125 ps at all five corners (skew -0.5 ps at tt, +0.3 ps at ss_hot, -0.8 ps at ff_cold, -0.2 ps at ss_cold and -0.8 ps at ff_hot), and the spacing of the window centres within 0.1 ps of the spacing of the openings. Both margins stay positive, the smallest being 14.3 ps before an odd window opens at ff_cold and 19.1 ps after an even one closes at ss_hot.

| Corner | Data terminal current (mA) | Receive voltage (mV) | vdd_drv (uW) | vdd_ckdrv (uW) | vdd_ser (uW) | vdd_txck (uW) |
|---|---|---|---|---|---|---|
| tt | 3.20 / -3.85 | 183.7 / -191.1 | 844 | 1051 | 16.8 | 17.4 |
| ss_hot | 2.68 / -2.63 | 141.1 / -140.8 | 951 | 688 | 16.1 | 15.5 |
| ff_cold | 4.00 / -4.32 | 209.3 / -227.0 | 756 | 1489 | 18.6 | 20.4 |
| ss_cold | 2.99 / -2.92 | 167.2 / -162.3 | 951 | 748 | 15.1 | 15.0 |
| ff_hot | 3.56 / -4.11 | 196.5 / -213.6 | 778 | 1391 | 20.2 | 21.4 |

From the same waveforms, `ck4` rises 21.1 ps (tt), 27.2 ps (ss_hot), 17.4 ps (ff_cold), 25.7 ps (ss_cold) and 18.4 ps (ff_hot) after a rising `ck4_in` edge, and `ck4_b` 20.7, 27.8, 16.7, 25.7 and 17.8 ps after a falling one. The stronger input inverter made `ck4` about 4 to 6 ps earlier than in the tables above, so the word timing and reset tables, which were not rerun, lean late by that much.

At tt these match the earlier `benches/tx.sp` run to within 1 % in the terminal current, the receive lobes and the power of both bridges and the serialiser, while `vdd_txck` fell from 18.2 to 17.4 uW. `benches/tx.sp` now also measures the odd window's opening and the spacing of the two openings. Its run at tt with these cells (from the scratch folder, 300.3 CPU s) gave `win_open` 52.1 ps, `win_close` 102.1 ps, `win_odd_open` 51.3 ps and `win_spacing` 124.2 ps, with the same currents, lobes and powers as the tt row above. The eight-word testbench of the tables above (isolated pulse, PRBS words) was not rerun with these cells.

### Sizing runs

Each run is the same transient cut to 2.6 ns (10 windows), on the new `pulse_gen`, with `tx_clkbuf` changed as listed. The skew is the odd window's opening after its `ck4_in` edge less the even one's, each taken at the middle of its range.

| tx_clkbuf | Corner | Even to odd (ps) | Odd to even (ps) | Skew (ps) | CPU s |
|---|---|---|---|---|---|
| as before (4.5 ns run) | tt | 127.23 to 128.09 | 122.00 to 122.78 | +2.7 | 264.6 |
| as before (4.5 ns run) | ss_hot | 131.06 to 132.25 | 117.84 to 119.02 | +6.7 | 306.3 |
| input pull-up nfin=3 | tt | 121.16 to 121.95 | 128.36 to 128.84 | -3.4 | 125.1 |
| input pull-up nfin=3 | ss_hot | 121.17 to 122.36 | 127.84 to 128.89 | -3.3 | 134.3 |
| input pull-up nfin=3, ck_x_b pull-down nfin=1 | tt | 126.62 to 127.58 | 122.49 to 123.47 | +2.1 | 142.6 |
| input pull-up nfin=3, ck_x_b pull-down nfin=1 | ss_hot | 129.32 to 130.58 | 119.56 to 120.91 | +4.8 | 128.7 |
| input pull-up nfin=3, ck4_b pull-up nfin=5 | tt | 122.06 to 122.98 | 127.34 to 127.96 | -2.5 | 118.3 |
| input pull-up nfin=3, ck4_b pull-up nfin=4 | tt | 123.40 to 124.52 | 125.82 to 126.66 | -1.1 | 120.9 |
| input pull-up nfin=3, ck4_b pull-up nfin=4 | ss_hot | 124.96 to 126.49 | 123.72 to 125.29 | +0.6 | 124.3 |
| input pull-up nfin=3, ck4_b pull-up nfin=4 | ff_cold | 122.84 to 123.83 | 126.23 to 127.17 | -1.7 | 123.1 |
| as the line above, ck4 pull-up nfin=7 | ff_cold | 123.54 to 124.48 | 125.57 to 126.46 | -1.0 | 126.6 |
| as the line above, ck4 pull-up nfin=7 | ss_hot | 126.54 to 127.99 | 122.22 to 123.71 | +2.2 | 124.1 |
| input nfin=4 over nfin=3, ck4_b pull-up nfin=5 (chosen) | ff_cold | 123.69 to 124.52 | 125.53 to 126.30 | -0.9 | 148.0 |
| input nfin=4 over nfin=3, ck4_b pull-up nfin=5 (chosen) | ss_hot | 124.64 to 125.94 | 124.26 to 125.51 | +0.2 | 132.6 |

With the earlier `tx_clkbuf`, `ck4` rose 25.2 ps (tt) and 32.2 ps (ss_hot) after a rising `ck4_in` edge, and `ck4_b` 28.4 ps and 39.2 ps after a falling one, read from the first two runs' waveforms.

## Gate drivers and the width of the received pulse

The received data pulse is about M di/dt of the coil current, so its width follows the speed of the switch edges. At ss_cold the worst-pattern eye of the odd amplifier was only 39.9 ps wide, and the stretch estimate read 10^−10.26 against 10^−12, while the margins were near 100 mV against 2.2 mV rms of amplifier noise. The gate drivers of every `hbridge` segment were therefore cut from nfin=4/6 (pull-down / pull-up) to nfin=1/2, which slows the switch edges and trades pulse height for width. The clock bridge is the same cell, so its edges are slowed as well. Its lobe at the clock amplifier grew from 241 to 248 mV at ss_cold and `ck_rx` rose 1.6 ps later.

Every row below is `python3 benches/model.py --corner C --cells CELLS --dir FOLDER` on the netlists that `make cells` wrote for that trial, 10⁶ bits, one thread, two runs at once. Model on block runs of the schematics. The baseline is commit 405e59b. The peak is the lone bit's response in the link block run, and its width is taken at half the peak. The eye is each amplifier's worst-pattern eye about its trained instant, without noise or jitter.

| Trial | Change | Peak even (mV) | Width at half (ps) | Eye even (ps) | Eye odd (ps) | ber_log10 (even / odd) | pulse_min (mV) | Margin even / odd (mV) | errors | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | none | 131.5 | 27.0 | −22.9 to +25.2 | −22.7 to +17.2 | −10.26 (−16.81 / −9.96) | 102.9 | 97.5 / 112.0 | 0 | 289 |
| A | gate drivers nfin=2/3 | 120.7 | 29.0 | −25.2 to +23.5 | −21.4 to +22.9 | −15.06 (−16.94 / −14.76) | 101.1 | 86.2 / 105.7 | 0 | 287 |
| B | gate drivers nfin=1/2 (kept) | 102.0 | 34.0 | −23.2 to +26.2 | −21.2 to +27.6 | −14.85 (−17.00 / −14.55) | 97.0 | 84.9 / 92.9 | 0 | 266 |
| C | pull-downs only, nfin=2/6 (slower turn-on) | 123.9 | 28.0 | −22.0 to +25.3 | −19.4 to +25.3 | −12.81 (−15.83 / −12.51) | 114.7 | 101.2 / 109.6 | 0 | 246 |
| D | pull-ups only, nfin=4/3 (slower turn-off) | 131.5 | 27.0 | −22.7 to +27.6 | −22.7 to +18.4 | −11.36 (−16.32 / −11.06) | 99.8 | 96.5 / 108.0 | 0 | 286 |
| E | window 13 stages in place of 11 | 138.6 | 25.5 | −20.6 to +27.8 | −23.8 to +20.9 | −13.87 (−13.81 / −13.94) | 129.8 | 122.8 / 120.7 | 0 | 293 |
| F | B and E together | 93.8 | 37.5 | −21.3 to +30.8 | −31.3 to +28.8 | −14.75 (−14.48 / −15.60) | 72.6 | 67.0 / 79.2 | 0 | 240 |

The estimate at the trained codes moves by several decades with the delay code, so the eye width judges the change better than the estimate does. Taken from the same block runs at each delay code, the odd amplifier's best estimate at ss_cold is 10^−11.70 on the baseline, 10^−14.76 with A and 10^−18.27 with B. With B its codes one step to either side still give 10^−11.05 and 10^−18.27, against 10^−11.70 and 10^−7.20 on the baseline. The turn-on edge carries most of the gain (C against D). The longer window (E) raises the peak and moves the trailing lobe later, where it costs the next bit less, but leaves the positive lobe no wider at half height. Its window closes two stages later, while the close margin at ss_hot was 19.1 ps with 11 stages. The transmit-path testbench was not run on it, so it was not kept.

Trials A and B at the other corners, each against its own baseline run:

| Corner | Cells | Peak even (mV) | Width at half (ps) | Eye even (ps) | Eye odd (ps) | ber_log10 (even / odd) | pulse_min (mV) | Margin even / odd (mV) | dly e / o | errors | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | baseline | 169.0 | 24.0 | −23.6 to +19.1 | −23.3 to +21.7 | −20.29 (−19.98 / −25.25) | 124.9 | 119.0 / 149.0 | 34 / 32 | 0 | 252 |
| tt | A | 156.8 | 26.0 | −23.7 to +20.5 | −24.0 to +23.5 | −23.23 (−22.93 / −28.66) | 125.8 | 119.0 / 140.8 | 34 / 32 | 0 | 256 |
| tt | B | 131.9 | 30.0 | −21.2 to +21.6 | −24.4 to +22.7 | −24.19 (−23.90 / −25.67) | 117.1 | 110.2 / 120.3 | 34 / 33 | 0 | 274 |
| ss_hot | baseline | 116.4 | 27.5 | −20.1 to +22.2 | −19.6 to +28.0 | −12.80 (−12.80 / −12.79) | 102.1 | 95.5 / 89.8 | 42 / 41 | 0 | 255 |
| ss_hot | A | 103.9 | 30.5 | −19.9 to +28.3 | −23.5 to +27.8 | −12.36 (−12.06 / −17.29) | 86.1 | 86.6 / 73.8 | 42 / 42 | 0 | 239 |
| ss_hot | B | 82.3 | 38.0 | −20.7 to +30.4 | −24.2 to +29.7 | −14.03 (−13.73 / −17.72) | 70.8 | 70.1 / 62.7 | 44 / 43 | 0 | 253 |
| ff_cold | baseline | 192.3 | 24.0 | −14.8 to +21.6 | −13.5 to +22.8 | −15.25 (−17.51 / −14.95) | 159.7 | 168.0 / 160.8 | 45 / 44 | 0 | 266 |
| ff_cold | A | 184.2 | 24.0 | −14.9 to +22.0 | −15.5 to +20.6 | −17.98 (−17.70 / −19.10) | 155.7 | 156.4 / 158.2 | 45 / 45 | 0 | 266 |
| ff_cold | B | 169.1 | 22.5 | −15.8 to +19.0 | −13.4 to +20.2 | −14.93 (−19.03 / −14.63) | 118.9 | 132.7 / 122.5 | 46 / 45 | 0 | 288 |

At ff_cold the window is only about 35 ps wide, and the slower turn-on moves the positive lobe about 6 ps later into the trailing lobe of the window's close, so B narrows the worst eye there from 36.2 to 33.6 ps. The estimate stays below 10^−12 at every corner run. A keeps more height and leaves ff_cold as it was, but gains less at the slow corners and reads 10^−12.36 at ss_hot, where its even amplifier trains one code early of its best (10^−16.51). B was kept because the slow corners set the timing limit. ff_hot was not run.

The pulse at the sampling instant falls most at ss_hot, to 70.8 mV in the model, and the lane's `pulse_at_sample` row needs 50 mV there. The lane was not run on B, so that row and `energy_per_bit` are not measured. Weaker gate drivers charge less of their own capacitance, but the slower switch gates can lengthen the time in which both switches of one bridge side conduct, and the clock bridge, which switches on every bit, carries the same change. The two bridges took 0.236 pJ/bit at tt in the transmit-path table above, so even a rise of half in both would keep the lane near 0.52 pJ/bit against the 1.2 pJ limit.

## The data bridge's enable

The model bench's block runs include a transistor run of the transmit slice (`model.blocks.run_enable`): `putik_tx` with `ck4_in` from the bench's 1 kohm source, `txd0` to `txd3` and `en` from kit flops (`DFFHQNx1_ASAP7_75t_R`, from the kit's transistor netlist) on `ck2_tx`, whose D inputs change half a period after each edge, into the channel with 10 fF on every coil terminal and the receive coils on `rx_bias`. Two quiet nibbles come first, then the last idle word (0x0E1B) with the enable high, a quiet word with it low and the first wake word (0xFFFF) with it high again, in 9.36 ns at a 3 ps step limit (run N11), with ngspice's own order of operating-point methods. The first nibble follows the flops' power-up state, so the 52 slots after it are judged. Each slot's current is read over one UI centred on the bridge's pulse, a delay after its window opens that the run finds as the one at which the current best agrees with the bits' signs (69 to 101 ps). A driven slot is missed when its current in its bit's direction stays under half the median driven slot's, and a quiet slot is driven when its current of either sign reaches that level. The lead is the count of wrong slots next to each switch of the enable, positive when early, and the model switches the bridge that many bits before the nibble that the enable comes with.

| Run | Commit or cells | Corner | Result | CPU s |
|---|---|---|---|---|
| N1 | 87db781, enable still static in the bridge | tt | Model bench: 5 driven bits missed (the last five of the idle word), 9 quiet bits driven (the last five of the quiet word and the four judged run-in bits), the enable 5 bits early both ways; 0 errors in 10⁶ model bits, trained codes 2 / 4 / 34 / 34 as in run 24 | 312 |
| N2 | as N1 | tt | `benches/logic.py --only idle_phase` on N1's parameters (model with logic): 8 of 8 cases failed. In `idle_phase0` the receiver never slept through 9 idles and 427 words were wrong | 81 |
| N3 | first enable path, `ck2` buffers nfin=3 and nfin=3, 4 ps step | tt, ss_hot, ff_cold | tt read no wrong slot. At ss_hot the slot read from its window's opening took the previous bit's pulse, which peaks about 100 ps after its window opens there, and the retiming flop missed the first wake nibble's word0 (setup). ff_cold stopped with a time step too small at 1.35 ns. The run went back to the 2 ps limit and the reading to the pulse's delay | 106, 104, 26 |
| N4 | as N3, 2 ps | ss_hot, ss_cold | No wrong slot. The word register's smallest setup into the retiming flops (`even_b` and `odd_b` settled to the `ck4` falling edge) is 19.5 ps at ss_hot, against 21.9 ps at ss_hot and 30.5 ps at ss_cold on the cells of run 24, because the enable flop loads `ck2` | 155, 151 |
| N5 | `ck2` buffers (first and second inverter) 4 / 4, 5 / 5, 3 / 4, 3 / 5, 4 / 5 | ss_hot | Setup 20.7, 20.2, 21.0, 21.7 and 21.4 ps; at ss_cold 29.5 (4 / 4) and 29.2 ps (5 / 5). 3 / 5 was kept | about 150 each |
| N6 | final cells | every corner | Model bench: 0 driven bits missed and 0 quiet bits driven of 52, leads 0 both ways, 132 to 140 CPU s for the enable run; trained codes equal to run 24's at every corner; 0 errors in 10⁶ model bits; `ber_log10` −19.28 (tt), −17.42 (ss_cold), −18.90 (ss_hot), −19.74 (ff_cold), −14.63 (ff_hot) | 387 to 397 a corner, five at once with other jobs |
| N7 | final cells, `benches/lane.py --corner ss_hot` | ss_hot | Lane (schematic): 0 errors in 131 bits, pulse 70.4 mV, margins 69.8 / 61.3 mV against the model's 71.3 / 63.6, `margin_error_pct` 3.7, 0.327 pJ/bit, trained codes 10 / 32 / 45 / 44 as in run 24 | 1,001, beside other jobs |
| N8 | final cells, `benches/logic.py --params` on N6's tt parameters | tt | 101 cases, 0 failed, `latency_words` 3.578, `idle_exit_words` 28.328, weak coupling flagged, 0 unknown outputs after reset (model with logic) | 1,311 |
| N10 | final cells with the planted fault on `pulse_gen`'s even window, `make check-model` | ss_hot | The even window closes so late that it runs into the odd one, so the enable run first failed to find four windows a nibble. It now reads each nibble's first window and the others a UI after it, reads 0 and 0 there, and the model bench then failed as the fault must: training stopped with status 0x80 (alignment time-out) and printed `model check failed` | about 420 |
| N11 | final cells, the enable run alone at 2, 3 and 4 ps with ngspice's own operating-point methods | every corner and ss with 0.735 V and 0 °C | At 2 ps every corner ran, where source stepping alone had failed at ss with 0.735 V and 0 °C in run 25 (`runs/ci.md`). At 3 ps every corner read 0 and 0 with leads of 0, and against 2 ps the window openings moved by 0.66 ps (ff_cold) and 0.49 ps (ss_hot), the slot peaks by 0.07 and 0.015 mA, the largest quiet slot read 0.511 against 0.460 mA and 0.165 against 0.167 mA. At 4 ps ff_cold stopped with a time step too small. The run keeps 3 ps | 111 to 115 at 3 ps, 150 to 164 at 2 ps, four at once |

The enable flop and its two latches and mux add 46 devices to `ser_4to1`. `dout_en` changes 6.5 ps after `dout` at ss_hot (run N4), at the start of the first bit of its nibble, and the window opens 22 to 25 ps after that.

The model takes whole bits: each driven bit as its lone-bit pulse and each undriven one as nothing. In run N9 (final cells, the enable run with the receive coil's voltage saved, tt and ss_hot, 155 and 147 CPU s) the input at each amplifier's aperture at the trained codes was read on the transistor run and in the model with the same bits and enables (a short script on the run's waveforms and the N6 parameters, schematic and model). On the driven bits, the last ones of the idle word and the first ones of the wake word among them, the two agree within 5.7 mV at tt and 3.3 mV at ss_hot. When the enable falls, the bridge's low switches open while the last bit's current still decays through them, and the first two quiet bits read up to 20.6 mV on transistors against 10.7 mV or less in the model, 25.6 mV apart at most. The receiver holds its clocks gated for its first two idle words and judges words from the sixth, so no judged decision sees them.

## Earlier attempts

These runs used earlier versions of `pulse_gen` (and of the final mux in `ser_4to1`). They are kept because each one moved the design.

| Run | Channel | Corner | Result | CPU s |
|---|---|---|---|---|
| Window 4 + 6 stacked inverters, gear method at 0.5 ps | stand-in | tt | Order right, window opens 96 ps after `ck4_in` and is 71 to 76 ps wide, too late and too wide | 691 |
| Window 2 + 5 stacked inverters | stand-in | tt, ss_cold | An odd width chain inverted the second tap, windows of 36 and 55 ps, current of the wrong sign at the start of some bits at `ss_cold` | 346, 336 |
| Window 3 + 5 stacked inverters | stand-in | tt, ss_cold | 62 to 64 ps wide at `tt` but 83 to 84 ps at `ss_cold`, still open when `dout` changes | 340, 333 |
| Window 7 + 12 inverters | stand-in | tt, ss_cold | Margins 36 and 23 ps at `tt`, close margin -15.5 ps at `ss_cold` | 356, 348 |
| Window 4 + 12 inverters | stand-in | tt, ss_cold | Close margin 2.2 ps at `ss_cold` | 314, 328 |
| Window 4 + 11 inverters, full word sequence | stand-in | tt, ss_cold | Margins 19.9 and 40.8 ps, isolated pulse 162 mV at `tt`; margins 25.7 and 10.3 ps, 137 mV at `ss_cold` | 442, 432 |
| Window 4 + 11 inverters | generated | tt, ss_cold | Isolated pulse 178 mV at `tt` and 136 mV at `ss_cold`, width 56 ps at `tt` | 484, 556 |
| Window 4 + 11 inverters | generated | ss_hot | Close margin -2.0 ps, window 85 to 87 ps wide, and two wrong bits because the testbench changed `txd` 31 ps before the `ck2_tx` edge | 523 |
| Window 4 + 11 inverters | generated | ff_cold | Open margin 15.2 ps, width 40 ps, isolated pulse 204 mV | 744 |

The stand-in channel is a lumped pair of 4 nH and 2 nH coils with k of 0.3, used before the generated channel existed.
