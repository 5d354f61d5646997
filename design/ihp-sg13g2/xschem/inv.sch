v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 -30 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -240 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vss}
T {inv: ring / logic inverter} -200 -420 0 0 0.4 0.4 {}
T {PMOS 2x NMOS width: balanced rise/fall at minimum length} -200 120 0 0 0.25 0.25 {}
