v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_dly: one inverter of the ref delay line} 40 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 400 0 0 0 {name=p4 lab=out}
T {MP W=0.84 L=0.3
MN W=0.42 L=0.3
long and narrow, so slow} 280 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MP L=0.3 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 200 0 0 {name=l2 sig_type=std_logic lab=vss}
N 200 -200 240 -200 {lab=vdd}
N 220 -110 220 -200 {lab=vdd}
N 220 -80 240 -80 {lab=vdd}
N 240 -80 240 -200 {lab=vdd}
N 60 0 180 0 {lab=in}
N 180 -80 180 60 {lab=in}
N 220 -50 220 30 {lab=out}
N 220 0 400 0 {lab=out}
N 220 90 220 200 {lab=vss}
N 220 60 240 60 {lab=vss}
N 240 60 240 200 {lab=vss}
N 200 200 240 200 {lab=vss}
