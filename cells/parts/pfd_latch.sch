v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_latch: static latch, transparent while g is high} 100 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 100 -420 0 0 {name=p4 lab=g}
C {devices/ipin.sym} 100 -380 0 0 {name=p5 lab=gb}
C {devices/opin.sym} 1450 -280 0 0 {name=p6 lab=q}

T {MPI W=1.3 L=0.15
MNI W=0.65 L=0.15
input gate, open while g is high} 200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -90 3 0 {name=MPI L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 90 1 0 {name=MNI L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l1 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 300 40 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 200 0 0 {name=l4 sig_type=std_logic lab=vss}
N 100 0 220 0 {lab=d}
N 270 -110 220 -110 {lab=d}
N 270 110 220 110 {lab=d}
N 220 -110 220 110 {lab=d}
N 330 -110 380 -110 {lab=m}
N 330 110 380 110 {lab=m}
N 380 -110 380 110 {lab=m}
N 300 -70 300 -40 {lab=gb}
N 300 70 300 40 {lab=g}
N 300 -110 300 -200 {lab=vdd}
N 300 110 300 200 {lab=vss}
N 380 0 580 0 {lab=m}

T {MPQ W=1.3 L=0.15
MNQ W=0.65 L=0.15
stores m and drives q} 560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MPQ L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNQ L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l6 sig_type=std_logic lab=vss}
N 600 -200 640 -200 {lab=vdd}
N 620 -110 620 -200 {lab=vdd}
N 620 -80 640 -80 {lab=vdd}
N 640 -80 640 -200 {lab=vdd}
N 580 -80 580 60 {lab=m}
N 620 -50 620 30 {lab=q}
N 620 90 620 200 {lab=vss}
N 620 60 640 60 {lab=vss}
N 640 60 640 200 {lab=vss}
N 600 200 640 200 {lab=vss}
N 620 0 880 0 {lab=q}
N 750 0 750 -280 {lab=q}
N 750 -280 1450 -280 {lab=q}

T {MPK W=0.42 L=0.3
MNK W=0.42 L=0.3
keeper, weak} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MPK L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MNK L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 200 0 0 {name=l8 sig_type=std_logic lab=vss}
N 900 -200 940 -200 {lab=vdd}
N 920 -110 920 -200 {lab=vdd}
N 920 -80 940 -80 {lab=vdd}
N 940 -80 940 -200 {lab=vdd}
N 880 -80 880 60 {lab=q}
N 920 -50 920 30 {lab=k}
N 920 90 920 200 {lab=vss}
N 920 60 940 60 {lab=vss}
N 940 60 940 200 {lab=vss}
N 900 200 940 200 {lab=vss}
N 920 0 1120 0 {lab=k}

T {MPF W=0.42 L=0.15
MNF W=0.42 L=0.15
keeper gate, closed while g is high} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -90 3 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 90 1 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l10 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l12 sig_type=std_logic lab=vss}
N 1170 -110 1120 -110 {lab=k}
N 1170 110 1120 110 {lab=k}
N 1120 -110 1120 110 {lab=k}
N 1230 -110 1280 -110 {lab=m}
N 1230 110 1280 110 {lab=m}
N 1280 -110 1280 110 {lab=m}
N 1200 -70 1200 -40 {lab=g}
N 1200 70 1200 40 {lab=gb}
N 1200 -110 1200 -200 {lab=vdd}
N 1200 110 1200 200 {lab=vss}
N 1280 0 1340 0 {lab=m}
N 1340 0 1340 300 {lab=m}
N 1340 300 480 300 {lab=m}
N 480 300 480 0 {lab=m}
