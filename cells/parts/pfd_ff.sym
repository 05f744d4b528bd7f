v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -60 -30 -50 -20 {}
L 4 -50 -20 -60 -10 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clrb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {clk} -45 -28 0 0 0.15 0.15 {}
T {clrb} -55 12 0 0 0.15 0.15 {}
T {q} 55 -28 0 1 0.15 0.15 {}
T {qb} 55 12 0 1 0.15 0.15 {}
T {D = 1} -20 -8 0 0 0.15 0.15 {}
