# putik

putik is a through-die inductive-coupling data slice for a logic die stacked face to back over an SRAM die. One coil pair carries 8 Gb/s from the logic die down to the SRAM die, 40 µm below, with no through-silicon via. A second coil pair forwards the 4 GHz half-rate clock. The slice is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from 0 to 105 °C.

The transmitter serialises 4-bit words at 2 GHz and pushes one current pulse per bit, with the bit's polarity, into a graduated-width square spiral. The serialiser takes the data bridge's enable with each nibble and retimes it with the nibble's bits, so the bridge turns on and off between the last bit of one word and the first bit of the next. The receive coil sees the derivative of that current, and two StrongARM sense amplifiers sample it at half rate on the forwarded clock, each through its own delay line. The coils are the project's own: turn width and spacing change from turn to turn, and the optimiser in `coil/` picks them for the largest transfer efficiency under a 20 GHz self-resonance bound.

The link trains itself. After one stack reset, `putik_tx` sends quiet, PRBS7, quiet and alignment words on a fixed schedule, then a start word and sixteen guard words, and `putik_rx` trims both amplifiers' offsets, finds each amplifier's run of error-free sampling phases on its own PRBS7 checker, checks each run again with its threshold moved by a margin to either side and takes the middle of the phases that pass at both, trims again at the chosen phases and aligns the words (`doc/logic.md`). User words are scrambled by an additive PRBS23 from the first word after each start word, so user data matches the idle sequence only by chance, about once in 2^60 words, unless it copies the scrambler's own sequence. The bit-by-bit link model in `model/` takes its parameters from block runs of the transistor cells at the same corner, and the logic is trained on it in Icarus. The transistor lane then runs on the codes that the logic found. Both logic blocks go through the kit's stock OpenROAD flow to a routed layout (`flow/`, `doc/layout.png`), timed at the slow and fast libraries with a 5 % derate.

The clock amplifier holds its own duty cycle with a slow loop on its output, which takes out most of its threshold offset and frees an output that mismatch has left stuck. After training, the receiver counts a replica ring of the delay line's and receive buffers' cells on the receive word clock about every microsecond, in data and in idle, and steps both delay codes when the count leaves its band, so the sampling instant can follow supply and temperature (`runs/drift.md`).

Every receive clock is the forwarded clock, so the receiver also watches it from its own `clk_local`. A stop of one word or more is flagged, and `rx_valid` stays low from the flag until the next wake, or until the alignment words of a restarted transmitter. A transmitter reset alone holds the forwarded clock off for the reset and 16 word clocks after it, so the receiver flags it before any word of the new schedule arrives, takes the new alignment and start words with the codes it holds, and sets `tx_restart`. Every loss is handled alike, however many came before it: the next wake's start word re-establishes the framing and releases the hold, the transmitter then sends sixteen guard words with `tx_ready` low, and `rx_valid` rises on the first user word only once a monitor window begun after the start word has closed clean, so a stop during the wake that the monitor flags late keeps that burst invalid. Each event sets its own status bit, which holds until you clear it through the write-one-to-clear mask `status_clear`. A lost 4 GHz cycle, which moves the word boundary by two bits, is found at the next idle or wake, whose words the receiver looks for at every bit shift, and the link takes the new shift without training; the words between the loss and that idle are wrong, and the receiver cannot see them (`doc/logic.md`, section on the loss of the forwarded clock).

```
 logic die (transmit)                                          SRAM die (receive)

 putik_tx ─16:4─► txd[3:0] @ 2 GHz ─► ser_4to1 ─► hbridge (pulsed) ══ data coils ══► rx_bias ─┬─► sa_strongarm (even) ◄─ trim_dac6
                                        ▲            ▲                  │ k, skin,              └─► sa_strongarm (odd)  ◄─ trim_dac6
 ck4_in ─► tx_clkbuf ───────────────────┴─► pulse_gen                   │ eddy loss                   │ sr_latch ×2
                    └──────────────────────► hbridge (NRZ) ══ clock coils ══► rx_bias ─► clk_hyst_amp ─┬─► dly_line (even) ─┐
                                                                                                       └─► dly_line (odd)  ─┴─► rx_clkbuf
                                                                      deser_2to4 ◄─ ck_des ─────────────────────────────────────┘
                                                                          └─► rxd[3:0] @ 2 GHz ─► putik_rx ─► rx_word[15:0], rx_valid
```

