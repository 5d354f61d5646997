v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=4.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vvdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=en}
C {opin.sym} -200 -240 0 0 {name=p2 lab=vvdd}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vss}
T {header: NMOS header of the gated ring (paper 001)} -200 -420 0 0 0.4 0.4 {}
T {source follower: the ring runs at VDD - Vtn when en=1 and floats to 0 when en=0} -200 120 0 0 0.25 0.25 {}
