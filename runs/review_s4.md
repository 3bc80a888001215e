# Supply drift of the sampling phase

Second review case S4 holds that the sampling phase, trained once, drifts out of the error-free
window when the supply moves after training. The shortest run that shows it is the receive clock
path's delay at two supplies with everything else held.

Run: the lane bench's delay table (`delay_table` in `benches/lane.py`, `dly_line` with
`rx_clkbuf` as its load), TT models at 25 °C, vdd 0.665 V and 0.735 V, schematic, 91 CPU s for
both.

| Code | 0.665 V (ps) | 0.735 V (ps) | Shift (ps) |
|---|---|---|---|
| 0 | 150.1 | 134.7 | 15.4 |
| 32 | 266.9 | 242.2 | 24.7 |
| 63 | 370.0 | 340.1 | 29.9 |

The clock amplifier adds 25.7 ps at tt and 40.1 ps at ss_cold (runs/rxclk.md), so the whole
receive clock path moves by about 27 to 32 ps over the supply range at a middle code, while
the data reaches the amplifiers with no matching delay. The isolated pulse of the lane at tt
stays above half its 167 mV peak for 26 ps (one-bit run of run 5 in runs/lane.md, pulse
response taken as half the step over the waveform 2 UI earlier), so a drift of 30 ps after
training moves the sample off the pulse. The case holds. No fix is built yet: the
train-at-one-extreme, test-at-the-other runs and the tracking or matched delay stand in the
pending list.
