# Pulse window from a tap of the wrong polarity

The first `pulse_gen` with an odd number of width stages took both taps from the chains by name, so the second tap had the polarity of `ck4_b` and the gate formed the XOR of the lead tap with an inverted copy. The window then alternated between 36 ps and 55 ps and opened before `dout` had settled, and at `ss_cold` some bits started their current pulse with the sign of the previous bit (transmit-path testbench with the stand-in channel, schematic).

The taps are now chosen by the parity of each chain, so the lead tap always follows `ck4` and the width tap follows `ck4` delayed, whatever the stage counts.
