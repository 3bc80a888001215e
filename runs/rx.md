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

## Trim DAC over corners (review R10)

The plan's Budgets section asks for a trim step of 2 mV or less at the strongest corner and a range of ±60 mV or more at the weakest. In run 11 the step was 2.065 mV at ff_hot and the range 59.6 mV at ss_cold, so the weakest range over the strongest step was 28.86 against the 30 that both targets need. Three changes to `trim_dac6` were tried, each with one `sa_offset` run at ff_hot and one at ss_cold. Every figure comes from ngspice on the schematics, and nothing is extracted.

The bench has no option for its run folder, so each attempt ran as `python3 benches/sa_offset.py --corner C` from the worktree's root, and its folder `build/sa_offset/C` was moved to `build/helpers/dac/C_attemptN` right after the run.

### Attempts

| Attempt | Change to `trim_dac6` |
|---|---|
| 1 | Bit drivers sized with their legs (nfin 1, 1, 2, 4, 8 from bit 0 to bit 4, each of the four devices of a bit) |
| 2 | Attempt 1 with 100 kΩ between the sign switches and each of `tp` and `tn` (`ROUTP`, `ROUTN`) |
| 3 | Attempt 2 with the legs split unevenly, 8333.3k / 2^k on `trim_low` and 7692.3k / 2^k on `trim_high` (`trim_low` takes 0.96 of the move and `trim_high` 1.04), and `RLTOP` and `RHBOT` set for two thirds of the supply at code 0 |

| Run | Corner | dac_step_mv | dac_range_mv | trimmed_max_mv | raw_max_mv | CPU s |
|---|---|---|---|---|---|---|
| Run 11 | ff_hot | 2.065 | 62.158 | 2.031 | 35.547 | 111.3 |
| Run 11 | ss_cold | 1.983 | 59.600 | 1.719 | 48.047 | 117.9 |
| Attempt 1 | ff_hot | 2.063 | 62.490 | 1.719 | 36.328 | 117.8 |
| Attempt 1 | ss_cold | 2.009 | 59.853 | 2.344 | 48.047 | 116.4 |
| Attempt 2 | ff_hot | 1.995 | 60.537 | 1.719 | 35.547 | 122.1 |
| Attempt 2 | ss_cold | 1.985 | 59.268 | 2.031 | 48.047 | 119.8 |
| Attempt 3 | ff_hot | 2.007 | 61.221 | 2.031 | 35.547 | 123.3 |
| Attempt 3 | ss_cold | 1.966 | 59.853 | 2.031 | 48.047 | 117.8 |

The range at ss_cold over the step at ff_hot rose from 28.86 (run 11) to 29.01, 29.71 and 29.82, and no attempt reached 30. The trimmed offset stayed between 1.7 and 2.4 mV against the specification's limit of 12 mV. The design of run 11 is restored, and the run below repeats the figures of this file's first table at tt, ss_cold and ff_hot to the last digit. Review R10 stays open.

Attempt 1 removes a real error. At nfin=1 the on-resistance of the 500k leg's driver took 0.2 to 0.26 mV (about an eighth of a step) off the MSB carry and set `trim_low` and `trim_high` 0.5 to 0.7 mV apart at code 0, which costs 0.2 to 0.3 mV of range on one side. With the scaled drivers the offset at code 0 falls from -0.29 to -0.06 mV. Attempt 2 lowers the step at ff_hot by about 3 % and at ss_cold by about 1 %, because the 100 kΩ leaves the trim pair's gates to sag with their own gate charge when the tail switches on. A decision of ±50 mV just before moved the next threshold by 0.02 mV or less at ff_hot with 100 kΩ, so the resistor adds no memory that the history runs could see. Attempt 3 offsets part of the amplifier's compression at full code at ss_cold, but at the hot corners the MSB and bit 3 carries then reach the step of bit 0.

The restored design was run once more at every locked corner with the same command (folders `build/helpers/dac/C_final`):

| Corner | dac_step_mv | dac_range_mv | trimmed_max_mv | raw_max_mv | samples | CPU s |
|---|---|---|---|---|---|---|
| tt | 2.038 | 62.197 | 2.031 | 42.578 | 24 | 115.3 |
| ss_cold | 1.983 | 59.600 | 1.719 | 48.047 | 24 | 116.7 |
| ss_hot | 1.979 | 59.717 | 1.719 | 44.922 | 24 | 105.7 |
| ff_cold | 2.054 | 62.100 | 2.031 | 36.328 | 24 | 107.1 |
| ff_hot | 2.065 | 62.158 | 2.031 | 35.547 | 24 | 107.6 |

