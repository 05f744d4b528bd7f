v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtap: calibration taps and window comparators on vctrl} 40 -330 0 0 0.4 0.4 {}
T {tap_en = 1: a res_high_po ladder of 18 equal units (7+2+2+7, 15 kOhm) gives 7/18, 9/18 and 11/18 of vdd (0.7, 0.9, 1.1 V).
tap1 tap0 = 00 picks 0.9 V, 01 0.7 V, 10 1.1 V (11 also 0.9 V). The chosen tap goes through an lvt transmission gate to tapv,
and from there through one lvt gate each onto vctrl and c1top (about 5 kOhm in all). tap_en = 0 opens the ladder at MTOP and
turns every gate off, so two off gates in series stand between a tap and vctrl.
Comparators (continuous, biased from the 20 uA sunk at ibias): vlo = vctrl < vdd/3 (lvt pfet pair), vhi = vctrl > 2 vdd/3 (nfet pair).
Their references come from a res_xhigh_po string of three equal units (1.2 MOhm); RH1 and RH2 switched into the string give 36-40 mV of hysteresis.} 40 -280 0 0 0.22 0.22 {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} 40 1800 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} 440 200 0 0 {name=p2 lab=tap_en}
C {devices/ipin.sym} 440 380 0 0 {name=p3 lab=tap1}
C {devices/ipin.sym} 440 540 0 0 {name=p4 lab=tap0}
C {devices/ipin.sym} 3040 300 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 3400 1060 0 0 {name=p6 lab=vctrl}
C {devices/iopin.sym} 1600 1120 0 0 {name=p7 lab=c1top}
C {devices/opin.sym} 2960 260 0 0 {name=p8 lab=vlo}
C {devices/opin.sym} 2960 830 0 0 {name=p9 lab=vhi}

N 40 0 3400 0 {lab=vdd}
N 40 1800 3400 1800 {lab=vss}

