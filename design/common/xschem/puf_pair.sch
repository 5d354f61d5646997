v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ring4t.sym} 0 0 0 0 {name=xa}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=en}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=ch[24:0]}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=outa}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l5 lab=vss}
C {ring4t.sym} 400 0 0 0 {name=xb}
C {lab_pin.sym} 320 -20 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=ch[24:0]}
C {lab_pin.sym} 480 -20 0 1 {name=l8 lab=outb}
C {lab_pin.sym} 480 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 20 0 1 {name=l10 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=ch[24:0]}
C {opin.sym} -300 -180 0 0 {name=p3 lab=outa}
C {opin.sym} -300 -220 0 0 {name=p4 lab=outb}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
T {puf_pair: the RO PUF pair, two 4T rings under one challenge (response = ring A faster)} -300 -400 0 0 0.4 0.4 {}
T {each ring has its own enable gate and C/C-bar drivers: nothing of one ring loads the other} -300 700 0 0 0.25 0.25 {}
T {the response bit is 1 when ring A (outa) oscillates faster than ring B (outb)} -300 730 0 0 0.25 0.25 {}
C {dummy4t.sym} 0 300 0 0 {name=xdum_al}
C {lab_pin.sym} 80 280 0 1 {name=ld0 lab=vdd}
C {lab_pin.sym} 80 320 0 1 {name=ld1 lab=vss}
C {dummy4t.sym} 0 420 0 0 {name=xdum_ar}
C {lab_pin.sym} 80 400 0 1 {name=ld2 lab=vdd}
C {lab_pin.sym} 80 440 0 1 {name=ld3 lab=vss}
C {dummy4t.sym} 400 300 0 0 {name=xdum_bl}
C {lab_pin.sym} 480 280 0 1 {name=ld4 lab=vdd}
C {lab_pin.sym} 480 320 0 1 {name=ld5 lab=vss}
C {dummy4t.sym} 400 420 0 0 {name=xdum_br}
C {lab_pin.sym} 480 400 0 1 {name=ld6 lab=vdd}
C {lab_pin.sym} 480 440 0 1 {name=ld7 lab=vss}
T {row-end dummies of the layout (Lab 6), two per ring, all terminals on the rails: real devices in both views, no electrical function} -300 760 0 0 0.25 0.25 {}
