* putik receive slice

.subckt putik_rx rxc_p rxc_n rxk_p rxk_n gate
+ trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5
+ dly0 dly1 dly2 dly3 dly4 dly5 rxd0 rxd1 rxd2 rxd3 ck2_rx
+ vdd_bias vdd_sa_e vdd_sa_o vdd_dac_e vdd_dac_o vdd_sr vdd_des
+ vdd_ckbias vdd_ckamp vdd_dly vdd_ckbuf vss

* data coil bias and amplifiers
xbiasd rxc_p rxc_n vcm_data vdd_bias vss rx_bias
xsae rxc_p rxc_n ck_e tp_e tn_e oute_p oute_n vdd_sa_e vss sa_strongarm
xsao rxc_p rxc_n ck_o tp_o tn_o outo_p outo_n vdd_sa_o vss sa_strongarm
xdace trime0 trime1 trime2 trime3 trime4 trime5 tp_e tn_e vdd_dac_e vss trim_dac6
xdaco trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 tp_o tn_o vdd_dac_o vss trim_dac6

* decisions and deserialiser
xsre oute_n oute_p qe qe_n vdd_sr vss sr_latch
xsro outo_n outo_p qo qo_n vdd_sr vss sr_latch
xdes qe qo ck_des ck2_rx rxd0 rxd1 rxd2 rxd3 vdd_des vss deser_2to4

* forwarded clock
xbiask rxk_p rxk_n vcm_clock vdd_ckbias vss rx_bias
xckamp rxk_p rxk_n ck_rx vdd_ckamp vss clk_hyst_amp
xdly ck_rx dly0 dly1 dly2 dly3 dly4 dly5 ck_dly vdd_dly vss dly_line
xckbuf ck_dly gate ck_e ck_o ck_des ck2_rx vdd_ckbuf vss rx_clkbuf

* wire loads between blocks
cw_oute_p oute_p vss '1f*cscale'
cw_oute_n oute_n vss '1f*cscale'
cw_outo_p outo_p vss '1f*cscale'
cw_outo_n outo_n vss '1f*cscale'
cw_tpe tp_e vss '1f*cscale'
cw_tne tn_e vss '1f*cscale'
cw_tpo tp_o vss '1f*cscale'
cw_tno tn_o vss '1f*cscale'
cw_qe qe vss '1f*cscale'
cw_qo qo vss '1f*cscale'
cw_vcmd vcm_data vss '1f*cscale'
cw_vcmk vcm_clock vss '1f*cscale'
cw_ckrx ck_rx vss '1f*cscale'
cw_ckdly ck_dly vss '1f*cscale'
cw_ck2 ck2_rx vss '1f*cscale'

* receive clock spine
cs_cke ck_e vss '3f*cscale'
cs_cko ck_o vss '3f*cscale'
cs_ckdes ck_des vss '3f*cscale'
.ends putik_rx
