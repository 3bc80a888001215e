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
     - @R1_RUN@
   * - R2
     - A delay range of one UI splits the error-free window across codes 0 and 63 at the fast
       corners, and the window's centre lands in the closed region.
     - Blocks PRBS rows
     - The delay line is designed for a step of 6 ps or less at the slowest corner and a range of
       185 ps or more at the fastest. The phase search takes the centre of the longest error-free
       run with a failing code at each end.
     - @R2_RUN@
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
     - Model case, not built yet (pending). @R5_RUN@
   * - R6
     - The pulse row measures the smallest pulse in the PRBS run, but the budget summed ISI and
       crosstalk into an isolated pulse.
     - Blocks pulse row
     - The budget is restated on the measured figure, with an isolated pulse of 90 mV or more at
       the slow corners.
     - @R6_RUN@
   * - R7
     - A StrongARM integrates its input for 10 to 20 ps after its clock edge, so a sample at the
       edge reads 11 to 17 % off.
     - Loses margin and agreement
     - The aperture is measured per corner with a 5 ps pulse swept across the edge, and pulse and
       margin are taken at its centroid.
     - @R7_RUN@
   * - R8
     - With pulsed clock current each clock lobe has a trailing lobe of the other sign, and the
       hysteresis window closes at a 100 mV pulse.
     - Blocks PRBS rows
     - The clock bridge holds its window open and drives NRZ current, so each edge gives one lobe.
       The coil pitch is 300 µm.
     - @R8_RUN@
   * - R9
     - Block runs of 8 CPU minutes a corner, paid by two benches at five corners, double the CI
       time.
     - Blocks CI on 2 cores
     - Block runs near 2 CPU minutes a corner, the long model run in the model bench only, faults
       aimed at short benches.
     - @R9_RUN@
   * - R10
     - A DAC step of 2 mV over ±60 mV leaves only 3.3 % of drift across corners.
     - Minor
     - The step is specified at the strongest corner and the range at the weakest.
     - @R10_RUN@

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
