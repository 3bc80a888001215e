# Delay line runs

All figures below come from the `dly_line` schematic (`build/cells/dly_line.spice`, netlisted
from `cells/dly_line.sch`) in ngspice with the ASAP7 models. None comes from a layout.

## Bench `delay`, five corners

Each row is one run of `benches/delay.sp` and `benches/delay_post.py`, outside `signoff`,
with the header that `putik.spice.header_for` writes for the corner. The deck steps all 64
codes in one 48.5 ns transient (three clock periods per code, 4 ps largest time step). CPU
seconds are those of the ngspice process, with one thread.

| Corner | step_max_ps | step_min_ps | range_ps | delay at code 0 (ps) | duty shift (%) | CPU s |
|---|---|---|---|---|---|---|
| tt | 5.19 | 1.84 | 216.7 | 141.1 | 0.97 | 97.9 |
| ss_cold | 6.90 | 2.01 | 231.3 | 191.9 | 1.21 | 98.7 |
| ss_hot | 5.62 | 2.54 | 248.4 | 208.2 | 1.40 | 97.5 |
| ff_cold | 4.83 | 1.37 | 199.8 | 102.5 | 0.93 | 103.9 |
| ff_hot | 5.04 | 1.64 | 213.9 | 112.0 | 0.83 | 99.2 |

Every corner meets the specification's rows (largest step at most 8 ps, smallest step at
least 0, range at least 130 ps).

Against the design targets, the slowest corner by delay is `ss_hot`, with a largest step of
5.62 ps (target 6 ps or less), and the fastest is `ff_cold`, with a range of 199.8 ps (target
185 ps or more). At `ss_cold` the bench reads 6.90 ps, which misses the 6 ps target. That
step is the carry from code 31 to 32, and the bench overstates carries because a load that
was switched off a few hundred picoseconds earlier still weighs more than one that has been
off for a long time. A run that held code 31 and then code 32 for 16 ns each at `ss_cold`
gave a step of 3.60 ps on the rising edge and 4.48 ps on the falling edge, where the bench
gave 5.70 ps and 6.90 ps.

The CPU time is about 100 s a corner, above the minute that the CPU budget allows for this
bench. A largest time step of 4 ps instead of 2 ps moved the range by 0.8 ps and the largest
step by 0.1 ps at `tt` (an earlier version of the line) and cut the CPU time from 122 s to 74 s.

## Leakers on the load nets

Each load net of `dly_line` now has a 10 Mohm resistor to vss, so a unit whose switch is open has a defined voltage. The delay bench's load at `ck_out` is now what one line drives in the receive slice: 1 fF of wire and the nfin=3 input inverter of `rx_clkbuf`, which drives two nfin=2 inverters loaded by 1.5 fF and 0.5 fF for the gates behind them. It replaces the 3 fF spine and three nfin=2 inverters of the earlier bench.

Every row comes from `signoff sim signoff/putik.toml delay --corner C` on the schematic with these changes, and the CPU seconds are those of the whole command.

| Corner | step_max_ps | step_min_ps | range_ps | delay at code 0 (ps) | duty shift (%) | CPU s |
|---|---|---|---|---|---|---|
| tt | 4.725 | 1.679 | 215.95 | 136.74 | 0.67 | 80.6 |
| ss_cold | 5.046 | 1.959 | 230.47 | 185.15 | 0.689 | 57.1 |
| ss_hot | 5.495 | 2.454 | 247.68 | 200.76 | 0.713 | 74.9 |
| ff_cold | 4.817 | 0.930 | 199.27 | 99.75 | 1.004 | 88.2 |
| ff_hot | 5.143 | 1.609 | 213.63 | 108.50 | 0.746 | 67.7 |

Every corner meets the specification's rows, and both design targets are met: the largest step is 5.50 ps at ss_hot, the slowest corner (6 ps or less), and the range is 199.3 ps at ff_cold, the fastest (185 ps or more). The largest step at ss_cold fell from 6.90 ps to 5.05 ps. That figure came from the carry from code 31 to 32, where a load that had just been switched off still weighed more. The leakers bring each open net back to vss within nanoseconds, which is the likely reason, but the output load changed in the same runs and no run separates the two. The smallest step at ff_cold fell from 1.37 ps to 0.93 ps.

### Attempts on the way

| Run | Result | CPU s |
|---|---|---|
| Leakers, output load with 0.15 fF behind the two inverters, tt and ss_cold | the figures of tt and ss_cold above, to the last digit except step_min_ps 1.960 at ss_cold | 96.4, 69.0 |
| Same, ff_cold | stopped at 0.97 ns on a time step too small at the bench's clock input | 4.8 |
| Same deck at ff_cold with the delay line of the earlier revision | stopped at 3.61 ns the same way | 10.8 |
| Same deck at ff_cold with the earlier output load and leakers | ran through (figures not read) | 69.6 |
| 1.5 fF and 0.5 fF behind the two inverters, ff_cold | ran through; this is the bench above | 88.0 |

The output load, not the leakers, stopped the ff_cold run, so the two inverters now carry loads that stand for the gates that they drive in `rx_clkbuf`.

## Receive slice without rshunt

A scratch testbench runs `putik_rx` alone: every leaf cell's netlist, `spice/putik_rx.spice`, the generated channel with its data coil's transmit side tied to ground through 250 ohm a side, and the clock coil's transmit side driven by an NRZ 4 GHz source (15 ps edges) through 100 ohm a side (250 ohm in the first two attempts). Trims sit at code 32, `gate` is low, and every pin is driven through 1 kohm. The options are the lane's (`method=gear reltol=1e-3 klu`) without `rshunt` unless listed. Everything is schematic, with nominal cells (no mismatch copies).

