# Receive data path runs

Every figure below comes from the schematics of `rx_bias`, `sa_strongarm`, `trim_dac6` and `sr_latch` (their xschem netlists in `build/cells/`) simulated in ngspice with the ASAP7 models. None comes from a layout or from the model. The benches were run outside `signoff` from the project root, one corner at a time, with the headers that `putik/spice.py` writes. CPU seconds are those of the ngspice children as each bench reports them.

## Bench `sa_offset`

`python3 benches/sa_offset.py --corner C`, 24 seeds (1 to 24), with mismatch on every transistor of `sa_strongarm` (seed) and `trim_dac6` (seed + 1000). The DAC step and range come from the same run on the cells without mismatch.

| Corner | raw_max_mv | trimmed_max_mv | samples | dac_step_mv | dac_range_mv | CPU s |
|---|---|---|---|---|---|---|
| tt | 42.578 | 2.031 | 24 | 2.038 | 62.197 | 112.0 |
| ss_cold | 48.047 | 1.719 | 24 | 1.983 | 59.600 | 117.9 |
| ff_hot | 35.547 | 2.031 | 24 | 2.065 | 62.158 | 111.3 |

The trimmed offset is resolved to 0.31 mV and the raw offset to 0.78 mV. The SAR keeps the largest magnitude that does not cross zero, so the residual is below one step rather than half a step. The step over the three corners drifts by 4.1 %, against the 3.3 % that a 2 mV step at the strongest corner and a 60 mV range at the weakest would allow, so the step at ff_hot is 3 % above its target and the range at ss_cold 0.7 % below its target.

## Latch loads alike on both outputs

In the receive slice each SR latch drove the deserialiser's input pass gate from `q` and nothing from `q_n`, while the offset bench loaded both with an nfin=2 inverter. The slice is what the silicon has, and an unequal latch load gives the amplifier a history offset (`doc/failures/rx-latch-load-history.md`), so the circuit was changed and the bench follows it. `spice/putik_rx.spice` now gives `qe_n` and `qo_n` 1 fF of wire and a dummy made of the same nfin=1 pass-gate devices as the deserialiser's input, held off, which is how the deserialiser's input looks while its master holds during a decision. `benches/sa_offset.py` (and with it `benches/aperture.py`) loads `q` and `q_n` with 1 fF and that same pair of devices.

| Corner | raw_max_mv | trimmed_max_mv | samples | dac_step_mv | dac_range_mv | CPU s |
|---|---|---|---|---|---|---|
| tt | 42.578 | 2.031 | 24 | 2.038 | 62.197 | 104.2 |

The figures are those of the earlier bench to the last digit, because each threshold comes from single decisions out of reset, which leave the latch no earlier decision to remember. The history offset itself was not measured again, and the other corners were not rerun.

## Bench `aperture`

`python3 benches/aperture.py --corner C`. The amplifier runs at DAC code 32 (sign 1, magnitude 0) with its SR latch and an inverter standing in for the deserialiser input. Its DC input sits 1 mV below the threshold, and a 5 ps differential pulse is swept from -10 to +20 ps in 1.25 ps steps, with the amplitude that flips the decision bisected 8 times on a log scale. The delays are referred to the pulse's centroid and the clock's 50 % crossing, both taken at the amplifier's own pins. The resolve time is the clock's 50 % crossing to the falling output's 50 % crossing with 5 mV of input, the slower of the two signs.

| Corner | aperture_centroid_ps | aperture_width_ps (central 80 %) | resolve_ps | Weights over DC input | CPU s |
|---|---|---|---|---|---|
| tt | 2.07 | 5.80 | 20.53 | 0.804 | 50.3 |
| ss_cold | 3.75 | 7.08 | 27.33 | 0.787 | 53.0 |
| ff_hot | 0.95 | 5.41 | 17.03 | 0.798 | 50.1 |

About a fifth of the DC input acts outside the swept pulse, through the tail node that charges from the inputs during precharge, so the weights sum to about 0.8 before they are normalised.

### Aperture with the receive clock edge

The amplifier is now clocked through `rx_clkbuf`, as in the slice: the bench clock (15 ps edges through 1 kohm) drives both inputs of `rx_clkbuf` with `gate` low, and `ck_e` drives the amplifier's `ck` with the 3 fF spine. The first clock edge only sets the gate's retime flops, so the amplifier is measured on the second, and the pulse sweep is centred on the clock's 50 % crossing at the amplifier's pin. The latch is read 205 ps after the measured source edge, after the amplifier has reset. The deck sets `rshunt=1e9`, as the gate bench does, for the operating point of the buffers' flops. `python3 benches/aperture.py --corner C` runs it, and these runs were made through the same functions from the scratch folder.

