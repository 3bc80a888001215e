# Receive slice operating point without rshunt

The lane's decks set `.options rshunt=1e8` because the operating point failed with the delay line's open load nets floating (`lane-singular-operating-point.md`). Each load net of `dly_line` now has a 10 Mohm leaker to vss, so no net in the slice is left without a DC path. The operating point of `putik_rx` alone, with both lines, the generated channel and the clock coil driven through 100 or 250 ohm a side, still failed without rshunt at tt, ss_cold and ff_cold (scratch slice testbench, schematic, records in `runs/delay.md`). It converged without rshunt at ss_hot, and at tt with rshunt at 1e8 or 1e10 but not 1e12.

The floating load nets are not the cause. The operating point failed at tt with every load switched on (code 63 on both lines), with the delay line of the earlier revision as well as with the leakers, without the channel, with source stepping alone, and with the sparse solver. The nodes that ngspice names as singular change from run to run: the delay lines' chain and load nets, internal drain and thermal nodes of the load capacitors (`nc*#di`, `nc*#t`), flops of `rx_clkbuf` and a branch of the receive coil.

The lane keeps `rshunt=1e8` until the cause is found. The next step is to bisect the slice by blocks, starting with the delay lines' load capacitors, whose drain and source are the same net.
