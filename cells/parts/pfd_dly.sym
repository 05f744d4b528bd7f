v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 -60 0 -30 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
A 4 35 0 5 0 360 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {@name} -25 -55 0 0 0.2 0.2 {}
T {@symname} -25 35 0 0 0.15 0.15 {}
