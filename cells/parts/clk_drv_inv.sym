v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp mp=@mp wn=@wn mn=@mn"
template="name=x1 wp='5.2' mp='1' wn='2' mn='1'"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 20 0 {}
L 4 -30 30 20 0 {}
A 4 25 0 5 180 360 {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 0 -60 0 -12 {}
L 4 0 12 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 8 -45 0 0 0.2 0.2 {}
T {p @wp x@mp} 8 18 0 0 0.15 0.15 {}
T {n @wn x@mn} 8 32 0 0 0.15 0.15 {}