N 440 200 500 200 {lab=tap_en}
N 620 200 720 200 {lab=enb}
N 720 160 720 280 {lab=enb}
N 760 0 760 130 {lab=vdd}
N 760 190 760 250 {lab=en}
N 760 220 840 220 {lab=en}
N 440 380 500 380 {lab=tap1}
N 440 540 500 540 {lab=tap0}
C {parts/vtap_inv.sym} 560 200 0 0 {name=xinveb}
C {sky130_fd_pr/pfet_01v8.sym} 740 160 0 0 {name=MPEN L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 280 0 0 {name=MNEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {parts/vtap_inv.sym} 560 380 0 0 {name=xinvt1}
C {parts/vtap_inv.sym} 560 540 0 0 {name=xinvt0}
C {parts/vtap_sel.sym} 1000 200 0 0 {name=xsel07}
C {parts/vtap_sel.sym} 1000 420 0 0 {name=xsel11}
C {parts/vtap_sel.sym} 1300 310 0 0 {name=xsel09}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MTOP L=0.15 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 0 {name=RL1 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 280 0 0 {name=RL2 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 360 0 0 {name=RL3 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 440 0 0 {name=RL4 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 520 0 0 {name=RL5 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 600 0 0 {name=RL6 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 680 0 0 {name=RL7 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 760 0 0 {name=RL8 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 840 0 0 {name=RL9 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 920 0 0 {name=RL10 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1000 0 0 {name=RL11 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1080 0 0 {name=RL12 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1160 0 0 {name=RL13 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1240 0 0 {name=RL14 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1320 0 0 {name=RL15 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1400 0 0 {name=RL16 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1480 0 0 {name=RL17 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 1560 0 0 {name=RL18 W=2 L=4 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1100 0 0 {name=MNS07 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 2 1 {name=MPS07 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 940 0 0 {name=MNS09 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 940 2 1 {name=MPS09 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 780 0 0 {name=MNS11 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 780 2 1 {name=MPS11 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1190 0 0 {name=MNV L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1190 2 1 {name=MPV L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1190 0 0 {name=MNC L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1190 2 1 {name=MPC L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 120 0 0 {name=RH2 L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=MH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 220 0 0 {name=RX1 L=55 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 320 0 0 {name=RX2 L=55 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 420 0 0 {name=RX3 L=55 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 520 0 0 {name=RH1 L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 120 0 0 {name=MB0 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 120 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 120 0 0 {name=MLT L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=ML1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 260 0 1 {name=ML2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 400 0 1 {name=MLN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MLN2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 400 0 0 {name=MLS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 120 0 0 {name=MLP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {parts/vtap_inv.sym} 2640 260 0 0 {name=xinvl1}
C {parts/vtap_inv.sym} 2820 260 0 0 {name=xinvl2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 940 0 0 {name=MHT L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 850 0 0 {name=MHI1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 850 0 1 {name=MHI2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 720 0 1 {name=MHP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 720 0 0 {name=MHP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 720 0 0 {name=MHS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 940 0 0 {name=MHN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {parts/vtap_inv.sym} 2640 830 0 0 {name=xinvh1}
C {devices/capa.sym} 1540 1310 0 0 {name=CW_tapv m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2000 1710 0 0 {name=CW_clo m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2120 1710 0 0 {name=CW_cl2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2240 1710 0 0 {name=CW_cho m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2360 1710 0 0 {name=CW_ch2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2480 1710 0 0 {name=CW_rlo m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2600 1710 0 0 {name=CW_rhi m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 250 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 680 200 0 0 {name=w1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 760 160 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 280 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 310 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 220 0 1 {name=l6 sig_type=std_logic lab=en}
T {MPEN 1.68/0.15, MNEN 0.84/0.15
en, twice the logic size
for the six gates it drives} 660 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 430 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 380 0 1 {name=l9 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 560 490 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 590 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 540 0 1 {name=l12 sig_type=std_logic lab=t0b}
T {xinv*: logic inverters
0.84/0.15 and 0.42/0.15} 400 620 0 0 0.2 0.2 {}

N 1080 170 1160 170 {lab=s07b}
N 1160 170 1160 310 {lab=s07b}
N 1160 310 1220 310 {lab=s07b}
N 1080 390 1180 390 {lab=s11b}
N 1180 390 1180 350 {lab=s11b}
N 1180 350 1220 350 {lab=s11b}
C {devices/lab_pin.sym} 920 160 0 0 {name=l20 sig_type=std_logic lab=tap_en}
C {devices/lab_pin.sym} 920 200 0 0 {name=l21 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 920 240 0 0 {name=l22 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1000 110 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l25 sig_type=std_logic lab=s07}
C {devices/lab_wire.sym} 1130 170 0 0 {name=w2 sig_type=std_logic lab=s07b}
C {devices/lab_pin.sym} 920 380 0 0 {name=l26 sig_type=std_logic lab=tap_en}
C {devices/lab_pin.sym} 920 420 0 0 {name=l27 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 920 460 0 0 {name=l28 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l31 sig_type=std_logic lab=s11}
C {devices/lab_wire.sym} 1130 390 0 0 {name=w3 sig_type=std_logic lab=s11b}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l32 sig_type=std_logic lab=tap_en}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 280 0 1 {name=l35 sig_type=std_logic lab=s09b}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l36 sig_type=std_logic lab=s09}
T {decoder: s07 = tap_en tap0 /tap1,
s11 = tap_en tap1 /tap0,
s09 = tap_en /s07 /s11} 1000 560 0 0 0.2 0.2 {}

N 220 0 220 70 {lab=vdd}
N 220 130 220 170 {lab=ltop}
N 220 230 220 250 {lab=lu1}
N 220 310 220 330 {lab=lu2}
N 220 390 220 410 {lab=lu3}
N 220 470 220 490 {lab=lu4}
N 220 550 220 570 {lab=lu5}
N 220 630 220 650 {lab=lu6}
N 220 710 220 730 {lab=t11}
N 220 790 220 810 {lab=lu8}
N 220 870 220 890 {lab=t09}
N 220 950 220 970 {lab=lu10}
N 220 1030 220 1050 {lab=t07}
N 220 1110 220 1130 {lab=lu12}
N 220 1190 220 1210 {lab=lu13}
N 220 1270 220 1290 {lab=lu14}
N 220 1350 220 1370 {lab=lu15}
N 220 1430 220 1450 {lab=lu16}
N 220 1510 220 1530 {lab=lu17}
N 220 1590 220 1800 {lab=vss}
N 200 200 200 1800 {lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 100 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {MTOP 100/0.15
ladder switch, about
35 Ohm: 0.2 % of the ladder} 320 110 0 0 0.2 0.2 {}
T {RL1-RL18 W=2 L=4 mult=2
18 equal units of two 850 Ohm
in parallel (425 Ohm), so a tap
settles C1 in under 300 ns} 320 1460 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 220 150 0 0 {name=w4 sig_type=std_logic lab=ltop}

N 220 720 720 720 {lab=t11}
N 500 720 500 750 {lab=t11}
N 720 720 720 750 {lab=t11}
N 500 810 500 830 {lab=tapv}
N 720 810 720 830 {lab=tapv}
N 500 830 820 830 {lab=tapv}
N 220 880 720 880 {lab=t09}
N 500 880 500 910 {lab=t09}
N 720 880 720 910 {lab=t09}
N 500 970 500 990 {lab=tapv}
N 720 970 720 990 {lab=tapv}
N 500 990 820 990 {lab=tapv}
N 220 1040 720 1040 {lab=t07}
N 500 1040 500 1070 {lab=t07}
N 720 1040 720 1070 {lab=t07}
N 500 1130 500 1150 {lab=tapv}
N 720 1130 720 1150 {lab=tapv}
N 500 1150 820 1150 {lab=tapv}
N 820 830 820 1250 {lab=tapv}
C {devices/lab_wire.sym} 400 720 0 0 {name=w5 sig_type=std_logic lab=t11}
C {devices/lab_wire.sym} 400 880 0 0 {name=w6 sig_type=std_logic lab=t09}
C {devices/lab_wire.sym} 400 1040 0 0 {name=w7 sig_type=std_logic lab=t07}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l50 sig_type=std_logic lab=s07}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l52 sig_type=std_logic lab=s07b}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 940 0 0 {name=l54 sig_type=std_logic lab=s09}
C {devices/lab_pin.sym} 500 940 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 940 0 0 {name=l56 sig_type=std_logic lab=s09b}
C {devices/lab_pin.sym} 720 940 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 780 0 0 {name=l58 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 500 780 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 780 0 0 {name=l60 sig_type=std_logic lab=s11b}
C {devices/lab_pin.sym} 720 780 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {MNS* 10/0.35, MPS* 20/0.35
tap select gates, lvt,
about 0.5 kOhm a gate} 400 1180 0 0 0.2 0.2 {}

N 820 1250 1540 1250 {lab=tapv}
N 920 1220 920 1250 {lab=tapv}
N 1100 1220 1100 1250 {lab=tapv}
N 1280 1220 1280 1250 {lab=tapv}
N 1460 1220 1460 1250 {lab=tapv}
N 920 1160 920 1120 {lab=vctrl}
N 1100 1160 1100 1120 {lab=vctrl}
N 920 1120 1100 1120 {lab=vctrl}
N 1000 1120 1000 1060 {lab=vctrl}
N 1000 1060 3400 1060 {lab=vctrl}
N 1280 1160 1280 1120 {lab=c1top}
N 1460 1160 1460 1120 {lab=c1top}
N 1280 1120 1600 1120 {lab=c1top}
N 1540 1250 1540 1280 {lab=tapv}
N 1540 1340 1540 1800 {lab=vss}
C {devices/lab_pin.sym} 880 1190 0 0 {name=l62 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 1190 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1190 0 0 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1100 1190 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1190 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1190 0 0 {name=l68 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1460 1190 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1200 1250 0 0 {name=w8 sig_type=std_logic lab=tapv}
T {MNV 10/0.35, MPV 20/0.35
output gate onto vctrl; off
leakage < 1 nA at ss, 125 C} 860 1300 0 0 0.2 0.2 {}
T {MNC 10/0.35, MPC 20/0.35
output gate onto c1top (13 pF)} 1220 1300 0 0 0.2 0.2 {}
T {CW_tapv 5f: wire load
until drawn} 1570 1300 0 0 0.2 0.2 {}

N 1720 0 1720 90 {lab=vdd}
N 1800 0 1800 90 {lab=vdd}
N 1800 150 1800 190 {lab=rh2}
N 1720 150 1720 170 {lab=rh2}
N 1720 170 1800 170 {lab=rh2}
N 1800 250 1800 290 {lab=rhi}
N 1800 350 1800 390 {lab=rlo}
N 1800 450 1800 490 {lab=rh1}
N 1720 490 1720 470 {lab=rh1}
N 1720 470 1800 470 {lab=rh1}
N 1720 550 1720 580 {lab=vss}
N 1720 580 1800 580 {lab=vss}
N 1800 550 1800 620 {lab=vss}
N 1780 120 1780 620 {lab=vss}
N 1780 620 1800 620 {lab=vss}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l70 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l72 sig_type=std_logic lab=vlob}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 620 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1800 270 0 0 {name=w9 sig_type=std_logic lab=rhi}
C {devices/lab_wire.sym} 1800 370 0 0 {name=w10 sig_type=std_logic lab=rlo}
T {RX1-RX3 L=55: 400 kOhm units,
1.5 uA through the string.
RH2 L=5 with MH2 1/0.15: in while
vhi = 1 (reference falls about 38 mV).
RH1 L=5 with MH1 1/0.15: in while
vlo = 1 (reference rises about 38 mV).} 1600 680 0 0 0.2 0.2 {}

N 2040 1060 2040 260 {lab=vctrl}
N 2040 260 2080 260 {lab=vctrl}
N 2220 0 2220 90 {lab=vdd}
N 2220 150 2220 200 {lab=clt}
N 2120 200 2320 200 {lab=clt}
N 2120 200 2120 230 {lab=clt}
N 2320 200 2320 230 {lab=clt}
N 2120 290 2120 370 {lab=cld}
N 2160 400 2160 350 {lab=cld}
N 2160 350 2120 350 {lab=cld}
N 2160 400 2280 400 {lab=cld}
N 2320 290 2320 370 {lab=clo}
N 2320 330 2440 330 {lab=clo}
N 2440 330 2440 400 {lab=clo}
N 2440 400 2460 400 {lab=clo}
N 2500 0 2500 90 {lab=vdd}
N 2500 150 2500 370 {lab=cl2}
N 2500 260 2580 260 {lab=cl2}
N 2120 430 2120 480 {lab=vss}
N 2320 430 2320 480 {lab=vss}
N 2500 430 2500 480 {lab=vss}
N 2120 480 2500 480 {lab=vss}
N 2700 260 2760 260 {lab=vlob}
N 2880 260 2960 260 {lab=vlo}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 260 0 1 {name=l83 sig_type=std_logic lab=rlo}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 400 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 120 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 210 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 310 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 310 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2740 260 0 0 {name=w11 sig_type=std_logic lab=vlob}
T {vlo: MLT 2/1 m=2, tail 5 uA; 0.35 V across it at the trip, 1.71 V, -40 C.
ML1, ML2 4/0.5 lvt: small input gates (17 fF), little load and kickback.
MLN1, MLN2 2/1: mirror load. MLS 2/1: second stage, equal to MLN1,
so 2.5 uA at balance and no systematic offset. MLP 2/1: its load, 2.5 uA.} 2060 500 0 0 0.2 0.2 {}

N 2040 850 2080 850 {lab=vctrl}
N 2120 640 2500 640 {lab=vdd}
N 2120 640 2120 690 {lab=vdd}
N 2320 640 2320 690 {lab=vdd}
N 2500 640 2500 690 {lab=vdd}
N 2120 750 2120 820 {lab=chd}
N 2160 720 2160 770 {lab=chd}
N 2160 770 2120 770 {lab=chd}
N 2160 720 2280 720 {lab=chd}
N 2320 750 2320 820 {lab=cho}
N 2320 785 2440 785 {lab=cho}
N 2440 785 2440 720 {lab=cho}
N 2440 720 2460 720 {lab=cho}
N 2120 880 2320 880 {lab=cht}
N 2220 880 2220 910 {lab=cht}
N 2500 750 2500 910 {lab=ch2}
N 2500 830 2580 830 {lab=ch2}
N 2700 830 2960 830 {lab=vhi}
C {devices/lab_pin.sym} 2180 940 0 0 {name=l100 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 940 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 850 0 1 {name=l104 sig_type=std_logic lab=rhi}
C {devices/lab_pin.sym} 2320 850 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 720 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 940 0 0 {name=l109 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2500 940 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 970 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 780 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 880 0 1 {name=l114 sig_type=std_logic lab=vss}
T {vhi: MHT 2/1 m=2, tail 5 uA.
MHI1, MHI2 4/0.5: small input gates (17 fF).
MHP1, MHP2 2/1 lvt: mirror load, leaves 0.5 V on
the pair at the trip, 1.71 V, -40 C. MHS 2/1: second
stage, equal to MHP1, no systematic offset.
MHN 2/1: its load, 2.5 uA.} 2560 900 0 0 0.2 0.2 {}

N 3040 300 3120 300 {lab=ibias}
N 3120 0 3120 90 {lab=vdd}
N 3080 120 3080 180 {lab=ibias}
N 3080 180 3120 180 {lab=ibias}
N 3120 150 3120 300 {lab=ibias}
N 3320 0 3320 90 {lab=vdd}
N 3320 150 3320 370 {lab=nbias}
N 3280 400 3280 340 {lab=nbias}
N 3280 340 3320 340 {lab=nbias}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 120 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3320 260 0 0 {name=w12 sig_type=std_logic lab=nbias}
T {MB0 2/1 lvt m=8: diode for the 20 uA
of ibias, 8 units of 2.5 uA; lvt for headroom.
MB1 2/1: 2.5 uA into the nfet diode MB2 2/1,
which biases the vhi tail and load.} 3000 480 0 0 0.2 0.2 {}

N 2000 1740 2000 1800 {lab=vss}
N 2120 1740 2120 1800 {lab=vss}
N 2240 1740 2240 1800 {lab=vss}
N 2360 1740 2360 1800 {lab=vss}
N 2480 1740 2480 1800 {lab=vss}
N 2600 1740 2600 1800 {lab=vss}
C {devices/lab_pin.sym} 2000 1680 0 1 {name=l130 sig_type=std_logic lab=clo}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l131 sig_type=std_logic lab=cl2}
C {devices/lab_pin.sym} 2240 1680 0 1 {name=l132 sig_type=std_logic lab=cho}
C {devices/lab_pin.sym} 2360 1680 0 1 {name=l133 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 2480 1680 0 1 {name=l134 sig_type=std_logic lab=rlo}
C {devices/lab_pin.sym} 2600 1680 0 1 {name=l135 sig_type=std_logic lab=rhi}
C {devices/lab_wire.sym} 2320 800 0 0 {name=w13 sig_type=std_logic lab=cho}
C {devices/lab_wire.sym} 2500 800 0 0 {name=w14 sig_type=std_logic lab=ch2}
C {devices/lab_wire.sym} 2320 310 0 0 {name=w15 sig_type=std_logic lab=clo}
C {devices/lab_wire.sym} 2500 200 0 0 {name=w16 sig_type=std_logic lab=cl2}
T {CW_*: 5f wire loads on the comparators' high-impedance nodes until the layout is drawn} 2000 1600 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2170 200 0 0 {name=w17 sig_type=std_logic lab=clt}
C {devices/lab_wire.sym} 2120 320 0 0 {name=w18 sig_type=std_logic lab=cld}
C {devices/lab_wire.sym} 2120 800 0 0 {name=w19 sig_type=std_logic lab=chd}
C {devices/lab_wire.sym} 2270 880 0 0 {name=w20 sig_type=std_logic lab=cht}
C {devices/lab_wire.sym} 1760 170 0 0 {name=w21 sig_type=std_logic lab=rh2}
C {devices/lab_wire.sym} 1760 470 0 0 {name=w22 sig_type=std_logic lab=rh1}