## Results

Every transistor figure below comes from ngspice on the schematics (xschem netlists of the leaf cells with their wire loads), and every model figure from the link model on block runs of those schematics at the same corner. No analog block is drawn, so no figure of the slice comes from an extracted layout. The logic's slack comes from the stock flow's own extraction of its routed layout. The figures come from one sign-off run, run 26 in `runs/ci.md`: `.ci/run` on a clean clone of commit bf5958b, whose `build/signoff/putik/report.json` holds every figure at every corner. Run 26 ended `SIGNOFF PASS`, with every row met, the stretch row `ber_estimate` among them, and faults 4 of 4 caught. Its offset, delay and coil figures equal run 24's and 23's to the last digit, so where the text below names run 18 or run 22 for them, run 26 gave the same figure. The serialiser's enable path left every trained code, the latency and the idle exit as in run 24. The pending list below holds the project's own open items.

| Row | Limit | Typical | Worst over the corners | Bench | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, typical (`prbs_errors_typical`) | 0 | 0 of 132 bits | | lane | schematic |
| PRBS7 errors at 8 Gb/s, every corner (`prbs_errors`) | 0 | 0 of 132 bits | 0 at every corner (128 to 132 bits) | lane | schematic |
| PRBS7 bits compared (`prbs_bits`) | 127 or more | 132 | 128 at the fast corners | lane | schematic |
| Pulse at the sampling instant (`pulse_at_sample`) | 50 mV or more | 113.6 mV | 70.4 mV at ss_hot | lane | schematic |
| Energy per bit, typical (`energy_per_bit`) | 1.2 pJ or less | 0.397 pJ | | lane | schematic |
| Model against transistors on sampling margin (`model_agreement`) | 20 % or less | 2.6 % | 6.7 % at ff_cold | lane | model and schematic |
| Errors in the long model run after training (`model_errors`) | 0 | 0 | 0 at every corner | model | model |
| Bits in the long model run (`model_bits`) | 10⁶ or more | 10⁶ | 10⁶ | model | model |
| Bit error rate estimate, log10 (`ber_estimate`, stretch) | −12 or less | −19.3 | −14.6 at ff_hot | model | model estimate |
| Offset after trim (`sa_offset_trimmed`) | 12 mV or less | 2.03 mV | 2.03 mV | sa_offset, 24 seeds | schematic |
| Offset before trim (`sa_offset_raw`, reported) | | 42.6 mV | 48.0 mV at ss_cold | sa_offset, 24 seeds | schematic |
| Largest delay step (`delay_step`) | 8 ps or less | 5.11 ps | 5.84 ps at ss_hot | delay | schematic |
| Smallest delay step (`delay_monotonic`) | 0 or more | 1.50 ps | 1.02 ps at ff_cold | delay | schematic |
| Delay range (`delay_range`) | 130 ps or more | 222.3 ps | 208.2 ps at ff_cold | delay | schematic |
| Receive coil self-resonance with the receiver (`coil_self_resonance`) | 20 GHz or more | 28.6 GHz | 26.0 GHz at the slow corners | coil | channel model into the receive schematics |
| Graduated pair over a uniform pair (`coil_graduation_gain`, reported) | | 0.69 % | 0.25 % at the fast corners | coil | channel model |
| Word clocks from transmit word to receive word (`latency`) | 4 or less | 3.578 | | logic | model with logic |
| Word clocks from idle exit to error-free words (`idle_exit`) | 32 or less | 28.328 | | logic | model with logic |
| Failed cases of the logic bench (`logic_bench`) | 0 | 0 of 101 | | logic | model with logic |
| Weak coupling times out and flags (`weak_coupling_flag`) | 1 | 1 | | logic | model with logic |
| Unknown outputs after reset (`reset_unknowns`) | 0 | 0 | | logic | Icarus |
| Tracked drift from ss at 0.735 V, 0 °C to ss_hot, errors (`drift_tracked_errors`, own row) | 0 | 0 of 10⁶ | | drift | model with logic |
| Tracked drift, wrong or lost words (`drift_tracked_words`, own row) | 0 | 0 of 44,426 | | drift | model with logic |
| Setup slack at the slow library, 5 % derate (`setup_slack_slow`) | 0 or more | | 0.002 ns (`putik_rx`; `putik_tx` 0.143 ns) | flow | extracted layout of the logic |
| Hold slack at the slow library (`hold_slack_slow`) | 0 or more | | 0.039 ns (`putik_rx`; `putik_tx` 0.062 ns) | flow | extracted layout of the logic |
| Setup slack at the fast library (`setup_slack_fast`) | 0 or more | | 0.124 ns (`putik_rx`; `putik_tx` 0.293 ns) | flow | extracted layout of the logic |
| Hold slack at the fast library (`hold_slack_fast`) | 0 or more | | 0.018 ns (`putik_rx`; `putik_tx` 0.029 ns) | flow | extracted layout of the logic |
| Detailed-routing violations (`route_violations`) | 0 | | 0 in both blocks | flow | router |
| Driven bits that the data bridge does not drive (`enable_missed_bits`, own row) | 0 | 0 of 32 | 0 at every corner | model (enable run) | schematic |
| Quiet bits that the data bridge drives (`enable_extra_bits`, own row) | 0 | 0 of 20 | 0 at every corner | model (enable run) | schematic |
| Ring's period at code 0 less the `ring_ck` period (`ring_period_margin`, own row) | 0 or more | 97.2 ps | 13.5 ps at ff_cold | ring | schematic |

