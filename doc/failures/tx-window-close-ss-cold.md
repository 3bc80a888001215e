# Pulse window still open when the next bit arrives at ss_cold

A window set by stacked inverters, 62 ps wide at `tt`, grew to 84 ps at `ss_cold`, and it closed 15 ps after `dout` had already changed to the next bit, so the bridge began the next bit inside the old window (transmit-path testbench with the stand-in channel, schematic). Plain inverter chains slow down at `ss_cold` by about 1.4 times against the serialiser's 1.3 times, so a late start and a wide window together leave no room.

The window now starts four inverters after `ck4` and is eleven inverters wide. This keeps about 20 ps between `dout` settling and the window opening at `tt`, and at `ss_cold` the window closes before `dout` moves. See the transmit record for the margins at every corner.
