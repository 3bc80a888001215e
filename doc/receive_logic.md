# Receive and transmit logic

The logic (`putik_tx` on the logic die, `putik_rx` on the SRAM die) is not written yet. This page
holds the rules that it must follow, taken from the reviews of the plan, so that they are in place
when it is written. Each rule has a row in `signoff/pending` until the logic and its cocotb bench
show it.

## Clocks and word delivery

`putik_tx` runs on `tx_word_clk`, which the serialiser divides from the 4 GHz clock, so the
transmit side has no clock crossing.

Received words must be delivered to the user on the receive word clock (`ck2_rx`/4), which is
locked to the transmitter. `clk_local` runs the sequencer, the time-outs and the status register
only. A FIFO between the receive word clock and `clk_local` would slip one word every 20 µs at a
100 ppm difference, because the two clocks share no reference. If a user must take words on
`clk_local`, that clock must be derived from the transmitter's reference, and the FIFO gap must be
sized for a stated phase wander.

## Bring-up

| Step | Window (word clocks) | Receiver |
|---|---|---|
| Quiet | 512 | Trims both amplifiers at mid delay code, then offsets both by about 20 mV of the same sign through the trim codes, so that the quiet channel reads constant |
| PRBS7 | 4096 | Marks the start by decisions of the other sign, trying delay codes across one UI, then sweeps all 64 codes against the checker and takes the centre of the longest error-free run with a failing code at each end |
| Quiet | 256 | Trims both amplifiers again at the chosen code |
| Alignment | 64 | Slips the nibble counter and shifts 0 to 3 bits |

A rise in transition density cannot mark the start of PRBS7: trim residuals of opposite sign
make a quiet channel read 1010, which has a higher density than PRBS7.

## Idle

Each die has its own idle input. The receiver must be ungated a stated number of words before
the transmitter resumes. On idle exit the transmitter sends a short start marker, and the
receiver holds a receive-valid output low until the marker arrives, so stale decisions never
reach the user as data.

## Sampling phase in data mode

The receive clock path delays the clock by about 300 ps, and that delay moves by about 30 ps over
the supply range (`runs/review_s4.md`, schematic). The phase trained at one supply and temperature must
hold at the other, so the logic needs phase tracking in data mode, or the data path a matched
delay. Runs that train at one extreme and test at the other, for each process, must show it.
