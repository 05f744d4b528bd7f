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
L 4 40 60 40 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ck dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ckb dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=clr dir=in}
B 5 37.5 77.5 42.5 82.5 {name=clrb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {ckb} -56 -28 0 0 0.15 0.15 {}
T {ck} -56 12 0 0 0.15 0.15 {}
T {clr} -44 44 0 1 0.15 0.15 {}
T {clrb} 36 44 0 1 0.15 0.15 {}
T {q} 56 -28 0 1 0.15 0.15 {}
T {qb} 56 12 0 1 0.15 0.15 {}
T {@symname} 0 -12 0 0 0.2 0.2 {hcenter=true}
T {@name} 62 -78 0 0 0.2 0.2 {}
