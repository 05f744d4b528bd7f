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
C {devices/iopin.sym} 40 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 280 -220 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 400 -220 0 0 {name=p4 lab=p}
C {devices/ipin.sym} 520 -220 0 0 {name=p5 lab=modin}
C {devices/opin.sym} 640 -220 0 0 {name=p6 lab=modout}
C {devices/opin.sym} 760 -220 0 0 {name=p7 lab=q}
T {Static inverter on the program bit: pb = NOT p} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -20 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l2 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 80 10 0 0 {name=l3 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1: W=0.42 L=0.15
static level: minimum} 0 25 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -20 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 340 10 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l8 sig_type=std_logic lab=vss}
T {M2: W=0.42 L=0.15
static level: minimum} 260 25 0 0 0.16 0.16 {}
T {FF1 (the divide-by-2/3 toggle), stage 1: x1 = NOT(o1 AND (mb OR pb)) while clk is low} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 320 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 290 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 320 0 0 {name=l10 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 350 0 0 {name=l11 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 320 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {M3: W=1.5 L=0.15
toggle pull-up; twice minimum L} 0 365 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 320 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 320 0 0 {name=l14 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 340 350 0 0 {name=l15 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 340 320 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {M4: W=1.5 L=0.15
swallow branch: mb low and p high hold x1 up} 260 365 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 320 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l17 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 560 320 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 600 350 0 0 {name=l19 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 600 320 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {M5: W=1.5 L=0.15
in series with M4} 520 365 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 290 0 0 {name=l21 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 820 320 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 350 0 0 {name=l23 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 860 320 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {M6: W=1.5 L=0.15
clocked pull-up, low phase 370 ps at 1.35 GHz} 780 365 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l25 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l26 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l27 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M7: W=1.0 L=0.15
pull-down: o1 in series with (mb or pb)} 1040 365 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 320 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l29 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l30 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M8: W=1.0 L=0.15
parallel with M9} 1300 365 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 560 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 530 0 0 {name=l33 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 40 560 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 590 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 560 0 0 {name=l36 sig_type=std_logic lab=vss}
T {M9: W=1.0 L=0.15
p = 0: pb = 1, plain divide-by-2} 0 605 0 0 0.16 0.16 {}
T {FF1, stage 2 (y1 precharged while clk is low) and stage 3 (o1 = NOT y1 while clk is high)} 0 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 900 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 870 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 900 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 930 0 0 {name=l39 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 80 900 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {M10: W=1.0 L=0.15
precharge of y1} 0 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 0 {name=l41 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 300 900 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 340 930 0 0 {name=l43 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 340 900 0 0 {name=l44 sig_type=std_logic lab=vss}
T {M11: W=1.0 L=0.15
evaluate} 260 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 900 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l45 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 560 900 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 930 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 900 0 0 {name=l48 sig_type=std_logic lab=vss}
T {M12: W=1.0 L=0.15
clocked foot} 520 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l50 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 860 930 0 0 {name=l51 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 860 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {M13: W=1.5 L=0.15
drives o1: feedback, M3, M7 and the q buffer} 780 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l53 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l54 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M14: W=1.0 L=0.15
series pair to vss} 1040 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 900 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M15: W=1.0 L=0.15
clocked foot} 1300 945 0 0 0.16 0.16 {}
T {Output q = NOT o1: the cell's divided clock (next cell's clk) and FF2's input} 0 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1240 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1210 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1240 0 0 {name=l62 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 1270 0 0 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {M16: W=2.0 L=0.15
next cell's clock, FF2 input and 10 fF wire} 0 1285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1240 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1210 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 300 1240 0 0 {name=l66 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 340 1270 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1240 0 0 {name=l68 sig_type=std_logic lab=vss}
T {M17: W=1.0 L=0.15
half the pfet} 260 1285 0 0 0.16 0.16 {}
T {FF2 (end-of-cycle), stage 1: x2 = NAND(q, modin) while clk is low} 0 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1580 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1550 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1580 0 0 {name=l70 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 1610 0 0 {name=l71 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 80 1580 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {M18: W=1.0 L=0.15
pull-up, either input low} 0 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1580 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1550 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1580 0 0 {name=l74 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 340 1610 0 0 {name=l75 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {M19: W=1.0 L=0.15
pull-up, either input low} 260 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 1580 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1550 0 0 {name=l77 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 560 1580 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 1610 0 0 {name=l79 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 600 1580 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {M20: W=1.0 L=0.15
clocked pull-up} 520 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1580 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1550 0 0 {name=l81 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 1610 0 0 {name=l83 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 860 1580 0 0 {name=l84 sig_type=std_logic lab=vss}
T {M21: W=1.0 L=0.15
series pair: q and modin high} 780 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1580 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1550 0 0 {name=l85 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l86 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1120 1610 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l88 sig_type=std_logic lab=vss}
T {M22: W=1.0 L=0.15
series pair} 1040 1625 0 0 0.16 0.16 {}
T {FF2, stages 2 and 3: mb = NOT(q AND modin) sampled on the rising clk edge} 0 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1920 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1890 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1920 0 0 {name=l90 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 1950 0 0 {name=l91 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 80 1920 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {M23: W=1.0 L=0.15
precharge of y2} 0 1965 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1920 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1890 0 0 {name=l93 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l94 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l95 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l96 sig_type=std_logic lab=vss}
T {M24: W=1.0 L=0.15
evaluate} 260 1965 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1920 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1890 0 0 {name=l97 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 560 1920 0 0 {name=l98 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 1950 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1920 0 0 {name=l100 sig_type=std_logic lab=vss}
T {M25: W=1.0 L=0.15
clocked foot} 520 1965 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1890 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l102 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 860 1950 0 0 {name=l103 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 860 1920 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {M26: W=1.5 L=0.15
drives mb: M4, M8 and the modout buffer} 780 1965 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1920 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1890 0 0 {name=l105 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1080 1920 0 0 {name=l106 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1120 1950 0 0 {name=l107 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1120 1920 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M27: W=1.0 L=0.15
series pair to vss} 1040 1965 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1920 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1890 0 0 {name=l109 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1340 1920 0 0 {name=l110 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l112 sig_type=std_logic lab=vss}
T {M28: W=1.0 L=0.15
clocked foot} 1300 1965 0 0 0.16 0.16 {}
T {Output modout = NOT mb: previous cell's modin, or fdiv to the PFD (first cell)} 0 2180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2260 0 0 {name=M29 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2230 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 2260 0 0 {name=l114 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 80 2290 0 0 {name=l115 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 80 2260 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {M29: W=2.0 L=0.15
drives the PFD input and its run, 50 ps edges} 0 2305 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2260 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2230 0 0 {name=l117 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 300 2260 0 0 {name=l118 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 340 2290 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2260 0 0 {name=l120 sig_type=std_logic lab=vss}
T {M30: W=1.0 L=0.15
half the pfet} 260 2305 0 0 0.16 0.16 {}
C {devices/capa.sym} 580 2260 0 0 {name=C1
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 580 2230 0 0 {name=l121 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 2290 0 0 {name=l122 sig_type=std_logic lab=vss}
T {C1: 10f
wire load: divider clock to the next cell} 520 2305 0 0 0.16 0.16 {}
C {devices/capa.sym} 840 2260 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 840 2230 0 0 {name=l123 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 840 2290 0 0 {name=l124 sig_type=std_logic lab=vss}
T {C2: 5f
wire load: modout run} 780 2305 0 0 0.16 0.16 {}
C {devices/capa.sym} 1100 2260 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1100 2230 0 0 {name=l125 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1100 2290 0 0 {name=l126 sig_type=std_logic lab=vss}
T {C3: 5f
wire load: FF1 output net} 1040 2305 0 0 0.16 0.16 {}
C {devices/capa.sym} 1360 2260 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1360 2230 0 0 {name=l127 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1360 2290 0 0 {name=l128 sig_type=std_logic lab=vss}
T {C4: 5f
wire load: FF2 output net} 1300 2305 0 0 0.16 0.16 {}
