# Flow runs

`flow/run.sh` takes `putik_tx` and `putik_rx` through the kit's stock OpenROAD flow (ORFS on ASAP7, `$FLOW_HOME/Makefile`) side by side, each into its own work folder. Synthesis reads the RTL with the slang front end on the slow library (`CORNER = WC`), and the flow repairs timing at both library corners (`CORNERS = slow fast` on the WC and BC NLDM libraries). The constraints are `flow/putik_tx.sdc` and `flow/putik_rx.sdc`, in ps, with a 5 % derate on every cell and net. A hook after the final report (`flow/corner_slack.tcl`) writes the worst setup and hold slack at each library corner from the flow's own timing session on the extracted parasitics, and the `flow` bench (`benches/flow.py`) reads that report, the router's violation count and the final cell count and area. Every slack below is OpenSTA on the flow's OpenRCX extraction of the routed block, so it is an extracted-layout figure of the logic. Nothing of the analog slice is drawn.

CPU seconds are user plus system time of every stage, from the flow's own logs. Runs made beside other jobs on the same 8 cores read higher than on an idle machine.

## Clocks and exceptions

| Block | Clock | Period (ps) | Where |
|---|---|---|---|
| `putik_tx` | `ck2_tx` | 500 | port, from the serialiser |
| `putik_tx` | `tx_word_clk` | 2000 | port, synchronous to `ck2_tx` |
| `putik_rx` | `ck2_rx` | 500 | port, from the deserialiser |
| `putik_rx` | `rx_word_clk` | 2000 | generated, divide by 4, on the divider register's output |
| `putik_rx` | `clk_local` | 2000 | port, asynchronous |
| `putik_rx` | `ring_ck` | 225 | port, asynchronous; the ring's shortest period is 238.5 ps |

The receive block's three clock groups (`ck2_rx` with `rx_word_clk`, `clk_local`, `ring_ck`) are asynchronous, because every crossing between them goes through a toggle or level synchroniser whose data is held still while it crosses. Two multicycle exceptions follow the design: the word register `word_hold` has two `ck2_rx` periods of setup into the word domain and its hold check sits at the next load, and the ring counter's upper bits have eight ring periods. The stack reset is a false path.

The replica ring's period at code 0 comes from the ring bench (`benches/ring.py`): the ring cell's block run at code 0 held 6.5 ns into 1 fF and one bench-load inverter, at every corner, at a 0.5 ps step (schematic). It also reads the period that `flow/putik_rx.sdc` gives `ring_ck`, and row `ring_period_margin` holds the ring's period at or above it at every corner. The section on the ring clock below gives the runs.

## Design runs

| Run | What changed | Outcome | CPU s |
|---|---|---|---|
| F1 | first run of both blocks, the word clock on the inverter after its divider | `putik_tx` met every figure (below); `putik_rx` stopped in clock-tree synthesis with a segmentation fault | tx 484 |
| F1b | clock-tree synthesis alone on F1's placed `putik_rx`, once without the word clock and once with it on the divider register's QN | both built their trees; with the word clock, 76 setup violations (worst −518 ps, `word_hold` into the checkers, doc/failures/flow-word-register-setup.md), 105 hold violations (worst −144 ps), and the ring counter −387 ps (doc/failures/flow-ring-counter.md) | 430 for the second |
| F2 | word clock two `ck2_rx` periods after the word register, ring counter on a registered carry | synthesis merged the divider with the nibble counter's top bit, and clock-tree synthesis stopped with a segmentation fault; on F2's placement it stopped again with the clock not inverted and as a plain clock on that pin (doc/failures/flow-cts-divider-clock.md) | |
| F3 | low-true divider register | the tree builder skipped the word clock behind the port's buffer, 135 registers on the divider's bare output, −646 ps (doc/failures/flow-word-clock-port-buffer.md); stopped after clock-tree synthesis | |
| F3b | inputs buffered alone | word clock tree built; −24.8 ps after clock-tree synthesis (slip request into `ck2_rx`), −59.3 ps after global routing (`word_hold` into the error counts); stopped | |
| F4 | checkers judge every bit at once and count in a tree, slip request sampled in `ck2_rx` | `putik_rx` met every figure (below) | rx 1,908 on 3 cores beside other jobs |
| F5 | `signoff sim signoff/putik.toml flow` on a clean clone with an empty HOME, both blocks through the bench with up to four router threads each | every flow row met, each figure equal to F1's and F4's (below) | 2,819 in all, 885 s wall |
| FT | F1's `putik_tx` with the planted fault, the `ck2_tx` period written in ns | setup −323.5 ps slow and −204.0 ps fast, hold 63.2 and 28.6 ps, 0 violations: the fault is caught by `setup_slack_slow` | 502 on 2 cores |

