# putik data slice

putik carries one lane of 8 Gb/s from a logic die down to an SRAM die stacked face to back below it, with no through-silicon via. The receive coil lies 40 µm below the transmit coil. The transmitter on the logic die pushes one current pulse per bit, with the bit's polarity, into a square spiral whose turn widths and spaces are graduated from turn to turn. The receive coil on the SRAM die sees the derivative of that current, and two StrongARM sense amplifiers sample it at half rate, each on its own delay line, from a 4 GHz clock that is forwarded over a second coil pair. The logic on each die trains the link after one stack reset, so your own logic only sends and takes 16-bit words. The clock amplifier holds its own duty cycle with a slow loop on its output. After training, the receiver counts a replica ring of the delay line and receive buffers and steps both delay codes when the count drifts, so the sampling instants follow supply and temperature. The slice is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from 0 to 105 °C. Nothing is drawn yet, so every figure below comes from the schematics or from the link model, never from an extracted layout.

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
| `rst` | in | Clears the serialiser's dividers and the data bridge's enable while high | Stack reset, asserted high |
| `txd0` to `txd3` | in | Nibble retimed on `ck2_tx` and serialised, `txd0` first | `txd[3:0]` |
| `en` | in | Data bridge enable, taken with the nibble on `ck2_tx` like `txd0` to `txd3`. The bridge switches between the last bit of the nibble before and the first bit of this one | `data_en` |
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
| `tx_data[15:0]` | in | `tx_word_clk` | User word, taken at each edge where `tx_ready` is high, and scrambled |
| `tx_idle` | in | `tx_word_clk` | Requests idle while high |
| `tx_ready` | out | `tx_word_clk` | The next edge takes `tx_data`. Low in training, idle, wake, and the start word and 16 guard words that end training and each wake |
| `reg_write`, `reg_address[1:0]`, `reg_data[2:0]` | in | `tx_word_clk` | Register write port |
| `txd[3:0]` | out | `ck2_tx` | Nibble to the serialiser |
| `data_en` | out | `ck2_tx` | Data bridge enable, launched with the first nibble of a word. Connect it to `en` as `txd[3:0]` to `txd0` to `txd3`, so the serialiser takes both on the same edge |
| `data_seg[3:0]`, `clock_seg[3:0]` | out | `tx_word_clk` | Segment enables of the data and clock bridges |
| `clock_en` | out | `tx_word_clk` | Clock bridge enable, low in reset and for 16 word clocks after it |

### Receive logic

`putik_rx` has a datapath on the receive word clock `rx_word_clk` (`ck2_rx`/4) and a control part on the SRAM die's own 500 MHz `clk_local`, which keeps the time-outs running when the forwarded clock is absent. Received words leave on `rx_word_clk`, which is the transmitter's clock forwarded, so no word crosses to another clock. The block is written one module a file (`rtl/putik_rx_*.sv`): the gearbox, the framing, two PRBS7 checkers, the replica ring's window and counter, the forwarded-clock monitor, the training control, the drift tracker and the status register, with each clock crossing in a synchroniser block of its own (`doc/logic.md`, section on the blocks).

| Port | Direction | Clock | Function |
|---|---|---|---|
| `ck2_rx`, `rxd[3:0]` | in | `ck2_rx` | Clock and nibbles from the slice |
| `rx_word_clk` | out | | Receive word clock, `ck2_rx`/4 |
| `rx_word[15:0]`, `rx_valid` | out | `rx_word_clk` | User words, descrambled, valid after the start word and guard words that end training and each wake |
| `gate` | out | `rx_word_clk` | Gates the amplifier and capture clocks in idle |
| `trim_e[5:0]`, `trim_o[5:0]` | out | held | Trim DAC codes |
| `dly_e[5:0]`, `dly_o[5:0]` | out | held | Delay line codes, stepped by the drift tracker after training |
| `ring_ck` | in | | Replica ring output, counted on its rising edges |
| `ring_en` | out | `rx_word_clk` | Runs the replica ring for one count window |
| `ring_code[5:0]` | out | `clk_local` | Delay code of the ring's line, `dly_e` except during the first count |
| `clk_local` | in | | Control clock, 500 MHz (section on `clk_local`) |
| `rst_n` | in | | Stack reset, asserted low |
| `status_clear[15:0]` | in | `clk_local` | Clears each event bit of `status` whose bit is high (write one to clear) |
| `status[15:0]` | out | `clk_local` | Status bits |

The replica ring is the leaf cell `ring_osc`, a copy of `dly_line` followed by a copy of the even path of `rx_clkbuf` into one amplifier's clock load, closed through a NAND with its enable `en`. Its code pins `code0` to `code5` take `ring_code`, `en` takes `ring_en`, and its output drives `ring_ck`. The ring is not yet in the transistor receive slice, so `putik_rx` has no ring pins, no lane run contains it, and the tracker has run only in the model with the logic (see Limitations).

A user word taken at a `tx_word_clk` edge reaches `rx_word` within 4 word clocks (3.578 at the worst line delay and divider phase on the model in runs 18 and 20). Each 4 GHz cycle that the forwarded clock loses makes the words after it 0.125 word clocks later until the next idle, where the receiver brings the word's offset back to the range that the latency row covers (section on the loss of the forwarded clock; measured once, 2.578 to 2.703 word clocks, run K10 in `runs/logic.md`, model with logic).

## Modes

Neither die can talk back, so the transmitter follows a fixed schedule after each stack reset and the receiver follows it from what it sees. One stack reset must release the receiver no later than the transmitter.

| Mode | Transmitter sends | Word clocks | Receiver |
|---|---|---|---|
| Reset | Nothing, data and clock bridges off | | Holds every output at its reset value |
| Quiet | Nothing, clock bridge on from the 17th word clock | 512 | Checks the extreme trims, then trims both amplifiers at delay code 32 |
| PRBS7 | x^7 + x^6 + 1, seeded with all ones | 4096 | Waits for the first decision of 1, then sweeps all 64 delay codes and picks each amplifier's code |
| Quiet | Nothing | 256 | Trims both amplifiers again at their chosen delay codes |
| Alignment | Alignment word `0x0B3D` | 64 | Finds the word boundary |
| Start and guard | The start word and 16 guard words (the alignment word) | 17 | Takes the start word at the found boundary and the guard words as after a wake |
| Data | User words, scrambled | | `rx_valid` high from the first user word |
| Idle | The four idle words, then the data bridge off | while `tx_idle` is high | Drops `rx_valid` on the fourth idle word and gates its clocks, listening for a wake in two words of every four |
| Wake | Eight words of all ones, the start word and 16 guard words (the alignment word) | 25 | Ungates on a whole word of ones, restores the codes, waits up to 12 words for the start word, takes the guard words as framing, and raises `rx_valid` with the first user word if the clock monitor saw no stop after the start word and every guard word was right |
| Tracking | Anything, from the end of training on | | Counts the replica ring about every 1.1 µs, in data and in idle, and steps both delay codes when the count leaves its band |

