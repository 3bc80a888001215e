# putik data slice

putik carries one lane of 8 Gb/s from a logic die down to an SRAM die stacked face to back below it, with no through-silicon via. The receive coil lies 40 µm below the transmit coil. The transmitter on the logic die pushes one current pulse per bit, with the bit's polarity, into a square spiral whose turn widths and spaces are graduated from turn to turn. The receive coil on the SRAM die sees the derivative of that current, and two StrongARM sense amplifiers sample it at half rate, each on its own delay line, from a 4 GHz clock that is forwarded over a second coil pair. The logic on each die trains the link after one stack reset, so your own logic only sends and takes 16-bit words. The slice is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from 0 to 105 °C. Nothing is drawn yet, so every figure below comes from the schematics or from the link model, never from an extracted layout.

## Operating conditions

The slice is specified at five corners. Ideal resistors and capacitors, wire loads included, are scaled by the corner's R and C spread.

| Corner | Process | Supply | Temperature | R and C scale |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | 1.0 |
| ss_cold | slow | 0.665 V | 0 °C | 1.2 |
| ss_hot | slow | 0.665 V | 105 °C | 1.2 |
| ff_cold | fast | 0.735 V | 0 °C | 0.8 |
| ff_hot | fast | 0.735 V | 105 °C | 0.8 |

Every net inside a leaf cell carries 0.15 fF of wire, every net between blocks 1 fF, the receive clock spine 3 fF and each coil terminal 10 fF. The amplifiers' and delay lines' internal loads can be scaled further by the parameters `wire_sa` and `wire_dly` (1 by default).

## Ports

The analog slice is two SPICE subcircuits, `putik_tx` on the logic die and `putik_rx` on the SRAM die. The logic is two SystemVerilog modules that carry the same names. The last column of each slice table gives the logic port or source that you connect to the pin. Bit 0 of every word and nibble is the first bit on the line.

### Transmit slice

| Pin | Direction | Function | Connect to |
|---|---|---|---|
| `ck4_in` | in | 4 GHz clock. It is buffered into true and complement phases | The die's clock source |
| `rst` | in | Clears the serialiser's dividers while high | Stack reset, asserted high |
| `txd0` to `txd3` | in | Nibble retimed on `ck2_tx` and serialised, `txd0` first | `txd[3:0]` |
| `en` | in | Data bridge enable | `data_en` |
| `seg0` to `seg3` | in | Data bridge segment enables, thermometer coded | `data_seg[3:0]` |
| `cken` | in | Clock bridge enable | `clock_en` |
| `ckseg0` to `ckseg3` | in | Clock bridge segment enables, thermometer coded | `clock_seg[3:0]` |
| `ck2_tx` | out | 2 GHz clock divided from `ck4_in` | `ck2_tx` |
| `tx_word_clk` | out | 500 MHz word clock (`ck2_tx`/4) | `tx_word_clk` and your transmit logic |
| `txc_p`, `txc_n` | out | Data coil | Transmit data coil |
| `txk_p`, `txk_n` | out | Clock coil, NRZ current that reverses on every `ck4_in` edge | Transmit clock coil |

### Receive slice

| Pin | Direction | Function | Connect to |
|---|---|---|---|
| `rxc_p`, `rxc_n` | in | Data coil, biased to two thirds of the supply inside the slice | Receive data coil |
| `rxk_p`, `rxk_n` | in | Clock coil | Receive clock coil |
| `gate` | in | Stops the amplifier and capture clocks while high. `ck2_rx` keeps running | `gate` |
| `trime0` to `trime5` | in | Even amplifier's trim DAC code | `trim_e[5:0]` |
| `trimo0` to `trimo5` | in | Odd amplifier's trim DAC code | `trim_o[5:0]` |
| `dlye0` to `dlye5` | in | Even amplifier's delay line code | `dly_e[5:0]` |
| `dlyo0` to `dlyo5` | in | Odd amplifier's delay line code | `dly_o[5:0]` |
| `rxd0` to `rxd3` | out | Deserialised nibble, `rxd0` earliest | `rxd[3:0]` |
| `ck2_rx` | out | 2 GHz receive clock, ungated, taken from the even line | `ck2_rx` |

