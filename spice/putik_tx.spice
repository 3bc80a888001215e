* putik transmit slice

.subckt putik_tx txd0 txd1 txd2 txd3 ck4_in rst en cken seg0 seg1 seg2 seg3 ckseg0 ckseg1 ckseg2 ckseg3
+ txc_p txc_n txk_p txk_n ck2_tx tx_word_clk
+ vdd_txck vdd_ser vdd_pg vdd_drv vdd_ckdrv vss

* clock buffers
xclkbuf ck4_in ck4 ck4_b vdd_txck vss tx_clkbuf

* serialiser
xser txd0 txd1 txd2 txd3 en ck4 ck4_b rst ck2_tx tx_word_clk dout dout_en vdd_ser vss ser_4to1

* pulse window and data bridge
* The bridge takes its enable from the serialiser, which retimes it with the first bit of its nibble.
xpulse ck4 ck4_b win vdd_pg vss pulse_gen
xdrv dout win dout_en seg0 seg1 seg2 seg3 txc_p txc_n vdd_drv vss hbridge

* clock bridge, its window held open for NRZ current
* It has its own enable, because idle turns the data bridge off and keeps the clock running.
xckdrv ck4 vdd_ckdrv cken ckseg0 ckseg1 ckseg2 ckseg3 txk_p txk_n vdd_ckdrv vss hbridge

* wire loads between blocks
cw_ck4 ck4 vss '1f*cscale'
cw_ck4b ck4_b vss '1f*cscale'
cw_dout dout vss '1f*cscale'
cw_dout_en dout_en vss '1f*cscale'
cw_win win vss '1f*cscale'
cw_ck2 ck2_tx vss '1f*cscale'
cw_word tx_word_clk vss '1f*cscale'
.ends putik_tx
