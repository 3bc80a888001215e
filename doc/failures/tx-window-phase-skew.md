# Even and odd pulse windows not half a period apart

The first `pulse_gen` opened the window after a rising `ck4` edge from the `ck4_b` chain and closed it from the `ck4` chain, and the other way round after a falling edge. The lane's PRBS waveforms put the even and odd data pulses 128 to 133 ps apart (run 7 of `runs/lane.md`, schematic).

Each window is now opened and closed by one chain, the even one on the rising edge of `ck4` and the odd one on the rising edge of `ck4_b`, through two equal NAND gates. With that change alone the windows opened 127.2 to 128.1 ps apart at tt and 130.9 to 132.3 ps apart at ss_hot (transmit-path testbench, schematic), because `tx_clkbuf` raised `ck4_b` 3.2 ps (tt) and 7.1 ps (ss_hot) later after a falling `ck4_in` edge than `ck4` after a rising one. Its input inverter pulled `ck_a` up more slowly than down, and that edge alone leads to `ck4_b`.

Fix: the input inverter of `tx_clkbuf` has a pull-up of nfin=4 over a pull-down of nfin=3, and the `ck4_b` output pull-up is nfin=5 against nfin=6 for `ck4`, which carries the clock bridge as well. A larger pull-up alone (nfin=3 over nfin=2) overshot by 3.2 to 3.4 ps, and the weaker `ck4_b` pull-up that brought tt back spread the corners, so both devices were sized together. The sizing runs are in `runs/tx.md`.
