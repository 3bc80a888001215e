# Whole CI runs

Each row is one `.ci/run` on a clean clone of main, with the locked limits beside it, an empty
HOME and no standard input, on a machine of 8 cores. `.ci/run` times `make test` (the cells, the
channel, pytest and `signoff run`, whole) with `/usr/bin/time`, and the figures are that line's.
CPU time is user plus system time of every child process, and it rises when all 8 cores are busy.

| Run | Commit | Wall (s) | CPU (s) | CPU (min) | Outcome |
|---|---|---|---|---|---|
| 10 | 53f7f02 | 2,525 | 12,490 | 208 | SIGNOFF FAIL: `prbs_errors` read 2 errors at ss_hot from the first word after the receive clock's start-up gap, and the model fault at five corners was not counted, because its training timed out at ff_cold and gave no value there |
| 11 | 14421e4 | 1,912 | 10,377 | 173 | SIGNOFF OPEN, exit 0: lock passed, faults 3 of 3 caught, spec 19 of 24 rows met and the 5 flow rows on the pending list; pytest 258 passed and 7 listed misses |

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

## Split of run 11

| Part | Wall (s) |
|---|---|
| `spec`: every bench at every corner, side by side | 1,427 |
| `faults`: the delay line's swapped pins at five corners, `make check-model` and `make check-search`, each on a clean and a faulted copy | 448 |

| Bench | CPU s a corner | Budget |
|---|---|---|
| `lane` (block runs, training, 160 bits) | 1,074 to 1,145 | 1,080 |
| `model` (block runs, training, 10⁶ bits) | 258 to 275 | 240 |
| `logic` (own tt block runs, 61 cases, reset test), once | 1,250 | |

The model fault runs the model bench at ss_hot alone (`make check-model`), once on the clean copy
and once with the fault, in place of the model bench at five corners. Run 11 took 173 CPU
minutes, so a machine of 2 cores would need about 87 minutes of wall time if it kept both busy;
the run under `taskset -c 0,1` is not made.

## Run 12

`.ci/run` on a clean clone of commit 1c58798 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores: 2,524 s wall, 12,291 s user and 74 s system (12,365 CPU s, 206 CPU minutes), exit 2, `SIGNOFF FAIL`. pytest 342 passed with 7 listed misses, lock passed, spec 18 of 26 items passed. The spec failed on three rows not covered by the pending list of that commit: `model_agreement` 26.0 % at ff_hot (the lane's even margin 125.5 mV against the model's 158.1 mV), `logic_bench` 2 of 61 (`rx_release_+600` trained where a restart flag is expected, `rx_reset_in_data` flagged `no_eye` where restart is expected), and `model_errors` 1 at ss_cold, which was listed. The faults stage failed on the model fault: with the planted load, the model bench at ss_hot stopped in training with `no_eye` and exited without printing "model check failed", which signoff does not count as a catch. After the run the two rows were added to the pending list and the model bench's strict mode reports a training that cannot finish as a failed check.

| Bench | CPU s a corner | Budget |
|---|---|---|
| `lane` (block runs, training, 144 bits) | 1,084 to 1,142 | 1,080 |
| `model` (block runs, training, 10⁶ bits) | 338 to 353 | 240 |
| `logic` (own tt block runs, 61 cases, reset test), once | 1,482 | |
| `drift` (two block-run sets, ring runs, drift case, 10⁶ bits), once | 1,257 | |

## Run 13, the sign-off run of record

`.ci/run` on a clean clone of commit 132f2a8 in the same way as run 12: 2,285 s wall, 11,742 s user and 70 s system (11,812 CPU s, 197 CPU minutes), exit 0, `SIGNOFF OPEN`. pytest 342 passed with 7 listed misses, lock passed, spec 18 of 26 items passed with every failure on the pending list (`model_agreement` at ff_hot, `logic_bench`, `model_errors` at ss_cold and the five flow rows), faults 3 of 3 caught. Every spec figure equals run 12's. The commits after it change only the pending list's wording, records and documents.

## Run 14, stopped

`.ci/run` on a clean clone of commit eea63c8, in the same way as run 13, was stopped after 645 s of wall time (1,112 CPU s, exit 2 from the kill, no verdict), while `signoff run` was in the spec stage. A diagnosis of the logic bench's synthetic cases had just found that a stray zero among the wake ones loses the following burst (doc/failures/logic-wake-stray-zero.md), and the receive logic was changed before the run of record. No figure of run 14 is used.

