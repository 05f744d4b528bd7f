v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtap_sel: three-input and of vtap's tap decoder, both polarities} 40 -380 0 0 0.3 0.3 {}
N 40 -300 1000 -300 {lab=vdd}
N 40 300 1000 300 {lab=vss}
N 220 -300 220 -230 {lab=vdd}
N 360 -300 360 -230 {lab=vdd}
N 500 -300 500 -230 {lab=vdd}
N 220 -170 220 -130 {lab=yb}
N 360 -170 360 -130 {lab=yb}
N 500 -170 500 -130 {lab=yb}
N 220 -130 760 -130 {lab=yb}
N 580 -130 580 -90 {lab=yb}
N 580 -30 580 30 {lab=n1}
N 580 90 580 150 {lab=n2}
N 580 210 580 300 {lab=vss}
N 440 -60 540 -60 {lab=a}
N 440 60 540 60 {lab=b}
N 440 180 540 180 {lab=c}
N 700 -130 700 -40 {lab=yb}
N 700 -40 1000 -40 {lab=yb}
N 880 -130 1000 -130 {lab=y}
C {devices/iopin.sym} 40 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 440 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 440 60 0 0 {name=p4 lab=b}
C {devices/ipin.sym} 440 180 0 0 {name=p5 lab=c}
C {devices/opin.sym} 1000 -40 0 0 {name=p6 lab=yb}
C {devices/opin.sym} 1000 -130 0 0 {name=p7 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l5 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=MN0 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MN1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 180 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {parts/vtap_inv.sym} 820 -130 0 0 {name=xinv}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 580 0 0 0 {name=w1 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 580 120 0 0 {name=w2 sig_type=std_logic lab=n2}
T {MP0-MP2 0.84/0.15
nand3 pull-ups} 60 -110 0 0 0.2 0.2 {}
T {MN0-MN2 1.26/0.15
nand3 stack,
three times the width} 660 230 0 0 0.2 0.2 {}
