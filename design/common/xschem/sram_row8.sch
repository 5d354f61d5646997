v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sram6t.sym} 0 0 0 0 {name=x[7:0]}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=wl}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=bl[7:0]}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=blb[7:0]}
C {lab_pin.sym} 80 -40 0 1 {name=l4 lab=q[7:0]}
C {lab_pin.sym} 80 -20 0 1 {name=l5 lab=qb[7:0]}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p1 lab=wl}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=bl[7:0]}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=blb[7:0]}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=q[7:0]}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=qb[7:0]}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=vss}
T {sram_row8: one word line of eight sram6t cells; cell k sits on column k (bl[k], blb[k])} -400 -500 0 0 0.4 0.4 {}