Every run of user data begins after a start word and 16 guard words, where both scramblers restart. The user words are scrambled with the PRBS of x^23 + x^18 + 1, 16 bits a word clock, and descrambled at `rx_word`. Every other word is sent as it is.

The forwarded clock, `ck2_rx` and both gearboxes keep running in idle, and the trim codes are held, so leaving idle needs no training. The first valid word follows the first wake word within 32 word clocks (28.328 on the model with logic, run G6 of the logic record). A `tx_idle` raised during the wake or the guard words is taken once the guard words are out.

### Training steps

Every trim decision is a majority of 64 decisions of each amplifier. Each step has its own time-out on `clk_local`, and calibration stops at the first flag. You restart it with a stack reset.

| Step | Receiver action | Time-out (`clk_local` cycles) | Flag on failure |
|---|---|---|---|
| 1 | Sets both trims to their extremes and expects all ones, then all zeros, over 128 decisions of each amplifier while both delay codes step by 4 every cycle across the line | Shared with step 2 | `restart` |
| 2 | Finds both trims by successive approximation: the sign from code 0, then each magnitude bit from the top | 1024 | `trim_timeout` |
| 3 | Moves both trims 15 codes (about 30 mV) towards deciding 0 and steps both delay codes by 4 every 8 cycles until a decision of 1 marks PRBS7 | 4096 | `prbs_timeout` |
| 4 | Restores the trims and sweeps both lines over codes 0 to 63, counting each amplifier's PRBS7 errors over 128 decisions (16 words) at each code, 1,600 words in all | 3072, shared with steps 5 and 6 | `sweep_timeout` |
| 5 | Keeps each amplifier's error-free runs with a failing code at each end. The even amplifier chooses the run furthest from the line's ends among those at least three quarters as long as its longest. The odd amplifier chooses the run nearest the even code among those at least half as long as its longest. The centre of each is the first choice | Shared with step 4 | `no_eye` |
| 6 | Checks each chosen run again from one code before it to one code after it, 16 words a code, with both trims moved 7 codes (about 14 mV) towards 0 and then towards 1, and takes the middle of the longest run of codes that pass at both (the later middle code on a tie), or keeps the first choice. 500 to 650 words at the five corners | Shared with step 4 | None |
| 7 | Waits for the second quiet window and trims both amplifiers again at the chosen codes | 6144 | `retrim_timeout` |
| 8 | Finds the alignment word at one of 16 places in three words in a row, slips the gearbox to it and takes the start word at that place | 1024 | `align_timeout` |

With the forwarded clock absent, or too weak to flip the clock amplifier, no receive word arrives and step 2 times out. The odd amplifier's lower bar keeps its instant one UI after the even one. Noise near the edge of a narrow eye can split the near run into pieces shorter than a run one UI further on, and that far run would break the deserialiser's framing.

### Drift tracking

Tracking starts when training ends and runs until the next stack reset. The tracker first counts the ring over 256 word clocks (512 ns) one code above the trained `dly_e` (one below at code 63) and then at `dly_e`. The second count is the reference, and half the difference of the two is the dead band. From then on the ring is counted at the present `dly_e` 256 `clk_local` cycles after the end of each count, which is about every 1.1 µs. A count above the reference by more than the band means that the delay line and buffers have sped up, so both `dly_e` and `dly_o` step up by one code, and a count below it steps both down. The codes stop at 0 and 63. The count window is timed on `rx_word_clk`, which comes from the transmit die, so its length does not change with the receive die's supply and temperature. The trim codes are not tracked.

### clk_local

`clk_local` is the SRAM die's own clock, nominally 500 MHz (2000 ps), and shares no reference with the forwarded clock. The drift tracker times each count window on it against the reference window that it timed at training, so it accepts a steady period of `clk_local` from 1900 to 2100 ps (about +5.3 % to −4.8 % in frequency). At 1900, 1980, 2020 and 2100 ps the link trained, the tracker kept every window and stepped both delay codes to follow a 3 % drift of the clock path, and every word arrived right (run S13 in `runs/logic.md`, model with logic). A stop of the forwarded clock inside a window still discards that window at 1980 ps.

The forwarded-clock monitor sets a narrower bound on the fast side. Its window of 8 `clk_local` cycles holds 30.4 periods of `ck2_rx` at 1900 ps against its flag level of 29, so a synchroniser that reads one count late near the clocks' beat could flag a running clock. By arithmetic the monitor keeps its count of margin for periods of 1937.5 ps or more (up to 3.2 % fast). The simulated synchronisers never read late, so no case covers this. At 2100 ps its window holds 33.6 periods, and the stop that it always flags grows from five periods of `ck2_rx` (2.5 ns) to six (3 ns). Keep `clk_local` between 1937.5 and 2100 ps.

## Registers

### Transmit registers

| Register | Address | Bits | Reset | Function |
|---|---|---|---|---|
| Data strength | 0 | 2:0 | 4 | Data bridge segments on, 0 to 4 (larger values read as 4) |
| Clock strength | 1 | 2:0 | 4 | Clock bridge segments on, 0 to 4 |
| Enables | 2 | 0 | 1 | Data bridge enable, ANDed with the schedule's own enable |
| | | 1 | 1 | Clock bridge enable, ANDed with the schedule's hold for 16 word clocks after reset |

Keep both strengths at 4. Every result below was taken at full strength, and at two clock segments the clock lobes fall to the clock amplifier's upper threshold at the slow corners.

### Status

