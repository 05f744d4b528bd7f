v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: complementary cross-coupled pair of the LAZOR oscillator, pfet tail mirrored from ibias} -640 -730 0 0 0.3 0.3 {}
C {devices/iopin.sym} -820 -720 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -820 -680 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -60 0 0 1 {name=p3 lab=outp}
C {devices/iopin.sym} 1020 0 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -620 -250 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -820 -400 0 0 {name=p6 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} -700 -460 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -680 -490 -680 -600 {lab=vdd}
N -680 -460 -660 -460 {lab=vdd}
N -660 -460 -660 -600 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 -340 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -310 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 -340 0 1 {name=l2 sig_type=std_logic lab=vss}
N -820 -400 -740 -400 {lab=pd}
N -720 -460 -740 -460 {lab=pd}
N -740 -460 -740 -400 {lab=pd}
N -740 -400 -740 -340 {lab=pd}
N -740 -340 -720 -340 {lab=pd}
N -680 -430 -680 -400 {lab=pdb}
N -680 -400 -680 -370 {lab=pdb}
N -680 -400 -480 -400 {lab=pdb}
C {devices/lab_pin.sym} -560 -400 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} -460 -400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -440 -430 -440 -600 {lab=vdd}
N -440 -400 -420 -400 {lab=vdd}
N -420 -400 -420 -600 {lab=vdd}
N -440 -370 -440 -270 {lab=ibias}
N -620 -250 -440 -250 {lab=ibias}
N -440 -250 -440 -270 {lab=ibias}
N -440 -250 -240 -250 {lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M6 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -330 -180 -600 {lab=vdd}
N -180 -300 -160 -300 {lab=vdd}
N -160 -300 -160 -600 {lab=vdd}
N -220 -300 -240 -300 {lab=ibias}
N -240 -300 -240 -250 {lab=ibias}
N -180 -270 -180 -250 {lab=ibias}
N -240 -250 -180 -250 {lab=ibias}
N -180 -250 40 -250 {lab=ibias}
C {devices/capa.sym} 40 -220 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=M5 L=0.5 W=20 nf=4 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 -330 740 -600 {lab=vdd}
N 740 -300 760 -300 {lab=vdd}
N 760 -300 760 -600 {lab=vdd}
N 740 -270 740 -200 {lab=top}
N 600 -150 600 -200 {lab=top}
N 600 -200 740 -200 {lab=top}
N 740 -200 880 -200 {lab=top}
N 880 -200 880 -150 {lab=top}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l5 sig_type=std_logic lab=top}
N 880 -200 960 -200 {lab=top}
C {devices/capa.sym} 960 -170 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -120 0 1 {name=M3 L=0.35 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -120 0 0 {name=M4 L=0.35 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 120 0 1 {name=M1 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 0 {name=l9 sig_type=std_logic lab=vss}
N 600 150 600 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 120 0 0 {name=M2 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 120 0 1 {name=l10 sig_type=std_logic lab=vss}
N 880 150 880 220 {lab=vss}
N 600 -90 600 -30 {lab=outp}
N 600 -30 600 0 {lab=outp}
N 600 0 600 90 {lab=outp}
N 880 -90 880 0 {lab=outn}
N 880 0 880 30 {lab=outn}
N 880 30 880 90 {lab=outn}
N 640 -120 640 30 {lab=outn}
N 640 30 640 120 {lab=outn}
N 640 30 880 30 {lab=outn}
N 840 -120 840 -30 {lab=outp}
N 840 -30 840 120 {lab=outp}
N 600 -30 840 -30 {lab=outp}
N -60 0 0 0 {lab=outp}
N 0 0 600 0 {lab=outp}
N 880 0 960 0 {lab=outn}
N 960 0 1020 0 {lab=outn}
C {devices/capa.sym} 0 30 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 0 60 0 220 {lab=vss}
C {devices/capa.sym} 960 30 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 960 60 960 220 {lab=vss}
N -760 -600 -680 -600 {lab=vdd}
N -680 -600 -660 -600 {lab=vdd}
N -660 -600 -440 -600 {lab=vdd}
N -440 -600 -420 -600 {lab=vdd}
N -420 -600 -180 -600 {lab=vdd}
N -180 -600 -160 -600 {lab=vdd}
N -160 -600 460 -600 {lab=vdd}
N 740 -600 760 -600 {lab=vdd}
C {devices/lab_pin.sym} -760 -600 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -20 220 0 220 {lab=vss}
N 0 220 600 220 {lab=vss}
N 600 220 880 220 {lab=vss}
N 880 220 960 220 {lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M3, M4: pfet_01v8_lvt W=240 L=0.35 nf=48, its minimum L. The plain} -820 -170 0 0 0.22 0.22 {}
T {pfet (|Vth| 0.92 V at ss, -40 C) left the tail 66 mV and the pair} -820 -146 0 0 0.22 0.22 {}
T {1.0 mA of 2.4 mA there.} -820 -122 0 0 0.22 0.22 {}
T {M1, M2: nfet_01v8_lvt W=200 L=0.15 nf=40, lvt for headroom. Sized} -820 -98 0 0 0.22 0.22 {}
T {with M3 for the start-up margin at ss_hot (2.10 in vco_tb).} -820 -74 0 0 0.22 0.22 {}
T {M5: W=20 L=0.5 nf=4 x26, tail 2.6 mA = 26 x the diode, as far as} -820 -50 0 0 0.22 0.22 {}
T {the 5 mW budget at tt allows (4.87 mW).} -820 -26 0 0 0.22 0.22 {}
T {M6: W=20 L=0.5 nf=4, mirror diode, 100 uA from the bias cell.} -820 -2 0 0 0.22 0.22 {}
T {Rf, Cf1: low-pass from the diode to the tail gate against the bias cell's} -820 22 0 0 0.22 0.22 {}
T {flicker, 26 MOhm (35 strips of 100 um) and 5.4 pF of MIM plus 1.7 pF of} -820 46 0 0 0.22 0.22 {}
T {the tail's gate, a pole near 800 Hz. Cf1 is kept small for the start-up,} -820 70 0 0 0.22 0.22 {}
T {since the bias cell alone pulls the tail gate down from vdd.} -820 94 0 0 0.22 0.22 {}
T {M10: nfet_01v8_lvt W=2 L=0.15, bypass of Rf while settle is high. An nfet,} -820 118 0 0 0.22 0.22 {}
T {because a pfet's body at vdd left it off with the gate at 0.6 V (ss_hot).} -820 142 0 0 0.22 0.22 {}
T {Ct, Rt: 1.8 pF, 3 MOhm to pd. Power-up lifts settle with vdd, and it decays} -820 166 0 0 0.22 0.22 {}
T {over about 6 us, so M10 lets go 1-2 us after power-up or after pd falls.} -820 190 0 0 0.22 0.22 {}
T {M11: pd = 1 holds settle at vdd. M12: L=1 for low leakage into Rf,} -820 214 0 0 0.22 0.22 {}
T {pd = 1 pulls the tail gate to vdd, since M10 passes no high level.} -820 238 0 0 0.22 0.22 {}
T {M9: W=2 L=0.15, pd = 1 pulls the diode node to vdd.} -820 262 0 0 0.22 0.22 {}
T {M8, M7: pd inverter, minimum size.} -820 286 0 0 0.22 0.22 {}
T {Cw1, Cw2: 20f tank wire loads. Cw3, Cw4: 5f. Until drawn.} -820 310 0 0 0.22 0.22 {}
T {Tank common mode about 0.64 V at tt.} -820 334 0 0 0.22 0.22 {}
N 460 -600 620 -600 {lab=vdd}
N 620 -600 740 -600 {lab=vdd}
N 40 -250 200 -250 {lab=ibias}
N 200 -250 340 -250 {lab=ibias}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -300 0 0 {name=Rf L=3500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
N 200 -270 200 -250 {lab=ibias}
N 200 -330 200 -400 {lab=tail_gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -330 0 1 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l14 sig_type=std_logic lab=vss}
N 340 -360 340 -400 {lab=tail_gate}
N 340 -300 340 -250 {lab=ibias}
N 380 -330 440 -330 {lab=settle}
N 440 -330 440 -180 {lab=settle}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l15 sig_type=std_logic lab=settle}
N 200 -400 340 -400 {lab=tail_gate}
N 340 -400 460 -400 {lab=tail_gate}
N 460 -400 620 -400 {lab=tail_gate}
N 620 -400 640 -400 {lab=tail_gate}
N 640 -400 640 -300 {lab=tail_gate}
N 640 -300 700 -300 {lab=tail_gate}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l16 sig_type=std_logic lab=tail_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -460 0 0 {name=Cf1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 460 -490 460 -600 {lab=vdd}
N 460 -430 460 -400 {lab=tail_gate}
C {sky130_fd_pr/pfet_01v8.sym} 600 -510 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -540 620 -600 {lab=vdd}
N 620 -480 620 -400 {lab=tail_gate}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -510 0 0 {name=l18 sig_type=std_logic lab=pdb}
N 300 -180 360 -180 {lab=settle}
N 360 -180 440 -180 {lab=settle}
N 440 -180 540 -180 {lab=settle}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -130 0 0 {name=Rt L=400 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l19 sig_type=std_logic lab=vss}
N 300 -160 300 -180 {lab=settle}
N 300 -100 300 -80 {lab=pd}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l20 sig_type=std_logic lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -130 0 0 {name=Ct model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 360 -160 360 -180 {lab=settle}
N 360 -100 360 -80 {lab=vdd}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -230 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -200 540 -180 {lab=settle}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l24 sig_type=std_logic lab=pdb}
