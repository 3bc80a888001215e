v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser_2to4: 2 to 4 deserialiser} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=qe}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=qo}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ck_des}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ck2_rx}
C {opin.sym} -400 -140 0 0 {name=p5 lab=rxd0}
C {opin.sym} -400 -100 0 0 {name=p6 lab=rxd1}
C {opin.sym} -400 -60 0 0 {name=p7 lab=rxd2}
C {opin.sym} -400 -20 0 0 {name=p8 lab=rxd3}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vdd_rx}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vss}
T {local capture clocks, nfin=2 for four flops} -60 -280 0 0 0.2 0.2 {}
T {ck_des arrives buffered on the 3 fF spine, so two local stages suffice to drive 16 pass gates} -60 -255 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 -200 0 0 {name=NIc1p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=dck_b}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck_des}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd_rx}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd_rx}
C {sym/nfet.sym} 0 -100 0 0 {name=NIc1n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=dck_b}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=ck_des}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=NIc2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=dck}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=dck_b}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vdd_rx}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd_rx}
C {sym/nfet.sym} 0 100 0 0 {name=NIc2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=dck}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=dck_b}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
T {capture the latest pair, minimum flops} 440 -280 0 0 0.2 0.2 {}
T {nfin=1 input pass gate: the smallest load on the SR latch, and 250 ps a cycle leaves ample setup} 440 -255 0 0 0.15 0.15 {}
C {sym/nfet.sym} 500 -200 0 0 {name=Nfaet1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 -230 0 0 {name=l17 lab=fae_m}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=dck_b}
C {lab_pin.sym} 520 -170 0 0 {name=l19 lab=qe}
C {lab_pin.sym} 520 -200 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 500 -100 0 0 {name=Nfaet1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 -130 0 0 {name=l21 lab=fae_m}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=dck}
C {lab_pin.sym} 520 -70 0 0 {name=l23 lab=qe}
C {lab_pin.sym} 520 -100 0 0 {name=l24 lab=vdd_rx}
C {sym/pfet.sym} 500 0 0 0 {name=Nfaei1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=fae_mb}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=fae_m}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=vdd_rx}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vdd_rx}
C {sym/nfet.sym} 500 100 0 0 {name=Nfaei1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 70 0 0 {name=l29 lab=fae_mb}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=fae_m}
C {lab_pin.sym} 520 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 500 200 0 0 {name=Nfaef1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=fae_mf}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=fae_mb}
C {lab_pin.sym} 520 230 0 0 {name=l35 lab=vdd_rx}
C {lab_pin.sym} 520 200 0 0 {name=l36 lab=vdd_rx}
C {sym/nfet.sym} 500 300 0 0 {name=Nfaef1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=fae_mf}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=fae_mb}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
C {sym/nfet.sym} 500 400 0 0 {name=Nfaet2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 370 0 0 {name=l41 lab=fae_m}
C {lab_pin.sym} 480 400 0 0 {name=l42 lab=dck}
C {lab_pin.sym} 520 430 0 0 {name=l43 lab=fae_mf}
C {lab_pin.sym} 520 400 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 500 500 0 0 {name=Nfaet2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 470 0 0 {name=l45 lab=fae_m}
C {lab_pin.sym} 480 500 0 0 {name=l46 lab=dck_b}
C {lab_pin.sym} 520 530 0 0 {name=l47 lab=fae_mf}
C {lab_pin.sym} 520 500 0 0 {name=l48 lab=vdd_rx}
C {sym/nfet.sym} 500 600 0 0 {name=Nfaet3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 570 0 0 {name=l49 lab=fae_s}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=dck}
C {lab_pin.sym} 520 630 0 0 {name=l51 lab=fae_mb}
C {lab_pin.sym} 520 600 0 0 {name=l52 lab=vss}
C {sym/pfet.sym} 500 700 0 0 {name=Nfaet3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 670 0 0 {name=l53 lab=fae_s}
C {lab_pin.sym} 480 700 0 0 {name=l54 lab=dck_b}
C {lab_pin.sym} 520 730 0 0 {name=l55 lab=fae_mb}
C {lab_pin.sym} 520 700 0 0 {name=l56 lab=vdd_rx}
C {sym/pfet.sym} 500 800 0 0 {name=Nfaei2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 770 0 0 {name=l57 lab=ae}
C {lab_pin.sym} 480 800 0 0 {name=l58 lab=fae_s}
C {lab_pin.sym} 520 830 0 0 {name=l59 lab=vdd_rx}
C {lab_pin.sym} 520 800 0 0 {name=l60 lab=vdd_rx}
C {sym/nfet.sym} 500 900 0 0 {name=Nfaei2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 870 0 0 {name=l61 lab=ae}
C {lab_pin.sym} 480 900 0 0 {name=l62 lab=fae_s}
C {lab_pin.sym} 520 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 500 1000 0 0 {name=Nfaef2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 970 0 0 {name=l65 lab=fae_sf}
C {lab_pin.sym} 480 1000 0 0 {name=l66 lab=ae}
C {lab_pin.sym} 520 1030 0 0 {name=l67 lab=vdd_rx}
C {lab_pin.sym} 520 1000 0 0 {name=l68 lab=vdd_rx}
C {sym/nfet.sym} 500 1100 0 0 {name=Nfaef2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1070 0 0 {name=l69 lab=fae_sf}
C {lab_pin.sym} 480 1100 0 0 {name=l70 lab=ae}
C {lab_pin.sym} 520 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 1100 0 0 {name=l72 lab=vss}
C {sym/nfet.sym} 500 1200 0 0 {name=Nfaet4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1170 0 0 {name=l73 lab=fae_s}
C {lab_pin.sym} 480 1200 0 0 {name=l74 lab=dck_b}
C {lab_pin.sym} 520 1230 0 0 {name=l75 lab=fae_sf}
C {lab_pin.sym} 520 1200 0 0 {name=l76 lab=vss}
C {sym/pfet.sym} 500 1300 0 0 {name=Nfaet4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1270 0 0 {name=l77 lab=fae_s}
C {lab_pin.sym} 480 1300 0 0 {name=l78 lab=dck}
C {lab_pin.sym} 520 1330 0 0 {name=l79 lab=fae_sf}
C {lab_pin.sym} 520 1300 0 0 {name=l80 lab=vdd_rx}
C {sym/nfet.sym} 500 1400 0 0 {name=Nfaot1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1370 0 0 {name=l81 lab=fao_m}
C {lab_pin.sym} 480 1400 0 0 {name=l82 lab=dck_b}
C {lab_pin.sym} 520 1430 0 0 {name=l83 lab=qo}
C {lab_pin.sym} 520 1400 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 500 1500 0 0 {name=Nfaot1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1470 0 0 {name=l85 lab=fao_m}
C {lab_pin.sym} 480 1500 0 0 {name=l86 lab=dck}
C {lab_pin.sym} 520 1530 0 0 {name=l87 lab=qo}
C {lab_pin.sym} 520 1500 0 0 {name=l88 lab=vdd_rx}
C {sym/pfet.sym} 500 1600 0 0 {name=Nfaoi1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1570 0 0 {name=l89 lab=fao_mb}
C {lab_pin.sym} 480 1600 0 0 {name=l90 lab=fao_m}
C {lab_pin.sym} 520 1630 0 0 {name=l91 lab=vdd_rx}
C {lab_pin.sym} 520 1600 0 0 {name=l92 lab=vdd_rx}
C {sym/nfet.sym} 500 1700 0 0 {name=Nfaoi1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1670 0 0 {name=l93 lab=fao_mb}
C {lab_pin.sym} 480 1700 0 0 {name=l94 lab=fao_m}
C {lab_pin.sym} 520 1730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 520 1700 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 500 1800 0 0 {name=Nfaof1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1770 0 0 {name=l97 lab=fao_mf}
C {lab_pin.sym} 480 1800 0 0 {name=l98 lab=fao_mb}
C {lab_pin.sym} 520 1830 0 0 {name=l99 lab=vdd_rx}
C {lab_pin.sym} 520 1800 0 0 {name=l100 lab=vdd_rx}
C {sym/nfet.sym} 500 1900 0 0 {name=Nfaof1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1870 0 0 {name=l101 lab=fao_mf}
C {lab_pin.sym} 480 1900 0 0 {name=l102 lab=fao_mb}
C {lab_pin.sym} 520 1930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 1900 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 500 2000 0 0 {name=Nfaot2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 1970 0 0 {name=l105 lab=fao_m}
C {lab_pin.sym} 480 2000 0 0 {name=l106 lab=dck}
C {lab_pin.sym} 520 2030 0 0 {name=l107 lab=fao_mf}
C {lab_pin.sym} 520 2000 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 500 2100 0 0 {name=Nfaot2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2070 0 0 {name=l109 lab=fao_m}
C {lab_pin.sym} 480 2100 0 0 {name=l110 lab=dck_b}
C {lab_pin.sym} 520 2130 0 0 {name=l111 lab=fao_mf}
C {lab_pin.sym} 520 2100 0 0 {name=l112 lab=vdd_rx}
C {sym/nfet.sym} 500 2200 0 0 {name=Nfaot3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2170 0 0 {name=l113 lab=fao_s}
C {lab_pin.sym} 480 2200 0 0 {name=l114 lab=dck}
C {lab_pin.sym} 520 2230 0 0 {name=l115 lab=fao_mb}
C {lab_pin.sym} 520 2200 0 0 {name=l116 lab=vss}
C {sym/pfet.sym} 500 2300 0 0 {name=Nfaot3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2270 0 0 {name=l117 lab=fao_s}
C {lab_pin.sym} 480 2300 0 0 {name=l118 lab=dck_b}
C {lab_pin.sym} 520 2330 0 0 {name=l119 lab=fao_mb}
C {lab_pin.sym} 520 2300 0 0 {name=l120 lab=vdd_rx}
C {sym/pfet.sym} 500 2400 0 0 {name=Nfaoi2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2370 0 0 {name=l121 lab=ao}
C {lab_pin.sym} 480 2400 0 0 {name=l122 lab=fao_s}
C {lab_pin.sym} 520 2430 0 0 {name=l123 lab=vdd_rx}
C {lab_pin.sym} 520 2400 0 0 {name=l124 lab=vdd_rx}
C {sym/nfet.sym} 500 2500 0 0 {name=Nfaoi2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2470 0 0 {name=l125 lab=ao}
C {lab_pin.sym} 480 2500 0 0 {name=l126 lab=fao_s}
C {lab_pin.sym} 520 2530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 520 2500 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 500 2600 0 0 {name=Nfaof2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2570 0 0 {name=l129 lab=fao_sf}
C {lab_pin.sym} 480 2600 0 0 {name=l130 lab=ao}
C {lab_pin.sym} 520 2630 0 0 {name=l131 lab=vdd_rx}
C {lab_pin.sym} 520 2600 0 0 {name=l132 lab=vdd_rx}
C {sym/nfet.sym} 500 2700 0 0 {name=Nfaof2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2670 0 0 {name=l133 lab=fao_sf}
C {lab_pin.sym} 480 2700 0 0 {name=l134 lab=ao}
C {lab_pin.sym} 520 2730 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 520 2700 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 500 2800 0 0 {name=Nfaot4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2770 0 0 {name=l137 lab=fao_s}
C {lab_pin.sym} 480 2800 0 0 {name=l138 lab=dck_b}
C {lab_pin.sym} 520 2830 0 0 {name=l139 lab=fao_sf}
C {lab_pin.sym} 520 2800 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 500 2900 0 0 {name=Nfaot4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 2870 0 0 {name=l141 lab=fao_s}
C {lab_pin.sym} 480 2900 0 0 {name=l142 lab=dck}
C {lab_pin.sym} 520 2930 0 0 {name=l143 lab=fao_sf}
C {lab_pin.sym} 520 2900 0 0 {name=l144 lab=vdd_rx}
T {hold the previous pair, minimum flops} 940 -280 0 0 0.2 0.2 {}
T {each flop drives only the next flop's nfin=1 pass gate} 940 -255 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 -200 0 0 {name=Nfbet1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 -230 0 0 {name=l145 lab=fbe_m}
C {lab_pin.sym} 980 -200 0 0 {name=l146 lab=dck_b}
C {lab_pin.sym} 1020 -170 0 0 {name=l147 lab=ae}
C {lab_pin.sym} 1020 -200 0 0 {name=l148 lab=vss}
C {sym/pfet.sym} 1000 -100 0 0 {name=Nfbet1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 -130 0 0 {name=l149 lab=fbe_m}
C {lab_pin.sym} 980 -100 0 0 {name=l150 lab=dck}
C {lab_pin.sym} 1020 -70 0 0 {name=l151 lab=ae}
C {lab_pin.sym} 1020 -100 0 0 {name=l152 lab=vdd_rx}
C {sym/pfet.sym} 1000 0 0 0 {name=Nfbei1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 -30 0 0 {name=l153 lab=fbe_mb}
C {lab_pin.sym} 980 0 0 0 {name=l154 lab=fbe_m}
C {lab_pin.sym} 1020 30 0 0 {name=l155 lab=vdd_rx}
C {lab_pin.sym} 1020 0 0 0 {name=l156 lab=vdd_rx}
C {sym/nfet.sym} 1000 100 0 0 {name=Nfbei1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 70 0 0 {name=l157 lab=fbe_mb}
C {lab_pin.sym} 980 100 0 0 {name=l158 lab=fbe_m}
C {lab_pin.sym} 1020 130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=Nfbef1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 170 0 0 {name=l161 lab=fbe_mf}
C {lab_pin.sym} 980 200 0 0 {name=l162 lab=fbe_mb}
C {lab_pin.sym} 1020 230 0 0 {name=l163 lab=vdd_rx}
C {lab_pin.sym} 1020 200 0 0 {name=l164 lab=vdd_rx}
C {sym/nfet.sym} 1000 300 0 0 {name=Nfbef1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 270 0 0 {name=l165 lab=fbe_mf}
C {lab_pin.sym} 980 300 0 0 {name=l166 lab=fbe_mb}
C {lab_pin.sym} 1020 330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l168 lab=vss}
C {sym/nfet.sym} 1000 400 0 0 {name=Nfbet2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 370 0 0 {name=l169 lab=fbe_m}
C {lab_pin.sym} 980 400 0 0 {name=l170 lab=dck}
C {lab_pin.sym} 1020 430 0 0 {name=l171 lab=fbe_mf}
C {lab_pin.sym} 1020 400 0 0 {name=l172 lab=vss}
C {sym/pfet.sym} 1000 500 0 0 {name=Nfbet2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 470 0 0 {name=l173 lab=fbe_m}
C {lab_pin.sym} 980 500 0 0 {name=l174 lab=dck_b}
C {lab_pin.sym} 1020 530 0 0 {name=l175 lab=fbe_mf}
C {lab_pin.sym} 1020 500 0 0 {name=l176 lab=vdd_rx}
C {sym/nfet.sym} 1000 600 0 0 {name=Nfbet3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 570 0 0 {name=l177 lab=fbe_s}
C {lab_pin.sym} 980 600 0 0 {name=l178 lab=dck}
C {lab_pin.sym} 1020 630 0 0 {name=l179 lab=fbe_mb}
C {lab_pin.sym} 1020 600 0 0 {name=l180 lab=vss}
C {sym/pfet.sym} 1000 700 0 0 {name=Nfbet3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 670 0 0 {name=l181 lab=fbe_s}
C {lab_pin.sym} 980 700 0 0 {name=l182 lab=dck_b}
C {lab_pin.sym} 1020 730 0 0 {name=l183 lab=fbe_mb}
C {lab_pin.sym} 1020 700 0 0 {name=l184 lab=vdd_rx}
C {sym/pfet.sym} 1000 800 0 0 {name=Nfbei2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 770 0 0 {name=l185 lab=be}
C {lab_pin.sym} 980 800 0 0 {name=l186 lab=fbe_s}
C {lab_pin.sym} 1020 830 0 0 {name=l187 lab=vdd_rx}
C {lab_pin.sym} 1020 800 0 0 {name=l188 lab=vdd_rx}
C {sym/nfet.sym} 1000 900 0 0 {name=Nfbei2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 870 0 0 {name=l189 lab=be}
C {lab_pin.sym} 980 900 0 0 {name=l190 lab=fbe_s}
C {lab_pin.sym} 1020 930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l192 lab=vss}
C {sym/pfet.sym} 1000 1000 0 0 {name=Nfbef2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 970 0 0 {name=l193 lab=fbe_sf}
C {lab_pin.sym} 980 1000 0 0 {name=l194 lab=be}
C {lab_pin.sym} 1020 1030 0 0 {name=l195 lab=vdd_rx}
C {lab_pin.sym} 1020 1000 0 0 {name=l196 lab=vdd_rx}
C {sym/nfet.sym} 1000 1100 0 0 {name=Nfbef2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1070 0 0 {name=l197 lab=fbe_sf}
C {lab_pin.sym} 980 1100 0 0 {name=l198 lab=be}
C {lab_pin.sym} 1020 1130 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=l200 lab=vss}
C {sym/nfet.sym} 1000 1200 0 0 {name=Nfbet4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1170 0 0 {name=l201 lab=fbe_s}
C {lab_pin.sym} 980 1200 0 0 {name=l202 lab=dck_b}
C {lab_pin.sym} 1020 1230 0 0 {name=l203 lab=fbe_sf}
C {lab_pin.sym} 1020 1200 0 0 {name=l204 lab=vss}
C {sym/pfet.sym} 1000 1300 0 0 {name=Nfbet4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1270 0 0 {name=l205 lab=fbe_s}
C {lab_pin.sym} 980 1300 0 0 {name=l206 lab=dck}
C {lab_pin.sym} 1020 1330 0 0 {name=l207 lab=fbe_sf}
C {lab_pin.sym} 1020 1300 0 0 {name=l208 lab=vdd_rx}
C {sym/nfet.sym} 1000 1400 0 0 {name=Nfbot1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1370 0 0 {name=l209 lab=fbo_m}
C {lab_pin.sym} 980 1400 0 0 {name=l210 lab=dck_b}
C {lab_pin.sym} 1020 1430 0 0 {name=l211 lab=ao}
C {lab_pin.sym} 1020 1400 0 0 {name=l212 lab=vss}
C {sym/pfet.sym} 1000 1500 0 0 {name=Nfbot1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1470 0 0 {name=l213 lab=fbo_m}
C {lab_pin.sym} 980 1500 0 0 {name=l214 lab=dck}
C {lab_pin.sym} 1020 1530 0 0 {name=l215 lab=ao}
C {lab_pin.sym} 1020 1500 0 0 {name=l216 lab=vdd_rx}
C {sym/pfet.sym} 1000 1600 0 0 {name=Nfboi1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1570 0 0 {name=l217 lab=fbo_mb}
C {lab_pin.sym} 980 1600 0 0 {name=l218 lab=fbo_m}
C {lab_pin.sym} 1020 1630 0 0 {name=l219 lab=vdd_rx}
C {lab_pin.sym} 1020 1600 0 0 {name=l220 lab=vdd_rx}
C {sym/nfet.sym} 1000 1700 0 0 {name=Nfboi1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1670 0 0 {name=l221 lab=fbo_mb}
C {lab_pin.sym} 980 1700 0 0 {name=l222 lab=fbo_m}
C {lab_pin.sym} 1020 1730 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1020 1700 0 0 {name=l224 lab=vss}
C {sym/pfet.sym} 1000 1800 0 0 {name=Nfbof1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1770 0 0 {name=l225 lab=fbo_mf}
C {lab_pin.sym} 980 1800 0 0 {name=l226 lab=fbo_mb}
C {lab_pin.sym} 1020 1830 0 0 {name=l227 lab=vdd_rx}
C {lab_pin.sym} 1020 1800 0 0 {name=l228 lab=vdd_rx}
C {sym/nfet.sym} 1000 1900 0 0 {name=Nfbof1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1870 0 0 {name=l229 lab=fbo_mf}
C {lab_pin.sym} 980 1900 0 0 {name=l230 lab=fbo_mb}
C {lab_pin.sym} 1020 1930 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l232 lab=vss}
C {sym/nfet.sym} 1000 2000 0 0 {name=Nfbot2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 1970 0 0 {name=l233 lab=fbo_m}
C {lab_pin.sym} 980 2000 0 0 {name=l234 lab=dck}
C {lab_pin.sym} 1020 2030 0 0 {name=l235 lab=fbo_mf}
C {lab_pin.sym} 1020 2000 0 0 {name=l236 lab=vss}
C {sym/pfet.sym} 1000 2100 0 0 {name=Nfbot2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2070 0 0 {name=l237 lab=fbo_m}
C {lab_pin.sym} 980 2100 0 0 {name=l238 lab=dck_b}
C {lab_pin.sym} 1020 2130 0 0 {name=l239 lab=fbo_mf}
C {lab_pin.sym} 1020 2100 0 0 {name=l240 lab=vdd_rx}
C {sym/nfet.sym} 1000 2200 0 0 {name=Nfbot3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2170 0 0 {name=l241 lab=fbo_s}
C {lab_pin.sym} 980 2200 0 0 {name=l242 lab=dck}
C {lab_pin.sym} 1020 2230 0 0 {name=l243 lab=fbo_mb}
C {lab_pin.sym} 1020 2200 0 0 {name=l244 lab=vss}
C {sym/pfet.sym} 1000 2300 0 0 {name=Nfbot3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2270 0 0 {name=l245 lab=fbo_s}
C {lab_pin.sym} 980 2300 0 0 {name=l246 lab=dck_b}
C {lab_pin.sym} 1020 2330 0 0 {name=l247 lab=fbo_mb}
C {lab_pin.sym} 1020 2300 0 0 {name=l248 lab=vdd_rx}
C {sym/pfet.sym} 1000 2400 0 0 {name=Nfboi2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2370 0 0 {name=l249 lab=bo}
C {lab_pin.sym} 980 2400 0 0 {name=l250 lab=fbo_s}
C {lab_pin.sym} 1020 2430 0 0 {name=l251 lab=vdd_rx}
C {lab_pin.sym} 1020 2400 0 0 {name=l252 lab=vdd_rx}
C {sym/nfet.sym} 1000 2500 0 0 {name=Nfboi2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2470 0 0 {name=l253 lab=bo}
C {lab_pin.sym} 980 2500 0 0 {name=l254 lab=fbo_s}
C {lab_pin.sym} 1020 2530 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1020 2500 0 0 {name=l256 lab=vss}
C {sym/pfet.sym} 1000 2600 0 0 {name=Nfbof2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2570 0 0 {name=l257 lab=fbo_sf}
C {lab_pin.sym} 980 2600 0 0 {name=l258 lab=bo}
C {lab_pin.sym} 1020 2630 0 0 {name=l259 lab=vdd_rx}
C {lab_pin.sym} 1020 2600 0 0 {name=l260 lab=vdd_rx}
C {sym/nfet.sym} 1000 2700 0 0 {name=Nfbof2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2670 0 0 {name=l261 lab=fbo_sf}
C {lab_pin.sym} 980 2700 0 0 {name=l262 lab=bo}
C {lab_pin.sym} 1020 2730 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1020 2700 0 0 {name=l264 lab=vss}
C {sym/nfet.sym} 1000 2800 0 0 {name=Nfbot4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2770 0 0 {name=l265 lab=fbo_s}
C {lab_pin.sym} 980 2800 0 0 {name=l266 lab=dck_b}
C {lab_pin.sym} 1020 2830 0 0 {name=l267 lab=fbo_sf}
C {lab_pin.sym} 1020 2800 0 0 {name=l268 lab=vss}
C {sym/pfet.sym} 1000 2900 0 0 {name=Nfbot4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2870 0 0 {name=l269 lab=fbo_s}
C {lab_pin.sym} 980 2900 0 0 {name=l270 lab=dck}
C {lab_pin.sym} 1020 2930 0 0 {name=l271 lab=fbo_sf}
C {lab_pin.sym} 1020 2900 0 0 {name=l272 lab=vdd_rx}
T {local word clocks, nfin=2 for four flops} 1440 -280 0 0 0.2 0.2 {}
T {ck2_rx also leaves the slice for the logic, so local stages keep the word flops off that net} 1440 -255 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 -200 0 0 {name=NIw1p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 -230 0 0 {name=l273 lab=wck_b}
C {lab_pin.sym} 1480 -200 0 0 {name=l274 lab=ck2_rx}
C {lab_pin.sym} 1520 -170 0 0 {name=l275 lab=vdd_rx}
C {lab_pin.sym} 1520 -200 0 0 {name=l276 lab=vdd_rx}
C {sym/nfet.sym} 1500 -100 0 0 {name=NIw1n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 -130 0 0 {name=l277 lab=wck_b}
C {lab_pin.sym} 1480 -100 0 0 {name=l278 lab=ck2_rx}
C {lab_pin.sym} 1520 -70 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l280 lab=vss}
C {sym/pfet.sym} 1500 0 0 0 {name=NIw2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 -30 0 0 {name=l281 lab=wck}
C {lab_pin.sym} 1480 0 0 0 {name=l282 lab=wck_b}
C {lab_pin.sym} 1520 30 0 0 {name=l283 lab=vdd_rx}
C {lab_pin.sym} 1520 0 0 0 {name=l284 lab=vdd_rx}
C {sym/nfet.sym} 1500 100 0 0 {name=NIw2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 70 0 0 {name=l285 lab=wck}
C {lab_pin.sym} 1480 100 0 0 {name=l286 lab=wck_b}
C {lab_pin.sym} 1520 130 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l288 lab=vss}
T {word register, rxd0 earliest, nfin=2 outputs for 1 fF} 1940 -280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 -200 0 0 {name=Nfw0t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 -230 0 0 {name=l289 lab=fw0_m}
C {lab_pin.sym} 1980 -200 0 0 {name=l290 lab=wck_b}
C {lab_pin.sym} 2020 -170 0 0 {name=l291 lab=be}
C {lab_pin.sym} 2020 -200 0 0 {name=l292 lab=vss}
C {sym/pfet.sym} 2000 -100 0 0 {name=Nfw0t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 -130 0 0 {name=l293 lab=fw0_m}
C {lab_pin.sym} 1980 -100 0 0 {name=l294 lab=wck}
C {lab_pin.sym} 2020 -70 0 0 {name=l295 lab=be}
C {lab_pin.sym} 2020 -100 0 0 {name=l296 lab=vdd_rx}
C {sym/pfet.sym} 2000 0 0 0 {name=Nfw0i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l297 lab=fw0_mb}
C {lab_pin.sym} 1980 0 0 0 {name=l298 lab=fw0_m}
C {lab_pin.sym} 2020 30 0 0 {name=l299 lab=vdd_rx}
C {lab_pin.sym} 2020 0 0 0 {name=l300 lab=vdd_rx}
C {sym/nfet.sym} 2000 100 0 0 {name=Nfw0i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 70 0 0 {name=l301 lab=fw0_mb}
C {lab_pin.sym} 1980 100 0 0 {name=l302 lab=fw0_m}
C {lab_pin.sym} 2020 130 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l304 lab=vss}
C {sym/pfet.sym} 2000 200 0 0 {name=Nfw0f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l305 lab=fw0_mf}
C {lab_pin.sym} 1980 200 0 0 {name=l306 lab=fw0_mb}
C {lab_pin.sym} 2020 230 0 0 {name=l307 lab=vdd_rx}
C {lab_pin.sym} 2020 200 0 0 {name=l308 lab=vdd_rx}
C {sym/nfet.sym} 2000 300 0 0 {name=Nfw0f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 270 0 0 {name=l309 lab=fw0_mf}
C {lab_pin.sym} 1980 300 0 0 {name=l310 lab=fw0_mb}
C {lab_pin.sym} 2020 330 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l312 lab=vss}
C {sym/nfet.sym} 2000 400 0 0 {name=Nfw0t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l313 lab=fw0_m}
C {lab_pin.sym} 1980 400 0 0 {name=l314 lab=wck}
C {lab_pin.sym} 2020 430 0 0 {name=l315 lab=fw0_mf}
C {lab_pin.sym} 2020 400 0 0 {name=l316 lab=vss}
C {sym/pfet.sym} 2000 500 0 0 {name=Nfw0t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 470 0 0 {name=l317 lab=fw0_m}
C {lab_pin.sym} 1980 500 0 0 {name=l318 lab=wck_b}
C {lab_pin.sym} 2020 530 0 0 {name=l319 lab=fw0_mf}
C {lab_pin.sym} 2020 500 0 0 {name=l320 lab=vdd_rx}
C {sym/nfet.sym} 2000 600 0 0 {name=Nfw0t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l321 lab=fw0_s}
C {lab_pin.sym} 1980 600 0 0 {name=l322 lab=wck}
C {lab_pin.sym} 2020 630 0 0 {name=l323 lab=fw0_mb}
C {lab_pin.sym} 2020 600 0 0 {name=l324 lab=vss}
C {sym/pfet.sym} 2000 700 0 0 {name=Nfw0t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 670 0 0 {name=l325 lab=fw0_s}
C {lab_pin.sym} 1980 700 0 0 {name=l326 lab=wck_b}
C {lab_pin.sym} 2020 730 0 0 {name=l327 lab=fw0_mb}
C {lab_pin.sym} 2020 700 0 0 {name=l328 lab=vdd_rx}
C {sym/pfet.sym} 2000 800 0 0 {name=Nfw0i2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 770 0 0 {name=l329 lab=rxd0}
C {lab_pin.sym} 1980 800 0 0 {name=l330 lab=fw0_s}
C {lab_pin.sym} 2020 830 0 0 {name=l331 lab=vdd_rx}
C {lab_pin.sym} 2020 800 0 0 {name=l332 lab=vdd_rx}
C {sym/nfet.sym} 2000 900 0 0 {name=Nfw0i2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 870 0 0 {name=l333 lab=rxd0}
C {lab_pin.sym} 1980 900 0 0 {name=l334 lab=fw0_s}
C {lab_pin.sym} 2020 930 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l336 lab=vss}
C {sym/pfet.sym} 2000 1000 0 0 {name=Nfw0f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 970 0 0 {name=l337 lab=fw0_sf}
C {lab_pin.sym} 1980 1000 0 0 {name=l338 lab=rxd0}
C {lab_pin.sym} 2020 1030 0 0 {name=l339 lab=vdd_rx}
C {lab_pin.sym} 2020 1000 0 0 {name=l340 lab=vdd_rx}
C {sym/nfet.sym} 2000 1100 0 0 {name=Nfw0f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1070 0 0 {name=l341 lab=fw0_sf}
C {lab_pin.sym} 1980 1100 0 0 {name=l342 lab=rxd0}
C {lab_pin.sym} 2020 1130 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 2020 1100 0 0 {name=l344 lab=vss}
C {sym/nfet.sym} 2000 1200 0 0 {name=Nfw0t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1170 0 0 {name=l345 lab=fw0_s}
C {lab_pin.sym} 1980 1200 0 0 {name=l346 lab=wck_b}
C {lab_pin.sym} 2020 1230 0 0 {name=l347 lab=fw0_sf}
C {lab_pin.sym} 2020 1200 0 0 {name=l348 lab=vss}
C {sym/pfet.sym} 2000 1300 0 0 {name=Nfw0t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1270 0 0 {name=l349 lab=fw0_s}
C {lab_pin.sym} 1980 1300 0 0 {name=l350 lab=wck}
C {lab_pin.sym} 2020 1330 0 0 {name=l351 lab=fw0_sf}
C {lab_pin.sym} 2020 1300 0 0 {name=l352 lab=vdd_rx}
C {sym/nfet.sym} 2000 1400 0 0 {name=Nfw1t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1370 0 0 {name=l353 lab=fw1_m}
C {lab_pin.sym} 1980 1400 0 0 {name=l354 lab=wck_b}
C {lab_pin.sym} 2020 1430 0 0 {name=l355 lab=bo}
C {lab_pin.sym} 2020 1400 0 0 {name=l356 lab=vss}
C {sym/pfet.sym} 2000 1500 0 0 {name=Nfw1t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1470 0 0 {name=l357 lab=fw1_m}
C {lab_pin.sym} 1980 1500 0 0 {name=l358 lab=wck}
C {lab_pin.sym} 2020 1530 0 0 {name=l359 lab=bo}
C {lab_pin.sym} 2020 1500 0 0 {name=l360 lab=vdd_rx}
C {sym/pfet.sym} 2000 1600 0 0 {name=Nfw1i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1570 0 0 {name=l361 lab=fw1_mb}
C {lab_pin.sym} 1980 1600 0 0 {name=l362 lab=fw1_m}
C {lab_pin.sym} 2020 1630 0 0 {name=l363 lab=vdd_rx}
C {lab_pin.sym} 2020 1600 0 0 {name=l364 lab=vdd_rx}
C {sym/nfet.sym} 2000 1700 0 0 {name=Nfw1i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1670 0 0 {name=l365 lab=fw1_mb}
C {lab_pin.sym} 1980 1700 0 0 {name=l366 lab=fw1_m}
C {lab_pin.sym} 2020 1730 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2020 1700 0 0 {name=l368 lab=vss}
C {sym/pfet.sym} 2000 1800 0 0 {name=Nfw1f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1770 0 0 {name=l369 lab=fw1_mf}
C {lab_pin.sym} 1980 1800 0 0 {name=l370 lab=fw1_mb}
C {lab_pin.sym} 2020 1830 0 0 {name=l371 lab=vdd_rx}
C {lab_pin.sym} 2020 1800 0 0 {name=l372 lab=vdd_rx}
C {sym/nfet.sym} 2000 1900 0 0 {name=Nfw1f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1870 0 0 {name=l373 lab=fw1_mf}
C {lab_pin.sym} 1980 1900 0 0 {name=l374 lab=fw1_mb}
C {lab_pin.sym} 2020 1930 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 2020 1900 0 0 {name=l376 lab=vss}
C {sym/nfet.sym} 2000 2000 0 0 {name=Nfw1t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 1970 0 0 {name=l377 lab=fw1_m}
C {lab_pin.sym} 1980 2000 0 0 {name=l378 lab=wck}
C {lab_pin.sym} 2020 2030 0 0 {name=l379 lab=fw1_mf}
C {lab_pin.sym} 2020 2000 0 0 {name=l380 lab=vss}
C {sym/pfet.sym} 2000 2100 0 0 {name=Nfw1t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2070 0 0 {name=l381 lab=fw1_m}
C {lab_pin.sym} 1980 2100 0 0 {name=l382 lab=wck_b}
C {lab_pin.sym} 2020 2130 0 0 {name=l383 lab=fw1_mf}
C {lab_pin.sym} 2020 2100 0 0 {name=l384 lab=vdd_rx}
C {sym/nfet.sym} 2000 2200 0 0 {name=Nfw1t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2170 0 0 {name=l385 lab=fw1_s}
C {lab_pin.sym} 1980 2200 0 0 {name=l386 lab=wck}
C {lab_pin.sym} 2020 2230 0 0 {name=l387 lab=fw1_mb}
C {lab_pin.sym} 2020 2200 0 0 {name=l388 lab=vss}
C {sym/pfet.sym} 2000 2300 0 0 {name=Nfw1t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2270 0 0 {name=l389 lab=fw1_s}
C {lab_pin.sym} 1980 2300 0 0 {name=l390 lab=wck_b}
C {lab_pin.sym} 2020 2330 0 0 {name=l391 lab=fw1_mb}
C {lab_pin.sym} 2020 2300 0 0 {name=l392 lab=vdd_rx}
C {sym/pfet.sym} 2000 2400 0 0 {name=Nfw1i2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 2370 0 0 {name=l393 lab=rxd1}
C {lab_pin.sym} 1980 2400 0 0 {name=l394 lab=fw1_s}
C {lab_pin.sym} 2020 2430 0 0 {name=l395 lab=vdd_rx}
C {lab_pin.sym} 2020 2400 0 0 {name=l396 lab=vdd_rx}
C {sym/nfet.sym} 2000 2500 0 0 {name=Nfw1i2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 2470 0 0 {name=l397 lab=rxd1}
C {lab_pin.sym} 1980 2500 0 0 {name=l398 lab=fw1_s}
C {lab_pin.sym} 2020 2530 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 2020 2500 0 0 {name=l400 lab=vss}
C {sym/pfet.sym} 2000 2600 0 0 {name=Nfw1f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2570 0 0 {name=l401 lab=fw1_sf}
C {lab_pin.sym} 1980 2600 0 0 {name=l402 lab=rxd1}
C {lab_pin.sym} 2020 2630 0 0 {name=l403 lab=vdd_rx}
C {lab_pin.sym} 2020 2600 0 0 {name=l404 lab=vdd_rx}
C {sym/nfet.sym} 2000 2700 0 0 {name=Nfw1f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2670 0 0 {name=l405 lab=fw1_sf}
C {lab_pin.sym} 1980 2700 0 0 {name=l406 lab=rxd1}
C {lab_pin.sym} 2020 2730 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2020 2700 0 0 {name=l408 lab=vss}
C {sym/nfet.sym} 2000 2800 0 0 {name=Nfw1t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2770 0 0 {name=l409 lab=fw1_s}
C {lab_pin.sym} 1980 2800 0 0 {name=l410 lab=wck_b}
C {lab_pin.sym} 2020 2830 0 0 {name=l411 lab=fw1_sf}
C {lab_pin.sym} 2020 2800 0 0 {name=l412 lab=vss}
C {sym/pfet.sym} 2000 2900 0 0 {name=Nfw1t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2870 0 0 {name=l413 lab=fw1_s}
C {lab_pin.sym} 1980 2900 0 0 {name=l414 lab=wck}
C {lab_pin.sym} 2020 2930 0 0 {name=l415 lab=fw1_sf}
C {lab_pin.sym} 2020 2900 0 0 {name=l416 lab=vdd_rx}
C {sym/nfet.sym} 2000 3000 0 0 {name=Nfw2t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 2970 0 0 {name=l417 lab=fw2_m}
C {lab_pin.sym} 1980 3000 0 0 {name=l418 lab=wck_b}
C {lab_pin.sym} 2020 3030 0 0 {name=l419 lab=ae}
C {lab_pin.sym} 2020 3000 0 0 {name=l420 lab=vss}
C {sym/pfet.sym} 2000 3100 0 0 {name=Nfw2t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3070 0 0 {name=l421 lab=fw2_m}
C {lab_pin.sym} 1980 3100 0 0 {name=l422 lab=wck}
C {lab_pin.sym} 2020 3130 0 0 {name=l423 lab=ae}
C {lab_pin.sym} 2020 3100 0 0 {name=l424 lab=vdd_rx}
C {sym/pfet.sym} 2000 3200 0 0 {name=Nfw2i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3170 0 0 {name=l425 lab=fw2_mb}
C {lab_pin.sym} 1980 3200 0 0 {name=l426 lab=fw2_m}
C {lab_pin.sym} 2020 3230 0 0 {name=l427 lab=vdd_rx}
C {lab_pin.sym} 2020 3200 0 0 {name=l428 lab=vdd_rx}
C {sym/nfet.sym} 2000 3300 0 0 {name=Nfw2i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3270 0 0 {name=l429 lab=fw2_mb}
C {lab_pin.sym} 1980 3300 0 0 {name=l430 lab=fw2_m}
C {lab_pin.sym} 2020 3330 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 2020 3300 0 0 {name=l432 lab=vss}
C {sym/pfet.sym} 2000 3400 0 0 {name=Nfw2f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3370 0 0 {name=l433 lab=fw2_mf}
C {lab_pin.sym} 1980 3400 0 0 {name=l434 lab=fw2_mb}
C {lab_pin.sym} 2020 3430 0 0 {name=l435 lab=vdd_rx}
C {lab_pin.sym} 2020 3400 0 0 {name=l436 lab=vdd_rx}
C {sym/nfet.sym} 2000 3500 0 0 {name=Nfw2f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3470 0 0 {name=l437 lab=fw2_mf}
C {lab_pin.sym} 1980 3500 0 0 {name=l438 lab=fw2_mb}
C {lab_pin.sym} 2020 3530 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 2020 3500 0 0 {name=l440 lab=vss}
C {sym/nfet.sym} 2000 3600 0 0 {name=Nfw2t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3570 0 0 {name=l441 lab=fw2_m}
C {lab_pin.sym} 1980 3600 0 0 {name=l442 lab=wck}
C {lab_pin.sym} 2020 3630 0 0 {name=l443 lab=fw2_mf}
C {lab_pin.sym} 2020 3600 0 0 {name=l444 lab=vss}
C {sym/pfet.sym} 2000 3700 0 0 {name=Nfw2t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3670 0 0 {name=l445 lab=fw2_m}
C {lab_pin.sym} 1980 3700 0 0 {name=l446 lab=wck_b}
C {lab_pin.sym} 2020 3730 0 0 {name=l447 lab=fw2_mf}
C {lab_pin.sym} 2020 3700 0 0 {name=l448 lab=vdd_rx}
C {sym/nfet.sym} 2000 3800 0 0 {name=Nfw2t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3770 0 0 {name=l449 lab=fw2_s}
C {lab_pin.sym} 1980 3800 0 0 {name=l450 lab=wck}
C {lab_pin.sym} 2020 3830 0 0 {name=l451 lab=fw2_mb}
C {lab_pin.sym} 2020 3800 0 0 {name=l452 lab=vss}
C {sym/pfet.sym} 2000 3900 0 0 {name=Nfw2t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 3870 0 0 {name=l453 lab=fw2_s}
C {lab_pin.sym} 1980 3900 0 0 {name=l454 lab=wck_b}
C {lab_pin.sym} 2020 3930 0 0 {name=l455 lab=fw2_mb}
C {lab_pin.sym} 2020 3900 0 0 {name=l456 lab=vdd_rx}
C {sym/pfet.sym} 2000 4000 0 0 {name=Nfw2i2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 3970 0 0 {name=l457 lab=rxd2}
C {lab_pin.sym} 1980 4000 0 0 {name=l458 lab=fw2_s}
C {lab_pin.sym} 2020 4030 0 0 {name=l459 lab=vdd_rx}
C {lab_pin.sym} 2020 4000 0 0 {name=l460 lab=vdd_rx}
C {sym/nfet.sym} 2000 4100 0 0 {name=Nfw2i2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 4070 0 0 {name=l461 lab=rxd2}
C {lab_pin.sym} 1980 4100 0 0 {name=l462 lab=fw2_s}
C {lab_pin.sym} 2020 4130 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 2020 4100 0 0 {name=l464 lab=vss}
C {sym/pfet.sym} 2000 4200 0 0 {name=Nfw2f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4170 0 0 {name=l465 lab=fw2_sf}
C {lab_pin.sym} 1980 4200 0 0 {name=l466 lab=rxd2}
C {lab_pin.sym} 2020 4230 0 0 {name=l467 lab=vdd_rx}
C {lab_pin.sym} 2020 4200 0 0 {name=l468 lab=vdd_rx}
C {sym/nfet.sym} 2000 4300 0 0 {name=Nfw2f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4270 0 0 {name=l469 lab=fw2_sf}
C {lab_pin.sym} 1980 4300 0 0 {name=l470 lab=rxd2}
C {lab_pin.sym} 2020 4330 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 2020 4300 0 0 {name=l472 lab=vss}
C {sym/nfet.sym} 2000 4400 0 0 {name=Nfw2t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4370 0 0 {name=l473 lab=fw2_s}
C {lab_pin.sym} 1980 4400 0 0 {name=l474 lab=wck_b}
C {lab_pin.sym} 2020 4430 0 0 {name=l475 lab=fw2_sf}
C {lab_pin.sym} 2020 4400 0 0 {name=l476 lab=vss}
C {sym/pfet.sym} 2000 4500 0 0 {name=Nfw2t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4470 0 0 {name=l477 lab=fw2_s}
C {lab_pin.sym} 1980 4500 0 0 {name=l478 lab=wck}
C {lab_pin.sym} 2020 4530 0 0 {name=l479 lab=fw2_sf}
C {lab_pin.sym} 2020 4500 0 0 {name=l480 lab=vdd_rx}
C {sym/nfet.sym} 2000 4600 0 0 {name=Nfw3t1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4570 0 0 {name=l481 lab=fw3_m}
C {lab_pin.sym} 1980 4600 0 0 {name=l482 lab=wck_b}
C {lab_pin.sym} 2020 4630 0 0 {name=l483 lab=ao}
C {lab_pin.sym} 2020 4600 0 0 {name=l484 lab=vss}
C {sym/pfet.sym} 2000 4700 0 0 {name=Nfw3t1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4670 0 0 {name=l485 lab=fw3_m}
C {lab_pin.sym} 1980 4700 0 0 {name=l486 lab=wck}
C {lab_pin.sym} 2020 4730 0 0 {name=l487 lab=ao}
C {lab_pin.sym} 2020 4700 0 0 {name=l488 lab=vdd_rx}
C {sym/pfet.sym} 2000 4800 0 0 {name=Nfw3i1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4770 0 0 {name=l489 lab=fw3_mb}
C {lab_pin.sym} 1980 4800 0 0 {name=l490 lab=fw3_m}
C {lab_pin.sym} 2020 4830 0 0 {name=l491 lab=vdd_rx}
C {lab_pin.sym} 2020 4800 0 0 {name=l492 lab=vdd_rx}
C {sym/nfet.sym} 2000 4900 0 0 {name=Nfw3i1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4870 0 0 {name=l493 lab=fw3_mb}
C {lab_pin.sym} 1980 4900 0 0 {name=l494 lab=fw3_m}
C {lab_pin.sym} 2020 4930 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 2020 4900 0 0 {name=l496 lab=vss}
C {sym/pfet.sym} 2000 5000 0 0 {name=Nfw3f1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 4970 0 0 {name=l497 lab=fw3_mf}
C {lab_pin.sym} 1980 5000 0 0 {name=l498 lab=fw3_mb}
C {lab_pin.sym} 2020 5030 0 0 {name=l499 lab=vdd_rx}
C {lab_pin.sym} 2020 5000 0 0 {name=l500 lab=vdd_rx}
C {sym/nfet.sym} 2000 5100 0 0 {name=Nfw3f1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5070 0 0 {name=l501 lab=fw3_mf}
C {lab_pin.sym} 1980 5100 0 0 {name=l502 lab=fw3_mb}
C {lab_pin.sym} 2020 5130 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 2020 5100 0 0 {name=l504 lab=vss}
C {sym/nfet.sym} 2000 5200 0 0 {name=Nfw3t2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5170 0 0 {name=l505 lab=fw3_m}
C {lab_pin.sym} 1980 5200 0 0 {name=l506 lab=wck}
C {lab_pin.sym} 2020 5230 0 0 {name=l507 lab=fw3_mf}
C {lab_pin.sym} 2020 5200 0 0 {name=l508 lab=vss}
C {sym/pfet.sym} 2000 5300 0 0 {name=Nfw3t2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5270 0 0 {name=l509 lab=fw3_m}
C {lab_pin.sym} 1980 5300 0 0 {name=l510 lab=wck_b}
C {lab_pin.sym} 2020 5330 0 0 {name=l511 lab=fw3_mf}
C {lab_pin.sym} 2020 5300 0 0 {name=l512 lab=vdd_rx}
C {sym/nfet.sym} 2000 5400 0 0 {name=Nfw3t3n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5370 0 0 {name=l513 lab=fw3_s}
C {lab_pin.sym} 1980 5400 0 0 {name=l514 lab=wck}
C {lab_pin.sym} 2020 5430 0 0 {name=l515 lab=fw3_mb}
C {lab_pin.sym} 2020 5400 0 0 {name=l516 lab=vss}
C {sym/pfet.sym} 2000 5500 0 0 {name=Nfw3t3p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5470 0 0 {name=l517 lab=fw3_s}
C {lab_pin.sym} 1980 5500 0 0 {name=l518 lab=wck_b}
C {lab_pin.sym} 2020 5530 0 0 {name=l519 lab=fw3_mb}
C {lab_pin.sym} 2020 5500 0 0 {name=l520 lab=vdd_rx}
C {sym/pfet.sym} 2000 5600 0 0 {name=Nfw3i2p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 5570 0 0 {name=l521 lab=rxd3}
C {lab_pin.sym} 1980 5600 0 0 {name=l522 lab=fw3_s}
C {lab_pin.sym} 2020 5630 0 0 {name=l523 lab=vdd_rx}
C {lab_pin.sym} 2020 5600 0 0 {name=l524 lab=vdd_rx}
C {sym/nfet.sym} 2000 5700 0 0 {name=Nfw3i2n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 5670 0 0 {name=l525 lab=rxd3}
C {lab_pin.sym} 1980 5700 0 0 {name=l526 lab=fw3_s}
C {lab_pin.sym} 2020 5730 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 2020 5700 0 0 {name=l528 lab=vss}
C {sym/pfet.sym} 2000 5800 0 0 {name=Nfw3f2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5770 0 0 {name=l529 lab=fw3_sf}
C {lab_pin.sym} 1980 5800 0 0 {name=l530 lab=rxd3}
C {lab_pin.sym} 2020 5830 0 0 {name=l531 lab=vdd_rx}
C {lab_pin.sym} 2020 5800 0 0 {name=l532 lab=vdd_rx}
C {sym/nfet.sym} 2000 5900 0 0 {name=Nfw3f2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5870 0 0 {name=l533 lab=fw3_sf}
C {lab_pin.sym} 1980 5900 0 0 {name=l534 lab=rxd3}
C {lab_pin.sym} 2020 5930 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 2020 5900 0 0 {name=l536 lab=vss}
C {sym/nfet.sym} 2000 6000 0 0 {name=Nfw3t4n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 5970 0 0 {name=l537 lab=fw3_s}
C {lab_pin.sym} 1980 6000 0 0 {name=l538 lab=wck_b}
C {lab_pin.sym} 2020 6030 0 0 {name=l539 lab=fw3_sf}
C {lab_pin.sym} 2020 6000 0 0 {name=l540 lab=vss}
C {sym/pfet.sym} 2000 6100 0 0 {name=Nfw3t4p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 6070 0 0 {name=l541 lab=fw3_s}
C {lab_pin.sym} 1980 6100 0 0 {name=l542 lab=wck}
C {lab_pin.sym} 2020 6130 0 0 {name=l543 lab=fw3_sf}
C {lab_pin.sym} 2020 6100 0 0 {name=l544 lab=vdd_rx}
T {wire loads} -400 1120 0 0 0.2 0.2 {}
C {capa.sym} -400 1200 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1170 0 0 {name=l545 lab=dck_b}
C {lab_pin.sym} -400 1230 0 0 {name=l546 lab=vss}
C {capa.sym} -300 1200 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1170 0 0 {name=l547 lab=dck}
C {lab_pin.sym} -300 1230 0 0 {name=l548 lab=vss}
C {capa.sym} -200 1200 0 0 {name=Cw3 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1170 0 0 {name=l549 lab=fae_m}
C {lab_pin.sym} -200 1230 0 0 {name=l550 lab=vss}
C {capa.sym} -100 1200 0 0 {name=Cw4 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1170 0 0 {name=l551 lab=fae_mb}
C {lab_pin.sym} -100 1230 0 0 {name=l552 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw5 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l553 lab=fae_mf}
C {lab_pin.sym} 0 1230 0 0 {name=l554 lab=vss}
C {capa.sym} 100 1200 0 0 {name=Cw6 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l555 lab=fae_s}
C {lab_pin.sym} 100 1230 0 0 {name=l556 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Cw7 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l557 lab=ae}
C {lab_pin.sym} 200 1230 0 0 {name=l558 lab=vss}
C {capa.sym} 300 1200 0 0 {name=Cw8 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l559 lab=fae_sf}
C {lab_pin.sym} 300 1230 0 0 {name=l560 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cw9 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l561 lab=fao_m}
C {lab_pin.sym} 400 1230 0 0 {name=l562 lab=vss}
C {capa.sym} 500 1200 0 0 {name=Cw10 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l563 lab=fao_mb}
C {lab_pin.sym} 500 1230 0 0 {name=l564 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw11 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l565 lab=fao_mf}
C {lab_pin.sym} 600 1230 0 0 {name=l566 lab=vss}
C {capa.sym} 700 1200 0 0 {name=Cw12 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l567 lab=fao_s}
C {lab_pin.sym} 700 1230 0 0 {name=l568 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cw13 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l569 lab=ao}
C {lab_pin.sym} 800 1230 0 0 {name=l570 lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cw14 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l571 lab=fao_sf}
C {lab_pin.sym} 900 1230 0 0 {name=l572 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=Cw15 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l573 lab=fbe_m}
C {lab_pin.sym} 1000 1230 0 0 {name=l574 lab=vss}
C {capa.sym} 1100 1200 0 0 {name=Cw16 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l575 lab=fbe_mb}
C {lab_pin.sym} 1100 1230 0 0 {name=l576 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=Cw17 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l577 lab=fbe_mf}
C {lab_pin.sym} 1200 1230 0 0 {name=l578 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=Cw18 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l579 lab=fbe_s}
C {lab_pin.sym} 1300 1230 0 0 {name=l580 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=Cw19 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l581 lab=be}
C {lab_pin.sym} 1400 1230 0 0 {name=l582 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=Cw20 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l583 lab=fbe_sf}
C {lab_pin.sym} 1500 1230 0 0 {name=l584 lab=vss}
C {capa.sym} -400 1320 0 0 {name=Cw21 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1290 0 0 {name=l585 lab=fbo_m}
C {lab_pin.sym} -400 1350 0 0 {name=l586 lab=vss}
C {capa.sym} -300 1320 0 0 {name=Cw22 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1290 0 0 {name=l587 lab=fbo_mb}
C {lab_pin.sym} -300 1350 0 0 {name=l588 lab=vss}
C {capa.sym} -200 1320 0 0 {name=Cw23 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1290 0 0 {name=l589 lab=fbo_mf}
C {lab_pin.sym} -200 1350 0 0 {name=l590 lab=vss}
C {capa.sym} -100 1320 0 0 {name=Cw24 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1290 0 0 {name=l591 lab=fbo_s}
C {lab_pin.sym} -100 1350 0 0 {name=l592 lab=vss}
C {capa.sym} 0 1320 0 0 {name=Cw25 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l593 lab=bo}
C {lab_pin.sym} 0 1350 0 0 {name=l594 lab=vss}
C {capa.sym} 100 1320 0 0 {name=Cw26 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1290 0 0 {name=l595 lab=fbo_sf}
C {lab_pin.sym} 100 1350 0 0 {name=l596 lab=vss}
C {capa.sym} 200 1320 0 0 {name=Cw27 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1290 0 0 {name=l597 lab=wck_b}
C {lab_pin.sym} 200 1350 0 0 {name=l598 lab=vss}
C {capa.sym} 300 1320 0 0 {name=Cw28 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1290 0 0 {name=l599 lab=wck}
C {lab_pin.sym} 300 1350 0 0 {name=l600 lab=vss}
C {capa.sym} 400 1320 0 0 {name=Cw29 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 400 1290 0 0 {name=l601 lab=fw0_m}
C {lab_pin.sym} 400 1350 0 0 {name=l602 lab=vss}
C {capa.sym} 500 1320 0 0 {name=Cw30 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 500 1290 0 0 {name=l603 lab=fw0_mb}
C {lab_pin.sym} 500 1350 0 0 {name=l604 lab=vss}
C {capa.sym} 600 1320 0 0 {name=Cw31 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 1290 0 0 {name=l605 lab=fw0_mf}
C {lab_pin.sym} 600 1350 0 0 {name=l606 lab=vss}
C {capa.sym} 700 1320 0 0 {name=Cw32 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 700 1290 0 0 {name=l607 lab=fw0_s}
C {lab_pin.sym} 700 1350 0 0 {name=l608 lab=vss}
C {capa.sym} 800 1320 0 0 {name=Cw33 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 800 1290 0 0 {name=l609 lab=fw0_sf}
C {lab_pin.sym} 800 1350 0 0 {name=l610 lab=vss}
C {capa.sym} 900 1320 0 0 {name=Cw34 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 900 1290 0 0 {name=l611 lab=fw1_m}
C {lab_pin.sym} 900 1350 0 0 {name=l612 lab=vss}
C {capa.sym} 1000 1320 0 0 {name=Cw35 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1000 1290 0 0 {name=l613 lab=fw1_mb}
C {lab_pin.sym} 1000 1350 0 0 {name=l614 lab=vss}
C {capa.sym} 1100 1320 0 0 {name=Cw36 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1100 1290 0 0 {name=l615 lab=fw1_mf}
C {lab_pin.sym} 1100 1350 0 0 {name=l616 lab=vss}
C {capa.sym} 1200 1320 0 0 {name=Cw37 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1200 1290 0 0 {name=l617 lab=fw1_s}
C {lab_pin.sym} 1200 1350 0 0 {name=l618 lab=vss}
C {capa.sym} 1300 1320 0 0 {name=Cw38 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1300 1290 0 0 {name=l619 lab=fw1_sf}
C {lab_pin.sym} 1300 1350 0 0 {name=l620 lab=vss}
C {capa.sym} 1400 1320 0 0 {name=Cw39 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1400 1290 0 0 {name=l621 lab=fw2_m}
C {lab_pin.sym} 1400 1350 0 0 {name=l622 lab=vss}
C {capa.sym} 1500 1320 0 0 {name=Cw40 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1500 1290 0 0 {name=l623 lab=fw2_mb}
C {lab_pin.sym} 1500 1350 0 0 {name=l624 lab=vss}
C {capa.sym} -400 1440 0 0 {name=Cw41 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1410 0 0 {name=l625 lab=fw2_mf}
C {lab_pin.sym} -400 1470 0 0 {name=l626 lab=vss}
C {capa.sym} -300 1440 0 0 {name=Cw42 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1410 0 0 {name=l627 lab=fw2_s}
C {lab_pin.sym} -300 1470 0 0 {name=l628 lab=vss}
C {capa.sym} -200 1440 0 0 {name=Cw43 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1410 0 0 {name=l629 lab=fw2_sf}
C {lab_pin.sym} -200 1470 0 0 {name=l630 lab=vss}
C {capa.sym} -100 1440 0 0 {name=Cw44 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1410 0 0 {name=l631 lab=fw3_m}
C {lab_pin.sym} -100 1470 0 0 {name=l632 lab=vss}
C {capa.sym} 0 1440 0 0 {name=Cw45 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l633 lab=fw3_mb}
C {lab_pin.sym} 0 1470 0 0 {name=l634 lab=vss}
C {capa.sym} 100 1440 0 0 {name=Cw46 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1410 0 0 {name=l635 lab=fw3_mf}
C {lab_pin.sym} 100 1470 0 0 {name=l636 lab=vss}
C {capa.sym} 200 1440 0 0 {name=Cw47 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1410 0 0 {name=l637 lab=fw3_s}
C {lab_pin.sym} 200 1470 0 0 {name=l638 lab=vss}
C {capa.sym} 300 1440 0 0 {name=Cw48 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1410 0 0 {name=l639 lab=fw3_sf}
C {lab_pin.sym} 300 1470 0 0 {name=l640 lab=vss}
