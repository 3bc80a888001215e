# Whole CI runs

Each row is one `.ci/run` on a clean clone of main, with the locked limits beside it, an empty
HOME and no standard input, on a machine of 8 cores. `.ci/run` times `make test` (the cells, the
channel, pytest and `signoff run`, whole) with `/usr/bin/time`, and the figures are that line's.
CPU time is user plus system time of every child process, and it rises when all 8 cores are busy.

| Run | Commit | Wall (s) | CPU (s) | CPU (min) | Outcome |
|---|---|---|---|---|---|
| 10 | 53f7f02 | 2,525 | 12,490 | 208 | SIGNOFF FAIL: `prbs_errors` read 2 errors at ss_hot from the first word after the receive clock's start-up gap, and the model fault at five corners was not counted, because its training timed out at ff_cold and gave no value there |

## Split of run 10

| Part | Wall (s) | CPU (s) |
|---|---|---|
| Cells, channel and pytest (258 passed, 7 listed misses) | about 45 | about 60 |
| `spec`: every bench at every corner, side by side | 1,641 | |
| `faults`: the delay line's swapped pins, the model fault at five corners, the phase-search fault | 839 | |

| Bench | CPU s a corner | Budget |
|---|---|---|
| `lane` (block runs, training, 160 bits) | 1,200 to 1,263 | 1,080 |
| `model` (block runs, training, 10⁶ bits) | 310 to 323 | 240 |
| `logic` (own tt block runs, 61 cases, reset test), once | 1,414 | |
| `sa_offset` | about 100 | 120 |
| `delay` | about 70 | 60 |
| `coil` | about 2 | 12 |

The model fault now runs the model bench at ss_hot alone (`make check-model`), once on the clean
copy and once with the fault, in place of the model bench at five corners, which takes about 900
CPU seconds off the run and brings it near 193 CPU minutes. That figure is an estimate until the
next whole run. The run under `taskset -c 0,1` is not made.