## Run 15, the sign-off run of record

`.ci/run` on a clean clone of commit 4971ce0 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores: 2,279 s wall, 11,285 s user and 66 s system (11,351 CPU s, 189 CPU minutes), exit 0, `SIGNOFF OPEN`. pytest 352 passed with 7 listed misses, lock passed, spec 21 of 26 items passed with the five stock-flow rows failing, all on the pending list, faults 3 of 3 caught. The spec stage took 1,642 s of wall time and the fault stage 603 s. A diagnosis of the logic's synthetic cases ran beside it for its first minutes on at most 2 cores.

| Bench | CPU s a corner | Budget |
|---|---|---|
| `lane` (block runs, training, 144 bits) | 979 to 1,038 | 1,080 |
| `model` (block runs, training, 10⁶ bits) | 252 to 292 | 240 |
| `logic` (own tt block runs, 61 cases, reset test), once | 1,383 | |
| `drift` (two block-run sets, ring runs, drift case, 10⁶ bits), once | 1,176 | |

Against run 13, the delay block run has one more dwell (about 10 CPU s), and the aperture block run sweeps 13 pulse delays instead of 25 (about 80 CPU s less), so each set of block runs costs about 70 CPU s less. On a CI machine of 2 cores the run would need at least 95 minutes of wall time (189 CPU minutes over two cores kept busy), inside the 120 allowed but with little room; no run under `taskset -c 0,1` was made, so that figure is not measured (review R9, pending).

## Run 16, on the final commit

`.ci/run` on a clean clone of commit a5ad265 (run 15's design with records, documents, plots and the training plot's axis label changed after it), in a fresh temporary folder with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else running: 2,512 s wall, 12,664 s user and 78 s system (12,742 CPU s, 212 CPU minutes), exit 0, `SIGNOFF OPEN`. pytest 352 passed with 7 listed misses, lock passed, spec 21 of 26 with only the five stock-flow rows failing, faults 3 of 3 caught. Every figure in `values.csv` equals run 15's.

| Bench | CPU s a corner, run 16 | Run 15 |
|---|---|---|
| `lane` | 1,145 to 1,204 | 979 to 1,038 |
| `model` | 332 to 349 | 252 to 292 |
| `logic`, once | 1,521 | 1,383 |
| `drift`, once | 1,280 | 1,176 |

The same work on the same machine took about 12 % more CPU time than in run 15, so the CPU seconds of a run vary by that much here. Run 16 is over the 200 CPU minutes that a CI run may use, and on 2 cores it would need at least 106 minutes of wall time, inside the 120 allowed but with little room. Review R9 stays pending with both runs' figures.

## Run 17, the sign-off run of record

