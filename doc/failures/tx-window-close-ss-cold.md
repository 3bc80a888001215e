# Pulse window still open when the next bit arrives at the slow corners

A window set by stacked inverters, 62 ps wide at `tt`, grew to 84 ps at `ss_cold` and closed 15 ps after `dout` had already changed to the next bit, so the bridge began the next bit inside the old window (transmit-path testbench with the stand-in channel, schematic). Plain inverter chains did better but not enough. The window grows by about 1.5 times from `tt` to `ss_hot`, which is slower than `ss_cold` here, while the serialiser's output moves by only about 1.3 times, because it is a single gate after `ck4`. A window of four plus eleven inverters, 56 ps wide at `tt`, still closed 2 ps after `dout` changed at `ss_hot`.

The window now starts three inverters after `ck4` and is ten inverters wide, and the final mux of `ser_4to1` was widened to nfin=5 so that `dout` settles earlier. The smallest margins are 16.5 ps before the window opens (`ff_cold`) and 8.6 ps after it closes (`ss_hot`). The price is a window of 48 to 52 ps at `tt`, below the 55 to 65 ps aimed for. A wider window at `tt` needs a start that tracks `dout` across corners, for example a replica of the final mux in `pulse_gen`.
