v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname side=@side n=@n wswitch=@wswitch"
template="name=xb side='6.1' n='1' wswitch='15.6'"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 30 -80 30 -60 {}
L 4 30 60 30 80 {}
L 4 -80 0 -60 0 {}
L 4 -30 -80 -30 -60 {}
L 4 -30 60 -30 80 {}
B 5 27.5 -82.5 32.5 -77.5 {name=outp dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=outn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=band dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=vdd dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=vss dir=inout}
T {outp} 35 -57 0 0 0.2 0.2 {}
T {outn} 35 45 0 0 0.2 0.2 {}
T {band} -55 -7 0 0 0.2 0.2 {}
T {vdd} -25 -57 0 0 0.2 0.2 {}
T {vss} -25 45 0 0 0.2 0.2 {}
T {@name} 65 -20 0 0 0.2 0.2 {}
T {bank bit} -40 -35 0 0 0.2 0.2 {}
T {n=@n} -15 -15 0 0 0.2 0.2 {}
T {side=@side} -15 5 0 0 0.2 0.2 {}
T {W=@wswitch} -15 25 0 0 0.2 0.2 {}
