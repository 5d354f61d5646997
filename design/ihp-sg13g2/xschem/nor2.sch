v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.18u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2
l=0.18u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 -30 0 1 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=b}
C {opin.sym} -200 -280 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p5 lab=vss}
T {nor2: C driver} -200 -460 0 0 0.4 0.4 {}
T {series PMOS wide: the C line sources the inverting stage pull-up current through them;} -200 120 0 0 0.25 0.25 {}
T {NMOS minimum: it only holds C low (and its gates sit at VDD when idle)} -200 150 0 0 0.25 0.25 {}
