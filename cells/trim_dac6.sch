v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Six-bit offset trim DAC} -400 -700 0 0 0.4 0.4 {}
T {nfin=1 drivers: on-resistance stays below 2 % of the smallest leg} -500 -500 0 0 0.2 0.2 {}
T {legs of 8000k / 2^k: trim_low falls and trim_high rises by the same step per code} -500 -30 0 0 0.2 0.2 {}
T {at code 0 both nodes sit at two thirds of the supply, the same as vcm, so the trim gain is the fin ratio} -500 230 0 0 0.2 0.2 {}
T {transmission gates carry no DC current, since tp and tn only drive the trim pair gates} -500 550 0 0 0.2 0.2 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=code0}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=code1}
C {ipin.sym} -900 -480 0 0 {name=p3 lab=code2}
C {ipin.sym} -900 -420 0 0 {name=p4 lab=code3}
C {ipin.sym} -900 -360 0 0 {name=p5 lab=code4}
C {ipin.sym} -900 -300 0 0 {name=p6 lab=code5}
C {opin.sym} -900 -240 0 0 {name=p7 lab=tp}
C {opin.sym} -900 -180 0 0 {name=p8 lab=tn}
C {iopin.sym} -900 -120 0 0 {name=p9 lab=vdd_rx}
C {iopin.sym} -900 -60 0 0 {name=p10 lab=vss}
C {sym/pfet.sym} -500 -400 0 0 {name=NB0AP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -480 -430 0 0 {name=l1 lab=bit_low0}
C {lab_pin.sym} -520 -400 0 0 {name=l2 lab=code0}
C {lab_pin.sym} -480 -370 0 0 {name=l3 lab=vdd_rx}
C {lab_pin.sym} -480 -400 0 0 {name=l4 lab=vdd_rx}
C {sym/nfet.sym} -500 -280 0 0 {name=NB0AN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -480 -310 0 0 {name=l5 lab=bit_low0}
C {lab_pin.sym} -520 -280 0 0 {name=l6 lab=code0}
C {lab_pin.sym} -480 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 -280 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} -380 -400 0 0 {name=NB0BP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -360 -430 0 0 {name=l9 lab=bit_high0}
C {lab_pin.sym} -400 -400 0 0 {name=l10 lab=bit_low0}
C {lab_pin.sym} -360 -370 0 0 {name=l11 lab=vdd_rx}
C {lab_pin.sym} -360 -400 0 0 {name=l12 lab=vdd_rx}
C {sym/nfet.sym} -380 -280 0 0 {name=NB0BN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -360 -310 0 0 {name=l13 lab=bit_high0}
C {lab_pin.sym} -400 -280 0 0 {name=l14 lab=bit_low0}
C {lab_pin.sym} -360 -250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -360 -280 0 0 {name=l16 lab=vss}
C {res.sym} -500 -100 0 0 {name=RL0 value="'8000k*rscale'" m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l17 lab=bit_low0}
C {lab_pin.sym} -500 -70 0 0 {name=l18 lab=trim_low}
C {res.sym} -380 -100 0 0 {name=RH0 value="'8000k*rscale'" m=1}
C {lab_pin.sym} -380 -130 0 0 {name=l19 lab=bit_high0}
C {lab_pin.sym} -380 -70 0 0 {name=l20 lab=trim_high}
C {sym/pfet.sym} -100 -400 0 0 {name=NB1AP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -80 -430 0 0 {name=l21 lab=bit_low1}
C {lab_pin.sym} -120 -400 0 0 {name=l22 lab=code1}
C {lab_pin.sym} -80 -370 0 0 {name=l23 lab=vdd_rx}
C {lab_pin.sym} -80 -400 0 0 {name=l24 lab=vdd_rx}
C {sym/nfet.sym} -100 -280 0 0 {name=NB1AN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -80 -310 0 0 {name=l25 lab=bit_low1}
C {lab_pin.sym} -120 -280 0 0 {name=l26 lab=code1}
C {lab_pin.sym} -80 -250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -80 -280 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 20 -400 0 0 {name=NB1BP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 40 -430 0 0 {name=l29 lab=bit_high1}
C {lab_pin.sym} 0 -400 0 0 {name=l30 lab=bit_low1}
C {lab_pin.sym} 40 -370 0 0 {name=l31 lab=vdd_rx}
C {lab_pin.sym} 40 -400 0 0 {name=l32 lab=vdd_rx}
C {sym/nfet.sym} 20 -280 0 0 {name=NB1BN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 40 -310 0 0 {name=l33 lab=bit_high1}
C {lab_pin.sym} 0 -280 0 0 {name=l34 lab=bit_low1}
C {lab_pin.sym} 40 -250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 40 -280 0 0 {name=l36 lab=vss}
C {res.sym} -100 -100 0 0 {name=RL1 value="'4000k*rscale'" m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l37 lab=bit_low1}
C {lab_pin.sym} -100 -70 0 0 {name=l38 lab=trim_low}
C {res.sym} 20 -100 0 0 {name=RH1 value="'4000k*rscale'" m=1}
C {lab_pin.sym} 20 -130 0 0 {name=l39 lab=bit_high1}
C {lab_pin.sym} 20 -70 0 0 {name=l40 lab=trim_high}
C {sym/pfet.sym} 300 -400 0 0 {name=NB2AP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 320 -430 0 0 {name=l41 lab=bit_low2}
C {lab_pin.sym} 280 -400 0 0 {name=l42 lab=code2}
C {lab_pin.sym} 320 -370 0 0 {name=l43 lab=vdd_rx}
C {lab_pin.sym} 320 -400 0 0 {name=l44 lab=vdd_rx}
C {sym/nfet.sym} 300 -280 0 0 {name=NB2AN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 320 -310 0 0 {name=l45 lab=bit_low2}
C {lab_pin.sym} 280 -280 0 0 {name=l46 lab=code2}
C {lab_pin.sym} 320 -250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 -280 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 420 -400 0 0 {name=NB2BP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 440 -430 0 0 {name=l49 lab=bit_high2}
C {lab_pin.sym} 400 -400 0 0 {name=l50 lab=bit_low2}
C {lab_pin.sym} 440 -370 0 0 {name=l51 lab=vdd_rx}
C {lab_pin.sym} 440 -400 0 0 {name=l52 lab=vdd_rx}
C {sym/nfet.sym} 420 -280 0 0 {name=NB2BN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 440 -310 0 0 {name=l53 lab=bit_high2}
C {lab_pin.sym} 400 -280 0 0 {name=l54 lab=bit_low2}
C {lab_pin.sym} 440 -250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 -280 0 0 {name=l56 lab=vss}
C {res.sym} 300 -100 0 0 {name=RL2 value="'2000k*rscale'" m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l57 lab=bit_low2}
C {lab_pin.sym} 300 -70 0 0 {name=l58 lab=trim_low}
C {res.sym} 420 -100 0 0 {name=RH2 value="'2000k*rscale'" m=1}
C {lab_pin.sym} 420 -130 0 0 {name=l59 lab=bit_high2}
C {lab_pin.sym} 420 -70 0 0 {name=l60 lab=trim_high}
C {sym/pfet.sym} 700 -400 0 0 {name=NB3AP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 720 -430 0 0 {name=l61 lab=bit_low3}
C {lab_pin.sym} 680 -400 0 0 {name=l62 lab=code3}
C {lab_pin.sym} 720 -370 0 0 {name=l63 lab=vdd_rx}
C {lab_pin.sym} 720 -400 0 0 {name=l64 lab=vdd_rx}
C {sym/nfet.sym} 700 -280 0 0 {name=NB3AN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 720 -310 0 0 {name=l65 lab=bit_low3}
C {lab_pin.sym} 680 -280 0 0 {name=l66 lab=code3}
C {lab_pin.sym} 720 -250 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 720 -280 0 0 {name=l68 lab=vss}
C {sym/pfet.sym} 820 -400 0 0 {name=NB3BP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 840 -430 0 0 {name=l69 lab=bit_high3}
C {lab_pin.sym} 800 -400 0 0 {name=l70 lab=bit_low3}
C {lab_pin.sym} 840 -370 0 0 {name=l71 lab=vdd_rx}
C {lab_pin.sym} 840 -400 0 0 {name=l72 lab=vdd_rx}
C {sym/nfet.sym} 820 -280 0 0 {name=NB3BN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 840 -310 0 0 {name=l73 lab=bit_high3}
C {lab_pin.sym} 800 -280 0 0 {name=l74 lab=bit_low3}
C {lab_pin.sym} 840 -250 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 840 -280 0 0 {name=l76 lab=vss}
C {res.sym} 700 -100 0 0 {name=RL3 value="'1000k*rscale'" m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l77 lab=bit_low3}
C {lab_pin.sym} 700 -70 0 0 {name=l78 lab=trim_low}
C {res.sym} 820 -100 0 0 {name=RH3 value="'1000k*rscale'" m=1}
C {lab_pin.sym} 820 -130 0 0 {name=l79 lab=bit_high3}
C {lab_pin.sym} 820 -70 0 0 {name=l80 lab=trim_high}
C {sym/pfet.sym} 1100 -400 0 0 {name=NB4AP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1120 -430 0 0 {name=l81 lab=bit_low4}
C {lab_pin.sym} 1080 -400 0 0 {name=l82 lab=code4}
C {lab_pin.sym} 1120 -370 0 0 {name=l83 lab=vdd_rx}
C {lab_pin.sym} 1120 -400 0 0 {name=l84 lab=vdd_rx}
C {sym/nfet.sym} 1100 -280 0 0 {name=NB4AN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1120 -310 0 0 {name=l85 lab=bit_low4}
C {lab_pin.sym} 1080 -280 0 0 {name=l86 lab=code4}
C {lab_pin.sym} 1120 -250 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1120 -280 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 1220 -400 0 0 {name=NB4BP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1240 -430 0 0 {name=l89 lab=bit_high4}
C {lab_pin.sym} 1200 -400 0 0 {name=l90 lab=bit_low4}
C {lab_pin.sym} 1240 -370 0 0 {name=l91 lab=vdd_rx}
C {lab_pin.sym} 1240 -400 0 0 {name=l92 lab=vdd_rx}
C {sym/nfet.sym} 1220 -280 0 0 {name=NB4BN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1240 -310 0 0 {name=l93 lab=bit_high4}
C {lab_pin.sym} 1200 -280 0 0 {name=l94 lab=bit_low4}
C {lab_pin.sym} 1240 -250 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1240 -280 0 0 {name=l96 lab=vss}
C {res.sym} 1100 -100 0 0 {name=RL4 value="'500k*rscale'" m=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l97 lab=bit_low4}
C {lab_pin.sym} 1100 -70 0 0 {name=l98 lab=trim_low}
C {res.sym} 1220 -100 0 0 {name=RH4 value="'500k*rscale'" m=1}
C {lab_pin.sym} 1220 -130 0 0 {name=l99 lab=bit_high4}
C {lab_pin.sym} 1220 -70 0 0 {name=l100 lab=trim_high}
C {res.sym} -500 150 0 0 {name=RLTOP value="'46.42k*rscale'" m=1}
C {lab_pin.sym} -500 120 0 0 {name=l101 lab=vdd_rx}
C {lab_pin.sym} -500 180 0 0 {name=l102 lab=trim_low}
C {res.sym} -420 150 0 0 {name=RLBOT value="'78.69k*rscale'" m=1}
C {lab_pin.sym} -420 120 0 0 {name=l103 lab=trim_low}
C {lab_pin.sym} -420 180 0 0 {name=l104 lab=vss}
C {capa.sym} -340 150 0 0 {name=CL value="'20f*cscale'" m=1}
C {lab_pin.sym} -340 120 0 0 {name=l105 lab=trim_low}
C {lab_pin.sym} -340 180 0 0 {name=l106 lab=vss}
C {res.sym} -100 150 0 0 {name=RHTOP value="'39.34k*rscale'" m=1}
C {lab_pin.sym} -100 120 0 0 {name=l107 lab=vdd_rx}
C {lab_pin.sym} -100 180 0 0 {name=l108 lab=trim_high}
C {res.sym} -20 150 0 0 {name=RHBOT value="'113.21k*rscale'" m=1}
C {lab_pin.sym} -20 120 0 0 {name=l109 lab=trim_high}
C {lab_pin.sym} -20 180 0 0 {name=l110 lab=vss}
C {capa.sym} 60 150 0 0 {name=CH value="'20f*cscale'" m=1}
C {lab_pin.sym} 60 120 0 0 {name=l111 lab=trim_high}
C {lab_pin.sym} 60 180 0 0 {name=l112 lab=vss}
C {sym/pfet.sym} 500 150 0 0 {name=NSGNP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 520 120 0 0 {name=l113 lab=sign_b}
C {lab_pin.sym} 480 150 0 0 {name=l114 lab=code5}
C {lab_pin.sym} 520 180 0 0 {name=l115 lab=vdd_rx}
C {lab_pin.sym} 520 150 0 0 {name=l116 lab=vdd_rx}
C {sym/nfet.sym} 500 270 0 0 {name=NSGNN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 520 240 0 0 {name=l117 lab=sign_b}
C {lab_pin.sym} 480 270 0 0 {name=l118 lab=code5}
C {lab_pin.sym} 520 300 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 520 270 0 0 {name=l120 lab=vss}
C {sym/nfet.sym} -500 450 0 0 {name=NS0N model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -480 420 0 0 {name=l121 lab=tp}
C {lab_pin.sym} -520 450 0 0 {name=l122 lab=code5}
C {lab_pin.sym} -480 480 0 0 {name=l123 lab=trim_low}
C {lab_pin.sym} -480 450 0 0 {name=l124 lab=vss}
C {sym/pfet.sym} -380 450 0 0 {name=NS0P model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -360 420 0 0 {name=l125 lab=tp}
C {lab_pin.sym} -400 450 0 0 {name=l126 lab=sign_b}
C {lab_pin.sym} -360 480 0 0 {name=l127 lab=trim_low}
C {lab_pin.sym} -360 450 0 0 {name=l128 lab=vdd_rx}
C {sym/nfet.sym} -200 450 0 0 {name=NS1N model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -180 420 0 0 {name=l129 lab=tn}
C {lab_pin.sym} -220 450 0 0 {name=l130 lab=code5}
C {lab_pin.sym} -180 480 0 0 {name=l131 lab=trim_high}
C {lab_pin.sym} -180 450 0 0 {name=l132 lab=vss}
C {sym/pfet.sym} -80 450 0 0 {name=NS1P model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -60 420 0 0 {name=l133 lab=tn}
C {lab_pin.sym} -100 450 0 0 {name=l134 lab=sign_b}
C {lab_pin.sym} -60 480 0 0 {name=l135 lab=trim_high}
C {lab_pin.sym} -60 450 0 0 {name=l136 lab=vdd_rx}
C {sym/nfet.sym} 100 450 0 0 {name=NS2N model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 120 420 0 0 {name=l137 lab=tp}
C {lab_pin.sym} 80 450 0 0 {name=l138 lab=sign_b}
C {lab_pin.sym} 120 480 0 0 {name=l139 lab=trim_high}
C {lab_pin.sym} 120 450 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 220 450 0 0 {name=NS2P model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 240 420 0 0 {name=l141 lab=tp}
C {lab_pin.sym} 200 450 0 0 {name=l142 lab=code5}
C {lab_pin.sym} 240 480 0 0 {name=l143 lab=trim_high}
C {lab_pin.sym} 240 450 0 0 {name=l144 lab=vdd_rx}
C {sym/nfet.sym} 400 450 0 0 {name=NS3N model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 420 420 0 0 {name=l145 lab=tn}
C {lab_pin.sym} 380 450 0 0 {name=l146 lab=sign_b}
C {lab_pin.sym} 420 480 0 0 {name=l147 lab=trim_low}
C {lab_pin.sym} 420 450 0 0 {name=l148 lab=vss}
C {sym/pfet.sym} 520 450 0 0 {name=NS3P model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 540 420 0 0 {name=l149 lab=tn}
C {lab_pin.sym} 500 450 0 0 {name=l150 lab=code5}
C {lab_pin.sym} 540 480 0 0 {name=l151 lab=trim_low}
C {lab_pin.sym} 540 450 0 0 {name=l152 lab=vdd_rx}
C {capa.sym} -900 800 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -900 770 0 0 {name=l153 lab=bit_high0}
C {lab_pin.sym} -900 830 0 0 {name=l154 lab=vss}
C {capa.sym} -820 800 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -820 770 0 0 {name=l155 lab=bit_high1}
C {lab_pin.sym} -820 830 0 0 {name=l156 lab=vss}
C {capa.sym} -740 800 0 0 {name=Cw3 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -740 770 0 0 {name=l157 lab=bit_high2}
C {lab_pin.sym} -740 830 0 0 {name=l158 lab=vss}
C {capa.sym} -660 800 0 0 {name=Cw4 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -660 770 0 0 {name=l159 lab=bit_high3}
C {lab_pin.sym} -660 830 0 0 {name=l160 lab=vss}
C {capa.sym} -580 800 0 0 {name=Cw5 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -580 770 0 0 {name=l161 lab=bit_high4}
C {lab_pin.sym} -580 830 0 0 {name=l162 lab=vss}
C {capa.sym} -500 800 0 0 {name=Cw6 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -500 770 0 0 {name=l163 lab=bit_low0}
C {lab_pin.sym} -500 830 0 0 {name=l164 lab=vss}
C {capa.sym} -420 800 0 0 {name=Cw7 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -420 770 0 0 {name=l165 lab=bit_low1}
C {lab_pin.sym} -420 830 0 0 {name=l166 lab=vss}
C {capa.sym} -340 800 0 0 {name=Cw8 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -340 770 0 0 {name=l167 lab=bit_low2}
C {lab_pin.sym} -340 830 0 0 {name=l168 lab=vss}
C {capa.sym} -260 800 0 0 {name=Cw9 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -260 770 0 0 {name=l169 lab=bit_low3}
C {lab_pin.sym} -260 830 0 0 {name=l170 lab=vss}
C {capa.sym} -180 800 0 0 {name=Cw10 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -180 770 0 0 {name=l171 lab=bit_low4}
C {lab_pin.sym} -180 830 0 0 {name=l172 lab=vss}
C {capa.sym} -900 920 0 0 {name=Cw11 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -900 890 0 0 {name=l173 lab=sign_b}
C {lab_pin.sym} -900 950 0 0 {name=l174 lab=vss}
C {capa.sym} -820 920 0 0 {name=Cw12 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -820 890 0 0 {name=l175 lab=trim_high}
C {lab_pin.sym} -820 950 0 0 {name=l176 lab=vss}
C {capa.sym} -740 920 0 0 {name=Cw13 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -740 890 0 0 {name=l177 lab=trim_low}
C {lab_pin.sym} -740 950 0 0 {name=l178 lab=vss}
