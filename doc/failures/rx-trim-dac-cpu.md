# Trim DAC logic dominated the offset bench

The first `trim_dac6` decoded sign and magnitude with a NAND and an inverter for each leg, 62 transistors that stay static during every decision. With the amplifier and its latch the deck held about 95 BSIM-CMG devices, and one decision cost 1.4 CPU s at tt, about ten times what the 2 CPU minute budget of `sa_offset` allows.

The DAC now drives two nodes, `trim_low` and `trim_high`, with two inverters a bit, and four transmission gates swap them onto `tp` and `tn` by the sign. That is 30 transistors. Together with a one-decision transient, a 2 ps step and `.options noopiter gminsteps=0`, which reaches the operating point by source stepping in 65 iterations instead of 253, a decision costs about 0.2 CPU s.
