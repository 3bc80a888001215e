# putik

putik is a through-die inductive-coupling data slice for a logic die stacked face to back over an SRAM die. One coil pair carries 8 Gb/s from the logic die down to the SRAM die, 40 µm below, with no through-silicon via. A second coil pair forwards the 4 GHz half-rate clock. The slice is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from 0 to 105 °C.

The transmitter serialises 4-bit words at 2 GHz and pushes one current pulse per bit, with the bit's polarity, into a graduated-width square spiral. The receive coil sees the derivative of that current, and two StrongARM sense amplifiers sample it at half rate on the forwarded clock. The coils are the project's own: turn width and spacing change from turn to turn, and the optimiser in `coil/` picks them for the largest transfer efficiency under a 20 GHz self-resonance bound.

```
 logic die (transmit)                                          SRAM die (receive)

 txd[3:0] @ 2 GHz ─► ser_4to1 ─► hbridge (pulsed) ══ data coils ══► rx_bias ─┬─► sa_strongarm (even) ◄─ trim_dac6
                        ▲          ▲                  │ k, skin,             └─► sa_strongarm (odd)  ◄─ trim_dac6
 ck4_in ─► tx_clkbuf ───┴─► pulse_gen                 │ eddy loss                  │ sr_latch ×2
                    └──────► hbridge (NRZ) ══ clock coils ══► rx_bias ─► clk_hyst_amp ─► dly_line ─► rx_clkbuf
                                                                                               │ ck_e, ck_o, ck_des, ck2_rx
                                                                          deser_2to4 ◄─────────┘ ─► rxd[3:0] @ 2 GHz
```

## Results

Every figure below comes from ngspice on the schematics (xschem netlists of the leaf cells with their wire loads) unless it says model. Nothing is drawn yet, so no figure comes from an extracted layout. Each names the run that made it; the records are in `runs/`.

The rows below are the specification's, as `signoff run signoff/putik.toml` judges them. Every figure in the table comes from one sign-off run, run 7 in `runs/lane.md`, made by `.ci/run` on a clean clone. Its `build/signoff/putik/report.json` holds every figure at every corner, and the Run column names the bench that printed it.

| Row | Limit | Typical | Worst over the corners | Run | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, typical (`prbs_errors_typical`) | 0 | 0 of 166 bits | | lane | schematic |
| PRBS7 errors at 8 Gb/s, every corner (`prbs_errors`) | 0 | 0 of 166 bits | 0 at every corner | lane | schematic |
| PRBS7 bits compared (`prbs_bits`) | 127 or more | 166 | 166 | lane | schematic |
| Pulse at the sampling instant (`pulse_at_sample`) | 50 mV or more | 96.7 mV | 28.8 mV at ss_hot (missed, pending) | lane | schematic |
| Energy per bit, typical (`energy_per_bit`) | 1.2 pJ or less | 0.390 pJ | | lane | schematic |
| Model against transistors (`model_agreement`) | 20 % or less | pending | | lane and model | model not built |
| Offset after trim (`sa_offset_trimmed`) | 12 mV or less | 2.03 mV | 2.03 mV | sa_offset, 24 seeds | schematic |
| Offset before trim (`sa_offset_raw`, reported) | | 42.6 mV | 48.0 mV at ss_cold | sa_offset, 24 seeds | schematic |
| Largest delay step (`delay_step`) | 8 ps or less | 5.19 ps | 6.90 ps at ss_cold | delay | schematic |
| Smallest delay step (`delay_monotonic`) | 0 or more | 1.84 ps | 1.37 ps at ff_cold | delay | schematic |
| Delay range (`delay_range`) | 130 ps or more | 216.7 ps | 199.8 ps at ff_cold | delay | schematic |
| Receive coil self-resonance with the receiver (`coil_self_resonance`) | 20 GHz or more | 28.6 GHz | 26.0 GHz at the slow corners | coil | channel model into the receive schematics |
| Graduated pair over a uniform pair (`coil_graduation_gain`, reported) | | 0.69 % | 0.25 % at the fast corners | coil | channel model |
| Long model run, bit error rate estimate, logic, latency, idle exit, flow | | pending | | model, logic, flow | not built |

