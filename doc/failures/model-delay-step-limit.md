# Model clock edges late from a coarse delay run

The link model places each amplifier's clock edge at the `ck_rx` arrival plus the delay line's
table entry plus the receive buffer's delay. The delay block run that fills the table and the
buffer delays stepped its transient at no more than 4 ps, while the lane steps at 2 ps. The
coarser steps made the line and the buffer about 4 ps slower, so the model put both clock
edges late against its pulses. Since the pulse loses a fifth of its height 7 ps from its peak,
the model overstated the even amplifier's margin. The first lane run at tt with the trained
codes (trim 4 / 4, delay 22 / 26) gave 105.7 mV (even) and 155.1 mV (odd) against the model's
148.8 and 145.1 mV, a `margin_error_pct` of 40.9.

## Cause

You can see the step limit in short runs at tt on the schematic, each with the lane's mismatch
samples and the codes 22 (even line) and 26 (odd line). The delay is taken from `ck_rx` to the
amplifier's clock pin (`ck_e` rising, `ck_o` rising).

| Run | `ck_rx` to `ck_e` (ps) | `ck_rx` to `ck_o` (ps) | CPU s |
|---|---|---|---|
| Model before the fix (delay run, 4 ps steps, codes switched on just before the edges) | 260.96 | 273.93 | 33.7 |
| Delay deck, codes and supplies held from the start, 4 ps steps | 259.94 | 272.90 | 23.7 |
| Delay deck, codes and supplies held from the start, 2 ps steps | 255.73 | 268.92 | 46.1 |
| Link deck with the whole receive slice, amplifiers clocked | 255.86 | 268.92 | 156.3 |

The step limit accounts for about 4 ps of the 5 ps. The remaining 1 ps comes from the table
being built from binary weights that were switched on a few hundred picoseconds before each
measured edge, whereas the lane holds its codes for the whole run. It was left in, as it lies
inside the 2 ps that the pulse's width allows.

The other suspects were ruled out by link runs at tt with the same codes.

| Link run | Pulse peaks even / odd (mV) | Pulse shift (ps) | `ck_rx` after `ck4_in` (ps) | CPU s |
|---|---|---|---|---|
| Block run as made for the model (amplifiers in precharge, clock amplifier into two bench loads) | 169.0 / 167.6 | 0 | 92.13 | 107.8 |
| Data bridge enabled from the start, clock amplifier supply held | 169.0 / 167.6 | 0.00 | 91.77 | 81.4 |
| Same, clock amplifier into both delay lines | 169.0 / 167.6 | 0.00 | 91.87 | 115.6 |
| Same, whole receive slice with both amplifiers clocked at 4 GHz | 169.3 / 167.3 | 0.00 | 91.87 | 156.3 |

Neither the amplifiers' evaluation load on the receive coil nor the enable switching moves the
pulse, and the clock amplifier's load moves `ck_rx` by 0.1 ps. A least-squares fit of the lane's
data-coil waveform to the model's pulses, superposed on the sent bits, is best with no shift in
time. The lane's amplifier edges come 5.1 ps (even) and 3.7 ps (odd) before the model's.

Times on the model's axis run from a `ck4_in` crossing, which lies 7.5 ps (half the source
edge) after the start of the source period. If you compare lane edges with model edges modulo
the period, subtract that offset first, or the lane seems 7.5 ps late.

## Fix

The delay block run now steps at 2 ps like the lane, which costs 45 CPU s at tt instead of
34 CPU s. A test checks that the link and delay runs step at the lane's limit. The model now
puts the edges for codes 22 / 26 within 1.1 ps (even) and 0.3 ps (odd) of the receive slice's.

| Lane run at tt | Trained dly e / o | pulse_min (mV) | Margin even / odd, lane (mV) | Margin even / odd, model (mV) | margin_error_pct |
|---|---|---|---|---|---|
| Before the fix | 22 / 26 | 103.7 | 105.7 / 155.1 | 148.8 / 145.1 | 40.9 |
| After the fix | 24 / 27 | 143.8 | 151.3 / 142.1 | 153.1 / 148.9 | 4.8 |
