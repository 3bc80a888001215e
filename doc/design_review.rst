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
     - Gate bench ``benches/r1_gate.py`` at tt: 8 ``ck2_rx`` edges at each of 8 gate phases, no runt pulse, and no gate edge moved the word boundary (``runs/rxclk.md``). The cocotb idle cases come with the logic (pending).
   * - R2
     - A delay range of one UI splits the error-free window across codes 0 and 63 at the fast
       corners, and the window's centre lands in the closed region.
     - Blocks PRBS rows
     - The delay line is designed for a step of 6 ps or less at the slowest corner and a range of
       185 ps or more at the fastest. The phase search takes the centre of the longest error-free
       run with a failing code at each end.
     - Bench ``delay`` at five corners (``runs/delay.md``): largest step 5.62 ps at ss_hot, range 199.8 ps at ff_cold. At ss_cold the bench reads 6.90 ps at the carry from code 31 to 32, over the 6 ps target and within the 8 ps row. The model cases of the phase search come with the model (pending).
   * - R3
     - The dies reset apart with no back channel, so a late receiver trims on PRBS7 and a quiet
       channel read as zeros passes a self-synchronising check.
     - Blocks bring-up
     - One stack reset releases the receiver no later than the transmitter. Calibration checks
       the extreme codes, and the checker rejects the all-zero lock.
     - Logic bench, not built yet (pending).
   * - R4
     - The latency table left out the slip wait, the FIFO's worst phase and a transmit crossing.
     - Blocks latency
     - ``putik_tx`` runs on ``tx_word_clk``, alignment slips the nibble counter, and the FIFO
       pointers are set from the sampled write phase.
     - Logic latency case, not built yet (pending).
   * - R5
     - A trim at mid code also cancels the clock crosstalk there, leaving up to 16 mV after the
       phase search.
     - Loses margin
     - A second quiet window in which both amplifiers are trimmed again at the chosen code.
     - Model case, not built yet (pending). The lane prints the even and odd margins apart.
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
     - ``benches/aperture.py``, run inside the lane bench at each corner. The centroid is 1 to 4 ps after the clock's 50 % crossing (``runs/rx.md``), far less than the review's 10 to 20 ps. The lane runs at the model's code and ±1 to 3 codes come with the model (pending).
   * - R8
     - With pulsed clock current each clock lobe has a trailing lobe of the other sign, and the
       hysteresis window closes at a 100 mV pulse.
     - Blocks PRBS rows
     - The clock bridge holds its window open and drives NRZ current, so each edge gives one lobe.
       The coil pitch is 300 µm.
     - ``benches/clock_path.py`` at five corners with one mismatch sample (``runs/rxclk.md``), printing both threshold margins and checking one output edge per lobe. The lane's sample passes at every corner, but a screen over 25 seeds finds seed 13 stuck at ss_hot and two negative hold margins at ss_cold, so the finding stays pending for the clock amplifier's offset.
   * - R9
     - Block runs of 8 CPU minutes a corner, paid by two benches at five corners, double the CI
       time.
     - Blocks CI on 2 cores
     - Block runs near 2 CPU minutes a corner, the long model run in the model bench only, faults
       aimed at short benches.
     - CPU seconds of every bench run are in ``runs/``. The lane costs about 5 CPU seconds a bit, five times the plan (``runs/lane.md``). The CI run under ``taskset -c 0,1`` is not made yet (pending).
   * - R10
     - A DAC step of 2 mV over ±60 mV leaves only 3.3 % of drift across corners.
     - Minor
     - The step is specified at the strongest corner and the range at the weakest.
     - Bench ``sa_offset`` prints the DAC's step and range at each corner: 2.065 mV at ff_hot (3 % over) and 59.6 mV at ss_cold (0.7 % short) (``runs/rx.md``). The finding holds and stays pending.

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
     - Logic bench case with a 100 ppm offset, not built yet (pending).
   * - S2
     - After the first trim a residual of +1 mV on one amplifier and −1 mV on the other reads a
       quiet channel as 1010, so the start of PRBS7 shows as a fall in transition density, not a
       rise.
     - Blocks bring-up
     - While waiting for PRBS7, both amplifiers are offset by about 20 mV through their trim
       codes so that a quiet channel reads constant, and decisions of the other sign mark the
       start, with delay codes tried across one UI.
     - Logic bench case with residuals of opposite sign, not built yet (pending).
   * - S3
     - Idle gates the receiver, and nothing tells it when the transmitter leaves idle, so it
       stays gated or loses the first words.
     - Blocks idle exit
     - An idle input on each die, the receiver ungated a stated number of words before the
       transmitter resumes, a short start marker on exit and a receive-valid output held low until
       it arrives.
     - Logic bench case with the dies leaving idle apart, not built yet (pending).
   * - S4
     - The sampling phase is trained once. A supply change of 10 % moves the clock path's
       300 ps of delay by about 30 ps, half the error-free window, with no retraining.
     - Loses margin, may block data mode
     - Runs that train at one supply and temperature extreme and test at the other, and either
       phase tracking in data mode or a matched delay in the data path.
     - Train-and-test runs across extremes, not built yet (pending).
