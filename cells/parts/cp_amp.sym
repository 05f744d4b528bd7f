v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale"
template="name=x1 scale=1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -46 {}
L 4 0 46 0 100 {}
L 4 -40 -120 -40 -69 {}
L 4 -40 69 -40 120 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vbp dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=vbt dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {+} -55 -52 0 0 0.3 0.3 {}
T {-} -55 28 0 0 0.3 0.3 {}
T {@name  scale=@scale} 20 -70 0 0 0.25 0.25 {}
T {@symname} -20 -8 0 0 0.2 0.2 {}
T {vbp} -35 -115 0 0 0.18 0.18 {}
T {vbt} -35 100 0 0 0.18 0.18 {}
T {vdd} 5 -95 0 0 0.18 0.18 {}
T {vss} 5 80 0 0 0.18 0.18 {}
