v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 -30 0 1 {name=l14 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=b}
C {opin.sym} -200 -280 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p5 lab=vss}
T {nand2: enable gate} -200 -460 0 0 0.4 0.4 {}
T {loop gate n[0] = en AND n[25] (with inv xai), and the conventional ring's enable: series NMOS at twice the inverter's, so it pulls down like one} -200 120 0 0 0.25 0.25 {}