| Corner | Clock at the pin after the source (ps) | Clock rise, 20 to 80 % (ps) | aperture_centroid_ps | aperture_width_ps | resolve_ps | Weights over DC input | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 47.3 | 13.0 | 2.53 | 6.09 | 20.64 | 0.807 | 525.3 |
| ss_hot | 68.4 | 21.4 | 3.36 | 8.93 | 30.37 | 0.795 | 495.0 |

Against the 9.3 ps edge of the bench source, the slower edge moves the centroid at tt from 2.07 ps to 2.53 ps and widens the aperture from 5.80 ps to 6.09 ps. The latch loads changed in the same runs, so no run separates the two causes. At ss_hot the edge at the pin is 21.4 ps, and the aperture is 8.93 ps wide around a centroid of 3.36 ps. The earlier bench was not run at ss_hot, so there is no figure there to compare. The run costs ten times the CPU time of the earlier bench, because every transient now starts one clock period earlier and carries the buffers. The other corners (ss_cold, ff_cold, ff_hot) were not run.

### Aperture through a copy of the even clock path

The bench above costs about 500 CPU seconds, most of it in `rx_clkbuf`'s divider and retime flops, and the model's block runs pay it at every corner. The amplifier is now clocked through a copy of `rx_clkbuf`'s even path alone (input inverter, the gating NAND held open, four inverters and the `ck_e` driver, with the divider's first inverter and the capture clock's NAND as the loads they see in the cell), so the first clock edge is measured and the latch is read 150 ps after the source edge. The edge at the amplifier's pin is the same to the tenth of a picosecond.

| Corner | Clock at the pin after the source (ps) | Clock rise, 20 to 80 % (ps) | aperture_centroid_ps | aperture_width_ps | resolve_ps | CPU s |
|---|---|---|---|---|---|---|
| tt | 47.3 | 13.0 | 2.74 | 6.04 | 20.85 | 69.7 |
| ss_cold | 62.9 | 18.4 | 4.26 | 7.60 | 27.90 | 69.9 |

A run at ss_hot with the latch read at 205 ps gave 68.4 ps, 21.4 ps, a centroid of 3.51 ps and a width of 8.78 ps in 115.4 CPU seconds. The centroid at tt moves by 0.21 ps against the whole `rx_clkbuf`.

## Other runs

Resolve time with 5 mV of input, from `resolve_time` in `benches/aperture.py` on its own: 20.5 ps (tt), 27.3 ps (ss_cold), 29.6 ps (ss_hot), 15.2 ps (ff_cold) and 17.0 ps (ff_hot).

Input capacitance of one `inp` pin from an AC run at 1 GHz with `ck` held static: 0.12 fF in precharge and 0.36 fF after a decision at tt (0.12 and 0.31 fF at ss_cold, 0.13 and 0.42 fF at ff_hot).

At tt, one amplifier with its SR latch draws 10.9 µW at 4 GHz with a 50 mV input (2.7 fJ a decision). From static operating points `rx_bias` draws 16.3 µW and `trim_dac6` 7.9 to 8.3 µW, and vcm is 0.4667 V (two thirds of the supply). With two amplifiers, two DACs and one bias network the data receiver takes 6.8 fJ a bit at 8 Gb/s, before the deserialiser.

A transient of the generated coil channel with `rx_bias` at 500 ohm a side and 10.5 fF on each receive terminal, driven by a voltage pulse of one half UI through 30 ohm a side (a rough stand-in for `hbridge`), gave an isolated peak of 198 to 201 mV at tt, ss_cold and ff_hot. One UI after the peak the falling-current lobe still reads -32 to -49 mV, and two UI after it -4 to -6 mV. Damping of 300 or 1000 ohm a side moved the value one UI after the peak by less than 20 %, because that lobe comes from the decay of the transmit current rather than from the receive coil's ringing.

## Earlier attempt

The first cut had an slvt input pair and a DAC scaled for a 245-unit network. It is recorded here because the trim drift (7.7 %) made it miss the range target. The input pair is now lvt, and the DAC network has 305 units.

| Run | raw_max_mv | trimmed_max_mv | dac_step_mv | dac_range_mv | aperture_centroid_ps | aperture_width_ps | CPU s (offset, aperture) |
|---|---|---|---|---|---|---|---|
| tt | 37.109 | 2.031 | 1.933 | 57.060 | 1.58 | 5.41 | 105.3, 48.2 |
| ss_cold | 44.922 | 1.719 | 1.845 | 55.205 | 3.00 | 6.40 | 114.4, 49.8 |
| ff_hot | 34.766 | 1.719 | 1.995 | 59.365 | 0.55 | 5.19 | 108.5, 48.3 |

Failures met on the way are described in `doc/failures/rx-*.md`.