| Bit | Name | Set when | Cleared by |
|---|---|---|---|
| 0 | `trained` | Alignment is found and data flows | Stack reset |
| 1 | `restart` | The extreme trims did not read all ones and all zeros, because the receiver was released after PRBS7 began or was reset alone in data. The link needs a stack reset | Stack reset |
| 2 | `trim_timeout` | The first trim did not finish, because no receive words arrive | Stack reset |
| 3 | `prbs_timeout` | No decision of 1 came after the first trim | Stack reset |
| 4 | `sweep_timeout` | The sweep and search did not finish | Stack reset |
| 5 | `no_eye` | An amplifier has no error-free run with a failing code at each end | Stack reset |
| 6 | `retrim_timeout` | The second quiet window or its trim did not finish | Stack reset |
| 7 | `align_timeout` | No alignment was found | Stack reset |
| 8 | `clock_lost` | The forwarded-clock monitor saw the clock stop | `status_clear[8]`, stack reset |
| 9 | `idle_shift` | In data, the idle sequence came at another bit shift: cycles were lost since the last idle, and the words between were wrong | `status_clear[9]`, stack reset |
| 10 | `start_shift` | A wake's start word came at another bit shift: cycles were lost in idle, and the new shift was taken | `status_clear[10]`, stack reset |
| 11 | `step_repeated` | A monitor flag failed a calibration step, which was measured again | `status_clear[11]`, stack reset |
| 12 | `track_discard` | The drift tracker discarded a window that the clock's loss had stretched | `status_clear[12]`, stack reset |
| 13 | `resync` | Live: `rx_valid` is held low until the next wake's start word | The next wake's start word, or a relock's start word |
| 14 | `tx_restart` | The transmitter was reset alone after training, and the receiver relocked on its restarted schedule with the held codes | `status_clear[14]`, stack reset |
| 15 | | Read 0 | |

Bits 0 to 7 hold until the next stack reset, and bits 1 to 7 stop calibration. Bits 8 to 12 and 14 are events that do not stop the link, and each holds until you clear it. A `clk_local` cycle with a bit of `status_clear` high clears that bit of `status` alone, and its bits for bits 0 to 7, 13 and 15 are ignored. Read `status` and write back the event bits that you read as set: an event that arrives after your read, or in the very cycle of its clear, stays set. Hold `status_clear` at 0 if you never clear. In this revision a second shift of the same kind does not raise bit 9 or 10 again once it has been cleared, because the datapath holds its own shift flags until reset (`doc/logic.md`, section on the status).

### Loss of the forwarded clock

The receiver counts the forwarded clock's `ck2_rx` periods on `clk_local`. It always flags a stop of five periods (2.5 ns) or more, and it flagged every stop of one word (four periods, 2 ns) in the logic bench's cases, which a rare alignment of the clocks' beat and the synchroniser could hide; a stop of up to three periods (1.5 ns) it cannot see. From the flag `rx_valid` stays low until the next wake's start word, and the words sent in between are lost. The flag rose 8.0 to 10.0 ns after the first missed edge in the logic bench's cases (model with logic, tt block runs, run K9 in `runs/logic.md`), so a stop that ends before it can leave wrong words valid: two after a stop of one word, one after a stop of two, because the receiver's descrambler stops with the clock while the transmitter's steps on (run U12 in `runs/logic.md`, model with logic). A lost 4 GHz cycle moves the word boundary by two bits and shows no count error: the receiver finds the idle sequence and each wake's start word at every bit shift and takes the new shift without training, but the words between the loss and the next idle are wrong. Idle the link at the interval that bounds that.

### Transmitter reset alone

The transmitter holds its clock bridge off while its reset stands and for 16 word clocks after the release, so the receiver's monitor flags every restart of the schedule and `rx_valid` falls before the restarted schedule's first quiet word arrives. The receiver keeps its trained codes. In data it looks for the alignment words as well as for a wake, and in idle its sniff takes two words in a row of the schedule for a restart. It then takes the alignment words, the start word and the guard words with the held codes, sets `clock_lost` and `tx_restart`, and `rx_valid` rises with the first user word. In the logic bench's case `tx_ready` came back 4,947 word clocks after the release in all three resets, no word was valid from the reset to the first user word after the relock, and the up to three words in flight at the reset were lost (run U8 in `runs/logic.md`, model with logic).

### Codes

The receive logic drives the codes. It holds the trim codes while the link runs, and the drift tracker steps both delay codes together by one code at a time. In idle each DAC gets its held trim code moved 15 codes towards deciding 0 (the wake offset), because a trimmed amplifier whose residual leans to 1 reads a quiet channel as ones.

| Code | Bits | Encoding | Step and range (schematic) |
|---|---|---|---|
| `trim_e`, `trim_o` | 5:0 | Sign in bit 5 (set raises the threshold), magnitude in bits 4:0. Code 31 lowers the threshold by 31 steps and code 63 raises it by 31 | Step 1.979 to 2.065 mV, range ±59.6 mV or more (offset bench at every corner, run 15) |
| `dly_e`, `dly_o` | 5:0 | Binary, larger codes delay more | Largest step 5.84 ps or less, range 208.2 ps or more (delay bench at every corner, run 18) |

### Reserved words

User data may hold any pattern, because every user word is scrambled. The receiver looks for the idle sequence (the four idle words in order, 64 bits) at all 16 shifts, and scrambled data matches it about once in 2^60 words. The first three idle words leave with `rx_valid` high and descrambled, so the last three valid words before `rx_valid` falls for an idle carry no user data. Discard them.

| Word | Value |
|---|---|
| Alignment | `0x0B3D`, sent 64 times |
| Idle sequence | `0x5A3C`, `0xC3A5`, `0x96E1`, `0x0E1B`, in this order |
| Wake | `0xFFFF`, sent 8 times |
| Start | `0xD2B4`, after the alignment words and after each wake |
| Guard | `0x0B3D`, sent 16 times after each start word |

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

Every result is from run 26, the sign-off run of record (`.ci/run` on a clean clone of commit bf5958b), unless a table names another run. Run 26 ended `SIGNOFF PASS`, with every row met, the stretch estimate among them, and the four planted faults caught. Its offset, delay and coil figures equal run 24's, 23's and 22's to the last digit, so the tables that name run 18, 20 or 22 for them hold figures that run 26 gave again. The enable path in the serialiser left the trained codes, the latency and the idle exit as run 24 had them, and moved the lane's and the model's margins by 1.2 mV or less. The stretch estimate gates nothing. Transistor figures come from ngspice on the schematics, that is, xschem netlists of the leaf cells with their wire loads. Model figures come from the link model on block runs of those schematics at the same corner. The logic's slack comes from the stock flow's own extraction of its routed layout. The lane simulates 152 bits of PRBS7 at every corner and compares every bit decided from 5.5 ns into the run, once the clock amplifier's duty-cycle loop has settled (or from three periods after the receive clock starts, if that is later). A short run proves no low error rate, because ngspice's devices are silent in transient, so the bit error rate is a model estimate with its assumed noise and jitter.

### Against the specification's limits

