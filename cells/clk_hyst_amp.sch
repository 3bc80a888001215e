v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_hyst_amp: hysteretic clock comparator} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ck_out}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd_rxck}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {AC coupling, so any coil common mode works} -60 -280 0 0 0.2 0.2 {}
C {capa.sym} 0 -200 0 0 {name=Ccp value="'30f*cscale'" m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=gp}
C {capa.sym} 0 -100 0 0 {name=Ccn value="'30f*cscale'" m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 -70 0 0 {name=l4 lab=gn}
C {res.sym} 0 0 0 0 {name=Rbp value="'20k*rscale'" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=vb}
C {res.sym} 0 100 0 0 {name=Rbn value="'20k*rscale'" m=1}
C {lab_pin.sym} 0 70 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 0 130 0 0 {name=l8 lab=vb}
T {gate dividers: hysteresis above the ringing with the lower cross ratio} -60 220 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cgp value="'28f*cscale'" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l107 lab=gp}
C {lab_pin.sym} 0 330 0 0 {name=l108 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cgn value="'28f*cscale'" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l109 lab=gn}
C {lab_pin.sym} 0 430 0 0 {name=l110 lab=vss}
T {input bias at 0.6 vdd keeps the tail saturated} 440 -280 0 0 0.2 0.2 {}
C {res.sym} 500 -200 0 0 {name=Rtop value="'40k*rscale'" m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l9 lab=vdd_rxck}
C {lab_pin.sym} 500 -170 0 0 {name=l10 lab=vb}
C {res.sym} 500 -100 0 0 {name=Rbot value="'60k*rscale'" m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 500 -70 0 0 {name=l12 lab=vss}
C {capa.sym} 500 0 0 0 {name=Cvb value="'50f*cscale'" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=vss}
C {res.sym} 500 100 0 0 {name=Rref value="'10k*rscale'" m=1}
T {Rref 10k: about 27 uA at tt, 20 uA at ss_hot and 37 uA at ff_cold; it drops only 0.27 V, so the current follows supply and rscale} 560 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 70 0 0 {name=l15 lab=vdd_rxck}
C {lab_pin.sym} 500 130 0 0 {name=l16 lab=vbn}
C {sym/nfet.sym} 500 200 0 0 {name=Nref model=nmos_lvt nfin=2 l=20n}
T {Nref nfin=2: diode at 0.43 V, mirrored 1:16 into the input tail (350 uA at tt) and 1:4 into the second stage (66 uA)} 560 190 0 0 0.15 0.15 {}
T {the input tail sits at 0.15 V, so it gives 13 times the reference rather than 16} 560 215 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 170 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 520 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l20 lab=vss}
T {input pair nfin=128 at twice the current keeps the tail headroom} 940 -280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 -200 0 0 {name=Nin1 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=o1n}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 1000 -100 0 0 {name=Nin2 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 1020 -130 0 0 {name=l25 lab=o1p}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 1020 -70 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1020 -100 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 1000 0 0 0 {name=Ntail model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1020 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vss}
T {diode loads nfin=24: their offset sets the threshold spread; cross pair 4x diode} 1440 -280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 -200 0 0 {name=Nld1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1520 -230 0 0 {name=l33 lab=o1n}
C {lab_pin.sym} 1480 -200 0 0 {name=l34 lab=o1n}
C {lab_pin.sym} 1520 -170 0 0 {name=l35 lab=vdd_rxck}
C {lab_pin.sym} 1520 -200 0 0 {name=l36 lab=vdd_rxck}
C {sym/pfet.sym} 1500 -100 0 0 {name=Nld2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1520 -130 0 0 {name=l37 lab=o1p}
C {lab_pin.sym} 1480 -100 0 0 {name=l38 lab=o1p}
C {lab_pin.sym} 1520 -70 0 0 {name=l39 lab=vdd_rxck}
C {lab_pin.sym} 1520 -100 0 0 {name=l40 lab=vdd_rxck}
C {sym/pfet.sym} 1500 0 0 0 {name=Nlx1 model=pmos_lvt nfin=96 l=20n}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=o1n}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=o1p}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=vdd_rxck}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vdd_rxck}
C {sym/pfet.sym} 1500 100 0 0 {name=Nlx2 model=pmos_lvt nfin=96 l=20n}
C {lab_pin.sym} 1520 70 0 0 {name=l45 lab=o1p}
C {lab_pin.sym} 1480 100 0 0 {name=l46 lab=o1n}
C {lab_pin.sym} 1520 130 0 0 {name=l47 lab=vdd_rxck}
C {lab_pin.sym} 1520 100 0 0 {name=l48 lab=vdd_rxck}
T {second stage to rail-to-rail, pair nfin=8 and mirror nfin=4 against offset} 1940 -280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 -200 0 0 {name=Ns1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 2020 -230 0 0 {name=l49 lab=m2}
C {lab_pin.sym} 1980 -200 0 0 {name=l50 lab=o1p}
C {lab_pin.sym} 2020 -170 0 0 {name=l51 lab=tail2}
C {lab_pin.sym} 2020 -200 0 0 {name=l52 lab=vss}
C {sym/nfet.sym} 2000 -100 0 0 {name=Ns2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 2020 -130 0 0 {name=l53 lab=o2}
C {lab_pin.sym} 1980 -100 0 0 {name=l54 lab=o1n}
C {lab_pin.sym} 2020 -70 0 0 {name=l55 lab=tail2}
C {lab_pin.sym} 2020 -100 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 2000 0 0 0 {name=Ntail2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=tail2}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 2000 100 0 0 {name=Nm1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2020 70 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 1980 100 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 2020 130 0 0 {name=l63 lab=vdd_rxck}
C {lab_pin.sym} 2020 100 0 0 {name=l64 lab=vdd_rxck}
C {sym/pfet.sym} 2000 200 0 0 {name=Nm2 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 1980 200 0 0 {name=l66 lab=m2}
C {lab_pin.sym} 2020 230 0 0 {name=l67 lab=vdd_rxck}
C {lab_pin.sym} 2020 200 0 0 {name=l68 lab=vdd_rxck}
T {output buffer, nfin=4 drives the delay line} 2440 -280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2500 -200 0 0 {name=NIb1p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -230 0 0 {name=l69 lab=o3}
C {lab_pin.sym} 2480 -200 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 2520 -170 0 0 {name=l71 lab=vdd_rxck}
C {lab_pin.sym} 2520 -200 0 0 {name=l72 lab=vdd_rxck}
C {sym/nfet.sym} 2500 -100 0 0 {name=NIb1n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -130 0 0 {name=l73 lab=o3}
C {lab_pin.sym} 2480 -100 0 0 {name=l74 lab=o2}
C {lab_pin.sym} 2520 -70 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2520 -100 0 0 {name=l76 lab=vss}
C {sym/pfet.sym} 2500 0 0 0 {name=NIb2p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2520 -30 0 0 {name=l77 lab=ck_out}
C {lab_pin.sym} 2480 0 0 0 {name=l78 lab=o3}
C {lab_pin.sym} 2520 30 0 0 {name=l79 lab=vdd_rxck}
C {lab_pin.sym} 2520 0 0 0 {name=l80 lab=vdd_rxck}
C {sym/nfet.sym} 2500 100 0 0 {name=NIb2n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2520 70 0 0 {name=l81 lab=ck_out}
C {lab_pin.sym} 2480 100 0 0 {name=l82 lab=o3}
C {lab_pin.sym} 2520 130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l84 lab=vss}
T {duty-cycle loop: ck_out and o3 averaged over about 0.5 ns} 2940 -280 0 0 0.2 0.2 {}
C {res.sym} 3000 -200 0 0 {name=Rdh value="'50k*rscale'" m=1}
C {lab_pin.sym} 3000 -230 0 0 {name=l111 lab=ck_out}
C {lab_pin.sym} 3000 -170 0 0 {name=l112 lab=duty_hi}
C {capa.sym} 3000 -100 0 0 {name=Cdh value="'10f*cscale'" m=1}
C {lab_pin.sym} 3000 -130 0 0 {name=l113 lab=duty_hi}
C {lab_pin.sym} 3000 -70 0 0 {name=l114 lab=vss}
C {res.sym} 3000 0 0 0 {name=Rdl value="'50k*rscale'" m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l115 lab=o3}
C {lab_pin.sym} 3000 30 0 0 {name=l116 lab=duty_lo}
C {capa.sym} 3000 100 0 0 {name=Cdl value="'10f*cscale'" m=1}
C {lab_pin.sym} 3000 70 0 0 {name=l117 lab=duty_lo}
C {lab_pin.sym} 3000 130 0 0 {name=l118 lab=vss}
T {Rdh, Rdl 50k with Cdh, Cdl 10f: 0.5 ns, so the filters settle from the rails within 3 ns at ss, with about 45 mV of ripple either way} 3060 -150 0 0 0.15 0.15 {}
T {trim pair: ck_out high too long pulls gp down, low too long pulls gn down, through Rbp or Rbn} 3440 -280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3500 -200 0 0 {name=Ntp model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3520 -230 0 0 {name=l119 lab=gp}
C {lab_pin.sym} 3480 -200 0 0 {name=l120 lab=duty_hi}
C {lab_pin.sym} 3520 -170 0 0 {name=l121 lab=trim_tail}
C {lab_pin.sym} 3520 -200 0 0 {name=l122 lab=vss}
C {sym/nfet.sym} 3500 -100 0 0 {name=Ntn model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3520 -130 0 0 {name=l123 lab=gn}
C {lab_pin.sym} 3480 -100 0 0 {name=l124 lab=duty_lo}
C {lab_pin.sym} 3520 -70 0 0 {name=l125 lab=trim_tail}
C {lab_pin.sym} 3520 -100 0 0 {name=l126 lab=vss}
C {res.sym} 3500 0 0 0 {name=Rtt value="'300k*rscale'" m=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l127 lab=trim_tail}
C {lab_pin.sym} 3500 30 0 0 {name=l128 lab=vss}
T {Rtt 300k: about 1.2 uA with the output stuck, which moves the gates 24 mV apart at tt, too little to flip a quiet input} 3560 -10 0 0 0.15 0.15 {}
T {Ntp, Ntn slvt nfin=8: they conduct with their gates at vdd/2, and at 8 fins their offset moves the duty target by about 2 ps} 3560 -60 0 0 0.15 0.15 {}
T {wire loads} -400 1120 0 0 0.2 0.2 {}
C {capa.sym} -400 1200 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -400 1170 0 0 {name=l85 lab=gp}
C {lab_pin.sym} -400 1230 0 0 {name=l86 lab=vss}
C {capa.sym} -300 1200 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -300 1170 0 0 {name=l87 lab=gn}
C {lab_pin.sym} -300 1230 0 0 {name=l88 lab=vss}
C {capa.sym} -200 1200 0 0 {name=Cw3 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -200 1170 0 0 {name=l89 lab=vb}
C {lab_pin.sym} -200 1230 0 0 {name=l90 lab=vss}
C {capa.sym} -100 1200 0 0 {name=Cw4 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -100 1170 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} -100 1230 0 0 {name=l92 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw5 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l93 lab=o1n}
C {lab_pin.sym} 0 1230 0 0 {name=l94 lab=vss}
C {capa.sym} 100 1200 0 0 {name=Cw6 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 100 1230 0 0 {name=l96 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Cw7 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l97 lab=o1p}
C {lab_pin.sym} 200 1230 0 0 {name=l98 lab=vss}
C {capa.sym} 300 1200 0 0 {name=Cw8 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l99 lab=m2}
C {lab_pin.sym} 300 1230 0 0 {name=l100 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cw9 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l101 lab=tail2}
C {lab_pin.sym} 400 1230 0 0 {name=l102 lab=vss}
C {capa.sym} 500 1200 0 0 {name=Cw10 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l103 lab=o2}
C {lab_pin.sym} 500 1230 0 0 {name=l104 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw11 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l105 lab=o3}
C {lab_pin.sym} 600 1230 0 0 {name=l106 lab=vss}
C {capa.sym} 700 1200 0 0 {name=Cw12 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l129 lab=duty_hi}
C {lab_pin.sym} 700 1230 0 0 {name=l130 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cw13 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l131 lab=duty_lo}
C {lab_pin.sym} 800 1230 0 0 {name=l132 lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cw14 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l133 lab=trim_tail}
C {lab_pin.sym} 900 1230 0 0 {name=l134 lab=vss}