`.ci/run` on a clean clone of commit dd58ec2 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else running for most of it: 3,432 s wall, 14,673 s user and 254 s system (14,927 CPU s, 249 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 368 passed with 7 listed misses, lock passed, spec 26 of 26 items passed in 1,998 s, faults 4 of 4 caught in 1,397 s. Every figure of the slice equals run 15's. The logic's latency moved from 3.335 to 3.585 word clocks and its idle exit from 12.085 to 12.335, because the receive word clock now rises two `ck2_rx` periods after the word register (`runs/flow.md`). The stock flow's rows are met: setup slack 0.00692 ns and hold slack 0.03114 ns at the slow library, setup 0.13732 ns and hold 0.02476 ns at the fast one, 0 routing violations.

Three earlier starts are not counted. Two on commit 0cf252e were stopped within 30 s, the first because it ran with a reduced environment and the second to take in the shared flow settings. One on commit 92186b2 failed after 39 s in its pytest stage, where three flow-bench tests found no router log case, because git ignored the file and it was not committed.

| Bench | CPU s a corner, run 17 | Run 15 |
|---|---|---|
| `lane` | 882 to 989 | 979 to 1,038 |
| `model` | 213 to 248 | 252 to 292 |
| `logic`, once | 842 | 1,383 |
| `drift`, once | 905 | 1,176 |
| `flow`, once | 2,551 | |
| `flow` again with the planted fault, once | 2,879 | |

The logic harness and the model's block runs now do the same work in less CPU time with identical results (`runs/logic.md`, section on the harness's CPU time, and `runs/model.md`, section on the block runs' CPU time), which saved about 1,300 CPU s against run 15. The stock flow added 5,430 CPU s, half of it in the fault stage, where the planted fault reruns the whole flow bench. Most of each flow run is the detailed router on `putik_rx` (about 1,400 CPU s, `runs/flow.md`). The run is over the 200 CPU minutes that a CI run may use. On a machine of 2 cores it would need at least 125 minutes of wall time, more than the 120 allowed, so review R9 stays pending. No run under `taskset -c 0,1` was made.

`make lane` on a fresh clone of the same commit with an empty HOME, as a new user would run it: 958 s wall and 946 CPU s. It printed the netlisting and channel steps, the block runs, the training, the trained codes and the lane's simulated time every 2 ns, and ended with `lane at tt: met prbs_errors_typical prbs_errors prbs_bits pulse_at_sample energy_per_bit model_agreement; missed none; not measured none`, exit 0.

After run 17, `benches/flow.py` prints its figures through one small `report` function in place of two inline loops, and a comment in `putik/spice.py` was corrected. Read again with `--read-only` on run 17's flow folder, the bench printed the same figures, and pytest passed (368 passed, 7 listed misses). No whole `.ci/run` was made on that commit.

## Run 18, the sign-off run of record

`.ci/run` on a clean clone of commit e14fedb with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else heavy running: `make test` took 2,868 s wall, 13,830 s user and 217 s system (14,047 CPU s, 234 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 380 passed with 7 listed misses, lock passed, spec 26 of 26 items passed in 2,187 s, faults 4 of 4 caught in 634 s. The design is that of run 17 with the delay line's chain and the receive buffers' clock stages on slvt and the bridge's gate drivers at nfin=1/2, and the model moves each decision's instant by its jitter (`runs/model.md`, section on jitter as a shift of the instant).

| Bench | CPU s a corner, run 18 | Run 17 |
|---|---|---|
| `lane` | 1,048 to 1,102 (block runs, training and the transistor lane of 778 to 827) | 882 to 989 |
| `model` | 255 to 273 | 213 to 248 |
| `logic`, once | 942 | 842 |
| `drift`, once | 937 | 905 |
| `flow`, once | 2,494 | 2,551 |

| Fault stage | CPU s |
|---|---|
| `make check-flow-tx`, clean copy and planted SDC fault | 372 and 400 |
| `make check-model`, clean copy and planted window load | 224 and a training that did not finish |
| `make check-search`, clean copy and planted first-code search | 113 and 86 |
| Delay bench at five corners on the swapped code pins | not printed by the deck |
| Whole `flow` bench again on the planted SDC fault (run 17) | 2,879 |

The benches that print their CPU time add up to 11,080 CPU s in the spec stage. The rest of the 14,047 s is the fault stage (about 1,900 s), the coil, delay and offset benches, netlisting, the channel and pytest. The planted SDC fault is now caught by the flow bench on `putik_tx` alone, which saves about 2,100 CPU s against run 17, and the detailed router's second pin access is gone (`runs/flow.md`). The lane costs about 700 CPU s more over five corners than in run 17, and the model about 100, with slower bridge edges and a different delay line. The run is still over the 200 CPU minutes that a CI run may use and over the 180 that finding T5 asks for. A machine of 2 cores would need at least 117 minutes of wall time, so review R9 and finding T5 stay pending. No run under `taskset -c 0,1` was made, because the session had no room for a run of two hours.

After run 18, five pytest cases written for the slope model were put back in their first form as strict xfails, each listed in `signoff/pending` (`test-jitter-free-cases`), beside the wide-plateau and triangle cases that replaced them. `benches/flow.py` now picks the slack rows by their known keys. On that commit pytest gives 380 passed and 12 listed misses.

## Run 19, on the final commit

`.ci/run` on a clean clone of commit 0e34ed9 under the same conditions, with nothing else heavy on the machine: `make test` took 2,811 s wall, 12,804 s user and 221 s system (13,025 CPU s, 217 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 380 passed with 12 listed misses, spec 26 of 26 in 2,109 s, faults 4 of 4 in 662 s. Every one of the 29 figures in `report.json` equals run 18's. The benches printed 889 to 923 CPU s a lane corner, 219 to 234 a model corner, 924 for logic, 956 for drift and 2,675 for the flow, so the same work cost about 1,000 CPU s less than in run 18. This is the spread that CPU time shows on this machine from one run to the next. Both runs are over the 200 CPU minutes that a CI run may use and the 180 that finding T5 asks for, and a machine of 2 cores would need at least 109 minutes of wall time for run 19's work.

## Run 20, the sign-off run of record (issue on a lost forwarded clock)

`.ci/run` on a clean clone of commit 0b60a6b with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else heavy on the machine: `make test` took 3,186 s wall, 12,863 s user and 229 s system (13,092 CPU s, 218 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 391 passed with 12 listed misses, lock passed, spec 26 of 26 in 2,547 s, faults 4 of 4 in 596 s. Of the 29 figures in `report.json`, 25 equal run 19's and run 18's; the four slacks of the logic moved with the receive logic for a lost forwarded clock (`putik_rx` setup 0.020 ns slow and 0.144 ns fast, hold 0.037 ns slow and 0.020 ns fast, flow run F8 in `runs/flow.md`). The logic bench ran 71 cases with 0 failed, `latency_words` 3.578 and `idle_exit_words` 12.328 as before.

| Bench | CPU s | Run 19 |
|---|---|---|
| `lane`, five corners | 806 to 838 a corner | 889 to 923 |
| `model`, five corners | 183 to 203 a corner | 219 to 234 |
| `logic` (own tt block runs, 71 cases, reset test) | 1,014 | 924 |
| `drift` | 789 | 956 |
| `flow`, both blocks | 3,632 (1,896 s wall) | 2,675 |

| Fault stage | CPU s |
|---|---|
| `make check-flow-tx`, clean copy and planted SDC fault | 349 and 378 |
| `make check-model`, clean copy | 206 |
| `make check-search`, clean copy and planted first-code search | 103 and 97 |

The receive block grew from 4,654 to 6,477 cells, and its flow now costs about 950 CPU s more than in run 19 and takes 32 minutes of wall time, longer than a lane, so the flow now sets the spec stage's wall time: the whole run took 53 minutes against 47. The other benches cost about as much as in run 19, within the spread of this machine, so the total is 218 CPU minutes against 217. The run is still over the 200 CPU minutes that a CI run may use and the 180 that finding T5 asks for, and a machine of 2 cores would need at least 109 minutes of wall time for its work. No run under `taskset -c 0,1` was made.

## Run 21, stopped (issue on the clock path's thresholds and coupling margin)

`.ci/run` on a clean clone of commit e0b6576, in the same way as run 20, while one lane at ss_hot with its coupling scaled to 0.87 ran beside it. pytest 482 passed with 12 listed misses, lock passed. In the spec stage every lane, model, logic, delay, offset and coil run finished, but the drift bench failed: its drift case blends the two corners' parameters step by step, and the blend mixed the clock's lobe and each threshold apart from the two peaks and shares that they are made of, so the model refused the blend (`clock.lobe must be the smaller of the two peaks`). The run was stopped by hand after 2,696 s of the spec stage, which also ended the flow bench in detailed routing, so the run has no verdict. Commit 2bdbd82 takes the lobe and thresholds again from the blended peaks and shares, with a test of both orders of the smaller peak.

| Bench | CPU s |
|---|---|
| `lane`, five corners | 1,211 to 1,265 a corner (block runs 343 to 356, lane 843 to 900) |
| `model`, five corners | 334 to 368 a corner |
| `logic` (own tt block runs, 71 cases, reset test) | 1,365 |

Each set of block runs costs about 150 CPU s more than in run 20: the two clock thresholds take about 60 CPU s at the slow corners against a few, the capture run 10 to 30 and the latch run 2 to 3, and the machine carried a ninth run. Each lane compares from 5.5 ns and simulates 152 bits in place of 144, about 50 CPU s more.

## Run 22, the sign-off run of record (issue on the clock path's thresholds and coupling margin)

`.ci/run` on a clean clone of commit 2bdbd82 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores; for its first minutes the drift bench's tracker case ran beside it on run 21's block runs (about 200 CPU s, not counted here). `make test` took 4,369 s wall, 18,132 s user and 317 s system (18,450 CPU s, 307 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 484 passed with 12 listed misses, lock passed, spec 26 of 26 in 3,467 s, faults 4 of 4 in 837 s. The lanes' figures equal run 21's, the model benches' equal run 18's and run 20's, the logic bench ran 71 cases with 0 failed, `latency_words` 3.578 and `idle_exit_words` 12.328 as before, the drift bench read 0 errors and 0 of 44,459 words, and the flow's slacks equal run 20's.

| Bench | CPU s | Run 20 |
|---|---|---|
| `lane`, five corners | 1,206 to 1,273 a corner | 806 to 838 |
| `model`, five corners | 354 to 362 a corner | 183 to 203 |
| `logic` (own tt block runs, 71 cases, reset test) | 1,373 | 1,014 |
| `drift` | 1,209 | 789 |
| `flow`, both blocks | 4,155 (2,183 s wall) | 3,632 (1,896 s wall) |

Against run 20 the run costs 89 CPU minutes more and 20 minutes more of wall time. Each set of block runs, which CI makes 14 times, costs about 150 CPU s more (the two clock thresholds about 60 CPU s against a few, the capture and latch runs 12 to 30), each lane simulates 152 bits in place of 144, and the flow bench started about 20 minutes into the spec stage, behind the lanes and model benches, so it set the stage's wall time. Those account for about 200 of the 400 CPU s that each lane grew by; the rest, in the transistor run, which now also saves the clock path's nodes, was not separated. Run 21's lanes, under a ninth run, read within 3 % of these. The run is far over the 200 CPU minutes that a CI run may use, and a machine of 2 cores would need at least 154 minutes of wall time, more than the 120 allowed; no run under `taskset -c 0,1` was made (review R9, pending).

## Split of the CI run

Run 22's logs give when each bench ran. Times are minutes and seconds from the start of the spec stage, read from the times of each run folder's command log and its command file. Before the spec stage, the cells, the channel, pytest and the lock took about 65 s.

| Spec stage bench | Start | End | CPU s |
|---|---|---|---|
| `lane`, five corners | 0:00 | 24:08 to 25:49 | 1,206 to 1,273 a corner |
| `sa_offset`, five corners | 0:00 and 2:51 | 2:51 to 5:29 | not printed |
| `delay`, five corners | 2:54 to 7:45 | 5:24 to 10:12 | not printed |
| `coil`, five corners | 7:53 | 8:12 | about 2 a corner |
| `model`, five corners | 8:09 to 15:21 | 15:18 to 21:30 | 354 to 361 a corner |
| `logic` | 16:46 | 32:23 | 1,373 |
| `flow`, both blocks | 21:23 | 57:47 | 4,155 |
| `drift` | 21:30 | 34:17 | 1,209 |

Inside the flow bench, `putik_tx` ended at 28:52, `putik_rx` was routed globally at 31:49, and its detailed router ran from there to 56:09 (2,802 CPU s on two threads), alone on the machine from 34:17. The spec stage took 3,467 s.

The fault stage ran four chains side by side and took 835 s, from its start to the end of the longest:

| Fault stage chain | Wall | CPU s |
|---|---|---|
| `make check-model` on the clean copy, `make cells` and `make check-model` on the planted window load | 12:26 | 372 and not printed |
| `make check-flow-tx` on the clean copy, then on the planted SDC fault | 13:55 | 484 and 481 |
| Delay bench at five corners on the swapped code pins | 5:50 | not printed |
| `make check-search` on the clean copy, then on the planted first-code search | 2:51 | 122 and not printed |

The changes in `runs/flow.md` (section on the transmit check after placement) remove the following. These figures are estimates from run 22's logs and runs P3, P4 and F9. No whole `.ci/run` was made with them.

| Change | Wall time removed | CPU s removed |
|---|---|---|
| `make check-flow-tx` stops after placement (P3 and P4, 131 s and about 129 CPU s each) | about 85 s of the fault stage, which the check-model chain then sets at about 750 s | about 700 |
| `putik_tx` on one thread (F9) | none, it still ends before `putik_rx` is routed globally | about 100 |
| `putik_rx`'s detailed router on the machine's 8 cores | about 930 s of the spec stage: the router about 490 s in place of 1,422, the bench about 21 minutes in place of 36, ending about 42:15 into the stage | not known, three threads cost no more than two |

With these changes the run would take about 65 + 2,535 + 750 = 3,350 s, 56 minutes, against 4,369 s, and about 17,600 CPU s, 294 CPU minutes, against 18,450. Both remain over the 45 minutes of wall time and the 200 CPU minutes that a CI run on 8 cores may use. After the changes the flow bench still sets the spec stage: it starts only when the lanes and model benches free a slot (21:23 in run 22), and it needs about 10.4 minutes to global routing and about 10 after it. The lanes (about 6,200 CPU s), the model benches (about 1,800), the logic (1,373), the drift bench (1,209) and the flow (about 4,000) make up most of the CPU time, so the 200 CPU minutes can only be met with cheaper benches. The fault stage is then set by the model check's two runs.

## `make lane` on a fresh machine

`make lane` and `make test` install the Python packages from `requirements.txt`, the one pinned list that `.ci/run` also reads (numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pillow 13.0.0, pytest 9.2.0, cocotb 2.1.0), through their `packages` step, `python3 -m pip install -q --disable-pip-version-check -r requirements.txt`. pip leaves a package alone that already has its pinned version, so the step costs a few seconds when nothing is missing. `tests/test_requirements.py` checks that the list pins every package that the project imports outside the standard library, and nothing else, and that `.ci/run`, `make lane` and `make test` read it.

It was tried as a new user would, on a clean clone of commit 4af8e17 in a fresh virtual environment (`python3 -m venv`) where `import cocotb` failed with `ModuleNotFoundError`, with an empty HOME, the kit's variables and nothing else in the environment: `make lane` printed the pip step, the netlisting of the 13 leaf cells, the coil optimiser's stages, the block runs, the training (codes trim 2 / 4, delay 34 / 33), the lane's simulated time every 2.3 ns and its last line `lane at tt: met prbs_errors_typical prbs_errors prbs_bits pulse_at_sample energy_per_bit model_agreement; missed none; not measured none`, exit 0, in 1,170 s of wall time and 1,164 CPU s. The environment then held the pinned versions of the five packages that the list held at that commit. Pillow, which `doc/plot_layout.py` imports, came in as a dependency of matplotlib there, and the list pins it since commit 783b00e.

## Run 23, the sign-off run of record (issue on the receive logic in blocks and repeated clock losses)

`.ci/run` on a clean clone of commit 6f931f7 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else running: `make test` took 2,329 s wall (39 minutes), 15,043 s user and 236 s system (15,279 CPU s, 255 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 570 passed with 12 listed misses, lock passed, spec 26 of 26 in 1,934 s, faults 4 of 4 in 336 s. Every lane, model, offset, delay and coil figure equals run 22's to the last digit. The logic bench ran 100 cases with 0 failed, `latency_words` 3.578 and `idle_exit_words` 28.328 (12.328 before the guard words). The drift bench read 0 errors and 0 wrong of 44,443 words, with its idle exit at 27.60 word clocks. The flow's figures equal run F10's (`runs/flow.md`): `putik_rx` setup 0.014 ns slow and 0.144 ns fast, hold 0.044 and 0.021 ns, 6,896 cells, 0 routing violations.

| Spec stage bench | Start (min) | End (min) | CPU s | Run 22 |
|---|---|---|---|---|
| `lane`, five corners | 0.0 | 19.7 to 20.6 | 999 to 1,040 a corner (block runs 262 to 290, lane run 716 to 750) | 1,206 to 1,273 |
| `sa_offset`, five corners | 0.0 and 3.0 | 3.0 to 4.8 | not printed | |
| `coil`, five corners | 6.1 | 6.2 | about 2 a corner | |
| `model`, five corners | 6.2 to 9.8 | 9.7 to 13.2 | 267 to 291 a corner | 354 to 361 |
| `logic` (own tt block runs, 100 cases, reset test) | 10.9 | 26.1 | 1,449 | 1,373 (71 cases) |
| `flow`, both blocks | 13.1 | 32.2 | 3,826 (1,151 s wall) | 4,155 (2,183 s wall) |
| `drift` | 13.2 | 22.2 | 954 | 1,209 |

The delay bench's deck runs print no folder times of their own and ran between the offset and coil benches. The fault stage took 336 s:

| Fault stage chain | Wall (s) | CPU s |
|---|---|---|
| `make check-model` on the clean copy, then on the planted window load | 163 and 171 | 290 and not printed (289 of block runs) |
| `make check-flow-tx` after placement, clean copy and planted SDC fault | 131 and 130 | 131 and 130 |
| `make check-search`, clean copy and planted first-code search | 68 and 61 | 110 and 102 |
| Delay bench at five corners on the swapped code pins | 266 | not printed |

Against run 22 the run is 34 minutes and 3,171 CPU s shorter. Four changes made it so, each with its figures unchanged:

| Attempt | Change | Where recorded | Effect |
|---|---|---|---|
| 1 | `make check-flow-tx` stops after placement and reads the flow's own timing there; `putik_tx` on one thread; `putik_rx`'s detailed router on every core after global routing | `runs/flow.md`, runs P1 to P4 and F9 | The fault stage's longest chain 834 to 334 s; the flow bench 36 to 19 minutes; about 1,000 CPU s |
| 2 | The block runs in three independent groups side by side (the link and clock thresholds, the delay lines, the amplifiers) | `model/blocks.py`, and the model bench at ss_hot in 182 s of wall time against about 360 with `params.json` equal to run 22's | Each model bench 3.5 minutes in place of 7, so the flow starts 13 minutes into the spec stage in place of 21, and the model check's two runs take 334 s in place of 746 |
| 3 | The settled clock threshold search from one bracket above the start-up share, the threshold runs and the lane straight to source stepping, the lane ending 2.0 ns after its last word | `runs/model.md` and `runs/lane.md`, sections on the CPU time | About 8 % of a set of block runs and 4 % of a lane |

The wall time is within the 45 minutes asked for. The CPU time, 255 minutes, is still over the 200 that a CI run may use, after these three attempts, and a 2-core machine would need at least 128 minutes of wall time for it (run R9 in the pending list). The profile in `runs/model.md` shows why: every stretch that the block runs and the lane simulate is read, and 90 % of their time is device evaluation at the 2 ps step limit. The five lanes (5,090 CPU s), the flow (3,826), the 14 sets of block runs (about 3,800, inside the lanes, models, logic, drift and model check), the logic's cases (about 1,160) and the offset and delay benches make up most of it. Trapezoidal integration at 2.5 ps would cut about 19 % of each lane's time points and lands nearer a 1 ps reference than the present gear at 2 ps, but it moves every figure and was not taken in this issue (`runs/lane.md`). No run under `taskset -c 0,1` was made.

## Run 24, the sign-off run of record (issue on scrambled user data, a transmitter reset alone and the phase search centred on the eye)

`.ci/run` on a clean clone of commit 7dc8387 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else running: `make test` took 2,238 s wall (37 minutes), 14,064 s user and 226 s system (14,290 CPU s, 238 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 598 passed with 12 listed misses, lock passed, spec 26 of 26 in 1,866 s, faults 4 of 4 in 314 s. The offset, delay and coil figures equal run 23's to the last digit. The margin checks of the phase search moved the trained codes at every corner, and the lane and model figures moved with them: `model_agreement` 6.8 % at worst (ff_cold), the smallest pulse 70.3 mV (ss_hot), energy 0.3965 pJ/bit, and the stretch row `ber_estimate` met at every corner, 10^−14.35 at worst (ff_hot). The model bench's figures equal run M1's (`runs/model.md`). The logic bench ran 101 cases with 0 failed, `latency_words` 3.578 and `idle_exit_words` 28.328. The drift bench read 0 errors and 0 wrong of 44,426 words, with its idle exit at 27.60 word clocks. The flow's figures equal run F12's (`runs/flow.md`): `putik_rx` setup 0.018 ns slow and 0.141 ns fast, hold 0.045 and 0.024 ns, 7,654 cells, 0 routing violations.

| Spec stage bench | End (min) | CPU s | Run 23 |
|---|---|---|---|
| `lane`, five corners | 16.5 to 17.3 | 874 to 903 a corner (block runs 230 to 253, lane run 611 to 654) | 999 to 1,040 |
| `model`, five corners | 8.2 to 11.5 | 245 to 272 a corner | 267 to 291 |
| `logic` (own tt block runs, 101 cases, reset test) | 25.1 | 1,511 | 1,449 (100 cases) |
| `drift` | 19.9 | 801 | 954 |
| `flow`, both blocks | 30.9 | 3,891 (1,166 s wall) | 3,826 (1,151 s wall) |

The end times count from about 22:26 UTC, when the spec stage began (1,866 s before it ended), to the time of each bench's output file. The fault stage took 314 s against 336.

Against run 23 the run is 2 minutes and 989 CPU s shorter, within the CPU and wall time that run 23 recorded. The added work is one logic case whose three transmitter resets each replay the schedule (about 4,950 words each), the margin checks inside the training's PRBS7 window, and 795 more cells in the receive block's flow. The lanes and the drift bench took less CPU than in run 23 on the same circuits, which is the spread that CPU time shows on this machine from one run to the next. The run stays over the 200 CPU minutes that a CI run may use (review R9), and a 2-core machine would need at least 119 minutes of wall time for it. No run under `taskset -c 0,1` was made.

## Run 25, failed (issue on the data bridge's enable and the ring clock)

`.ci/run` on a clean clone of commit 32dce30 with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else running: `make test` took 2,468 s wall, 16,569 s user and 239 s system (16,808 CPU s, 280 CPU minutes), and ended `SIGNOFF FAIL`. pytest 652 passed with 12 listed misses, lock passed, faults 4 of 4 in 276 s, spec 27 of 29 in 2,125 s. Both drift rows gave no value: the drift bench's enable run at ss with 0.735 V and 0 °C stopped in its operating point, where source stepping alone failed. The enable deck now keeps ngspice's own order of operating-point methods, and its step limit is 3 ps (run N11 in `runs/tx.md`). Every other row was met.

| Spec stage bench | CPU s | Run 24 |
|---|---|---|
| `lane`, five corners | 1,110 to 1,151 a corner | 874 to 903 |
| `model`, five corners | 413 to 435 a corner | 245 to 272 |
| `logic` | 1,631 | 1,511 |
| `ring`, five corners | 51 to 63 a corner | |
| `flow`, both blocks | 3,890 | 3,891 |

The enable run added about 130 CPU s to each of the 13 sets of block runs, and as a fourth process beside each set's three groups it loaded the machine, so the lanes' and model benches' other runs took more CPU time as well. It now runs after the delay run in the shortest group.

## Run 26, the sign-off run of record (issue on the data bridge's enable and the ring clock)

`.ci/run` on a clean clone of commit bf5958b with a copy of the shared folder beside it, an empty HOME and no standard input, on 8 cores with nothing else running: `make test` took 2,927 s wall (49 minutes), 18,609 s user and 264 s system (18,873 CPU s, 315 CPU minutes), exit 0, `SIGNOFF PASS`. pytest 652 passed with 12 listed misses, lock passed, spec 29 of 29 in 2,449 s, faults 4 of 4 in 400 s. The offset, delay and coil figures equal run 24's to the last digit, and every trained code, `latency_words` (3.578), `idle_exit_words` (28.328) and the drift bench's 0 wrong of 44,426 words equal run 24's. The enable rows read 0 missed and 0 extra bits at every corner, and the ring's period stands 13.5 ps above `ring_ck` at ff_cold. The flow's figures equal flow run F19's (`runs/flow.md`): `putik_rx` setup 0.002 ns slow and 0.124 ns fast, hold 0.039 and 0.018 ns, 7,434 cells, 0 routing violations.

| Spec stage bench | CPU s | Run 24 |
|---|---|---|
| `lane`, five corners | 1,171 to 1,213 a corner (block runs 401 to 408, lane run 756 to 790) | 874 to 903 |
| `model`, five corners | 420 to 427 a corner (the enable run 124 to 135 of it) | 245 to 272 |
| `logic` (own tt block runs, 101 cases, reset test) | 1,879 | 1,511 |
| `drift` | 1,291 | 801 |
| `ring`, five corners | 51 to 63 a corner | |
| `flow`, both blocks | 4,555 | 3,891 |

The enable run accounts for about 1,650 CPU s of the rise over run 24 and the ring bench for 280. The rest is spread over every bench, the flow's unchanged `putik_tx` among them, which is the spread that CPU time shows on this machine from one run to the next. The run is over the 200 CPU minutes that a CI run may use (review R9), and a 2-core machine would need at least 158 minutes of wall time for it. No run under `taskset -c 0,1` was made.