The lane carries 166 compared bits of PRBS7 (more than one whole period) without error at all five corners. The short run proves no low error rate: ngspice's devices are silent in transient, and the bit error rate estimate comes with the model, which is not built yet.

The plan's budgets against the lane at the typical corner (run 7 in `runs/lane.md`):

| Budget | Plan | Lane, tt |
|---|---|---|
| Serialiser and transmit clock buffers | 0.12 pJ/bit | 0.005 pJ/bit |
| Data bridge with pulse generator | 0.25 pJ/bit | 0.106 pJ/bit |
| Clock bridge (NRZ, full strength) | 0.35 pJ/bit | 0.221 pJ/bit |
| Bias, two amplifiers with DACs, SR latches, deserialiser | 0.15 pJ/bit | 0.010 pJ/bit |
| Clock amplifier, delay line, receive clock buffers | 0.18 pJ/bit | 0.048 pJ/bit |
| Total (limit 1.2) | 1.05 pJ/bit | 0.390 pJ/bit |
| Smallest pulse in the PRBS run, slow corners | 72 mV | 76.6 mV (ss_cold), 28.8 mV (ss_hot) |
| Isolated pulse at the sampling instants, slow corners | 90 mV | 120.9 mV (ss_cold), 92.8 mV (ss_hot) |

## Getting started

Two commands do all the set-up and work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | Netlists the cells, optimises the coils and writes the channel, then runs the transistor lane at the typical corner and prints its figures |
| `make test` | The project's own tests (pytest), then `signoff run signoff/putik.toml`, whole |

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with OSDI, xschem, and Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (`.ci/run` installs the Python packages). The ASAP7 kit is read from `$PDK_ROOT/asap7`.

`signoff` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in the pending list below, and `SIGNOFF FAIL` means a check failed that is not listed.

While designing, run one bench at one corner:

```
signoff sim signoff/putik.toml lane --corner tt
python3 benches/lane.py --corner ss_cold      # the same bench outside signoff, in build/lane/
```

## Folders

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, one block a file, with the project's device symbols in `cells/sym/` |
| `spice/` | Hand-written levels above the leaf cells (`putik_tx`, `putik_rx`) |
| `coil/` | Coil solver, optimiser and channel netlist generator |
| `benches/` | Benches, as ngspice decks or Python command benches |
| `putik/` | ngspice runs and the lane's measurements |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the project's own cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Design review, design failure notes, plots and their generator |
| `runs/` | Records of bench runs, with CPU time, including failed attempts |

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| `coil` | command, every corner | Solver at the corner's spread and an AC run of the channel into the real receive cells: `rx_fsr_ghz`, `eta_gain_pct`, loss and crosstalk at 4 GHz |
| `delay` | deck, every corner | `dly_line` over all 64 codes in one stepped transient: `step_max_ps`, `step_min_ps`, `range_ps` |
| `sa_offset` | command, every corner | 24 fixed mismatch seeds on the amplifier and its DAC, raw offset, SAR trim and residual: `raw_max_mv`, `trimmed_max_mv`, `samples`, DAC step and range |
| `lane` | command, every corner | Aperture, trim and delay-line block runs, a one-bit run, then the whole transistor lane with PRBS7 and the bit comparison |

The lane bench prints `errors`, `bits`, `pulse_min_mv` (the smallest value of the sent bit's sign times the differential input at each amplifier's aperture centroid), `isolated_pulse_mv` (the one-bit run), the even and odd sampling margins, `energy_pj_per_bit` and each block's share of it.

## Pending

`signoff/pending` holds every row not yet met and every part of the specification not built yet. CI prints it at the end of every run. At this revision it reads:

