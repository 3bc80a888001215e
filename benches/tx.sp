* putik transmit path testbench

* Set the typical corner. For another corner, change the model file, .temp and the three parameters.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.700 rscale=1.0 cscale=1.0
.csparam vdd='vdd'

* Read the cells and the channel. Run from the project root after `make cells channel` with `ngspice -b benches/tx.sp`.
.include build/cells/tx_clkbuf.spice
.include build/cells/ser_4to1.spice
.include build/cells/pulse_gen.spice
.include build/cells/hbridge.spice
.include build/coil_channel.spice

* power each block from its own supply
Vvdd_txck vdd_txck vss 'vdd'
Vvdd_ser vdd_ser vss 'vdd'
Vvdd_drv vdd_drv vss 'vdd'
Vvdd_ckdrv vdd_ckdrv vss 'vdd'
Vvdd_rx vdd_rx vss 'vdd'
Vgnd vss 0 0

* drive the 4 GHz clock, rising at 1.0 ns + k * 250 ps
Vck ck4_src vss pulse(0 'vdd' 492.5p 15p 15p 110p 250p)
Rck ck4_src ck4_in '1k*rscale'

* release reset 60 ps after the rising edge at 1.0 ns, so ck2_tx first rises after the edge at 1.25 ns
Vrst rst_src vss pwl(0 'vdd' 1052.5p 'vdd' 1067.5p 0)
Rrst rst_src rst '1k*rscale'

* send words 1000, 0100, 0010, 0001, 1100, 0010 (txd0 first), each changing 130 ps after the ck4_in edge that takes the previous word, after ck2_tx rises at every corner
Vtxd0 txd0_src vss pwl(0 'vdd' 1372.5p 'vdd' 1387.5p 0 2872.5p 0 2887.5p 'vdd' 3372.5p 'vdd' 3387.5p 0)
Rtxd0 txd0_src txd0 '1k*rscale'
Vtxd1 txd1_src vss pwl(0 0 1372.5p 0 1387.5p 'vdd' 1872.5p 'vdd' 1887.5p 0 2872.5p 0 2887.5p 'vdd' 3372.5p 'vdd' 3387.5p 0)
Rtxd1 txd1_src txd1 '1k*rscale'
Vtxd2 txd2_src vss pwl(0 0 1872.5p 0 1887.5p 'vdd' 2372.5p 'vdd' 2387.5p 0 3372.5p 0 3387.5p 'vdd')
Rtxd2 txd2_src txd2 '1k*rscale'
Vtxd3 txd3_src vss pwl(0 0 2372.5p 0 2387.5p 'vdd' 2872.5p 'vdd' 2887.5p 0)
Rtxd3 txd3_src txd3 '1k*rscale'

* enable the data bridge at full strength and the clock bridge at two segments
Ren en_src en '1k*rscale'
Ven en_src vss 'vdd'
Rseg seg_src seg '1k*rscale'
Vseg seg_src vss 'vdd'
Rcken cken_src cken '1k*rscale'
Vcken cken_src vss 'vdd'
Rckon ckon_src ckon '1k*rscale'
Vckon ckon_src vss 'vdd'
Rckoff ckoff_src ckoff '1k*rscale'
Vckoff ckoff_src vss 0

* connect the transmit path
xclkbuf ck4_in ck4 ck4_b vdd_txck vss tx_clkbuf
xser txd0 txd1 txd2 txd3 en ck4 ck4_b rst ck2_tx tx_word_clk dout dout_en vdd_ser vss ser_4to1
xpulse ck4 ck4_b win vdd_drv vss pulse_gen
xdrv dout win dout_en seg seg seg seg drv_p txc_n vdd_drv vss hbridge
xckdrv ck4 vdd_ckdrv cken ckon ckon ckoff ckoff ckdrv_p txk_n vdd_ckdrv vss hbridge

* sense the coil currents
Vitx drv_p txc_p 0
Vitk ckdrv_p txk_p 0

