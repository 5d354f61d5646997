* schematic of a test inverter (sky130A device lines)
.subckt inv in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XM2 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