The logic bench ran on each change of the receive logic, on the parameter file of one tt block run (`benches/logic.py --params FILE`, model with logic): run G1 on F3's logic and run G2 on F4's, each 61 cases with 0 failed, `latency_words` 3.585 (3.335 before the word clock moved), `idle_exit_words` 12.335, `weak_coupling_flagged` 1 and `reset_unknown_outputs` 0, in 860 and 1,037 CPU s beside the flow runs.

## Results of run F4 and F1

| Block | Setup slow (ps) | Hold slow (ps) | Setup fast (ps) | Hold fast (ps) | Route violations | Cells | Cell area (µm²) | Wall s | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| `putik_tx` | 145.2 | 54.0 | 291.7 | 24.8 | 0 | 584 | 68.2 | 296 | 484 |
| `putik_rx` | 6.9 | 31.1 | 137.3 | 28.3 | 0 | 4,654 | 554.0 | 876 | 1,908 |

The slow corner's setup slack of `putik_rx` is its tightest figure. The path runs from `word_hold` through the shift into the previous word to the checkers' error counts, inside the two `ck2_rx` periods that the word register gives it.

Detailed routing takes most of the CPU time of `putik_rx`: 1,398 of its 1,908 CPU s in F4, of which the first two passes of the router took 16 minutes between them (821 violations after the first, 96 after the second, 0 after the fourth). Global routing with its timing repair took 177 CPU s, and each of the 19 stages reads both libraries again, about 6 CPU s each.

Run F5 took 2,819 CPU s for both blocks with four threads each, against 2,392 for F1's `putik_tx` and F4's `putik_rx` with eight and three. The extra threads cost CPU time without shortening the rx router's first pass much, so `flow/run.sh` now gives each block two. Two more placements of `putik_rx` were tried for a cheaper router, at 30 % and 22 % utilisation (densities 0.45 and 0.35), and at 50 % (density 0.7) and with the global router's layer adjustment raised from 0.25 to 0.5. The first router pass took 8 to 11 CPU minutes in each and left 698 to 838 violations, against 8 minutes and 821 in F4, so none was kept, and each was stopped there.

## In the sign-off run of record

Run 17 (`runs/ci.md`) ran the flow bench twice. In the spec stage it met every flow row with the figures of F4 and F5 for both blocks, in 2,551 CPU s with two router threads a block. In the fault stage the copy with the serialiser clock's period written in ns gave setup slack −0.323 ns at the slow library and −0.204 ns at the fast one for `putik_tx`, so `setup_slack_slow` failed as it must, in 2,879 CPU s and 1,394 s of wall time. `putik_rx` gave the same figures in both.

## Router CPU time after run 17

The trials below were made from run 17's design and settings, one stage at a time from run 17's own stage results where the setting allowed it, on a machine loaded with 5 to 9 other jobs on 8 cores. CPU seconds are user plus system from the stage logs, and on this machine they move by up to about 30 % between runs of identical work under such load, so only stages with identical results are compared.

