v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drst: div_rstb retimed to a rising edge of clk2, cleared at once while it is low} -140 -520 0 0 0.4 0.4 {}
T {Master transparent while clk is low (D is high), slave while clk is high: q rises two stages after the first clk2 rise that sees rstb high.} -140 -470 0 0 0.2 0.2 {}
T {The 2/3 chain decides its start about 210 ps ahead of a clk2 rise at ss_hot (150 ps at tt), so q must change far from there: just after a rise it has most of a clk2 period.} -140 -446 0 0 0.2 0.2 {}
T {rstb low clears m (M7) and q (M26) at once, so every run starts from a known state.} -140 -422 0 0 0.2 0.2 {}
C {devices/iopin.sym} -140 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 320 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 0 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -140 0 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} 2520 -140 0 0 {name=p5 lab=q}

N -140 -320 20 -320 {lab=vdd}
N 20 -320 340 -320 {lab=vdd}
N 340 -320 660 -320 {lab=vdd}
N 660 -320 980 -320 {lab=vdd}
N 980 -320 1300 -320 {lab=vdd}
N 1300 -320 1620 -320 {lab=vdd}
N 1620 -320 1940 -320 {lab=vdd}
N 1940 -320 2740 -320 {lab=vdd}
N 2740 -320 3060 -320 {lab=vdd}
N 3060 -320 3300 -320 {lab=vdd}
N -140 320 20 320 {lab=vss}
N 20 320 340 320 {lab=vss}
N 340 320 660 320 {lab=vss}
N 660 320 980 320 {lab=vss}
N 980 320 1300 320 {lab=vss}
N 1300 320 1620 320 {lab=vss}
N 1620 320 1940 320 {lab=vss}
N 1940 320 2260 320 {lab=vss}
N 2260 320 2400 320 {lab=vss}
N 2400 320 2740 320 {lab=vss}
N 2740 320 3060 320 {lab=vss}

T {rst} 0 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 -270 20 -320 {lab=vdd}
N 20 270 20 320 {lab=vss}
N -140 0 -20 0 {lab=rstb}
N -20 -240 -20 0 {lab=rstb}
N -20 0 -20 240 {lab=rstb}
N 20 -210 20 0 {lab=rst}
N 20 0 20 210 {lab=rst}
N 20 0 100 0 {lab=rst}
C {devices/lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=rst}
T {M1 0.84/0.15, M2 0.42/0.15
small: ctrl's wire sees little} 150 -120 0 0 0.18 0.18 {}

T {c} 320 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 240 0 1 {name=l5 sig_type=std_logic lab=vss}
N 340 -270 340 -320 {lab=vdd}
N 340 270 340 320 {lab=vss}
N 200 0 300 0 {lab=clk}
N 300 -240 300 0 {lab=clk}
N 300 0 300 240 {lab=clk}
N 340 -210 340 0 {lab=c}
N 340 0 340 210 {lab=c}
N 340 0 420 0 {lab=c}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=c}
N 420 0 620 0 {lab=c}

T {cb} 640 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -240 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -240 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 240 0 1 {name=l42 sig_type=std_logic lab=vss}
N 660 -270 660 -320 {lab=vdd}
N 660 270 660 320 {lab=vss}
N 620 -240 620 0 {lab=c}
N 620 0 620 240 {lab=c}
N 660 -210 660 0 {lab=cb}
N 660 0 660 210 {lab=cb}
N 660 0 740 0 {lab=cb}
C {devices/lab_pin.sym} 740 0 0 1 {name=l43 sig_type=std_logic lab=cb}
T {M27 1.0/0.15, M28 0.5/0.15
cb opens the master a
stage after c has closed
the slave on a clk2 fall} 740 -150 0 0 0.18 0.18 {}


T {M3 1.0/0.15, M4 0.5/0.15
the only load on clk2,
which must still run the
chain at 2.7 GHz, ss_hot} 420 -150 0 0 0.18 0.18 {}

T {master: m = 1 while clk is low} 880 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -160 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 240 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l11 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 940 240 0 0 {name=l12 sig_type=std_logic lab=rst}
N 980 -270 980 -320 {lab=vdd}
N 980 -210 980 -190 {lab=pa}
N 980 -130 980 0 {lab=m}
N 980 0 980 210 {lab=m}
N 980 270 980 320 {lab=vss}
N 980 0 1300 0 {lab=m}
T {M5, M6 1.5/0.15
fast rise of m, so the
master's window is narrow} 1090 -230 0 0 0.18 0.18 {}
T {M7 0.84/0.15
clears m at once} 1090 180 0 0 0.18 0.18 {}

T {master hold while clk is high} 1200 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -160 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 160 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l17 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l18 sig_type=std_logic lab=cb}
N 1300 -270 1300 -320 {lab=vdd}
N 1300 -210 1300 -190 {lab=pb}
N 1300 -130 1300 0 {lab=m}
N 1300 0 1300 130 {lab=m}
N 1300 190 1300 210 {lab=nb}
N 1300 270 1300 320 {lab=vss}
N 1200 -240 1260 -240 {lab=mb}
N 1200 -240 1200 -80 {lab=mb}
N 1200 -80 1200 240 {lab=mb}
N 1200 240 1260 240 {lab=mb}
N 1300 0 1580 0 {lab=m}
T {M10, M11 1.0/0.15
M12, M13 0.6/0.15
regenerate a master caught
at the clk2 rise} 1410 30 0 0 0.18 0.18 {}

