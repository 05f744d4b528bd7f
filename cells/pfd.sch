v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tristate phase-frequency detector with a phase-error flag (LAZOR)} 2300 -700 0 0 0.4 0.4 {}
T {Two D = 1 flip-flops (pfd_ff) are cleared through nand(qu, qd), nand(rn0, rstb) and an inverter, whose delay
lets the later flip-flop settle before both clear, so there is no dead zone.
rst = 1 holds clrb low, so both flip-flops stay clear (up = dn = 0) whatever state the operating point left.
Release rst while ref is low (on its falling edge): the first rising edges then give the real phase error.
pe: up or dn lasting longer than the RC delay (about 1 ns) sets a set-dominant latch, which is cleared while ref
is low. A flip-flop on the falling ref edge samples it, so pe never moves near the rising ref edge.
rst does not clear pe: with up = dn = 0 it samples 0 from the first falling ref edge in reset.
Every 5f capacitor is a wire load until the layout is drawn.} 2300 -630 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 -700 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 100 -660 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 100 -440 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} 100 780 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} 100 100 0 0 {name=p9 lab=rst}
C {devices/opin.sym} 2000 -460 0 0 {name=p4 lab=up}
C {devices/opin.sym} 2000 -420 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 2000 760 0 0 {name=p6 lab=dn}
C {devices/opin.sym} 2000 800 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} 3900 1400 0 0 {name=p8 lab=pe}

C {parts/pfd_ff.sym} 400 -420 0 0 {name=xup}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l1 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l4 sig_type=std_logic lab=U_qb}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l5 sig_type=std_logic lab=qu}
N 100 -440 320 -440 {lab=ref}
N 320 -400 260 -400 {lab=clrb}
N 400 -490 400 -520 {lab=vdd}
N 400 -350 400 -320 {lab=vss}
N 480 -400 540 -400 {lab=U_qb}
N 480 -440 1720 -440 {lab=qu}
N 600 -440 600 160 {lab=qu}
C {devices/capa.sym} 1100 -410 0 0 {name=C_qu m=1 value=5f}
C {devices/lab_pin.sym} 1100 -380 0 0 {name=l6 sig_type=std_logic lab=vss}
C {parts/pfd_out.sym} 1800 -440 0 0 {name=xoutu}
C {devices/lab_pin.sym} 1800 -540 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -340 0 0 {name=l8 sig_type=std_logic lab=vss}
N 1800 -510 1800 -540 {lab=vdd}
N 1800 -370 1800 -340 {lab=vss}
N 1880 -460 2000 -460 {lab=up}
N 1880 -420 2000 -420 {lab=upb}

C {parts/pfd_ff.sym} 400 800 0 0 {name=xdn}
C {devices/lab_pin.sym} 260 820 0 0 {name=l9 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 400 700 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 900 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 820 0 1 {name=l12 sig_type=std_logic lab=D_qb}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l13 sig_type=std_logic lab=qd}
N 100 780 320 780 {lab=fb}
N 320 820 260 820 {lab=clrb}
N 400 730 400 700 {lab=vdd}
N 400 870 400 900 {lab=vss}
N 480 820 540 820 {lab=D_qb}
N 480 780 1720 780 {lab=qd}
N 640 780 640 260 {lab=qd}
C {devices/capa.sym} 1100 810 0 0 {name=C_qd m=1 value=5f}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l14 sig_type=std_logic lab=vss}
C {parts/pfd_out.sym} 1800 780 0 0 {name=xoutd}
C {devices/lab_pin.sym} 1800 680 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l16 sig_type=std_logic lab=vss}
N 1800 710 1800 680 {lab=vdd}
N 1800 850 1800 880 {lab=vss}
N 1880 760 2000 760 {lab=dn}
N 1880 800 2000 800 {lab=dnb}

