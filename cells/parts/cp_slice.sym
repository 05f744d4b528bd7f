v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 -100 80 -80 80 {}
L 4 -100 110 -80 110 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=icp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=up dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=upb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=dn dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=dnb dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=vctrl dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=dmy dir=inout}
T {@symname} -45 -40 0 0 0.3 0.3 {}
T {@name  weight=@weight} -45 -5 0 0 0.22 0.22 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {icp} -75 -97 0 0 0.2 0.2 {}
T {vbp} -75 -67 0 0 0.2 0.2 {}
T {vbn} -75 -37 0 0 0.2 0.2 {}
T {up} -75 13 0 0 0.2 0.2 {}
T {upb} -75 43 0 0 0.2 0.2 {}
T {dn} -75 73 0 0 0.2 0.2 {}
T {dnb} -75 103 0 0 0.2 0.2 {}
T {vctrl} 75 -37 0 1 0.2 0.2 {}
T {dmy} 75 23 0 1 0.2 0.2 {}