| Figure | Limit | tt | Worst over the corners | Source |
|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s | 0 | 0 of 132 bits | 0 at every corner (128 to 132 bits) | Lane, schematic |
| Pulse at the sampling instant | 50 mV or more | 113.6 mV | 70.4 mV at ss_hot | Lane, schematic |
| Energy per bit | 1.2 pJ or less at tt | 0.397 pJ | | Lane, schematic |
| Model against lane on sampling margin | 20 % or less | 2.6 % | 6.7 % at ff_cold | Lane and model |
| Offset after trim, 24 mismatch seeds | 12 mV or less | 2.03 mV | 2.03 mV | Offset bench, schematic |
| Offset before trim, 24 mismatch seeds | reported | 42.6 mV | 48.0 mV at ss_cold | Offset bench, schematic |
| Largest delay step | 8 ps or less | 5.11 ps | 5.84 ps at ss_hot | Delay bench, schematic |
| Smallest delay step | 0 or more | 1.50 ps | 1.02 ps at ff_cold | Delay bench, schematic |
| Delay range | 130 ps or more | 222.3 ps | 208.2 ps at ff_cold | Delay bench, schematic |
| Receive coil self-resonance | 20 GHz or more | 28.6 GHz | 26.0 GHz at the slow corners | Channel model into the receive schematics |
| Graduated pair over a uniform pair | reported | 0.69 % | 0.25 % at the fast corners | Channel model |
| Errors in 10^6 bits after training | 0 | 0 | 0 at every corner | Model |
| Bit error rate estimate, log10 | −12 or less (stretch) | −19.3 | −14.6 at ff_hot | Model estimate |
| Driven bits of the last idle word and the first wake word that the data bridge does not drive | 0 | 0 of 32 | 0 at every corner | Enable run, schematic |
| Bits of the quiet word between them that the data bridge drives | 0 | 0 of 20 | 0 at every corner | Enable run, schematic |
| Replica ring's period at code 0 less the `ring_ck` period of the constraints | 0 or more | 97.2 ps | 13.5 ps at ff_cold | Ring bench, schematic |
| Errors in 10^6 bits at ss_hot after drift from ss at 0.735 V and 0 °C, with the tracker | 0 | 0 of 10^6 bits | | Model with logic |
| Wrong or lost words during that drift and back | 0 | 0 of 44,426 words | | Model with logic |
| Word clocks from transmit word to receive word | 4 or less | 3.578 | | Model with logic |
| Word clocks from idle exit to error-free words | 32 or less | 28.328 | | Model with logic |
| Failed cases of the logic testbench | 0 | 0 of 101 | | Model with logic |
| Weak coupling times out and flags | flagged | flagged | | Model with logic |
| Unknown outputs after reset | 0 | 0 | | Icarus |
| Setup slack at the slow library, 5 % derate | 0 or more | | 0.002 ns (`putik_rx`) | Extracted layout of the logic |
| Hold slack at the slow library | 0 or more | | 0.039 ns (`putik_rx`) | Extracted layout of the logic |
| Setup slack at the fast library | 0 or more | | 0.124 ns (`putik_rx`) | Extracted layout of the logic |
| Hold slack at the fast library | 0 or more | | 0.018 ns (`putik_rx`) | Extracted layout of the logic |
| Detailed-routing violations | 0 | | 0 | Router |

The drift and logic benches run once, with their own block runs, and are listed under tt. The flow bench runs once and gives the worse of the two logic blocks at each library corner. The estimate integrates Gaussian tails over the ISI distribution and the jitter's. It moves each decision's instant by its jitter and takes the amplifier's input noise from an ngspice `.noise` run (2.27 to 3.02 mV rms over the corners), 1.5 ps rms of random jitter, and the clock path's supply sensitivity (0.16 to 0.46 ps/mV) times 5 mV rms of supply noise. The open items are described under Limitations.

### Lane at each corner

The logic trained on the model at each corner, and the transistor lane then ran on the codes that it found. The margin is the amplifier's input weighted by its aperture, less its offset at the trained trim code, at its worst over the compared bits. That offset is the one the model's block run measured for the lane's own mismatch sample at that trim code, on the first decision after a DC operating point, and the model takes the same offset. The model column gives the model's margin over the same bits, so the agreement between the two compares the input waveform and its timing, not the amplifier's threshold on a running clock. Room is each delay code's distance to the nearer end of its line.

| Corner | Errors / bits | Pulse (mV) | Margin even / odd, lane (mV) | Margin even / odd, model (mV) | Model against lane | Trim even / odd | Delay even / odd | Room even / odd | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 132 | 113.6 | 113.3 / 114.3 | 110.4 / 115.0 | 2.6 % | 2 / 4 | 34 / 34 | 29 / 29 | 0.397 |
| ss_cold | 0 / 132 | 94.8 | 83.6 / 89.3 | 85.0 / 90.5 | 1.7 % | 33 / 8 | 20 / 20 | 20 / 20 | 0.327 |
| ss_hot | 0 / 131 | 70.4 | 69.8 / 61.3 | 71.3 / 63.6 | 3.7 % | 10 / 32 | 45 / 44 | 18 / 19 | 0.327 |
| ff_cold | 0 / 128 | 145.9 | 144.3 / 151.5 | 134.6 / 144.8 | 6.7 % | 8 / 1 | 46 / 46 | 17 / 17 | 0.482 |
| ff_hot | 0 / 128 | 135.6 | 134.3 / 140.1 | 129.6 / 133.4 | 4.8 % | 6 / 2 | 41 / 40 | 22 / 23 | 0.482 |

The receive clock ran steadily from 0.49 to 1.17 ns into the lane, and every corner compares from 5.5 ns, so 128 bits or more. Every lane trained to the same codes as the model bench at its corner, and to run 24's codes. The agreement is 6.7 % at worst (ff_cold).

### Clock path in the lane

The figures are from run 22: the lane's columns from the schematic, the needed setup and the block-run columns from the model's block runs of the schematics at the same corner. The lane saves the clock coil's terminals, `ck_rx`, `ck_des` and the duty-cycle loop's nodes. The clock lobe margin is the smallest lobe of each sign at the clock coil's terminals less the clock amplifier's settled threshold of that sign (its settled share of the lobe, from the model's block run, times that sign's peak), and the table gives the smaller of the two signs. The capture's setup is the time from the odd SR latch's output settling to the `ck_des` edge that captures it, the smallest over the compared bits. The needed setup, the resolve time and the clock to output come from the model's capture block run at the same corner, which the model now uses in place of fixed constants.