The lane simulates 152 bits of PRBS7 at every corner and compares, without error, the 128 to 132 of them that are decided once the clock amplifier's duty-cycle loop has settled, from 5.5 ns into the run, more than one whole period. The short run proves no low error rate, because ngspice's devices are silent in transient. The bit error rate is a model estimate. Each decision's sampling instant moves by its own draw of the clock path's jitter, and the estimate integrates the amplifier noise's tail over every ISI pattern and over the jitter's distribution. It takes the amplifier's input noise from an ngspice `.noise` run (2.3 to 3.0 mV rms over the corners), 1.5 ps rms of random jitter, and the clock path's supply sensitivity (0.16 to 0.46 ps/mV) times 5 mV rms of supply noise, 1.7 to 2.8 ps rms in all. The timing margin sets it: each amplifier's worst-pattern eye is 34 to 54 ps wide about its trained instant. In run 18 the estimate reads 10^−24.6 at tt, 10^−11.5 at ss_cold, 10^−14.2 at ss_hot, 10^−15.2 at ff_cold and 10^−14.9 at ff_hot, with 2.06, 2.76, 2.73, 1.71 and 1.72 ps rms of jitter and 2.52, 2.27, 2.83, 2.37 and 3.02 mV rms of amplifier noise (model). It misses 10^−12 at ss_cold, where the phase search left the odd amplifier's instant 6 ps before the middle of its eye (pending list). The supply noise at which the estimate would reach 10^−12 is 4.8 mV rms at ss_cold and 5.8 to 9.5 mV rms elsewhere. The delay line's chain and the receive buffers' clock stages are on slvt devices, and the bridge's switch edges are slowed to widen the received pulse, both for timing margin (`runs/model.md`, section on jitter as a shift of the instant).

The trained codes and the margins at each corner (run 26; lane columns from the schematic, model columns and the needed setup from the model and its block runs). The clock lobe margin is the lane's smallest clock lobe less the clock amplifier's settled threshold of the same sign, the smaller of the two signs, and the capture's setup is the time from the odd SR latch's output settling to the `ck_des` edge that captures it, the smallest over the compared bits:

| Corner | trim even / odd | delay even / odd | Room to the line's end | Margin even / odd, lane (mV) | Margin even / odd, model (mV) | Clock lobe margin (mV) | Capture setup, lane / needed (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 / 4 | 34 / 34 | 29 / 29 | 113.3 / 114.3 | 110.4 / 115.0 | 128.6 | 66.6 / 15.0 | 0.397 |
| ss_cold | 33 / 8 | 20 / 20 | 20 / 20 | 83.6 / 89.3 | 85.0 / 90.5 | 67.9 | 46.2 / 19.9 | 0.327 |
| ss_hot | 10 / 32 | 45 / 44 | 18 / 19 | 69.8 / 61.3 | 71.3 / 63.6 | 32.2 | 42.1 / 20.6 | 0.327 |
| ff_cold | 8 / 1 | 46 / 46 | 17 / 17 | 144.3 / 151.5 | 134.6 / 144.8 | 176.4 | 82.9 / 7.3 | 0.482 |
| ff_hot | 6 / 2 | 41 / 40 | 22 / 23 | 134.3 / 140.1 | 129.6 / 133.4 | 159.9 | 83.2 / 7.8 | 0.482 |

