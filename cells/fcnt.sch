v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcnt: 14-bit static ripple counter with retimed enable and clock gate} 0 -560 0 0 0.5 0.5 {}
T {fcnt counts the rising clk edges (the /2 clock, up to 1.35 GHz) while the retimed enable is high, exact to one count.
en is retimed on the falling clk edge (en_s), so gclk = clk AND en_s starts and stops on whole clk pulses.
The flip-flops are static: the count holds after en falls with the counter unclocked, and only the retiming flip-flop and the gate's input
still see clk (about 14 uW at 1.2 GHz, fcnt_tb). clr high clears all 14 bits. Bit k+1 toggles on the rising edge of qb of bit k (the fall
of cnt k), so the count ripples up. L = 0.15 throughout.} 0 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -80 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -80 360 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 260 0 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 600 0 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -40 0 0 0 {name=p5 lab=clr}
C {devices/opin.sym} 5580 -200 3 0 {name=p6 lab=cnt13}
C {devices/opin.sym} 5300 -200 3 0 {name=p7 lab=cnt12}
C {devices/opin.sym} 5020 -200 3 0 {name=p8 lab=cnt11}
C {devices/opin.sym} 4740 -200 3 0 {name=p9 lab=cnt10}
C {devices/opin.sym} 4460 -200 3 0 {name=p10 lab=cnt9}
C {devices/opin.sym} 4180 -200 3 0 {name=p11 lab=cnt8}
C {devices/opin.sym} 3900 -200 3 0 {name=p12 lab=cnt7}
C {devices/opin.sym} 3620 -200 3 0 {name=p13 lab=cnt6}
C {devices/opin.sym} 3340 -200 3 0 {name=p14 lab=cnt5}
C {devices/opin.sym} 3060 -200 3 0 {name=p15 lab=cnt4}
C {devices/opin.sym} 2780 -200 3 0 {name=p16 lab=cnt3}
C {devices/opin.sym} 2500 -200 3 0 {name=p17 lab=cnt2}
C {devices/opin.sym} 2220 -200 3 0 {name=p18 lab=cnt1}
C {devices/opin.sym} 1940 -200 3 0 {name=p19 lab=cnt0}
N -80 -300 5600 -300 {lab=vdd}
N -80 360 5600 360 {lab=vss}