| Trial | Setting | What ran | Outcome |
|---|---|---|---|
| T1 | One router thread | `putik_rx` detailed routing from run 17's global routing | Pin access 178 CPU s and iteration 0 563 CPU s with the same 821 violations as run 17; stopped |
| T2 | `MAX_ROUTING_LAYER = M5` on the make command line | `putik_rx` from run 17's clock tree | No effect, because the layer range is set in the floorplan stage and stored in the database; stopped |
| T3 | `-no_pin_access` | `putik_rx` detailed routing from run 17's global routing | Pin access 0 s, track assignment and iteration 0's 821 violations identical; stopped |
| T4 | One site of cell padding in placement, `-no_pin_access`, one thread | `putik_rx`, whole flow | 1,944 CPU s, setup slack at the slow library down to 2.75 ps, router passes 10 to 15 % dearer; not kept |
| T5 | As T4 | `putik_tx`, whole flow | 417 CPU s against 467 |
| T6 | `-droute_end_iter 1` to keep iteration 0's report | `putik_rx` detailed routing | The limit is inclusive, so iteration 1 ran too; stopped without a report |
| T7 | `-droute_end_iter 0` | `putik_tx` detailed routing | Iteration 0 in 66 CPU s with 87 markers, 51 of them connectivity rechecks on six nets |
| T8 | `MAX_ROUTING_LAYER = M5` from the floorplan | `putik_tx`, whole flow | 413 CPU s, 52 markers after iteration 0 against 87, not cheaper |
| Final | `-no_pin_access` (commit 8245e9c), bench with one core a block | Both blocks, `benches/flow.py` | Every figure equal to run 17's, 2,582 CPU s under load against 2,551 |

Each block's pin access runs twice in the stock flow, once in global routing and again in detailed routing, and the second finds the same access points when nothing has moved in between. `flow/common.mk` now passes `-no_pin_access` to the detailed router with the stock flow's other router arguments, which saves about 150 CPU s on `putik_rx` and 50 on `putik_tx` where the results are identical (T1 against T3). Note that setting the router's arguments replaces the stock list, so any router variable set later must be added to that line. A buffer that timing repair adds after global routing has no stored access points. In T4 two were added and the block still routed to 0 violations.

The rx router's first pass makes 821 markers spread over about 100 routing tiles: 302 connectivity rechecks on M2 to M4, 291 end-of-line keep-outs mostly on M2 where pins are reached, 104 spacing, 72 shorts and 48 end-of-line spacing. The next two passes reroute every net in a tile with a marker, so they cost about as much as the first. The earlier trial that raised the global router's layer adjustment from 0.25 to 0.5 (above) may not have taken effect, because the platform's global-routing script sets the adjustment itself. Per-layer adjustments, aspect ratio and port placement were not tried.

## The receive block with the logic for a lost forwarded clock