| Corner | Clock lobe margin, positive / negative (mV) | Capture setup, odd / even (ps) | Needed setup (ps) | Resolve, lane / block run (ps) | Clock to output, lane / block run (ps) | Duty loop's drift (mV) |
|---|---|---|---|---|---|---|
| tt | 131.0 / 127.7 | 70.9 / 195.6 | 15.0 | 39.4 / 38.5 | 29.8 / 29.7 | 0.9 |
| ss_cold | 71.6 / 67.9 | 52.4 / 175.8 | 19.9 | 54.7 / 53.4 | 39.5 / 39.2 | 3.1 |
| ss_hot | 37.7 / 31.3 | 40.8 / 168.0 | 20.6 | 59.7 / 58.2 | 42.6 / 42.3 | 1.6 |
| ff_cold | 182.0 / 176.3 | 87.3 / 210.6 | 7.3 | 28.0 / 27.1 | 22.5 / 22.2 | 0.7 |
| ff_hot | 154.5 / 150.8 | 83.4 / 206.8 | 7.8 | 30.7 / 29.9 | 24.4 / 24.1 | 0.8 |

The clock lobe's margin is thinnest at ss_hot, 31.3 mV on the negative lobe, 14 % of the lobe, which is the coupling margin of the next section seen from the lane. The odd latch is the capture's tight side, with 20.2 ps to spare at ss_hot. The lane's resolve time is that of the odd latch.

### Energy at tt

| Group | Lane, tt (pJ/bit) | Budget (pJ/bit) |
|---|---|---|
| Serialiser and transmit clock buffers | 0.005 | 0.12 |
| Data bridge with pulse generator | 0.088 | 0.25 |
| Clock bridge, NRZ at full strength | 0.228 | 0.35 |
| Bias, two amplifiers with DACs, SR latches, deserialiser | 0.010 | 0.15 |
| Clock amplifier, two delay lines, receive clock buffers | 0.065 | 0.18 |
| Total | 0.397 | 1.05 |

The clock bridge takes more than half of the energy. A later array of 16 lanes shares one forwarded clock, so that share per bit would fall sixteenfold. The replica ring is not in the lane, so its energy is not counted.

### Link model at each corner

The model bench makes its own block runs on the schematics, trains the logic in Icarus on the model and sends 10^6 random bits through the model with its noise and jitter. Each decision's sampling instant moves by its own draw of the jitter, and the estimate integrates the noise's tail over every ISI pattern and over the jitter's distribution. The margins and the smallest pulse are those of the long run without noise or jitter. Each eye is the amplifier's worst-pattern eye about its trained instant, without noise or jitter, and the tolerance is the rms supply noise at which the estimate would reach 10^−12.

| Corner | Errors / bits | log10 BER estimate (even / odd) | Jitter (ps rms) | Supply sensitivity (ps/mV) | Eye even (ps) | Eye odd (ps) | Supply noise tolerance (mV rms) | Noise (mV rms) | Margin even / odd (mV) | Smallest pulse (mV) | Trim even / odd | Delay even / odd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 10^6 | −19.28 (−24.38 / −18.98) | 2.06 | 0.282 | −21.5 to +21.3 | −28.5 to +18.4 | 7.90 | 2.52 | 110.4 / 115.0 | 115.4 | 2 / 4 | 34 / 34 |
| ss_cold | 0 / 10^6 | −17.42 (−17.14 / −18.37) | 2.76 | 0.463 | −23.3 to +26.1 | −24.4 to +24.5 | 6.67 | 2.27 | 85.0 / 90.5 | 94.0 | 33 / 8 | 20 / 20 |
| ss_hot | 0 / 10^6 | −18.90 (−18.60 / −20.92) | 2.73 | 0.455 | −24.5 to +26.6 | −27.5 to +26.3 | 7.14 | 2.83 | 71.3 / 63.6 | 72.5 | 10 / 32 | 45 / 44 |
| ff_cold | 0 / 10^6 | −19.74 (−19.44 / −21.62) | 1.71 | 0.165 | −16.0 to +18.9 | −17.2 to +16.2 | 10.59 | 2.37 | 134.6 / 144.8 | 138.0 | 8 / 1 | 46 / 46 |
| ff_hot | 0 / 10^6 | −14.63 (−14.33 / −16.41) | 1.72 | 0.168 | −24.3 to +13.1 | −21.3 to +14.0 | 7.21 | 3.02 | 129.6 / 133.4 | 130.4 | 6 / 2 | 41 / 40 |

The jitter is 1.5 ps rms of random jitter and the clock path's supply sensitivity times 5 mV rms of supply noise. The timing margin, not the voltage margin, sets the estimate: the received pulse is about 34 ps wide at half height at ss_cold, and each worst-pattern eye is 34 to 54 ps wide. The stretch estimate meets 10^−12 at every corner, 10^−14.63 at worst (ff_hot, run 26). Before the margin checks it read 10^−11.53 at ss_cold, where the odd amplifier's instant sat 6 ps before the middle of its worst-pattern eye; now it sits within 0.2 ps of it (`runs/model.md`, section on the search centred on the eye). The delay line's chain and the receive buffers' clock stages are on slvt devices, which brought the supply sensitivity at the slow corners from 0.75 to 0.46 ps/mV, and the bridge's slow switch edges widen the received pulse at the cost of height (`runs/model.md`, section on jitter as a shift of the instant).

The model's delay table scales the lower half's binary weights into the upper half, which puts the training at ff_hot on the lane's even eye (failure note "Model's delay table from six binary weights"). Run 12, on the earlier table, read 26.0 % against the lane at ff_hot and 1 error in 10^6 bits at ss_cold.

### Coupling margin

The coupling margin tells you how much of the coil pairs' coupling the slice can lose, to thicker silicon or to a lateral offset of the dies, before it stops. `make coupling` scales the coupling of the data and clock coil pairs together in the model at each corner, lets the logic train at each scale and sends 10^6 bits on the trained codes. The table gives the lowest scale at which the link still trains and makes no error, with the model's figures there (`make coupling` on commit 4b93f41, model on block runs of the schematics, `runs/coupling.md`).

| Corner | Lowest coupling | Limited by | Clock amplifier start-up / settled share of the lobe | log10 BER estimate there | Margin even / odd there (mV) |
|---|---|---|---|---|---|
| tt | 0.55 | Clock amplifier, settled threshold | 0.516 / 0.547 | −21.6 | 61.5 / 66.5 |
| ss_cold | 0.71 | Clock amplifier, settled threshold | 0.641 / 0.703 | −14.9 | 59.5 / 66.3 |
| ss_hot | 0.83 | Clock amplifier, settled threshold | 0.766 / 0.828 | −14.0 | 58.5 / 50.8 |
| ff_cold | 0.46 | Clock amplifier, settled threshold | 0.391 / 0.453 | −13.7 | 62.5 / 57.4 |
| ff_hot | 0.52 | Clock amplifier, settled threshold | 0.484 / 0.516 | −12.9 | 69.4 / 58.2 |

