v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ring_gated.sym} 0 0 0 0 {name=xa}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=en}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=outa}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l5 lab=vss}
C {ring_gated.sym} 400 0 0 0 {name=xb}
C {lab_pin.sym} 320 -20 0 0 {name=l6 lab=en}
C {lab_pin.sym} 480 -20 0 1 {name=l8 lab=outb}
C {lab_pin.sym} 480 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 20 0 1 {name=l10 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=en}
C {opin.sym} -300 -180 0 0 {name=p3 lab=outa}
C {opin.sym} -300 -220 0 0 {name=p4 lab=outb}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
T {pair_gated: comparison RO pair of two ring_gated (response = ring A faster)} -300 -400 0 0 0.4 0.4 {}
T {each ring has its own NMOS header (paper 001): nothing of one ring loads the other; no challenge: each response bit comes from another pair} -300 700 0 0 0.25 0.25 {}
T {the response bit is 1 when ring A (outa) oscillates faster than ring B (outb)} -300 730 0 0 0.25 0.25 {}