| Corner | Codes (even, odd) | Variant | Operating point | CPU s |
|---|---|---|---|---|
| tt | 0, 63 | none | failed, singular | 10.6 |
| tt | 0, 63 | rshunt 1e8 | converged | 5.8 |
| tt | 0, 63 | rshunt 1e10 | converged | 6.7 |
| tt | 0, 63 | rshunt 1e12 | failed | not recorded |
| tt | 0, 0 and 63, 63 | none | failed, both | not recorded |
| tt | 0, 63 | delay line without leakers | failed | not recorded |
| tt | 0, 63 | channel replaced by 500 ohm | failed | not recorded |
| tt | 0, 63 | source stepping only, or the sparse solver, or more iterations | failed, each | not recorded |
| ss_cold | 0, 63 | none | failed | 203.6 |
| ss_cold | 0, 63 | rshunt 1e8, with and without leakers | failed, both | not recorded |
| ss_hot | 0, 63 | none | converged | 5.2 |
| ff_cold | 0, 63 | none | failed | 16.4 |

The slice's operating point still needs rshunt or another aid, and the floating load nets were not its cause, since it also fails with every load switched on (`doc/failures/rx-slice-operating-point.md`). The short transients (2.5 ns, 1 ps step) therefore ran where the operating point converged.

| Corner | Variant | Clock lobes (mV) | ck_dlye, code 0 (ps) | ck_dlyo, code 63 (ps) | Clocks | CPU s |
|---|---|---|---|---|---|---|
| ss_hot | none, 100 ohm drive | 271 / -271 | 200.3 | 449.7 | every output toggles | 77.8 |
| tt | rshunt 1e8, 100 ohm drive | 307 / -307 | 135.6 | 353.2 | every output toggles | 87.2 |

The delays run from a rising edge of `ck_rx` to the rising edge of each line's output. At ss_hot `ck_e` rose 67 ps after `ck_dlye`, `ck_o` 66 ps after the falling edge of `ck_dlyo`, and `ck2_rx` 71 ps after the falling edge of `ck_dlye`. With 250 ohm a side at ss_hot the clock amplifier never flipped, and no clock ran (57.8 CPU s). Codes 63 and 0 the other way round, and the transients at ss_cold and ff_cold, were not run.

## Planted fault

The patch applies unchanged to the schematic with leakers (`patch -p1` from the root, no offset), and the patched schematic netlists with `code4` before `code3` in the port list. The delay deck at tt on that netlist (run outside `signoff` from the scratch folder with the header of `putik/spice.py`, then `benches/delay_post.py`) gave a largest step of 32.62 ps and a smallest step of -52.38 ps, so both `delay_step` and `delay_monotonic` fail (75.0 CPU s). The other corners were not run with the fault.

### Earlier version

`tests/faults/dly_line_code3_code4_pins_swapped.patch` swaps the code3 and code4 input pins.
`patch -p1 --dry-run` applies it cleanly from the project's root. The patched schematic,
netlisted again, gave at `tt` a largest step of 33.05 ps (at code 8) and a smallest step
of -52.25 ps (at code 16), with 93.9 CPU s, so both `delay_step` and `delay_monotonic` fail.
The other corners were not run with the fault.

## Design attempts

These were run on earlier versions of the line, all schematic, during sizing. The causes
are described under the failures in the documentation.

| Version | Run | Result |
|---|---|---|
| Switch between chain node and capacitor, 8 nodes | single-code runs, `ff_cold` and `ss_hot` | Operating point failed with every load off unless `rshunt` was set; step ratio `ss_hot` to `ff_cold` 1.56 |
| Capacitor source and drain driven by an inverted code bit, 16 nodes | single-code runs, `ff_cold` and `ss_hot` | Off load half the on load; range 88 ps at `ff_cold` with 252 fins of capacitor |
| Blocks of 5 nodes with a `mid` inverter, half-unit code0 | bench, `tt` | Both blocks at the same edge sense: largest step 11.7 ps, duty shift 8.5 % |
| Blocks of 6 nodes, half-unit code0 | bench, `tt` and `ss_hot` | Largest step 7.98 ps at `tt` and 9.46 ps at `ss_hot` |
| Blocks of 6 nodes, weights placed by a linear model | bench, `ss_hot` and `ff_cold` | Smallest step -2.24 ps at `ss_hot` (code 55 to 56) |
| Blocks of 8 nodes, 14-fin units, lvt switch | bench, `ss_hot`, `ff_cold`, `tt`, `ss_cold` | Largest step 7.46 ps at `ss_hot` and 8.34 ps at `ss_cold` |
| Same, each code opened by a 50 ps preset of all loads | bench, `ss_cold` | Rising steps alternated between about 6.5 ps and 0.5 ps on even and odd codes |
| Blocks of 8 nodes, 13-fin units, 2-fin slvt switch | bench, `ss_cold` | Largest step 7.25 ps |

## Chain on slvt

The delay bench on the line with an slvt chain and 16-fin and 32-fin load units, tried to lower the clock path's delay per mV of supply, is recorded with that work in `runs/rxclk.md` (section "Supply sensitivity of the clock path"). Every row of the specification holds at all five corners.
