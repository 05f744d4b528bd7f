v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 -40 30 {}
L 4 -40 -30 20 0 {}
L 4 -40 30 20 0 {}
A 4 25 0 5 0 360 {}
L 4 30 0 60 0 {}
L 4 -60 0 -40 0 {}
L 4 0 -50 0 -10 {}
L 4 0 10 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {@name} 25 -35 0 0 0.2 0.2 {}
