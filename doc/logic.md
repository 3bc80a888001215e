# Transmit and receive logic

The logic of the slice is two SystemVerilog blocks. `putik_tx` (`rtl/putik_tx.sv`) sits on the logic die and runs on `tx_word_clk`, which the serialiser divides from the 4 GHz clock, so the transmit side has no clock crossing. `putik_rx` (`rtl/putik_rx.sv` and the blocks it instantiates, `rtl/putik_rx_*.sv`) sits on the SRAM die. Its datapath runs on the receive word clock `rx_word_clk` (`ck2_rx`/4), and its control runs on the die's own 500 MHz `clk_local`, which shares no reference with the word clocks. Neither die can talk back, so the transmitter keeps a fixed schedule after each stack reset and the receiver follows it from what it sees.

Both blocks are synthesisable. You can check them with Yosys:

```
yosys -p "read_slang rtl/putik_scrambler.sv rtl/putik_tx.sv; synth -top putik_tx"
yosys -p "read_slang rtl/putik_rx_pkg.sv $(ls rtl/putik_rx*.sv | grep -v _pkg) rtl/putik_scrambler.sv; synth -top putik_rx"
```

The receive package `rtl/putik_rx_pkg.sv` must come first wherever a tool reads the files in order, as Icarus does. `tb/run.py` (`RX_SOURCES`) and `flow/putik_rx.mk` list them so. Both blocks use the scrambler `rtl/putik_scrambler.sv`, which `tb/run.py` (`SHARED_SOURCES`) and both flow configurations add.

Bit 0 of every 16-bit word is the first bit on the line, and `txd[0]` and `rxd[0]` are the first bits of their nibbles.

## Transmit block

| `putik_tx` port | Direction | Clock | Meaning |
|---|---|---|---|
| `tx_word_clk` | in | | Word clock from the serialiser (`ck2_tx`/4) |
| `ck2_tx` | in | | 2 GHz clock from the serialiser |
| `rst_n` | in | | Stack reset, asserted low |
| `tx_data[15:0]` | in | `tx_word_clk` | User word, taken at each edge where `tx_ready` is high and scrambled before it is sent |
| `tx_idle` | in | `tx_word_clk` | Asks for idle while high |
| `tx_ready` | out | `tx_word_clk` | The next edge takes `tx_data`. Low in training, idle, wake, and the start word and guard words that end training and each wake |
| `reg_write`, `reg_address[1:0]`, `reg_data[2:0]` | in | `tx_word_clk` | Register write port |
| `txd[3:0]` | out | `ck2_tx` | Nibble to the serialiser |
| `data_en` | out | `ck2_tx` | Data bridge enable, changes with the first nibble of a word. The serialiser takes it with that nibble and switches the bridge at the nibble's first bit |
| `data_seg[3:0]`, `clock_seg[3:0]` | out | `tx_word_clk` | Segment enables of the data and clock bridges (thermometer) |
| `clock_en` | out | `tx_word_clk` | Clock bridge enable, low in reset and for 16 word clocks after it |

