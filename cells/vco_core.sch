v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: complementary cross-coupled pair of the LAZOR LC oscillator, pfet tail mirrored from ibias} 0 -700 0 0 0.4 0.4 {}
T {ibias: 100 uA sunk by the bias cell from the diode M6; tail = 26 x 100 uA. pd = 1 pulls the mirror gate to vdd (tail off).} 0 -650 0 0 0.3 0.3 {}
T {Start-up margin is read by benches/vco_tb.sp (-G_core over G_tank at band 31, vctrl 1.35 V). Tank common mode about 0.5 V (0.65 V at rest). Wire loads until drawn.} 0 -610 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -420 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -340 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M6 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M6: W=20 L=0.5 nf=4: diode of the tail mirror; L=0.5 as the tail; 100 uA at |Vgs| about 1.2 V} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M5 L=0.5 W=20 nf=4 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l6 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {M5: W=20 L=0.5 nf=4 x26: tail 2.6 mA = 26 x the diode, as far as the 5 mW budget at tt allows (4.87 mW); L=0.5 for output resistance} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -360 0 0 {name=Cb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l10 sig_type=std_logic lab=ibias}
T {Cb: MIM 30x30: about 1.9 pF on the mirror gate: filters bias noise and the 2f0 ripple coupled from top} 640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.35 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {M3: W=240 L=0.35 nf=48: pfet half, lvt at its minimum L. The plain pfet (|Vth| 0.92 V at ss, -40 C) left the tail 66 mV and the pair 1.0 mA there.} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.35 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l16 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {M4: W=240 L=0.35 nf=48: as M3} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {M1: W=200 L=0.15 nf=40: nfet half, lvt for headroom; sized with M3 for the start-up margin at ss_hot, the binding corner (2.10)} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M2 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {M2: W=200 L=0.15 nf=40: as M1} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l29 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {M7: W=0.42 L=0.15 nf=1: pd inverter, minimum size} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l32 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {M8: W=0.84 L=0.15 nf=1: pd inverter, minimum size} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l37 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {M9: W=2 L=0.15 nf=1: pd = 1: pulls the mirror gate to vdd, tail off; off in operation} 1260 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Cw1: 20f: wire load, tank node (until drawn)} 40 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1000 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 970 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Cw2: 20f: wire load, tank node (until drawn)} 440 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1000 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Cw3: 5f: wire load, tail node} 840 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Cw4: 5f: wire load, mirror gate} 1240 980 0 0 0.2 0.2 {}
