v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_drv inverter: wp and wn are the unit widths, mp and mn the units in parallel} -200 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -160 2 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 160 2 0 {name=p4 lab=vss}
N -200 -160 0 -160 {lab=vdd}
N 0 -160 0 -90 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -20 -60 0 0 {name=Mp L=0.15 W=wp nf=1 mult=mp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -60 0 -90 {lab=vdd}
N 0 -30 0 0 {lab=out}
N 0 0 0 30 {lab=out}
N 0 0 200 0 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=Mn L=0.15 W=wn nf=1 mult=mn ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 60 0 90 {lab=vss}
N 0 90 0 160 {lab=vss}
N -200 160 0 160 {lab=vss}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -200 0 -40 0 {lab=in}
