v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier with trim pair} -400 -700 0 0 0.4 0.4 {}
T {nfin=2/2: precharge, restores all four nodes well inside the 125 ps low phase} -600 -520 0 0 0.2 0.2 {}
T {nfin=3/4: regeneration, loaded only by the buffers} -200 -500 0 0 0.2 0.2 {}
T {two inverters a side: the SR latch load changes with its state and gave a history offset of 5 to 10 mV} -500 -900 0 0 0.2 0.2 {}
T {nfin=6: input pair, 17 mV sigma pair offset for 0.1 to 0.4 fF on the coil} -200 60 0 0 0.2 0.2 {}
T {nfin=2: trim pair, gates tp and tn, slvt against the lvt input pair so the trim gain rises at the slow corners} -500 100 0 0 0.2 0.2 {}
T {nfin=8: tail, resolves 5 mV in under 30 ps at 0.665 V} 40 260 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -340 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -280 0 0 {name=p3 lab=ck}
C {ipin.sym} -700 -220 0 0 {name=p4 lab=tp}
C {ipin.sym} -700 -160 0 0 {name=p5 lab=tn}
C {opin.sym} -700 -100 0 0 {name=p6 lab=outp}
C {opin.sym} -700 -40 0 0 {name=p7 lab=outn}
C {iopin.sym} -700 20 0 0 {name=p8 lab=vdd_rx}
C {iopin.sym} -700 80 0 0 {name=p9 lab=vss}
C {sym/pfet.sym} -400 -400 0 0 {name=NPRE1 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -380 -430 0 0 {name=l1 lab=latch_n}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=ck}
C {lab_pin.sym} -380 -370 0 0 {name=l3 lab=vdd_rx}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=vdd_rx}
C {sym/pfet.sym} 400 -400 0 0 {name=NPRE2 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=latch_p}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=vdd_rx}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd_rx}
C {sym/pfet.sym} -600 -200 0 0 {name=NPRE3 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -580 -230 0 0 {name=l9 lab=drain_p}
C {lab_pin.sym} -620 -200 0 0 {name=l10 lab=ck}
C {lab_pin.sym} -580 -170 0 0 {name=l11 lab=vdd_rx}
C {lab_pin.sym} -580 -200 0 0 {name=l12 lab=vdd_rx}
C {sym/pfet.sym} 600 -200 0 0 {name=NPRE4 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=drain_n}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=vdd_rx}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=vdd_rx}
C {sym/pfet.sym} -200 -400 0 0 {name=NLP1 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} -180 -430 0 0 {name=l17 lab=latch_n}
C {lab_pin.sym} -220 -400 0 0 {name=l18 lab=latch_p}
C {lab_pin.sym} -180 -370 0 0 {name=l19 lab=vdd_rx}
C {lab_pin.sym} -180 -400 0 0 {name=l20 lab=vdd_rx}
C {sym/pfet.sym} 200 -400 0 0 {name=NLP2 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 220 -430 0 0 {name=l21 lab=latch_p}
C {lab_pin.sym} 180 -400 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} 220 -370 0 0 {name=l23 lab=vdd_rx}
C {lab_pin.sym} 220 -400 0 0 {name=l24 lab=vdd_rx}
C {sym/nfet.sym} -200 -200 0 0 {name=NLN1 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -180 -230 0 0 {name=l25 lab=latch_n}
C {lab_pin.sym} -220 -200 0 0 {name=l26 lab=latch_p}
C {lab_pin.sym} -180 -170 0 0 {name=l27 lab=drain_p}
C {lab_pin.sym} -180 -200 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 200 -200 0 0 {name=NLN2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 220 -230 0 0 {name=l29 lab=latch_p}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=latch_n}
C {lab_pin.sym} 220 -170 0 0 {name=l31 lab=drain_n}
C {lab_pin.sym} 220 -200 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} -400 -800 0 0 {name=NBN1P model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -380 -830 0 0 {name=l33 lab=buffer_n}
C {lab_pin.sym} -420 -800 0 0 {name=l34 lab=latch_n}
C {lab_pin.sym} -380 -770 0 0 {name=l35 lab=vdd_rx}
C {lab_pin.sym} -380 -800 0 0 {name=l36 lab=vdd_rx}
C {sym/nfet.sym} -400 -680 0 0 {name=NBN1N model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -380 -710 0 0 {name=l37 lab=buffer_n}
C {lab_pin.sym} -420 -680 0 0 {name=l38 lab=latch_n}
C {lab_pin.sym} -380 -650 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -380 -680 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} -200 -800 0 0 {name=NBN2P model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -180 -830 0 0 {name=l41 lab=outn}
C {lab_pin.sym} -220 -800 0 0 {name=l42 lab=buffer_n}
C {lab_pin.sym} -180 -770 0 0 {name=l43 lab=vdd_rx}
C {lab_pin.sym} -180 -800 0 0 {name=l44 lab=vdd_rx}
C {sym/nfet.sym} -200 -680 0 0 {name=NBN2N model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -180 -710 0 0 {name=l45 lab=outn}
C {lab_pin.sym} -220 -680 0 0 {name=l46 lab=buffer_n}
C {lab_pin.sym} -180 -650 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -180 -680 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 200 -800 0 0 {name=NBP1P model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 220 -830 0 0 {name=l49 lab=buffer_p}
C {lab_pin.sym} 180 -800 0 0 {name=l50 lab=latch_p}
C {lab_pin.sym} 220 -770 0 0 {name=l51 lab=vdd_rx}
C {lab_pin.sym} 220 -800 0 0 {name=l52 lab=vdd_rx}
C {sym/nfet.sym} 200 -680 0 0 {name=NBP1N model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 220 -710 0 0 {name=l53 lab=buffer_p}
C {lab_pin.sym} 180 -680 0 0 {name=l54 lab=latch_p}
C {lab_pin.sym} 220 -650 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 -680 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 400 -800 0 0 {name=NBP2P model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 420 -830 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 380 -800 0 0 {name=l58 lab=buffer_p}
C {lab_pin.sym} 420 -770 0 0 {name=l59 lab=vdd_rx}
C {lab_pin.sym} 420 -800 0 0 {name=l60 lab=vdd_rx}
C {sym/nfet.sym} 400 -680 0 0 {name=NBP2N model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 420 -710 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 380 -680 0 0 {name=l62 lab=buffer_p}
C {lab_pin.sym} 420 -650 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 -680 0 0 {name=l64 lab=vss}
C {sym/nfet.sym} -200 0 0 0 {name=NIN1 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} -180 -30 0 0 {name=l65 lab=drain_p}
C {lab_pin.sym} -220 0 0 0 {name=l66 lab=inp}
C {lab_pin.sym} -180 30 0 0 {name=l67 lab=tail}
C {lab_pin.sym} -180 0 0 0 {name=l68 lab=vss}
C {sym/nfet.sym} 200 0 0 0 {name=NIN2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 220 -30 0 0 {name=l69 lab=drain_n}
C {lab_pin.sym} 180 0 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l72 lab=vss}
C {sym/nfet.sym} -400 0 0 0 {name=NTR1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -380 -30 0 0 {name=l73 lab=drain_p}
C {lab_pin.sym} -420 0 0 0 {name=l74 lab=tp}
C {lab_pin.sym} -380 30 0 0 {name=l75 lab=tail}
C {lab_pin.sym} -380 0 0 0 {name=l76 lab=vss}
C {sym/nfet.sym} 400 0 0 0 {name=NTR2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l77 lab=drain_n}
C {lab_pin.sym} 380 0 0 0 {name=l78 lab=tn}
C {lab_pin.sym} 420 30 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l80 lab=vss}
C {sym/nfet.sym} 0 200 0 0 {name=NTAIL model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l81 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l84 lab=vss}
C {capa.sym} -600 400 0 0 {name=Cw1 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -600 370 0 0 {name=l85 lab=buffer_n}
C {lab_pin.sym} -600 430 0 0 {name=l86 lab=vss}
C {capa.sym} -520 400 0 0 {name=Cw2 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -520 370 0 0 {name=l87 lab=buffer_p}
C {lab_pin.sym} -520 430 0 0 {name=l88 lab=vss}
C {capa.sym} -440 400 0 0 {name=Cw3 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -440 370 0 0 {name=l89 lab=drain_n}
C {lab_pin.sym} -440 430 0 0 {name=l90 lab=vss}
C {capa.sym} -360 400 0 0 {name=Cw4 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -360 370 0 0 {name=l91 lab=drain_p}
C {lab_pin.sym} -360 430 0 0 {name=l92 lab=vss}
C {capa.sym} -280 400 0 0 {name=Cw5 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -280 370 0 0 {name=l93 lab=latch_n}
C {lab_pin.sym} -280 430 0 0 {name=l94 lab=vss}
C {capa.sym} -200 400 0 0 {name=Cw6 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -200 370 0 0 {name=l95 lab=latch_p}
C {lab_pin.sym} -200 430 0 0 {name=l96 lab=vss}
C {capa.sym} -120 400 0 0 {name=Cw7 value="'0.15f*cscale*wire_sa'" m=1}
C {lab_pin.sym} -120 370 0 0 {name=l97 lab=tail}
C {lab_pin.sym} -120 430 0 0 {name=l98 lab=vss}
