v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND set-reset latch} -400 -700 0 0 0.4 0.4 {}
T {nfin=2/2: drives the deserialiser input and 1 fF of wire} -300 -420 0 0 0.2 0.2 {}
T {slvt: the latch adds the least delay between the decision and the capture at 0.665 V} -300 -395 0 0 0.15 0.15 {}
T {series NMOS nfin=2, equal to the PMOS: the second output falls through the two-high stack once the first has risen} -300 -355 0 0 0.15 0.15 {}
T {q and q_n must carry equal loads, because an unequal latch load gives the amplifier a history offset} -300 -335 0 0 0.15 0.15 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=s_n}
C {ipin.sym} -700 -340 0 0 {name=p2 lab=r_n}
C {opin.sym} -700 -280 0 0 {name=p3 lab=q}
C {opin.sym} -700 -220 0 0 {name=p4 lab=q_n}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=vdd_rx}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
C {sym/pfet.sym} -300 -300 0 0 {name=NSPA model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=q}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=s_n}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=vdd_rx}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vdd_rx}
C {sym/pfet.sym} -180 -300 0 0 {name=NSPB model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -160 -330 0 0 {name=l5 lab=q}
C {lab_pin.sym} -200 -300 0 0 {name=l6 lab=q_n}
C {lab_pin.sym} -160 -270 0 0 {name=l7 lab=vdd_rx}
C {lab_pin.sym} -160 -300 0 0 {name=l8 lab=vdd_rx}
C {sym/nfet.sym} -300 -180 0 0 {name=NSNA model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -280 -210 0 0 {name=l9 lab=q}
C {lab_pin.sym} -320 -180 0 0 {name=l10 lab=s_n}
C {lab_pin.sym} -280 -150 0 0 {name=l11 lab=set_mid}
C {lab_pin.sym} -280 -180 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} -300 -60 0 0 {name=NSNB model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -280 -90 0 0 {name=l13 lab=set_mid}
C {lab_pin.sym} -320 -60 0 0 {name=l14 lab=q_n}
C {lab_pin.sym} -280 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -60 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 100 -300 0 0 {name=NRPA model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 120 -330 0 0 {name=l17 lab=q_n}
C {lab_pin.sym} 80 -300 0 0 {name=l18 lab=r_n}
C {lab_pin.sym} 120 -270 0 0 {name=l19 lab=vdd_rx}
C {lab_pin.sym} 120 -300 0 0 {name=l20 lab=vdd_rx}
C {sym/pfet.sym} 220 -300 0 0 {name=NRPB model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 240 -330 0 0 {name=l21 lab=q_n}
C {lab_pin.sym} 200 -300 0 0 {name=l22 lab=q}
C {lab_pin.sym} 240 -270 0 0 {name=l23 lab=vdd_rx}
C {lab_pin.sym} 240 -300 0 0 {name=l24 lab=vdd_rx}
C {sym/nfet.sym} 100 -180 0 0 {name=NRNA model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 120 -210 0 0 {name=l25 lab=q_n}
C {lab_pin.sym} 80 -180 0 0 {name=l26 lab=r_n}
C {lab_pin.sym} 120 -150 0 0 {name=l27 lab=reset_mid}
C {lab_pin.sym} 120 -180 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 100 -60 0 0 {name=NRNB model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 120 -90 0 0 {name=l29 lab=reset_mid}
C {lab_pin.sym} 80 -60 0 0 {name=l30 lab=q}
C {lab_pin.sym} 120 -30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 -60 0 0 {name=l32 lab=vss}
C {capa.sym} -600 200 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -600 170 0 0 {name=l33 lab=reset_mid}
C {lab_pin.sym} -600 230 0 0 {name=l34 lab=vss}
C {capa.sym} -520 200 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} -520 170 0 0 {name=l35 lab=set_mid}
C {lab_pin.sym} -520 230 0 0 {name=l36 lab=vss}