### Supplies

Each block has its own supply pin, so that its share of the energy can be measured. All of them are nominally the same supply, and `vss` is common.

| Pin | Feeds | Energy group |
|---|---|---|
| `vdd_txck` | Transmit clock buffers (`tx_clkbuf`) | Serialiser and transmit clock buffers |
| `vdd_ser` | Serialiser (`ser_4to1`) | Serialiser and transmit clock buffers |
| `vdd_pg` | Pulse generator (`pulse_gen`) | Data bridge with pulse generator |
| `vdd_drv` | Data H-bridge (`hbridge`) | Data bridge with pulse generator |
| `vdd_ckdrv` | Clock H-bridge, its window held open | Clock bridge |
| `vdd_bias`, `vdd_ckbias` | Bias networks of the data and clock coils (`rx_bias`) | Receiver |
| `vdd_sa_e`, `vdd_sa_o` | Even and odd sense amplifiers (`sa_strongarm`) | Receiver |
| `vdd_dac_e`, `vdd_dac_o` | Even and odd trim DACs (`trim_dac6`) | Receiver |
| `vdd_sr` | Both SR latches (`sr_latch`) | Receiver |
| `vdd_des` | Deserialiser (`deser_2to4`) | Receiver |
| `vdd_ckamp` | Clock amplifier (`clk_hyst_amp`) | Clock receiver |
| `vdd_dly` | Both delay lines (`dly_line`) | Clock receiver |
| `vdd_ckbuf` | Receive clock buffers (`rx_clkbuf`) | Clock receiver |

### Transmit logic

`putik_tx` runs on `tx_word_clk`, which the serialiser divides from the 4 GHz clock, so the transmit side has no clock crossing.

| Port | Direction | Clock | Function |
|---|---|---|---|
| `tx_word_clk` | in | | Word clock from the slice |
| `ck2_tx` | in | | 2 GHz clock from the slice |
| `rst_n` | in | | Stack reset, asserted low |
| `tx_data[15:0]` | in | `tx_word_clk` | User word, taken at each edge where `tx_ready` is high |
| `tx_idle` | in | `tx_word_clk` | Requests idle while high |
| `tx_ready` | out | `tx_word_clk` | The next edge takes `tx_data` |
| `reg_write`, `reg_address[1:0]`, `reg_data[2:0]` | in | `tx_word_clk` | Register write port |
| `txd[3:0]` | out | `ck2_tx` | Nibble to the serialiser |
| `data_en` | out | `ck2_tx` | Data bridge enable |
| `data_seg[3:0]`, `clock_seg[3:0]` | out | `tx_word_clk` | Segment enables of the data and clock bridges |
| `clock_en` | out | `tx_word_clk` | Clock bridge enable |

### Receive logic

`putik_rx` has a datapath on the receive word clock `rx_word_clk` (`ck2_rx`/4) and a control part on the SRAM die's own 500 MHz `clk_local`, which keeps the time-outs running when the forwarded clock is absent. Received words leave on `rx_word_clk`, which is the transmitter's clock forwarded, so no word crosses to another clock.

| Port | Direction | Clock | Function |
|---|---|---|---|
| `ck2_rx`, `rxd[3:0]` | in | `ck2_rx` | Clock and nibbles from the slice |
| `rx_word_clk` | out | | Receive word clock, `ck2_rx`/4 |
| `rx_word[15:0]`, `rx_valid` | out | `rx_word_clk` | User words, valid after alignment and after each wake's start word |
| `gate` | out | `rx_word_clk` | Gates the amplifier and capture clocks in idle |
| `trim_e[5:0]`, `trim_o[5:0]` | out | held | Trim DAC codes |
| `dly_e[5:0]`, `dly_o[5:0]` | out | held | Delay line codes |
| `clk_local` | in | | Control clock, 500 MHz |
| `rst_n` | in | | Stack reset, asserted low |
| `status[7:0]` | out | `clk_local` | Status bits |

A user word taken at a `tx_word_clk` edge reaches `rx_word` within 4 word clocks (3.335 at the worst line delay and divider phase on the model).

## Modes