The needed setup is the deserialiser's own, from the model's capture block run at the corner, which also gives the model the amplifier's and latch's resolve time and the deserialiser's clock to output in place of fixed constants. The block runs' resolve time and clock to output agree with the lane's own within 1.5 ps at every corner (`runs/lane.md`). The clock amplifier's thresholds come from its own block runs, settled at the full lobe and then stepped down, and from rest (`runs/rxclk.md`).

The plan's energy budgets against the lane at the typical corner (run 18):

| Budget | Plan | Lane, tt |
|---|---|---|
| Serialiser and transmit clock buffers | 0.12 pJ/bit | 0.005 pJ/bit |
| Data bridge with pulse generator | 0.25 pJ/bit | 0.088 pJ/bit |
| Clock bridge (NRZ, full strength) | 0.35 pJ/bit | 0.228 pJ/bit |
| Bias, two amplifiers with DACs, SR latches, deserialiser | 0.15 pJ/bit | 0.010 pJ/bit |
| Clock amplifier with its loop, two delay lines, receive clock buffers | 0.18 pJ/bit | 0.065 pJ/bit |
| Total (limit 1.2) | 1.05 pJ/bit | 0.396 pJ/bit |

The slice still trains and carries 10⁶ bits without error in the model with the coupling of both coil pairs scaled down to 0.55 at tt, 0.71 at ss_cold, 0.83 at ss_hot, 0.46 at ff_cold and 0.52 at ff_hot, and at every corner it is the clock amplifier's settled threshold that stops it first (`make coupling` on commit 4b93f41, `runs/coupling.md`, model). A transistor lane at ss_hot at 0.87 of the coupling, trained by the logic at that coupling, carried every compared bit with a pulse of 60.0 mV and a clock lobe 5.1 mV above that threshold (schematic, commit a47dd03, `runs/coupling.md`). The datasheet gives the figure at each corner.

