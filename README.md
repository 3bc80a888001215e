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

The rows below are the specification's, as `signoff run signoff/putik.toml` judges them. The
lane figures come from the sign-off run of record (@RUN@), whose `build/signoff/putik/report.json`
holds every figure at every corner; the other figures come from the bench runs named in `runs/`.

| Row | Limit | Typical | Worst over the corners | Run | Source |
|---|---|---|---|---|---|
@ROWS@

The plan's budgets against the lane at the typical corner (@TTRUN@):

| Budget | Plan | Lane, tt |
|---|---|---|
@BUDGET@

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

@PENDING@

## Design documents

- `doc/design_review.rst`: the findings of the plan's reviews, with the fix and the run that covers each.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
- `doc/channel_loss.png`, `doc/coil_pair.png`: the channel's transfer and crosstalk, and the chosen coil pair, both from the channel model (`doc/plot_channel.py`).
