v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_slice: one binary slice of the pump, weight x 32 uA each way} 40 -520 0 0 0.35 0.35 {}
T {Both sources stay on. The steering pairs send them into vctrl or into dmy, and icp = 0 turns them off at their gates.
icp = 0 also holds all four switches open, so a slice that is off moves no charge between vctrl and dmy.} 40 -470 0 0 0.2 0.2 {}
N 40 -400 1740 -400 {lab=vdd}
N 40 400 1740 400 {lab=vss}
N 40 0 120 0 {lab=icp}
N 120 -60 120 60 {lab=icp}
N 160 -400 160 -90 {lab=vdd}
N 160 90 160 400 {lab=vss}
N 160 -30 160 30 {lab=icpb}
N 160 0 980 0 {lab=icpb}
N 980 -300 980 260 {lab=icpb}
N 980 -300 1020 -300 {lab=icpb}
N 980 260 1020 260 {lab=icpb}
N 460 -400 460 -330 {lab=vdd}
N 460 -270 460 -200 {lab=gate_p}
N 760 -270 760 -200 {lab=gate_p}
N 1060 -270 1060 -200 {lab=gate_p}
N 460 -200 1440 -200 {lab=gate_p}
N 1440 -200 1440 -260 {lab=gate_p}
N 680 -350 1060 -350 {lab=vbp}
N 760 -350 760 -330 {lab=vbp}
N 1060 -350 1060 -330 {lab=vbp}
N 760 230 760 200 {lab=gate_n}
N 1060 230 1060 200 {lab=gate_n}
N 760 200 1440 200 {lab=gate_n}
N 1440 200 1440 260 {lab=gate_n}
N 760 290 760 340 {lab=vbn}
N 680 340 760 340 {lab=vbn}
N 1060 290 1060 400 {lab=vss}
N 1480 -400 1480 -290 {lab=vdd}
N 1480 -230 1480 -150 {lab=tail_p}
N 1380 -150 1620 -150 {lab=tail_p}
N 1480 290 1480 400 {lab=vss}
N 1480 230 1480 150 {lab=tail_n}
N 1380 150 1620 150 {lab=tail_n}
N 1380 -90 1380 90 {lab=dmy}
N 1300 0 1380 0 {lab=dmy}
N 1620 -90 1620 90 {lab=vctrl}
N 1620 0 1740 0 {lab=vctrl}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=icp}
C {devices/ipin.sym} 680 -350 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} 680 340 0 0 {name=p5 lab=vbn}
C {devices/lab_pin.sym} 1340 -120 0 0 {name=l17 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l18 sig_type=std_logic lab=upb_s}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l19 sig_type=std_logic lab=dn_s}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l20 sig_type=std_logic lab=dnb_s}
C {devices/iopin.sym} 1300 0 0 1 {name=p14 lab=dmy}
C {devices/iopin.sym} 1740 0 0 0 {name=p15 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=MNB L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -60 0 0 {name=MPB L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 2 1 {name=MNPG L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=MPPG L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=MNG L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MNU L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -260 0 0 {name=MPS L=1 W=8 nf=2 mult="'8*weight'" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=MPV L=0.15 W=2 nf=1 mult="'2*weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -120 0 0 {name=MPX L=0.15 W=2 nf=1 mult="'2*weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MNS L=1 W=3 nf=2 mult="'8*weight'" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MNV L=0.15 W=1 nf=1 mult="'2*weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 120 0 0 {name=MNX L=0.15 W=1 nf=1 mult="'2*weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l3 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l5 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 260 0 0 {name=l8 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 760 260 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MPB, MNB
1.3/0.15, 0.65/0.15
icpb, the complement
of icp} 200 -190 0 0 0.2 0.2 {}
T {MPU 1/0.15
icp = 0 pulls the
source gate to vdd} 220 -280 0 0 0.2 0.2 {}
T {MNPG, MPPG 1.0/0.15
icp = 1 passes vbp (0.7-1.1 V)
to the source gate. A full gate,
since a lone pfet is nearly off
there at ff_cold.} 700 -180 0 0 0.2 0.2 {}
T {MNG 1/0.15
icp = 1 passes vbn} 790 300 0 0 0.2 0.2 {}
T {MNU 1/0.15
icp = 0 pulls the
source gate to vss} 1090 300 0 0 0.2 0.2 {}
T {MPS 8/1 nf=2, m = 8 weight
up source, 8 sub-units of 4 uA
a unit; wide so that it stays
saturated down to 0.25 V
(vctrl 1.4 V at ss_hot)} 1540 -390 0 0 0.2 0.2 {}
T {MPV, MPX 2/0.15, m = 2 weight
steer into vctrl while up = 1,
else into dmy; two 2 um switches
a unit keep the drop equal} 1400 -75 0 0 0.2 0.2 {}
T {MNV, MNX 1/0.15, m = 2 weight
steer out of vctrl while dn = 1,
else out of dmy; 2 um a unit} 1400 20 0 0 0.2 0.2 {}
T {MNS 3/1 nf=2, m = 8 weight
dn source, gate from the replica
loop; wide for 0.2 V of headroom
at vctrl 0.4 V} 1540 290 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 0 0 0 {name=w1 sig_type=std_logic lab=icpb}
C {devices/lab_wire.sym} 1200 -200 0 0 {name=w2 sig_type=std_logic lab=gate_p}
C {devices/lab_wire.sym} 1200 200 0 0 {name=w3 sig_type=std_logic lab=gate_n}
C {devices/lab_wire.sym} 1560 -150 0 0 {name=w4 sig_type=std_logic lab=tail_p}
C {devices/lab_wire.sym} 1560 150 0 0 {name=w5 sig_type=std_logic lab=tail_n}
C {devices/ipin.sym} 1860 -320 0 0 {name=p6 lab=up}
C {devices/ipin.sym} 1860 -280 0 0 {name=p7 lab=upb}
C {devices/ipin.sym} 1860 -240 0 0 {name=p8 lab=dn}
C {devices/ipin.sym} 1860 -200 0 0 {name=p9 lab=dnb}
N 1860 -320 1900 -320 {lab=up}
N 1860 -280 1900 -280 {lab=upb}
N 1860 -240 1900 -240 {lab=dn}
N 1860 -200 1900 -200 {lab=dnb}
C {devices/lab_pin.sym} 1900 -320 0 1 {name=l21 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1900 -280 0 1 {name=l22 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1900 -240 0 1 {name=l23 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l24 sig_type=std_logic lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -380 0 0 {name=MPA1 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -380 0 0 {name=MPE1 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 -410 2160 -410 {lab=vdd}
C {devices/lab_pin.sym} 2160 -410 0 1 {name=g1 sig_type=std_logic lab=vdd}
N 2020 -350 2020 -320 {lab=upb_s}
N 2020 -320 2020 -290 {lab=upb_s}
N 2160 -350 2160 -320 {lab=upb_s}
N 2020 -320 2240 -320 {lab=upb_s}
C {devices/lab_pin.sym} 2240 -320 0 1 {name=g2 sig_type=std_logic lab=upb_s}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -260 0 0 {name=MNA1 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=MNE1 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 -230 2020 -170 {lab=s1}
N 2020 -110 2020 -80 {lab=vss}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=g3 sig_type=std_logic lab=vss}
N 1980 -380 1980 -320 {lab=up}
N 1980 -320 1980 -260 {lab=up}
N 1940 -320 1980 -320 {lab=up}
C {devices/lab_pin.sym} 1940 -320 0 0 {name=g4 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2120 -380 0 0 {name=g5 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=g6 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=g7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2160 -380 0 1 {name=g8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=g9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=g10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -380 0 0 {name=MPA2 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -380 0 0 {name=MPE2 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 -410 2660 -410 {lab=vdd}
C {devices/lab_pin.sym} 2660 -410 0 1 {name=g11 sig_type=std_logic lab=vdd}
N 2520 -350 2520 -320 {lab=up_s}
N 2520 -320 2520 -290 {lab=up_s}
N 2660 -350 2660 -320 {lab=up_s}
N 2520 -320 2740 -320 {lab=up_s}
C {devices/lab_pin.sym} 2740 -320 0 1 {name=g12 sig_type=std_logic lab=up_s}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -260 0 0 {name=MNA2 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -140 0 0 {name=MNE2 L=0.15 W=1.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 -230 2520 -170 {lab=s2}
N 2520 -110 2520 -80 {lab=vss}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=g13 sig_type=std_logic lab=vss}
N 2480 -380 2480 -320 {lab=upb}
N 2480 -320 2480 -260 {lab=upb}
N 2440 -320 2480 -320 {lab=upb}
C {devices/lab_pin.sym} 2440 -320 0 0 {name=g14 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2620 -380 0 0 {name=g15 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 2480 -140 0 0 {name=g16 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 2520 -380 0 1 {name=g17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 -380 0 1 {name=g18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=g19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -140 0 1 {name=g20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 60 0 0 {name=MPE3 L=0.15 W=2.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 180 0 0 {name=MPA3 L=0.15 W=2.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 30 2020 0 {lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=g21 sig_type=std_logic lab=vdd}
N 2020 90 2020 150 {lab=s3}
N 2020 210 2020 240 {lab=dn_s}
N 2020 240 2020 270 {lab=dn_s}
N 2020 240 2240 240 {lab=dn_s}
C {devices/lab_pin.sym} 2240 240 0 1 {name=g22 sig_type=std_logic lab=dn_s}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 300 0 0 {name=MNE3 L=0.15 W=0.5 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 240 2160 270 {lab=dn_s}
N 2020 330 2160 330 {lab=vss}
C {devices/lab_pin.sym} 2160 330 0 1 {name=g23 sig_type=std_logic lab=vss}
N 1980 180 1980 240 {lab=dnb}
N 1980 240 1980 300 {lab=dnb}
N 1940 240 1980 240 {lab=dnb}
C {devices/lab_pin.sym} 1940 240 0 0 {name=g24 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1980 60 0 0 {name=g25 sig_type=std_logic lab=icpb}
C {devices/lab_pin.sym} 2120 300 0 0 {name=g26 sig_type=std_logic lab=icpb}
C {devices/lab_pin.sym} 2020 60 0 1 {name=g27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 180 0 1 {name=g28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=g29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 300 0 1 {name=g30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 60 0 0 {name=MPE4 L=0.15 W=2.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 180 0 0 {name=MPA4 L=0.15 W=2.0 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 30 2520 0 {lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=g31 sig_type=std_logic lab=vdd}
N 2520 90 2520 150 {lab=s4}
N 2520 210 2520 240 {lab=dnb_s}
N 2520 240 2520 270 {lab=dnb_s}
N 2520 240 2740 240 {lab=dnb_s}
C {devices/lab_pin.sym} 2740 240 0 1 {name=g32 sig_type=std_logic lab=dnb_s}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MNA4 L=0.15 W=0.5 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 300 0 0 {name=MNE4 L=0.15 W=0.5 nf=1 mult="'weight'" ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2660 240 2660 270 {lab=dnb_s}
N 2520 330 2660 330 {lab=vss}
C {devices/lab_pin.sym} 2660 330 0 1 {name=g33 sig_type=std_logic lab=vss}
N 2480 180 2480 240 {lab=dn}
N 2480 240 2480 300 {lab=dn}
N 2440 240 2480 240 {lab=dn}
C {devices/lab_pin.sym} 2440 240 0 0 {name=g34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2480 60 0 0 {name=g35 sig_type=std_logic lab=icpb}
C {devices/lab_pin.sym} 2620 300 0 0 {name=g36 sig_type=std_logic lab=icpb}
C {devices/lab_pin.sym} 2520 60 0 1 {name=g37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 180 0 1 {name=g38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 300 0 1 {name=g39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 300 0 1 {name=g40 sig_type=std_logic lab=vss}
T {Switch drivers, m = weight: NAND (1/0.15 each) for the pfet pair, NOR (2/0.15 up, 0.5/0.15 down)
for the nfet pair. With icp = 1 each passes its input inverted, one gate delay on every edge.
Held open, an off slice's floating tails carry no charge between vctrl and dmy.} 1960 -520 0 0 0.2 0.2 {}
