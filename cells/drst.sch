v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drst: div_rstb retimed to the falling edge of clk2, cleared at once while it is low} -140 -520 0 0 0.4 0.4 {}
T {Master transparent while clk is high (D is high), slave while clk is low: q rises one stage after the first clk fall that sees rstb high, about 100 ps at ss_hot,} -140 -470 0 0 0.2 0.2 {}
T {half a clk2 period before the 2/3 chain samples it. rstb low clears m (M7) and q (M26) at once, so every run starts from a known state.} -140 -446 0 0 0.2 0.2 {}
C {devices/iopin.sym} -140 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 320 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 0 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -140 0 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} 2200 -140 0 0 {name=p5 lab=q}

N -140 -320 20 -320 {lab=vdd}
N 20 -320 340 -320 {lab=vdd}
N 340 -320 660 -320 {lab=vdd}
N 660 -320 980 -320 {lab=vdd}
N 980 -320 1300 -320 {lab=vdd}
N 1300 -320 1620 -320 {lab=vdd}
N 1620 -320 2420 -320 {lab=vdd}
N 2420 -320 2740 -320 {lab=vdd}
N 2740 -320 2980 -320 {lab=vdd}
N -140 320 20 320 {lab=vss}
N 20 320 340 320 {lab=vss}
N 340 320 660 320 {lab=vss}
N 660 320 980 320 {lab=vss}
N 980 320 1300 320 {lab=vss}
N 1300 320 1620 320 {lab=vss}
N 1620 320 1940 320 {lab=vss}
N 1940 320 2080 320 {lab=vss}
N 2080 320 2420 320 {lab=vss}
N 2420 320 2740 320 {lab=vss}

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

T {cb} 320 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 240 0 1 {name=l5 sig_type=std_logic lab=vss}
N 340 -270 340 -320 {lab=vdd}
N 340 270 340 320 {lab=vss}
N 200 0 300 0 {lab=clk}
N 300 -240 300 0 {lab=clk}
N 300 0 300 240 {lab=clk}
N 340 -210 340 0 {lab=cb}
N 340 0 340 210 {lab=cb}
N 340 0 420 0 {lab=cb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=cb}
T {M3 1.0/0.15, M4 0.5/0.15
drives six clocked gates} 470 -120 0 0 0.18 0.18 {}

T {master: m = 1 while clk is high} 560 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -240 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -160 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -240 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 240 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l11 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 620 240 0 0 {name=l12 sig_type=std_logic lab=rst}
N 660 -270 660 -320 {lab=vdd}
N 660 -210 660 -190 {lab=pa}
N 660 -130 660 0 {lab=m}
N 660 0 660 210 {lab=m}
N 660 270 660 320 {lab=vss}
N 660 0 980 0 {lab=m}
T {M5, M6 1.5/0.15
fast rise of m, so the
master's window is narrow} 770 -230 0 0 0.18 0.18 {}
T {M7 0.84/0.15
clears m at once} 770 180 0 0 0.18 0.18 {}

T {master hold while clk is low} 880 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -160 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 940 160 0 0 {name=l18 sig_type=std_logic lab=cb}
N 980 -270 980 -320 {lab=vdd}
N 980 -210 980 -190 {lab=pb}
N 980 -130 980 0 {lab=m}
N 980 0 980 130 {lab=m}
N 980 190 980 210 {lab=nb}
N 980 270 980 320 {lab=vss}
N 880 -240 940 -240 {lab=mb}
N 880 -240 880 -80 {lab=mb}
N 880 -80 880 240 {lab=mb}
N 880 240 940 240 {lab=mb}
N 980 0 1260 0 {lab=m}
T {M10, M11 1.0/0.15
M12, M13 0.6/0.15
regenerate a master caught
at the clk fall (tau 17 ps
at ss_hot)} 1090 30 0 0 0.18 0.18 {}

T {mb} 1280 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M9 L=0.15 W=0.75 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1300 -270 1300 -320 {lab=vdd}
N 1300 270 1300 320 {lab=vss}
N 1260 -240 1260 0 {lab=m}
N 1260 0 1260 240 {lab=m}
N 1300 -210 1300 -80 {lab=mb}
N 1300 -80 1300 0 {lab=mb}
N 1300 0 1300 210 {lab=mb}
N 1300 -80 880 -80 {lab=mb}
N 1300 0 1520 0 {lab=mb}
T {M8 1.5/0.15, M9 0.75/0.15
drives the slave's 3 um
gate and the hold} 1330 30 0 0 0.18 0.18 {}

T {slave: q = not mb while clk is low} 1500 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=M14 L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=M15 L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l26 sig_type=std_logic lab=cb}
N 1620 -270 1620 -320 {lab=vdd}
N 1620 -210 1620 -190 {lab=pc}
N 1620 -130 1620 0 {lab=q}
N 1620 0 1620 130 {lab=q}
N 1620 190 1620 210 {lab=nc}
N 1620 270 1620 320 {lab=vss}
N 1520 -240 1580 -240 {lab=mb}
N 1520 -240 1520 0 {lab=mb}
N 1520 0 1520 240 {lab=mb}
N 1520 240 1580 240 {lab=mb}
T {M14, M15 3.0/0.15
clk falls, q rises in one
stage: the chain gets half
a clk2 period} 1740 -250 0 0 0.18 0.18 {}
T {M16, M17 1.0/0.15
q low while the master
is clear} 1650 30 0 0 0.18 0.18 {}