With the sense amplifiers' and delay lines' wire loads doubled, the lane still carries every bit at every corner, with a pulse of 87.6 mV or more and the model within 12.2 % (`make lane-wire2`'s command, `runs/wire2.md`, section on the halves delay table, schematic). `doc/datasheet.md` gives every margin at both loads.

## Getting started

Two commands do all the set-up and work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | Installs the pinned Python packages, netlists the cells, optimises the coils and writes the channel, then runs the lane bench through `signoff sim` at the typical corner: the model's block runs, the logic's training on the model and the transistor lane, whose simulated time it reports as it goes. It ends with one line naming the rows met, missed or not measured, and fails when the bench failed or a row was missed or not measured |
| `make test` | Installs the pinned Python packages, then the project's own tests (pytest) and `signoff run signoff/putik.toml`, whole |

Longer sweeps are make targets whose results are recorded in `runs/`:

| Command | What it runs | Record |
|---|---|---|
| `make lane-wire2` | The lane at every corner with the amplifiers' and delay lines' wire loads doubled, the corners side by side | `runs/wire2.md` |
| `make clock-seeds` | The forwarded clock path over 24 mismatch seeds of the clock amplifier at every corner | `runs/rxclk.md` |
| `make crossings` | Each block's shortest bench at nine crossings of supply, temperature, process and passives | `runs/crossings.md` |
| `make drift` | Training on the model at one end of supply and temperature and a long model run at the other, for each process | `runs/drift.md` |
| `make r2-sweep` | The phase search with the clock path's fixed delay swept over one UI at ff_hot | `runs/logic.md` |
| `make coupling` | The coupling of the data and clock coil pairs scaled together in the model at every corner, with training by the logic and 10⁶ bits at each scale, for the lowest scale that still trains without error and what limits it there | `runs/coupling.md` |

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with OSDI, xschem, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD and KLayout, the kit's stock OpenROAD flow scripts at `$FLOW_HOME`, and Python 3.11. `make lane`, `make test` and `.ci/run` install the Python packages that the project imports (numpy, scipy, matplotlib, pillow, pytest and cocotb 2.1) from one pinned list, `requirements.txt`, into the Python that runs them, so use a virtual environment if you want them kept apart. The ASAP7 kit is read from `$PDK_ROOT/asap7`.

`signoff` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in the pending list below, and `SIGNOFF FAIL` means a check failed that is not listed.

While designing, run one bench at one corner:

```
signoff sim signoff/putik.toml lane --corner tt
python3 benches/lane.py --corner ss_cold      # the same bench outside signoff, in build/lane/
python3 benches/model.py --corner ss_hot      # block runs, training and 10^6 bits in the model
python3 benches/logic.py --params build/model/tt/blocks/params.json --only idle
```

A whole `.ci/run` on 8 cores took 49 minutes of wall time and 315 CPU minutes in run 26 (`runs/ci.md`), against 37 minutes and 238 CPU minutes in run 24. Each set of block runs runs its three independent groups side by side, the receive block's detailed router takes every core once the other benches have ended, and the flow fault is caught after placement. The enable run adds 124 to 135 CPU s to each of the 13 sets of block runs and the ring bench about a minute a corner, and every bench of run 26 took more CPU time than in run 24 on the same work, which is the spread that CPU time shows on this machine. The five lanes took 98 CPU minutes and the stock flow 76, and the flow still sets the wall time. The CPU time is over the 200 CPU minutes that a CI run on 2 cores can afford, and stands in the pending list as review R9.

## Folders

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, one block a file, with the project's device symbols in `cells/sym/` |
| `spice/` | Hand-written levels above the leaf cells (`putik_tx`, `putik_rx`) |
| `rtl/` | Transmit and receive logic in SystemVerilog, one module a file: `putik_tx`, and `putik_rx` with its blocks and synchronisers (`putik_rx_*.sv`, `doc/logic.md`) |
| `flow/` | The stock-flow script, each block's flow configuration and constraints, and the flow's per-corner slack report |
| `model/` | Bit-by-bit link model and the block runs that give its parameters |
| `tb/` | cocotb testbench of the logic around the model, the training run and the reset test |
| `coil/` | Coil solver, optimiser and channel netlist generator |
| `benches/` | Benches, as ngspice decks or Python command benches |
| `putik/` | ngspice runs, shared deck pieces and the lane's measurements |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the project's own cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Logic guide, design review, design failure notes, plots and their generators |
| `runs/` | Records of bench runs, with CPU time, including failed attempts |

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| `coil` | command, every corner | Solver at the corner's spread and an AC run of the channel into the real receive cells: `rx_fsr_ghz`, `eta_gain_pct`, loss and crosstalk at 4 GHz |
| `delay` | deck, every corner | `dly_line` over all 64 codes in one stepped transient: `step_max_ps`, `step_min_ps`, `range_ps` |
| `sa_offset` | command, every corner | 24 fixed mismatch seeds on the amplifier and its DAC, raw offset, SAR trim and residual: `raw_max_mv`, `trimmed_max_mv`, `samples`, DAC step and range |
| `model` | command, every corner | The model's block runs, training by the logic in Icarus on the model, then 10⁶ bits in the model: `errors`, `bits`, `ber_log10` with its assumed noise and jitter, each amplifier's margin, its worst-pattern eye (`eye_width_ps` and each edge) and `supply_noise_tolerance_mv`. Its enable run on transistors gives `enable_missed_bits` and `enable_extra_bits`, the schedule's driven bits that the data bridge does not drive and its quiet bits that it does, and the enable's lead in bits that the model takes |
| `logic` | command, no corners | Its own tt block runs, 101 cocotb cases of the logic around the model and the Icarus reset test: `failures`, `latency_words`, `idle_exit_words`, `weak_coupling_flagged`, `reset_unknown_outputs` |
| `lane` | command, every corner | The model's block runs, training by the logic on the model, then the whole transistor lane with 152 bits of PRBS7 on the trained codes and the bit comparison from 5.5 ns, with the clock lobe margin and the capture's setup time |
| `drift` | command, no corners | Block runs at ss with 0.735 V and 0 °C and at ss_hot, training at the first, the logic's drift case with the replica-ring tracker from the first to the second during data and back during idle, then 10⁶ model bits at the second on the tracked codes: `tracked_errors`, `tracked_word_mismatches` |
| `ring` | command, every corner | The replica ring's block run at code 0: `ring_period_code0_ps`, the `ring_ck` period of `flow/putik_rx.sdc` and `ring_period_margin_ps`, the first less the second |
| `flow` | command, no corners | `flow/run.sh` on `putik_tx` and `putik_rx` side by side, then the flow's own reports: `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` (worst of both blocks at each library corner, OpenSTA on the flow's extraction), `route_violations`, and each block's cells, cell area and slack |