| Register | Address | Bits | Reset | Meaning |
|---|---|---|---|---|
| Data strength | 0 | 2:0 | 4 | Data bridge segments on, 0 to 4 (larger values read as 4) |
| Clock strength | 1 | 2:0 | 4 | Clock bridge segments on, 0 to 4 |
| Enables | 2 | 0 | 1 | Data bridge enable (ANDed with the schedule's own enable) |
| | | 1 | 1 | Clock bridge enable (ANDed with the schedule's hold after reset) |

The 16:4 gearbox loads a word on the first `ck2_tx` edge after each `tx_word_clk` edge and then shifts out the other three nibbles. A user word taken at a `tx_word_clk` edge therefore reaches `txd` half a word clock later.

`tx_ready` is high in data mode while `tx_idle` is low. When `tx_idle` falls, the transmitter sends the eight wake words, the start word and sixteen guard words with `tx_ready` low, 25 word clocks, and `tx_ready` rises for the first user word after them. Training ends the same way: the 64 alignment words are followed by the start word and the sixteen guard words, then data. A `tx_idle` raised during the wake or the guard words is taken once the guard words are out.

The transmitter keeps `clock_en` low while its reset stands and for 16 word clocks after the release (`CLOCK_HOLD_WORDS`), then follows the clock enable register. The stop marks every restart of the schedule to the receiver (section on a transmitter reset alone).

## Scrambler

Every user word is scrambled by an additive scrambler, the PRBS of x^23 + x^18 + 1 stepped 16 bits a word clock, bit 0 of a word first. `putik_scrambler` holds the last 23 bits of the sequence with the present word in its top 16, so each bit of the next word is one XOR of two state bits. It restarts from the seed `0x3A6C5B`, whose first word is `0x74D8`. Its first 64 words are none of `0x0000`, `0xFFFF`, the alignment word, the start word or an idle word, and the sequence has the full period of 2^23 − 1 bits (`tests/test_scrambler.py`, which also compares the module's first 64 words in Icarus with the reference in `tb/scrambler.py`).

The transmitter holds its scrambler at the seed in every state but data and steps it with each word that it takes, so the first user word after each start word is scrambled with the seed's word. The idle, wake, start, alignment and guard words and the training PRBS7 are sent as they are. The receiver restarts its own copy in the framing at the same word, which it finds anyway, and XORs the mask onto its registered raw word at the output. The XOR adds no register and keeps off the path from `word_hold`, and the latency stayed at 3.578 word clocks (run U12 in `runs/logic.md`, model with logic).

Scrambled user data may hold any pattern. The idle sequence at one of the 16 shifts in scrambled data has a chance of about 1 in 2^60 a word, whatever the user sends, and data that holds the idle sequence at every shift, runs of all zeros and all ones, and data across idles all arrived right in the case `idle_words_in_data` (run U12, model with logic). The same case failed on the receiver without the scrambler, which slept 16 times in data for 2 idles asked (run U0).

## Schedule

| Step | Word clocks | Line | Receiver |
|---|---|---|---|
| Quiet | 512 | Driver off, the forwarded clock running from the 17th | Scans the extreme trims over both delay lines, then trims both amplifiers at delay code 32 |
| PRBS7 | 4096 | x^7 + x^6 + 1, seeded with all ones | Waits for the first decisions of 1, then sweeps all 64 delay codes |
| Quiet | 256 | Driver off | Trims both amplifiers again at the chosen delay codes |
| Alignment | 64 | Alignment word `0x0B3D` | Finds the word boundary |
| Start | 1 | Start word `0xD2B4` | Takes it at the locked offset and acknowledges the step |
| Guard | 16 | Alignment word | Takes them as framing, as after a wake |
| Data | | User words, scrambled | `rx_valid` high from the first user word |

The alignment word has 16 distinct rotations, so it marks one bit place. Every run of user data begins alike, after a start word and sixteen guard words, so both scramblers start it from the seed.

## Receive block

| `putik_rx` port | Direction | Clock | Meaning |
|---|---|---|---|
| `rxd[3:0]`, `ck2_rx` | in | `ck2_rx` | Deserialiser nibbles and the ungated divided clock |
| `rx_word_clk` | out | | Receive word clock, `ck2_rx`/4 |
| `rx_word[15:0]`, `rx_valid` | out | `rx_word_clk` | User words, descrambled, valid after the start word and guard words that end training and each wake |
| `gate` | out | `rx_word_clk` | High to stop the amplifier and capture clocks |
| `trim_e[5:0]`, `trim_o[5:0]` | out | held | Trim DAC codes, sign in bit 5 (set raises the threshold), magnitude in bits 4 to 0 |
| `dly_e[5:0]`, `dly_o[5:0]` | out | held | Delay line codes of the even and odd amplifiers, moved by the drift tracker after training |
| `ring_ck` | in | | Replica ring output (`ring_osc`), counted on its rising edges |
| `ring_en` | out | `rx_word_clk` | Runs the replica ring for one count window |
| `ring_code[5:0]` | out | `clk_local` | Delay code of the ring's line, `dly_e` except during the first count |
| `clk_local` | in | | Control clock, 500 MHz |
| `rst_n` | in | | Stack reset, asserted low |
| `status_clear[15:0]` | in | `clk_local` | Clears each event bit of `status` whose bit is high (write one to clear) |
| `status[15:0]` | out | `clk_local` | Trained, one flag for each failure or time-out, the forwarded clock's flags (bits 8 to 13) and `tx_restart` (bit 14) |

The datapath contains the 4:16 gearbox, the word alignment, the calibration counters, one PRBS7 checker for each amplifier, the idle detection and the sniff. The control contains the sequencer, the step time-outs, the monitor of the forwarded clock and the status register. Control and datapath meet through a request and acknowledge pair of toggles, each synchronised by two flops, and the command and its results are held still while a toggle crosses. The wake offset request from the datapath is a level with its own two-flop synchroniser. Received words never cross to `clk_local`, so no FIFO can slip.

### Blocks

`putik_rx` only instantiates and connects its blocks, one module a file. Each synchroniser between clock domains is a block of its own, instantiated in `putik_rx`. The command, the counts and the ring's count that a handshake carries are held still while its toggle crosses, and are read as they are.

| File | Module | Clock | What it holds |
|---|---|---|---|
| `putik_rx.sv` | `putik_rx` | | The ports and parameters, and the connections |
| `putik_rx_pkg.sv` | `putik_rx_pkg` | | Command codes, status bit numbers, the Johnson decode |
| `putik_rx_gearbox.sv` | `putik_rx_gearbox` | `ck2_rx` | Nibble counter and word register (`word_hold`), nibble slips, the word clock's divider, the Johnson count of `ck2_rx` periods for the monitor |
| `putik_rx_prbs7_check.sv` | `putik_rx_prbs7_check` | `rx_word_clk` | One amplifier's PRBS7 checker and its ones count, instantiated for each amplifier (`PARITY`) |
| `putik_rx_framing.sv` | `putik_rx_framing` | `rx_word_clk` | Word state machine: calibration counters, alignment, idle, sniff and wake, the offset and the search for the idle sequence and the start word at every shift, the guard words, the relock after a transmitter restart, `lost`, the raw word and its descrambling into `rx_word`, `rx_valid`, `gate` |
| `putik_scrambler.sv` | `putik_scrambler` | `rx_word_clk` | The scrambler's mask, instantiated in the framing (and in `putik_tx` on `tx_word_clk`) |
| `putik_rx_ring_window.sv` | `putik_rx_ring_window` | `rx_word_clk` | The replica ring's count window and `ring_en` |
| `putik_rx_ring_counter.sv` | `putik_rx_ring_counter` | `ring_ck` | The ring's edge count |
| `putik_rx_monitor.sv` | `putik_rx_monitor` | `clk_local` | The forwarded-clock monitor's window sum and flag, armed by the first period counted after reset, the hold with its release by the start word, and the clean window after each start word |
| `putik_rx_control.sv` | `putik_rx_control` | `clk_local` | Training sequencer, step time-outs, SAR, sweep and phase search, the held codes, the status events |
| `putik_rx_tracker.sv` | `putik_rx_tracker` | `clk_local` | Drift tracker: the ring's reference, band and window timing, the code steps |
| `putik_rx_status.sv` | `putik_rx_status` | `clk_local` | The held status bits and the `status` word |
| `putik_rx_reset_sync.sv` | `putik_rx_reset_sync` | each domain | Reset released through two flops, one for `ck2_rx`, `rx_word_clk` and `clk_local` |
| `putik_rx_toggle_sync.sv` | `putik_rx_toggle_sync` | receiving domain | Toggle synchroniser: request, acknowledge, ring request, ring acknowledge, the start word and the clean window |
| `putik_rx_level_sync.sv` | `putik_rx_level_sync` | receiving domain | Two-flop level synchroniser: wake offset, `lost`, the shift and restart toggles, `ring_en` |
| `putik_rx_count_sync.sv` | `putik_rx_count_sync` | `clk_local` | The Johnson count of `ck2_rx` periods through two flops, decoded |
| `putik_rx_hold_sync.sv` | `putik_rx_hold_sync` | `rx_word_clk` | The monitor's hold, set at once and released through two flops |

The control hands each status event to the status block as a one-cycle set (`flag_set`, and `track_discard` from the tracker), and the status block holds it. The split into blocks kept every register and its cycle timing. The logic bench gave every case the same result line before and after it (run B1 in `runs/logic.md`, model with logic), and the split block and the single module drove identical outputs, `status` included, on every edge in eight cases run side by side.

### Calibration

Every trim decision is a majority of 64 decisions of each amplifier (eight words), taken after the datapath has let four words pass since the request.

1. The receiver sets both trims to their extremes (code 31 pulls the threshold down by 31 steps, code 63 pushes it up by 31 steps) and scans: while the datapath counts 16 words (128 decisions of each amplifier), both delay codes step by 4 codes every clock cycle, the odd line 2 codes behind the even one, so the scan crosses the whole line. The decisions must read all ones and then all zeros, or else the channel was not quiet and `restart` is set. A check at one delay code is not enough: at mid code both amplifiers can sample between the pulses of PRBS7, where the input stays inside the trims' ±62 mV (doc/failures/logic-restart-check-between-pulses.md). Both lines then return to code 32 for the trim. Note that a delay code changed while the line carries the clock, here and in step 3, is simulated only in the model, where the change is instant; no transistor run has stepped the line's code under a running clock.
2. Both trims are found by SAR, the sign from the zero code and then each magnitude bit from the most significant down, kept while the decision still matches the sign.
3. Both trims are moved 15 codes towards deciding 0, which is about 30 mV at the DAC's step of about 2 mV. A quiet channel then reads constant zeros whatever the residuals' signs. Both delay codes step by 4 codes every 8 clock cycles over the whole line while the datapath waits for the first decision of 1, which marks PRBS7.
4. The trims are restored, and both delay codes sweep 0 to 63 together. At each code the two checkers count errors over 16 words (128 decisions of each amplifier). A checker runs x^7 + x^6 + 1 over its own amplifier's bits, since every second bit of PRBS7 is PRBS7 again, and counts a run of seven zeros as an error to reject the all-zero lock. After code 63, each code of 1 to 62 that failed between two passing codes of a line is measured again, and the new count replaces that line's flag: a few cycles lost by the forwarded clock throw both checkers out of step for about seven bits, and one such code would split an error-free run (finding C5).
5. For each amplifier the search keeps the error-free runs with a failing code at each end. The even amplifier keeps those at least three quarters as long as its longest run and chooses the one that lies furthest from both ends of the line. The odd amplifier keeps those at least half as long as its longest run and chooses the one nearest the even code, which puts its instant nearest one UI after the even one. A run one UI away would break the deserialiser's framing, and noise near the edge of a narrow eye can split the near run into pieces shorter than the far one, so the odd amplifier's bar is lower. The centre of each chosen run, rounded down, is the first choice. With no such run, `no_eye` is set.
6. Both lines step again over their chosen runs, each from one code before its run to one code after it, 16 words a code as in the sweep: first with both trims moved 7 codes (`EYE_MARGIN_CODES`, about 14 mV) from their held codes towards deciding 0, then 7 codes towards deciding 1. A trim code stops at ±31. The line with the shorter run holds the code after its run until the other ends, and those repeated steps count as failing. For each amplifier the receiver then takes the longest run of codes that read no error at both margins and sets the delay code to its middle, the later of the two middle codes when the run has an even length. Where no code passes at both, the amplifier keeps its first choice, and no flag is set.
7. With the chosen delay codes set and the trims moved towards 0 again, the datapath waits for four words of zeros (the second quiet window), and both amplifiers are trimmed again by SAR.
8. The datapath looks for the alignment word at all 16 places of the last two raw words. After the same place is seen in three words in a row, it slips the gearbox's nibble counter by 0 to 3 nibbles and shifts the word by 0 to 3 bits into the previous word, and checks two aligned words. It then takes the start word at that offset, acknowledges the step, and takes the sixteen guard words as after a wake (section on repeated losses), and `rx_valid` rises with the first user word after them. Any word in place of the start word other than the alignment word restarts the search, so a missing start word ends in the step's time-out.

The first choice takes the middle of the codes with no error in 128 decisions, where the error rate is about 1/128. The error rate falls more gently on one side of the eye than on the other, so that middle can lie a code or two from the middle of the eye at 10^-12, and counting more bits cannot move it far enough (finding A3). A threshold moved by a fixed margin checks the eye's inner contour at that margin, as an eye monitor moves its slicer, and both sides of the eye shrink by their own slope there, so the middle of the codes that pass at both margins lies nearer the middle of the eye at a low error rate. The later of two middle codes is taken because at the slow corners the early side is the gentle one (failure note "Eye walk took the earlier of two middle codes").

The margin of 7 codes was chosen on the model. With each corner's block runs, the training was run with margins of 3 to 10 codes and the estimate taken on the trained codes, and with the later middle code 6 and 7 codes gave the best worst corner, 10^-15.16 at ff_cold, against 10^-14.20 with every other margin and with the middle rounded down (run E2 in `runs/model.md`, model with logic). On two more seeds of the training's noise, 7 codes kept every corner at 10^-14.20 or below and was the better of the two on the second seed. At 3 to 5 codes the margin moves the run's ends by less than the 128-bit check's own scatter, and at 8 to 10 codes it also cuts the even run at ss_hot on its late side, which leaves that code at 44 (10^-14.20) where 45 reads 10^-19.0. In run 24, the sign-off run of record, the estimate on the codes that the logic found is 10^-14.35 at worst (ff_hot) and 10^-17.47 at ss_cold (model).

The steps of the PRBS7 window must end while the transmitter still sends PRBS7, 4096 words from its start, and within `SWEEP_LIMIT` (3072 cycles) from the sweep's start. Each sweep code takes 25 words on the model with logic (16 counted, four of settling and the handshake), so the sweep takes 1,600 words, the second measurements 25 words each, and the margin checks 2 × (L + 2) × 25 words for a longest chosen run of L codes. The scan for second measurements and the search take 323 `clk_local` cycles, and the last walk 130. On the model with logic at the five corners (run E3 in `runs/model.md`), tt is the slowest, with runs of 11 codes:

| Step | Ends at (ns) | `clk_local` cycles from the sweep's start |
|---|---|---|
| Wait for PRBS7 (step 3) | 1,068 | 0 |
| Sweep (step 4) | 4,268 | 1,600 |
| Search (step 5) | about 4,914 | about 1,923 |
| Margin checks (step 6) | 6,216 | 2,574 |
| Last walk (step 6) | about 6,476 | about 2,704 |
| End of PRBS7 at the transmitter | about 9,236 | |

The search thus ends about 1,380 words before PRBS7 does, and 368 cycles inside `SWEEP_LIMIT`, which leaves room for a longest run of 18 codes with no second measurement. The time-outs are unchanged. At ss_cold and ss_hot the wait for PRBS7 ended at 750 and 854 ns, before PRBS7 began at about 1,044 ns, so the first sweep codes there were counted on the quiet channel and failed.

Each step has a time-out on `clk_local`. With the forwarded clock absent, or too weak to flip the clock amplifier, no receive word arrives, and the first step times out. A step during which the clock monitor flags (section on the loss of the forwarded clock) fails: it is asked for again with the same codes, within the same time-out, and `step_repeated` is set. The alignment step is the exception, because the datapath leaves it at the start word. A flag before the start word is released by it, as at a wake, and a flag after it keeps the first burst invalid until the first wake.

### Status

| Bit | Name | Set by | Cleared by |
|---|---|---|---|
| 0 | `trained` | Alignment found and data flowing | Stack reset |
| 1 | `restart` | The extreme trims did not read all ones and all zeros (a receiver released after PRBS7 began, or reset alone in data mode). The link needs a stack reset | Stack reset |
| 2 | `trim_timeout` | The first trim did not finish within 1024 cycles (no receive words) | Stack reset |
| 3 | `prbs_timeout` | No decision of 1 within 4096 cycles of the first trim | Stack reset |
| 4 | `sweep_timeout` | The sweep, search and margin checks did not finish within 3072 cycles | Stack reset |
| 5 | `no_eye` | An amplifier has no error-free run with a failing code at each end | Stack reset |
| 6 | `retrim_timeout` | The second quiet window or its trim did not finish within 6144 cycles | Stack reset |
| 7 | `align_timeout` | No alignment within 1024 cycles of the second trim | Stack reset |
| 8 | `clock_lost` | The monitor saw the forwarded clock stop (in training, data or idle) | `status_clear[8]`, stack reset |
| 9 | `idle_shift` | In data, the idle sequence came at another bit shift than the words: the forwarded clock lost cycles since the last idle, and the words between were wrong | `status_clear[9]`, stack reset |
| 10 | `start_shift` | A wake's start word came at another bit shift than the framing held: cycles were lost in idle, and the new shift was taken | `status_clear[10]`, stack reset |
| 11 | `step_repeated` | A calibration step was failed by a monitor flag and measured again | `status_clear[11]`, stack reset |
| 12 | `track_discard` | The drift tracker discarded a window: its length timed on `clk_local` was more than two cycles off the reference window's, or the monitor flagged during it | `status_clear[12]`, stack reset |
| 13 | `resync` | Live, not held: `rx_valid` is held low after a monitor flag, or after guard words without a clean window, until the next wake's start word re-establishes the framing | The next wake's start word, or the start word of a relock |
| 14 | `tx_restart` | The transmitter restarted its schedule alone (a transmitter reset after training), and the receiver relocked on its alignment words, start word and guard words with the held codes | `status_clear[14]`, stack reset |
| 15 | | Read 0 | |

Bits 0 to 7 report how training ended and hold until the next stack reset. Calibration stops at the first flag of bits 1 to 7, and you restart it with a stack reset. Bits 8 to 12 and 14 are events, which do not stop the link. Each holds until you clear it.

`status_clear[15:0]` is an input on `clk_local` with one bit for each bit of `status`. A cycle with a bit of it high clears that bit of `status` alone (write one to clear), and its bits for bits 0 to 7, 13 and 15 are ignored. Read `status`, then write back the event bits that you read as set, so that an event that arrives after your read stays set until your next read. An event in the very cycle of its clear also stays set, since a set wins over a clear. Hold `status_clear` at 0 if you never clear. The datapath's two shift toggles and its restart toggle cross to `clk_local` as levels through two flops, and the status block sets each bit on each change of its crossed level.

The framing block flips `idle_shift_toggle` or `start_shift_toggle` at every shift it finds, so every shift raises its bit again after a clear. Two shifts of one kind are at least an idle apart, far longer than the two `clk_local` cycles that the crossing needs, so none is missed. The case `status_clear_shifts` passed all eight steps (run G6 in `runs/logic.md`, model with logic).

### Drift tracking

Once the link is trained, the tracker counts the replica ring over 256 word clocks (512 ns) one code above the trained `dly_e` (below it at code 63) and then at `dly_e`. The second count is the reference, and half the difference of the two is the dead band. From then on the ring is counted at the present `dly_e` every 256 `clk_local` cycles, in data and in idle. A count above the reference by more than the band means that the delay line and buffers have sped up, and both `dly_e` and `dly_o` step up by one code. A count below it steps both down. The codes stop at 0 and 63. The window is timed on `rx_word_clk`, which comes from the transmit die's clock, so its length does not change with the receive die's supply and temperature. The count crosses to `clk_local` by a toggle handshake and is read while the ring is stopped. The parameters `RING_WINDOW_WORDS`, `RING_SETTLE_WORDS` and `TRACK_INTERVAL` set the window, the hand-over delay and the interval.

Because the window is counted on `rx_word_clk`, a stopped forwarded clock stretches it and would read as a faster clock path (finding C4): a 100 ns stop in a 512 ns window adds about 20 % to the count (612 ns of ring edges counted against 512). Each window is therefore also timed on `clk_local`, from `ring_en` through two flops, against the reference window's own length. The first window at training, one code off the trained code, is kept unless the monitor flagged during it, and the reference window must lie within `RING_TOLERANCE` (2) cycles of it, or else both are counted again. Its length becomes the reference length. From then on the tracker discards a window that lasted more than 2 cycles more or less than the reference window, or during which the monitor flagged, and sets `track_discard`. A discarded measuring window leaves the codes and waits for the next one.

A steady offset of `clk_local` from its nominal period lengthens or shortens every window alike, so only a change within a window discards it. At 1900, 1980, 2020 and 2100 ps the tracker kept every window and followed a drift of the clock path to within one code of the ring's reference period (cases `tracker_local_*`, run S13, model with logic). Timed against its nominal 256 cycles, as before, a window at 1980 ps reads 258 or 259 and one at 1900 ps about 269, so the tracker dropped them (doc/failures/logic-tracker-local-period.md). The monitor flags every stop long enough to move a window's length by more than 2 cycles, so in the cases the two checks agree.

## Idle and wake

| Word | Value | Meaning |
|---|---|---|
| Idle sequence | `0x5A3C`, `0xC3A5`, `0x96E1`, `0x0E1B` | Sent in this order when `tx_idle` rises, then the data driver turns off |
| Wake | `0xFFFF`, eight times | Sent when `tx_idle` falls |
| Start | `0xD2B4` | Follows the wake |
| Guard | `0x0B3D` (the alignment word), sixteen times | Follows the start word, then user data resumes |

The receiver looks for the idle sequence at every one of the 16 bit shifts. User words are scrambled, so user data may hold the sequence at any shift. At the words' own shift the receiver enters idle on the fourth word of the sequence, so the first three idle words leave with `rx_valid` high, and `rx_valid` drops on the fourth. Those three leave descrambled and read as random words. The last three valid words before `rx_valid` falls for an idle therefore carry no user data, and you discard them. Holding every word back by three word clocks would hide them, which the latency row does not allow.

In idle the receiver raises `gate` and asks the control to move each held trim code 15 codes towards deciding 0 (the wake offset), because trimmed amplifiers with residuals leaning to 1 read a quiet channel as ones. For its first two words `gate` stays high while the offset reaches the DACs. After that the clocks run for two words in every four (the sniff). Two words are needed because the word boundary can fall anywhere in the ungated span, and two words always hold one whole aligned word. Words are judged from the sixth word after entry. A whole aligned word of ones lowers `gate` and restores the held codes. Two raw words in a row that each hold a one below a zero (neither all zeros, all ones, nor zeros then ones, the edge of a wake) also lower `gate` and restore the held codes, from the eighth word after entry, and put the receiver in data mode with the framing lost (section on a transmitter reset alone). The receiver then waits for the start word, takes the sixteen guard words after it as framing, and raises `rx_valid` with the first user word after them if the clock monitor reported a clean window after the start word (section on the loss of the forwarded clock). If the start word has not come within 12 words, the receiver goes back to idle. A stray decision among the wake ones therefore does not lose the burst that follows, because the first wake words are still decided with the wake offset on (doc/failures/logic-wake-stray-zero.md). The forwarded clock, `ck2_rx` and both gearboxes keep running, so idle exit needs no training. The start word is looked for at every bit shift across the last word of ones and the word after it; it begins with 0, so among the ones it can only match at its own place, and the receiver takes the lowest place that matches. Its place sets the word's offset, 0 to 15 bits into the previous word.

## Loss of the forwarded clock

Every receive clock is the forwarded clock, so the datapath alone cannot tell a stopped clock or a lost cycle from data (finding T1). The hysteretic clock amplifier, when it misses one lobe, also ignores the next, which has the sign it already holds, so a whole 4 GHz cycle is lost: one decision of each amplifier, and the word boundary moves by two bits. A stop of whole words leaves the boundary where it was but removes the words and can splice one word from the halves on either side of the stop.

### Monitor

The gearbox counts every period of `ck2_rx` in a Johnson code of four flops (eight states, one bit changing from each state to the next), which `clk_local` samples through two flops. Each `clk_local` cycle the control decodes the count, takes the periods since the last cycle, and sums them over the last `MONITOR_WINDOW` (8) cycles. A window normally holds N = 32 periods; near the beat of the two clocks one fewer or one more, and the synchroniser at each end can read one count late. The monitor therefore flags at N − 3 = 29 or fewer (finding C1), sets `clock_lost`, and sets a hold. At 500 ppm either way no window read below 30 in the two ppm cases of the logic bench (20 µs of data each, five beats; runs K4 and K9 in `runs/logic.md`, model with logic).

The plan counts word clock edges; this monitor counts the periods of `ck2_rx`, four to each word, which the gearbox's nibble slips do not stop. The same threshold then sees a stop four times shorter: a stop of one word removes four counts from every window that holds it.

| Stop of the forwarded clock | Seen by |
|---|---|
| 1 to 3 `ck2_rx` periods (2 to 6 4 GHz cycles, up to 1.5 ns) | Never by the monitor. The boundary moves by 4 to 12 bits (a lost 4 GHz cycle alone by 2), and the framing checks find it at the next idle or wake |
| 4 periods (one word, 2 ns) | The monitor, unless in every window that holds the stop the beat reads high and the synchroniser reads the window's start late; in the logic bench's cases every such stop was flagged (runs K4, K7 and K9, model with logic) |
| 5 periods or more | Always the monitor |

The detection latency, from the first missed edge to the monitor's flag and the `resync` bit, was 8.0 to 10.0 ns in the logic bench's cases of stops of one to ten words (runs K4 and K9, `runs/logic.md`, model with logic): the fourth missing period is due 1.5 to 2 ns after the first missed edge, and then come up to one cycle to sample it, one through the synchroniser's second flop, one to the flag and one to the hold that `resync` shows. A stop that ends before its flag lets the words in between leave valid. The receiver's descrambler steps on `rx_word_clk`, which the stop halts, while the transmitter's steps on, so every word after such a stop leaves with the mask of a word that many places earlier and is wrong until the flag. In the cases a stop of one word left two wrong words valid before its flag at every nibble phase, and a stop of two words one (run U12 in `runs/logic.md`, model with logic). Before the scrambler the same stops left one spliced word valid at three of the four phases, and the other words before the flag were right (run U11). A stop still running when the flag rises leaves no word valid after it.

The hold is set at once, even while the word clock is stopped, into two flops on `rx_word_clk` that release it synchronously, and it enters `rx_valid`'s output register as a synchronous input, so `rx_valid` only changes on a word clock edge (finding C2). The framing takes the hold as a loss and keeps `lost` until the next wake's start word. From the flag, no word is valid until the first user word after that wake's guard words, and the words sent in between are lost. The receiver recovers on the next idle and wake. The idle sequence is looked for at every bit shift, and while the framing is lost a whole aligned word of ones is also taken as the wake, because a stop can cut the idle sequence itself.

### Repeated losses

Every loss is handled alike, whatever came before it, and the start word of the next wake ends it. The start word clears `lost` and sends a toggle to `clk_local`, and the monitor releases the hold when the toggle arrives. The release needs no earlier event to have crossed, so a wake that follows a stop closely is taken like any other (finding H1, doc/failures/logic-start-word-kept-hold.md).

The monitor flags a stop up to about five word clocks after it begins, so a stop in the wake ones can be flagged after the start word has matched. The start word therefore does not make the burst valid alone. The transmitter sends sixteen guard words after it, and the receiver takes them as framing and decides at the last of them whether the burst is valid:

| At the last guard word | `rx_valid` from the first user word |
|---|---|
| The monitor reported a clean window after the start word, every guard word was the alignment word at the start word's offset, and no hold stands | High |
| No clean window reported (the flag rose after the match, or was high when the window closed) | Low until the next wake |
| A guard word differed from the alignment word | Low until the next wake |
| A hold stands | Low until the next wake |

The monitor's clean window is the first one that it reads `MONITOR_WINDOW` cycles after the start word's toggle arrives. Its counts were sampled from the last `clk_local` edge before the match on, because the toggle and the counts each cross through two flops. The window is clean when the flag is low at its end and no new rise of the flag came in the two cycles before the toggle or in the window. The monitor then flips a toggle, which reaches the word domain through two flops. The flag stays high for a window after the clock comes back, so a flag already high at the match that falls within the window does not spoil it, and a stop that the monitor flagged before the start word is released by it with a valid burst.

A stop can also fall in the bit stream after the start word but delay the word clock edge that matches it, so that its missing periods lie before the clean window. Such a stop removes guard words or moves their boundary, so at least one of the sixteen is not the alignment word at the start word's offset, and the burst stays invalid. The alignment word serves as the guard because its 16 rotations are all distinct, so a guard word shifted by any number of bits never reads as itself, and because it is balanced (eight ones) and cannot be taken for the wake ones, the start word or part of the idle sequence.

| Event | Hold | `rx_valid` |
|---|---|---|
| Monitor flag in data | Set | Low from the next word clock edge, and the framing is lost until the next wake |
| Flag dropped after the framing marked itself lost | Released early | Still low, the framing is lost |
| Start word matched | Released when its toggle arrives, about three `clk_local` cycles later | Low for the sixteen guard words, then as the table above |
| Rise of the flag in the two cycles before the toggle arrives, or in the window after it | Kept, or set again | Low until the next wake |
| Flag still high when the window after the start word ends | Set | Low until the next wake |

The guard words are sized from the slowest path of the clean report. From the match, the start word's toggle is taken by the first `clk_local` edge, up to one cycle later, and crosses two flops, the clean window ends `MONITOR_WINDOW` (8) cycles after that, and the toggle is flipped there: 11 cycles of `clk_local` in all, 23.1 ns with `clk_local` 5 % slow (2100 ps). The first word clock edge after that, 12 word clocks after the match, or 13 when the first flop misses it, takes the toggle, and two more edges make it seen, at most 15 word clocks after the match. The framing decides at the last guard word, 16 word clocks after the match, which leaves one word clock spare. Idle exit grows by the sixteen guard words, to 28.328 word clocks at worst over the idle cases, `clk_local` at 1900 and 2100 ps included (run G6 in `runs/logic.md`, model with logic), within the row of 32.

In the cases of stops in the wake ones and in the guard words, no wrong word and no guard word was valid after a flag. A stop flagged before its start word left that burst valid, and one flagged after it left the burst invalid until the next wake. Over every case of losses the first right word came 27.45 to 29.08 word clocks after the judged wake (run G6, model with logic).

### Framing

A lost cycle that does not stop the clock for a word shows no count error. In data the receiver looks for the idle sequence at every bit shift of the last five raw words; found at another shift than the words', it sets `idle_shift` and takes the new shift. On every wake it looks for the start word at every shift (finding C3); found at another shift than the one held, it sets `start_shift` and takes the new shift. Neither needs training: each amplifier keeps its own bits, because every lost cycle removes one decision of each, so the held codes stay valid.

Between two idles a slip delivers wrong words with `rx_valid` high until the next idle, and the receiver cannot see it. A user who needs to bound this idles the link at the interval that bounds it.

Each lost 4 GHz cycle makes the receive word clock 250 ps (0.125 word clocks) later, and the words after it arrive that much later: with the cycle missed in idle the worst latency went from 2.578 to 2.703 word clocks and the offset from 2 to 4 bits (run K10, `runs/logic.md`, model with logic). An offset of 4 or more is brought back to 0 to 3 bits at the next idle, where the receiver slips the gearbox by one to three nibbles while the channel is quiet, as the alignment does in training; 0 to 3 bits is the range over which the latency row is measured, at 16 line delays.

## Transmitter reset alone

A reset of the transmitter alone after training restarts its schedule while the receiver is in data mode or asleep. The receiver cannot tell the restarted schedule's quiet words from user data by their bits: at the trained codes each amplifier compares its own noise (2.5 mV rms at tt) with a residual offset within one DAC step, so a quiet channel reads random words (21 % ones, 8 of 400 words all zeros, run Q1 in `runs/logic.md`, model with logic, doc/failures/logic-quiet-word-reads-noise.md). The transmitter therefore marks the restart with its clock. It holds `clock_en` low while its reset stands and for 16 word clocks after the release, a stop that the monitor always flags, within about 10 ns. The hold drops `rx_valid` while the clock is still stopped, so no quiet word is ever valid.

The receiver follows the restarted schedule with its held codes:

| Where the reset finds the receiver | What the receiver does |
|---|---|
| Data | The framing is lost from the flag. Besides the wake ones, it looks for the alignment word at all 16 places (on the last raw word, which keeps the comparators off the word path), and then, as in training, holds the place for three words in a row, slips, checks two aligned words, takes the start word at that offset and the sixteen guard words, and resumes data |
| Idle | The monitor's flag marks the framing lost. Two sniffed words in a row that each hold a one below a zero ungate the receiver, restore the held codes and put it in data mode with the framing lost, where the row above takes over. A quiet channel at the wake offset reads zeros at about 12 sigma of its noise, no 16-bit window of PRBS7 is all zeros, all ones or zeros then ones, and the alignment word holds a one below a zero. The edge of a real wake can show as such a word while the gate freezes the captures, and the wake's ones then take the framing to the wake as before |

The relock's start word releases the monitor's hold and sets `tx_restart`, and it acknowledges nothing to the control, which stays trained. During the relock a word in place of the alignment word or the start word sends the framing back to data mode with the framing lost, where it again looks for alignment words and for the wake ones. The first user word after the guard words is valid under the same rule as after a wake. In the case `tx_reset_alone`, `tx_ready` came back 4,947 word clocks after the release in all three resets, no wrong word was valid, and the words in flight at the reset (up to three) were lost (run U8 in `runs/logic.md`, model with logic).

The monitor's window starts filling only at the first `ck2_rx` period counted after the receiver's reset, because the transmitter now starts its clock 16 word clocks after its own release, and a receiver released first would otherwise flag `clock_lost` at every power-up.

## Implementation

Both blocks go through the kit's stock OpenROAD flow with `flow/run.sh`, which the `flow` bench runs and reads (`runs/flow.md`). The constraints are in ps, with a 5 % derate, and the flow repairs and reports timing at the slow and fast libraries.

| Block | Clock | Period | Note |
|---|---|---|---|
| `putik_tx` | `ck2_tx`, `tx_word_clk` | 500 ps, 2 ns | Synchronous, both from the serialiser's dividers |
| `putik_rx` | `ck2_rx` | 500 ps | From the deserialiser |
| `putik_rx` | `rx_word_clk` | 2 ns | Generated from `ck2_rx` by the register `word_clock_n` |
| `putik_rx` | `clk_local` | 2 ns | Asynchronous to the word clocks |
| `putik_rx` | `ring_ck` | 225 ps | Asynchronous. The ring's shortest period is 238.5 ps, at code 0 at ff_cold (ring bench, schematic, `runs/flow.md`) |

The gearbox loads `word_hold` two `ck2_rx` cycles before `rx_word_clk` rises and again two cycles after, so the checkers, counters and alignment behind it have two `ck2_rx` periods. The constraints say so with a multicycle path. The word clock is kept low-true in its own register, because a high-true divider would equal the nibble counter's top bit, and synthesis would merge the two into a clock that also feeds logic, which stops the clock tree builder. The slip request from the word domain is sampled in the `ck2_rx` domain before it is used. The replica ring's count runs its low three bits at the ring's rate, as a Johnson count of four flops with no logic between them, and the upper nine in three groups of three, each on its own registered carry, which change on one ring edge in eight. Each of these was a failure of the first flow runs (doc/failures/flow-*.md).

## Verification

The testbench (`tb/`) drives both blocks in Icarus through cocotb and the link model at full 16-bit width. On every `ck2_tx` edge it passes `txd`, `data_en`, the codes and `gate` to the model and drives the model's nibble on `rxd` at the matching `ck2_rx` edge, with `ck2_rx` lagging `ck2_tx` by the model's lag. `tb/train.py` runs the bring-up alone and returns the codes, the flags and a CSV trace of the calibration steps, for the model and lane benches.

The logic bench (`benches/logic.py`) runs its own block runs for the model at the typical corner, the reset test in Icarus and every cocotb case, two at a time. It prints `failures`, `latency_words`, `idle_exit_words`, `weak_coupling_flagged`, `reset_unknown_outputs`, `cases` and `cpu_s`. Outside sign-off you can give it a parameter file written by `model/blocks.py` in place of the block runs, and run only the cases whose names contain some text:

```
python3 benches/logic.py --params params.json --dir build/logic --only idle
```

| Figure | How it is taken |
|---|---|
| `latency_words` | From the `tx_word_clk` edge that takes a user word to the `rx_word_clk` edge that presents it, worst over 16 slip offsets (0 to 15 extra bits of line delay in the model) and both start phases of the transmit word divider |
| `idle_exit_words` | From the `tx_word_clk` edge that takes the first wake word to the `rx_word_clk` edge of the first valid word after it, worst over every idle case |
| `weak_coupling_flagged` | 1 when the case with the clock lobe below the clock amplifier's threshold ends untrained with `trim_timeout` |
| `cases`, `failures` | Every case below, each judged by its own checks and printed as it ends |
| `reset_unknown_outputs` | Outputs of both blocks that hold X or Z at any check during the held reset or the 200 `clk_local` cycles after its release |

The idle cases with idles of 1 to 9 word clocks run at eight line delays two bits apart, which moves the wake's arrival over eight 4 GHz phases of the receive word clock.

The cases of a lost forwarded clock drop cycles where the circuit would lose them: the model's clock amplifier misses whole 4 GHz cycles (`LinkModel.miss_cycles`), ahead of the dividers, so the decisions and captures of those cycles are not made and every later `ck2_rx` toggle comes 250 ps later for each cycle missed. The test bench's `ck2_rx` takes each toggle's lag from the model, and each nibble's delay follows it. Each event prints its line as it ends.

| Case | Event | Passes when |
|---|---|---|
| `clock_stop_phase0` to `3` | Stops of 1 to 10 words, one after another, each starting at one nibble phase of the receive word (the four cases cover the four) | For each stop: `resync` rises, no wrong word is valid after it, and valid words come in order within 32 word clocks of the next wake; `clock_lost` is set |
| `clock_drop_data` | One 4 GHz cycle missed (a positive lobe) in data | The next idle sets `idle_shift`, no wrong word is valid after it, and words come in order within 32 word clocks of the wake |
| `clock_drop_idle` | One 4 GHz cycle missed (a negative lobe) in idle | The wake sets `start_shift`, no wrong word at all, and words within 32 word clocks |
| `clock_stop_tracker` | A stop of 50 words (100 ns) inside a measuring window of the drift tracker | As for a stop, with `track_discard` set and the codes unchanged for three windows after |
| `clock_stop_sweep` | Three 4 GHz cycles lost at sweep code centre − 2, a stop of 4 words at centre + 2 | Trained with the codes that the sweep's own counts call for after the second measurements, within 2 codes of the model's, the lost code measured again, `step_repeated` set, and the data clean |
| `clock_ppm_plus500`, `clock_ppm_minus500` | `clk_local` at 1999 and 2001 ps, 10,000 words (20 µs) of data | Trained, clean data, and bits 8 to 15 of `status` all 0 |
| `loss_idle_*` | Two or three stops in successive idles, of 3 to 56 4 GHz cycles on either lobe, the transmitter leaving idle 0 to 12 words after each stop began, during it or after it; one idle holds two stops, and one sequence ends with a miss of 3 cycles at the end of the wake ones | For each loss: no wrong word valid from its flag or the wake on, and right words in order within 32 word clocks of that wake; a flag for every loss of 8 cycles or more |
| `loss_data_*` | Two or three stops in data, or in data and idle, of 3 to 56 cycles, each followed by an idle and a wake | The same, at the wake after each loss |
| `loss_wake_even_words`, `loss_wake_odd_words` | A stop of 24 cycles at words 0, 2, 4 and 6 of the wake ones, and of 21 cycles (negative lobe, 3 cycles later) at words 1, 3, 5 and 7, each followed by a burst, an idle and a wake | The same, judged at the first wake whose start word matched after the flag and before the next wake began, so a burst that the start word releases is judged on its own |
| `guard_wake_sweep_positive`, `guard_wake_sweep_negative` | Stops of 21 cycles (positive lobe) and 27 cycles (negative lobe) starting 0 to 39 cycles after the third wake word in seven places each, so that they end before the start word, on it or in the guard words, each followed by a burst, an idle and a wake | The same, and no guard word valid |
| `guard_stop_positive`, `guard_stop_negative` | Stops of 19 cycles at guard words 0, 5, 10 and 14, and misses of 5, 45 and 30 cycles (negative lobe) at guard words 2, 7 and 15 | The same, and no guard word valid |
| `idle_local_1900ps`, `idle_local_2100ps` | The idles of 1 to 9 word clocks with `clk_local` 5 % fast and slow | As for the other idle cases |

A loss case prints a line for each loss as it ends, with the flag's latency, the wrong valid words, the guard words valid, the words lost and the word clocks to the first right word after the judged wake, and for a stop in the wake ones where it fell and which wake was judged. `tb/test_link.py` times each wake from the stop, because a wake that comes after the hold has been released cannot show finding H1 (doc/failures/logic-loss-cases-missed-the-race.md).

The cases of the status clear and of `clk_local` off its nominal period each print every step as it ends. A user's read and clear is a read of `status` and a write of the event bits that it read as set to `status_clear` for one `clk_local` cycle. The clear in the setting cycle watches the status block's one-cycle sets and writes the clear in the cycle whose edge takes one.

| Case | Events | Passes when |
|---|---|---|
| `status_clear_data` | Stops of 2 words in data, and one 4 GHz cycle missed in data | `clock_lost` set by a stop, clear after its clear, and set by the next stop; read as set, then a slip that raises `idle_shift` before the clear of the bits read, after which `clock_lost` is clear and `idle_shift` set; a stop whose set meets a clear of `clock_lost` in the same cycle leaves it set just after that edge and after |
| `status_clear_shifts` | One 4 GHz cycle missed in data twice, and in idle twice | `idle_shift` set in the cycle of its clear and still set after it, then cleared and set again by the second slip; `start_shift` set, cleared and set again |
| `status_clear_training` | Stops of 4 words at sweep codes 8 and 44 | After each stop `step_repeated` and `clock_lost` set, and clear after their clear, in training; trained, and a clear of all 16 bits leaves `trained` set and every other bit clear |
| `status_clear_tracker` | Stops of 50 words in two measuring windows of the tracker | After each, `track_discard` and `clock_lost` set, and clear after their clear; every stop passes as in `clock_stop_tracker` |
| `tracker_local_1980ps`, `_2020ps`, `_1900ps`, `_2100ps` | `clk_local` at that period; 800 words after training, both delay lines and the receive clock buffers scaled to 1.03 (1980 and 2100 ps) or 0.97 (2020 and 1900 ps) in four steps of 250 words, then 1,600 words held | Trained, clean data, bits 8 to 15 of `status` all 0, and both delay codes moved together towards the code at which the ring at the new delays runs at its reference period, to within one code of it |
| `clock_stop_tracker_local_1980ps` | `clk_local` at 1980 ps, a stop of 50 words in a measuring window | As `clock_stop_tracker`, and no window discarded before the stop |
| `clock_stop_tracker_reference_1980ps` | `clk_local` at 1980 ps, a stop of 50 words in the reference window at training | As `clock_stop_tracker_local_1980ps` |

The cases of user data and of a transmitter reset alone print each event as it ends. The scoreboard knows the three idle words that leave valid before each idle by the receiver's raw word (`raw_word` in the framing), because at `rx_word` they leave descrambled.

| Case | Events | Passes when |
|---|---|---|
| `idle_words_in_data` | User words that hold the idle words singly and in part, the idle sequence at each of the 16 bit shifts (five words each, random words around), 256 all-zero and 256 all-one words, then the shifts again across idles of 3 and 8 word clocks | Every word right and in order, exactly one sleep and one wake for each idle asked, and `idle_shift` clear |
| `tx_reset_alone` | The transmitter's reset held for 10 word clocks in data, for 10 in idle and for one in data, each after training or the last relock, with the data source running | For each reset: no wrong word valid from the reset on, `tx_ready` back, at least 200 words right and in order after the new start and guard words with none lost, `clock_lost` and `tx_restart` set; both are cleared before the next reset |

The results of each run are recorded in `runs/logic.md`.
