v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buf} 0 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 40 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 700 60 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 700 460 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 2820 250 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 2820 890 0 0 {name=p6 lab=outn}
T {cml_buf: inputs AC-coupled (MIM) onto gates biased at vb (0.58 vdd), so any tank common mode works; two CML stages (nfet pairs,} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 100 0 0 {name=MP0 L=0.25 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 100 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 100 100 80 100 {lab=ibias}
N 80 100 80 160 {lab=ibias}
N 0 160 80 160 {lab=ibias}
N 80 160 140 160 {lab=ibias}
N 140 130 140 160 {lab=ibias}
N 140 160 240 160 {lab=ibias}
N 240 160 240 100 {lab=ibias}
N 240 100 260 100 {lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 280 100 0 0 {name=MP1 L=0.25 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 300 130 300 200 {lab=nb}
N 300 200 400 200 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 440 260 0 0 {name=MN0 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 200 460 200 {lab=nb}
N 460 200 460 230 {lab=nb}
N 460 200 520 200 {lab=nb}
C {devices/lab_pin.sym} 520 200 0 1 {name=l5 sig_type=std_logic lab=nb}
N 400 200 400 260 {lab=nb}
N 400 260 420 260 {lab=nb}
C {devices/lab_pin.sym} 460 290 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 260 0 1 {name=l7 sig_type=std_logic lab=vss}
T {MP0: W=10 L=0.25: diode for the 50
uA sunk by bias; short, as pfet
Vth rises with L: ibias stays at
0.5 V or more (ss, -40 C) for the
bias cell's drain} 0 420 0 0 0.2 0.2 {}
T {MP1: W=10 L=0.25: copies the 50 uA
into the nfet diode MN0} 0 620 0 0 0.2 0.2 {}
T {MN0: W=5 L=0.5: nfet diode, Vov
about 0.15 V at 50 uA: low Vdsat
for the tails} 0 760 0 0 0.2 0.2 {}
N 700 60 800 60 {lab=inp}
N 800 60 800 100 {lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 130 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 800 160 800 200 {lab=g_p}
N 800 200 900 200 {lab=g_p}
N 900 200 1320 200 {lab=g_p}
C {devices/lab_pin.sym} 800 200 0 0 {name=l8 sig_type=std_logic lab=g_p}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 260 2 0 {name=R7 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 900 200 900 230 {lab=g_p}
C {devices/lab_pin.sym} 900 290 0 1 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 260 0 1 {name=l10 sig_type=std_logic lab=vss}
N 700 460 800 460 {lab=inn}
N 800 460 800 500 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 530 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 800 560 800 600 {lab=g_n}
N 800 600 900 600 {lab=g_n}
N 900 600 980 600 {lab=g_n}
C {devices/lab_pin.sym} 980 600 0 1 {name=l11 sig_type=std_logic lab=g_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 660 2 0 {name=R8 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 900 600 900 630 {lab=g_n}
C {devices/lab_pin.sym} 900 690 0 1 {name=l12 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 660 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 300 0 0 {name=R9 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 420 0 0 {name=R10 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1100 330 1100 360 {lab=vb}
N 1100 360 1100 390 {lab=vb}
N 1100 360 1160 360 {lab=vb}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l18 sig_type=std_logic lab=vb}
T {C3: W=L=5: 52 fF input
coupling, top plate on the
tank: the tank sees it in
series with the gate, and the
pair works at any tank common
mode (0.47 V from vco_core)} 600 800 0 0 0.2 0.2 {}
T {C4: W=L=5: matches C3} 880 800 0 0 0.2 0.2 {}
T {R7: L=40: 46 kOhm gate bias
from vb; high-pass corner near
60 MHz} 600 1000 0 0 0.2 0.2 {}
T {R8: L=40: matches R7} 880 1000 0 0 0.2 0.2 {}
T {R9: L=30: divider top; vb
about 0.58 vdd keeps the
stage-1 tail saturated at
every corner, about 20 uA} 600 1200 0 0 0.2 0.2 {}
T {R10: L=42: divider bottom} 880 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=MN2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 200 0 1 {name=MN3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1360 80 0 0 {name=R1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1560 80 0 0 {name=R2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1360 110 1360 140 {lab=c_n}
N 1360 140 1360 170 {lab=c_n}
N 1360 140 1420 140 {lab=c_n}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l25 sig_type=std_logic lab=c_n}
N 1560 110 1560 140 {lab=c_p}
N 1560 140 1560 170 {lab=c_p}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=MN1 L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 230 1360 260 {lab=t1}
N 1360 260 1460 260 {lab=t1}
N 1560 230 1560 260 {lab=t1}
N 1560 260 1460 260 {lab=t1}
N 1460 260 1460 290 {lab=t1}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l26 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 200 0 1 {name=l30 sig_type=std_logic lab=g_n}
N 1560 140 1620 140 {lab=c_p}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l31 sig_type=std_logic lab=c_p}
T {R1: W=1 L=4: stage-1 load,
1.65 kOhm: 0.66 V swing;
output common mode high so the
stage-2 tail stays saturated.
A larger load loses the 2.7
GHz duty in the cold} 1240 440 0 0 0.2 0.2 {}
T {R2: W=1 L=4: matches R1} 1520 440 0 0 0.2 0.2 {}
T {MN2: W=8 L=0.15: input pair on
the tank; about 10 fF on each
tank node (limit 20 fF),
switches fully at 0.3 V per
side} 1240 640 0 0 0.2 0.2 {}
T {MN3: W=8 L=0.15: matches MN2} 1520 640 0 0 0.2 0.2 {}
T {MN1: W=5 L=0.5 x8: stage-1
tail, 400 uA; saturated with
the gates at vb. Sized for 270
uA at ss, -40 C, where the
bias cell gives 34 uA} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 200 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 200 0 1 {name=MN10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1960 80 0 0 {name=R5 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 80 0 0 {name=R6 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 50 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 80 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 50 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 80 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l37 sig_type=std_logic lab=vss}
N 1960 110 1960 140 {lab=d_n}
N 1960 140 1960 170 {lab=d_n}
N 1960 140 2020 140 {lab=d_n}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l38 sig_type=std_logic lab=d_n}
N 2160 110 2160 140 {lab=d_p}
N 2160 140 2160 170 {lab=d_p}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=MN8 L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 230 1960 260 {lab=t2}
N 1960 260 2060 260 {lab=t2}
N 2160 230 2160 260 {lab=t2}
N 2160 260 2060 260 {lab=t2}
N 2060 260 2060 290 {lab=t2}
C {devices/lab_pin.sym} 2060 260 0 1 {name=l39 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2060 350 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l43 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l44 sig_type=std_logic lab=c_n}
T {R5: W=1 L=5: stage-2 load,
1.98 kOhm: about 0.7 V
swing at ss, -40 C, enough
for the self-biased
inverter; RC pole near 4
GHz with about 20 fF} 1840 440 0 0 0.2 0.2 {}
T {R6: W=1 L=5: matches R5} 2080 440 0 0 0.2 0.2 {}
T {MN9: W=4 L=0.15: stage-2
pair, rejects the even-
order distortion of stage
1} 1840 640 0 0 0.2 0.2 {}
T {MN10: W=4 L=0.15: matches
MN9} 2080 640 0 0 0.2 0.2 {}
T {MN8: W=5 L=0.5 x12:
stage-2 tail, 600 uA,
saturated: constant sum
current, so each output is
half-wave symmetric
(duty). Still 400 uA at
ss, -40 C on 34 uA from
the bias cell} 1840 840 0 0 0.2 0.2 {}
N 2160 140 2400 140 {lab=d_p}
N 2400 140 2400 170 {lab=d_p}
C {devices/lab_pin.sym} 2400 140 0 1 {name=l45 sig_type=std_logic lab=d_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2400 230 2400 260 {lab=a_p}
N 2400 260 2460 260 {lab=a_p}
N 2460 260 2480 260 {lab=a_p}
C {devices/lab_pin.sym} 2400 260 0 0 {name=l46 sig_type=std_logic lab=a_p}
C {sky130_fd_pr/pfet_01v8.sym} 2520 140 0 0 {name=MP2 L=0.15 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 360 0 0 {name=MN4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 260 2480 140 {lab=a_p}
N 2480 140 2500 140 {lab=a_p}
N 2480 260 2480 360 {lab=a_p}
N 2480 360 2500 360 {lab=a_p}
C {devices/lab_pin.sym} 2540 110 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 390 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 360 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2540 170 2540 250 {lab=b_p}
N 2540 250 2540 330 {lab=b_p}
N 2540 250 2600 250 {lab=b_p}
N 2600 250 2660 250 {lab=b_p}
C {devices/lab_pin.sym} 2600 250 0 1 {name=l51 sig_type=std_logic lab=b_p}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 470 0 0 {name=R3 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2600 250 2600 440 {lab=b_p}
N 2600 500 2600 530 {lab=a_p}
N 2600 530 2460 530 {lab=a_p}
N 2460 530 2460 260 {lab=a_p}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 140 0 0 {name=MP4 L=0.15 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 360 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2660 250 2660 140 {lab=b_p}
N 2660 140 2680 140 {lab=b_p}
N 2660 250 2660 360 {lab=b_p}
N 2660 360 2680 360 {lab=b_p}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 390 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l56 sig_type=std_logic lab=vss}
N 2720 170 2720 250 {lab=outp}
N 2720 250 2720 330 {lab=outp}
N 2720 250 2820 250 {lab=outp}
T {C1: W=L=5: 52 fF AC coupling,
several times the inverter
gate so little swing is lost} 2900 60 0 0 0.2 0.2 {}
T {R3: L=40: 46 kOhm feedback:
biases the inverter at its own
threshold (duty near 50 %);
high-pass corner far below 2.1
GHz} 3160 60 0 0 0.2 0.2 {}
T {MP2: W=6.5 L=0.15: self-biased
inverter, class-A gain at 2.4
GHz over its fixed wire and
resistor loads} 3420 60 0 0 0.2 0.2 {}
T {MN4: W=2.5 L=0.15: self-biased
inverter, nfet half} 2900 260 0 0 0.2 0.2 {}
T {MP4: W=10.4 L=0.15: squares
the signal to the rails;
drives clk_drv's first stage} 3160 260 0 0 0.2 0.2 {}
T {MN6: W=4 L=0.15: nfet half,
same p/n ratio as the first
inverter so the thresholds
match} 3420 260 0 0 0.2 0.2 {}
N 2400 810 2400 780 {lab=d_n}
N 2400 780 2340 780 {lab=d_n}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l57 sig_type=std_logic lab=d_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 840 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2400 870 2400 900 {lab=a_n}
N 2400 900 2460 900 {lab=a_n}
N 2460 900 2480 900 {lab=a_n}
C {devices/lab_pin.sym} 2400 900 0 0 {name=l58 sig_type=std_logic lab=a_n}
C {sky130_fd_pr/pfet_01v8.sym} 2520 780 0 0 {name=MP3 L=0.15 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1000 0 0 {name=MN5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 900 2480 780 {lab=a_n}
N 2480 780 2500 780 {lab=a_n}
N 2480 900 2480 1000 {lab=a_n}
N 2480 1000 2500 1000 {lab=a_n}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 780 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 1000 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2540 810 2540 890 {lab=b_n}
N 2540 890 2540 970 {lab=b_n}
N 2540 890 2600 890 {lab=b_n}
N 2600 890 2660 890 {lab=b_n}
C {devices/lab_pin.sym} 2600 890 0 1 {name=l63 sig_type=std_logic lab=b_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 1110 0 0 {name=R4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2600 890 2600 1080 {lab=b_n}
N 2600 1140 2600 1170 {lab=a_n}
N 2600 1170 2460 1170 {lab=a_n}
N 2460 1170 2460 900 {lab=a_n}
C {devices/lab_pin.sym} 2580 1110 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 780 0 0 {name=MP5 L=0.15 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2660 890 2660 780 {lab=b_n}
N 2660 780 2680 780 {lab=b_n}
N 2660 890 2660 1000 {lab=b_n}
N 2660 1000 2680 1000 {lab=b_n}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 780 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l68 sig_type=std_logic lab=vss}
N 2720 810 2720 890 {lab=outn}
N 2720 890 2720 970 {lab=outn}
N 2720 890 2820 890 {lab=outn}
T {C2: W=L=5: 52 fF AC coupling,
several times the inverter
gate so little swing is lost} 2900 700 0 0 0.2 0.2 {}
T {R4: L=40: 46 kOhm feedback:
biases the inverter at its own
threshold (duty near 50 %);
high-pass corner far below 2.1
GHz} 3160 700 0 0 0.2 0.2 {}
T {MP3: W=6.5 L=0.15: self-biased
inverter, class-A gain at 2.4
GHz over its fixed wire and
resistor loads} 3420 700 0 0 0.2 0.2 {}
T {MN5: W=2.5 L=0.15: self-biased
inverter, nfet half} 2900 900 0 0 0.2 0.2 {}
T {MP5: W=10.4 L=0.15: squares
the signal to the rails;
drives clk_drv's first stage} 3160 900 0 0 0.2 0.2 {}
T {MN7: W=4 L=0.15: nfet half,
same p/n ratio as the first
inverter so the thresholds
match} 3420 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1400 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l69 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1460 1400 0 0 {name=C11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l71 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1620 1400 0 0 {name=C12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l73 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1780 1400 0 0 {name=C13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1780 1370 0 1 {name=l75 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1940 1400 0 0 {name=C14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l77 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 1400 0 0 {name=C15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l79 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2260 1400 0 0 {name=C16 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l81 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2420 1400 0 0 {name=C17 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l83 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2580 1400 0 0 {name=C18 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2580 1370 0 1 {name=l85 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 2580 1430 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2740 1400 0 0 {name=C19 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2740 1370 0 1 {name=l87 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2740 1430 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2900 1400 0 0 {name=C20 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 1370 0 1 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2900 1430 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3060 1400 0 0 {name=C21 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3060 1370 0 1 {name=l91 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3060 1430 0 1 {name=l92 sig_type=std_logic lab=vss}
T {wire loads, 5 fF each, until the cell is drawn} 1300 1480 0 0 0.2 0.2 {}
