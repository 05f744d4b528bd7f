v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=c dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=yb dir=out}
B 5 77.5 27.5 82.5 32.5 {name=y dir=out}
T {a} -55 -47 0 0 0.2 0.2 {}
T {b} -55 -7 0 0 0.2 0.2 {}
T {c} -55 33 0 0 0.2 0.2 {}
T {yb} 55 -37 0 1 0.2 0.2 {}
T {y} 55 23 0 1 0.2 0.2 {}
T {and3} -20 -20 0 0 0.25 0.25 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