```
putik:spec:pulse_at_sample       28.8 mV at ss_hot against 50 (first attempt, runs/lane.md): the even amplifier's margin there is 14 mV against 97 mV for the odd one, because its instant follows the odd one by 113 ps and precedes the next by 137 ps, and the delay code (2) sits at the low end of its range; ss_cold gives 76.6 mV and the other corners 97 mV or more
putik:spec:model_agreement       the link model is not built yet, so there is no model margin to compare
putik:spec:model_errors          the link model and its bench are not built yet
putik:spec:model_bits            the link model and its bench are not built yet
putik:spec:latency               the logic (putik_tx, putik_rx) and its cocotb bench are not written yet
putik:spec:idle_exit             the logic and its cocotb bench are not written yet
putik:spec:logic_bench           the logic and its cocotb bench are not written yet
putik:spec:weak_coupling_flag    the logic and its cocotb bench are not written yet
putik:spec:reset_unknowns        the logic and its Icarus reset test are not written yet
putik:spec:setup_slack_slow      the logic and its flow script are not written yet
putik:spec:hold_slack_slow       the logic and its flow script are not written yet
putik:spec:setup_slack_fast      the logic and its flow script are not written yet
putik:spec:hold_slack_fast       the logic and its flow script are not written yet
putik:spec:route_violations      the logic and its flow script are not written yet
rtl-putik_tx                     transmit logic (schedule, PRBS7 generator, registers, 16:4 gearbox) not written yet
rtl-putik_rx                     receive logic (gearbox, alignment, calibration, phase search, checker, sequencer, FIFO) not written yet
model-link                       bit-by-bit link model and its bench not built yet
fault-model                      the circuit fault that must move a row of the model comes with the model
fault-logic                      the logic fault comes with the logic
fault-layout                     no block is drawn yet, so there is no layout fault
lane-codes                       the lane's trim and delay codes come from a short search in the lane bench on its own block runs, not yet from the logic trained on the model
lane-wire2                       the lane with wire_sa and wire_dly at 2 at every corner, for the datasheet, is not run yet
review-S1                        receive words cross to clk_local through a FIFO with no common reference; the logic must deliver words on the receive word clock
review-S2                        PRBS7 start marked by a rise in transition density fails for trim residuals of opposite sign; the logic must offset both amplifiers while waiting
review-S3                        idle entry and exit are not signalled to the receiver; the logic needs an idle input, a start marker and a receive-valid output
review-S4                        holds: the receive clock path moves 25 to 30 ps over the supply range (runs/review_s4.md) against an isolated pulse 26 ps wide at half height; no tracking, matched delay or train-at-one-extreme runs yet
test-coil-table2-fem             listed miss: the solver sits 1.36 to 1.56 times below the FEM inductances of the coil paper's Table II on all seven coils (strict xfail in tests/test_coil.py); it agrees with the paper's equation 6 within 8 %, and the cause is not found
review-R2                        the delay line's largest step reads 6.90 ps at ss_cold (a carry read high by the stepped bench), over the 6 ps design target and within the 8 ps row
review-R9                        the lane costs about 1,080 CPU seconds a corner (6.5 CPU seconds a bit) against the plan's 1 second a bit, and the CI run under taskset -c 0,1 is not made yet
review-R10                       the trim DAC's step is 2.065 mV at ff_hot (target 2 mV or less) and its range 59.6 mV at ss_cold (target 60 mV or more)
review-R8                        clk_hyst_amp over 25 mismatch seeds: seed 13 sticks low after one edge at ss_hot, and seeds 6 and 13 have hold margins of -1.8 and -3.9 mV at ss_cold (runs/rxclk.md); sizing alone cannot cover the spread, so an offset trim on the clock amplifier or more load area with more current is needed
```

## Design documents

- `doc/design_review.rst`: the findings of the plan's reviews, with the fix and the run that covers each.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
- `doc/channel_loss.png`, `doc/coil_pair.png`: the channel's transfer and crosstalk, and the chosen coil pair, both from the channel model (`doc/plot_channel.py`).
- `doc/eye_tt.png`, `doc/eye_ss_hot.png`: the amplifier input over two UI in the PRBS run of run 7, schematic (`doc/plot_eye.py` on the lane's run folder).
- `doc/receive_logic.md`: rules for the logic, which is not written yet.
