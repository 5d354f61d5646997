v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=in}
T {en} -55 -36 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outa dir=out}
T {outa} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outb dir=out}
T {outb} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
T {vdd} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {vss} 55 24 0 1 0.15 0.15 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
