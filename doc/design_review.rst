Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by reading and arithmetic. A second review of the plan
followed later with four more cases (S1 to S4). The table keeps each finding, its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A run that is not
built yet is named as such, and its part stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The deserialiser divided the gated clock, so ``ck2_rx`` stopped in idle while ``clk_local``
       read on, and a gate edge inside a 4 GHz cycle moved the word boundary by 2 bits.
     - Blocks idle exit
     - ``rx_clkbuf`` divides ahead of the gate and gives an ungated ``ck2_rx``. The gate is
       retimed in two stages and stops only the amplifier and capture clocks.
     - Gate bench ``benches/r1_gate.py`` at tt with the two-line ``rx_clkbuf`` (``runs/rxclk.md``). Logic bench cases ``idle_phase0`` to ``idle_phase7``: idles of 1 to 9 word clocks with the release at eight phases, in-order scoreboard clean (``runs/logic.md``, model).
   * - R2
     - A delay range of one UI splits the error-free window across codes 0 and 63 at the fast
       corners, and the window's centre lands in the closed region.
     - Blocks PRBS rows
     - The delay line is designed for a step of 6 ps or less at the slowest corner and a range of
       185 ps or more at the fastest. The phase search takes the centre of the longest error-free
       run with a failing code at each end.
     - Bench ``delay`` at five corners (``runs/delay.md``): largest step 5.50 ps at ss_hot, range 199.3 ps at ff_cold, both design targets met. Logic bench cases ``eye_code00``, ``01``, ``31``, ``62`` and ``63``: each chosen code follows the search rule on the sweep's own error counts (``runs/logic.md``, model). ``make r2-sweep``: the clock path's fixed delay swept over one UI in 5 ps steps at ff_hot, 25 of 25 cases trained with clean data, each chosen code at most 3.43 ps (one step) from the centre of its error-free run (``runs/logic.md``, run R2-1, model with logic).
   * - R3
     - The dies reset apart with no back channel, so a late receiver trims on PRBS7 and a quiet
       channel read as zeros passes a self-synchronising check.
     - Blocks bring-up
     - One stack reset releases the receiver no later than the transmitter. Calibration checks
       the extreme codes, each checker rejects the all-zero lock, and a receiver-only reset in
       data mode flags a restart. PRBS7 is marked as S2 says, not by transition density.
     - Logic bench cases ``rx_release_-300``, ``+0``, ``+300`` (trained), ``rx_release_+600`` and ``rx_reset_in_data`` (restart flag), ``zero_channel`` (no-eye flag) (``runs/logic.md``, model).
   * - R4
     - The latency table left out the slip wait, the FIFO's worst phase and a transmit crossing.
     - Blocks latency
     - ``putik_tx`` runs on ``tx_word_clk`` and alignment slips the nibble counter. Words leave on
       the receive word clock, so no FIFO remains (S1).
     - Logic bench cases ``latency_bits00_divider0`` to ``latency_bits15_divider1``: worst 3.337 word clocks against 4 (``runs/logic.md``, run L7, model with logic).
   * - R5
     - A trim at mid code also cancels the clock crosstalk there, leaving up to 16 mV after the
       phase search.
     - Loses margin
     - A second quiet window in which both amplifiers are trimmed again at the chosen code.
     - Logic bench case ``crosstalk_retrim``: smallest margin 128.2 mV after one trim and 143.1 mV after two (``runs/logic.md``, model). The lane and model benches print the even and odd margins apart.
   * - R6
     - The pulse row measures the smallest pulse in the PRBS run, but the budget summed ISI and
       crosstalk into an isolated pulse.
     - Blocks pulse row
     - The budget is restated on the measured figure, with an isolated pulse of 90 mV or more at
       the slow corners.
     - Bench ``lane``: a one-bit run beside the PRBS run at every corner, printing ``isolated_pulse_mv`` beside ``pulse_min_mv``.
   * - R7
     - A StrongARM integrates its input for 10 to 20 ps after its clock edge, so a sample at the
       edge reads 11 to 17 % off.
     - Loses margin and agreement
     - The aperture is measured per corner with a 5 ps pulse swept across the edge, and pulse and
       margin are taken at its centroid.
     - ``benches/aperture.py``, now clocked through a copy of ``rx_clkbuf``'s even path, run in the model's block runs at each corner. The centroid is 2 to 4.3 ps after the clock's 50 % crossing (``runs/rx.md``), far less than the review's 10 to 20 ps. The lane and the model weight the input alike, and their margins agree within 18.8 % at every corner (run 11). The lane at ss_cold on the trained codes and 1 to 3 codes either side (``runs/lane.md``, schematic and model): each amplifier's best transistor margin falls within one code of the model's best, and the odd amplifier's on the trained code in both.
   * - R8
     - With pulsed clock current each clock lobe has a trailing lobe of the other sign, and the
       hysteresis window closes at a 100 mV pulse.
     - Blocks PRBS rows
     - The clock bridge holds its window open and drives NRZ current, so each edge gives one lobe.
       The coil pitch is 300 µm.
     - ``benches/clock_path.py`` over seeds 1 to 24 at all five corners, after ``clk_hyst_amp`` got a duty-cycle loop on its output (``runs/rxclk.md``, schematic): no stuck seed, one output edge per lobe, smallest lobe margin 77.4 mV (ss_hot, seed 7) and smallest hold margin 31.3 mV (ss_cold, seed 16). Before the loop, seed 13 stuck at ss_hot and seeds 6 and 13 had negative hold margins at ss_cold. The lane's clock amplifier now carries seed 131, on which the cell was never sized, and at ss_hot its clock runs steadily from 1.15 ns instead of 5.38 ns.
   * - R9
     - Block runs of 8 CPU minutes a corner, paid by two benches at five corners, double the CI
       time.
     - Blocks CI on 2 cores
     - Block runs near 2 CPU minutes a corner, the long model run in the model bench only, faults
       aimed at short benches.
     - CPU seconds of every bench run are in ``runs/``, and the whole CI run's in ``runs/ci.md``: 189 CPU minutes and 38 minutes of wall time in run 15, after the aperture block run went to 13 pulse delays (run 12 took 206), and 212 CPU minutes for the same work in run 16. Run 17 added the stock flow and its planted fault and took 249 CPU minutes and 57 minutes of wall time. The model bench now costs 213 to 248 CPU s a corner against 240. Runs 18, 19 and 20 took 234, 217 and 218 CPU minutes (run 20 with the larger receive logic, 53 minutes of wall time). The run is over the budget, and the CI run under ``taskset -c 0,1`` is not made yet (pending).
   * - R10
     - A DAC step of 2 mV over ±60 mV leaves only 3.3 % of drift across corners.
     - Minor
     - The step is specified at the strongest corner and the range at the weakest.
     - Bench ``sa_offset`` prints the DAC's step and range at each corner: 2.065 mV at ff_hot (3 % over) and 59.6 mV at ss_cold (0.7 % short) (``runs/rx.md``). Three recorded attempts on ``trim_dac6`` reached a range-to-step ratio of 29.0, 29.7 and 29.8 against 30 and were undone. The DAC's ladder follows ``vdd_rx``, so at the crossed corners the step spreads by 12 % (``runs/crossings.md``). The finding stays pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The receive FIFO is written on the forwarded word clock and read on ``clk_local``. With
       100 ppm between them the pointers slip one word every 20 µs, and user data repeats or is
       lost.
     - Blocks data mode
     - Received words are delivered on the receive word clock, and ``clk_local`` keeps the
       sequencer and time-outs. If the user needs ``clk_local``, it must share the transmitter's
       reference and the FIFO gap is sized for a stated wander.
     - ``putik_rx`` delivers ``rx_word`` and ``rx_valid`` on ``rx_word_clk``, and every logic bench case runs ``clk_local`` 500 ppm slow against the word clocks. A separate 100 ppm case was not written, since no user data crosses to ``clk_local``.
   * - S2
     - After the first trim a residual of +1 mV on one amplifier and −1 mV on the other reads a
       quiet channel as 1010, so the start of PRBS7 shows as a fall in transition density, not a
       rise.
     - Blocks bring-up
     - While waiting for PRBS7, both amplifiers are offset by about 20 mV through their trim
       codes so that a quiet channel reads constant, and decisions of the other sign mark the
       start, with delay codes tried across one UI.
     - Logic bench case ``residuals_opposite``: residuals of +1 and -1 mV with 1 mV of noise, trained and data clean (``runs/logic.md``, model). The offset is about 30 mV.
   * - S3
     - Idle gates the receiver, and nothing tells it when the transmitter leaves idle, so it
       stays gated or loses the first words.
     - Blocks idle exit
     - An idle input on each die, the receiver ungated a stated number of words before the
       transmitter resumes, a short start marker on exit and a receive-valid output held low until
       it arrives.
     - Four reserved idle words, a sniff one word in four with the wake offset, eight wake words and a start word. Logic bench case ``idle_late_sniff``: worst exit 11.34 word clocks (``runs/logic.md``, model).
   * - S4
     - The sampling phase is trained once. A supply change of 10 % moves the clock path's
       300 ps of delay by about 30 ps, half the error-free window, with no retraining.
     - Loses margin, may block data mode
     - Runs that train at one supply and temperature extreme and test at the other, and either
       phase tracking in data mode or a matched delay in the data path.
     - ``make drift`` (``runs/drift.md``, model with logic): all six crossings fail on the trained codes, because the delay line and receive buffers move 38 to 80 ps between the ends of supply and temperature. A replica-ring tracker (``ring_osc``, ``putik_rx``) holds the ss pair in the sign-off bench ``drift`` (model with logic), and held the tt and ff pairs on an earlier design. The lane at ss_hot on codes trained at ss and 0.735 V, 0 °C reads 62 errors in 133 bits, and on the codes that the tracker held 0 errors in 144 bits with a pulse of 85.7 mV (schematic). The ring is not in the transistor slice, so the finding stays pending.

