v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_ff: static flip-flop of the 7474 form with D tied high, cleared while clrb is low} 100 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 600 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 100 160 0 0 {name=p4 lab=clrb}
C {devices/opin.sym} 4000 -400 0 0 {name=p5 lab=q}
C {devices/opin.sym} 4000 0 0 0 {name=p6 lab=qb}

T {MP4a, MP4b W=1.0 L=0.15
MN4a, MN4b W=1.0 L=0.15
x4 = nand(x3, clrb), the D = 1 gate
of the 7474 form, small for 100 MHz} 260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=MP4a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP4b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN4a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MN4b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 360 0 0 {name=l2 sig_type=std_logic lab=vss}
N 320 -200 440 -200 {lab=vdd}
N 320 -110 320 -200 {lab=vdd}
N 320 -80 340 -80 {lab=vdd}
N 340 -80 340 -200 {lab=vdd}
N 320 -50 320 -20 {lab=x4}
N 420 -110 420 -200 {lab=vdd}
N 420 -80 440 -80 {lab=vdd}
N 440 -80 440 -200 {lab=vdd}
N 420 -50 420 -20 {lab=x4}
N 320 -20 520 -20 {lab=x4}
N 520 -20 520 30 {lab=x4}
N 280 -80 280 60 {lab=x3}
N 380 -80 380 160 {lab=clrb}
N 240 60 480 60 {lab=x3}
N 100 160 480 160 {lab=clrb}
N 520 90 520 130 {}
N 520 190 520 360 {lab=vss}
N 520 60 540 60 {lab=vss}
N 520 160 540 160 {lab=vss}
N 540 60 540 360 {lab=vss}
N 500 360 540 360 {lab=vss}
N 520 0 600 0 {lab=x4}
N 600 0 600 440 {lab=x4}
N 600 440 2140 440 {lab=x4}

T {MP1a, MP1b W=1.0 L=0.15
MN1a, MN1b W=1.0 L=0.15
x1 = nand(x4, x2), small for 100 MHz} 860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MP1a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MP1b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MN1a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=MN1b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l4 sig_type=std_logic lab=vss}
N 920 -200 1040 -200 {lab=vdd}
N 920 -110 920 -200 {lab=vdd}
N 920 -80 940 -80 {lab=vdd}
N 940 -80 940 -200 {lab=vdd}
N 920 -50 920 -20 {lab=x1}
N 1020 -110 1020 -200 {lab=vdd}
N 1020 -80 1040 -80 {lab=vdd}
N 1040 -80 1040 -200 {lab=vdd}
N 1020 -50 1020 -20 {lab=x1}
N 920 -20 1120 -20 {lab=x1}
N 1120 -20 1120 30 {lab=x1}
N 880 -80 880 60 {lab=x4}
N 980 -80 980 160 {lab=x2}
N 600 60 1080 60 {lab=x4}
N 800 160 1080 160 {lab=x2}
N 1120 90 1120 130 {}
N 1120 190 1120 360 {lab=vss}
N 1120 60 1140 60 {lab=vss}
N 1120 160 1140 160 {lab=vss}
N 1140 60 1140 360 {lab=vss}
N 1100 360 1140 360 {lab=vss}
N 1120 0 1300 0 {lab=x1}
N 1300 0 1300 60 {lab=x1}