T {MPRS W=0.84 L=0.15
MNRS W=0.42 L=0.15
rstb from rst,
static, minimum} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 0 0 {name=MPRS L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MNRS L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 400 0 0 {name=l18 sig_type=std_logic lab=vss}
N 100 100 280 100 {lab=rst}
N 280 20 280 160 {lab=rst}
N 300 -100 340 -100 {lab=vdd}
N 320 -10 320 -100 {lab=vdd}
N 320 20 340 20 {lab=vdd}
N 340 20 340 -100 {lab=vdd}
N 320 50 320 130 {lab=rstb}
N 320 190 320 400 {lab=vss}
N 320 160 340 160 {lab=vss}
N 340 160 340 400 {lab=vss}
N 300 400 340 400 {lab=vss}
N 320 100 380 100 {lab=rstb}
N 380 100 380 460 {lab=rstb}
N 380 460 1140 460 {lab=rstb}
N 1140 460 1140 260 {lab=rstb}
N 1140 260 1380 260 {lab=rstb}

T {MPR0a, MPR0b W=1.0 L=0.15
MNR0a, MNR0b W=1.0 L=0.15
reset = qu and qd (active low)} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 20 0 0 {name=MPR0a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 20 0 0 {name=MPR0b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNR0a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNR0b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 400 0 0 {name=l20 sig_type=std_logic lab=vss}
N 720 -100 840 -100 {lab=vdd}
N 720 -10 720 -100 {lab=vdd}
N 720 20 740 20 {lab=vdd}
N 740 20 740 -100 {lab=vdd}
N 720 50 720 80 {lab=rn0}
N 820 -10 820 -100 {lab=vdd}
N 820 20 840 20 {lab=vdd}
N 840 20 840 -100 {lab=vdd}
N 820 50 820 80 {lab=rn0}
N 720 80 920 80 {lab=rn0}
N 920 80 920 130 {lab=rn0}
N 680 20 680 160 {lab=qu}
N 780 20 780 260 {lab=qd}
N 600 160 880 160 {lab=qu}
N 640 260 880 260 {lab=qd}
N 920 190 920 230 {}
N 920 290 920 400 {lab=vss}
N 920 160 940 160 {lab=vss}
N 920 260 940 260 {lab=vss}
N 940 160 940 400 {lab=vss}
N 900 400 940 400 {lab=vss}
N 920 100 1100 100 {lab=rn0}
C {devices/capa.sym} 1040 130 0 0 {name=C_rn0 m=1 value=5f}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l21 sig_type=std_logic lab=vss}

T {MPR1a W=2.0, MNR1a W=1.0, L=0.15: reset delay, lets the
last-set flip-flop settle before its clear (linear gain near lock)
MNR1b W=2.0 L=0.15: under MNR1a and wide, so only the clear
release slows (MNR1a is kept small for rn0)
MPR1b W=0.42 L=0.15: rst holds rd1 high (clrb low); static,
minimum so rd1 rises as fast as before} 1160 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=MPR1a L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 20 0 0 {name=MPR1b L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNR1a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MNR1b L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l23 sig_type=std_logic lab=vss}
N 1220 -100 1340 -100 {lab=vdd}
N 1220 -10 1220 -100 {lab=vdd}
N 1220 20 1240 20 {lab=vdd}
N 1240 20 1240 -100 {lab=vdd}
N 1220 50 1220 80 {lab=rd1}
N 1320 -10 1320 -100 {lab=vdd}
N 1320 20 1340 20 {lab=vdd}
N 1340 20 1340 -100 {lab=vdd}
N 1320 50 1320 80 {lab=rd1}
N 1220 80 1420 80 {lab=rd1}
N 1420 80 1420 130 {lab=rd1}
N 1180 20 1180 160 {lab=rn0}
N 1280 20 1280 260 {lab=rstb}
N 1100 100 1100 160 {lab=rn0}
N 1100 160 1380 160 {lab=rn0}
N 1420 190 1420 230 {}
N 1420 290 1420 400 {lab=vss}
N 1420 160 1440 160 {lab=vss}
N 1420 260 1440 260 {lab=vss}
N 1440 160 1440 400 {lab=vss}
N 1400 400 1440 400 {lab=vss}
N 1420 100 1680 100 {lab=rd1}

T {MPR4 W=4.0 L=0.15
MNR4 W=2.0 L=0.15
reset delay, drives
clrb into 6 gates} 1660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 20 0 0 {name=MPR4 L=0.15 W=4.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MNR4 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l26 sig_type=std_logic lab=clrb}
N 1700 -100 1740 -100 {lab=vdd}
N 1720 -10 1720 -100 {lab=vdd}
N 1720 20 1740 20 {lab=vdd}
N 1740 20 1740 -100 {lab=vdd}
N 1680 20 1680 160 {lab=rd1}
N 1720 50 1720 130 {lab=clrb}
N 1720 190 1720 400 {lab=vss}
N 1720 160 1740 160 {lab=vss}
N 1740 160 1740 400 {lab=vss}
N 1700 400 1740 400 {lab=vss}
N 1720 100 1900 100 {lab=clrb}
C {devices/capa.sym} 1820 130 0 0 {name=C_clrb m=1 value=5f}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l27 sig_type=std_logic lab=vss}

T {MPE1a, MPE1b W=2.0 L=0.15
MNE1a, MNE1b W=0.65 L=0.15
xb = not (up or dn)} 160 960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l28 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 100 1380 0 0 {name=l29 sig_type=std_logic lab=qd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1180 0 0 {name=MPE1a L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 1280 0 0 {name=MPE1b L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=MNE1a L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=MNE1b L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1700 0 0 {name=l31 sig_type=std_logic lab=vss}
N 100 1330 180 1330 {lab=qu}
N 100 1380 380 1380 {lab=qd}
N 180 1480 180 1180 {lab=qu}
N 180 1180 480 1180 {lab=qu}
N 380 1480 380 1280 {lab=qd}
N 380 1280 480 1280 {lab=qd}
N 500 1100 540 1100 {lab=vdd}
N 520 1150 520 1100 {lab=vdd}
N 520 1210 520 1250 {}
N 520 1180 540 1180 {lab=vdd}
N 520 1280 540 1280 {lab=vdd}
N 540 1100 540 1280 {lab=vdd}
N 520 1310 520 1420 {lab=xb}
N 220 1450 220 1420 {lab=xb}
N 420 1450 420 1420 {lab=xb}
N 220 1420 520 1420 {lab=xb}
N 220 1510 220 1700 {lab=vss}
N 420 1510 420 1700 {lab=vss}
N 220 1480 240 1480 {lab=vss}
N 240 1480 240 1700 {lab=vss}
N 420 1480 440 1480 {lab=vss}
N 440 1480 440 1700 {lab=vss}
N 200 1700 440 1700 {lab=vss}
N 520 1400 680 1400 {lab=xb}

T {MPE2 W=1.3 L=0.15
MNE2 W=0.65 L=0.15
x = up or dn} 660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1320 0 0 {name=MPE2 L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1460 0 0 {name=MNE2 L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l33 sig_type=std_logic lab=vss}
N 700 1100 740 1100 {lab=vdd}
N 720 1290 720 1100 {lab=vdd}
N 720 1320 740 1320 {lab=vdd}
N 740 1320 740 1100 {lab=vdd}
N 680 1320 680 1460 {lab=xb}
N 720 1350 720 1430 {lab=x}
N 720 1490 720 1700 {lab=vss}
N 720 1460 740 1460 {lab=vss}
N 740 1460 740 1700 {lab=vss}
N 700 1700 740 1700 {lab=vss}
N 720 1400 1000 1400 {lab=x}
N 1000 1400 1000 1460 {lab=x}
N 1000 1460 1280 1460 {lab=x}
C {devices/capa.sym} 860 1430 0 0 {name=C_x m=1 value=5f}
C {devices/lab_pin.sym} 860 1460 0 0 {name=l34 sig_type=std_logic lab=vss}

T {RE res_high_po 0.35 x 15 um, about 17 kOhm: with CE,
tau is about 1.3 ns, so pulses over about 1 ns
(0.9-1.4 ns over corners) set pe
CE MIM 6 x 6 um, 76 fF: the RC of the long-pulse
delay; MIM, so it tracks the resistor only loosely} 420 2060 0 0 0.2 0.2 {}
N 600 1400 600 1750 {lab=xb}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1780 0 0 {name=RE L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1780 0 0 {name=l35 sig_type=std_logic lab=vss}
N 580 1780 540 1780 {lab=vss}
N 600 1810 600 1850 {lab=rc}
N 600 1850 880 1850 {lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1880 0 0 {name=CE model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l36 sig_type=std_logic lab=vss}
N 780 1910 780 1950 {lab=vss}

T {MPE3 W=0.84 L=0.15
MNE3 W=0.42 L=0.15
s = x delayed by
the RC, sharpened} 980 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1720 0 0 {name=MPE3 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1860 0 0 {name=MNE3 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1640 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l38 sig_type=std_logic lab=vss}
N 900 1640 940 1640 {lab=vdd}
N 920 1690 920 1640 {lab=vdd}
N 920 1720 940 1720 {lab=vdd}
N 940 1720 940 1640 {lab=vdd}
N 880 1720 880 1860 {lab=rc}
N 920 1750 920 1830 {lab=s}
N 920 1890 920 2000 {lab=vss}
N 920 1860 940 1860 {lab=vss}
N 940 1860 940 2000 {lab=vss}
N 900 2000 940 2000 {lab=vss}
N 920 1800 1040 1800 {lab=s}
N 1040 1800 1040 1560 {lab=s}
N 1040 1560 1280 1560 {lab=s}

T {MPE4a, MPE4b W=1.0 L=0.15
MNE4a, MNE4b W=1.0 L=0.15
longb = 0 while a pulse has
lasted more than the delay} 1060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1320 0 0 {name=MPE4a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=MPE4b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1460 0 0 {name=MNE4a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1560 0 0 {name=MNE4b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1120 1100 1240 1100 {lab=vdd}
N 1120 1290 1120 1100 {lab=vdd}
N 1120 1320 1140 1320 {lab=vdd}
N 1140 1320 1140 1100 {lab=vdd}
N 1120 1350 1120 1380 {lab=longb}
N 1220 1290 1220 1100 {lab=vdd}
N 1220 1320 1240 1320 {lab=vdd}
N 1240 1320 1240 1100 {lab=vdd}
N 1220 1350 1220 1380 {lab=longb}
N 1120 1380 1320 1380 {lab=longb}
N 1320 1380 1320 1430 {lab=longb}
N 1080 1320 1080 1460 {lab=x}
N 1180 1320 1180 1560 {lab=s}
N 1320 1490 1320 1530 {}
N 1320 1590 1320 1700 {lab=vss}
N 1320 1460 1340 1460 {lab=vss}
N 1320 1560 1340 1560 {lab=vss}
N 1340 1460 1340 1700 {lab=vss}
N 1300 1700 1340 1700 {lab=vss}
N 1320 1400 1500 1400 {lab=longb}
N 1500 1400 1500 1460 {lab=longb}
N 1500 1460 1780 1460 {lab=longb}

T {MPE5a, MPE5b W=1.0 L=0.15
MNE5a, MNE5b W=1.0 L=0.15
set-dominant latch: long sets el} 1560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=MPE5a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1320 0 0 {name=MPE5b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1460 0 0 {name=MNE5a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MNE5b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1700 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1620 1100 1740 1100 {lab=vdd}
N 1620 1290 1620 1100 {lab=vdd}
N 1620 1320 1640 1320 {lab=vdd}
N 1640 1320 1640 1100 {lab=vdd}
N 1620 1350 1620 1380 {lab=el}
N 1720 1290 1720 1100 {lab=vdd}
N 1720 1320 1740 1320 {lab=vdd}
N 1740 1320 1740 1100 {lab=vdd}
N 1720 1350 1720 1380 {lab=el}
N 1620 1380 1820 1380 {lab=el}
N 1820 1380 1820 1430 {lab=el}
N 1580 1320 1580 1460 {lab=longb}
N 1680 1320 1680 1560 {lab=em}
N 1540 1560 1780 1560 {lab=em}
N 1820 1490 1820 1530 {}
N 1820 1590 1820 1700 {lab=vss}
N 1820 1460 1840 1460 {lab=vss}
N 1820 1560 1840 1560 {lab=vss}
N 1840 1460 1840 1700 {lab=vss}
N 1800 1700 1840 1700 {lab=vss}
N 1820 1400 2000 1400 {lab=el}
N 2000 1400 2000 1460 {lab=el}
N 2000 1460 2280 1460 {lab=el}
C {devices/capa.sym} 1940 1430 0 0 {name=C_el m=1 value=5f}
C {devices/lab_pin.sym} 1940 1460 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1900 1400 1900 1050 {lab=el}
N 1900 1050 2560 1050 {lab=el}
N 2560 1050 2560 1400 {lab=el}
N 2560 1400 2620 1400 {lab=el}

T {MPE6a, MPE6b W=1.0 L=0.15
MNE6a, MNE6b W=1.0 L=0.15
the latch clears (follows long)
while refd is low} 2060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MPE6a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1320 0 0 {name=MPE6b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1460 0 0 {name=MNE6a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1560 0 0 {name=MNE6b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 1700 0 0 {name=l45 sig_type=std_logic lab=vss}
N 2120 1100 2240 1100 {lab=vdd}
N 2120 1290 2120 1100 {lab=vdd}
N 2120 1320 2140 1320 {lab=vdd}
N 2140 1320 2140 1100 {lab=vdd}
N 2120 1350 2120 1380 {lab=em}
N 2220 1290 2220 1100 {lab=vdd}
N 2220 1320 2240 1320 {lab=vdd}
N 2240 1320 2240 1100 {lab=vdd}
N 2220 1350 2220 1380 {lab=em}
N 2120 1380 2320 1380 {lab=em}
N 2320 1380 2320 1430 {lab=em}
N 2080 1320 2080 1460 {lab=el}
N 2180 1320 2180 1560 {lab=refd}
N 2060 1560 2280 1560 {lab=refd}
N 2320 1490 2320 1530 {}
N 2320 1590 2320 1700 {lab=vss}
N 2320 1460 2340 1460 {lab=vss}
N 2320 1560 2340 1560 {lab=vss}
N 2340 1460 2340 1700 {lab=vss}
N 2300 1700 2340 1700 {lab=vss}
N 2320 1400 2380 1400 {lab=em}
N 2380 1400 2380 1780 {lab=em}
N 2380 1780 1540 1780 {lab=em}
N 1540 1780 1540 1560 {lab=em}

T {xd1-xd3 (pfd_dly) and MPE10 W=1.3, MNE10 W=0.65 L=0.15:
refd is ref delayed about 0.3 ns, after the pe sampling edge (hold)} 1300 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l46 sig_type=std_logic lab=ref}
N 1280 2200 1340 2200 {lab=ref}
C {parts/pfd_dly.sym} 1400 2200 0 0 {name=xd1}
C {parts/pfd_dly.sym} 1600 2200 0 0 {name=xd2}
C {parts/pfd_dly.sym} 1800 2200 0 0 {name=xd3}
C {devices/lab_pin.sym} 1400 2130 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 2270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l52 sig_type=std_logic lab=vss}
N 1400 2160 1400 2130 {lab=vdd}
N 1400 2240 1400 2270 {lab=vss}
N 1600 2160 1600 2130 {lab=vdd}
N 1600 2240 1600 2270 {lab=vss}
N 1800 2160 1800 2130 {lab=vdd}
N 1800 2240 1800 2270 {lab=vss}
N 1460 2200 1540 2200 {lab=rf1}
N 1660 2200 1740 2200 {lab=rf2}
N 1860 2200 1980 2200 {lab=rf3}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2120 0 0 {name=MPE10 L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2260 0 0 {name=MNE10 L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2000 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 2400 0 0 {name=l54 sig_type=std_logic lab=vss}
N 2000 2000 2040 2000 {lab=vdd}
N 2020 2090 2020 2000 {lab=vdd}
N 2020 2120 2040 2120 {lab=vdd}
N 2040 2120 2040 2000 {lab=vdd}
N 1980 2120 1980 2260 {lab=rf3}
N 2020 2150 2020 2230 {lab=refd}
N 2020 2290 2020 2400 {lab=vss}
N 2020 2260 2040 2260 {lab=vss}
N 2040 2260 2040 2400 {lab=vss}
N 2000 2400 2040 2400 {lab=vss}
N 2020 2200 2160 2200 {lab=refd}
N 2060 2200 2060 1560 {lab=refd}
C {devices/capa.sym} 2160 2230 0 0 {name=C_refd m=1 value=5f}
C {devices/lab_pin.sym} 2160 2260 0 0 {name=l55 sig_type=std_logic lab=vss}

T {MPF1, MPF2 W=1.3 L=0.15
MNF1, MNF2 W=0.65 L=0.15
ck rises on the falling
ref edge, ckb after it} 2460 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 2200 0 0 {name=l56 sig_type=std_logic lab=ref}
N 2400 2200 2480 2200 {lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2120 0 0 {name=MPF1 L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2260 0 0 {name=MNF1 L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2000 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 2400 0 0 {name=l58 sig_type=std_logic lab=vss}
N 2500 2000 2540 2000 {lab=vdd}
N 2520 2090 2520 2000 {lab=vdd}
N 2520 2120 2540 2120 {lab=vdd}
N 2540 2120 2540 2000 {lab=vdd}
N 2480 2120 2480 2260 {lab=ref}
N 2520 2150 2520 2230 {lab=ck}
N 2520 2290 2520 2400 {lab=vss}
N 2520 2260 2540 2260 {lab=vss}
N 2540 2260 2540 2400 {lab=vss}
N 2500 2400 2540 2400 {lab=vss}
N 2520 2200 2780 2200 {lab=ck}
C {devices/lab_pin.sym} 2620 2200 0 1 {name=l59 sig_type=std_logic lab=ck}
C {devices/capa.sym} 2700 2230 0 0 {name=C_ck m=1 value=5f}
C {devices/lab_pin.sym} 2700 2260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2120 0 0 {name=MPF2 L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2260 0 0 {name=MNF2 L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2000 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 2400 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 2200 0 1 {name=l63 sig_type=std_logic lab=ckb}
N 2800 2000 2840 2000 {lab=vdd}
N 2820 2090 2820 2000 {lab=vdd}
N 2820 2120 2840 2120 {lab=vdd}
N 2840 2120 2840 2000 {lab=vdd}
N 2780 2120 2780 2260 {lab=ck}
N 2820 2150 2820 2230 {lab=ckb}
N 2820 2290 2820 2400 {lab=vss}
N 2820 2260 2840 2260 {lab=vss}
N 2840 2260 2840 2400 {lab=vss}
N 2800 2400 2840 2400 {lab=vss}
N 2820 2200 2960 2200 {lab=ckb}

T {pfd_latch pair: the master is open while
ref is high, the slave takes el on the
falling ref edge} 2640 960 0 0 0.2 0.2 {}
C {parts/pfd_latch.sym} 2700 1440 0 0 {name=xlm}
C {devices/lab_pin.sym} 2580 1440 0 0 {name=l64 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2580 1480 0 0 {name=l65 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2700 1330 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 1560 0 0 {name=l67 sig_type=std_logic lab=vss}
N 2620 1440 2580 1440 {lab=ckb}
N 2620 1480 2580 1480 {lab=ck}
N 2700 1360 2700 1330 {lab=vdd}
N 2700 1530 2700 1560 {lab=vss}
N 2780 1400 3020 1400 {lab=fb1}
C {parts/pfd_latch.sym} 3100 1440 0 0 {name=xls}
C {devices/lab_pin.sym} 2980 1440 0 0 {name=l68 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2980 1480 0 0 {name=l69 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3100 1330 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 1560 0 0 {name=l71 sig_type=std_logic lab=vss}
N 3020 1440 2980 1440 {lab=ck}
N 3020 1480 2980 1480 {lab=ckb}
N 3100 1360 3100 1330 {lab=vdd}
N 3100 1530 3100 1560 {lab=vss}
N 3180 1400 3380 1400 {lab=fe}

T {MPF11 W=1.3, MNF11 W=0.65
MPF12 W=2.0, MNF12 W=1.0, L=0.15
pe buffer and its output to ctrl} 3360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1320 0 0 {name=MPF11 L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1460 0 0 {name=MNF11 L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1100 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3400 1700 0 0 {name=l73 sig_type=std_logic lab=vss}
N 3400 1100 3440 1100 {lab=vdd}
N 3420 1290 3420 1100 {lab=vdd}
N 3420 1320 3440 1320 {lab=vdd}
N 3440 1320 3440 1100 {lab=vdd}
N 3380 1320 3380 1460 {lab=fe}
N 3420 1350 3420 1430 {lab=peb}
N 3420 1490 3420 1700 {lab=vss}
N 3420 1460 3440 1460 {lab=vss}
N 3440 1460 3440 1700 {lab=vss}
N 3400 1700 3440 1700 {lab=vss}
N 3420 1400 3680 1400 {lab=peb}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1320 0 0 {name=MPF12 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1460 0 0 {name=MNF12 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3700 1100 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3700 1700 0 0 {name=l75 sig_type=std_logic lab=vss}
N 3700 1100 3740 1100 {lab=vdd}
N 3720 1290 3720 1100 {lab=vdd}
N 3720 1320 3740 1320 {lab=vdd}
N 3740 1320 3740 1100 {lab=vdd}
N 3680 1320 3680 1460 {lab=peb}
N 3720 1350 3720 1430 {lab=pe}
N 3720 1490 3720 1700 {lab=vss}
N 3720 1460 3740 1460 {lab=vss}
N 3740 1460 3740 1700 {lab=vss}
N 3700 1700 3740 1700 {lab=vss}
N 3720 1400 3900 1400 {lab=pe}