The clock amplifier stops the link first at every corner, so the slice keeps 17 % of its coupling in hand at ss_hot and 45 % at tt. The settled share is the smallest lobe on which the amplifier, settled at the full lobe, keeps one edge per lobe, and the start-up share the smallest on which it starts from rest and runs once its duty-cycle loop has settled. Each share is placed within 0.02 of the lobe. A transistor lane at ss_hot at 0.87 of the coupling, 5 % above the model's limit and trained by the logic on the model at that coupling, carried 131 of 131 compared bits with a pulse of 60.0 mV, the model within 5.2 %, and a clock lobe 5.1 mV above the settled threshold (schematic, `runs/coupling.md`). Earlier lanes on codes trained at full coupling carried every bit at 0.80 and failed at 0.75, where the clock amplifier misses cycles, so the transistor lane at ss_hot stops between 0.75 and 0.80. The model keeps the clock's full-coupling arrival at every scale, and at 0.80 the lane's sampling clocks come 7 to 10 ps later than the model's.

### Logic

The logic bench makes its own block runs at tt and runs 101 cocotb cases of both logic blocks around the model in Icarus, and the reset test. Of the cases, ten are single losses of the forwarded clock, 13 are sequences of two or three losses in idle, in data and in the wake, 4 sweep stops over the wake ones and the guard words, 2 are idles with `clk_local` 5 % off, 4 clear and raise each held status bit, 6 run the tracker with `clk_local` 1 % and 5 % off, one carries user data with the idle sequence at all 16 shifts, runs of zeros and ones and idles, and one resets the transmitter alone three times.

| Figure | Limit | Run 26 | Source |
|---|---|---|---|
| Failed cases | 0 | 0 of 101 | Model with logic |
| Word clocks from transmit word to receive word, worst over 16 line delays and both divider phases | 4 or less | 3.578 | Model with logic |
| Word clocks from idle exit to the first valid word, worst over every idle case | 32 or less | 28.328 | Model with logic |
| Weak coupling ends untrained with `trim_timeout` | flagged | flagged | Model with logic |
| Unknown outputs after reset | 0 | 0 | Icarus |

Idle exit grew from 12.328 word clocks (run 22) by the sixteen guard words that follow each start word. In every case of repeated losses no wrong word was valid after a flag, and the first right word came 27.45 to 29.08 word clocks after the wake (run G6 in `runs/logic.md`, model with logic, with the same cases and logic as run 23).

The scrambler, the start and guard words after the alignment words and the handling of a transmitter reset alone left the latency and the idle exit as they were. The added case resets the transmitter alone for 10 word clocks in data, for 10 in idle and for one in data, and the user data case carries the idle sequence at all 16 shifts, runs of zeros and ones, and idles.

A receiver released 600 word clocks after the transmitter, inside PRBS7, and a receiver reset alone while data flows both set `restart`, because the check at the extreme trims scans both delay lines and so samples on the pulses of an active channel (run 12 missed both cases with a check at one delay code). A receiver released 300 word clocks before or after the transmitter trains.

### Logic implementation

Both logic blocks go through the kit's stock OpenROAD flow (`flow/run.sh`, bench `flow`). The constraints are in ps with a 5 % derate, the flow repairs timing at the slow and fast libraries, and OpenSTA reads the flow's own extraction of the routed block, so these are extracted-layout figures of the logic. `doc/layout.png` shows both routed blocks of run 26. The figures are those of run 26, with `ring_ck` timed at 225 ps (flow run F19 in `runs/flow.md` gave the same `putik_rx` figures).

| Figure | Limit | `putik_tx` | `putik_rx` | Source |
|---|---|---|---|---|
| Setup slack, slow library (ns) | 0 or more | 0.143 | 0.002 | Extracted layout |
| Hold slack, slow library (ns) | 0 or more | 0.062 | 0.039 | Extracted layout |
| Setup slack, fast library (ns) | 0 or more | 0.293 | 0.124 | Extracted layout |
| Hold slack, fast library (ns) | 0 or more | 0.029 | 0.018 | Extracted layout |
| Detailed-routing violations | 0 | 0 | 0 | Router |
| Cells | | 746 | 7,434 | Flow |
| Cell area (µm²) | | 90.5 | 879.2 | Flow |

The slow setup slack of `putik_rx` is taken by the replica ring's counter, from a group's carry into its top bit, at the 225 ps at which `ring_ck` is timed, 13.5 ps below the ring's shortest period.

### Drift tracking

The drift bench makes block runs on the slow process at 0.735 V and 0 °C and at ss_hot, with the replica ring's own block run at both. It trains the logic on the model at the first corner, moves the model to ss_hot in 40 steps while data flows, holds it there, moves it back while the link idles, and then leaves idle. It then sends 10^6 bits through the model at ss_hot on the delay codes that the tracker held there.

| Figure | Run 26 |
|---|---|
| Trained codes, trim even / odd | 33 / 8 |
| Delay codes even / odd, trained, held at ss_hot, back at the first corner | 25 / 25, 14 / 14, 25 / 25 |
| Wrong or lost words | 0 of 44,426 |
| Word clocks from idle exit to the first valid word | 27.60 |
| Errors at ss_hot on the held codes | 0 of 10^6 |
| Margin even / odd at ss_hot on the held codes (mV) | 61.0 / 68.6 |
| Smallest pulse at ss_hot on the held codes (mV) | 70.9 |
| Errors at ss_hot on the trained codes, without the tracker | 500,418 of 10^6 |
| Move of the sampling instant against its pulse, even / odd (ps) | 45.4 / 48.7 |

All figures are from the model and the logic on block runs of the schematics.

### Delay line at each corner

| Corner | Largest step (ps) | Smallest step (ps) | Range (ps) | Delay at code 0 (ps) |
|---|---|---|---|---|
| tt | 5.11 | 1.50 | 222.3 | 120.1 |
| ss_cold | 5.42 | 1.74 | 232.0 | 156.8 |
| ss_hot | 5.84 | 2.20 | 253.3 | 172.3 |
| ff_cold | 5.05 | 1.02 | 208.2 | 90.6 |
| ff_hot | 5.17 | 1.51 | 225.5 | 98.8 |

The delay bench steps one line over all 64 codes in one transient on the schematic, with the line's own wire loads at `wire_dly` 1. The line's chain is on slvt devices, with load units of 16 fins, which keeps the step of the earlier lvt chain and halves its delay per mV of supply.

### Offset and trim DAC at each corner

