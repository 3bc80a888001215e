# Clock amplifier's start-up threshold read as its settled one

The model's block run gave the clock amplifier one threshold, as a share of the clock coil's lobe. Each run drove `clk_hyst_amp` for 1.5 ns from its operating point, with the lobes ramping up over two periods, and the share was taken midway between the last of 1.0, 0.8, 0.6, 0.45 and 0.3 that toggled the output on the last four periods and the first that did not. The duty-cycle loop starts saturated from the operating point, and the input gates that hold its correction take about 6 ns to settle, so every run ended with the loop still far from its settled levels. At ss_hot the run put the threshold at 0.90 of the lobe, and the link model used that figure for a clock that has run for microseconds. `LinkModel.clock_runs`, the weak-coupling case of the logic bench and any coupling margin read from the model were therefore judged on the wrong threshold.

The two thresholds differ in both directions from the old figure (seed 131, ss_hot, schematic). From rest, with the loop saturated, the amplifier toggles on every lobe of the first four periods only from 0.98 of the lobe. At 0.80 to 0.95 it glitches or sticks for the first 1.2 to 3.1 ns and then runs. Settled at the full lobe for 6 ns and then stepped down, it keeps toggling on every lobe down to 0.83 and misses a negative lobe first below that.

Fix: the block run now finds both shares by bisection within 2 % of the lobe, and both ends of each bracket are run. The start-up run is the old one with every lobe checked for its own edge. The settled run repeats one period of the link run's clock coil voltages, taken after the supply steps, at the full lobe for 6 ns and then at the share for 3 ns. `params.json` keeps both (`threshold` for the settled share, `startup_threshold`), `clock_runs` needs the lobe to clear the larger of the two, and the weak-coupling case takes the start-up threshold, because calibration starts from rest.