* load the nets between blocks and the coil terminals
Cw_ck4_in ck4_in vss '1f*cscale'
Cw_ck4 ck4 vss '1f*cscale'
Cw_ck4_b ck4_b vss '1f*cscale'
Cw_dout dout vss '1f*cscale'
Cw_dout_en dout_en vss '1f*cscale'
Cw_win win vss '1f*cscale'
Cw_ck2_tx ck2_tx vss '1f*cscale'
Cw_word tx_word_clk vss '1f*cscale'
Cw_rst rst vss '1f*cscale'
Cw_txd0 txd0 vss '1f*cscale'
Cw_txd1 txd1 vss '1f*cscale'
Cw_txd2 txd2 vss '1f*cscale'
Cw_txd3 txd3 vss '1f*cscale'
Ct_drv_p drv_p vss '10f*cscale'
Ct_txc_n txc_n vss '10f*cscale'
Ct_ckdrv_p ckdrv_p vss '10f*cscale'
Ct_txk_n txk_n vss '10f*cscale'
Ct_rxc_p rxc_p vss '10f*cscale'
Ct_rxc_n rxc_n vss '10f*cscale'
Ct_rxk_p rxk_p vss '10f*cscale'
Ct_rxk_n rxk_n vss '10f*cscale'

* couple through the generated channel
xch txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n vss coil_channel

* load each receive terminal with 500 ohm to a divided common mode and 12 fF
Rcm_top vdd_rx vcm '10k*rscale'
Rcm_bot vcm vss '10k*rscale'
Ccm vcm vss '2p*cscale'
Rl_rxc_p rxc_p vcm '500*rscale'
Rl_rxc_n rxc_n vcm '500*rscale'
Rl_rxk_p rxk_p vcm '500*rscale'
Rl_rxk_n rxk_n vcm '500*rscale'
Cl_rxc_p rxc_p vss '12f*cscale'
Cl_rxc_n rxc_n vss '12f*cscale'
Cl_rxk_p rxk_p vss '12f*cscale'
Cl_rxk_n rxk_n vss '12f*cscale'

.options reltol=1e-3

* load BSIM-CMG before the circuit is parsed and run on one thread
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
tran 1p 4.5n

* average each supply current over 2 ns of data and print the power
meas tran i_txck avg i(vvdd_txck) from=1.75n to=3.75n
meas tran i_ser avg i(vvdd_ser) from=1.75n to=3.75n
meas tran i_drv avg i(vvdd_drv) from=1.75n to=3.75n
meas tran i_ckdrv avg i(vvdd_ckdrv) from=1.75n to=3.75n
let p_drv_uw = -i_drv * vdd * 1e6
let p_ckdrv_uw = -i_ckdrv * vdd * 1e6
let p_ser_uw = -i_ser * vdd * 1e6
let p_txck_uw = -i_txck * vdd * 1e6
print p_drv_uw p_ckdrv_uw p_ser_uw p_txck_uw
.endc

* measure the word timing
.meas tran ck2_tx_first when v(ck2_tx)='vdd/2' rise=1
.meas tran word_clk_first when v(tx_word_clk)='vdd/2' rise=1
.meas tran win_open trig v(ck4_in) val='vdd/2' rise=7 targ v(win) val='vdd/2' rise=13
.meas tran win_close trig v(ck4_in) val='vdd/2' rise=7 targ v(win) val='vdd/2' fall=13

* measure the odd window after the next falling edge and the spacing of the two openings
.meas tran win_odd_open trig v(ck4_in) val='vdd/2' fall=7 targ v(win) val='vdd/2' rise=14
.meas tran win_spacing trig v(win) val='vdd/2' rise=13 targ v(win) val='vdd/2' rise=14

* measure the coil current and receive voltage over words 2 to 5
.meas tran itx_max max i(vitx) from=1.75n to=3.75n
.meas tran itx_min min i(vitx) from=1.75n to=3.75n
.meas tran vrx_max max par('v(rxc_p)-v(rxc_n)') from=1.75n to=3.75n
.meas tran vrx_min min par('v(rxc_p)-v(rxc_n)') from=1.75n to=3.75n


.end
