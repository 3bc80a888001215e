v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf: receive clock buffers, divider and glitch-free gate} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ck_in_e}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=ck_in_o}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=gate}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ck_e}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ck_o}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ck_des}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ck2_rx}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd_rxck}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
T {even line input} -60 -280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -200 0 0 {name=NI1p model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ckb1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck_in_e}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd_rxck}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd_rxck}
C {sym/nfet.sym} 0 -100 0 0 {name=NI1n model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=ckb1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=ck_in_e}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
T {even flop clocks, nfin=2 for three flops} 440 -280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 -200 0 0 {name=NIc1p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 520 -230 0 0 {name=l9 lab=ckf}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=ckb1}
C {lab_pin.sym} 520 -170 0 0 {name=l11 lab=vdd_rxck}
C {lab_pin.sym} 520 -200 0 0 {name=l12 lab=vdd_rxck}
C {sym/nfet.sym} 500 -100 0 0 {name=NIc1n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 520 -130 0 0 {name=l13 lab=ckf}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=ckb1}
C {lab_pin.sym} 520 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 500 0 0 0 {name=NIc2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=ckf_b}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=ckf}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=vdd_rxck}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vdd_rxck}
C {sym/nfet.sym} 500 100 0 0 {name=NIc2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 520 70 0 0 {name=l21 lab=ckf_b}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=ckf}
C {lab_pin.sym} 520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l24 lab=vss}
T {divide by 2 on ck_in_e falling, ungated} 940 -280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 -200 0 0 {name=Nfdivt1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 -230 0 0 {name=l25 lab=fdiv_m}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=ckf}
C {lab_pin.sym} 1020 -170 0 0 {name=l27 lab=div_b}
C {lab_pin.sym} 1020 -200 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 1000 -100 0 0 {name=Nfdivt1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 -130 0 0 {name=l29 lab=fdiv_m}
C {lab_pin.sym} 980 -100 0 0 {name=l30 lab=ckf_b}
C {lab_pin.sym} 1020 -70 0 0 {name=l31 lab=div_b}
C {lab_pin.sym} 1020 -100 0 0 {name=l32 lab=vdd_rxck}
C {sym/pfet.sym} 1000 0 0 0 {name=Nfdivi1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=fdiv_mb}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=fdiv_m}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=vdd_rxck}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vdd_rxck}
C {sym/nfet.sym} 1000 100 0 0 {name=Nfdivi1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 70 0 0 {name=l37 lab=fdiv_mb}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=fdiv_m}
C {lab_pin.sym} 1020 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=Nfdivf1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=fdiv_mf}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=fdiv_mb}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=vdd_rxck}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=vdd_rxck}
C {sym/nfet.sym} 1000 300 0 0 {name=Nfdivf1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 270 0 0 {name=l45 lab=fdiv_mf}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=fdiv_mb}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 1000 400 0 0 {name=Nfdivt2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=fdiv_m}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=ckf_b}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=fdiv_mf}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vss}
C {sym/pfet.sym} 1000 500 0 0 {name=Nfdivt2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 470 0 0 {name=l53 lab=fdiv_m}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=ckf}
C {lab_pin.sym} 1020 530 0 0 {name=l55 lab=fdiv_mf}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=vdd_rxck}
C {sym/nfet.sym} 1000 600 0 0 {name=Nfdivt3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=fdiv_s}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=ckf_b}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=fdiv_mb}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 1000 700 0 0 {name=Nfdivt3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 670 0 0 {name=l61 lab=fdiv_s}
C {lab_pin.sym} 980 700 0 0 {name=l62 lab=ckf}
C {lab_pin.sym} 1020 730 0 0 {name=l63 lab=fdiv_mb}
C {lab_pin.sym} 1020 700 0 0 {name=l64 lab=vdd_rxck}
C {sym/pfet.sym} 1000 800 0 0 {name=Nfdivi2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 770 0 0 {name=l65 lab=div}
C {lab_pin.sym} 980 800 0 0 {name=l66 lab=fdiv_s}
C {lab_pin.sym} 1020 830 0 0 {name=l67 lab=vdd_rxck}
C {lab_pin.sym} 1020 800 0 0 {name=l68 lab=vdd_rxck}
C {sym/nfet.sym} 1000 900 0 0 {name=Nfdivi2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 870 0 0 {name=l69 lab=div}
C {lab_pin.sym} 980 900 0 0 {name=l70 lab=fdiv_s}
C {lab_pin.sym} 1020 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 1000 1000 0 0 {name=Nfdivf2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 970 0 0 {name=l73 lab=fdiv_sf}
C {lab_pin.sym} 980 1000 0 0 {name=l74 lab=div}
C {lab_pin.sym} 1020 1030 0 0 {name=l75 lab=vdd_rxck}
C {lab_pin.sym} 1020 1000 0 0 {name=l76 lab=vdd_rxck}
C {sym/nfet.sym} 1000 1100 0 0 {name=Nfdivf2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1070 0 0 {name=l77 lab=fdiv_sf}
C {lab_pin.sym} 980 1100 0 0 {name=l78 lab=div}
C {lab_pin.sym} 1020 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=l80 lab=vss}
C {sym/nfet.sym} 1000 1200 0 0 {name=Nfdivt4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1170 0 0 {name=l81 lab=fdiv_s}
C {lab_pin.sym} 980 1200 0 0 {name=l82 lab=ckf}
C {lab_pin.sym} 1020 1230 0 0 {name=l83 lab=fdiv_sf}
C {lab_pin.sym} 1020 1200 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 1000 1300 0 0 {name=Nfdivt4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1270 0 0 {name=l85 lab=fdiv_s}
C {lab_pin.sym} 980 1300 0 0 {name=l86 lab=ckf_b}
C {lab_pin.sym} 1020 1330 0 0 {name=l87 lab=fdiv_sf}
C {lab_pin.sym} 1020 1300 0 0 {name=l88 lab=vdd_rxck}
C {sym/pfet.sym} 1000 1400 0 0 {name=NId1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1370 0 0 {name=l89 lab=div_b}
C {lab_pin.sym} 980 1400 0 0 {name=l90 lab=div}
C {lab_pin.sym} 1020 1430 0 0 {name=l91 lab=vdd_rxck}
C {lab_pin.sym} 1020 1400 0 0 {name=l92 lab=vdd_rxck}
C {sym/nfet.sym} 1000 1500 0 0 {name=NId1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1470 0 0 {name=l93 lab=div_b}
C {lab_pin.sym} 980 1500 0 0 {name=l94 lab=div}
C {lab_pin.sym} 1020 1530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 1000 1600 0 0 {name=NId2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1020 1570 0 0 {name=l97 lab=ck2_rx}
C {lab_pin.sym} 980 1600 0 0 {name=l98 lab=div_b}
C {lab_pin.sym} 1020 1630 0 0 {name=l99 lab=vdd_rxck}
C {lab_pin.sym} 1020 1600 0 0 {name=l100 lab=vdd_rxck}
C {sym/nfet.sym} 1000 1700 0 0 {name=NId2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1020 1670 0 0 {name=l101 lab=ck2_rx}
C {lab_pin.sym} 980 1700 0 0 {name=l102 lab=div_b}
C {lab_pin.sym} 1020 1730 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1020 1700 0 0 {name=l104 lab=vss}
T {retime gate: ck_in_e rise, ck_in_e fall, then ck_in_o rise for the odd enable} 1440 -280 0 0 0.2 0.2 {}
T {The lines run at any phase to each other, so the third flop is a synchroniser and ck_o may stop or restart one cycle away from ck_e.} 1440 -255 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 -200 0 0 {name=Nfg1t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 -230 0 0 {name=l105 lab=fg1_m}
C {lab_pin.sym} 1480 -200 0 0 {name=l106 lab=ckf_b}
C {lab_pin.sym} 1520 -170 0 0 {name=l107 lab=gate}
C {lab_pin.sym} 1520 -200 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 1500 -100 0 0 {name=Nfg1t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 -130 0 0 {name=l109 lab=fg1_m}
C {lab_pin.sym} 1480 -100 0 0 {name=l110 lab=ckf}
C {lab_pin.sym} 1520 -70 0 0 {name=l111 lab=gate}
C {lab_pin.sym} 1520 -100 0 0 {name=l112 lab=vdd_rxck}
C {sym/pfet.sym} 1500 0 0 0 {name=Nfg1i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 -30 0 0 {name=l113 lab=fg1_mb}
C {lab_pin.sym} 1480 0 0 0 {name=l114 lab=fg1_m}
C {lab_pin.sym} 1520 30 0 0 {name=l115 lab=vdd_rxck}
C {lab_pin.sym} 1520 0 0 0 {name=l116 lab=vdd_rxck}
C {sym/nfet.sym} 1500 100 0 0 {name=Nfg1i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 70 0 0 {name=l117 lab=fg1_mb}
C {lab_pin.sym} 1480 100 0 0 {name=l118 lab=fg1_m}
C {lab_pin.sym} 1520 130 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l120 lab=vss}
C {sym/pfet.sym} 1500 200 0 0 {name=Nfg1f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 170 0 0 {name=l121 lab=fg1_mf}
C {lab_pin.sym} 1480 200 0 0 {name=l122 lab=fg1_mb}
C {lab_pin.sym} 1520 230 0 0 {name=l123 lab=vdd_rxck}
C {lab_pin.sym} 1520 200 0 0 {name=l124 lab=vdd_rxck}
C {sym/nfet.sym} 1500 300 0 0 {name=Nfg1f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 270 0 0 {name=l125 lab=fg1_mf}
C {lab_pin.sym} 1480 300 0 0 {name=l126 lab=fg1_mb}
C {lab_pin.sym} 1520 330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l128 lab=vss}
C {sym/nfet.sym} 1500 400 0 0 {name=Nfg1t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 370 0 0 {name=l129 lab=fg1_m}
C {lab_pin.sym} 1480 400 0 0 {name=l130 lab=ckf}
C {lab_pin.sym} 1520 430 0 0 {name=l131 lab=fg1_mf}
C {lab_pin.sym} 1520 400 0 0 {name=l132 lab=vss}
C {sym/pfet.sym} 1500 500 0 0 {name=Nfg1t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 470 0 0 {name=l133 lab=fg1_m}
C {lab_pin.sym} 1480 500 0 0 {name=l134 lab=ckf_b}
C {lab_pin.sym} 1520 530 0 0 {name=l135 lab=fg1_mf}
C {lab_pin.sym} 1520 500 0 0 {name=l136 lab=vdd_rxck}
C {sym/nfet.sym} 1500 600 0 0 {name=Nfg1t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 570 0 0 {name=l137 lab=fg1_s}
C {lab_pin.sym} 1480 600 0 0 {name=l138 lab=ckf}
C {lab_pin.sym} 1520 630 0 0 {name=l139 lab=fg1_mb}
C {lab_pin.sym} 1520 600 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 1500 700 0 0 {name=Nfg1t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 670 0 0 {name=l141 lab=fg1_s}
C {lab_pin.sym} 1480 700 0 0 {name=l142 lab=ckf_b}
C {lab_pin.sym} 1520 730 0 0 {name=l143 lab=fg1_mb}
C {lab_pin.sym} 1520 700 0 0 {name=l144 lab=vdd_rxck}
C {sym/pfet.sym} 1500 800 0 0 {name=Nfg1i2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 770 0 0 {name=l145 lab=g1}
C {lab_pin.sym} 1480 800 0 0 {name=l146 lab=fg1_s}
C {lab_pin.sym} 1520 830 0 0 {name=l147 lab=vdd_rxck}
C {lab_pin.sym} 1520 800 0 0 {name=l148 lab=vdd_rxck}
C {sym/nfet.sym} 1500 900 0 0 {name=Nfg1i2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 870 0 0 {name=l149 lab=g1}
C {lab_pin.sym} 1480 900 0 0 {name=l150 lab=fg1_s}
C {lab_pin.sym} 1520 930 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 1500 1000 0 0 {name=Nfg1f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 970 0 0 {name=l153 lab=fg1_sf}
C {lab_pin.sym} 1480 1000 0 0 {name=l154 lab=g1}
C {lab_pin.sym} 1520 1030 0 0 {name=l155 lab=vdd_rxck}
C {lab_pin.sym} 1520 1000 0 0 {name=l156 lab=vdd_rxck}
C {sym/nfet.sym} 1500 1100 0 0 {name=Nfg1f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1070 0 0 {name=l157 lab=fg1_sf}
C {lab_pin.sym} 1480 1100 0 0 {name=l158 lab=g1}
C {lab_pin.sym} 1520 1130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l160 lab=vss}
C {sym/nfet.sym} 1500 1200 0 0 {name=Nfg1t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1170 0 0 {name=l161 lab=fg1_s}
C {lab_pin.sym} 1480 1200 0 0 {name=l162 lab=ckf_b}
C {lab_pin.sym} 1520 1230 0 0 {name=l163 lab=fg1_sf}
C {lab_pin.sym} 1520 1200 0 0 {name=l164 lab=vss}
C {sym/pfet.sym} 1500 1300 0 0 {name=Nfg1t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1270 0 0 {name=l165 lab=fg1_s}
C {lab_pin.sym} 1480 1300 0 0 {name=l166 lab=ckf}
C {lab_pin.sym} 1520 1330 0 0 {name=l167 lab=fg1_sf}
C {lab_pin.sym} 1520 1300 0 0 {name=l168 lab=vdd_rxck}
C {sym/nfet.sym} 1500 1400 0 0 {name=Nfg2t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1370 0 0 {name=l169 lab=fg2_m}
C {lab_pin.sym} 1480 1400 0 0 {name=l170 lab=ckf}
C {lab_pin.sym} 1520 1430 0 0 {name=l171 lab=g1}
C {lab_pin.sym} 1520 1400 0 0 {name=l172 lab=vss}
C {sym/pfet.sym} 1500 1500 0 0 {name=Nfg2t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1470 0 0 {name=l173 lab=fg2_m}
C {lab_pin.sym} 1480 1500 0 0 {name=l174 lab=ckf_b}
C {lab_pin.sym} 1520 1530 0 0 {name=l175 lab=g1}
C {lab_pin.sym} 1520 1500 0 0 {name=l176 lab=vdd_rxck}
C {sym/pfet.sym} 1500 1600 0 0 {name=Nfg2i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1570 0 0 {name=l177 lab=fg2_mb}
C {lab_pin.sym} 1480 1600 0 0 {name=l178 lab=fg2_m}
C {lab_pin.sym} 1520 1630 0 0 {name=l179 lab=vdd_rxck}
C {lab_pin.sym} 1520 1600 0 0 {name=l180 lab=vdd_rxck}
C {sym/nfet.sym} 1500 1700 0 0 {name=Nfg2i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1670 0 0 {name=l181 lab=fg2_mb}
C {lab_pin.sym} 1480 1700 0 0 {name=l182 lab=fg2_m}
C {lab_pin.sym} 1520 1730 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l184 lab=vss}
C {sym/pfet.sym} 1500 1800 0 0 {name=Nfg2f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1770 0 0 {name=l185 lab=fg2_mf}
C {lab_pin.sym} 1480 1800 0 0 {name=l186 lab=fg2_mb}
C {lab_pin.sym} 1520 1830 0 0 {name=l187 lab=vdd_rxck}
C {lab_pin.sym} 1520 1800 0 0 {name=l188 lab=vdd_rxck}
C {sym/nfet.sym} 1500 1900 0 0 {name=Nfg2f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1870 0 0 {name=l189 lab=fg2_mf}
C {lab_pin.sym} 1480 1900 0 0 {name=l190 lab=fg2_mb}
C {lab_pin.sym} 1520 1930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1520 1900 0 0 {name=l192 lab=vss}
C {sym/nfet.sym} 1500 2000 0 0 {name=Nfg2t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1970 0 0 {name=l193 lab=fg2_m}
C {lab_pin.sym} 1480 2000 0 0 {name=l194 lab=ckf_b}
C {lab_pin.sym} 1520 2030 0 0 {name=l195 lab=fg2_mf}
C {lab_pin.sym} 1520 2000 0 0 {name=l196 lab=vss}
C {sym/pfet.sym} 1500 2100 0 0 {name=Nfg2t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2070 0 0 {name=l197 lab=fg2_m}
C {lab_pin.sym} 1480 2100 0 0 {name=l198 lab=ckf}
C {lab_pin.sym} 1520 2130 0 0 {name=l199 lab=fg2_mf}
C {lab_pin.sym} 1520 2100 0 0 {name=l200 lab=vdd_rxck}
C {sym/nfet.sym} 1500 2200 0 0 {name=Nfg2t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2170 0 0 {name=l201 lab=fg2_s}
C {lab_pin.sym} 1480 2200 0 0 {name=l202 lab=ckf_b}
C {lab_pin.sym} 1520 2230 0 0 {name=l203 lab=fg2_mb}
C {lab_pin.sym} 1520 2200 0 0 {name=l204 lab=vss}
C {sym/pfet.sym} 1500 2300 0 0 {name=Nfg2t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2270 0 0 {name=l205 lab=fg2_s}
C {lab_pin.sym} 1480 2300 0 0 {name=l206 lab=ckf}
C {lab_pin.sym} 1520 2330 0 0 {name=l207 lab=fg2_mb}
C {lab_pin.sym} 1520 2300 0 0 {name=l208 lab=vdd_rxck}
C {sym/pfet.sym} 1500 2400 0 0 {name=Nfg2i2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2370 0 0 {name=l209 lab=g2}
C {lab_pin.sym} 1480 2400 0 0 {name=l210 lab=fg2_s}
C {lab_pin.sym} 1520 2430 0 0 {name=l211 lab=vdd_rxck}
C {lab_pin.sym} 1520 2400 0 0 {name=l212 lab=vdd_rxck}
C {sym/nfet.sym} 1500 2500 0 0 {name=Nfg2i2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2470 0 0 {name=l213 lab=g2}
C {lab_pin.sym} 1480 2500 0 0 {name=l214 lab=fg2_s}
C {lab_pin.sym} 1520 2530 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l216 lab=vss}
C {sym/pfet.sym} 1500 2600 0 0 {name=Nfg2f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2570 0 0 {name=l217 lab=fg2_sf}
C {lab_pin.sym} 1480 2600 0 0 {name=l218 lab=g2}
C {lab_pin.sym} 1520 2630 0 0 {name=l219 lab=vdd_rxck}
C {lab_pin.sym} 1520 2600 0 0 {name=l220 lab=vdd_rxck}
C {sym/nfet.sym} 1500 2700 0 0 {name=Nfg2f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2670 0 0 {name=l221 lab=fg2_sf}
C {lab_pin.sym} 1480 2700 0 0 {name=l222 lab=g2}
C {lab_pin.sym} 1520 2730 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1520 2700 0 0 {name=l224 lab=vss}
C {sym/nfet.sym} 1500 2800 0 0 {name=Nfg2t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2770 0 0 {name=l225 lab=fg2_s}
C {lab_pin.sym} 1480 2800 0 0 {name=l226 lab=ckf}
C {lab_pin.sym} 1520 2830 0 0 {name=l227 lab=fg2_sf}
C {lab_pin.sym} 1520 2800 0 0 {name=l228 lab=vss}
C {sym/pfet.sym} 1500 2900 0 0 {name=Nfg2t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2870 0 0 {name=l229 lab=fg2_s}
C {lab_pin.sym} 1480 2900 0 0 {name=l230 lab=ckf_b}
C {lab_pin.sym} 1520 2930 0 0 {name=l231 lab=fg2_sf}
C {lab_pin.sym} 1520 2900 0 0 {name=l232 lab=vdd_rxck}
C {sym/nfet.sym} 1500 3000 0 0 {name=Nfg3t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2970 0 0 {name=l233 lab=fg3_m}
C {lab_pin.sym} 1480 3000 0 0 {name=l234 lab=ckof_b}
C {lab_pin.sym} 1520 3030 0 0 {name=l235 lab=g2}
C {lab_pin.sym} 1520 3000 0 0 {name=l236 lab=vss}
C {sym/pfet.sym} 1500 3100 0 0 {name=Nfg3t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3070 0 0 {name=l237 lab=fg3_m}
C {lab_pin.sym} 1480 3100 0 0 {name=l238 lab=ckof}
C {lab_pin.sym} 1520 3130 0 0 {name=l239 lab=g2}
C {lab_pin.sym} 1520 3100 0 0 {name=l240 lab=vdd_rxck}
C {sym/pfet.sym} 1500 3200 0 0 {name=Nfg3i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3170 0 0 {name=l241 lab=fg3_mb}
C {lab_pin.sym} 1480 3200 0 0 {name=l242 lab=fg3_m}
C {lab_pin.sym} 1520 3230 0 0 {name=l243 lab=vdd_rxck}
C {lab_pin.sym} 1520 3200 0 0 {name=l244 lab=vdd_rxck}
C {sym/nfet.sym} 1500 3300 0 0 {name=Nfg3i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3270 0 0 {name=l245 lab=fg3_mb}
C {lab_pin.sym} 1480 3300 0 0 {name=l246 lab=fg3_m}
C {lab_pin.sym} 1520 3330 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1520 3300 0 0 {name=l248 lab=vss}
C {sym/pfet.sym} 1500 3400 0 0 {name=Nfg3f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3370 0 0 {name=l249 lab=fg3_mf}
C {lab_pin.sym} 1480 3400 0 0 {name=l250 lab=fg3_mb}
C {lab_pin.sym} 1520 3430 0 0 {name=l251 lab=vdd_rxck}
C {lab_pin.sym} 1520 3400 0 0 {name=l252 lab=vdd_rxck}
C {sym/nfet.sym} 1500 3500 0 0 {name=Nfg3f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3470 0 0 {name=l253 lab=fg3_mf}
C {lab_pin.sym} 1480 3500 0 0 {name=l254 lab=fg3_mb}
C {lab_pin.sym} 1520 3530 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1520 3500 0 0 {name=l256 lab=vss}
C {sym/nfet.sym} 1500 3600 0 0 {name=Nfg3t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3570 0 0 {name=l257 lab=fg3_m}
C {lab_pin.sym} 1480 3600 0 0 {name=l258 lab=ckof}
C {lab_pin.sym} 1520 3630 0 0 {name=l259 lab=fg3_mf}
C {lab_pin.sym} 1520 3600 0 0 {name=l260 lab=vss}
C {sym/pfet.sym} 1500 3700 0 0 {name=Nfg3t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3670 0 0 {name=l261 lab=fg3_m}
C {lab_pin.sym} 1480 3700 0 0 {name=l262 lab=ckof_b}
C {lab_pin.sym} 1520 3730 0 0 {name=l263 lab=fg3_mf}
C {lab_pin.sym} 1520 3700 0 0 {name=l264 lab=vdd_rxck}
C {sym/nfet.sym} 1500 3800 0 0 {name=Nfg3t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3770 0 0 {name=l265 lab=fg3_s}
C {lab_pin.sym} 1480 3800 0 0 {name=l266 lab=ckof}
C {lab_pin.sym} 1520 3830 0 0 {name=l267 lab=fg3_mb}
C {lab_pin.sym} 1520 3800 0 0 {name=l268 lab=vss}
C {sym/pfet.sym} 1500 3900 0 0 {name=Nfg3t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3870 0 0 {name=l269 lab=fg3_s}
C {lab_pin.sym} 1480 3900 0 0 {name=l270 lab=ckof_b}
C {lab_pin.sym} 1520 3930 0 0 {name=l271 lab=fg3_mb}
C {lab_pin.sym} 1520 3900 0 0 {name=l272 lab=vdd_rxck}
C {sym/pfet.sym} 1500 4000 0 0 {name=Nfg3i2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3970 0 0 {name=l273 lab=g3}
C {lab_pin.sym} 1480 4000 0 0 {name=l274 lab=fg3_s}
C {lab_pin.sym} 1520 4030 0 0 {name=l275 lab=vdd_rxck}
C {lab_pin.sym} 1520 4000 0 0 {name=l276 lab=vdd_rxck}
C {sym/nfet.sym} 1500 4100 0 0 {name=Nfg3i2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4070 0 0 {name=l277 lab=g3}
C {lab_pin.sym} 1480 4100 0 0 {name=l278 lab=fg3_s}
C {lab_pin.sym} 1520 4130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1520 4100 0 0 {name=l280 lab=vss}
C {sym/pfet.sym} 1500 4200 0 0 {name=Nfg3f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4170 0 0 {name=l281 lab=fg3_sf}
C {lab_pin.sym} 1480 4200 0 0 {name=l282 lab=g3}
C {lab_pin.sym} 1520 4230 0 0 {name=l283 lab=vdd_rxck}
C {lab_pin.sym} 1520 4200 0 0 {name=l284 lab=vdd_rxck}
C {sym/nfet.sym} 1500 4300 0 0 {name=Nfg3f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4270 0 0 {name=l285 lab=fg3_sf}
C {lab_pin.sym} 1480 4300 0 0 {name=l286 lab=g3}
C {lab_pin.sym} 1520 4330 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1520 4300 0 0 {name=l288 lab=vss}
C {sym/nfet.sym} 1500 4400 0 0 {name=Nfg3t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4370 0 0 {name=l289 lab=fg3_s}
C {lab_pin.sym} 1480 4400 0 0 {name=l290 lab=ckof_b}
C {lab_pin.sym} 1520 4430 0 0 {name=l291 lab=fg3_sf}
C {lab_pin.sym} 1520 4400 0 0 {name=l292 lab=vss}
C {sym/pfet.sym} 1500 4500 0 0 {name=Nfg3t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4470 0 0 {name=l293 lab=fg3_s}
C {lab_pin.sym} 1480 4500 0 0 {name=l294 lab=ckof}
C {lab_pin.sym} 1520 4530 0 0 {name=l295 lab=fg3_sf}
C {lab_pin.sym} 1520 4500 0 0 {name=l296 lab=vdd_rxck}
C {sym/pfet.sym} 1500 4600 0 0 {name=NIep model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4570 0 0 {name=l297 lab=en_e}
C {lab_pin.sym} 1480 4600 0 0 {name=l298 lab=g2}
C {lab_pin.sym} 1520 4630 0 0 {name=l299 lab=vdd_rxck}
C {lab_pin.sym} 1520 4600 0 0 {name=l300 lab=vdd_rxck}
C {sym/nfet.sym} 1500 4700 0 0 {name=NIen model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4670 0 0 {name=l301 lab=en_e}
C {lab_pin.sym} 1480 4700 0 0 {name=l302 lab=g2}
C {lab_pin.sym} 1520 4730 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1520 4700 0 0 {name=l304 lab=vss}
C {sym/pfet.sym} 1500 4800 0 0 {name=NIop model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4770 0 0 {name=l305 lab=en_o}
C {lab_pin.sym} 1480 4800 0 0 {name=l306 lab=g3}
C {lab_pin.sym} 1520 4830 0 0 {name=l307 lab=vdd_rxck}
C {lab_pin.sym} 1520 4800 0 0 {name=l308 lab=vdd_rxck}
C {sym/nfet.sym} 1500 4900 0 0 {name=NIon model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 4870 0 0 {name=l309 lab=en_o}
C {lab_pin.sym} 1480 4900 0 0 {name=l310 lab=g3}
C {lab_pin.sym} 1520 4930 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1520 4900 0 0 {name=l312 lab=vss}
T {even phase, last stage nfin=5 for SA clock and 3 fF spine} 1940 -280 0 0 0.2 0.2 {}
T {Every stage from a line input to ck_e, ck_o and ck_des is slvt, which takes about two fifths off its delay per mV of supply. The flops and the divider stay lvt.} 1940 -255 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2000 -200 0 0 {name=NI2ep model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 -230 0 0 {name=l313 lab=ck1e}
C {lab_pin.sym} 1980 -200 0 0 {name=l314 lab=ckb1}
C {lab_pin.sym} 2020 -170 0 0 {name=l315 lab=vdd_rxck}
C {lab_pin.sym} 2020 -200 0 0 {name=l316 lab=vdd_rxck}
C {sym/nfet.sym} 2000 -100 0 0 {name=NI2en model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 -130 0 0 {name=l317 lab=ck1e}
C {lab_pin.sym} 1980 -100 0 0 {name=l318 lab=ckb1}
C {lab_pin.sym} 2020 -70 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l320 lab=vss}
C {sym/pfet.sym} 2000 0 0 0 {name=NGepa model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l321 lab=ne1}
C {lab_pin.sym} 1980 0 0 0 {name=l322 lab=ck1e}
C {lab_pin.sym} 2020 30 0 0 {name=l323 lab=vdd_rxck}
C {lab_pin.sym} 2020 0 0 0 {name=l324 lab=vdd_rxck}
C {sym/pfet.sym} 2000 100 0 0 {name=NGepb model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 70 0 0 {name=l325 lab=ne1}
C {lab_pin.sym} 1980 100 0 0 {name=l326 lab=en_e}
C {lab_pin.sym} 2020 130 0 0 {name=l327 lab=vdd_rxck}
C {lab_pin.sym} 2020 100 0 0 {name=l328 lab=vdd_rxck}
C {sym/nfet.sym} 2000 200 0 0 {name=NGena model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l329 lab=ne1}
C {lab_pin.sym} 1980 200 0 0 {name=l330 lab=ck1e}
C {lab_pin.sym} 2020 230 0 0 {name=l331 lab=Ge_x}
C {lab_pin.sym} 2020 200 0 0 {name=l332 lab=vss}
C {sym/nfet.sym} 2000 300 0 0 {name=NGenb model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 270 0 0 {name=l333 lab=Ge_x}
C {lab_pin.sym} 1980 300 0 0 {name=l334 lab=en_e}
C {lab_pin.sym} 2020 330 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l336 lab=vss}
C {sym/pfet.sym} 2000 400 0 0 {name=NIe1p model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l337 lab=ne2}
C {lab_pin.sym} 1980 400 0 0 {name=l338 lab=ne1}
C {lab_pin.sym} 2020 430 0 0 {name=l339 lab=vdd_rxck}
C {lab_pin.sym} 2020 400 0 0 {name=l340 lab=vdd_rxck}
C {sym/nfet.sym} 2000 500 0 0 {name=NIe1n model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2020 470 0 0 {name=l341 lab=ne2}
C {lab_pin.sym} 1980 500 0 0 {name=l342 lab=ne1}
C {lab_pin.sym} 2020 530 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l344 lab=vss}
C {sym/pfet.sym} 2000 600 0 0 {name=NIe2p model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l345 lab=ne3}
C {lab_pin.sym} 1980 600 0 0 {name=l346 lab=ne2}
C {lab_pin.sym} 2020 630 0 0 {name=l347 lab=vdd_rxck}
C {lab_pin.sym} 2020 600 0 0 {name=l348 lab=vdd_rxck}
C {sym/nfet.sym} 2000 700 0 0 {name=NIe2n model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2020 670 0 0 {name=l349 lab=ne3}
C {lab_pin.sym} 1980 700 0 0 {name=l350 lab=ne2}
C {lab_pin.sym} 2020 730 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l352 lab=vss}
C {sym/pfet.sym} 2000 800 0 0 {name=NIe3p model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2020 770 0 0 {name=l353 lab=ne4}
C {lab_pin.sym} 1980 800 0 0 {name=l354 lab=ne3}
C {lab_pin.sym} 2020 830 0 0 {name=l355 lab=vdd_rxck}
C {lab_pin.sym} 2020 800 0 0 {name=l356 lab=vdd_rxck}
C {sym/nfet.sym} 2000 900 0 0 {name=NIe3n model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2020 870 0 0 {name=l357 lab=ne4}
C {lab_pin.sym} 1980 900 0 0 {name=l358 lab=ne3}
C {lab_pin.sym} 2020 930 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l360 lab=vss}
C {sym/pfet.sym} 2000 1000 0 0 {name=NIe4p model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 970 0 0 {name=l361 lab=ne5}
C {lab_pin.sym} 1980 1000 0 0 {name=l362 lab=ne4}
C {lab_pin.sym} 2020 1030 0 0 {name=l363 lab=vdd_rxck}
C {lab_pin.sym} 2020 1000 0 0 {name=l364 lab=vdd_rxck}
C {sym/nfet.sym} 2000 1100 0 0 {name=NIe4n model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2020 1070 0 0 {name=l365 lab=ne5}
C {lab_pin.sym} 1980 1100 0 0 {name=l366 lab=ne4}
C {lab_pin.sym} 2020 1130 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2020 1100 0 0 {name=l368 lab=vss}
C {sym/pfet.sym} 2000 1200 0 0 {name=NIe5p model=pmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2020 1170 0 0 {name=l369 lab=ck_e}
C {lab_pin.sym} 1980 1200 0 0 {name=l370 lab=ne5}
C {lab_pin.sym} 2020 1230 0 0 {name=l371 lab=vdd_rxck}
C {lab_pin.sym} 2020 1200 0 0 {name=l372 lab=vdd_rxck}
C {sym/nfet.sym} 2000 1300 0 0 {name=NIe5n model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2020 1270 0 0 {name=l373 lab=ck_e}
C {lab_pin.sym} 1980 1300 0 0 {name=l374 lab=ne5}
C {lab_pin.sym} 2020 1330 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l376 lab=vss}
T {capture clock, four stages ahead of ck_e} 2440 -280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2500 -200 0 0 {name=NGdpa model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -230 0 0 {name=l377 lab=nd1}
C {lab_pin.sym} 2480 -200 0 0 {name=l378 lab=ck1e}
C {lab_pin.sym} 2520 -170 0 0 {name=l379 lab=vdd_rxck}
C {lab_pin.sym} 2520 -200 0 0 {name=l380 lab=vdd_rxck}
C {sym/pfet.sym} 2500 -100 0 0 {name=NGdpb model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -130 0 0 {name=l381 lab=nd1}
C {lab_pin.sym} 2480 -100 0 0 {name=l382 lab=en_e}
C {lab_pin.sym} 2520 -70 0 0 {name=l383 lab=vdd_rxck}
C {lab_pin.sym} 2520 -100 0 0 {name=l384 lab=vdd_rxck}
C {sym/nfet.sym} 2500 0 0 0 {name=NGdna model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -30 0 0 {name=l385 lab=nd1}
C {lab_pin.sym} 2480 0 0 0 {name=l386 lab=ck1e}
C {lab_pin.sym} 2520 30 0 0 {name=l387 lab=Gd_x}
C {lab_pin.sym} 2520 0 0 0 {name=l388 lab=vss}
C {sym/nfet.sym} 2500 100 0 0 {name=NGdnb model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2520 70 0 0 {name=l389 lab=Gd_x}
C {lab_pin.sym} 2480 100 0 0 {name=l390 lab=en_e}
C {lab_pin.sym} 2520 130 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l392 lab=vss}
C {sym/pfet.sym} 2500 200 0 0 {name=NId3p model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2520 170 0 0 {name=l393 lab=ck_des}
C {lab_pin.sym} 2480 200 0 0 {name=l394 lab=nd1}
C {lab_pin.sym} 2520 230 0 0 {name=l395 lab=vdd_rxck}
C {lab_pin.sym} 2520 200 0 0 {name=l396 lab=vdd_rxck}
C {sym/nfet.sym} 2500 300 0 0 {name=NId3n model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 2520 270 0 0 {name=l397 lab=ck_des}
C {lab_pin.sym} 2480 300 0 0 {name=l398 lab=nd1}
C {lab_pin.sym} 2520 330 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 2520 300 0 0 {name=l400 lab=vss}
T {odd phase from ck_in_o falling, always-on pass gate matches the even inverter} 2940 -280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3000 -200 0 0 {name=NTon model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 -230 0 0 {name=l401 lab=ckb1o}
C {lab_pin.sym} 2980 -200 0 0 {name=l402 lab=vdd_rxck}
C {lab_pin.sym} 3020 -170 0 0 {name=l403 lab=ckob1}
C {lab_pin.sym} 3020 -200 0 0 {name=l404 lab=vss}
C {sym/pfet.sym} 3000 -100 0 0 {name=NTop model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 -130 0 0 {name=l405 lab=ckb1o}
C {lab_pin.sym} 2980 -100 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 3020 -70 0 0 {name=l407 lab=ckob1}
C {lab_pin.sym} 3020 -100 0 0 {name=l408 lab=vdd_rxck}
C {sym/pfet.sym} 3000 0 0 0 {name=NGopa model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 -30 0 0 {name=l409 lab=no1}
C {lab_pin.sym} 2980 0 0 0 {name=l410 lab=ckb1o}
C {lab_pin.sym} 3020 30 0 0 {name=l411 lab=vdd_rxck}
C {lab_pin.sym} 3020 0 0 0 {name=l412 lab=vdd_rxck}
C {sym/pfet.sym} 3000 100 0 0 {name=NGopb model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 70 0 0 {name=l413 lab=no1}
C {lab_pin.sym} 2980 100 0 0 {name=l414 lab=en_o}
C {lab_pin.sym} 3020 130 0 0 {name=l415 lab=vdd_rxck}
C {lab_pin.sym} 3020 100 0 0 {name=l416 lab=vdd_rxck}
C {sym/nfet.sym} 3000 200 0 0 {name=NGona model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 170 0 0 {name=l417 lab=no1}
C {lab_pin.sym} 2980 200 0 0 {name=l418 lab=ckb1o}
C {lab_pin.sym} 3020 230 0 0 {name=l419 lab=Go_x}
C {lab_pin.sym} 3020 200 0 0 {name=l420 lab=vss}
C {sym/nfet.sym} 3000 300 0 0 {name=NGonb model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 270 0 0 {name=l421 lab=Go_x}
C {lab_pin.sym} 2980 300 0 0 {name=l422 lab=en_o}
C {lab_pin.sym} 3020 330 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l424 lab=vss}
C {sym/pfet.sym} 3000 400 0 0 {name=NIo1p model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3020 370 0 0 {name=l425 lab=no2}
C {lab_pin.sym} 2980 400 0 0 {name=l426 lab=no1}
C {lab_pin.sym} 3020 430 0 0 {name=l427 lab=vdd_rxck}
C {lab_pin.sym} 3020 400 0 0 {name=l428 lab=vdd_rxck}
C {sym/nfet.sym} 3000 500 0 0 {name=NIo1n model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3020 470 0 0 {name=l429 lab=no2}
C {lab_pin.sym} 2980 500 0 0 {name=l430 lab=no1}
C {lab_pin.sym} 3020 530 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=l432 lab=vss}
C {sym/pfet.sym} 3000 600 0 0 {name=NIo2p model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3020 570 0 0 {name=l433 lab=no3}
C {lab_pin.sym} 2980 600 0 0 {name=l434 lab=no2}
C {lab_pin.sym} 3020 630 0 0 {name=l435 lab=vdd_rxck}
C {lab_pin.sym} 3020 600 0 0 {name=l436 lab=vdd_rxck}
C {sym/nfet.sym} 3000 700 0 0 {name=NIo2n model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3020 670 0 0 {name=l437 lab=no3}
C {lab_pin.sym} 2980 700 0 0 {name=l438 lab=no2}
C {lab_pin.sym} 3020 730 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=l440 lab=vss}
C {sym/pfet.sym} 3000 800 0 0 {name=NIo3p model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3020 770 0 0 {name=l441 lab=no4}
C {lab_pin.sym} 2980 800 0 0 {name=l442 lab=no3}
C {lab_pin.sym} 3020 830 0 0 {name=l443 lab=vdd_rxck}
C {lab_pin.sym} 3020 800 0 0 {name=l444 lab=vdd_rxck}
C {sym/nfet.sym} 3000 900 0 0 {name=NIo3n model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3020 870 0 0 {name=l445 lab=no4}
C {lab_pin.sym} 2980 900 0 0 {name=l446 lab=no3}
C {lab_pin.sym} 3020 930 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l448 lab=vss}
C {sym/pfet.sym} 3000 1000 0 0 {name=NIo4p model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 970 0 0 {name=l449 lab=no5}
C {lab_pin.sym} 2980 1000 0 0 {name=l450 lab=no4}
C {lab_pin.sym} 3020 1030 0 0 {name=l451 lab=vdd_rxck}
C {lab_pin.sym} 3020 1000 0 0 {name=l452 lab=vdd_rxck}
C {sym/nfet.sym} 3000 1100 0 0 {name=NIo4n model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3020 1070 0 0 {name=l453 lab=no5}
C {lab_pin.sym} 2980 1100 0 0 {name=l454 lab=no4}
C {lab_pin.sym} 3020 1130 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 3020 1100 0 0 {name=l456 lab=vss}
C {sym/pfet.sym} 3000 1200 0 0 {name=NIo5p model=pmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 3020 1170 0 0 {name=l457 lab=ck_o}
C {lab_pin.sym} 2980 1200 0 0 {name=l458 lab=no5}
C {lab_pin.sym} 3020 1230 0 0 {name=l459 lab=vdd_rxck}
C {lab_pin.sym} 3020 1200 0 0 {name=l460 lab=vdd_rxck}
C {sym/nfet.sym} 3000 1300 0 0 {name=NIo5n model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3020 1270 0 0 {name=l461 lab=ck_o}
C {lab_pin.sym} 2980 1300 0 0 {name=l462 lab=no5}
C {lab_pin.sym} 3020 1330 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 3020 1300 0 0 {name=l464 lab=vss}
T {wire loads} -400 1120 0 0 0.2 0.2 {}
C {capa.sym} -400 1200 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1170 0 0 {name=l465 lab=ckb1}
C {lab_pin.sym} -400 1230 0 0 {name=l466 lab=vss}
C {capa.sym} -300 1200 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1170 0 0 {name=l467 lab=ckf}
C {lab_pin.sym} -300 1230 0 0 {name=l468 lab=vss}
C {capa.sym} -200 1200 0 0 {name=Cw3 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1170 0 0 {name=l469 lab=ckf_b}
C {lab_pin.sym} -200 1230 0 0 {name=l470 lab=vss}
C {capa.sym} -100 1200 0 0 {name=Cw4 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1170 0 0 {name=l471 lab=fdiv_m}
C {lab_pin.sym} -100 1230 0 0 {name=l472 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw5 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l473 lab=div_b}
C {lab_pin.sym} 0 1230 0 0 {name=l474 lab=vss}
C {capa.sym} 100 1200 0 0 {name=Cw6 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l475 lab=fdiv_mb}
C {lab_pin.sym} 100 1230 0 0 {name=l476 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Cw7 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l477 lab=fdiv_mf}
C {lab_pin.sym} 200 1230 0 0 {name=l478 lab=vss}
C {capa.sym} 300 1200 0 0 {name=Cw8 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l479 lab=fdiv_s}
C {lab_pin.sym} 300 1230 0 0 {name=l480 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cw9 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l481 lab=div}
C {lab_pin.sym} 400 1230 0 0 {name=l482 lab=vss}
C {capa.sym} 500 1200 0 0 {name=Cw10 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l483 lab=fdiv_sf}
C {lab_pin.sym} 500 1230 0 0 {name=l484 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw11 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l485 lab=fg1_m}
C {lab_pin.sym} 600 1230 0 0 {name=l486 lab=vss}
C {capa.sym} 700 1200 0 0 {name=Cw12 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l487 lab=fg1_mb}
C {lab_pin.sym} 700 1230 0 0 {name=l488 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cw13 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l489 lab=fg1_mf}
C {lab_pin.sym} 800 1230 0 0 {name=l490 lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cw14 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l491 lab=fg1_s}
C {lab_pin.sym} 900 1230 0 0 {name=l492 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=Cw15 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l493 lab=g1}
C {lab_pin.sym} 1000 1230 0 0 {name=l494 lab=vss}
C {capa.sym} 1100 1200 0 0 {name=Cw16 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l495 lab=fg1_sf}
C {lab_pin.sym} 1100 1230 0 0 {name=l496 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=Cw17 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l497 lab=fg2_m}
C {lab_pin.sym} 1200 1230 0 0 {name=l498 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=Cw18 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l499 lab=fg2_mb}
C {lab_pin.sym} 1300 1230 0 0 {name=l500 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=Cw19 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l501 lab=fg2_mf}
C {lab_pin.sym} 1400 1230 0 0 {name=l502 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=Cw20 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l503 lab=fg2_s}
C {lab_pin.sym} 1500 1230 0 0 {name=l504 lab=vss}
C {capa.sym} -400 1320 0 0 {name=Cw21 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1290 0 0 {name=l505 lab=g2}
C {lab_pin.sym} -400 1350 0 0 {name=l506 lab=vss}
C {capa.sym} -300 1320 0 0 {name=Cw22 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1290 0 0 {name=l507 lab=fg2_sf}
C {lab_pin.sym} -300 1350 0 0 {name=l508 lab=vss}
C {capa.sym} -200 1320 0 0 {name=Cw23 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1290 0 0 {name=l509 lab=fg3_m}
C {lab_pin.sym} -200 1350 0 0 {name=l510 lab=vss}
C {capa.sym} -100 1320 0 0 {name=Cw24 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1290 0 0 {name=l511 lab=fg3_mb}
C {lab_pin.sym} -100 1350 0 0 {name=l512 lab=vss}
C {capa.sym} 0 1320 0 0 {name=Cw25 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l513 lab=fg3_mf}
C {lab_pin.sym} 0 1350 0 0 {name=l514 lab=vss}
C {capa.sym} 100 1320 0 0 {name=Cw26 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1290 0 0 {name=l515 lab=fg3_s}
C {lab_pin.sym} 100 1350 0 0 {name=l516 lab=vss}
C {capa.sym} 200 1320 0 0 {name=Cw27 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1290 0 0 {name=l517 lab=g3}
C {lab_pin.sym} 200 1350 0 0 {name=l518 lab=vss}
C {capa.sym} 300 1320 0 0 {name=Cw28 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1290 0 0 {name=l519 lab=fg3_sf}
C {lab_pin.sym} 300 1350 0 0 {name=l520 lab=vss}
C {capa.sym} 400 1320 0 0 {name=Cw29 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 400 1290 0 0 {name=l521 lab=en_e}
C {lab_pin.sym} 400 1350 0 0 {name=l522 lab=vss}
C {capa.sym} 500 1320 0 0 {name=Cw30 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 500 1290 0 0 {name=l523 lab=en_o}
C {lab_pin.sym} 500 1350 0 0 {name=l524 lab=vss}
C {capa.sym} 600 1320 0 0 {name=Cw31 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 1290 0 0 {name=l525 lab=ck1e}
C {lab_pin.sym} 600 1350 0 0 {name=l526 lab=vss}
C {capa.sym} 700 1320 0 0 {name=Cw32 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 700 1290 0 0 {name=l527 lab=ne1}
C {lab_pin.sym} 700 1350 0 0 {name=l528 lab=vss}
C {capa.sym} 800 1320 0 0 {name=Cw33 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 800 1290 0 0 {name=l529 lab=Ge_x}
C {lab_pin.sym} 800 1350 0 0 {name=l530 lab=vss}
C {capa.sym} 900 1320 0 0 {name=Cw34 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 900 1290 0 0 {name=l531 lab=ne2}
C {lab_pin.sym} 900 1350 0 0 {name=l532 lab=vss}
C {capa.sym} 1000 1320 0 0 {name=Cw35 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1000 1290 0 0 {name=l533 lab=ne3}
C {lab_pin.sym} 1000 1350 0 0 {name=l534 lab=vss}
C {capa.sym} 1100 1320 0 0 {name=Cw36 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1100 1290 0 0 {name=l535 lab=ne4}
C {lab_pin.sym} 1100 1350 0 0 {name=l536 lab=vss}
C {capa.sym} 1200 1320 0 0 {name=Cw37 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1200 1290 0 0 {name=l537 lab=ne5}
C {lab_pin.sym} 1200 1350 0 0 {name=l538 lab=vss}
C {capa.sym} 1300 1320 0 0 {name=Cw38 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1300 1290 0 0 {name=l539 lab=nd1}
C {lab_pin.sym} 1300 1350 0 0 {name=l540 lab=vss}
C {capa.sym} 1400 1320 0 0 {name=Cw39 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1400 1290 0 0 {name=l541 lab=Gd_x}
C {lab_pin.sym} 1400 1350 0 0 {name=l542 lab=vss}
C {capa.sym} 1500 1320 0 0 {name=Cw40 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1500 1290 0 0 {name=l543 lab=ckb1o}
C {lab_pin.sym} 1500 1350 0 0 {name=l544 lab=vss}
C {capa.sym} -400 1440 0 0 {name=Cw41 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1410 0 0 {name=l545 lab=no1}
C {lab_pin.sym} -400 1470 0 0 {name=l546 lab=vss}
C {capa.sym} -300 1440 0 0 {name=Cw42 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1410 0 0 {name=l547 lab=Go_x}
C {lab_pin.sym} -300 1470 0 0 {name=l548 lab=vss}
C {capa.sym} -200 1440 0 0 {name=Cw43 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1410 0 0 {name=l549 lab=no2}
C {lab_pin.sym} -200 1470 0 0 {name=l550 lab=vss}
C {capa.sym} -100 1440 0 0 {name=Cw44 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1410 0 0 {name=l551 lab=no3}
C {lab_pin.sym} -100 1470 0 0 {name=l552 lab=vss}
C {capa.sym} 0 1440 0 0 {name=Cw45 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l553 lab=no4}
C {lab_pin.sym} 0 1470 0 0 {name=l554 lab=vss}
C {capa.sym} 100 1440 0 0 {name=Cw46 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1410 0 0 {name=l555 lab=no5}
C {lab_pin.sym} 100 1470 0 0 {name=l556 lab=vss}
T {odd line input, nfin=3 and the same two gate loads as the even input} -60 200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 300 0 0 {name=NI1op model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 20 270 0 1 {name=l557 lab=ckob1}
C {lab_pin.sym} -20 300 0 0 {name=l558 lab=ck_in_o}
C {lab_pin.sym} 20 330 0 1 {name=l559 lab=vdd_rxck}
C {lab_pin.sym} 20 300 0 1 {name=l560 lab=vdd_rxck}
C {sym/nfet.sym} 0 400 0 0 {name=NI1on model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l561 lab=ckob1}
C {lab_pin.sym} -20 400 0 0 {name=l562 lab=ck_in_o}
C {lab_pin.sym} 20 430 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l564 lab=vss}
T {odd flop clock: nfin=2 matches the even line's load, nfin=1 for one flop} 440 200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 300 0 0 {name=NIoc1p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 520 270 0 1 {name=l565 lab=ckof}
C {lab_pin.sym} 480 300 0 0 {name=l566 lab=ckob1}
C {lab_pin.sym} 520 330 0 1 {name=l567 lab=vdd_rxck}
C {lab_pin.sym} 520 300 0 1 {name=l568 lab=vdd_rxck}
C {sym/nfet.sym} 500 400 0 0 {name=NIoc1n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 520 370 0 1 {name=l569 lab=ckof}
C {lab_pin.sym} 480 400 0 0 {name=l570 lab=ckob1}
C {lab_pin.sym} 520 430 0 1 {name=l571 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l572 lab=vss}
C {sym/pfet.sym} 500 500 0 0 {name=NIoc2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 470 0 1 {name=l573 lab=ckof_b}
C {lab_pin.sym} 480 500 0 0 {name=l574 lab=ckof}
C {lab_pin.sym} 520 530 0 1 {name=l575 lab=vdd_rxck}
C {lab_pin.sym} 520 500 0 1 {name=l576 lab=vdd_rxck}
C {sym/nfet.sym} 500 600 0 0 {name=NIoc2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 570 0 1 {name=l577 lab=ckof_b}
C {lab_pin.sym} 480 600 0 0 {name=l578 lab=ckof}
C {lab_pin.sym} 520 630 0 1 {name=l579 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l580 lab=vss}
C {capa.sym} 200 1440 0 0 {name=Cw47 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1410 0 0 {name=l581 lab=ckob1}
C {lab_pin.sym} 200 1470 0 0 {name=l582 lab=vss}
C {capa.sym} 300 1440 0 0 {name=Cw48 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1410 0 0 {name=l583 lab=ckof}
C {lab_pin.sym} 300 1470 0 0 {name=l584 lab=vss}
C {capa.sym} 400 1440 0 0 {name=Cw49 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 400 1410 0 0 {name=l585 lab=ckof_b}
C {lab_pin.sym} 400 1470 0 0 {name=l586 lab=vss}
