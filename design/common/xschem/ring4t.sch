v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {inv.sym} 0 0 0 0 {name=xen}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=en}
C {lab_pin.sym} 80 -20 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=vss}
C {nand2.sym} 400 0 0 0 {name=xa}
C {lab_pin.sym} 320 -20 0 0 {name=l5 lab=en}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=n[25]}
C {lab_pin.sym} 480 -20 0 1 {name=l7 lab=na}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 480 20 0 1 {name=l9 lab=vss}
C {inv.sym} 800 0 0 0 {name=xai}
C {lab_pin.sym} 720 -20 0 0 {name=l10 lab=na}
C {lab_pin.sym} 880 -20 0 1 {name=l11 lab=n[0]}
C {lab_pin.sym} 880 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 880 20 0 1 {name=l13 lab=vss}
C {inv.sym} 1200 0 0 0 {name=xbuf}
C {lab_pin.sym} 1120 -20 0 0 {name=l14 lab=n[25]}
C {lab_pin.sym} 1280 -20 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1280 20 0 1 {name=l17 lab=vss}
C {stage4t.sym} 0 300 0 0 {name=xs[24:0]}
C {lab_pin.sym} -80 280 0 0 {name=l18 lab=n[24:0]}
C {lab_pin.sym} -80 300 0 0 {name=l19 lab=c[24:0]}
C {lab_pin.sym} -80 320 0 0 {name=l20 lab=cb[24:0]}
C {lab_pin.sym} 80 280 0 1 {name=l21 lab=n[25:1]}
C {lab_pin.sym} 80 300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 80 320 0 1 {name=l23 lab=vss}
C {cbdrv.sym} 400 300 0 0 {name=xdb[24:0]}
C {lab_pin.sym} 320 280 0 0 {name=l24 lab=ch[24:0]}
C {lab_pin.sym} 320 300 0 0 {name=l25 lab=en}
C {lab_pin.sym} 480 280 0 1 {name=l26 lab=cb[24:0]}
C {lab_pin.sym} 480 300 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 480 320 0 1 {name=l28 lab=vss}
C {nor2.sym} 800 300 0 0 {name=xdc[24:0]}
C {lab_pin.sym} 720 280 0 0 {name=l29 lab=cb[24:0]}
C {lab_pin.sym} 720 300 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 880 280 0 1 {name=l31 lab=c[24:0]}
C {lab_pin.sym} 880 300 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 880 320 0 1 {name=l33 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=ch[24:0]}
C {opin.sym} -300 -180 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=vss}
T {ring4t: 25-stage configurable 4T-XOR ring (paper 000, Fig. 6)} -300 -360 0 0 0.4 0.4 {}
T {loop: n[0] = en AND n[25]; stage k drives n[k+1]; challenge bit ch[k]=1 makes stage k invert} -300 700 0 0 0.25 0.25 {}
T {drivers: cb[k] = NAND(ch[k], en), c[k] = NOR(cb[k], /en): en=0 forces every stage to a buffer} -300 730 0 0 0.25 0.25 {}
T {idle (paper 000 Fig. 6c): en=0 -> n[0]=0, all stages buffers, every ring node at 0} -300 760 0 0 0.25 0.25 {}