The step misses its target at tt, ff_cold and ff_hot, and the range misses at ss_cold and ss_hot.

### Design runs

The design runs used the bench's own functions from `build/helpers/dac/scratch` with the DAC measurement alone, one ngspice process or two at a time. The bench bisects each threshold 9 or 10 times, so the thresholds are resolved to 0.025 to 0.11 mV and a carry step can be off by up to 0.06 mV (3 %). The same codes bisected 15 times give these figures (scratch netlists without the 0.15 fF wire on the two new nets of attempts 2 and 3):

| Design | Range ss_cold | Range ss_hot | Step ff_cold | Step ff_hot | Weakest range over strongest step |
|---|---|---|---|---|---|
| Run 11 | 59.554 | 59.728 | 2.046 | 2.050 | 29.05 |
| Attempt 1 | 59.867 | 60.098 | 2.045 | 2.048 | 29.23 |
| Attempt 2 | 59.241 | 59.552 | 1.984 | 1.984 | 29.86 |
| Attempt 3 | 59.851 | 60.198 | 1.985 | 2.002 | 29.90 |

These changes were tried and dropped:

- The trim nodes' common mode at 0.6 and 0.75 of the supply moved the ratio of full-scale range at ff_hot to ss_cold from 1.043 to 1.048 and 1.038.
- 10 fF or 40 fF on `trim_low` and `trim_high` instead of 20 fF changed no figure by more than 0.02 mV.
- Sign switches of nfin=4 raised the step at ff_hot by 4 % and widened the drift.
- 200 kΩ instead of 100 kΩ at the outputs gained under 0.2 % on the bench, and with a running clock it raised the step at ff_cold from 2.171 to 2.272 mV.
- A stack of pmos_sram devices with the gate at vss between `trim_low` and `trim_high` (18, 10 or 6 in series) was meant to take more of the step at the fast corners, where its conductance over the resistors' rises by half. Its operating point failed at ss_cold (`doc/failures/rx-dac-shunt-operating-point.md`).

The 82 DAC runs of this section, those of the running clock below included, cost 2,777 CPU s. The CPU time of the operating points, of two runs against ideal trim sources and of four history runs was not logged.

### With a running clock

The bench takes every threshold on the first decision out of a DC operating point. The same thresholds taken on the third decision of a running clock (250 ps period, the input held) are higher by 3 to 5 % at the cold corners and by under 1 % at the hot ones, and with 100 kΩ at the outputs by 6 to 10 % at every corner. Step below means the threshold of code 33 less that of code 32, which was the largest step of the 15-step bisection at these corners except for attempt 3 at ff_hot and ss_hot, and range is the smaller of the two full-scale swings about code 0.

| Design | ss_cold step / range | ss_hot step / range | ff_cold step / range | ff_hot step / range | Weakest range over strongest step | CPU s |
|---|---|---|---|---|---|---|
| Run 11 | 2.046 / 62.422 | 1.967 / 60.141 | 2.143 / 64.072 | 2.069 / 62.642 | 28.06 | 173.8 |
| Attempt 1 | 2.046 / 62.748 | 1.967 / 60.510 | 2.141 / 64.407 | 2.066 / 63.022 | 28.26 | 169.0 |
| Attempt 2 | 2.139 / 65.167 | 2.067 / 62.921 | 2.171 / 65.133 | 2.106 / 63.976 | 28.98 | 180.3 |
| Attempt 3 | 2.139 / 65.928 | 2.069 / 63.617 | 2.172 / 65.864 | 2.095 / 64.639 | 29.29 | 177.3 |

With a running clock the binding corners are ss_hot for range and ff_cold for step, and no design reaches 30 there either (`doc/failures/rx-dac-first-decision.md`). The model's trim table (`model/blocks.py`) is taken with the same first decisions.

### Supply power

From operating points at codes 0 and 31, the DAC draws the same within 0.03 µW at tt and ss_cold in every design. The larger drivers of attempts 1 to 3 add 0.2 µW at ss_hot and 0.5 µW at ff_hot (11.7 to 12.2 µW) in leakage.
