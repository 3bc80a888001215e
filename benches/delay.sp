Delay line over all 64 codes

.param wire_dly=1
.param period=250p
.param window='3*period'
.param first_step=1260p
.param stop_time='first_step+63*window'

* supplies
Vrxck vdd_rxck 0 {vdd}
Vbench vdd_bench 0 {vdd}

* 4 GHz clock, 1 kohm source, bench inverter pair
Vclk clk_src 0 pulse(0 {vdd} 100p 15p 15p 110p {period})
Rclk clk_src clk_gate '1k*rscale'
NPB1 clk_b clk_gate vdd_bench vdd_bench pmos_lvt nfin=2 l=20n
NNB1 clk_b clk_gate 0 0 nmos_lvt nfin=2 l=20n
NPB2 ck_in clk_b vdd_bench vdd_bench pmos_lvt nfin=4 l=20n
NNB2 ck_in clk_b 0 0 nmos_lvt nfin=4 l=20n
Cck_b clk_b 0 '0.15f*cscale'
Cck_in ck_in 0 '1f*cscale'

* binary code count, one code per window of three clock periods
Vcode0 code0_src 0 pulse(0 {vdd} 'first_step-7.5p' 15p 15p 'window-15p' '2*window')
Vcode1 code1_src 0 pulse(0 {vdd} 'first_step+window-7.5p' 15p 15p '2*window-15p' '4*window')
Vcode2 code2_src 0 pulse(0 {vdd} 'first_step+3*window-7.5p' 15p 15p '4*window-15p' '8*window')
Vcode3 code3_src 0 pulse(0 {vdd} 'first_step+7*window-7.5p' 15p 15p '8*window-15p' '16*window')
Vcode4 code4_src 0 pulse(0 {vdd} 'first_step+15*window-7.5p' 15p 15p '16*window-15p' '32*window')
Vcode5 code5_src 0 pulse(0 {vdd} 'first_step+31*window-7.5p' 15p 15p '32*window-15p' '64*window')
Rcode0 code0_src code0 '1k*rscale'
Rcode1 code1_src code1 '1k*rscale'
Rcode2 code2_src code2 '1k*rscale'
Rcode3 code3_src code3 '1k*rscale'
Rcode4 code4_src code4 '1k*rscale'
Rcode5 code5_src code5 '1k*rscale'

Xdly ck_in code0 code1 code2 code3 code4 code5 ck_out vdd_rxck 0 dly_line

* receive clock buffer input: the line drives one nfin=3 inverter over 1 fF of wire, and that
* inverter drives the buffers' two nfin=2 inverters
* The 1.5 fF and 0.5 fF stand for the flop clocks and the gating NANDs that those two inverters drive.
* With bare 0.15 fF wire loads there the transient stopped on a time step too small at ff_cold.
Cwire ck_out 0 '1f*cscale'
NPL1 ckb1 ck_out vdd_bench vdd_bench pmos_lvt nfin=3 l=20n
NNL1 ckb1 ck_out 0 0 nmos_lvt nfin=3 l=20n
Cckb1 ckb1 0 '0.15f*cscale'
NPL2 load2 ckb1 vdd_bench vdd_bench pmos_lvt nfin=2 l=20n
NNL2 load2 ckb1 0 0 nmos_lvt nfin=2 l=20n
NPL3 load3 ckb1 vdd_bench vdd_bench pmos_lvt nfin=2 l=20n
NNL3 load3 ckb1 0 0 nmos_lvt nfin=2 l=20n
Cload2 load2 0 '1.5f*cscale'
Cload3 load3 0 '0.5f*cscale'

.csparam stop_time={stop_time}
.csparam half_supply={vdd/2}

* Write the waveforms only. benches/delay_post.py pairs the edges of each code and prints
* the figures, and it fails the run when any code has no settled edge.
.control
tran 4p $&stop_time
let low_bits = (v(code0) gt $&half_supply) + 2*(v(code1) gt $&half_supply) + 4*(v(code2) gt $&half_supply)
let code = low_bits + 8*(v(code3) gt $&half_supply) + 16*(v(code4) gt $&half_supply) + 32*(v(code5) gt $&half_supply)
set wr_singlescale
set wr_vecnames
wrdata delay.data v(vdd_rxck) v(ck_in) v(ck_out) code
.endc

.end
