# clk_hyst_amp duty-cycle loop still settling at the slow corners

The first duty-cycle loop averaged `ck_out` and `o3` through 100 kohm into 10 fF, about 1 ns at tt, and steered a trim pair of 2 fins. In the `clock_path` bench at ss_hot (schematic, seeds 1, 5 and 9) the amplifier gave one edge per lobe, but at the end of the 4.8 ns run the two filter nodes were still 86, 13 and 36 mV apart, and the high time of `ck_out` read 129.2, 119.8 and 117.8 ps. The loop starts from the operating point with one filter node at each rail, and at the slow corners the filter's time constant grows with `rscale` and `cscale` to 1.44 ns, so only about three time constants had passed by the end of the run.

The filter resistors are now 50 kohm (0.5 ns at tt, 0.72 ns at ss). At ss_hot, seed 1 then read filter nodes 3.8 mV apart and a high time of 125.9 ps, and seed 5 read 1.3 mV and 123.3 ps. The trim pair went from 2 to 8 fins at the same time, because its own offset shifts the duty the loop settles to, and at 2 fins that offset has a sigma of 21 mV, about 4 ps of high time. Note that the lane and the model's block runs start the clock a few nanoseconds before they read it, so size the loop for the slow corners' RC and for a start from the rails.
