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
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=clk dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {clk} -44 44 0 1 0.15 0.15 {}
T {d} -56 -8 0 0 0.15 0.15 {}
T {q} 56 -8 0 1 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 62 -78 0 0 0.2 0.2 {}