T {clear} 1900 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l28 sig_type=std_logic lab=rst}
N 1940 270 1940 320 {lab=vss}
N 1620 0 1940 0 {lab=q}
N 1940 0 1940 210 {lab=q}
T {M26 1.0/0.15
q low two stages
after rstb falls} 1760 130 0 0 0.18 0.18 {}
C {devices/capa.sym} 2080 240 0 0 {name=C1
m=1
value=5f
footprint=1206
device="wire load"}
N 2080 270 2080 320 {lab=vss}
N 1940 0 2080 0 {lab=q}
N 2080 0 2080 210 {lab=q}
T {C1 5f
wire to the three
div23 rstb inputs} 2100 60 0 0 0.18 0.18 {}
N 2080 0 2200 0 {lab=q}
N 2200 0 2200 -140 {lab=q}
N 2200 0 2420 0 {lab=q}

T {slave hold while clk is high} 2300 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -160 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l33 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l34 sig_type=std_logic lab=clk}
N 2420 -270 2420 -320 {lab=vdd}
N 2420 -210 2420 -190 {lab=pe}
N 2420 -130 2420 0 {lab=q}
N 2420 0 2420 130 {lab=q}
N 2420 190 2420 210 {lab=ne}
N 2420 270 2420 320 {lab=vss}
N 2320 -240 2380 -240 {lab=qb}
N 2320 -240 2320 -80 {lab=qb}
N 2320 -80 2320 240 {lab=qb}
N 2320 240 2380 240 {lab=qb}
N 2420 0 2700 0 {lab=q}
T {M22, M23 1.0/0.15
M24, M25 0.84/0.15
hold q, and pull it low
with rstb low and clk high} 2450 30 0 0 0.18 0.18 {}

T {qb = nand(q, rstb)} 2680 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -240 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -240 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 160 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 240 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -240 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 160 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 240 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2940 -240 0 0 {name=l39 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2700 240 0 0 {name=l40 sig_type=std_logic lab=rstb}
N 2740 -270 2740 -320 {lab=vdd}
N 2980 -270 2980 -320 {lab=vdd}
N 2740 -210 2740 -180 {lab=qb}
N 2980 -210 2980 -180 {lab=qb}
N 2740 -180 2980 -180 {lab=qb}
N 2740 -180 2740 -80 {lab=qb}
N 2740 -80 2740 130 {lab=qb}
N 2740 -80 2320 -80 {lab=qb}
N 2740 190 2740 210 {lab=nd}
N 2740 270 2740 320 {lab=vss}
N 2700 -240 2700 0 {lab=q}
N 2700 0 2700 160 {lab=q}
T {M18-M21 0.84/0.15
rstb low sets qb, so
the hold lets q go} 2780 30 0 0 0.18 0.18 {}