The offset bench trims the amplifier with its DAC over 24 fixed mismatch seeds by successive approximation, as the logic does. Each seed gives every transistor of `sa_strongarm` and `trim_dac6` a Gaussian threshold offset with a sigma of 30 mV over the root of its fin count (nfin times nf), for seeds 1 to 24, the DAC drawn from the seed plus 1000.

| Corner | Offset before trim (mV) | Offset after trim (mV) | DAC step (mV) | DAC range (mV) |
|---|---|---|---|---|
| tt | 42.6 | 2.03 | 2.038 | 62.2 |
| ss_cold | 48.0 | 1.72 | 1.983 | 59.6 |
| ss_hot | 44.9 | 1.72 | 1.979 | 59.7 |
| ff_cold | 36.3 | 2.03 | 2.054 | 62.1 |
| ff_hot | 35.5 | 2.03 | 2.065 | 62.2 |

### Coils at each corner

The coil bench runs the solver at the corner's spread and an AC run of the channel model into the receive schematics, which load the receive coil for its self-resonance.

| Corner | Receive coil self-resonance with the receiver (GHz) | Graduated pair over a uniform pair | Transfer at 4 GHz (dB) | Clock coil into data coil at 4 GHz (dB) |
|---|---|---|---|---|
| tt | 28.6 | 0.69 % | −14.22 | −46.9 |
| ss_cold, ss_hot | 26.0 | 1.06 % | −14.92 | −47.2 |
| ff_cold, ff_hot | 32.0 | 0.25 % | −13.52 | −46.7 |

### Plots

| Plot | Run | Source |
|---|---|---|
| Channel transfer and crosstalk | AC run of the coil bench deck at tt on the chosen pair | Channel model |
| Chosen coil pair | The chosen pair's record | Channel model |
| Amplifier input over two UI at tt and ss_hot | Run 18, lane at tt and ss_hot | Schematic |
| Training trace | Run 18, lane bench at tt | Model with logic |
| Bathtub | Run 18, model bench at tt, ss_cold and ss_hot | Model estimate on schematic block runs |
| Margin scan | Run 18, model bench at tt and ss_hot | Model on schematic block runs |
| Routed logic | Run 26 (commit bf5958b), flow bench | Layout of the logic, from the flow's own picture |

The bathtub moves one amplifier's sampling instant at a time and repeats the model's estimate there, with each decision's instant moved again by the jitter about it. Each curve's legend gives the width over which it stays below 10^−12, 10.7 to 16.4 ps. The tt instants sit on their curves' lowest points. At ss_cold the odd amplifier's instant sits 6.0 ps before its lowest point, at 10^−11.2, which sets that corner's estimate of 10^−11.5, and at ss_hot the even instant sits 4.5 ps early, at 10^−13.9. The margin scan holds the trims at their trained codes and steps both lines together. At ss_hot each trained code is one code from the largest margin of its eye, within 1.1 mV of it. The amplifier input plots show the slower bridge edges: the sampling instants lie on the broad part of each pulse, about 75 mV high at ss_hot, where the eye is widest in time.

You can draw the plots again from any model or lane run folder, for example those that sign-off writes under `build/signoff/putik/spec/BENCH/CORNER`:

| Plot | Command |
|---|---|
| Channel | `python3 doc/plot_channel.py` |
| Training trace | `python3 doc/plot_training.py RUN/train/train_trace.csv --label "..."` |
| Bathtub | `python3 doc/plot_bathtub.py RUN_TT/blocks/params.json RUN_SS_COLD/blocks/params.json RUN_SS_HOT/blocks/params.json --label "..."` |
| Margin scan | `python3 doc/plot_margin_scan.py RUN_TT/blocks/params.json RUN_SS_HOT/blocks/params.json --label "..."` |
| Routed logic | `python3 doc/plot_layout.py RUN/flow --run "..."` on a flow bench's run folder |
| Amplifier input | `python3 doc/plot_eye.py RUN --vdd V --centroid-ps C --label "..." --out doc/eye_CORNER.png` on a lane run folder, with the corner's supply and the run's `aperture_centroid_ps` (3.04 ps at tt and 3.72 ps at ss_hot in run 18) |

![Amplifier input at tt](eye_tt.png)

![Amplifier input at ss_hot](eye_ss_hot.png)

![Training trace at tt](training_tt.png)

![Bathtub](bathtub.png)

![Margin scan](margin_scan.png)

### Doubled wire loads

This table shows how each margin moves when the internal wire loads of both sense amplifiers and both delay lines double (`wire_sa` and `wire_dly` at 2). The logic is trained on the model at the same loads, and the whole lane runs again at every corner (the command of `make lane-wire2`). The normal column is run 18. The doubled column is `make lane-wire2` on commit 71d9d8d ("Lane at doubled wire loads", section on the slvt clock path and slower bridge edges), on the same circuits, model and training with 144 bits of PRBS7 a corner. Its delay row comes from the delay bench's deck at `wire_dly` 2, which the same lane runs stepped over all 64 codes. The offset row is the offset of the lane's own amplifiers at their trained trim codes. It holds the share of the trim that cancels the clock crosstalk at the chosen delay code, so it is larger than the residual of the offset bench.