T {mb} 1600 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M9 L=0.15 W=0.75 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1620 -270 1620 -320 {lab=vdd}
N 1620 270 1620 320 {lab=vss}
N 1580 -240 1580 0 {lab=m}
N 1580 0 1580 240 {lab=m}
N 1620 -210 1620 -80 {lab=mb}
N 1620 -80 1620 0 {lab=mb}
N 1620 0 1620 210 {lab=mb}
N 1620 -80 1200 -80 {lab=mb}
N 1620 0 1840 0 {lab=mb}
T {M8 1.5/0.15, M9 0.75/0.15
drives the slave's 2 um
gate and the hold} 1650 30 0 0 0.18 0.18 {}

T {slave: q = not mb while clk is high} 1820 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -240 0 0 {name=M14 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -160 0 0 {name=M15 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 160 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -240 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 160 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l25 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l26 sig_type=std_logic lab=cb}
N 1940 -270 1940 -320 {lab=vdd}
N 1940 -210 1940 -190 {lab=pc}
N 1940 -130 1940 0 {lab=q}
N 1940 0 1940 130 {lab=q}
N 1940 190 1940 210 {lab=nc}
N 1940 270 1940 320 {lab=vss}
N 1840 -240 1900 -240 {lab=mb}
N 1840 -240 1840 0 {lab=mb}
N 1840 0 1840 240 {lab=mb}
N 1840 240 1900 240 {lab=mb}
T {M14, M15 2.0/0.15
c falls on the clk2 rise,
q rises a stage later} 2060 -250 0 0 0.18 0.18 {}
T {M16, M17 1.0/0.15
q low while the master
is clear} 1970 30 0 0 0.18 0.18 {}

T {clear} 2220 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 240 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 240 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l28 sig_type=std_logic lab=rst}
N 2260 270 2260 320 {lab=vss}
N 1940 0 2260 0 {lab=q}
N 2260 0 2260 210 {lab=q}
T {M26 1.0/0.15
q low two stages
after rstb falls} 2080 130 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 240 0 0 {name=C1
m=1
value=5f
footprint=1206
device="wire load"}
N 2400 270 2400 320 {lab=vss}
N 2260 0 2400 0 {lab=q}
N 2400 0 2400 210 {lab=q}
T {C1 5f
wire to the three
div23 rstb inputs} 2420 60 0 0 0.18 0.18 {}
N 2400 0 2520 0 {lab=q}
N 2520 0 2520 -140 {lab=q}
N 2520 0 2740 0 {lab=q}

T {slave hold while clk is low} 2620 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -240 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -160 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 160 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 240 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -240 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 -160 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 -160 0 0 {name=l33 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2700 160 0 0 {name=l34 sig_type=std_logic lab=c}
N 2740 -270 2740 -320 {lab=vdd}
N 2740 -210 2740 -190 {lab=pe}
N 2740 -130 2740 0 {lab=q}
N 2740 0 2740 130 {lab=q}
N 2740 190 2740 210 {lab=ne}
N 2740 270 2740 320 {lab=vss}
N 2640 -240 2700 -240 {lab=qb}
N 2640 -240 2640 -80 {lab=qb}
N 2640 -80 2640 240 {lab=qb}
N 2640 240 2700 240 {lab=qb}
N 2740 0 3020 0 {lab=q}
T {M22, M23 1.0/0.15
M24, M25 0.84/0.15
hold q, and pull it low
with rstb low and clk low} 2770 30 0 0 0.18 0.18 {}

T {qb = nand(q, rstb)} 3000 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -240 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -240 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 160 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 240 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -240 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3300 -240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 160 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 240 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 -240 0 0 {name=l39 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l40 sig_type=std_logic lab=rstb}
N 3060 -270 3060 -320 {lab=vdd}
N 3300 -270 3300 -320 {lab=vdd}
N 3060 -210 3060 -180 {lab=qb}
N 3300 -210 3300 -180 {lab=qb}
N 3060 -180 3300 -180 {lab=qb}
N 3060 -180 3060 -80 {lab=qb}
N 3060 -80 3060 130 {lab=qb}
N 3060 -80 2640 -80 {lab=qb}
N 3060 190 3060 210 {lab=nd}
N 3060 270 3060 320 {lab=vss}
N 3020 -240 3020 0 {lab=q}
N 3020 0 3020 160 {lab=q}
T {M18-M21 0.84/0.15
rstb low sets qb, so
the hold lets q go} 3100 30 0 0 0.18 0.18 {}
