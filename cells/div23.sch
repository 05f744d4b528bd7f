v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: Vaucher divide-by-2/3 cell in TSPC} 0 -720 0 0 0.5 0.5 {}
T {Two true single-phase clock flip-flops on clk, with the logic folded into their first stages (Q1 = NOT o1 = q, mo = NOT mb = modout):
    Q1' = NOT Q1 AND NOT(mo AND p), the prescaler, which toggles, or holds one extra clk period when mo and p are high
    mo' = Q1 AND modin, the end of cycle, one clk period wide once per cycle of the chain
The cell divides by 2, or by 3 once per chain cycle when p = 1. Three cells (the first on p0) divide by 8 + 4 p2 + 2 p1 + p0, and the last cell's modin is high.
The first cell's modout is the chain's cleanest output, retimed by its own clk, the fastest clock of the chain.
Every device is at L = 0.15 because modin must cross a cell within one clk period (the modin setup path failed at twice the minimum length).
rstb = 0 holds every cell at Q1 = 0 and mo = 1 (q low, modout high), the chain's state just after an fdiv rise, so fdiv stays high and rises again
about N input periods after the release. The first cell's clock keeps running, so it is held through stage 1 (pb and x2) and let go on a clk edge.
The other cells' clocks stop low, and M37 and M38 hold their outputs.} 0 -660 0 0 0.22 0.22 {}
C {devices/iopin.sym} -120 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 360 0 0 0 {name=p4 lab=p}
C {devices/ipin.sym} 40 -300 0 0 {name=p5 lab=modin}
C {devices/opin.sym} 3560 20 0 0 {name=p6 lab=modout}
C {devices/opin.sym} 2060 -200 3 0 {name=p7 lab=q}
C {devices/ipin.sym} 40 0 0 0 {name=p8 lab=rstb}
N -120 -400 3580 -400 {lab=vdd}
N -120 400 3580 400 {lab=vss}

T {reset and swallow gate} 100 -460 0 0 0.25 0.25 {}
T {M31 0.42
rst = NOT rstb,
minimum} 166 -174 0 0 0.2 0.2 {}
T {M32 0.42
minimum} 166 126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -160 0 0 {name=M31 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 140 0 0 {name=M32 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -190 160 -400 {lab=vdd}
N 160 170 160 400 {lab=vss}
N 160 -130 160 0 {lab=rst}
N 160 0 160 110 {lab=rst}
N 120 -160 120 0 {lab=rstb}
N 120 0 120 140 {lab=rstb}
N 40 0 120 0 {lab=rstb}
N 160 0 220 0 {lab=rst}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 sig_type=std_logic lab=rst}

T {M33 0.84
in series with M1,
rst high takes pb low} 506 -274 0 0 0.2 0.2 {}
T {M1 0.42
NOR with M33,
static, minimum} 506 -174 0 0 0.2 0.2 {}
T {M2 0.42
static, minimum} 506 126 0 0 0.2 0.2 {}
T {M34 0.42
NOR pull-down
beside M2, minimum} 706 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -260 0 0 {name=M33 hide_texts=true L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -160 0 0 {name=M1 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 140 0 0 {name=M2 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 140 0 1 {name=M34 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -290 500 -400 {lab=vdd}
N 500 -230 500 -190 {lab=j}
N 500 -130 500 20 {lab=pb}
N 500 20 500 80 {lab=pb}
N 500 80 500 110 {lab=pb}
N 500 80 680 80 {lab=pb}
N 680 80 680 110 {lab=pb}
N 500 170 500 400 {lab=vss}
N 680 170 680 400 {lab=vss}
N 460 -260 440 -260 {lab=rst}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l2 sig_type=std_logic lab=rst}
N 460 -160 440 -160 {lab=p}
N 440 -160 440 0 {lab=p}
N 440 0 440 140 {lab=p}
N 440 140 460 140 {lab=p}
N 360 0 440 0 {lab=p}
N 720 140 740 140 {lab=rst}
C {devices/lab_pin.sym} 740 140 0 1 {name=l3 sig_type=std_logic lab=rst}
N 500 20 840 20 {lab=pb}

T {FF1, the toggle, whose stage 1 gives x1 = NOT(o1 AND (mb OR pb)) while clk is low} 840 -470 0 0 0.25 0.25 {}
T {M4 1.5
swallow branch, three pfets
in series, as wide as M3} 906 -274 0 0 0.2 0.2 {}
T {M5 1.5
in series with M4,
same width} 906 -174 0 0 0.2 0.2 {}
T {M6 1.5
clocked pull-up, x1 rises
within the 370 ps low
phase at 1.35 GHz} 996 -64 0 0 0.2 0.2 {}
T {M9 1.0
p = 0 gives pb = 1,
a plain divide-by-2} 906 186 0 0 0.2 0.2 {}
T {M3 1.5
toggle pull-up, minimum L
for the modin path} 1236 -230 0 0 0.2 0.2 {}
T {M7 1.0
x1 falls through two in
series over a whole period} 1236 66 0 0 0.2 0.2 {}
T {M8 1.0
parallel with M9,
as wide as M7} 1236 214 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -260 0 0 {name=M4 hide_texts=true L=0.15 W=1.5 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -160 0 0 {name=M5 hide_texts=true L=0.15 W=1.5 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -210 0 1 {name=M3 hide_texts=true L=0.15 W=1.5 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -40 0 1 {name=M6 hide_texts=true L=0.15 W=1.5 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 80 0 1 {name=M7 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 200 0 1 {name=M8 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 200 0 0 {name=M9 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -290 900 -400 {lab=vdd}
N 1160 -240 1160 -400 {lab=vdd}
N 900 -230 900 -190 {lab=k}
N 900 -130 900 -100 {lab=f}
N 1160 -180 1160 -100 {lab=f}
N 900 -100 1160 -100 {lab=f}
N 900 -100 900 -70 {lab=f}
N 900 -10 900 20 {lab=x1}
N 900 20 1160 20 {lab=x1}
N 1160 20 1160 50 {lab=x1}
N 1160 110 1160 140 {lab=e}
N 900 140 1160 140 {lab=e}
N 900 140 900 170 {lab=e}
N 1160 140 1160 170 {lab=e}
N 900 230 900 400 {lab=vss}
N 1160 230 1160 400 {lab=vss}
N 860 -260 840 -260 {lab=mb}
C {devices/lab_pin.sym} 840 -260 0 0 {name=l4 sig_type=std_logic lab=mb}
N 860 -160 840 -160 {lab=pb}
N 840 -160 840 20 {lab=pb}
N 840 20 840 200 {lab=pb}
N 840 200 860 200 {lab=pb}
N 940 -40 950 -40 {lab=clk}
C {devices/lab_pin.sym} 950 -40 0 1 {name=l5 sig_type=std_logic lab=clk}
N 1200 200 1220 200 {lab=mb}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l6 sig_type=std_logic lab=mb}
N 1200 -210 1220 -210 {lab=o1}
N 1220 -330 1220 -210 {lab=o1}
N 1220 -210 1220 80 {lab=o1}
N 1220 80 1200 80 {lab=o1}
N 1160 20 1400 20 {lab=x1}

T {FF1
stages 2, 3} 1490 -130 0 0 0.25 0.25 {}
C {parts/div23_nlatch.sym} 1480 20 0 0 {name=x1}
N 1480 -60 1480 -400 {lab=vdd}
N 1480 100 1480 400 {lab=vss}
N 1440 100 1440 130 {lab=clk}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l7 sig_type=std_logic lab=clk}
N 1560 20 1620 20 {lab=o1}
N 1620 20 1620 -330 {lab=o1}
N 1620 -330 1220 -330 {lab=o1}

T {M37 0.42
rstb low holds
o1 high (q = 0)
where clk
has stopped} 1766 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 -150 0 1 {name=M37 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -180 1720 -400 {lab=vdd}
N 1720 -120 1720 20 {lab=o1}
N 1760 -150 1780 -150 {lab=rstb}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l8 sig_type=std_logic lab=rstb}
N 1620 20 1720 20 {lab=o1}
N 1720 20 1820 20 {lab=o1}
N 1820 20 1900 20 {lab=o1}
T {C3 5f
o1 wire} 1836 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 150 0 0 {name=C3 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 1820 20 1820 120 {lab=o1}
N 1820 180 1820 400 {lab=vss}

T {q = NOT o1} 1900 -470 0 0 0.25 0.25 {}
T {M16 2.0
next cell's clock,
FF2 input and
10 fF wire,
115 ps edges
at ss_hot} 1946 -164 0 0 0.2 0.2 {}
T {M17 1.0
half the pfet} 1946 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -150 0 0 {name=M16 hide_texts=true L=0.15 W=2.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 150 0 0 {name=M17 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 -180 1940 -400 {lab=vdd}
N 1940 180 1940 400 {lab=vss}
N 1940 -120 1940 20 {lab=q}
N 1940 20 1940 120 {lab=q}
N 1900 -150 1900 20 {lab=o1}
N 1900 20 1900 150 {lab=o1}
N 1940 20 2060 20 {lab=q}
N 2060 20 2140 20 {lab=q}
N 2060 20 2060 -200 {lab=q}
T {C1 10f
q wire} 2070 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 200 0 0 {name=C1 hide_texts=true m=1 value=10f footprint=1206 device="wire load"}
N 2060 20 2060 170 {lab=q}
N 2060 230 2060 400 {lab=vss}

T {FF2, the end of cycle, whose stage 1 gives x2 = NAND(q, modin) while clk is low, held low while rst = 1} 2140 -470 0 0 0.25 0.25 {}
T {M35 2.0
in series with M18 only. rst high
cuts the q branch, and modin, high
in the hold, keeps M19 off} 2206 -280 0 0 0.2 0.2 {}
T {M18 1.0
NAND pull-up, modin arrives
late (the critical path of
the chain), so not minimum} 2206 -174 0 0 0.2 0.2 {}
T {M20 1.0
clocked pull-up,
same width as M18} 2290 -56 0 0 0.2 0.2 {}
T {M21 1.0
x2 falls soon after
a late modin} 2206 66 0 0 0.2 0.2 {}
T {M22 1.0
as M21} 2206 166 0 0 0.2 0.2 {}
T {M19 1.0
as M18} 2506 -190 0 0 0.2 0.2 {}
T {M36 0.42
rst high holds x2 low,
so each clk edge samples
mb = 0 (mo = 1), minimum} 2566 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -260 0 0 {name=M35 hide_texts=true L=0.15 W=2.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -160 0 0 {name=M18 hide_texts=true L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2480 -210 0 1 {name=M19 hide_texts=true L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 -40 0 1 {name=M20 hide_texts=true L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 80 0 0 {name=M21 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 180 0 0 {name=M22 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 80 0 1 {name=M36 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2200 -290 2200 -400 {lab=vdd}
N 2460 -240 2460 -400 {lab=vdd}
N 2200 -230 2200 -190 {lab=u}
N 2200 -130 2200 -100 {lab=h}
N 2460 -180 2460 -100 {lab=h}
N 2200 -100 2460 -100 {lab=h}
N 2200 -100 2200 -70 {lab=h}
N 2200 -10 2200 20 {lab=x2}
N 2200 20 2200 50 {lab=x2}
N 2200 20 2460 20 {lab=x2}
N 2460 20 2460 50 {lab=x2}
N 2200 110 2200 150 {lab=g}
N 2200 210 2200 400 {lab=vss}
N 2460 110 2460 400 {lab=vss}
N 2160 -260 2140 -260 {lab=rst}
C {devices/lab_pin.sym} 2140 -260 0 0 {name=l9 sig_type=std_logic lab=rst}
N 2160 -160 2140 -160 {lab=q}
N 2140 -160 2140 20 {lab=q}
N 2140 20 2140 80 {lab=q}
N 2140 80 2160 80 {lab=q}
N 2240 -40 2250 -40 {lab=clk}
C {devices/lab_pin.sym} 2250 -40 0 1 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2160 180 0 0 {name=l11 sig_type=std_logic lab=modin}
N 2500 -210 2520 -210 {lab=modin}
C {devices/lab_pin.sym} 2520 -210 0 1 {name=l12 sig_type=std_logic lab=modin}
N 2500 80 2520 80 {lab=rst}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l13 sig_type=std_logic lab=rst}
N 2460 20 2820 20 {lab=x2}

T {FF2
stages 2, 3} 2910 -130 0 0 0.25 0.25 {}
C {parts/div23_nlatch.sym} 2900 20 0 0 {name=x2}
N 2900 -60 2900 -400 {lab=vdd}
N 2900 100 2900 400 {lab=vss}
N 2860 100 2860 130 {lab=clk}
C {devices/lab_pin.sym} 2860 130 0 0 {name=l14 sig_type=std_logic lab=clk}
N 2980 20 3040 20 {lab=mb}
N 3040 20 3040 -40 {lab=mb}
C {devices/lab_pin.sym} 3040 -40 0 1 {name=l15 sig_type=std_logic lab=mb}
N 3040 20 3120 20 {lab=mb}

T {M38 0.42
rst high holds mb low
(modout = 1) where
clk has stopped} 2930 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 150 0 0 {name=M38 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3120 20 3120 120 {lab=mb}
N 3120 180 3120 400 {lab=vss}
N 3080 150 3060 150 {lab=rst}
C {devices/lab_pin.sym} 3060 150 0 0 {name=l16 sig_type=std_logic lab=rst}
N 3120 20 3200 20 {lab=mb}
N 3200 20 3300 20 {lab=mb}
T {C4 5f
mb wire} 3216 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 150 0 0 {name=C4 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 3200 20 3200 120 {lab=mb}
N 3200 180 3200 400 {lab=vss}

T {modout = NOT mb} 3280 -470 0 0 0.25 0.25 {}
T {M29 2.0
fdiv into the PFD
input and its 10 fF
run, 55-70 ps
edges at ss_hot} 3346 -164 0 0 0.2 0.2 {}
T {M30 1.0
half the pfet} 3346 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3320 -150 0 0 {name=M29 hide_texts=true L=0.15 W=2.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3320 150 0 0 {name=M30 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3340 -180 3340 -400 {lab=vdd}
N 3340 180 3340 400 {lab=vss}
N 3340 -120 3340 20 {lab=modout}
N 3340 20 3340 120 {lab=modout}
N 3300 -150 3300 20 {lab=mb}
N 3300 20 3300 150 {lab=mb}
N 3340 20 3460 20 {lab=modout}
N 3460 20 3560 20 {lab=modout}
T {C2 5f
modout run} 3476 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3460 200 0 0 {name=C2 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 3460 20 3460 170 {lab=modout}
N 3460 230 3460 400 {lab=vss}
