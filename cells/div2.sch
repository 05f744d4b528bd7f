v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2} -200 -760 0 0 0.5 0.5 {}
T {A true single-phase clock flip-flop with its inverted output fed back, so qo toggles on each rising clk edge. The clock is the CMOS div_clk of clk_drv
(1.5-2.7 GHz), and q = NOT qo is a rail-to-rail clock at half its rate. There is no reset because fcnt counts q during calibration while the 2/3 chain
is held, so this stage runs whenever its clock does. Every device is at L = 0.15 um, since at twice the minimum the cell stops dividing at 2.7 GHz
at ss_hot (design note "div2: twice-minimum length too slow at 2.7 GHz").} -200 -700 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 400 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 2250 -175 0 0 {name=p4 lab=q}
N -200 -400 0 -400 {lab=vdd}
N 0 -400 450 -400 {lab=vdd}
N 450 -400 900 -400 {lab=vdd}
N 900 -400 1740 -400 {lab=vdd}
N -200 400 0 400 {lab=vss}
N 0 400 450 400 {lab=vss}
N 450 400 900 400 {lab=vss}
N 900 400 1320 400 {lab=vss}
N 1320 400 1740 400 {lab=vss}
N 1740 400 2150 400 {lab=vss}
T {stage 1: x = NOT qo
while clk is low} -40 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback pull-up: x must rise within
the 185 ps low phase at 2.7 GHz} 130 -320 0 0 0.2 0.2 {}
N 0 -400 0 -330 {lab=vdd}
N 0 -300 0 -330 {lab=vdd}
N 0 -270 0 -210 {lab=a}
C {devices/lab_wire.sym} 0 -240 0 0 {name=l1 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -180 0 0 {name=M3 body=vdd L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clocked pull-up in series
with M1, same width} 130 -200 0 0 0.2 0.2 {}
N -200 -180 -40 -180 {lab=clk}
N 0 -150 0 -110 {lab=x}
N 0 -110 0 -70 {lab=x}
N 0 -110 410 -110 {lab=x}
C {devices/lab_wire.sym} 250 -110 0 0 {name=l2 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} -20 -40 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {x falls over a whole period} 130 -60 0 0 0.2 0.2 {}
N 0 -40 0 -10 {lab=vss}
N 0 -10 0 400 {lab=vss}
N -40 -300 -80 -300 {lab=qo}
N -80 -300 -80 -40 {lab=qo}
N -80 -40 -40 -40 {lab=qo}
N -80 330 -80 -40 {lab=qo}
N -80 330 1230 330 {lab=qo}
N 1230 330 1230 -175 {lab=qo}
T {stage 2: y precharged while clk is low,
y = NOT x while clk is high} 410 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 -300 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharges y in the low phase} 580 -320 0 0 0.2 0.2 {}
N 450 -400 450 -330 {lab=vdd}
N 450 -300 450 -330 {lab=vdd}
N 410 -300 380 -300 {lab=clk}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l3 sig_type=std_logic lab=clk}
N 450 -270 450 -200 {lab=y}
N 450 -200 450 -140 {lab=y}
N 450 -200 820 -200 {lab=y}
C {devices/lab_wire.sym} 700 -200 0 0 {name=l4 sig_type=std_logic lab=y}
C {sky130_fd_pr/nfet3_01v8.sym} 430 -110 0 0 {name=M7 body=vss L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {evaluate: y must fall early
in the high phase} 580 -130 0 0 0.2 0.2 {}
N 450 -80 450 -10 {lab=c}
C {devices/lab_wire.sym} 450 -45 0 0 {name=l5 sig_type=std_logic lab=c}
C {sky130_fd_pr/nfet_01v8.sym} 430 20 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked foot, as wide as M7} 580 0 0 0 0.2 0.2 {}
N 410 20 380 20 {lab=clk}
C {devices/lab_pin.sym} 380 20 0 0 {name=l6 sig_type=std_logic lab=clk}
N 450 20 450 50 {lab=vss}
N 450 50 450 400 {lab=vss}
T {stage 3: qo = NOT y while clk is high,
held while clk is low} 860 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives qo, the feedback
and the buffer} 1030 -260 0 0 0.2 0.2 {}
N 900 -400 900 -270 {lab=vdd}
N 900 -240 900 -270 {lab=vdd}
N 860 -240 820 -240 {lab=y}
N 820 -240 820 -200 {lab=y}
N 820 -200 820 -110 {lab=y}
N 820 -110 860 -110 {lab=y}
N 900 -210 900 -175 {lab=qo}
N 900 -175 900 -140 {lab=qo}
N 900 -175 1230 -175 {lab=qo}
C {devices/lab_wire.sym} 1100 -175 0 0 {name=l7 sig_type=std_logic lab=qo}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -110 0 0 {name=M10 body=vss L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair: qo must fall
early in the high phase} 1030 -130 0 0 0.2 0.2 {}
N 900 -80 900 -10 {lab=e}
C {devices/lab_wire.sym} 900 -45 0 0 {name=l8 sig_type=std_logic lab=e}
C {sky130_fd_pr/nfet_01v8.sym} 880 20 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked foot, same width} 1030 0 0 0 0.2 0.2 {}
N 860 20 830 20 {lab=clk}
C {devices/lab_pin.sym} 830 20 0 0 {name=l9 sig_type=std_logic lab=clk}
N 900 20 900 50 {lab=vss}
N 900 50 900 400 {lab=vss}
N 1230 -175 1320 -175 {lab=qo}
N 1320 -175 1320 -150 {lab=qo}
C {devices/capa.sym} 1320 -120 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
T {wire load of the feedback
and buffer run until drawn} 1380 -60 0 0 0.2 0.2 {}
N 1320 -90 1320 400 {lab=vss}
N 1320 -175 1700 -175 {lab=qo}
T {output buffer: q = NOT qo drives the
first div23 clock, the fcnt clock
and their wires} 1660 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -240 0 0 {name=M12 L=0.15 W=6.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 50 fF (div23 and fcnt
clocks, wires): 80 ps edges
at ss_hot} 1870 -280 0 0 0.2 0.2 {}
N 1740 -400 1740 -270 {lab=vdd}
N 1740 -240 1740 -270 {lab=vdd}
N 1700 -240 1700 -175 {lab=qo}
N 1700 -175 1700 -110 {lab=qo}
N 1740 -210 1740 -175 {lab=q}
N 1740 -175 1740 -140 {lab=q}
N 1740 -175 2150 -175 {lab=q}
N 2150 -175 2250 -175 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -110 0 0 {name=M13 L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet width
for equal edges} 1870 -130 0 0 0.2 0.2 {}
N 1740 -110 1740 -80 {lab=vss}
N 1740 -80 1740 400 {lab=vss}
N 2150 -175 2150 -150 {lab=q}
C {devices/capa.sym} 2150 -120 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
T {wire load of the divider clock
to div23 and fcnt until drawn} 2200 -60 0 0 0.2 0.2 {}
N 2150 -90 2150 400 {lab=vss}
