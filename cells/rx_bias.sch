v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receive coil bias and damping} -400 -700 0 0 0.4 0.4 {}
T {500 a side: damps the receive coil's self-resonance, the load the coil solver assumes} -400 -300 0 0 0.2 0.2 {}
T {vcm at two thirds of the supply keeps the input pair well above threshold at 0.665 V} 100 -300 0 0 0.2 0.2 {}
T {200f: holds vcm against the amplifiers' common-mode kick} 300 100 0 0 0.2 0.2 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=coil_p}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=coil_n}
C {iopin.sym} -700 -280 0 0 {name=p3 lab=vcm}
C {iopin.sym} -700 -220 0 0 {name=p4 lab=vdd_rx}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=vss}
C {res.sym} -300 -200 0 0 {name=RDP value="'500*rscale'" m=1}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=coil_p}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=vcm}
C {res.sym} -100 -200 0 0 {name=RDN value="'500*rscale'" m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l3 lab=coil_n}
C {lab_pin.sym} -100 -170 0 0 {name=l4 lab=vcm}
C {res.sym} 200 -200 0 0 {name=RTOP value="'10k*rscale'" m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=vdd_rx}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=vcm}
C {res.sym} 200 0 0 0 {name=RBOT value="'20k*rscale'" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=vss}
C {capa.sym} 400 0 0 0 {name=CDEC value="'200f*cscale'" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
