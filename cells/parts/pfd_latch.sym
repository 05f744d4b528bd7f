v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 70 0 90 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=g dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=gb dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
T {@symname} -45 15 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {d} -55 -48 0 0 0.15 0.15 {}
T {g} -55 -8 0 0 0.15 0.15 {}
T {gb} -55 32 0 0 0.15 0.15 {}
T {q} 55 -48 0 1 0.15 0.15 {}