Neither die can talk back, so the transmitter follows a fixed schedule after each stack reset and the receiver follows it from what it sees. One stack reset must release the receiver no later than the transmitter.

| Mode | Transmitter sends | Word clocks | Receiver |
|---|---|---|---|
| Reset | Nothing, data bridge off, clock bridge on | | Holds every output at its reset value |
| Quiet | Nothing, clock bridge on | 512 | Checks the extreme trims, then trims both amplifiers at delay code 32 |
| PRBS7 | x^7 + x^6 + 1, seeded with all ones | 4096 | Waits for the first decision of 1, then sweeps all 64 delay codes and picks each amplifier's code |
| Quiet | Nothing | 256 | Trims both amplifiers again at their chosen delay codes |
| Alignment | Alignment word `0x0B3D` | 64 | Finds the word boundary |
| Data | User words | | `rx_valid` high from the first word that is not the alignment word |
| Idle | The four idle words, then the data bridge off | while `tx_idle` is high | Drops `rx_valid` on the fourth idle word and gates its clocks, listening for a wake in two words of every four |
| Wake | Eight words of all ones and the start word | 9 | Ungates on a whole word of ones, restores the codes, and raises `rx_valid` with the word after the start word |

The forwarded clock, `ck2_rx` and both gearboxes keep running in idle, and the codes are held, so leaving idle needs no training. The first valid word follows the first wake word within 32 word clocks (12.085 on the model).

### Training steps

Every decision count is a majority of 64 decisions of each amplifier. Each step has its own time-out on `clk_local`, and calibration stops at the first flag. You restart it with a stack reset.

| Step | Receiver action | Time-out (`clk_local` cycles) | Flag on failure |
|---|---|---|---|
| 1 | Sets both trims to their extremes at delay code 32 and expects all ones, then all zeros | Shared with step 2 | `restart` |
| 2 | Finds both trims by successive approximation: the sign from code 0, then each magnitude bit from the top | 1024 | `trim_timeout` |
| 3 | Moves both trims 15 codes (about 30 mV) towards deciding 0 and steps both delay codes by 4 every 8 cycles until a decision of 1 marks PRBS7 | 4096 | `prbs_timeout` |
| 4 | Restores the trims and sweeps both lines over codes 0 to 63, counting each amplifier's PRBS7 errors over 128 decisions at each code | 3072, shared with step 5 | `sweep_timeout` |
| 5 | Takes the centre of an error-free run with a failing code at each end for each amplifier, the odd one nearest one UI after the even one | Shared with step 4 | `no_eye` |
| 6 | Waits for the second quiet window and trims both amplifiers again at the chosen codes | 6144 | `retrim_timeout` |
| 7 | Finds the alignment word at one of 16 places in three words in a row and slips the gearbox to it | 1024 | `align_timeout` |

With the forwarded clock absent, or too weak to flip the clock amplifier, no receive word arrives and step 2 times out.

## Registers

### Transmit registers

| Register | Address | Bits | Reset | Function |
|---|---|---|---|---|
| Data strength | 0 | 2:0 | 4 | Data bridge segments on, 0 to 4 (larger values read as 4) |
| Clock strength | 1 | 2:0 | 4 | Clock bridge segments on, 0 to 4 |
| Enables | 2 | 0 | 1 | Data bridge enable, ANDed with the schedule's own enable |
| | | 1 | 1 | Clock bridge enable |

Keep both strengths at 4. Every result below was taken at full strength, and at two clock segments the clock lobes fall to the clock amplifier's upper threshold at the slow corners.

### Status

| Bit | Name | Set when |
|---|---|---|
| 0 | `trained` | Alignment is found and data flows |
| 1 | `restart` | The extreme trims did not read all ones and all zeros, because the receiver was released after PRBS7 began or was reset alone in data. The link needs a stack reset |
| 2 | `trim_timeout` | The first trim did not finish, because no receive words arrive |
| 3 | `prbs_timeout` | No decision of 1 came after the first trim |
| 4 | `sweep_timeout` | The sweep and search did not finish |
| 5 | `no_eye` | An amplifier has no error-free run with a failing code at each end |
| 6 | `retrim_timeout` | The second quiet window or its trim did not finish |
| 7 | `align_timeout` | No alignment was found |

