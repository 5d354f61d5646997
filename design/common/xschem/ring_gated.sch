v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {header.sym} 0 0 0 0 {name=xh}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=en}
C {lab_pin.sym} 80 -20 0 1 {name=l2 lab=vvdd}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=vss}
C {inv.sym} 400 0 0 0 {name=xi[24:0]}
C {lab_pin.sym} 320 -20 0 0 {name=l5 lab=n[24:0]}
C {lab_pin.sym} 480 -20 0 1 {name=l6 lab=n[0],n[24:1]}
C {lab_pin.sym} 480 0 0 1 {name=l7 lab=vvdd}
C {lab_pin.sym} 480 20 0 1 {name=l8 lab=vss}
C {inv.sym} 800 0 0 0 {name=xbuf}
C {lab_pin.sym} 720 -20 0 0 {name=l9 lab=n[0]}
C {lab_pin.sym} 880 -20 0 1 {name=l10 lab=out}
C {lab_pin.sym} 880 0 0 1 {name=l11 lab=vvdd}
C {lab_pin.sym} 880 20 0 1 {name=l12 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=en}
C {opin.sym} -300 -140 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=vss}
T {ring_gated: 25-inverter ring behind an NMOS header (paper 001)} -300 -320 0 0 0.4 0.4 {}
T {en=1: the ring runs from vvdd = VDD - Vtn; en=0: the header is off, vvdd and every node fall to 0. The output buffer runs from vvdd too: on VDD, its input (swinging to vvdd only) would never turn its PMOS off} -300 700 0 0 0.25 0.25 {}
