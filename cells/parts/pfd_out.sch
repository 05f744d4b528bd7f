v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_out: output stage of one detector flip-flop, the pump's pin and its complement} 40 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 0 0 0 {name=p3 lab=q}
C {devices/opin.sym} 1200 0 0 0 {name=p4 lab=out}
C {devices/opin.sym} 1200 500 0 0 {name=p5 lab=outb}
N 60 0 180 0 {lab=q}

T {MPA W=2.0 L=0.15
MNA W=1.0 L=0.15
buffers the latch output
and keeps its load small} 120 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MPA L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNA L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 200 0 0 {name=l2 sig_type=std_logic lab=vss}
N 200 -200 240 -200 {lab=vdd}
N 220 -110 220 -200 {lab=vdd}
N 220 -80 240 -80 {lab=vdd}
N 240 -80 240 -200 {lab=vdd}
N 180 -80 180 60 {lab=q}
N 220 -50 220 30 {lab=a}
N 220 90 220 200 {lab=vss}
N 220 60 240 60 {lab=vss}
N 240 60 240 200 {lab=vss}
N 200 200 240 200 {lab=vss}
N 220 0 520 0 {lab=a}

T {wire load until
the layout is drawn} 200 250 0 0 0.2 0.2 {}
N 400 0 400 500 {lab=a}
N 360 240 400 240 {lab=a}
C {devices/capa.sym} 360 270 0 0 {name=Ca m=1 value=5f}
C {devices/lab_pin.sym} 360 300 0 0 {name=l3 sig_type=std_logic lab=vss}

T {MPT W=2.0 L=0.15
MNT W=1.0 L=0.15
always-on gate, the delay of
one inverter: up aligns with upb} 520 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -90 3 0 {name=MPT L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 90 1 0 {name=MNT L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -70 600 -40 {lab=vss}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l4 sig_type=std_logic lab=vss}
N 600 70 600 40 {lab=vdd}
C {devices/lab_pin.sym} 600 40 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l7 sig_type=std_logic lab=vss}
N 580 -200 600 -200 {lab=vdd}
N 600 -110 600 -200 {lab=vdd}
N 600 110 600 200 {lab=vss}
N 580 200 600 200 {lab=vss}
N 570 -110 520 -110 {lab=a}
N 570 110 520 110 {lab=a}
N 520 -110 520 110 {lab=a}
N 630 -110 680 -110 {lab=t}
N 630 110 680 110 {lab=t}
N 680 -110 680 110 {lab=t}
C {devices/lab_pin.sym} 760 0 0 1 {name=l16 sig_type=std_logic lab=t}
N 680 0 980 0 {lab=t}

T {MPB W=8.0 L=0.15
MNB W=3.0 L=0.15
driver: about 0.12 pF of
steering-switch gates in cp} 920 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MPB L=0.15 W=8.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNB L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l9 sig_type=std_logic lab=vss}
N 1000 -200 1040 -200 {lab=vdd}
N 1020 -110 1020 -200 {lab=vdd}
N 1020 -80 1040 -80 {lab=vdd}
N 1040 -80 1040 -200 {lab=vdd}
N 980 -80 980 60 {lab=t}
N 1020 -50 1020 30 {lab=out}
N 1020 90 1020 200 {lab=vss}
N 1020 60 1040 60 {lab=vss}
N 1040 60 1040 200 {lab=vss}
N 1000 200 1040 200 {lab=vss}
N 1020 0 1200 0 {lab=out}
C {devices/capa.sym} 1140 30 0 0 {name=Cout m=1 value=5f}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire load to
the pump until drawn} 1100 110 0 0 0.2 0.2 {}

T {MPC W=3.0 L=0.15
MNC W=1.0 L=0.15
inverting branch, matched
to the gate beside it} 520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MPC L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MNC L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 300 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 700 0 0 {name=l12 sig_type=std_logic lab=vss}
N 600 300 640 300 {lab=vdd}
N 620 390 620 300 {lab=vdd}
N 620 420 640 420 {lab=vdd}
N 640 420 640 300 {lab=vdd}
N 400 500 580 500 {lab=a}
N 580 420 580 560 {lab=a}
N 620 450 620 530 {lab=c}
N 620 590 620 700 {lab=vss}
N 620 560 640 560 {lab=vss}
N 640 560 640 700 {lab=vss}
N 600 700 640 700 {lab=vss}
N 620 500 980 500 {lab=c}

T {MPD W=8.0 L=0.15
MND W=3.0 L=0.15
driver of the complement,
equal to MPB and MNB} 920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MPD L=0.15 W=8.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MND L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1000 300 1040 300 {lab=vdd}
N 1020 390 1020 300 {lab=vdd}
N 1020 420 1040 420 {lab=vdd}
N 1040 420 1040 300 {lab=vdd}
N 980 420 980 560 {lab=c}
N 1020 450 1020 530 {lab=outb}
N 1020 590 1020 700 {lab=vss}
N 1020 560 1040 560 {lab=vss}
N 1040 560 1040 700 {lab=vss}
N 1000 700 1040 700 {lab=vss}
N 1020 500 1200 500 {lab=outb}
C {devices/capa.sym} 1140 530 0 0 {name=Coutb m=1 value=5f}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l15 sig_type=std_logic lab=vss}
T {wire load to
the pump until drawn} 1100 610 0 0 0.2 0.2 {}