### Codes

The receive logic drives the codes and holds them while the link runs. In idle each DAC gets its held trim code moved 15 codes towards deciding 0 (the wake offset), because a trimmed amplifier whose residual leans to 1 reads a quiet channel as ones.

| Code | Bits | Encoding | Step and range (schematic) |
|---|---|---|---|
| `trim_e`, `trim_o` | 5:0 | Sign in bit 5 (set raises the threshold), magnitude in bits 4:0. Code 31 lowers the threshold by 31 steps and code 63 raises it by 31 | Step 1.98 to 2.07 mV, range ±59.6 mV or more (offset bench at tt, ss_cold and ff_hot) |
| `dly_e`, `dly_o` | 5:0 | Binary, larger codes delay more | Largest step 5.50 ps or less, range 199.3 ps or more |

### Reserved words

User data must not contain the alignment word as its first word, nor the four idle words in order. Random data matches the idle sequence once in 2^64 words.

| Word | Value |
|---|---|
| Alignment | `0x0B3D`, sent 64 times |
| Idle sequence | `0x5A3C`, `0xC3A5`, `0x96E1`, `0x0E1B`, in this order |
| Wake | `0xFFFF`, sent 8 times |
| Start | `0xD2B4` |

## Channel

The coils are the project's own, on an assumed stack, because ASAP7 defines no thick metal. Each coil is copper 1.0 µm thick on a 0.5 µm grid, with 6 µm of dielectric to its own die's silicon and 30 µm of thinned silicon at 10 Ω·cm between the coil planes. Data and clock coils sit side by side at a 300 µm pitch. The figures come from the channel model at tt.

| Figure | Transmit coil | Receive coil |
|---|---|---|
| Outer size | 200 µm | 200 µm |
| Turns | 5 | 3 |
| Drawn widths, outer turn first | 11, 11.5, 12, 12.5, 13 µm | 1, 1, 1 µm |
| Drawn spaces | 1, 1.5, 1.5, 2 µm | 20.5, 21.5 µm |
| Inductance | 4.241 nH | 2.701 nH |
| DC resistance | 5.1 Ω | 41.0 Ω |

| Figure | Value |
|---|---|
| Coupling of the data pair | 0.341 |
| Coupling of the clock coil into the data coil | −0.0096 |
| Transfer efficiency at 4 GHz, graduated pair | 0.1945 (−14.22 dB) |
| Transfer efficiency at 4 GHz, uniform pair of equal area | 0.1931 |
| Clock coil into data coil at 4 GHz | −46.9 dB |
| Receive coil self-resonance with the receiver | 28.6 GHz |

![Channel transfer and crosstalk](channel_loss.png)

![Chosen coil pair](coil_pair.png)

## Results

Every result is from run 11, the sign-off run of record (`.ci/run` on a clean clone of commit 14421e4), unless a table names another run. Transistor figures come from ngspice on the schematics, that is, xschem netlists of the leaf cells with their wire loads. Model figures come from the link model on block runs of those schematics at the same corner. The lane carries 160 bits of PRBS7 at every corner. A short run proves no low error rate, because ngspice's devices are silent in transient, so the bit error rate is a model estimate with its assumed noise and jitter.

### Against the specification's limits

