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

## Planted fault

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
