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
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=q dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {vdd} 5 -48 0 0 0.15 0.15 {}
T {vss} 5 35 0 0 0.15 0.15 {}
T {q} -55 -8 0 0 0.15 0.15 {}
T {out} 55 -28 0 1 0.15 0.15 {}
T {outb} 55 12 0 1 0.15 0.15 {}