| Figure | Limit | tt | Worst over the corners | Source |
|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s | 0 | 0 of 158 bits | 0 at every corner (137 bits at ss_hot) | Lane, schematic |
| Pulse at the sampling instant | 50 mV or more | 142.2 mV | 86.4 mV at ss_hot | Lane, schematic |
| Energy per bit | 1.2 pJ or less at tt | 0.399 pJ | | Lane, schematic |
| Model against lane on sampling margin | 20 % or less | 5.2 % | 18.8 % at ff_hot | Lane and model |
| Offset after trim, 24 mismatch seeds | 12 mV or less | 2.03 mV | 2.03 mV | Offset bench, schematic |
| Offset before trim, 24 mismatch seeds | reported | 42.6 mV | 48.0 mV at ss_cold | Offset bench, schematic |
| Largest delay step | 8 ps or less | 4.73 ps | 5.50 ps at ss_hot | Delay bench, schematic |
| Smallest delay step | 0 or more | 1.68 ps | 0.93 ps at ff_cold | Delay bench, schematic |
| Delay range | 130 ps or more | 216.0 ps | 199.3 ps at ff_cold | Delay bench, schematic |
| Receive coil self-resonance | 20 GHz or more | 28.6 GHz | 26.0 GHz at the slow corners | Channel model into the receive schematics |
| Graduated pair over a uniform pair | reported | 0.69 % | 0.25 % at the fast corners | Channel model |
| Errors in 10^6 bits after training | 0 | 0 | 0 at every corner | Model |
| Bit error rate estimate, log10 | −12 or less (stretch) | −18.5 | −17.6 at ss_cold | Model estimate |
| Word clocks from transmit word to receive word | 4 or less | 3.335 | | Model with logic |
| Word clocks from idle exit to error-free words | 32 or less | 12.085 | | Model with logic |
| Failed cases of the logic testbench | 0 | 0 of 61 | | Model with logic |
| Weak coupling times out and flags | flagged | flagged | | Model with logic |
| Unknown outputs after reset | 0 | 0 | | Icarus |
| Setup and hold slack, route violations | | not run | | |

The estimate integrates Gaussian tails over the ISI distribution. It takes the amplifier's input noise from an ngspice `.noise` run (2.3 to 3.0 mV rms over the corners), 1.5 ps rms of random jitter, and the clock path's supply sensitivity (0.29 to 0.78 ps/mV) times 5 mV rms of supply noise.

### Lane at each corner

The logic trained on the model at each corner, and the transistor lane then ran on the codes that it found. The margin is the amplifier's input weighted by its aperture, less its offset at the trained trim code, at its worst over the compared bits. The model column gives the model's margin over the same bits. Room is each delay code's distance to the nearer end of its line.

| Corner | Errors / bits | Pulse (mV) | Margin even / odd, lane (mV) | Margin even / odd, model (mV) | Model against lane | Trim even / odd | Delay even / odd | Room even / odd | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 158 | 142.2 | 151.1 / 140.7 | 152.6 / 148.1 | 5.2 % | 3 / 4 | 24 / 27 | 24 / 27 | 0.399 |
| ss_cold | 0 / 157 | 107.3 | 98.8 / 103.1 | 113.1 / 117.6 | 14.5 % | 9 / 32 | 36 / 40 | 27 / 23 | 0.345 |
| ss_hot | 0 / 137 | 86.4 | 88.6 / 86.0 | 102.2 / 101.5 | 18.0 % | 11 / 33 | 29 / 33 | 29 / 30 | 0.334 |
| ff_cold | 0 / 158 | 177.5 | 174.9 / 174.4 | 173.9 / 175.6 | 0.7 % | 6 / 1 | 41 / 43 | 22 / 20 | 0.471 |
| ff_hot | 0 / 158 | 135.7 | 165.7 / 138.5 | 168.1 / 164.5 | 18.8 % | 6 / 1 | 35 / 36 | 28 / 27 | 0.472 |

At ss_hot the receive clock runs steadily only from about 5.4 ns into the lane, because the clock amplifier's mismatch sample toggles on the full clock lobe but not at 0.8 of it while the lobes build up. The comparison there starts at 5.88 ns, one word after the clock runs, and so covers 137 bits.

### Energy at tt

| Group | Lane, tt (pJ/bit) | Budget (pJ/bit) |
|---|---|---|
| Serialiser and transmit clock buffers | 0.005 | 0.12 |
| Data bridge with pulse generator | 0.107 | 0.25 |
| Clock bridge, NRZ at full strength | 0.221 | 0.35 |
| Bias, two amplifiers with DACs, SR latches, deserialiser | 0.010 | 0.15 |
| Clock amplifier, two delay lines, receive clock buffers | 0.056 | 0.18 |
| Total | 0.399 | 1.05 |

The clock bridge takes more than half of the energy. A later array of 16 lanes shares one forwarded clock, so that share per bit would fall sixteenfold.

### Delay line at each corner

These are the delay bench runs of the delay records, made through sign-off one corner at a time on the line as it stands. Run 11 gave the same figures wherever the summary above names them.

