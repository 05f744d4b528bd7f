v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcnt_latch: one latch of the enable retiming flip-flop} 0 -400 0 0 0.4 0.4 {}
T {qb follows the inverse of d while g is high and holds while g is low. L = 0.15 throughout.} 0 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 360 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 30 0 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -80 -160 0 0 {name=p4 lab=g}
C {devices/ipin.sym} -80 -120 0 0 {name=p5 lab=gb}
C {devices/opin.sym} 380 -200 3 0 {name=p6 lab=qb}
N 0 -240 580 -240 {lab=vdd}
N 0 360 580 360 {lab=vss}

T {input gate
on while g is high} 20 -140 0 0 0.2 0.2 {}
T {M1 0.42} 140 -44 0 0 0.2 0.2 {}
T {M2 0.42} 140 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -40 1 0 {name=M1 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 40 3 0 {name=M2 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 30 0 70 0 {lab=d}
N 70 -20 70 0 {lab=d}
N 70 0 70 20 {lab=d}
N 130 -20 130 0 {lab=x}
N 130 0 130 20 {lab=x}
N 100 -60 100 -80 {lab=g}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l1 sig_type=std_logic lab=g}
N 100 60 100 80 {lab=gb}
C {devices/lab_pin.sym} 100 80 0 1 {name=l2 sig_type=std_logic lab=gb}
N 130 0 180 0 {lab=x}
N 180 0 260 0 {lab=x}

T {inverter} 320 -90 0 0 0.2 0.2 {}
T {M3 0.84} 306 -154 0 0 0.2 0.2 {}
T {M4 0.42} 306 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -140 0 0 {name=M3 hide_texts=true L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 120 0 0 {name=M4 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -170 300 -240 {lab=vdd}
N 300 150 300 360 {lab=vss}
N 300 -110 300 -40 {lab=qb}
N 300 -40 300 90 {lab=qb}
N 260 -140 260 0 {lab=x}
N 260 0 260 120 {lab=x}
N 300 -40 380 -40 {lab=qb}
N 380 -40 440 -40 {lab=qb}
N 380 -40 380 -200 {lab=qb}

T {keeper, weak} 500 -90 0 0 0.2 0.2 {}
T {M5 0.42} 486 -154 0 0 0.2 0.2 {}
T {M6 0.42} 486 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -140 0 0 {name=M5 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 120 0 0 {name=M6 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -170 480 -240 {lab=vdd}
N 480 150 480 360 {lab=vss}
N 480 -110 480 20 {lab=xf}
N 480 20 480 90 {lab=xf}
N 440 -140 440 -40 {lab=qb}
N 440 -40 440 120 {lab=qb}
N 480 20 540 20 {lab=xf}
N 540 20 540 240 {lab=xf}

T {keeper gate
on while g is low} 40 300 0 0 0.2 0.2 {}
T {M8 0.42} 116 194 0 0 0.2 0.2 {}
T {M7 0.42} 116 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 210 200 1 0 {name=M8 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 210 280 3 0 {name=M7 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 0 180 220 {lab=x}
N 180 220 180 260 {lab=x}
N 240 220 240 240 {lab=xf}
N 240 240 240 260 {lab=xf}
N 240 240 540 240 {lab=xf}
N 210 180 210 160 {lab=g}
C {devices/lab_pin.sym} 210 160 0 1 {name=l3 sig_type=std_logic lab=g}
N 210 300 210 320 {lab=gb}
C {devices/lab_pin.sym} 210 320 0 1 {name=l4 sig_type=std_logic lab=gb}
