v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {no_such_cell.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=a}
C {opin.sym} 100 -100 0 0 {name=p2 lab=y}
