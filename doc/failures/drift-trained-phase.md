# Sampling phase lost after a supply and temperature change

The logic trains both delay codes once after reset. Trained on the model at tt_low_hot
(0.665 V, 105 °C) and run at tt_high_cold (0.735 V, 0 °C) on the codes it found (17 / 19), the
model made 495,934 errors in 10⁶ bits, and both amplifiers' margins fell to −38 mV. Every one of
the six crossing runs of `make drift` failed in the same way, in both directions and for every
process (`runs/drift.md`, model on block runs of the schematics). The transistor lane at ss_hot,
on the codes trained on the model at ss_high_cold, made 62 errors in 133 compared bits, with
margins of −5.4 and −92.0 mV (schematic).

## Cause

The sampling instant sat within 6 ps of its pulse peak at the training corner and moved 39 to
80 ps at the other end of the range, against a pulse about 26 ps wide at half height. Split into
its parts on the block runs of the crossing from tt_low_hot to tt_high_cold, the even amplifier's
instant moved as follows.

| Part | Move (ps) |
|---|---|
| `ck_rx` after `ck4_in` (transmit clock path, coils, clock amplifier) | −16.4 |
| Delay line at code 17 | −33.9 |
| Receive buffer to `ck_e` | −9.0 |
| Aperture centroid | −0.2 |
| Data pulse peak, sign turned | +16.3 |
| Sampling instant against the pulse peak | −43.1 |

The transmit side and the clock amplifier move the clock's arrival by about as much as the data
pulse moves, so they cancel. The delay line and the receive buffers, about 270 ps of CMOS delay
with nothing to match them on the data side, move by 43 ps at tt and by 65 to 76 ps at ss.

## Fix

The receiver now tracks the drift with a replica ring of the delay line's and buffers' cells
(`cells/ring_osc.sch`). `putik_rx` counts it over 256 word clocks at training and about every
1.1 µs after, in data and in idle, and steps both delay codes by one whenever the count leaves a
dead band of half the count change of one code. The word clock comes from the transmit die, so
the count window does not drift with the receive die. With the tracker, the crossing from
tt_low_hot to tt_high_cold held codes 31 / 33 at the far end, where the model's own best even
code is 30, and both the tt and the ff pairs ran their drift case and their long run at the far
end without an error.

The ss pair still fails with the tracker. At ss_hot, trained at ss_high_cold, the tracker held
codes 32 / 34 where the best even code is 29, and the long run there made 4,367 errors in 10⁶
bits. With the ring cell's own periods it held 31 / 33 and the long run was clean, but the drift
case took one wrong bit half way through the drift. The code at which the ring matches its
training count falls one to two codes short of the best code, because the clock's arrival moves
3.5 ps more than the data pulse at ss and the logic trains to the centre of its error-free run,
one code from the best margin. The ss_hot eye
falls from 98 mV to 52 mV within three codes on that side. This part stays open. The runs are in
`runs/drift.md`.