T {clrb for the
14 bits} 80 -60 0 0 0.2 0.2 {}
T {M1 1.68} 66 -164 0 0 0.2 0.2 {}
T {M2 0.84} 66 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 40 -150 0 0 {name=M1 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 40 150 0 0 {name=M2 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 -180 60 -300 {lab=vdd}
N 60 180 60 360 {lab=vss}
N 60 -120 60 0 {lab=clrb}
N 60 0 60 120 {lab=clrb}
N 20 -150 20 0 {lab=clr}
N 20 0 20 150 {lab=clr}
N -40 0 20 0 {lab=clr}
N 60 0 120 0 {lab=clrb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=clrb}

T {clkb for the
retiming flip-flop} 420 -60 0 0 0.2 0.2 {}
T {M3 1.68} 406 -164 0 0 0.2 0.2 {}
T {M4 0.84} 406 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -150 0 0 {name=M3 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 150 0 0 {name=M4 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 -180 400 -300 {lab=vdd}
N 400 180 400 360 {lab=vss}
N 400 -120 400 0 {lab=clkb}
N 400 0 400 120 {lab=clkb}
N 360 -150 360 0 {lab=clk}
N 360 0 360 150 {lab=clk}
N 260 0 300 0 {lab=clk}
N 300 0 360 0 {lab=clk}
N 400 0 460 0 {lab=clkb}
C {devices/lab_pin.sym} 460 0 0 1 {name=l2 sig_type=std_logic lab=clkb}
T {C1 10f
clk wire
from div2} 200 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=C1 hide_texts=true m=1 value=10f footprint=1206 device="wire load"}
N 300 0 300 170 {lab=clk}
N 300 230 300 360 {lab=vss}

T {retiming flip-flop on the falling clk edge
en_s = en, changing only while clk is low} 660 -370 0 0 0.2 0.2 {}
C {parts/fcnt_latch.sym} 740 0 0 0 {name=xmaster}
C {parts/fcnt_latch.sym} 980 0 0 0 {name=xslave}
N 600 0 660 0 {lab=en}
N 820 0 900 0 {lab=emb}
N 740 -80 740 -300 {lab=vdd}
N 980 -80 980 -300 {lab=vdd}
N 740 80 740 360 {lab=vss}
N 980 80 980 360 {lab=vss}
N 700 80 700 110 {lab=clk}
C {devices/lab_pin.sym} 700 110 0 0 {name=l3 sig_type=std_logic lab=clk}
N 780 80 780 110 {lab=clkb}
C {devices/lab_pin.sym} 780 110 0 1 {name=l4 sig_type=std_logic lab=clkb}
N 940 80 940 110 {lab=clkb}
C {devices/lab_pin.sym} 940 110 0 0 {name=l5 sig_type=std_logic lab=clkb}
N 1020 80 1020 110 {lab=clk}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l6 sig_type=std_logic lab=clk}
N 1060 0 1160 0 {lab=en_s}
N 1160 0 1240 0 {lab=en_s}
T {C4 5f
en_s wire} 1076 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 200 0 0 {name=C4 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 1160 0 1160 170 {lab=en_s}
N 1160 230 1160 360 {lab=vss}

T {clock gate, gclkb = NOT(clk AND en_s)
glitch-free because en_s moves only while clk is low} 1220 -370 0 0 0.2 0.2 {}
T {M22 1.0} 1286 -164 0 0 0.2 0.2 {}
T {M21 1.0} 1426 -130 0 0 0.2 0.2 {}
T {M23 1.0} 1306 66 0 0 0.2 0.2 {}
T {M24 1.0} 1286 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -150 0 0 {name=M22 hide_texts=true L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -150 0 1 {name=M21 hide_texts=true L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 40 0 1 {name=M23 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 150 0 0 {name=M24 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 -180 1280 -300 {lab=vdd}
N 1380 -180 1380 -300 {lab=vdd}
N 1280 -120 1280 -60 {lab=gclkb}
N 1380 -120 1380 -60 {lab=gclkb}
N 1280 -60 1380 -60 {lab=gclkb}
N 1280 -60 1280 10 {lab=gclkb}
N 1280 70 1280 120 {lab=gm}
N 1280 180 1280 360 {lab=vss}
N 1240 -150 1240 0 {lab=en_s}
N 1240 0 1240 150 {lab=en_s}
N 1420 -150 1440 -150 {lab=clk}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l7 sig_type=std_logic lab=clk}
N 1320 40 1340 40 {lab=clk}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l8 sig_type=std_logic lab=clk}
N 1380 -60 1440 -60 {lab=gclkb}
N 1440 -60 1480 -60 {lab=gclkb}
N 1480 -60 1540 -60 {lab=gclkb}
T {C3 5f
gclkb wire} 1356 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 150 0 0 {name=C3 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 1440 -60 1440 120 {lab=gclkb}
N 1440 180 1440 360 {lab=vss}

T {gclk drives
bit 0's four gates} 1610 -130 0 0 0.2 0.2 {}
T {M25 2.0} 1606 -164 0 0 0.2 0.2 {}
T {M26 1.0} 1606 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -150 0 0 {name=M25 hide_texts=true L=0.15 W=2.0 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 150 0 0 {name=M26 hide_texts=true L=0.15 W=1.0 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 -180 1580 -300 {lab=vdd}
N 1580 180 1580 360 {lab=vss}
N 1580 -120 1580 20 {lab=gclk}
N 1580 20 1580 120 {lab=gclk}
N 1540 -150 1540 -60 {lab=gclkb}
N 1540 -60 1540 150 {lab=gclkb}
N 1580 20 1640 20 {lab=gclk}
N 1640 20 1720 20 {lab=gclk}
N 1480 -60 1480 -220 {lab=gclkb}
N 1480 -220 1700 -220 {lab=gclkb}
N 1700 -220 1700 -20 {lab=gclkb}
N 1700 -20 1720 -20 {lab=gclkb}
T {C2 5f
gclk wire} 1650 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 200 0 0 {name=C2 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 1640 20 1640 170 {lab=gclk}
N 1640 230 1640 360 {lab=vss}

T {bit 0 on the gated clock, bits 1 to 13 each on the qb of the bit before} 1720 -345 0 0 0.2 0.2 {}
C {parts/fcnt_bit0.sym} 1800 0 0 0 {name=x0}
N 1800 -80 1800 -300 {lab=vdd}
N 1800 80 1800 360 {lab=vss}
N 1760 80 1760 110 {lab=clr}
C {devices/lab_pin.sym} 1760 110 0 0 {name=l9 sig_type=std_logic lab=clr}
N 1840 80 1840 110 {lab=clrb}
C {devices/lab_pin.sym} 1840 110 0 1 {name=l10 sig_type=std_logic lab=clrb}
N 1880 -20 1940 -20 {lab=cnt0}
N 1940 -20 2000 -20 {lab=cnt0}
N 1940 -20 1940 -200 {lab=cnt0}
N 1880 20 2000 20 {lab=qb0}

C {parts/fcnt_bit.sym} 2080 0 0 0 {name=x1}
N 2080 -80 2080 -300 {lab=vdd}
N 2080 80 2080 360 {lab=vss}
N 2040 80 2040 110 {lab=clr}
C {devices/lab_pin.sym} 2040 110 0 0 {name=l11 sig_type=std_logic lab=clr}
N 2120 80 2120 110 {lab=clrb}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l12 sig_type=std_logic lab=clrb}
N 2160 -20 2220 -20 {lab=cnt1}
N 2220 -20 2280 -20 {lab=cnt1}
N 2220 -20 2220 -200 {lab=cnt1}
N 2160 20 2280 20 {lab=qb1}

C {parts/fcnt_bit.sym} 2360 0 0 0 {name=x2}
N 2360 -80 2360 -300 {lab=vdd}
N 2360 80 2360 360 {lab=vss}
N 2320 80 2320 110 {lab=clr}
C {devices/lab_pin.sym} 2320 110 0 0 {name=l13 sig_type=std_logic lab=clr}
N 2400 80 2400 110 {lab=clrb}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l14 sig_type=std_logic lab=clrb}
N 2440 -20 2500 -20 {lab=cnt2}
N 2500 -20 2560 -20 {lab=cnt2}
N 2500 -20 2500 -200 {lab=cnt2}
N 2440 20 2560 20 {lab=qb2}

C {parts/fcnt_bit.sym} 2640 0 0 0 {name=x3}
N 2640 -80 2640 -300 {lab=vdd}
N 2640 80 2640 360 {lab=vss}
N 2600 80 2600 110 {lab=clr}
C {devices/lab_pin.sym} 2600 110 0 0 {name=l15 sig_type=std_logic lab=clr}
N 2680 80 2680 110 {lab=clrb}
C {devices/lab_pin.sym} 2680 110 0 1 {name=l16 sig_type=std_logic lab=clrb}
N 2720 -20 2780 -20 {lab=cnt3}
N 2780 -20 2840 -20 {lab=cnt3}
N 2780 -20 2780 -200 {lab=cnt3}
N 2720 20 2840 20 {lab=qb3}

C {parts/fcnt_bit.sym} 2920 0 0 0 {name=x4}
N 2920 -80 2920 -300 {lab=vdd}
N 2920 80 2920 360 {lab=vss}
N 2880 80 2880 110 {lab=clr}
C {devices/lab_pin.sym} 2880 110 0 0 {name=l17 sig_type=std_logic lab=clr}
N 2960 80 2960 110 {lab=clrb}
C {devices/lab_pin.sym} 2960 110 0 1 {name=l18 sig_type=std_logic lab=clrb}
N 3000 -20 3060 -20 {lab=cnt4}
N 3060 -20 3120 -20 {lab=cnt4}
N 3060 -20 3060 -200 {lab=cnt4}
N 3000 20 3120 20 {lab=qb4}

C {parts/fcnt_bit.sym} 3200 0 0 0 {name=x5}
N 3200 -80 3200 -300 {lab=vdd}
N 3200 80 3200 360 {lab=vss}
N 3160 80 3160 110 {lab=clr}
C {devices/lab_pin.sym} 3160 110 0 0 {name=l19 sig_type=std_logic lab=clr}
N 3240 80 3240 110 {lab=clrb}
C {devices/lab_pin.sym} 3240 110 0 1 {name=l20 sig_type=std_logic lab=clrb}
N 3280 -20 3340 -20 {lab=cnt5}
N 3340 -20 3400 -20 {lab=cnt5}
N 3340 -20 3340 -200 {lab=cnt5}
N 3280 20 3400 20 {lab=qb5}

C {parts/fcnt_bit.sym} 3480 0 0 0 {name=x6}
N 3480 -80 3480 -300 {lab=vdd}
N 3480 80 3480 360 {lab=vss}
N 3440 80 3440 110 {lab=clr}
C {devices/lab_pin.sym} 3440 110 0 0 {name=l21 sig_type=std_logic lab=clr}
N 3520 80 3520 110 {lab=clrb}
C {devices/lab_pin.sym} 3520 110 0 1 {name=l22 sig_type=std_logic lab=clrb}
N 3560 -20 3620 -20 {lab=cnt6}
N 3620 -20 3680 -20 {lab=cnt6}
N 3620 -20 3620 -200 {lab=cnt6}
N 3560 20 3680 20 {lab=qb6}

C {parts/fcnt_bit.sym} 3760 0 0 0 {name=x7}
N 3760 -80 3760 -300 {lab=vdd}
N 3760 80 3760 360 {lab=vss}
N 3720 80 3720 110 {lab=clr}
C {devices/lab_pin.sym} 3720 110 0 0 {name=l23 sig_type=std_logic lab=clr}
N 3800 80 3800 110 {lab=clrb}
C {devices/lab_pin.sym} 3800 110 0 1 {name=l24 sig_type=std_logic lab=clrb}
N 3840 -20 3900 -20 {lab=cnt7}
N 3900 -20 3960 -20 {lab=cnt7}
N 3900 -20 3900 -200 {lab=cnt7}
N 3840 20 3960 20 {lab=qb7}

C {parts/fcnt_bit.sym} 4040 0 0 0 {name=x8}
N 4040 -80 4040 -300 {lab=vdd}
N 4040 80 4040 360 {lab=vss}
N 4000 80 4000 110 {lab=clr}
C {devices/lab_pin.sym} 4000 110 0 0 {name=l25 sig_type=std_logic lab=clr}
N 4080 80 4080 110 {lab=clrb}
C {devices/lab_pin.sym} 4080 110 0 1 {name=l26 sig_type=std_logic lab=clrb}
N 4120 -20 4180 -20 {lab=cnt8}
N 4180 -20 4240 -20 {lab=cnt8}
N 4180 -20 4180 -200 {lab=cnt8}
N 4120 20 4240 20 {lab=qb8}

C {parts/fcnt_bit.sym} 4320 0 0 0 {name=x9}
N 4320 -80 4320 -300 {lab=vdd}
N 4320 80 4320 360 {lab=vss}
N 4280 80 4280 110 {lab=clr}
C {devices/lab_pin.sym} 4280 110 0 0 {name=l27 sig_type=std_logic lab=clr}
N 4360 80 4360 110 {lab=clrb}
C {devices/lab_pin.sym} 4360 110 0 1 {name=l28 sig_type=std_logic lab=clrb}
N 4400 -20 4460 -20 {lab=cnt9}
N 4460 -20 4520 -20 {lab=cnt9}
N 4460 -20 4460 -200 {lab=cnt9}
N 4400 20 4520 20 {lab=qb9}

C {parts/fcnt_bit.sym} 4600 0 0 0 {name=x10}
N 4600 -80 4600 -300 {lab=vdd}
N 4600 80 4600 360 {lab=vss}
N 4560 80 4560 110 {lab=clr}
C {devices/lab_pin.sym} 4560 110 0 0 {name=l29 sig_type=std_logic lab=clr}
N 4640 80 4640 110 {lab=clrb}
C {devices/lab_pin.sym} 4640 110 0 1 {name=l30 sig_type=std_logic lab=clrb}
N 4680 -20 4740 -20 {lab=cnt10}
N 4740 -20 4800 -20 {lab=cnt10}
N 4740 -20 4740 -200 {lab=cnt10}
N 4680 20 4800 20 {lab=qb10}

C {parts/fcnt_bit.sym} 4880 0 0 0 {name=x11}
N 4880 -80 4880 -300 {lab=vdd}
N 4880 80 4880 360 {lab=vss}
N 4840 80 4840 110 {lab=clr}
C {devices/lab_pin.sym} 4840 110 0 0 {name=l31 sig_type=std_logic lab=clr}
N 4920 80 4920 110 {lab=clrb}
C {devices/lab_pin.sym} 4920 110 0 1 {name=l32 sig_type=std_logic lab=clrb}
N 4960 -20 5020 -20 {lab=cnt11}
N 5020 -20 5080 -20 {lab=cnt11}
N 5020 -20 5020 -200 {lab=cnt11}
N 4960 20 5080 20 {lab=qb11}

C {parts/fcnt_bit.sym} 5160 0 0 0 {name=x12}
N 5160 -80 5160 -300 {lab=vdd}
N 5160 80 5160 360 {lab=vss}
N 5120 80 5120 110 {lab=clr}
C {devices/lab_pin.sym} 5120 110 0 0 {name=l33 sig_type=std_logic lab=clr}
N 5200 80 5200 110 {lab=clrb}
C {devices/lab_pin.sym} 5200 110 0 1 {name=l34 sig_type=std_logic lab=clrb}
N 5240 -20 5300 -20 {lab=cnt12}
N 5300 -20 5360 -20 {lab=cnt12}
N 5300 -20 5300 -200 {lab=cnt12}
N 5240 20 5360 20 {lab=qb12}

C {parts/fcnt_bit.sym} 5440 0 0 0 {name=x13}
N 5440 -80 5440 -300 {lab=vdd}
N 5440 80 5440 360 {lab=vss}
N 5400 80 5400 110 {lab=clr}
C {devices/lab_pin.sym} 5400 110 0 0 {name=l35 sig_type=std_logic lab=clr}
N 5480 80 5480 110 {lab=clrb}
C {devices/lab_pin.sym} 5480 110 0 1 {name=l36 sig_type=std_logic lab=clrb}
N 5520 -20 5580 -20 {lab=cnt13}
N 5580 -20 5580 -200 {lab=cnt13}
