v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_amp: rail-to-rail amplifier of the pump (buffer A and replica amplifier B)} 40 -580 0 0 0.35 0.35 {}
T {The nfet pair works for inputs above about 0.7 V and the pfet pair below about 1.0 V. Each pair's - branch is copied
into the other's sum, and the two sums drive the class-AB output. Tails and output scale together with scale.} 40 -530 0 0 0.2 0.2 {}
N 40 -440 1500 -440 {lab=vdd}
N 40 440 1500 440 {lab=vss}
N 200 -40 280 -40 {lab=inp}
N 540 -40 560 -40 {lab=inn}
N 320 -10 320 20 {lab=tn}
N 500 -10 500 20 {lab=tn}
N 320 20 500 20 {lab=tn}
N 410 20 410 90 {lab=tn}
N 200 120 370 120 {lab=vbt}
N 410 150 410 440 {lab=vss}
N 320 -440 320 -330 {lab=vdd}
N 320 -270 320 -70 {lab=pu}
N 280 -300 280 -250 {lab=pu}
N 280 -250 320 -250 {lab=pu}
N 500 -440 500 -330 {lab=vdd}
N 500 -270 500 -70 {lab=pd2}
N 540 -300 540 -250 {lab=pd2}
N 540 -250 500 -250 {lab=pd2}
N 540 -300 640 -300 {lab=pd2}
N 680 -440 680 -330 {lab=vdd}
N 680 -270 680 -60 {lab=pdn}
N 680 -60 860 -60 {lab=pdn}
N 860 -300 920 -300 {lab=vbp}
N 960 -440 960 -330 {lab=vdd}
N 960 -270 960 -150 {lab=tp}
N 860 -150 1060 -150 {lab=tp}
N 860 -90 860 270 {lab=pdn}
N 820 300 820 250 {lab=pdn}
N 820 250 860 250 {lab=pdn}
N 860 330 860 440 {lab=vss}
N 1060 -90 1060 270 {lab=nd2}
N 1100 300 1100 250 {lab=nd2}
N 1100 250 1060 250 {lab=nd2}
N 1060 330 1060 440 {lab=vss}
N 1100 300 1200 300 {lab=nd2}
N 1240 330 1240 440 {lab=vss}
N 1240 270 1240 -200 {lab=pu}
N 320 -200 1380 -200 {lab=pu}
N 1380 -200 1380 -300 {lab=pu}
N 860 200 1380 200 {lab=pdn}
N 1380 200 1380 300 {lab=pdn}
N 1420 -440 1420 -330 {lab=vdd}
N 1420 330 1420 440 {lab=vss}
N 1420 -270 1420 270 {lab=out}
N 1420 0 1500 0 {lab=out}
C {devices/iopin.sym} 40 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 440 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 -40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 560 -40 0 1 {name=p4 lab=inn}
C {devices/ipin.sym} 860 -300 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 200 120 0 0 {name=p6 lab=vbt}
C {devices/opin.sym} 1500 0 0 0 {name=p7 lab=out}
C {devices/lab_pin.sym} 820 -120 0 0 {name=p8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=p9 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -40 0 1 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 390 120 0 0 {name=MNT L=1 W=3 nf=1 mult=scale ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -120 0 0 {name=MP1 L=0.5 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -120 0 1 {name=MP2 L=0.5 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=MPT L=1 W=8 nf=2 mult=scale ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPU L=0.5 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 1 {name=MPD2 L=0.5 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=MPC L=0.5 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 1 {name=MND2 L=0.5 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MNDN L=0.5 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 300 0 0 {name=MNC L=0.5 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MOP L=0.5 W=4 nf=1 mult=scale ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MON L=0.5 W=2 nf=1 mult=scale ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l2 sig_type=std_logic lab=vss}
T {MN1, MN2 4/0.5
nfet input pair} 340 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 410 120 0 1 {name=l3 sig_type=std_logic lab=vss}
T {MNT 3/1, m = scale
nfet pair tail, 4 uA
a unit from vbt} 460 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPU 4/0.5
pull-up sum diode} 120 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {MPD2, MPC 4/0.5
load of the nfet - branch,
copied into the pull-down sum} 520 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {MPT 8/1 nf=2, m = scale
pfet pair tail, one sub-unit
of iref/5 (4 uA) a unit} 990 -255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {MP1, MP2 8/0.5
pfet input pair} 880 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {MNDN 2/0.5
pull-down sum diode} 660 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MND2, MNC 2/0.5
load of the pfet - branch,
copied into the pull-up sum} 1100 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l14 sig_type=std_logic lab=vss}
T {MOP 4/0.5, MON 2/0.5
m = scale
output pull-up
and pull-down} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 780 -200 0 0 {name=w1 sig_type=std_logic lab=pu}
C {devices/lab_wire.sym} 500 -150 0 0 {name=w2 sig_type=std_logic lab=pd2}
C {devices/lab_wire.sym} 860 100 0 0 {name=w3 sig_type=std_logic lab=pdn}
C {devices/lab_wire.sym} 1060 100 0 0 {name=w4 sig_type=std_logic lab=nd2}
C {devices/lab_wire.sym} 460 20 0 0 {name=w5 sig_type=std_logic lab=tn}
C {devices/lab_wire.sym} 1010 -150 0 0 {name=w6 sig_type=std_logic lab=tp}
