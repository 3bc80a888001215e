# clock_path thresholds read on a widened lobe and an unsettled loop

The `clock_path` bench put the clock amplifier's thresholds at 146 mV or less over seeds 1 to 24 at ss_hot, while the model's settled threshold run put seed 131's negative threshold near 189 mV, with all lobes scaled together (schematic). Seed 131 is no outlier: the bench as it was read 66.7 and −151.7 mV for it, and the settled run read shares of 0.75 to 0.85 for seeds 1, 7 and 18 against 0.83 for seed 131.

The bench's threshold run was wrong, for two reasons. It took the mean lobe shape at the amplifier's pins from the path run and drove it into the pins again through 1.2 kohm, which with the pins' capacitance filtered each lobe a second time. The forcing lobe of 400 mV reached the pins at about 218 mV, and every test lobe arrived wider than a real lobe of the same peak, so a lower peak flipped the amplifier. Driving the pins directly raised seed 131's thresholds from 66.7 and −151.7 to 100.0 and −203.9 mV. The path run was also too short for the loop. It lasted 4.8 ns and averaged the filter nodes from 3 ns, but the input gates that carry the loop's correction settle in about 6 ns, and over that stretch the filter nodes were still moving from 3 to 29 mV apart. The held levels were 15 mV apart where a settled loop holds them about 40 mV apart, which split the thresholds between the signs wrongly by about 15 mV. The size of the forcing lobe, a live loop against a held one and the measured period against a clean lobe each moved seed 131's settled thresholds by 10 mV or less.

Fix: the threshold run drives the pins with each sign's own mean lobe shape, with no source resistance, steps the test lobes in pin millivolts (16 to 264 mV in 8 mV steps) and puts a forcing lobe of the path run's own mean size before each. The path run lasts 7.8 ns, still checks every lobe from 3 ns, and reads the loop's levels from 6 ns. With these changes the bench reads 124.0 and −180.0 mV for seed 131 at ss_hot, within about 10 mV of the settled run. Note that a shape taken at a node must be driven back into that node, not through the source impedance that made it.
