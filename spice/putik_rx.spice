* putik receive slice

.subckt putik_rx rxc_p rxc_n rxk_p rxk_n gate
+ trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5
+ dlye0 dlye1 dlye2 dlye3 dlye4 dlye5 dlyo0 dlyo1 dlyo2 dlyo3 dlyo4 dlyo5 rxd0 rxd1 rxd2 rxd3 ck2_rx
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

* latch output dummies
* Each q_n gets the load of a deserialiser input while its master holds, so the latch and the
* amplifier's buffers see equal loads on both sides and the amplifier keeps no memory of its last decision.
nqen_n qe_n vss vss vss nmos_lvt nfin=1 l=20n
nqen_p qe_n vdd_des vdd_des vdd_des pmos_lvt nfin=1 l=20n
nqon_n qo_n vss vss vss nmos_lvt nfin=1 l=20n
nqon_p qo_n vdd_des vdd_des vdd_des pmos_lvt nfin=1 l=20n

* forwarded clock
xbiask rxk_p rxk_n vcm_clock vdd_ckbias vss rx_bias
xckamp rxk_p rxk_n ck_rx vdd_ckamp vss clk_hyst_amp

* one delay line for each amplifier, both fed from the clock amplifier
xdlye ck_rx dlye0 dlye1 dlye2 dlye3 dlye4 dlye5 ck_dlye vdd_dly vss dly_line
xdlyo ck_rx dlyo0 dlyo1 dlyo2 dlyo3 dlyo4 dlyo5 ck_dlyo vdd_dly vss dly_line
xckbuf ck_dlye ck_dlyo gate ck_e ck_o ck_des ck2_rx vdd_ckbuf vss rx_clkbuf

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
cw_qen qe_n vss '1f*cscale'
cw_qon qo_n vss '1f*cscale'
cw_vcmd vcm_data vss '1f*cscale'
cw_vcmk vcm_clock vss '1f*cscale'
cw_ckrx ck_rx vss '1f*cscale'
cw_ckdlye ck_dlye vss '1f*cscale'
cw_ckdlyo ck_dlyo vss '1f*cscale'
cw_ck2 ck2_rx vss '1f*cscale'

* receive clock spine
cs_cke ck_e vss '3f*cscale'
cs_cko ck_o vss '3f*cscale'
cs_ckdes ck_des vss '3f*cscale'
.ends putik_rx
