v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2 (first cut, schematic)} 0 -420 0 0 0.5 0.5 {}
T {True single-phase clock flip-flop with its inverted output fed back: qo toggles on each rising clk edge.} 0 -370 0 0 0.25 0.25 {}
T {Input: CMOS clock from clk_drv div_clk, 1.5-2.7 GHz. q = NOT qo, a rail-to-rail clock at half the input.} 0 -348 0 0 0.25 0.25 {}
T {No reset: fcnt counts q during calibration while the 2/3 chain is held, so this stage runs whenever its clock does.} 0 -326 0 0 0.25 0.25 {}
T {All devices at L = 0.15 um: at twice minimum the cell stops dividing at 2.7 GHz at ss_hot (design note: div2, twice-minimum length too slow).} 0 -304 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -242 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 -242 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 280 -242 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 400 -242 0 0 {name=p4 lab=q}
T {Stage 1: x = NOT qo while clk is low} 0 -122 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -42 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -72 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -42 0 0 {name=l2 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 80 -12 0 0 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 -42 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1: W=1.5 L=0.15
feedback pull-up: x must rise within the 185 ps low phase at 2.7 GHz} 0 3 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -42 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -72 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 300 -42 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 340 -12 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 -42 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {M3: W=1.5 L=0.15
clocked pull-up in series with M1: same width} 260 3 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -42 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -72 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 560 -42 0 0 {name=l14 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 600 -12 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -42 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M4: W=1.0 L=0.15
x falls over a whole period} 520 3 0 0 0.16 0.16 {}
T {Stage 2: y precharged while clk is low, y = NOT x while clk is high} 0 218 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 298 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 268 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 298 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 328 0 0 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 80 298 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {M6: W=1.5 L=0.15
precharge of y in the low phase} 0 343 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 298 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 268 0 0 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 300 298 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 328 0 0 {name=l27 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 340 298 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M7: W=1.5 L=0.15
evaluate: y must fall early in the high phase} 260 343 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 298 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 268 0 0 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 560 298 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 328 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 298 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M8: W=1.5 L=0.15
clocked foot, same width as M7} 520 343 0 0 0.16 0.16 {}
T {Stage 3: qo = NOT y while clk is high, held while clk is low} 0 558 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 638 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 608 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 638 0 0 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 80 668 0 0 {name=l35 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 80 638 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M9: W=2.0 L=0.15
drives qo, the feedback and the buffer} 0 683 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 638 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 608 0 0 {name=l37 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 300 638 0 0 {name=l38 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 668 0 0 {name=l39 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 340 638 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M10: W=1.5 L=0.15
series pair: qo must fall early in the high phase} 260 683 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 638 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 608 0 0 {name=l41 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 560 638 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 668 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 638 0 0 {name=l44 sig_type=std_logic lab=vss}
T {M11: W=1.5 L=0.15
clocked foot, same width} 520 683 0 0 0.16 0.16 {}
T {Output buffer: q = NOT qo drives the first div23 clock, the fcnt clock and their wires} 0 898 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 978 0 0 {name=M12 L=0.15 W=6.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 948 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 978 0 0 {name=l46 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 80 1008 0 0 {name=l47 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 978 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {M12: W=6.0 L=0.15
about 50 fF (div23 and fcnt clocks, wires): 80 ps edges at ss_hot} 0 1023 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 978 0 0 {name=M13 L=0.15 W=3.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 948 0 0 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 300 978 0 0 {name=l50 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 340 1008 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 978 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M13: W=3.0 L=0.15
half the pfet width for equal edges} 260 1023 0 0 0.16 0.16 {}
C {devices/capa.sym} 580 978 0 0 {name=C1
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 580 948 0 0 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 1008 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C1: 10f
wire load: divider clock to div23 and fcnt} 520 1023 0 0 0.16 0.16 {}
C {devices/capa.sym} 840 978 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 840 948 0 0 {name=l55 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 840 1008 0 0 {name=l56 sig_type=std_logic lab=vss}
T {C2: 5f
wire load: feedback and buffer run} 780 1023 0 0 0.16 0.16 {}
