v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: Vaucher divide-by-2/3 cell in TSPC (first cut, schematic)} 0 -420 0 0 0.5 0.5 {}
T {Two true single-phase clock flip-flops on clk, logic folded into their first stages (Q1 = NOT o1 = q, mo = NOT mb = modout):} 0 -370 0 0 0.25 0.25 {}
T {  Q1' = NOT Q1 AND NOT(mo AND p)   (prescaler: toggles, or holds one extra clk period when mo and p are high)} 0 -348 0 0 0.25 0.25 {}
T {  mo' = Q1 AND modin               (end-of-cycle: one clk period wide, once per cycle of the chain)} 0 -326 0 0 0.25 0.25 {}
T {Divides by 2, or by 3 once per chain cycle when p = 1. Three cells (first p = p0) divide by 8 + 4 p2 + 2 p1 + p0; the last cell's modin is high.} 0 -304 0 0 0.25 0.25 {}
T {The first cell's modout is the chain's cleanest output: retimed by its own clk, the highest clock of the chain.} 0 -282 0 0 0.25 0.25 {}
T {All devices at L = 0.15 um: modin must cross a cell within one clk period (design note: div23, modin setup path missed at twice-minimum length).} 0 -260 0 0 0.25 0.25 {}
T {rstb = 0 holds every cell at Q1 = 0, mo = 1 (q low, modout high), the chain's state just after an fdiv rise: fdiv stays high, and after release it rises again about N input periods later.} 0 -238 0 0 0.25 0.25 {}
T {The first cell's clock keeps running, so it is held through stage 1 (pb and x2) and let go on a clk edge; the other cells' clocks stop low, and M37 and M38 hold their outputs.} 0 -216 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -170 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 280 -170 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 400 -170 0 0 {name=p4 lab=p}
C {devices/ipin.sym} 520 -170 0 0 {name=p5 lab=modin}
C {devices/opin.sym} 640 -170 0 0 {name=p6 lab=modout}
C {devices/opin.sym} 760 -170 0 0 {name=p7 lab=q}
C {devices/ipin.sym} 880 -170 0 0 {name=p8 lab=rstb}
T {Static gates: pb = NOT(p OR rst), rst = NOT rstb (rst = 1 turns the swallow branch of FF1 on)} 0 -78 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -28 0 0 {name=l1 sig_type=std_logic lab=j}
C {devices/lab_pin.sym} 40 2 0 0 {name=l2 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 80 32 0 0 {name=l3 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 2 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1: W=0.42 L=0.15
NOR with M33; static level: minimum} 0 47 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -28 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 2 0 0 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 340 32 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2 0 0 {name=l8 sig_type=std_logic lab=vss}
T {M2: W=0.42 L=0.15
static level: minimum} 260 47 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 2 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -28 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 2 0 0 {name=l130 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 600 32 0 0 {name=l131 sig_type=std_logic lab=j}
C {devices/lab_pin.sym} 600 2 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {M33: W=0.84 L=0.15
in series with M1: rst = 1 takes pb low, so x1 stays high while mb is low (Q1 = 0);
twice minimum for a quicker pb edge at release} 520 47 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -28 0 0 {name=l133 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 2 0 0 {name=l134 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 860 32 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2 0 0 {name=l136 sig_type=std_logic lab=vss}
T {M34: W=0.42 L=0.15
NOR pull-down beside M2: minimum} 780 47 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -28 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 2 0 0 {name=l138 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1120 32 0 0 {name=l139 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1120 2 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {M31: W=0.42 L=0.15
rst = NOT rstb, for the forcing nfets and M33, M35: minimum} 1040 47 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -28 0 0 {name=l141 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1340 2 0 0 {name=l142 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1380 32 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 2 0 0 {name=l144 sig_type=std_logic lab=vss}
T {M32: W=0.42 L=0.15
minimum} 1300 47 0 0 0.16 0.16 {}
T {FF1 (the divide-by-2/3 toggle), stage 1: x1 = NOT(o1 AND (mb OR pb)) while clk is low} 0 262 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 342 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 312 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 342 0 0 {name=l10 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 372 0 0 {name=l11 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 342 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {M3: W=1.5 L=0.15
toggle pull-up; minimum L: the modin path of the chain needs it} 0 387 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 342 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 312 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 342 0 0 {name=l14 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 340 372 0 0 {name=l15 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 340 342 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {M4: W=1.5 L=0.15
swallow branch (mb low, p high hold x1 up): three pfets in series, so as wide as M3} 260 387 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 342 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 312 0 0 {name=l17 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 560 342 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 600 372 0 0 {name=l19 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 600 342 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {M5: W=1.5 L=0.15
in series with M4, same width} 520 387 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 342 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 312 0 0 {name=l21 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 820 342 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 372 0 0 {name=l23 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 860 342 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {M6: W=1.5 L=0.15
clocked pull-up: x1 rises within the 370 ps low phase at 1.35 GHz} 780 387 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 342 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 312 0 0 {name=l25 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1080 342 0 0 {name=l26 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1120 372 0 0 {name=l27 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1120 342 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M7: W=1.0 L=0.15
1 um: x1 falls through two in series, over a whole period} 1040 387 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 342 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 312 0 0 {name=l29 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1340 342 0 0 {name=l30 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1380 372 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 342 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M8: W=1.0 L=0.15
parallel with M9, same width as M7} 1300 387 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 582 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 552 0 0 {name=l33 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 40 582 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 612 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 582 0 0 {name=l36 sig_type=std_logic lab=vss}
T {M9: W=1.0 L=0.15
p = 0: pb = 1, plain divide-by-2; same width as M7} 0 627 0 0 0.16 0.16 {}
T {FF1, stage 2 (y1 precharged while clk is low) and stage 3 (o1 = NOT y1 while clk is high); M37 holds o1 high while rstb = 0} 0 842 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 922 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 892 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 922 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 952 0 0 {name=l39 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 80 922 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {M10: W=1.0 L=0.15
precharges y1 within the low phase} 0 967 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 922 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 892 0 0 {name=l41 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 300 922 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 340 952 0 0 {name=l43 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 340 922 0 0 {name=l44 sig_type=std_logic lab=vss}
T {M11: W=1.0 L=0.15
1 um pair: y1 falls early in the high phase} 260 967 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 922 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 892 0 0 {name=l45 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 560 922 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 952 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 922 0 0 {name=l48 sig_type=std_logic lab=vss}
T {M12: W=1.0 L=0.15
clocked foot, same width as M11} 520 967 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 922 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 892 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 922 0 0 {name=l50 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 860 952 0 0 {name=l51 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 860 922 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {M13: W=1.5 L=0.15
1.5 um: o1 drives the feedback (M3, M7) and the q buffer} 780 967 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 922 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 892 0 0 {name=l53 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1080 922 0 0 {name=l54 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1120 952 0 0 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1120 922 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M14: W=1.0 L=0.15
1 um pair: o1 falls early in the high phase} 1040 967 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 922 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 892 0 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1340 922 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 952 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 922 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M15: W=1.0 L=0.15
clocked foot, same width as M14} 1300 967 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 922 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 892 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 922 0 0 {name=l146 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1640 952 0 0 {name=l147 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1640 922 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {M37: W=0.42 L=0.15
rstb = 0 holds o1 high (q = 0) where clk has stopped (second and third cell);
no fight where clk runs, since x1 is then high: minimum} 1560 967 0 0 0.16 0.16 {}
T {Output q = NOT o1: the cell's divided clock (next cell's clk) and FF2's input} 0 1182 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1262 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1232 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1262 0 0 {name=l62 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 1292 0 0 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 1262 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {M16: W=2.0 L=0.15
next cell's clock, FF2 input and 10 fF wire: 115 ps edges at ss_hot} 0 1307 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1262 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1232 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 300 1262 0 0 {name=l66 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 340 1292 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1262 0 0 {name=l68 sig_type=std_logic lab=vss}
T {M17: W=1.0 L=0.15
half the pfet} 260 1307 0 0 0.16 0.16 {}
T {FF2 (end-of-cycle), stage 1: x2 = NAND(q, modin) while clk is low, held low while rst = 1} 0 1522 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1602 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1572 0 0 {name=l69 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 40 1602 0 0 {name=l70 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 1632 0 0 {name=l71 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 80 1602 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {M18: W=1.0 L=0.15
NAND pull-up: modin arrives late (the chain's critical path), so not minimum} 0 1647 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1602 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1572 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1602 0 0 {name=l74 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 340 1632 0 0 {name=l75 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 340 1602 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {M19: W=1.0 L=0.15
as M18} 260 1647 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 1602 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1572 0 0 {name=l77 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 560 1602 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 1632 0 0 {name=l79 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 600 1602 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {M20: W=1.0 L=0.15
clocked pull-up, same width as M18} 520 1647 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1602 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1572 0 0 {name=l81 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 1602 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 1632 0 0 {name=l83 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 860 1602 0 0 {name=l84 sig_type=std_logic lab=vss}
T {M21: W=1.0 L=0.15
1 um pair: x2 falls soon after a late modin} 780 1647 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1602 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1572 0 0 {name=l85 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1080 1602 0 0 {name=l86 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1120 1632 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1602 0 0 {name=l88 sig_type=std_logic lab=vss}
T {M22: W=1.0 L=0.15
as M21} 1040 1647 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1602 0 0 {name=M35 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1572 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 1602 0 0 {name=l150 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1380 1632 0 0 {name=l151 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1380 1602 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {M35: W=2.0 L=0.15
in series with M18 only: rst = 1 cuts the q branch, and modin, high in the hold, keeps M19 off;
the modin branch (the critical path) stays two pfets deep; twice M18 for the q branch's speed} 1300 1647 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1602 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1572 0 0 {name=l153 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1600 1602 0 0 {name=l154 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1640 1632 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 1602 0 0 {name=l156 sig_type=std_logic lab=vss}
T {M36: W=0.42 L=0.15
rst = 1 holds x2 low, so each clk edge samples mb = 0 (mo = 1): minimum} 1560 1647 0 0 0.16 0.16 {}
T {FF2, stages 2 and 3: mb = NOT(q AND modin) sampled on the rising clk edge; M38 holds mb low while rst = 1} 0 1862 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1942 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1912 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1942 0 0 {name=l90 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 1972 0 0 {name=l91 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 80 1942 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {M23: W=1.0 L=0.15
precharges y2 within the low phase} 0 1987 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1942 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1912 0 0 {name=l93 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 300 1942 0 0 {name=l94 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 340 1972 0 0 {name=l95 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 340 1942 0 0 {name=l96 sig_type=std_logic lab=vss}
T {M24: W=1.0 L=0.15
1 um pair: y2 falls early in the high phase} 260 1987 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1942 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1912 0 0 {name=l97 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 560 1942 0 0 {name=l98 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 1972 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1942 0 0 {name=l100 sig_type=std_logic lab=vss}
T {M25: W=1.0 L=0.15
clocked foot, same width as M24} 520 1987 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1942 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1912 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1942 0 0 {name=l102 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 860 1972 0 0 {name=l103 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 860 1942 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {M26: W=1.5 L=0.15
1.5 um: mb drives M4, M8 and the modout buffer} 780 1987 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1942 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1912 0 0 {name=l105 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1080 1942 0 0 {name=l106 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1120 1972 0 0 {name=l107 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1120 1942 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M27: W=1.0 L=0.15
1 um pair: mb falls early in the high phase} 1040 1987 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1942 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1912 0 0 {name=l109 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1340 1942 0 0 {name=l110 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 1972 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1942 0 0 {name=l112 sig_type=std_logic lab=vss}
T {M28: W=1.0 L=0.15
clocked foot, same width as M27} 1300 1987 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1942 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1912 0 0 {name=l157 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1600 1942 0 0 {name=l158 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1640 1972 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 1942 0 0 {name=l160 sig_type=std_logic lab=vss}
T {M38: W=0.42 L=0.15
rst = 1 holds mb low (modout = 1) where clk has stopped;
no fight where clk runs, since x2 is then low: minimum} 1560 1987 0 0 0.16 0.16 {}
T {Output modout = NOT mb: previous cell's modin, or fdiv to the PFD (first cell)} 0 2202 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2282 0 0 {name=M29 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2252 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 2282 0 0 {name=l114 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 80 2312 0 0 {name=l115 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 80 2282 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {M29: W=2.0 L=0.15
fdiv into the PFD input and its run (10 fF): 55-70 ps edges at ss_hot} 0 2327 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2282 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2252 0 0 {name=l117 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 300 2282 0 0 {name=l118 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 340 2312 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2282 0 0 {name=l120 sig_type=std_logic lab=vss}
T {M30: W=1.0 L=0.15
half the pfet} 260 2327 0 0 0.16 0.16 {}
C {devices/capa.sym} 580 2282 0 0 {name=C1
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 580 2252 0 0 {name=l121 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 2312 0 0 {name=l122 sig_type=std_logic lab=vss}
T {C1: 10f
wire load: divider clock to the next cell} 520 2327 0 0 0.16 0.16 {}
C {devices/capa.sym} 840 2282 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 840 2252 0 0 {name=l123 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 840 2312 0 0 {name=l124 sig_type=std_logic lab=vss}
T {C2: 5f
wire load: modout run} 780 2327 0 0 0.16 0.16 {}
C {devices/capa.sym} 1100 2282 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1100 2252 0 0 {name=l125 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1100 2312 0 0 {name=l126 sig_type=std_logic lab=vss}
T {C3: 5f
wire load: FF1 output net} 1040 2327 0 0 0.16 0.16 {}
C {devices/capa.sym} 1360 2282 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1360 2252 0 0 {name=l127 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1360 2312 0 0 {name=l128 sig_type=std_logic lab=vss}
T {C4: 5f
wire load: FF2 output net} 1300 2327 0 0 0.16 0.16 {}
