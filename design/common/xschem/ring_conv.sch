v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nand2.sym} 0 0 0 0 {name=xa}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=en}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=n[24]}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=n[0]}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l5 lab=vss}
C {inv.sym} 400 0 0 0 {name=xi[23:0]}
C {lab_pin.sym} 320 -20 0 0 {name=l6 lab=n[23:0]}
C {lab_pin.sym} 480 -20 0 1 {name=l7 lab=n[24:1]}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 480 20 0 1 {name=l9 lab=vss}
C {inv.sym} 800 0 0 0 {name=xbuf}
C {lab_pin.sym} 720 -20 0 0 {name=l10 lab=n[24]}
C {lab_pin.sym} 880 -20 0 1 {name=l11 lab=out}
C {lab_pin.sym} 880 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 880 20 0 1 {name=l13 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=en}
C {opin.sym} -300 -140 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=vss}
T {ring_conv: conventional 25-stage ring (NAND enable + 24 inverters)} -300 -320 0 0 0.4 0.4 {}
T {25 inverting stages: the NAND and 24 inverters; idle: en=0, nodes alternate 1/0 (half the PMOS stressed)} -300 700 0 0 0.25 0.25 {}