The lane bench prints `errors`, `bits`, `pulse_min_mv` (the smallest value of the sent bit's sign times the differential input at each amplifier's aperture centroid), the even and odd sampling margins (the input weighted by the amplifier's aperture, less its offset at the trained trim code) beside the model's over the same bits, `margin_error_pct` (the worse amplifier's model margin against its transistor margin), the trained codes and each delay code's room to the nearer end of its line, `energy_pj_per_bit` and each block's share of it, the model's eye widths and supply noise tolerance at the trained codes, and its CPU time split into block runs, training and lane. From the clock path it prints `clock_lobe_margin_mv` (the smallest clock lobe at the clock coil's terminals less the clock amplifier's settled threshold of the same sign, the smaller of the two signs), `capture_setup_ps` (from the odd SR latch's output settling to the `ck_des` edge that captures it, the smallest over the compared bits), the latches' own resolve time and the deserialiser's clock to output beside the model's `timing_*_ps`, and `duty_drift_mv`, how far the duty-cycle loop's nodes move over the compared stretch. Every figure is taken from 5.5 ns, or three periods after the receive clock starts if that is later. The offset in the margin is the one that the model's block run measured for the lane's own mismatch sample at the trained trim code, and the model uses the same offset, so `margin_error_pct` compares the input waveform and its timing, not the amplifier's threshold on a running clock.

Four planted faults come with the parts they guard, each a patch in `tests/faults/` that sign-off applies to a copy of the project. The delay line's swapped code pins fail `delay_monotonic`. A 3 fF load on the chain that closes the even data window is caught by `make check-model` (the model bench at ss_hot), whose training stops with an alignment time-out in run N10 (`runs/tx.md`), after no eye in run 18 and errors in the long model run in earlier runs. A phase search that keeps the first error-free code is caught by `make check-search` (the logic's eye cases on the model's made-up parameters). The serialiser clock's period written in ns in `flow/putik_tx.sdc`, where the kit's constraints are in ps, is caught by `make check-flow-tx`, which takes `putik_tx` alone through the stock flow to the end of placement and fails on the negative worst setup slack in the flow's own report of that stage (−300.5 ps with the fault, +166.4 ps without it, runs P1 to P4 in `runs/flow.md`). The fault touches only the transmit block's constraints, so the receive block's flow, the dearer of the two, is not run again for it.

## Pending

`signoff/pending` holds every row not yet met and every part of the specification or its reviews not built yet. CI prints it at the end of every run. At this revision every row of the specification is met and every part of it is built. The list holds the project's own open items: the review findings still open, the crossing and trim DAC findings, the CI run's CPU time, two finds in the logic bench and the RTL, the clock amplifier's weakest mismatch seed at ss_hot, and what the coupling margin's model leaves out. It reads:

```
review-S4                        the six crossing runs that train at one end of supply and temperature and run at the other fail on the trained codes, the delay line and receive buffers moving 38 to 80 ps (make drift, runs/drift.md); the replica-ring tracker (ring_osc, putik_rx) holds the ss pair in the model with the logic (bench drift) and held the tt and ff pairs on the design before the clock amplifier's loop; the lane at ss_hot on the tracker's codes (trims 32 / 5, delay codes 2 / 1) reads 0 errors in 144 bits with a pulse of 85.7 mV and margins 76.5 / 93.1 mV, within 10.1 % of the model (runs/drift.md), against 62 errors in 133 bits on the codes trained at ss_high_cold without the tracker (finding L4 is the same case); those lane figures are from the clock path before it moved to slvt; on run 18's design (slvt line, buffers and ring copy) the drift bench's tracker holds 14 / 13 at ss_hot, 13 codes from the line's end, with 0 errors in 10^6 model bits and 0 of 44,459 words wrong, and the lane on those codes was not run; it stays open because the ring is not in the transistor receive slice and the tt and ff pairs were not run with the tracker on the final design
review-R10                       the trim DAC's step is 2.065 mV at ff_hot (target 2 mV or less) and its range 59.6 mV at ss_cold (target 60 mV or more), a weakest range over strongest step of 28.9 against 30; three recorded attempts (runs/rx.md, section on the trim DAC over corners) reached 29.0, 29.7 and 29.8 and were undone; the offset after trim stays 2.4 mV or less
rx-offset-first-decision         the sa_offset bench and the model's trim table take every threshold on the first decision out of a DC operating point; on the third decision of a running clock the DAC's step and range read 3 to 5 % higher at the cold corners (doc/failures/rx-dac-first-decision.md), which no bench or row covers yet
review-R9                        run 26, the sign-off run of record, took 18,873 CPU s (315 CPU minutes) and 49 minutes of wall time on 8 cores (runs/ci.md), against 14,290 CPU s and 37 minutes in run 24; the enable run adds 124 to 135 CPU s to each of the 13 sets of block runs and the ring bench 51 to 63 CPU s a corner, and every other bench also took more CPU time than in run 24 on the same work; the CPU time is over the 200-minute budget, and a 2-core machine would need at least 158 minutes by it, against the 120 allowed, so a CI machine with 2 cores would not finish; three attempts are recorded (runs/ci.md, section on run 23): the flow fault caught after placement and the receive router on every core, the block runs in three groups side by side, and the settled threshold search with the lane's operating point and tail; every stretch that the block runs and the lane simulate is read and 90 % of their time is device evaluation at the 2 ps step limit (runs/model.md), and trapezoidal integration at 2.5 ps, nearer a 1 ps reference and 19 % cheaper in the lane, moves every figure and was not taken; the CI run under taskset -c 0,1 is not made
test-coil-table2-fem             listed miss: the solver sits 1.33 to 1.52 times below the FEM inductances of the coil paper's Table II on all seven coils (strict xfail in tests/test_coil.py); it agrees with the paper's equation 6 within 8 %, and the cause is not found
test-jitter-free-cases           listed misses: five pytest cases written for the slope model expect no jitter penalty (three in tests/test_model_link.py on a 20 ps plateau and on the made-up parameters at fixed codes, two in tests/test_plots.py on a 10 ps plateau); the corrected model charges the jitter's reach past those pulses (10^-4.6 against 10^-15.5 on the 20 ps plateau, 2 errors in 10^6 bits on the made-up parameters, whose estimate is 10^-5.5), so they fail as strict xfails; wide-plateau and triangle cases hold the known answers
crossing-trim-dac                the trim DAC misses its step (2.136 mV at ss_high_cold) or its range (58.2 mV at ss_hot_rc_fast) at all nine crossings, because its ladder follows vdd_rx (doc/failures/crossing-trim-step-supply.md); the offset after trim stays 2.4 mV or less
logic-synthetic-cases            benches/logic.py --synthetic fails 1 of 61 cases, even_odd_20ps (align_timeout at codes 24 / 33): on the model's made-up parameters the bench's eyes_apart settles the odd pulse about 2 UI less 30 ps away instead of 20 ps, so the case tests no 20 ps skew there; it passes on block-run parameters (runs/logic.md, section on the wake wait); the bench's search for the shift is not mended; the ten cases of a lost forwarded clock pass on the made-up parameters (run K7, runs/logic.md), and the 61 others were not run there again on the new receive logic
crossing-ber-estimate            the stretch row's model estimate missed 1e-12 at two crossings on the halves delay table (ber_log10 -9.90 at ff_low_hot and -8.47 at ss_cold_r_high_c_low, no error in 10^6 bits at either, runs/crossings.md); that record was made with the model that carried jitter through the slope at the instant, with the clock path before it moved to slvt and with the phase search before its margin checks, and the crossings were not run again; the locked corners now meet 1e-12 with the margin checks (runs/model.md, section on the search centred on the eye)
logic-even-odd-skew              on the tt block-run parameters the case even_odd_20ps puts the eye centres 15.5 ps apart, not 20 ps, because eyes_apart in benches/logic.py returns its last move after three tries without converging; the case passes (codes 17.2 ps apart), but tests no 20 ps skew there (found while the harness's CPU time was cut, runs/logic.md)
logic-icarus-sensitivity         Icarus 13 reports that the always blocks at rtl/putik_tx.sv lines 98 and 99, rtl/putik_rx_framing.sv line 113, rtl/putik_rx_control.sv lines 52, 114, 115, 144 and 156 and rtl/putik_rx_status.sv lines 28 to 30 are sensitive to all bits of a vector that they select from with a loop index or a variable, so they run again on any change of it; this costs simulation time only and is not mended
clock-seeds-ss_hot               the clock path's sweep over 24 mismatch seeds of the clock amplifier (make clock-seeds, runs/rxclk.md, schematic), rerun with the mended threshold run, fails seed 17 at ss_hot: its output skips one cycle near 2.8 ns while the duty-cycle loop swings and then runs on every lobe from 3.3 ns, and its settled lobe margin is 16.8 mV, the smallest of the 120 seed runs (77.4 mV with the earlier method); the clock amplifier cell was not changed, and the lane's own seed (131) keeps 31.3 mV at ss_hot
crossing-clock-path              the clock_path rows of runs/crossings.md come from the bench's earlier threshold run, which drove the test lobe into the amplifier's pins through 1.2 kohm and read the loop before it settled, and so read seed 131's thresholds 33 to 52 mV low at ss_hot (runs/rxclk.md); the crossings were not run again with the mended bench
coupling-data-alone              make coupling prints the data margin alone (coupling_min_data, 0.20 to 0.40 of the coupling) with the clock's arrival and the pulse shapes of the full-coupling block runs; at 0.80 of the coupling at ss_hot the lane's sampling clocks come 7 to 10 ps later than the model's and its margins fall 6 to 10 mV short of them (margin_error_pct 25.2, runs/coupling.md), so that figure is optimistic and is not given as a margin; the coupling margin itself is set by the clock amplifier's settled threshold at every corner
review-A4                        the clock coil at least 300 um from every data coil of the 16-lane array, and the lanes beside it trained in the array's model run, are not built yet
review-A5                        the array's model run inside the model bench at 10^5 bits within one CPU minute a corner is not built yet
review-A7                        the stagger of alternate lanes chosen on the worst corner of the worst lane, with each victim's crosstalk printed for each stagger, is not built yet
training-prbs-watch-quiet        the wait for PRBS7 (training step 3) ends on the quiet channel at the slow corners: on the model bench's block runs with the logic of this issue the first decision of 1 came at 528.7 ns at ss_cold and 622.7 ns at ss_hot, while the transmitter's PRBS7 begins about 1,044 ns after release (tt, ff_cold and ff_hot waited until 1,052.7 to 1,054.9 ns), so the sweep's first codes are counted on a quiet channel and fail; the trained eyes there lie at codes 20 and 45, so no figure moved, but an eye at the lowest codes would be missed; found while the margin checks were timed (doc/logic.md, section on training), cause not found and not mended
```

## Design documents

- `doc/logic.md`: the transmit and receive logic, its ports, registers, schedule, idle words and status bits.
- `doc/design_review.rst`: the findings of the plan's reviews, with the fix and the run that covers each.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
- `doc/channel_loss.png`, `doc/coil_pair.png`: the channel's transfer and crosstalk, and the chosen coil pair with its drawn turns, both from the channel model (`doc/plot_channel.py`).
- `doc/eye_tt.png`, `doc/eye_ss_hot.png`: the amplifier input over two UI in the PRBS run of run 18, schematic (`doc/plot_eye.py` on the lane's run folder).
- `doc/datasheet.md`: the slice's ports, modes, registers and results at every corner, with the doubled wire loads.
- `doc/training_tt.png`: the logic's trim steps and delay sweep with the even and odd checkers' errors, on the model at tt in run 18 (`doc/plot_training.py` on the lane bench's training trace).
- `doc/layout.png`: both logic blocks as the stock flow routed them in run 26 (commit bf5958b), from the flow's own pictures (`doc/plot_layout.py` on the flow bench's folder of that run).
- `runs/flow.md`: the flow runs, their clocks and exceptions, slack, cells, area and CPU time.
- `doc/bathtub.png`, `doc/margin_scan.png`: the model's error-rate estimate against sampling instant, and each amplifier's margin against delay code, from run 18's model bench runs (`doc/plot_bathtub.py`, `doc/plot_margin_scan.py`).
