v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=0.42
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
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2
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
C {lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
W=0.42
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
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M4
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
C {lab_pin.sym} 380 160 0 0 {name=l13 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 130 0 1 {name=l14 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 160 0 0 {name=M5
W=0.42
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
C {lab_pin.sym} -320 160 0 0 {name=l17 sig_type=std_logic lab=wl}
C {lab_pin.sym} -280 130 0 1 {name=l18 sig_type=std_logic lab=bl}
C {lab_pin.sym} -280 190 0 1 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} -280 160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {ipin.sym} -500 -240 0 0 {name=p1 lab=wl}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=bl}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=blb}
C {iopin.sym} -500 -360 0 0 {name=p4 lab=q}
C {iopin.sym} -500 -400 0 0 {name=p5 lab=qb}
C {iopin.sym} -500 -440 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -480 0 0 {name=p7 lab=vss}
T {lab7 test case: a 6T cell with its pass gate M6 missing (the grader must refuse it by name)} -500 -620 0 0 0.4 0.4 {}
T {SKY130: PU 0.42/0.15, PD 0.84/0.15, PG 0.42/0.15 (W/L in um)} -500 -560 0 0 0.25 0.25 {}
T {M1/M3 pull-up (PU), M2/M4 pull-down (PD), M5/M6 pass-gate (PG, gate = wl)} -500 320 0 0 0.25 0.25 {}
T {beta = (W/L)PD / (W/L)PG = 2 (read stability); gamma = (W/L)PU / (W/L)PG = 1.0 (writability)} -500 350 0 0 0.25 0.25 {}
T {q and qb are pins so that benches can force and observe the storage nodes; an array leaves them local} -500 380 0 0 0.25 0.25 {}