T {MP2a-c W=2.0 L=0.15
MN2a-c W=1.5 L=0.15
x2 sets q on the edge and must rise
fast on clear, so wider than the rest} 1460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -80 0 0 {name=MP2a L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MP2b L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -80 0 0 {name=MP2c L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MN2a L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MN2b L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MN2c L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 360 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l8 sig_type=std_logic lab=clrb}
N 1520 -200 1740 -200 {lab=vdd}
N 1520 -110 1520 -200 {lab=vdd}
N 1520 -80 1540 -80 {lab=vdd}
N 1540 -80 1540 -200 {lab=vdd}
N 1520 -50 1520 -20 {lab=x2}
N 1620 -110 1620 -200 {lab=vdd}
N 1620 -80 1640 -80 {lab=vdd}
N 1640 -80 1640 -200 {lab=vdd}
N 1620 -50 1620 -20 {lab=x2}
N 1720 -110 1720 -200 {lab=vdd}
N 1720 -80 1740 -80 {lab=vdd}
N 1740 -80 1740 -200 {lab=vdd}
N 1720 -50 1720 -20 {lab=x2}
N 1520 -20 1820 -20 {lab=x2}
N 1820 -20 1820 30 {lab=x2}
N 1480 -80 1480 60 {lab=x1}
N 1580 -80 1580 160 {lab=clk}
N 1680 -80 1680 260 {lab=clrb}
N 1300 60 1780 60 {lab=x1}
N 1400 160 1780 160 {lab=clk}
N 1440 260 1780 260 {lab=clrb}
N 1820 90 1820 130 {}
N 1820 190 1820 230 {}
N 1820 290 1820 360 {lab=vss}
N 1820 60 1840 60 {lab=vss}
N 1820 160 1840 160 {lab=vss}
N 1820 260 1840 260 {lab=vss}
N 1840 60 1840 360 {lab=vss}
N 1800 360 1840 360 {lab=vss}
N 1820 0 1960 0 {lab=x2}
N 1960 0 1960 400 {lab=x2}
N 800 400 2820 400 {lab=x2}
N 800 400 800 160 {lab=x2}

T {MP3a-c W=1.0 L=0.15
MN3a-c W=1.26 L=0.15
x3 = nand(x2, clk, x4), small} 2160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -80 0 0 {name=MP3a L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -80 0 0 {name=MP3b L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -80 0 0 {name=MP3c L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 60 0 0 {name=MN3a L=0.15 W=1.26 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MN3b L=0.15 W=1.26 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 260 0 0 {name=MN3c L=0.15 W=1.26 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 360 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l11 sig_type=std_logic lab=clk}
N 2220 -200 2440 -200 {lab=vdd}
N 2220 -110 2220 -200 {lab=vdd}
N 2220 -80 2240 -80 {lab=vdd}
N 2240 -80 2240 -200 {lab=vdd}
N 2220 -50 2220 -20 {lab=x3}
N 2320 -110 2320 -200 {lab=vdd}
N 2320 -80 2340 -80 {lab=vdd}
N 2340 -80 2340 -200 {lab=vdd}
N 2320 -50 2320 -20 {lab=x3}
N 2420 -110 2420 -200 {lab=vdd}
N 2420 -80 2440 -80 {lab=vdd}
N 2440 -80 2440 -200 {lab=vdd}
N 2420 -50 2420 -20 {lab=x3}
N 2220 -20 2520 -20 {lab=x3}
N 2520 -20 2520 30 {lab=x3}
N 2180 -80 2180 60 {lab=x2}
N 2280 -80 2280 160 {lab=clk}
N 2380 -80 2380 260 {lab=x4}
N 1960 60 2480 60 {lab=x2}
N 2100 160 2480 160 {lab=clk}
N 2140 260 2480 260 {lab=x4}
N 2140 440 2140 260 {lab=x4}
N 2520 90 2520 130 {}
N 2520 190 2520 230 {}
N 2520 290 2520 360 {lab=vss}
N 2520 60 2540 60 {lab=vss}
N 2520 160 2540 160 {lab=vss}
N 2520 260 2540 260 {lab=vss}
N 2540 60 2540 360 {lab=vss}
N 2500 360 2540 360 {lab=vss}
N 2520 0 2640 0 {lab=x3}
N 2640 0 2640 480 {lab=x3}
N 240 480 3400 480 {lab=x3}
N 240 480 240 60 {lab=x3}

T {MP5a, MP5b W=1.5 L=0.15
MN5a, MN5b W=2.0 L=0.15
sets q two gates after the edge, wide
to drive the reset NAND and the outputs} 2860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -80 0 0 {name=MP5a L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -80 0 0 {name=MP5b L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 60 0 0 {name=MN5a L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 160 0 0 {name=MN5b L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 360 0 0 {name=l13 sig_type=std_logic lab=vss}
N 2920 -200 3040 -200 {lab=vdd}
N 2920 -110 2920 -200 {lab=vdd}
N 2920 -80 2940 -80 {lab=vdd}
N 2940 -80 2940 -200 {lab=vdd}
N 2920 -50 2920 -20 {lab=q}
N 3020 -110 3020 -200 {lab=vdd}
N 3020 -80 3040 -80 {lab=vdd}
N 3040 -80 3040 -200 {lab=vdd}
N 3020 -50 3020 -20 {lab=q}
N 2920 -20 3120 -20 {lab=q}
N 3120 -20 3120 30 {lab=q}
N 2880 -80 2880 60 {lab=x2}
N 2980 -80 2980 160 {lab=qb}
N 2820 60 3080 60 {lab=x2}
N 2860 160 3080 160 {lab=qb}
N 2820 400 2820 60 {lab=x2}
N 3120 90 3120 130 {}
N 3120 190 3120 360 {lab=vss}
N 3120 60 3140 60 {lab=vss}
N 3120 160 3140 160 {lab=vss}
N 3140 60 3140 360 {lab=vss}
N 3100 360 3140 360 {lab=vss}
N 3120 0 3300 0 {lab=q}
N 3300 -400 3300 60 {lab=q}
N 3300 -400 4000 -400 {lab=q}

T {MP6a-c W=1.5 L=0.15
MN6a-c W=1.5 L=0.15
clrb clears q in two gates} 3460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -80 0 0 {name=MP6a L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -80 0 0 {name=MP6b L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -80 0 0 {name=MP6c L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 60 0 0 {name=MN6a L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 160 0 0 {name=MN6b L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 260 0 0 {name=MN6c L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3800 360 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3440 260 0 0 {name=l16 sig_type=std_logic lab=clrb}
N 3520 -200 3740 -200 {lab=vdd}
N 3520 -110 3520 -200 {lab=vdd}
N 3520 -80 3540 -80 {lab=vdd}
N 3540 -80 3540 -200 {lab=vdd}
N 3520 -50 3520 -20 {lab=qb}
N 3620 -110 3620 -200 {lab=vdd}
N 3620 -80 3640 -80 {lab=vdd}
N 3640 -80 3640 -200 {lab=vdd}
N 3620 -50 3620 -20 {lab=qb}
N 3720 -110 3720 -200 {lab=vdd}
N 3720 -80 3740 -80 {lab=vdd}
N 3740 -80 3740 -200 {lab=vdd}
N 3720 -50 3720 -20 {lab=qb}
N 3520 -20 3820 -20 {lab=qb}
N 3820 -20 3820 30 {lab=qb}
N 3480 -80 3480 60 {lab=q}
N 3580 -80 3580 160 {lab=x3}
N 3680 -80 3680 260 {lab=clrb}
N 3300 60 3780 60 {lab=q}
N 3400 160 3780 160 {lab=x3}
N 3440 260 3780 260 {lab=clrb}
N 3400 480 3400 160 {lab=x3}
N 3820 90 3820 130 {}
N 3820 190 3820 230 {}
N 3820 290 3820 360 {lab=vss}
N 3820 60 3840 60 {lab=vss}
N 3820 160 3840 160 {lab=vss}
N 3820 260 3840 260 {lab=vss}
N 3840 60 3840 360 {lab=vss}
N 3800 360 3840 360 {lab=vss}
N 3820 0 4000 0 {lab=qb}
N 3900 0 3900 440 {lab=qb}
N 2860 440 3900 440 {lab=qb}
N 2860 440 2860 160 {lab=qb}
