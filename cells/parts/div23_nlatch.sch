v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_nlatch: stages 2 and 3 of a TSPC flip-flop} 0 -400 0 0 0.4 0.4 {}
T {y is precharged while clk is low and q = NOT y while clk is high, so q takes d on the rising clk edge
and holds while clk is low. L = 0.15 throughout.} 0 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -160 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 60 60 0 0 {name=p4 lab=d}
C {devices/opin.sym} 640 -40 0 0 {name=p5 lab=q}
N 0 -240 640 -240 {lab=vdd}
N 0 280 640 280 {lab=vss}

T {stage 2
precharged y} 240 -210 0 0 0.2 0.2 {}
T {M1 1.0
precharges y
in the low phase} 226 -154 0 0 0.2 0.2 {}
T {M2 1.0
with M3, y falls early
in the high phase} 226 46 0 0 0.2 0.2 {}
T {M3 1.0
clocked foot} 226 146 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -140 0 0 {name=M1 hide_texts=true L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 60 0 0 {name=M2 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 160 0 0 {name=M3 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -170 220 -240 {lab=vdd}
N 220 -110 220 -40 {lab=y}
N 220 -40 220 30 {lab=y}
N 220 90 220 130 {lab=c}
N 220 190 220 280 {lab=vss}
N 60 60 180 60 {lab=d}
N 180 -140 160 -140 {lab=clk}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l1 sig_type=std_logic lab=clk}
N 180 160 160 160 {lab=clk}
C {devices/lab_pin.sym} 160 160 0 0 {name=l2 sig_type=std_logic lab=clk}
N 220 -40 440 -40 {lab=y}

T {stage 3
q = NOT y} 500 -210 0 0 0.2 0.2 {}
T {M4 1.5
q drives the feedback
and an output inverter} 486 -154 0 0 0.2 0.2 {}
T {M5 1.0
with M6, q falls early
in the high phase} 486 46 0 0 0.2 0.2 {}
T {M6 1.0
clocked foot} 486 146 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -140 0 0 {name=M4 hide_texts=true L=0.15 W=1.5 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 60 0 0 {name=M5 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 160 0 0 {name=M6 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -170 480 -240 {lab=vdd}
N 480 -110 480 -40 {lab=q}
N 480 -40 480 30 {lab=q}
N 480 90 480 130 {lab=dd}
N 480 190 480 280 {lab=vss}
N 440 -140 440 -40 {lab=y}
N 440 -40 440 60 {lab=y}
N 440 160 420 160 {lab=clk}
C {devices/lab_pin.sym} 420 160 0 0 {name=l3 sig_type=std_logic lab=clk}
N 480 -40 640 -40 {lab=q}
