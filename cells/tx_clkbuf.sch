v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_clkbuf: 4 GHz clock phase splitter} -400 -400 0 0 0.6 0.6 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ck4_in}
C {opin.sym} -400 -270 0 0 {name=p2 lab=ck4}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ck4_b}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vdd_txck}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {input inverter, light load on the 1k source} -100 -60 0 0 0.2 0.2 {}
T {pull-up nfin=4 over pull-down nfin=3, with the nfin=5 ck4_b pull-up: ck4 and ck4_b rise within 1 ps of half a period apart from tt to the slow and fast corners} -100 -35 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 90 0 0 {name=NP1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 60 0 1 {name=l1 lab=ck_a}
C {lab_pin.sym} -20 90 0 0 {name=l2 lab=ck4_in}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vdd_txck}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vdd_txck}
C {sym/nfet.sym} 260 90 0 0 {name=NN1 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 280 60 0 1 {name=l5 lab=ck_a}
C {lab_pin.sym} 240 90 0 0 {name=l6 lab=ck4_in}
C {lab_pin.sym} 280 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 90 0 1 {name=l8 lab=vss}
T {phase split, inverter against pass gate} -100 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 340 0 0 {name=NP2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=ck_x_b}
C {lab_pin.sym} -20 340 0 0 {name=l10 lab=ck_a}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd_txck}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vdd_txck}
C {sym/nfet.sym} 260 340 0 0 {name=NN2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 310 0 1 {name=l13 lab=ck_x_b}
C {lab_pin.sym} 240 340 0 0 {name=l14 lab=ck_a}
C {lab_pin.sym} 280 370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 340 0 1 {name=l16 lab=vss}
C {sym/nfet.sym} 520 340 0 0 {name=NN3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 310 0 1 {name=l17 lab=ck_x}
C {lab_pin.sym} 500 340 0 0 {name=l18 lab=vdd_txck}
C {lab_pin.sym} 540 370 0 1 {name=l19 lab=ck_a}
C {lab_pin.sym} 540 340 0 1 {name=l20 lab=vss}
C {sym/pfet.sym} 780 340 0 0 {name=NP3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 310 0 1 {name=l21 lab=ck_x}
C {lab_pin.sym} 760 340 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 800 370 0 1 {name=l23 lab=ck_a}
C {lab_pin.sym} 800 340 0 1 {name=l24 lab=vdd_txck}
T {cross-coupled nfin=1 pair aligns the two phases} -100 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 590 0 0 {name=NP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 560 0 1 {name=l25 lab=ck_x_b}
C {lab_pin.sym} -20 590 0 0 {name=l26 lab=ck_x}
C {lab_pin.sym} 20 620 0 1 {name=l27 lab=vdd_txck}
C {lab_pin.sym} 20 590 0 1 {name=l28 lab=vdd_txck}
C {sym/nfet.sym} 260 590 0 0 {name=NN4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 560 0 1 {name=l29 lab=ck_x_b}
C {lab_pin.sym} 240 590 0 0 {name=l30 lab=ck_x}
C {lab_pin.sym} 280 620 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 590 0 1 {name=l32 lab=vss}
C {sym/pfet.sym} 520 590 0 0 {name=NP5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 560 0 1 {name=l33 lab=ck_x}
C {lab_pin.sym} 500 590 0 0 {name=l34 lab=ck_x_b}
C {lab_pin.sym} 540 620 0 1 {name=l35 lab=vdd_txck}
C {lab_pin.sym} 540 590 0 1 {name=l36 lab=vdd_txck}
C {sym/nfet.sym} 780 590 0 0 {name=NN5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 560 0 1 {name=l37 lab=ck_x}
C {lab_pin.sym} 760 590 0 0 {name=l38 lab=ck_x_b}
C {lab_pin.sym} 800 620 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 590 0 1 {name=l40 lab=vss}
T {output inverters nfin=6 for about 10 fF of ck4 loads} -100 690 0 0 0.2 0.2 {}
T {ck4_b pull-up nfin=5: ck4_b carries no clock bridge, so a lighter pull-up rises with ck4} -100 715 0 0 0.15 0.15 {}
T {The two windows of pulse_gen open on the rising edges of ck4 and ck4_b, so these two edges set their spacing.} -100 735 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 840 0 0 {name=NP6 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=ck4}
C {lab_pin.sym} -20 840 0 0 {name=l42 lab=ck_x}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=vdd_txck}
C {lab_pin.sym} 20 840 0 1 {name=l44 lab=vdd_txck}
C {sym/nfet.sym} 260 840 0 0 {name=NN6 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 280 810 0 1 {name=l45 lab=ck4}
C {lab_pin.sym} 240 840 0 0 {name=l46 lab=ck_x}
C {lab_pin.sym} 280 870 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 280 840 0 1 {name=l48 lab=vss}
C {sym/pfet.sym} 520 840 0 0 {name=NP7 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 540 810 0 1 {name=l49 lab=ck4_b}
C {lab_pin.sym} 500 840 0 0 {name=l50 lab=ck_x_b}
C {lab_pin.sym} 540 870 0 1 {name=l51 lab=vdd_txck}
C {lab_pin.sym} 540 840 0 1 {name=l52 lab=vdd_txck}
C {sym/nfet.sym} 780 840 0 0 {name=NN7 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 800 810 0 1 {name=l53 lab=ck4_b}
C {lab_pin.sym} 760 840 0 0 {name=l54 lab=ck_x_b}
C {lab_pin.sym} 800 870 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 840 0 1 {name=l56 lab=vss}
T {wire loads} -100 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1080 0 0 {name=Cw1 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l57 lab=ck_a}
C {lab_pin.sym} 0 1110 0 0 {name=l58 lab=vss}
C {capa.sym} 120 1080 0 0 {name=Cw2 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 120 1050 0 0 {name=l59 lab=ck_x_b}
C {lab_pin.sym} 120 1110 0 0 {name=l60 lab=vss}
C {capa.sym} 240 1080 0 0 {name=Cw3 value="'0.15f*cscale'" m=1}
C {lab_pin.sym} 240 1050 0 0 {name=l61 lab=ck_x}
C {lab_pin.sym} 240 1110 0 0 {name=l62 lab=vss}
