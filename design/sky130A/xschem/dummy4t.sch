v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1.05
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
C {lab_pin.sym} -20 0 0 0 {name=l_M10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l_M11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l_M12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_M13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
W=1.05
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
C {lab_pin.sym} 240 0 0 0 {name=l_M20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -30 0 1 {name=l_M21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l_M22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l_M23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3
W=0.53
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
C {lab_pin.sym} 500 0 0 0 {name=l_M30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -30 0 1 {name=l_M31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 30 0 1 {name=l_M32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l_M33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4
W=0.53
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
C {lab_pin.sym} 760 0 0 0 {name=l_M40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -30 0 1 {name=l_M41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 30 0 1 {name=l_M42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l_M43 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
T {dummy4t: the 4T stage's four devices as row-end dummies, every terminal on its rail} -200 -340 0 0 0.4 0.4 {}
T {M1, M2: stage PMOS size, gate/drain/source/bulk on vdd (off); M3, M4: stage NMOS size, all on vss (off)} -200 120 0 0 0.25 0.25 {}
T {real devices in layout and schematic alike: they give the outermost ring cells the same neighbours as inner ones} -200 150 0 0 0.25 0.25 {}