| Corner | Largest step (ps) | Smallest step (ps) | Range (ps) | Delay at code 0 (ps) |
|---|---|---|---|---|
| tt | 4.73 | 1.68 | 216.0 | 136.7 |
| ss_cold | 5.05 | 1.96 | 230.5 | 185.2 |
| ss_hot | 5.50 | 2.45 | 247.7 | 200.8 |
| ff_cold | 4.82 | 0.93 | 199.3 | 99.8 |
| ff_hot | 5.14 | 1.61 | 213.6 | 108.5 |

### Plots

| Plot | Run | Source |
|---|---|---|
| Channel transfer and crosstalk | AC run of the coil bench deck at tt on the chosen pair | Channel model |
| Chosen coil pair | The chosen pair's record | Channel model |
| Amplifier input over two UI at tt and ss_hot | Run 11, lane | Schematic |
| Training trace | Datasheet run at tt | Model with logic |
| Bathtub | Datasheet runs at tt, ss_cold and ss_hot | Model estimate on schematic block runs |
| Margin scan | Datasheet runs at tt and ss_hot | Model on schematic block runs |

The datasheet runs are five runs of the model bench on commit eded5c3, one corner at a time outside sign-off (`python3 benches/model.py --corner C`). Each made its own block runs on the schematics, trained the logic in Icarus on the model and sent 10^6 bits through the model. Every one trained to the codes of run 11, and the estimates at tt and ss_cold equal those of run 11.

| Corner | Errors / bits | log10 BER estimate | Margin even / odd (mV) | Noise (mV rms) | Supply jitter (ps rms) | Trim even / odd | Delay even / odd | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10^6 | −18.52 | 152.6 / 148.1 | 2.50 | 2.38 | 3 / 4 | 24 / 27 | 320 |
| ss_cold | 0 / 10^6 | −17.60 | 113.1 / 117.6 | 2.25 | 3.90 | 9 / 32 | 36 / 40 | 322 |
| ss_hot | 0 / 10^6 | −49.04 | 102.2 / 101.5 | 2.77 | 3.80 | 11 / 33 | 29 / 33 | 289 |
| ff_cold | 0 / 10^6 | −46.93 | 173.9 / 175.6 | 2.37 | 1.49 | 6 / 1 | 41 / 43 | 305 |
| ff_hot | 0 / 10^6 | −67.54 | 168.1 / 164.5 | 3.01 | 1.47 | 6 / 1 | 35 / 36 | 300 |

The bathtub moves one amplifier's sampling instant at a time and repeats the model's estimate there. The estimate carries the jitter through the slope of the input, so away from the pulse peak the jitter dominates the 2.3 to 3.0 mV of amplifier noise. The estimate stays below 10^−12 over only 6.9 to 9.8 ps around the trained instants, against 25 to 30 ps of drift in the receive clock path over the supply range (see Limitations). The margin scan holds the trims at their trained codes and steps both lines together. In both corners plotted, each trained code sits on its amplifier's largest margin or one code from it.

You can draw the plots again from any model or lane run folder, for example those that sign-off writes:

| Plot | Command |
|---|---|
| Channel | `python3 doc/plot_channel.py` |
| Training trace | `python3 doc/plot_training.py RUN/train/train_trace.csv --label "..."` |
| Bathtub | `python3 doc/plot_bathtub.py RUN_TT/blocks/params.json RUN_SS_COLD/blocks/params.json RUN_SS_HOT/blocks/params.json --label "..."` |
| Margin scan | `python3 doc/plot_margin_scan.py RUN_TT/blocks/params.json RUN_SS_HOT/blocks/params.json --label "..."` |
| Amplifier input | `python3 doc/plot_eye.py RUN --centroid-ps C --label "..." --out doc/eye_CORNER.png` on a lane run folder |

![Amplifier input at tt](eye_tt.png)

![Amplifier input at ss_hot](eye_ss_hot.png)

![Training trace at tt](training_tt.png)

![Bathtub](bathtub.png)

![Margin scan](margin_scan.png)

### Doubled wire loads