Review after the first lane
---------------------------

The first transistor lane was read as a designer would (its decks, netlists and waveforms, with
short lane decks at tt), and the revised plan was reviewed once more by reading. The findings
and the runs that cover them follow. Where a later fix replaces an earlier one (R3's mark of
PRBS7 by transition density, R4's FIFO), the text above gives the fix now in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Even and odd data pulses leave 128 to 133 ps apart and the receive clock's instants sit
       113 to 121 ps apart, so at ss_hot the even amplifier samples 18 ps after its own peak.
     - Blocks pulse row at ss_hot
     - One delay line for each amplifier, each trained on its own amplifier's errors. Both
       window chains of ``pulse_gen`` start from the same edge direction, and ``tx_clkbuf``'s
       phases were rebalanced.
     - ``benches/tx.sp`` testbench: window spacing 123.7 to 126.4 ps at five corners (``runs/tx.md``). Bench ``lane`` on the logic's codes, run 11 (``runs/lane.md``, schematic): ``pulse_min_mv`` 86.4 mV at ss_hot (28.8 mV in run 7) and 107.3 mV or more at the other corners.
   * - L2
     - The lane's delay table was read while the code changed, 5 to 14 ps high.
     - Loses margin
     - The model's block run holds each code until the edge has left the line and keeps rising
       and falling delays apart.
     - ``model/blocks.py`` delay run, and its tests in ``tests/test_model_blocks.py`` (``runs/model.md``).
   * - L3
     - The chosen code went to the end of the line at ss_hot and ff_hot, with no room for drift.
     - Loses margin
     - Where runs qualify one UI apart, the search takes the one further from the line's ends.
       The lane prints each code's room to the nearer end.
     - Logic bench cases ``eye_near_end09`` and ``eye_near_end54`` (``runs/logic.md``, model). Bench ``lane``, run 11: every chosen code lies 20 codes or more from both ends of its line (``runs/lane.md``, model with logic).
   * - L4
     - The sampling instant moves 26 ps over the supply range and 18 ps over temperature.
     - Fails after a supply or temperature change
     - Crossing runs that train at one extreme and run at the other, and a replica-oscillator
       drift tracker where they fail.
     - The same case as S4.
   * - L5
     - The lane's clock amplifier sample is the seed it was sized on.
     - R8 not evidenced
     - A threshold trim or a slow duty-cycle loop on the clock amplifier, and a lane sample
       that the cell was never sized on.
     - The same case as R8.
   * - F1
     - One checker over both parities gives both amplifiers the same run and code.
     - Blocks the per-amplifier placement
     - One PRBS7 checker for each amplifier's bits.
     - Logic bench case ``even_odd_20ps``: chosen codes 20.6 ps apart for eye centres 20.6 ps apart (``runs/logic.md``, model).
   * - F2
     - A single in-band idle word appears in random data once in 65,536 words.
     - Wrong data
     - Four reserved idle words in sequence.
     - Logic bench case ``idle_words_in_data``: no entry to idle (``runs/logic.md``, model).
   * - F3
     - Held trims with residuals leaning to 1 read a quiet channel as ones, so the sniff wakes.
     - Idle never gates
     - The wake offset of 15 codes towards 0 during idle, and a whole sniffed word of ones to wake.
     - Logic bench case ``idle_no_false_wake``: 0 wakes in 1,000 idle words with +1 mV residuals and 1 mV of noise (``runs/logic.md``, model).
   * - F4
     - Five wake words can restart the clocks inside the start word.
     - Blocks idle exit
     - Eight wake words, the start word first after the ones.
     - Logic bench case ``idle_sniff_phases``: idles of 10 to 17 words over every sniff phase (``runs/logic.md``, model).
   * - F5
     - The lane's CPU budget assumed an unmeasured speed-up.
     - Breaks CI on 2 cores
     - The model's block runs replace the lane's one-bit run, and the lane runs 144 bits.
     - CPU split of every bench in ``runs/`` and the whole CI run's CPU and wall time in ``runs/ci.md``. Run 18, with the stock flow, took 234 CPU minutes, with the lane at 1,048 to 1,102 CPU seconds a corner against 1,080, so the finding stays pending with R9.

Review of the trained lane
--------------------------

The sign-off run of record was rerun on a clean clone and read again, lane decks, waveforms and
the receive logic on the model, and a later section of the plan on the loss of the forwarded
clock was reviewed by reading. T3 is closed by text, T1, T2, T4, T6 and C1 to C5 are built, and
T5 is worked on and stands in the pending list with R9.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A forwarded clock stopped for ten word clocks in data mode splices two words with
       ``rx_valid`` high, and a lost pulse moves the word boundary for good with no flag.
     - Wrong data
     - A monitor of the forwarded clock on ``clk_local``, framing checked on every idle and
       wake, and a status bit for each.
     - Logic bench (``logic_bench``, cases ``clock_stop_phase0`` to ``3``, ``clock_drop_data``,
       ``clock_drop_idle``; ``doc/logic.md``, section on the loss of the forwarded clock): stops
       of 1 to 10 words at each of the four nibble phases, one 4 GHz cycle missed in data and one
       in idle, each flagged, with no wrong word valid after the flag and words in order within
       32 word clocks of the next wake. The cycles are missed at the model's clock amplifier.
       ``tests/test_model_link.py``: a missed cycle removes 2 bits, in either lobe, and delays
       the later ``ck2_rx`` toggles.
   * - T2
     - The model reads the clock amplifier's threshold from a start-up run, before its
       duty-cycle loop settles, 10 to 20 % off a settled cell.
     - Misjudges weak coupling
     - A settled threshold beside the start-up one in the block runs, each within 2 % of the
       lobe; the clock runs in the model only above both. The clock-path bench's threshold run,
       which read 33 to 52 mV low, drives the pins directly and reads the settled loop.
     - ``tests/test_model_blocks.py`` and ``tests/test_model_link.py``: both searches on a
       stand-in amplifier with known shares, the missed sign in both orders, a clock that starts
       late from rest, a dead, missing or garbled run, ``clock_runs`` against both thresholds in
       both orders. Model bench at tt, ss_cold and ss_hot (``runs/rxclk.md``, section on start-up
       and settled thresholds), ``make clock-seeds`` on the mended bench (seed 17 fails at ss_hot,
       pending ``clock-seeds-ss_hot``), and ``make coupling`` at every corner with one lane at
       ss_hot 5 % above the model's limit (``runs/coupling.md``, model and schematic).
   * - T3
     - The lane's margin takes the amplifier's threshold from the block run, so the agreement
       row compares waveform and timing only.
     - Agreement row blind to the running threshold
     - README and datasheet say how the margin is formed.
     - README, section on the benches, and the datasheet's table of the lane at each corner.
   * - T4
     - The lane compares before the clock amplifier's loop settles and saves no clock-path node.
     - Minor
     - Compare from the settled loop, print the lobe margin and the capture's setup time, and
       give the model the capture timing that its block runs measure.
     - Bench ``lane`` at every corner: bits compared from 5.5 ns (128 to 132 of 152),
       ``clock_lobe_margin_mv`` and ``capture_setup_ps`` beside the model's ``timing_*_ps``
       (``runs/lane.md``, runs L2 to L4 and the run of record in ``runs/ci.md``).
       ``tests/test_lane_measure.py``: lobe margin and setup time on waveforms with known
       answers, both signs and both amplifiers in either order, swapped terminals, an inverted
       ``ck_des`` and missing or garbled nodes.
   * - T5
     - The CI run cost 166 to 212 CPU minutes before the stock flow was added.
     - May break CI on 2 cores
     - The logic harness and the model's block runs do the same work in less CPU time with
       identical results, the flow runs both blocks side by side, and the SDC fault reruns the
       transmit block's flow alone.
     - Whole CI run's CPU and wall time and each bench's split in ``runs/ci.md``: run 18 took 234 CPU minutes and 48 minutes of wall time, 42 CPU minutes of it in the flow bench and 90 in the five lanes, and run 19, the same work on the final commit, 217 CPU minutes. The planted SDC fault is now caught by the flow on ``putik_tx`` alone, and the detailed router skips its second pin access. Run 20, with the larger receive logic for a lost forwarded clock, took 218 CPU minutes and 53 minutes of wall time, its flow bench 61 CPU minutes. Run 22, with the clock amplifier's two thresholds and the capture block run in every set of block runs and the lane compared from the settled loop, took 307 CPU minutes and 73 minutes of wall time. Still over the 180 CPU minutes asked, so it stays pending with R9 (``review-R9``); no run under ``taskset -c 0,1`` was made.
   * - T6
     - The model turns jitter into voltage through the slope at the pulse peak, so its long run
       and its error-rate estimate hardly see jitter.
     - Error rate overstated
     - Each decision's instant moved by its drawn jitter, and the estimate integrated over it;
       the delay line's chain and the receive buffers' clock stages on slvt for timing margin.
     - ``tests/test_model_link.py``: a triangular pulse sampled at its peak against the closed
       form in the estimate, the long run and the bit-by-bit path, twice the supply
       sensitivity, the eye's sides, the narrower eye in either order, the supply noise
       tolerance, and a missing, garbled or negative supply sensitivity. Bench ``model`` at
       every corner (run 18, model): no error in 10⁶ bits anywhere, and the stretch estimate,
       the eye widths and the supply noise tolerance printed. The stretch estimate misses
       10⁻¹² at ss_cold after three attempts (``runs/model.md``), listed in the pending list.
   * - C1
     - A count monitor that flags any short window alarms every 4 µs at 500 ppm.
     - Loses data
     - Count in the word domain, Gray code across, flag at N−3 or fewer.
     - Built with the count of ``ck2_rx`` periods in the gearbox, four to a word, in a Johnson
       code (one bit changing a step), over 8 ``clk_local`` cycles, flagged at 29 of 32, so a stop
       of one word is seen. Cases ``clock_ppm_plus500`` and ``clock_ppm_minus500``: 20 µs of
       data each with ``clk_local`` at 1999 and 2001 ps, no flag (runs K4 and K9 and run 20, model with logic).
   * - C2
     - Short stops go unseen, and an asynchronous hold changes ``rx_valid`` mid-cycle.
     - Wrong data
     - The hold enters ``rx_valid``'s register as a synchronous input.
     - Cases ``clock_stop_phase0`` to ``3`` count the wrong words before and after each flag;
       ``doc/logic.md`` gives the detection latency (8.0 to 10.0 ns in those cases, runs K4 and K9, model with logic) and the
       stops that the monitor cannot see.
   * - C3
     - A lost lobe moves the boundary by 2 bits, and a slip in idle is never corrected.
     - Loses the next burst
     - The start word searched at every shift on every wake exit.
     - Case ``clock_drop_idle``: one cycle missed in idle, ``start_shift`` set, the burst after
       the wake delivered whole.
   * - C4
     - The drift tracker times its window on the clock that was lost.
     - Misplaces both sampling phases
     - Each window also timed on ``clk_local`` and discarded when off.
     - Case ``clock_stop_tracker``: a 100 ns stop inside a 512 ns window, ``track_discard`` set
       and both delay codes unchanged.
   * - C5
     - A clock loss during the phase sweep splits the error-free run.
     - Trains off centre
     - A monitor flag fails the step, and a failing code between passing ones is measured again.
     - Case ``clock_stop_sweep``: three cycles lost at one sweep code (measured again) and a stop
       of four words at another (``step_repeated``), trained on the codes the sweep's counts call
       for. ``tests/test_logic.py``: the second measurements and repeated steps in the trace.

Review of the self-protecting lane
----------------------------------

The landed lane was checked on a clean clone and the receive logic was run through the project's
own test bench and model, the forwarded clock missing cycles through the model's own mechanism
and the words judged by an in-order scoreboard. The plan's new parts were then reviewed by
arithmetic. H1 to H6, A1 to A3 and A6 are built. A4, A5 and A7 belong to the 16-lane array,
which is not built yet, and stand in the pending list. Every case named below also ran in run 24,
the sign-off run of record, whose logic bench passed all 101 cases with an idle exit of 28.328
word clocks (model with logic).

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Two flagged stops of 40 cycles in successive idles leave the receiver in data mode with
       ``lost`` set and ``rx_valid`` low after the second wake (status 0x3101), and 39 then 40,
       40 then 39 and 24, 56 then 5 cycles fail alike.
     - Loses every word of the burst
     - The start word clears ``lost`` and its toggle releases the monitor's hold in
       ``clk_local``, whatever came before (``doc/failures/logic-start-word-kept-hold.md``).
     - Logic bench, cases ``loss_idle_40_40``, ``loss_idle_39_40``, ``loss_idle_40_39``,
       ``loss_idle_24_56_5``, ``loss_idle_40_40_late``, ``loss_idle_release``, ``loss_data_40_39``,
       ``loss_data_idle_data`` and ``loss_data_44_3``. Before the fix six of the seven idle
       sequences failed as H1 (run R3; the one that waked 12 words after each stop passed) and the
       sequences in data passed, as the review found. After it every one passes, with no wrong word
       valid after a flag and right words within 32 word clocks of the next wake (runs R13 and G6,
       model with logic).
   * - H2
     - After H1, a miss of 3 cycles in the next idle delivers 80 wrong words with ``rx_valid``
       high and no new status bit.
     - Wrong data
     - As H1, and the status clear of H3. The wrong words came from a short miss just after the
       start word while the hold of H1 still stood; after the fix such a miss is that of any lost
       cycle in data, which the guide states.
     - Cases ``loss_idle_40_40_3`` and ``loss_idle_40_40_wake_3``: four variants fail before the
       fix (run R10) and pass after it (runs R11 and G6, model with logic).
   * - H3
     - ``clock_lost``, ``idle_shift``, ``start_shift``, ``step_repeated`` and ``track_discard``
       clear only at reset, so a second event is invisible.
     - A fault is invisible
     - ``status_clear`` on ``clk_local``, a mask with a bit for each held bit (write one to
       clear, a set wins), and the framing flips each shift flag at every shift
       (``doc/failures/logic-status-held-until-reset.md``).
     - Cases ``status_clear_data``, ``status_clear_shifts``, ``status_clear_training`` and
       ``status_clear_tracker``: each held bit raised, cleared and raised again. The first, third and
       fourth fail with no clear (run S2), and ``status_clear_shifts`` failed until the framing
       flipped its shift flags (run S11). All four pass in run G6 (model with logic).
   * - H4
     - User data holding the idle sequence at a bit shift across word boundaries is taken for
       idle, and the receiver sleeps in the middle of data and loses 167 words.
     - Loses data on a user's pattern
     - An additive scrambler (PRBS23, x^23 + x^18 + 1, 16 bits a word clock) on every user word in
       ``putik_tx``, removed in ``putik_rx`` from the same word. The idle, wake, start, alignment
       and guard words and the training PRBS7 are sent as they are, and the XOR adds no register,
       so ``latency`` stays 3.578 word clocks.
     - Case ``idle_words_in_data``: the idle sequence at each of the 16 shifts, 256 all-zero and
       256 all-one words, and the shifts again across idles. On the logic before the scrambler it
       entered idle 16 times for 2 idles and delivered 38 words (run U0); with it every word is
       delivered right and in order (runs U12 and 24, model with logic). ``tests/test_scrambler.py``:
       the RTL's first words against the Python reference.
   * - H5
     - A transmitter reset alone in data mode makes the receiver deliver the restarted schedule as
       4,941 valid user words.
     - Wrong data
     - The plan's rule, a whole quiet word marks the restart, does not hold: at the trained codes a
       quiet channel reads each amplifier's noise, and 387 of 400 quiet words looked like scrambled
       data (run Q1, ``doc/failures/logic-quiet-word-reads-noise.md``). ``putik_tx`` instead holds
       the forwarded clock off in reset and for 16 word clocks after it, so the monitor's hold drops
       ``rx_valid`` before the first quiet word. The receiver, with its framing lost, takes the
       restarted schedule's alignment, start and guard words with the held codes (asleep, two
       sniffed words with a one below a zero ungate it first) and sets ``tx_restart``.
     - Case ``tx_reset_alone``: resets of 10 word clocks in data and in idle and of one word clock
       in data, each with no wrong word valid, ``clock_lost`` and ``tx_restart`` set, and every word
       after the new guard words right and in order (runs U12 and 24, model with logic).
   * - H6
     - With ``clk_local`` 1 % or 5 % off 500 MHz the tracker discards every window from 0.5 to
       1 µs after training.
     - Drift tracking stops
     - Each window timed against the reference window's own ``clk_local`` length taken at
       training (``doc/failures/logic-tracker-local-period.md``). The datasheet states
       ``clk_local``'s tolerance.
     - Cases ``tracker_local_1980ps``, ``_2020ps``, ``_1900ps`` and ``_2100ps`` with a drift
       that the tracker follows, ``clock_stop_tracker_local_1980ps`` and
       ``clock_stop_tracker_reference_1980ps``: they fail before the fix (runs S1 and S3) and pass
       after it (runs S13 and G6, model with logic).
   * - A1
     - An event that lands between the user's read and a clear of every bit is wiped.
     - A fault is lost
     - The clear is a mask, one bit for each held bit.
     - Case ``status_clear_data``: ``idle_shift`` crosses in after the read of ``clock_lost`` and
       stays set through the clear of ``clock_lost`` alone, and an event in the clearing cycle
       stays set (runs S13 and G6, model with logic). Run S6 shows that the case fails if the
       clear wins.
   * - A2
     - A stop in the wake ones flagged after the start word has matched drops ``rx_valid`` for
       the whole burst after some words were delivered.
     - Loses the burst
     - ``putik_tx`` sends sixteen guard words (the alignment word) after the start word with
       ``tx_ready`` low. ``putik_rx`` raises ``rx_valid`` on the first user word only when a
       monitor window begun after the match closed clean and crossed back and every guard word was
       right (``doc/failures/logic-stop-before-match-edge.md``). Idle exit grows to 28.328 word
       clocks, within the row of 32.
     - Cases ``guard_wake_sweep_positive`` and ``guard_wake_sweep_negative`` (seven places each
       across a monitor window), ``guard_stop_positive``, ``guard_stop_negative``,
       ``loss_wake_even_words``, ``loss_wake_odd_words``, ``idle_local_1900ps`` and
       ``idle_local_2100ps`` (run G6, model with logic).
   * - A3
     - Counting deeper cannot move ss_cold's odd sampling code the two codes the stretch estimate
       needs (10^-11.53 in run 23).
     - Stretch estimate missed
     - After the first search, each chosen run is checked again with both trims moved 7 codes
       (about 14 mV) towards 0 and towards 1, and each line takes the middle of the longest stretch
       that passes at both, the later code of two middles (training step 6,
       ``doc/failures/logic-eye-walk-earlier-middle.md``). The margin was chosen on the model over
       margins of 3 to 10 codes and three seeds (run E2, ``runs/model.md``).
     - ``ber_estimate`` at every corner on the codes the logic found: 10^-14.35 at worst (ff_hot),
       10^-17.47 at ss_cold (runs M1 and 24, model). The eye cases and ``even_odd_20ps`` compare the
       chosen codes with the rule rebuilt from the trace and with the model's own choice by the same
       rule; ``tests/test_logic.py`` holds the rule's known answers.
   * - A6
     - Training ends in 64 alignment words and data with no start word, so a scrambler restarted
       at start words begins data from an unknown state.
     - Data scrambled from an unknown state
     - ``putik_tx`` ends its alignment words with the start word and the sixteen guard words, as
       after a wake, and both scramblers restart at the first user word after each start word's
       guard words. This also ends the rule that the first user word must not be the alignment
       word.
     - Every case that carries data checks each word after training and after each wake against
       the words sent (runs U12 and 24, model with logic).

Review of the enable and the ring clock
---------------------------------------

A transistor run of the transmit slice through an idle entry and the ring cell's block run
against the receive block's constraints found two faults. Both are built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The bridge switched five bits before its nibble, dropping the idle sequence's last bits.
     - Idle never entered
     - ``ser_4to1`` retimes ``en`` with its nibble.
     - Rows ``enable_missed_bits``, ``enable_extra_bits`` (run N6).
   * - D2
     - ``ring_ck`` was timed at 250 ps, the ring runs at 238.5 ps.
     - Ring counter untimed
     - ``ring_ck`` at 225 ps, a carry for each group of three bits.
     - Row ``ring_period_margin``, flow run F19.
