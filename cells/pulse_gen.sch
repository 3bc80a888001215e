v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen: window after each ck4 edge} -400 -400 0 0 0.6 0.6 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ck4}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=ck4_b}
C {opin.sym} -400 -240 0 0 {name=p3 lab=win}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vdd_drv}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {chain from ck4, nfin=1 inverters; the window opens at lead_t2, after dout settles} -100 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 90 0 0 {name=NP1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 60 0 1 {name=l1 lab=lead_t1}
C {lab_pin.sym} -20 90 0 0 {name=l2 lab=ck4}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vdd_drv}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vdd_drv}
C {sym/nfet.sym} 260 90 0 0 {name=NN1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 60 0 1 {name=l5 lab=lead_t1}
C {lab_pin.sym} 240 90 0 0 {name=l6 lab=ck4}
C {lab_pin.sym} 280 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 90 0 1 {name=l8 lab=vss}
C {sym/pfet.sym} 520 90 0 0 {name=NP2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 60 0 1 {name=l9 lab=lead_t2}
C {lab_pin.sym} 500 90 0 0 {name=l10 lab=lead_t1}
C {lab_pin.sym} 540 120 0 1 {name=l11 lab=vdd_drv}
C {lab_pin.sym} 540 90 0 1 {name=l12 lab=vdd_drv}
C {sym/nfet.sym} 780 90 0 0 {name=NN2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 60 0 1 {name=l13 lab=lead_t2}
C {lab_pin.sym} 760 90 0 0 {name=l14 lab=lead_t1}
C {lab_pin.sym} 800 120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 90 0 1 {name=l16 lab=vss}
C {sym/pfet.sym} 1040 90 0 0 {name=NP3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 60 0 1 {name=l17 lab=lead_t3}
C {lab_pin.sym} 1020 90 0 0 {name=l18 lab=lead_t2}
C {lab_pin.sym} 1060 120 0 1 {name=l19 lab=vdd_drv}
C {lab_pin.sym} 1060 90 0 1 {name=l20 lab=vdd_drv}
C {sym/nfet.sym} 1300 90 0 0 {name=NN3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 60 0 1 {name=l21 lab=lead_t3}
C {lab_pin.sym} 1280 90 0 0 {name=l22 lab=lead_t2}
C {lab_pin.sym} 1320 120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 90 0 1 {name=l24 lab=vss}
T {10 more inverters close the window 11 stages after it opens} -100 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 340 0 0 {name=NP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 310 0 1 {name=l25 lab=tail_t1}
C {lab_pin.sym} -20 340 0 0 {name=l26 lab=lead_t3}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=vdd_drv}
C {lab_pin.sym} 20 340 0 1 {name=l28 lab=vdd_drv}
C {sym/nfet.sym} 260 340 0 0 {name=NN4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 310 0 1 {name=l29 lab=tail_t1}
C {lab_pin.sym} 240 340 0 0 {name=l30 lab=lead_t3}
C {lab_pin.sym} 280 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 340 0 1 {name=l32 lab=vss}
C {sym/pfet.sym} 520 340 0 0 {name=NP5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 310 0 1 {name=l33 lab=tail_t2}
C {lab_pin.sym} 500 340 0 0 {name=l34 lab=tail_t1}
C {lab_pin.sym} 540 370 0 1 {name=l35 lab=vdd_drv}
C {lab_pin.sym} 540 340 0 1 {name=l36 lab=vdd_drv}
C {sym/nfet.sym} 780 340 0 0 {name=NN5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 310 0 1 {name=l37 lab=tail_t2}
C {lab_pin.sym} 760 340 0 0 {name=l38 lab=tail_t1}
C {lab_pin.sym} 800 370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 340 0 1 {name=l40 lab=vss}
C {sym/pfet.sym} 1040 340 0 0 {name=NP6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 310 0 1 {name=l41 lab=tail_t3}
C {lab_pin.sym} 1020 340 0 0 {name=l42 lab=tail_t2}
C {lab_pin.sym} 1060 370 0 1 {name=l43 lab=vdd_drv}
C {lab_pin.sym} 1060 340 0 1 {name=l44 lab=vdd_drv}
C {sym/nfet.sym} 1300 340 0 0 {name=NN6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 310 0 1 {name=l45 lab=tail_t3}
C {lab_pin.sym} 1280 340 0 0 {name=l46 lab=tail_t2}
C {lab_pin.sym} 1320 370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 340 0 1 {name=l48 lab=vss}
C {sym/pfet.sym} 1560 340 0 0 {name=NP7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 310 0 1 {name=l49 lab=tail_t4}
C {lab_pin.sym} 1540 340 0 0 {name=l50 lab=tail_t3}
C {lab_pin.sym} 1580 370 0 1 {name=l51 lab=vdd_drv}
C {lab_pin.sym} 1580 340 0 1 {name=l52 lab=vdd_drv}
C {sym/nfet.sym} 1820 340 0 0 {name=NN7 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 310 0 1 {name=l53 lab=tail_t4}
C {lab_pin.sym} 1800 340 0 0 {name=l54 lab=tail_t3}
C {lab_pin.sym} 1840 370 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1840 340 0 1 {name=l56 lab=vss}
C {sym/pfet.sym} 0 500 0 0 {name=NP8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=tail_t5}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=tail_t4}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=vdd_drv}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=vdd_drv}
C {sym/nfet.sym} 260 500 0 0 {name=NN8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 470 0 1 {name=l61 lab=tail_t5}
C {lab_pin.sym} 240 500 0 0 {name=l62 lab=tail_t4}
C {lab_pin.sym} 280 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 280 500 0 1 {name=l64 lab=vss}
C {sym/pfet.sym} 520 500 0 0 {name=NP9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 470 0 1 {name=l65 lab=tail_t6}
C {lab_pin.sym} 500 500 0 0 {name=l66 lab=tail_t5}
C {lab_pin.sym} 540 530 0 1 {name=l67 lab=vdd_drv}
C {lab_pin.sym} 540 500 0 1 {name=l68 lab=vdd_drv}
C {sym/nfet.sym} 780 500 0 0 {name=NN9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 470 0 1 {name=l69 lab=tail_t6}
C {lab_pin.sym} 760 500 0 0 {name=l70 lab=tail_t5}
C {lab_pin.sym} 800 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l72 lab=vss}
C {sym/pfet.sym} 1040 500 0 0 {name=NP10 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 470 0 1 {name=l73 lab=tail_t7}
C {lab_pin.sym} 1020 500 0 0 {name=l74 lab=tail_t6}
C {lab_pin.sym} 1060 530 0 1 {name=l75 lab=vdd_drv}
C {lab_pin.sym} 1060 500 0 1 {name=l76 lab=vdd_drv}
C {sym/nfet.sym} 1300 500 0 0 {name=NN10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 470 0 1 {name=l77 lab=tail_t7}
C {lab_pin.sym} 1280 500 0 0 {name=l78 lab=tail_t6}
C {lab_pin.sym} 1320 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 500 0 1 {name=l80 lab=vss}
C {sym/pfet.sym} 1560 500 0 0 {name=NP11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 470 0 1 {name=l81 lab=tail_t8}
C {lab_pin.sym} 1540 500 0 0 {name=l82 lab=tail_t7}
C {lab_pin.sym} 1580 530 0 1 {name=l83 lab=vdd_drv}
C {lab_pin.sym} 1580 500 0 1 {name=l84 lab=vdd_drv}
C {sym/nfet.sym} 1820 500 0 0 {name=NN11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 470 0 1 {name=l85 lab=tail_t8}
C {lab_pin.sym} 1800 500 0 0 {name=l86 lab=tail_t7}
C {lab_pin.sym} 1840 530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1840 500 0 1 {name=l88 lab=vss}
C {sym/pfet.sym} 0 660 0 0 {name=NP12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=tail_t9}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=tail_t8}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vdd_drv}
C {lab_pin.sym} 20 660 0 1 {name=l92 lab=vdd_drv}
C {sym/nfet.sym} 260 660 0 0 {name=NN12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 630 0 1 {name=l93 lab=tail_t9}
C {lab_pin.sym} 240 660 0 0 {name=l94 lab=tail_t8}
C {lab_pin.sym} 280 690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l96 lab=vss}
C {sym/pfet.sym} 520 660 0 0 {name=NP13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 630 0 1 {name=l97 lab=tail_t10}
C {lab_pin.sym} 500 660 0 0 {name=l98 lab=tail_t9}
C {lab_pin.sym} 540 690 0 1 {name=l99 lab=vdd_drv}
C {lab_pin.sym} 540 660 0 1 {name=l100 lab=vdd_drv}
C {sym/nfet.sym} 780 660 0 0 {name=NN13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 630 0 1 {name=l101 lab=tail_t10}
C {lab_pin.sym} 760 660 0 0 {name=l102 lab=tail_t9}
C {lab_pin.sym} 800 690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l104 lab=vss}
T {chain from ck4_b, nfin=1 inverters; the window opens at lead_c2, after dout settles} -100 760 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 910 0 0 {name=NP14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 880 0 1 {name=l105 lab=lead_c1}
C {lab_pin.sym} -20 910 0 0 {name=l106 lab=ck4_b}
C {lab_pin.sym} 20 940 0 1 {name=l107 lab=vdd_drv}
C {lab_pin.sym} 20 910 0 1 {name=l108 lab=vdd_drv}
C {sym/nfet.sym} 260 910 0 0 {name=NN14 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 880 0 1 {name=l109 lab=lead_c1}
C {lab_pin.sym} 240 910 0 0 {name=l110 lab=ck4_b}
C {lab_pin.sym} 280 940 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 280 910 0 1 {name=l112 lab=vss}
C {sym/pfet.sym} 520 910 0 0 {name=NP15 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 880 0 1 {name=l113 lab=lead_c2}
C {lab_pin.sym} 500 910 0 0 {name=l114 lab=lead_c1}
C {lab_pin.sym} 540 940 0 1 {name=l115 lab=vdd_drv}
C {lab_pin.sym} 540 910 0 1 {name=l116 lab=vdd_drv}
C {sym/nfet.sym} 780 910 0 0 {name=NN15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 880 0 1 {name=l117 lab=lead_c2}
C {lab_pin.sym} 760 910 0 0 {name=l118 lab=lead_c1}
C {lab_pin.sym} 800 940 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 800 910 0 1 {name=l120 lab=vss}
C {sym/pfet.sym} 1040 910 0 0 {name=NP16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 880 0 1 {name=l121 lab=lead_c3}
C {lab_pin.sym} 1020 910 0 0 {name=l122 lab=lead_c2}
C {lab_pin.sym} 1060 940 0 1 {name=l123 lab=vdd_drv}
C {lab_pin.sym} 1060 910 0 1 {name=l124 lab=vdd_drv}
C {sym/nfet.sym} 1300 910 0 0 {name=NN16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 880 0 1 {name=l125 lab=lead_c3}
C {lab_pin.sym} 1280 910 0 0 {name=l126 lab=lead_c2}
C {lab_pin.sym} 1320 940 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1320 910 0 1 {name=l128 lab=vss}
T {10 more inverters close the window 11 stages after it opens} -100 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1160 0 0 {name=NP17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1130 0 1 {name=l129 lab=tail_c1}
C {lab_pin.sym} -20 1160 0 0 {name=l130 lab=lead_c3}
C {lab_pin.sym} 20 1190 0 1 {name=l131 lab=vdd_drv}
C {lab_pin.sym} 20 1160 0 1 {name=l132 lab=vdd_drv}
C {sym/nfet.sym} 260 1160 0 0 {name=NN17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1130 0 1 {name=l133 lab=tail_c1}
C {lab_pin.sym} 240 1160 0 0 {name=l134 lab=lead_c3}
C {lab_pin.sym} 280 1190 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 280 1160 0 1 {name=l136 lab=vss}
C {sym/pfet.sym} 520 1160 0 0 {name=NP18 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1130 0 1 {name=l137 lab=tail_c2}
C {lab_pin.sym} 500 1160 0 0 {name=l138 lab=tail_c1}
C {lab_pin.sym} 540 1190 0 1 {name=l139 lab=vdd_drv}
C {lab_pin.sym} 540 1160 0 1 {name=l140 lab=vdd_drv}
C {sym/nfet.sym} 780 1160 0 0 {name=NN18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1130 0 1 {name=l141 lab=tail_c2}
C {lab_pin.sym} 760 1160 0 0 {name=l142 lab=tail_c1}
C {lab_pin.sym} 800 1190 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 800 1160 0 1 {name=l144 lab=vss}
C {sym/pfet.sym} 1040 1160 0 0 {name=NP19 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1130 0 1 {name=l145 lab=tail_c3}
C {lab_pin.sym} 1020 1160 0 0 {name=l146 lab=tail_c2}
C {lab_pin.sym} 1060 1190 0 1 {name=l147 lab=vdd_drv}
C {lab_pin.sym} 1060 1160 0 1 {name=l148 lab=vdd_drv}
C {sym/nfet.sym} 1300 1160 0 0 {name=NN19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1130 0 1 {name=l149 lab=tail_c3}
C {lab_pin.sym} 1280 1160 0 0 {name=l150 lab=tail_c2}
C {lab_pin.sym} 1320 1190 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1320 1160 0 1 {name=l152 lab=vss}
C {sym/pfet.sym} 1560 1160 0 0 {name=NP20 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1130 0 1 {name=l153 lab=tail_c4}
C {lab_pin.sym} 1540 1160 0 0 {name=l154 lab=tail_c3}
C {lab_pin.sym} 1580 1190 0 1 {name=l155 lab=vdd_drv}
C {lab_pin.sym} 1580 1160 0 1 {name=l156 lab=vdd_drv}
C {sym/nfet.sym} 1820 1160 0 0 {name=NN20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1130 0 1 {name=l157 lab=tail_c4}
C {lab_pin.sym} 1800 1160 0 0 {name=l158 lab=tail_c3}
C {lab_pin.sym} 1840 1190 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1840 1160 0 1 {name=l160 lab=vss}
C {sym/pfet.sym} 0 1320 0 0 {name=NP21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1290 0 1 {name=l161 lab=tail_c5}
C {lab_pin.sym} -20 1320 0 0 {name=l162 lab=tail_c4}
C {lab_pin.sym} 20 1350 0 1 {name=l163 lab=vdd_drv}
C {lab_pin.sym} 20 1320 0 1 {name=l164 lab=vdd_drv}
C {sym/nfet.sym} 260 1320 0 0 {name=NN21 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1290 0 1 {name=l165 lab=tail_c5}
C {lab_pin.sym} 240 1320 0 0 {name=l166 lab=tail_c4}
C {lab_pin.sym} 280 1350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 280 1320 0 1 {name=l168 lab=vss}
C {sym/pfet.sym} 520 1320 0 0 {name=NP22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1290 0 1 {name=l169 lab=tail_c6}
C {lab_pin.sym} 500 1320 0 0 {name=l170 lab=tail_c5}
C {lab_pin.sym} 540 1350 0 1 {name=l171 lab=vdd_drv}
C {lab_pin.sym} 540 1320 0 1 {name=l172 lab=vdd_drv}
C {sym/nfet.sym} 780 1320 0 0 {name=NN22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1290 0 1 {name=l173 lab=tail_c6}
C {lab_pin.sym} 760 1320 0 0 {name=l174 lab=tail_c5}
C {lab_pin.sym} 800 1350 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l176 lab=vss}
C {sym/pfet.sym} 1040 1320 0 0 {name=NP23 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1290 0 1 {name=l177 lab=tail_c7}
C {lab_pin.sym} 1020 1320 0 0 {name=l178 lab=tail_c6}
C {lab_pin.sym} 1060 1350 0 1 {name=l179 lab=vdd_drv}
C {lab_pin.sym} 1060 1320 0 1 {name=l180 lab=vdd_drv}
C {sym/nfet.sym} 1300 1320 0 0 {name=NN23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1290 0 1 {name=l181 lab=tail_c7}
C {lab_pin.sym} 1280 1320 0 0 {name=l182 lab=tail_c6}
C {lab_pin.sym} 1320 1350 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1320 1320 0 1 {name=l184 lab=vss}
C {sym/pfet.sym} 1560 1320 0 0 {name=NP24 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1290 0 1 {name=l185 lab=tail_c8}
C {lab_pin.sym} 1540 1320 0 0 {name=l186 lab=tail_c7}
C {lab_pin.sym} 1580 1350 0 1 {name=l187 lab=vdd_drv}
C {lab_pin.sym} 1580 1320 0 1 {name=l188 lab=vdd_drv}
C {sym/nfet.sym} 1820 1320 0 0 {name=NN24 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1290 0 1 {name=l189 lab=tail_c8}
C {lab_pin.sym} 1800 1320 0 0 {name=l190 lab=tail_c7}
C {lab_pin.sym} 1840 1350 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1840 1320 0 1 {name=l192 lab=vss}
C {sym/pfet.sym} 0 1480 0 0 {name=NP25 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1450 0 1 {name=l193 lab=tail_c9}
C {lab_pin.sym} -20 1480 0 0 {name=l194 lab=tail_c8}
C {lab_pin.sym} 20 1510 0 1 {name=l195 lab=vdd_drv}
C {lab_pin.sym} 20 1480 0 1 {name=l196 lab=vdd_drv}
C {sym/nfet.sym} 260 1480 0 0 {name=NN25 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1450 0 1 {name=l197 lab=tail_c9}
C {lab_pin.sym} 240 1480 0 0 {name=l198 lab=tail_c8}
C {lab_pin.sym} 280 1510 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 280 1480 0 1 {name=l200 lab=vss}
C {sym/pfet.sym} 520 1480 0 0 {name=NP26 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1450 0 1 {name=l201 lab=tail_c10}
C {lab_pin.sym} 500 1480 0 0 {name=l202 lab=tail_c9}
C {lab_pin.sym} 540 1510 0 1 {name=l203 lab=vdd_drv}
C {lab_pin.sym} 540 1480 0 1 {name=l204 lab=vdd_drv}
C {sym/nfet.sym} 780 1480 0 0 {name=NN26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1450 0 1 {name=l205 lab=tail_c10}
C {lab_pin.sym} 760 1480 0 0 {name=l206 lab=tail_c9}
C {lab_pin.sym} 800 1510 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 800 1480 0 1 {name=l208 lab=vss}
T {window gate: each window opens and closes on the rising edge of its own phase} -100 1580 0 0 0.2 0.2 {}
T {so the even (ck4) and odd (ck4_b) windows pass through identical edges and devices} -100 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1730 0 0 {name=NP27 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1700 0 1 {name=l209 lab=open_e_b}
C {lab_pin.sym} -20 1730 0 0 {name=l210 lab=lead_t2}
C {lab_pin.sym} 20 1760 0 1 {name=l211 lab=vdd_drv}
C {lab_pin.sym} 20 1730 0 1 {name=l212 lab=vdd_drv}
C {sym/pfet.sym} 260 1730 0 0 {name=NP28 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 1700 0 1 {name=l213 lab=open_e_b}
C {lab_pin.sym} 240 1730 0 0 {name=l214 lab=tail_t10}
C {lab_pin.sym} 280 1760 0 1 {name=l215 lab=vdd_drv}
C {lab_pin.sym} 280 1730 0 1 {name=l216 lab=vdd_drv}
C {sym/nfet.sym} 520 1730 0 0 {name=NN27 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1700 0 1 {name=l217 lab=open_e_b}
C {lab_pin.sym} 500 1730 0 0 {name=l218 lab=lead_t2}
C {lab_pin.sym} 540 1760 0 1 {name=l219 lab=stack_e}
C {lab_pin.sym} 540 1730 0 1 {name=l220 lab=vss}
C {sym/nfet.sym} 780 1730 0 0 {name=NN28 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1700 0 1 {name=l221 lab=stack_e}
C {lab_pin.sym} 760 1730 0 0 {name=l222 lab=tail_t10}
C {lab_pin.sym} 800 1760 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 800 1730 0 1 {name=l224 lab=vss}
C {sym/pfet.sym} 1040 1730 0 0 {name=NP29 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1700 0 1 {name=l225 lab=open_o_b}
C {lab_pin.sym} 1020 1730 0 0 {name=l226 lab=lead_c2}
C {lab_pin.sym} 1060 1760 0 1 {name=l227 lab=vdd_drv}
C {lab_pin.sym} 1060 1730 0 1 {name=l228 lab=vdd_drv}
C {sym/pfet.sym} 1300 1730 0 0 {name=NP30 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1700 0 1 {name=l229 lab=open_o_b}
C {lab_pin.sym} 1280 1730 0 0 {name=l230 lab=tail_c10}
C {lab_pin.sym} 1320 1760 0 1 {name=l231 lab=vdd_drv}
C {lab_pin.sym} 1320 1730 0 1 {name=l232 lab=vdd_drv}
C {sym/nfet.sym} 1560 1730 0 0 {name=NN29 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1700 0 1 {name=l233 lab=open_o_b}
C {lab_pin.sym} 1540 1730 0 0 {name=l234 lab=lead_c2}
C {lab_pin.sym} 1580 1760 0 1 {name=l235 lab=stack_o}
C {lab_pin.sym} 1580 1730 0 1 {name=l236 lab=vss}
C {sym/nfet.sym} 1820 1730 0 0 {name=NN30 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1840 1700 0 1 {name=l237 lab=stack_o}
C {lab_pin.sym} 1800 1730 0 0 {name=l238 lab=tail_c10}
C {lab_pin.sym} 1840 1760 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1840 1730 0 1 {name=l240 lab=vss}
T {nfin=2 NANDs: the taps keep the load of the earlier gate} -100 1800 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1890 0 0 {name=NP31 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1860 0 1 {name=l241 lab=win}
C {lab_pin.sym} -20 1890 0 0 {name=l242 lab=open_e_b}
C {lab_pin.sym} 20 1920 0 1 {name=l243 lab=vdd_drv}
C {lab_pin.sym} 20 1890 0 1 {name=l244 lab=vdd_drv}
C {sym/pfet.sym} 260 1890 0 0 {name=NP32 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 1860 0 1 {name=l245 lab=win}
C {lab_pin.sym} 240 1890 0 0 {name=l246 lab=open_o_b}
C {lab_pin.sym} 280 1920 0 1 {name=l247 lab=vdd_drv}
C {lab_pin.sym} 280 1890 0 1 {name=l248 lab=vdd_drv}
C {sym/nfet.sym} 520 1890 0 0 {name=NN31 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 1860 0 1 {name=l249 lab=win}
C {lab_pin.sym} 500 1890 0 0 {name=l250 lab=open_e_b}
C {lab_pin.sym} 540 1920 0 1 {name=l251 lab=stack_w1}
C {lab_pin.sym} 540 1890 0 1 {name=l252 lab=vss}
C {sym/nfet.sym} 780 1890 0 0 {name=NN32 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 1860 0 1 {name=l253 lab=stack_w1}
C {lab_pin.sym} 760 1890 0 0 {name=l254 lab=open_o_b}
C {lab_pin.sym} 800 1920 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 800 1890 0 1 {name=l256 lab=vss}
C {sym/nfet.sym} 1040 1890 0 0 {name=NN33 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 1860 0 1 {name=l257 lab=win}
C {lab_pin.sym} 1020 1890 0 0 {name=l258 lab=open_o_b}
C {lab_pin.sym} 1060 1920 0 1 {name=l259 lab=stack_w2}
C {lab_pin.sym} 1060 1890 0 1 {name=l260 lab=vss}
C {sym/nfet.sym} 1300 1890 0 0 {name=NN34 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1320 1860 0 1 {name=l261 lab=stack_w2}
C {lab_pin.sym} 1280 1890 0 0 {name=l262 lab=open_e_b}
C {lab_pin.sym} 1320 1920 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1320 1890 0 1 {name=l264 lab=vss}
T {win driver: nfin=4 pull-up for the bridge gates, two nfin=3 stacks in opposite order, so either window closes through the same devices} -100 1960 0 0 0.2 0.2 {}
T {wire loads} -100 2050 0 0 0.2 0.2 {}
C {capa.sym} 0 2130 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 2100 0 0 {name=l265 lab=lead_t1}
C {lab_pin.sym} 0 2160 0 0 {name=l266 lab=vss}
C {capa.sym} 120 2130 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 120 2100 0 0 {name=l267 lab=lead_t2}
C {lab_pin.sym} 120 2160 0 0 {name=l268 lab=vss}
C {capa.sym} 240 2130 0 0 {name=Cw3 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 240 2100 0 0 {name=l269 lab=lead_t3}
C {lab_pin.sym} 240 2160 0 0 {name=l270 lab=vss}
C {capa.sym} 360 2130 0 0 {name=Cw4 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 360 2100 0 0 {name=l271 lab=tail_t1}
C {lab_pin.sym} 360 2160 0 0 {name=l272 lab=vss}
C {capa.sym} 480 2130 0 0 {name=Cw5 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 480 2100 0 0 {name=l273 lab=tail_t2}
C {lab_pin.sym} 480 2160 0 0 {name=l274 lab=vss}
C {capa.sym} 600 2130 0 0 {name=Cw6 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 2100 0 0 {name=l275 lab=tail_t3}
C {lab_pin.sym} 600 2160 0 0 {name=l276 lab=vss}
C {capa.sym} 720 2130 0 0 {name=Cw7 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 720 2100 0 0 {name=l277 lab=tail_t4}
C {lab_pin.sym} 720 2160 0 0 {name=l278 lab=vss}
C {capa.sym} 840 2130 0 0 {name=Cw8 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 840 2100 0 0 {name=l279 lab=tail_t5}
C {lab_pin.sym} 840 2160 0 0 {name=l280 lab=vss}
C {capa.sym} 960 2130 0 0 {name=Cw9 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 960 2100 0 0 {name=l281 lab=tail_t6}
C {lab_pin.sym} 960 2160 0 0 {name=l282 lab=vss}
C {capa.sym} 1080 2130 0 0 {name=Cw10 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1080 2100 0 0 {name=l283 lab=tail_t7}
C {lab_pin.sym} 1080 2160 0 0 {name=l284 lab=vss}
C {capa.sym} 1200 2130 0 0 {name=Cw11 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1200 2100 0 0 {name=l285 lab=tail_t8}
C {lab_pin.sym} 1200 2160 0 0 {name=l286 lab=vss}
C {capa.sym} 1320 2130 0 0 {name=Cw12 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1320 2100 0 0 {name=l287 lab=tail_t9}
C {lab_pin.sym} 1320 2160 0 0 {name=l288 lab=vss}
C {capa.sym} 1440 2130 0 0 {name=Cw13 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1440 2100 0 0 {name=l289 lab=tail_t10}
C {lab_pin.sym} 1440 2160 0 0 {name=l290 lab=vss}
C {capa.sym} 1560 2130 0 0 {name=Cw14 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1560 2100 0 0 {name=l291 lab=lead_c1}
C {lab_pin.sym} 1560 2160 0 0 {name=l292 lab=vss}
C {capa.sym} 1680 2130 0 0 {name=Cw15 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1680 2100 0 0 {name=l293 lab=lead_c2}
C {lab_pin.sym} 1680 2160 0 0 {name=l294 lab=vss}
C {capa.sym} 1800 2130 0 0 {name=Cw16 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1800 2100 0 0 {name=l295 lab=lead_c3}
C {lab_pin.sym} 1800 2160 0 0 {name=l296 lab=vss}
C {capa.sym} 0 2270 0 0 {name=Cw17 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 2240 0 0 {name=l297 lab=tail_c1}
C {lab_pin.sym} 0 2300 0 0 {name=l298 lab=vss}
C {capa.sym} 120 2270 0 0 {name=Cw18 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 120 2240 0 0 {name=l299 lab=tail_c2}
C {lab_pin.sym} 120 2300 0 0 {name=l300 lab=vss}
C {capa.sym} 240 2270 0 0 {name=Cw19 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 240 2240 0 0 {name=l301 lab=tail_c3}
C {lab_pin.sym} 240 2300 0 0 {name=l302 lab=vss}
C {capa.sym} 360 2270 0 0 {name=Cw20 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 360 2240 0 0 {name=l303 lab=tail_c4}
C {lab_pin.sym} 360 2300 0 0 {name=l304 lab=vss}
C {capa.sym} 480 2270 0 0 {name=Cw21 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 480 2240 0 0 {name=l305 lab=tail_c5}
C {lab_pin.sym} 480 2300 0 0 {name=l306 lab=vss}
C {capa.sym} 600 2270 0 0 {name=Cw22 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 2240 0 0 {name=l307 lab=tail_c6}
C {lab_pin.sym} 600 2300 0 0 {name=l308 lab=vss}
C {capa.sym} 720 2270 0 0 {name=Cw23 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 720 2240 0 0 {name=l309 lab=tail_c7}
C {lab_pin.sym} 720 2300 0 0 {name=l310 lab=vss}
C {capa.sym} 840 2270 0 0 {name=Cw24 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 840 2240 0 0 {name=l311 lab=tail_c8}
C {lab_pin.sym} 840 2300 0 0 {name=l312 lab=vss}
C {capa.sym} 960 2270 0 0 {name=Cw25 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 960 2240 0 0 {name=l313 lab=tail_c9}
C {lab_pin.sym} 960 2300 0 0 {name=l314 lab=vss}
C {capa.sym} 1080 2270 0 0 {name=Cw26 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1080 2240 0 0 {name=l315 lab=tail_c10}
C {lab_pin.sym} 1080 2300 0 0 {name=l316 lab=vss}
C {capa.sym} 1200 2270 0 0 {name=Cw27 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1200 2240 0 0 {name=l317 lab=open_e_b}
C {lab_pin.sym} 1200 2300 0 0 {name=l318 lab=vss}
C {capa.sym} 1320 2270 0 0 {name=Cw28 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1320 2240 0 0 {name=l319 lab=open_o_b}
C {lab_pin.sym} 1320 2300 0 0 {name=l320 lab=vss}
C {capa.sym} 1440 2270 0 0 {name=Cw29 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1440 2240 0 0 {name=l321 lab=stack_e}
C {lab_pin.sym} 1440 2300 0 0 {name=l322 lab=vss}
C {capa.sym} 1560 2270 0 0 {name=Cw30 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1560 2240 0 0 {name=l323 lab=stack_o}
C {lab_pin.sym} 1560 2300 0 0 {name=l324 lab=vss}
C {capa.sym} 1680 2270 0 0 {name=Cw31 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1680 2240 0 0 {name=l325 lab=stack_w1}
C {lab_pin.sym} 1680 2300 0 0 {name=l326 lab=vss}
C {capa.sym} 1800 2270 0 0 {name=Cw32 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 1800 2240 0 0 {name=l327 lab=stack_w2}
C {lab_pin.sym} 1800 2300 0 0 {name=l328 lab=vss}
