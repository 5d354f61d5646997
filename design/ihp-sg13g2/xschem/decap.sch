v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
T {decap: on-chip decoupling of the PUF rail (Lab 5), NMOS capacitor of kit devices} -200 -420 0 0 0.4 0.4 {}
T {gate on vdd, drain/source/body on vss: inverted channel; 24 x 5 um x 2 um = 240 um2} -200 120 0 0 0.25 0.25 {}
T {L = 2 um keeps the channel resistance low (RC of a finger about 10 ps)} -200 150 0 0 0.25 0.25 {}
