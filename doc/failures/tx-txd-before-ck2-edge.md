# Word taken early because txd changed before the ck2_tx edge

The first `ss_hot` run of the transmit-path testbench changed `txd` a fixed 80 ps after the `ck4_in` edge. At `ss_hot` that is 31 ps before the `ck2_tx` rising edge, and two bits of the next word were taken in place of the current one. The serialiser samples `txd` 30 to 50 ps before `ck2_tx` rises, because `ck2_tx` is buffered two stages after the internal clock and the master's pass gate closes on the first clock phase. A rising `txd` is sampled a few picoseconds later than a falling one, and the boundary also moves a little when several bits switch together.

The testbench now changes `txd` after the `ck2_tx` rising edge at every corner, as a source clocked by `ck2_tx` would. The sampling window at each corner is in the transmit record.
