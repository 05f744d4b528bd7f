v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtap_inv: logic inverter of vtap} 40 -260 0 0 0.3 0.3 {}
N 40 -200 300 -200 {lab=vdd}
N 40 200 300 200 {lab=vss}
N 40 0 160 0 {lab=a}
N 160 -60 160 60 {lab=a}
N 200 -200 200 -90 {lab=vdd}
N 200 90 200 200 {lab=vss}
N 200 -30 200 30 {lab=y}
N 200 0 300 0 {lab=y}
C {devices/iopin.sym} 40 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=a}
C {devices/opin.sym} 300 0 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 60 0 1 {name=l2 sig_type=std_logic lab=vss}
T {MP 0.84/0.15, MN 0.42/0.15} 220 -160 0 0 0.2 0.2 {}
