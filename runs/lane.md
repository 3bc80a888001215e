# Lane runs

Every figure below comes from the whole transistor lane (schematics of every leaf cell, the
generated coil channel) in ngspice with the ASAP7 models, run as `python3 benches/lane.py
--corner C` outside signoff unless a row says otherwise. CPU seconds are those of the bench and
its ngspice children. None comes from a layout or from the model.

## Attempts

| Run | Corner | Change against the run before | errors / bits | pulse_min_mv | margins even / odd (mV) | energy pJ/bit | CPU s | Outcome |
|---|---|---|---|---|---|---|---|---|
| 1 | tt | first deck | none | | | | 245 | stopped at the delay table: the table's repeated transients failed at the initial time point (doc/failures/lane-delay-table-reruns.md) |
| 2 | tt | delay table in one stepped transient | none | | | | 215 | stopped: the deck had no receive slice (doc/failures/lane-missing-receive-slice.md) |
| 3 | tt | receive slice instantiated | none | | | | 215 | stopped: singular operating point (doc/failures/lane-singular-operating-point.md) |
| 4 | tt | `rshunt=1e12`, 48 words, SPARSE solver | 0 / 188 | 51.8 | 42.9 / 147.6 | 0.371 | 1335 | met; the even amplifier sampled 15 ps after the peak (doc/failures/lane-even-odd-placement.md) |
| 5 | tt | placement on both amplifiers, KLU solver, 42 words | 0 / 163 | 125.3 | 120.5 / 142.7 | 0.377 | 872 | met, delay code 58 |
| 5 | ss_cold | same | none | | | | 372 | stopped: the receive clock never ran, because `clk_hyst_amp` with its mismatch sample (seed 103) stuck low after one edge; the nominal cell toggled on every lobe (12 edges in 3 ns) |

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