| Corner | Figure | Normal loads | Doubled loads |
|---|---|---|---|
| tt | Errors / bits | 0 / 144 | 0 / 140 |
| tt | Pulse at the sampling instant (mV) | 120.6 | 113.1 |
| tt | Margin even / odd (mV) | 113.5 / 123.5 | 114.0 / 110.0 |
| tt | Offset at the trained trim code, even / odd (mV) | 5.2 / −0.7 | 2.8 / −1.1 |
| tt | Delay codes even / odd | 34 / 33 | 23 / 22 |
| tt | Largest delay step / range (ps) | 5.11 / 222.3 | 4.71 / 196.6 |
| tt | Energy (pJ/bit) | 0.396 | 0.396 |
| tt | Model against lane (%) | 2.9 | 4.6 |
| ss_cold | Errors / bits | 0 / 144 | 0 / 143 |
| ss_cold | Pulse at the sampling instant (mV) | 91.6 | 91.6 |
| ss_cold | Margin even / odd (mV) | 83.9 / 81.4 | 86.4 / 79.7 |
| ss_cold | Offset at the trained trim code, even / odd (mV) | 11.2 / −9.1 | −10.7 / 10.3 |
| ss_cold | Delay codes even / odd | 20 / 18 | 42 / 42 |
| ss_cold | Largest delay step / range (ps) | 5.42 / 232.0 | 5.46 / 196.7 |
| ss_cold | Energy (pJ/bit) | 0.327 | 0.334 |
| ss_cold | Model against lane (%) | 9.7 | 4.7 |
| ss_hot | Errors / bits | 0 / 143 | 0 / 143 |
| ss_hot | Pulse at the sampling instant (mV) | 70.4 | 70.8 |
| ss_hot | Margin even / odd (mV) | 69.2 / 62.1 | 69.2 / 59.1 |
| ss_hot | Offset at the trained trim code, even / odd (mV) | −9.4 / 8.1 | −8.7 / 10.8 |
| ss_hot | Delay codes even / odd | 44 / 43 | 31 / 30 |
| ss_hot | Largest delay step / range (ps) | 5.83 / 253.3 | 5.61 / 214.7 |
| ss_hot | Energy (pJ/bit) | 0.327 | 0.327 |
| ss_hot | Model against lane (%) | 1.7 | 2.3 |
| ff_cold | Errors / bits | 0 / 140 | 0 / 140 |
| ff_cold | Pulse at the sampling instant (mV) | 129.0 | 130.1 |
| ff_cold | Margin even / odd (mV) | 144.3 / 132.6 | 125.3 / 153.0 |
| ff_cold | Offset at the trained trim code, even / odd (mV) | −3.3 / 4.7 | −3.8 / 3.0 |
| ff_cold | Delay codes even / odd | 46 / 45 | 40 / 41 |
| ff_cold | Largest delay step / range (ps) | 5.05 / 208.2 | 5.01 / 192.0 |
| ff_cold | Energy (pJ/bit) | 0.482 | 0.482 |
| ff_cold | Model against lane (%) | 7.3 | 6.2 |
| ff_hot | Errors / bits | 0 / 140 | 0 / 140 |
| ff_hot | Pulse at the sampling instant (mV) | 126.5 | 131.8 |
| ff_hot | Margin even / odd (mV) | 134.6 / 126.6 | 135.1 / 131.1 |
| ff_hot | Offset at the trained trim code, even / odd (mV) | −0.5 / 4.5 | −1.6 / 2.9 |
| ff_hot | Delay codes even / odd | 40 / 39 | 34 / 33 |
| ff_hot | Largest delay step / range (ps) | 5.17 / 225.5 | 4.79 / 207.9 |
| ff_hot | Energy (pJ/bit) | 0.482 | 0.481 |
| ff_hot | Model against lane (%) | 11.8 | 3.9 |

Every row with a limit is met at doubled loads, with a pulse of 70.8 mV or more and the model within 6.2 % of the lane. The smallest margin falls from 62.1 to 59.1 mV, both at ss_hot. The normal-load column is run 18, and the doubled loads come from `make lane-wire2` on commit 71d9d8d, whose aperture block run still copied the receive buffers' earlier lvt devices (`runs/wire2.md`). The doubled loads slow the delay line, so the trained codes move (at ss_cold the training lands one UI later, at codes 42 / 42), and the range shrinks by up to 39 ps at ss_hot, which still meets its limit.

## Limitations

These items are open at this revision.

| Item | State |
|---|---|
| Bit error rate estimate | The stretch estimate meets 10^−12 at every corner in run 26, from 10^−14.63 at ff_hot to 10^−19.74 at ff_cold (model), against 10^−11.5 at ss_cold in run 23. The phase search now checks each chosen run again with both thresholds moved 7 codes to each side and takes the middle of the codes that pass at both, which moved ss_cold's odd instant from 6 ps before the middle of its worst-pattern eye to within 0.2 ps of it. The figure depends on the training's noise: on the same block runs with two other training seeds the worst corner read 10^−16.4 and 10^−14.2 (run E2 of the model record). The estimate moves each decision's instant by its jitter (1.5 ps rms random, and the clock path's supply sensitivity times 5 mV rms of supply noise). The crossings record was made before that correction, before the clock path moved to slvt and before the margin checks, and was not run again |
| Drift after training | Without the tracker, a link trained at one end of supply and temperature fails at the other, because the delay line and receive buffers move the sampling instant against a pulse about 26 ps wide at half height. The move was 38 to 80 ps over the six crossings of the drift record ("Drift after training"), made before the clock amplifier's loop, and 56 ps for the slow-process pair in run 15. With the tracker, the model with the logic holds the slow-process pair from 0.735 V and 0 °C to ss_hot and back (no word lost in 44,460 and no error in 10^6 bits at ss_hot in run 15). The tracker stepped both codes down by 14 on that drift, to 2 and 1, which leaves one or two codes before the line's start. The reverse direction and the typical and fast pairs have not run with the tracker on this design. The transistor lane at ss_hot on the tracker's codes (delay 2 / 1, trims 32 / 5) reads no error in 144 bits, with a pulse of 85.7 mV and the model within 10.1 % (drift record, section "Transistor lane at the worst pair"). The ring is not in the transistor receive slice |
| Crossed corners | At nine crossings of supply, temperature, process and passives, the clock path passes everywhere, and on the model's present delay table the model bench makes no error in 10^6 bits at any of them (crossings record, section "Model bench at the crossings on the halves delay table"). The stretch estimate missed 10^−12 at two crossings (10^−9.9 and 10^−8.5) on the model before its jitter correction and on the clock path before slvt, and the crossings were not run again since. The trim DAC misses its own step or range target at all nine, because its ladder follows the receive supply, while the offset after trim stays at 2.4 mV or less |
| Trim DAC targets | The step is 2.065 mV at ff_hot against a target of 2 mV, and the range 59.6 mV at ss_cold against a target of 60 mV. Both limits of the specification are met. The offset bench takes every threshold on the first decision after a DC operating point, and on the third decision of a running clock the step and range read 3 to 5 % higher at the cold corners |
| Clock amplifier over mismatch | Over 24 mismatch seeds of the clock amplifier (`make clock-seeds`, schematic, `runs/rxclk.md`), seed 17 at ss_hot skips one cycle near 2.8 ns while the duty-cycle loop swings and then runs on every lobe, and its settled lobe margin is 16.8 mV, the smallest of the 120 seed runs. The lane's own seed keeps 31.3 mV there. The cell was not changed. |
| Coupling margin | The model keeps the clock's full-coupling arrival at every scale. Below the clock's limit the lane's sampling clocks come late (7 to 10 ps at 0.80 of the coupling at ss_hot), so the data margin alone that `make coupling` prints (0.20 to 0.40) is optimistic and is not given as a margin. |
| Layout | No analog block is drawn, so no figure of the slice comes from an extracted layout. The logic blocks are placed and routed by the stock flow, and their slack comes from its extraction. Their layouts are checked by the router's own design-rule count only. No LVS is run on them, because the flow's LVS target fails as installed |