The receive logic for a lost forwarded clock (the forwarded-clock monitor, the hold into `rx_valid`, the idle sequence and the start word at every bit shift, the second measurements of the sweep, the tracker's window timed on `clk_local` and a 16-bit status) was taken through the flow bench alone, `python3 benches/flow.py --blocks putik_rx --dir DIR` on a copy of the working tree, beside the logic bench and each other on 8 cores. `putik_tx` did not change.

| Run | Receive logic | Outcome | Cells | Area (µm²) | CPU s | Wall s |
|---|---|---|---|---|---|---|
| F6 | first build, ring counter as before | Setup at the slow library −7.75 ps, from `ring_low[0]` to `ring_low[2]`, the ring counter's binary low bits at 250 ps (doc/failures/flow-ring-counter-grown-block.md); hold 25.4 ps slow and 21.0 ps fast, setup fast 130.1 ps, 0 routing violations | 6,547 | 760.8 | 3,181 | 1,793 |
| F7 | low bits as a Johnson count | After global routing the carry into the nine upper bits missed by 3.6 ps on 6 endpoints; stopped in detailed routing once F8 had begun | | | | |
| F8 | upper bits on two carries, the middle bits' state 7 held in its own flop | Every flow row met: setup 20.11 ps slow and 143.55 ps fast, hold 36.94 ps slow and 19.54 ps fast, 0 routing violations. The worst setup path runs from the second carry into the top bits | 6,477 | 753.1 | 2,586 | 1,463 |

A first try of F8 with the middle bits' state 7 taken straight into the second carry missed by 0.3 ps after clock-tree synthesis and was stopped there. The block grew by 1,823 cells and 199 µm² against run 19's 4,654 cells and 554.0 µm², mostly in the comparisons of the idle sequence and the start word at 16 shifts, the word's 16-way shift and the 80 bits of raw words behind them, and the three 64-way selections a line of the second measurements. The bench printed 2,586 CPU s for `putik_rx` alone in F8, on a loaded machine, where run 19's flow bench printed 2,675 CPU s for both blocks, so the receive block's flow now costs several hundred CPU s more. Run 20 (`runs/ci.md`) gives the figure beside the other benches: 3,632 CPU s for both blocks against 2,675 in run 19, with `putik_rx`'s figures equal to F8's.

## Transmit check after placement and the receive router's threads

`make check-flow-tx` takes `putik_tx` through the stock flow only to the end of placement (the stock target `place`, which ends with detailed placement) and reads the flow's own report of that stage, `3_detailed_place.rpt`. The check takes the report's worst setup slack and the library of the worst setup path that it lists, and it prints "flow check failed" on a negative slack, on a missing report or one that it cannot read, and on a flow that stopped short of `3_place.odb`. The stock report gives one worst slack over both libraries, not one for each, so the check holds the worst of the two. On the clean block and on the planted fault that path is at the slow library. The check also confirms that the report's times are in ps, from each clock's shortest period times its fmax in MHz. After placement the clocks are still ideal and no timing repair has run, so this slack is no routed figure and the flow bench keeps reading the routed block. The same check would not serve `putik_rx`, whose worst setup slack after placement is −83.25 ps at the slow library in run 22, closed later by the repair after clock-tree synthesis and global routing.

`flow/run.sh` now takes each block through the stock flow in two calls of its Makefile: up to global routing (`grt`) and then the rest. `putik_tx` runs on one thread throughout and `putik_rx` on two up to global routing, then on every core of the machine (`NUM_CORES` from `nproc --all`, or `FLOW_CORES`). In run 22 the receive block's detailed router started 10.4 minutes into the flow bench, when `putik_tx` had ended, and ran 24.3 minutes, more than 20 of them with every other bench of the spec stage ended.

| Run | Command | Threads | Outcome | CPU s | Wall s |
|---|---|---|---|---|---|
| P1 | `python3 benches/flow.py --blocks putik_tx --placement --dir build/helpers/flowci/check_clean` | 2 | 166.36 ps at the slow library, passed | 140 | 147 |
| P2 | `make check-flow-tx` in a copy with `tests/faults/putik_tx_sdc_period_in_ns.patch` applied | 2 | −300.47 ps at the slow library, "flow check failed", exit 2 | 131 | 130 |
| P3 | As P1 into `check_clean1` | 1 | 166.36 ps at the slow library, passed | 128 | 131 |
| P4 | As P2 | 1 | −300.47 ps at the slow library, "flow check failed", exit 2 | 129 | 131 |
| F9 | `FLOW_CORES=3 python3 benches/flow.py --dir build/helpers/flowci/bench3` | tx 1, rx 2 then 3 | Every figure equal to run 22's (below) | 3,812 | 1,547 |

CPU and wall seconds are the bench's own, and `/usr/bin/time` agreed within 1 s. Every run was made beside other jobs on the same 8 cores, with a load average of up to 6 including its own. The clean report of P1 and P3 is identical to run 22's report of the same stage. P3 and P4 are the check as committed, and they replace two whole flows of `putik_tx` that took 484 and 481 CPU s and 436 and 398 s of wall time in run 22's fault stage.

Run F9 met every flow row with run 22's figures for both blocks, every one of them equal to the last digit:

| Block | Setup slow (ps) | Hold slow (ps) | Setup fast (ps) | Hold fast (ps) | Route violations | Cells | Cell area (µm²) | CPU s, stage logs |
|---|---|---|---|---|---|---|---|---|
| `putik_tx` | 145.16 | 54.01 | 291.72 | 24.76 | 0 | 584 | 68.2 | 331 |
| `putik_rx` | 20.11 | 36.94 | 143.55 | 19.54 | 0 | 6,477 | 753.1 | 3,407 |

`putik_tx` on one thread took 331 CPU s and ended after 6.1 minutes, against 434 CPU s and 7.5 minutes on two threads in run 22, and its router's passes left the same 87, 4, 1 and 0 violations. The metrics of detailed placement, clock-tree synthesis and global routing of both blocks equal run 22's. The receive router's passes on three threads against two:

| Router pass | Violations after it, F9 and run 22 | CPU s, F9 (3 threads) | Wall s, F9 | CPU s, run 22 (2 threads) | Wall s, run 22 |
|---|---|---|---|---|---|
| 0 | 1,526 | 929 | 384 | 990 | 508 |
| 1 | 181 | 1,045 | 357 | 946 | 481 |
| 2 | 129 | 508 | 186 | 582 | 304 |
| 3 | 0 | 201 | 79 | 230 | 128 |
| Whole router | 0 | 2,684 | 1,007 | 2,750 | 1,422 |

The router's result did not change with its thread count (one thread against two in T1, two against three here), and three threads did not cost more CPU time than two. Eight threads were not run, because this work had at most three. Fitted to a fixed part and a part that divides over the threads, the two runs give 177 s and 2,490 s, so eight threads would take about 490 s of wall time for the router (estimate). The two runs were made under different loads, so this figure is rough, and it holds only while the router has the cores to itself. The flow bench's fixed stages took 10.4 minutes up to global routing and 1.6 minutes after the router in run 22, so in the sign-off run the bench would take about 21 minutes in place of 36 (estimate, `runs/ci.md`, section on the split of the CI run).

## The receive block in blocks, with the clock-loss fixes

Run F10 took both blocks through the flow bench on commit 7a6c417: the receive logic split into one block a file, the hold released by the start word, `status_clear`, the tracker's windows against the reference window, the guard words after each start word in both blocks and the clean monitor window, with `flow/putik_rx.sdc` finding the word register and the ring counter's upper bits inside their blocks (synthesis flattens them, so each register's name begins with its instance's) and giving `status_clear` an input delay on `clk_local`. Command `FLOW_CORES=4 python3 benches/flow.py --dir build/flow3`, beside two other jobs.

| Block | Setup slow (ps) | Hold slow (ps) | Setup fast (ps) | Hold fast (ps) | Route violations | Cells | Cell area (µm²) |
|---|---|---|---|---|---|---|---|
| `putik_tx` | 160.53 | 61.72 | 291.37 | 28.12 | 0 | 593 | 68.4 |
| `putik_rx` | 14.01 | 43.89 | 143.53 | 21.06 | 0 | 6,896 | 808.5 |

The bench took 3,949 CPU s and 1,425 s of wall time for both blocks. The receive block grew by 419 cells and 55 µm² against run F8, and its worst setup slack at the slow library after global routing was 1.23 ps, repaired to 14.01 ps by the end. Two earlier starts of the receive block gave no figure. The first, on the split with `status_clear` and the tracker change, was stopped in its first stages once the constraints' patterns for the word register and the ring counter were found not to match the blocks' register names. The second, with the patterns mended but before the guard words, was stopped in detailed routing to make room for F10, with 3.71 ps of setup slack at the slow library after global routing.

## The scrambler, the transmitter reset and the margin checks

Run F11 took the scrambler, the start and guard words after the alignment words, the forwarded clock held off after the transmitter's reset and the relock in `putik_rx` through the flow bench on commit fa25c8b (`FLOW_CORES=4 python3 benches/flow.py --dir build/flowA`), beside the model benches of run M1. Run F12 added the margin checks of the phase search in `putik_rx_control.sv`, on commit e7447a8 (`FLOW_CORES=3 python3 benches/flow.py --dir build/final/flow`), beside the logic bench of run V4 for its first ten minutes. Both blocks read `rtl/putik_scrambler.sv` (`flow/putik_tx.mk`, `flow/putik_rx.mk`).

| Run | Block | Setup slow (ps) | Hold slow (ps) | Setup fast (ps) | Hold fast (ps) | Route violations | Cells | Cell area (µm²) |
|---|---|---|---|---|---|---|---|---|
| F11 | `putik_tx` | 142.93 | 62.36 | 292.62 | 28.54 | 0 | 746 | 90.5 |
| F11 | `putik_rx` | 21.47 | 47.38 | 142.69 | 22.37 | 0 | 6,859 | 813.1 |
| F12 | `putik_tx` | 142.93 | 62.36 | 292.62 | 28.54 | 0 | 746 | 90.5 |
| F12 | `putik_rx` | 18.29 | 44.50 | 141.27 | 23.68 | 0 | 7,654 | 901.9 |

F11 took 2,989 CPU s and 1,003 s of wall time, F12 3,490 CPU s and 1,350 s. The transmit block grew by 153 cells with the scrambler's 23 flops and the user clock enable apart from the clock's hold. The margin checks grew the receive block by 795 cells and 89 µm² against F11. Which paths set the slack was not read from the reports.

## The ring clock

The ring cell's line copy and buffer path moved to slvt devices with the delay line's chain after `ring_ck` was set at 250 ps on a ring period of 274.1 ps, and the period was not taken again (doc/failures/flow-ring-clock-after-slvt.md). Runs Y1 to Y4 are the ring bench or its deck at one corner (schematic), and runs F13 to F17 `benches/flow.py --blocks putik_rx` alone with up to four or six router threads, beside other jobs on the same 8 cores (extracted layout of the logic).

| Run | What ran | Outcome | CPU s |
|---|---|---|---|
| Y1 | Ring bench at the block runs' 2 ps step, `ring_ck` at 250 ps, five corners | 246.0 ps at ff_cold, 269.1 at ff_hot, 329.1 at tt, 430.7 at ss_cold and 470.1 at ss_hot: the ring is 4.0 ps faster than `ring_ck` at ff_cold. The drift bench's run of seven codes gives 246.01 ps at code 0 there | 19 to 24 a corner |
| Y2, Y3 | The same deck at ff_cold at 1, 0.5 and 0.25 ps | 240.9, 238.5 and 237.7 ps | 46 at 1 ps |
| Y4 | Ring bench at 0.5 ps, five corners | 238.5 ps at ff_cold, 261.4 at ff_hot, 322.2 at tt, 424.7 at ss_cold and 464.3 at ss_hot | 57 to 64 a corner |
| F13 | `ring_ck` at 225 ps, counter as in run 24 | Setup at the slow library −5.2 ps, from the top carry through a buffer to six enables of the upper bits; hold 42.7 ps slow and 21.3 ps fast, setup fast 116.3 ps, 0 routing violations | 3,356 |
| F14 | `ring_ck` at 235 ps, counter as in run 24 | Setup at the slow library 0.9 ps, hold 44.1 and 23.6 ps, setup fast 125.7 ps, 0 violations: met, but 3.5 ps below the ring | 3,079 |
| F15 | 225 ps, a carry for each group of three upper bits, the top group's from both lower groups' flags | Setup −38.9 ps, from the Johnson count into the third carry through four gates | 3,966 |
| F16 | 225 ps, both lower groups' flag registered with the middle group | −26.3 ps after global routing, from the top carry into that flag; stopped | |
| F17 | 225 ps, each group's flag registered alone on its carry | −12.7 ps after global routing, from the middle carry into its group's flag; stopped | |
| F18 | 225 ps, each flag registered on every edge from its group | −21.5 ps after global routing, from the Johnson count through a half adder into the third carry; stopped | |
| F19 | 225 ps, state 6 registered from state 5, so each carry's input is one gate | Setup at the slow library 1.9 ps, from the middle carry into its group's top bit; hold 38.6 ps slow and 18.4 ps fast, setup fast 124.1 ps, 0 routing violations, 7,434 cells, 879.2 µm². Kept | 3,084 on 8 cores |

The counter of F19 counts every edge of `ring_ck` as the counter of run 24 did: `tests/test_ring_counter.py` runs both in Icarus through 4,100 edges, over the wrap of all twelve bits, and through a clear. The logic bench's eight tracker cases passed on it (run Y5, `benches/logic.py --only track` on the N6 parameters of `runs/tx.md`, model with logic, 159 CPU s). `ring_ck` at 225 ps lies 13.5 ps (5.7 %) below the ring's 238.5 ps at ff_cold, and the ring bench holds that margin at every corner.