This table shows how each margin moves when the internal wire loads of both sense amplifiers and both delay lines double (`wire_sa` and `wire_dly` at 2). The logic is trained on the model at the same loads, and the whole lane runs again at every corner (`make lane-wire2`). The normal column is run 11, except for two rows. The delay row comes from the delay bench runs of the table above. The offset row is the offset of the lane's own amplifiers at their trained trim codes, from the offset block runs of the datasheet runs, which trained to the codes of run 11. It holds the share of the trim that cancels the clock crosstalk at the chosen delay code (about 12 mV at ss_hot), so it is larger than the residual of the offset bench.

| Corner | Figure | Normal loads | Doubled loads |
|---|---|---|---|
| tt | Pulse at the sampling instant (mV) | 142.2 | not run yet |
| tt | Margin even / odd (mV) | 151.1 / 140.7 | not run yet |
| tt | Offset at the trained trim code, even / odd (mV) | 2.8 / −0.7 | not run yet |
| tt | Largest delay step / range (ps) | 4.73 / 216.0 | not run yet |
| tt | Energy (pJ/bit) | 0.399 | not run yet |
| tt | Model against lane (%) | 5.2 | not run yet |
| ss_cold | Pulse at the sampling instant (mV) | 107.3 | not run yet |
| ss_cold | Margin even / odd (mV) | 98.8 / 103.1 | not run yet |
| ss_cold | Offset at the trained trim code, even / odd (mV) | −7.0 / 7.9 | not run yet |
| ss_cold | Largest delay step / range (ps) | 5.05 / 230.5 | not run yet |
| ss_cold | Energy (pJ/bit) | 0.345 | not run yet |
| ss_cold | Model against lane (%) | 14.5 | not run yet |
| ss_hot | Pulse at the sampling instant (mV) | 86.4 | not run yet |
| ss_hot | Margin even / odd (mV) | 88.6 / 86.0 | not run yet |
| ss_hot | Offset at the trained trim code, even / odd (mV) | −11.6 / 11.4 | not run yet |
| ss_hot | Largest delay step / range (ps) | 5.50 / 247.7 | not run yet |
| ss_hot | Energy (pJ/bit) | 0.334 | not run yet |
| ss_hot | Model against lane (%) | 18.0 | not run yet |
| ff_cold | Pulse at the sampling instant (mV) | 177.5 | not run yet |
| ff_cold | Margin even / odd (mV) | 174.9 / 174.4 | not run yet |
| ff_cold | Offset at the trained trim code, even / odd (mV) | −0.5 / 4.7 | not run yet |
| ff_cold | Largest delay step / range (ps) | 4.82 / 199.3 | not run yet |
| ff_cold | Energy (pJ/bit) | 0.471 | not run yet |
| ff_cold | Model against lane (%) | 0.7 | not run yet |
| ff_hot | Pulse at the sampling instant (mV) | 135.7 | not run yet |
| ff_hot | Margin even / odd (mV) | 165.7 / 138.5 | not run yet |
| ff_hot | Offset at the trained trim code, even / odd (mV) | −0.5 / 4.5 | not run yet |
| ff_hot | Largest delay step / range (ps) | 5.14 / 213.6 | not run yet |
| ff_hot | Energy (pJ/bit) | 0.472 | not run yet |
| ff_hot | Model against lane (%) | 18.8 | not run yet |

The lane does not print the delay line's step and range, so the doubled figures of that row need the delay bench with `wire_dly` at 2, which `make lane-wire2` does not run.

## Limitations

These items are open at this revision.

| Item | State |
|---|---|
| Drift after training | The receive clock path moves 25 to 30 ps over the supply range, against a pulse about 26 ps wide at half height. A link trained at one end of the supply range can fail at the other. No crossing run and no drift tracker exist yet |
| Clock amplifier mismatch | Over 25 mismatch seeds, one seed sticks low after one edge at ss_hot and two have negative hold margins at ss_cold. The clock amplifier needs an offset trim or a duty-cycle loop |
| Trim DAC targets | The step is 2.065 mV at ff_hot against a target of 2 mV, and the range 59.6 mV at ss_cold against a target of 60 mV. Both limits of the specification are met |
| Logic timing | The logic has not been through the kit's place-and-route flow, so setup and hold slack and route violations are not known |
| Layout | No block is drawn, so no figure comes from an extracted layout |
