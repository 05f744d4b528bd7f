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
C {devices/iopin.sym} 500 0 0 0 {name=p4 lab=outn}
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
N -180 -250 -60 -250 {lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -300 0 0 {name=Cb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -60 -330 -60 -600 {lab=vdd}
N -60 -270 -60 -250 {lab=ibias}
N -60 -250 40 -250 {lab=ibias}
C {devices/capa.sym} 40 -220 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l4 sig_type=std_logic lab=vss}
N 40 -250 140 -250 {lab=ibias}
N 140 -250 140 -300 {lab=ibias}
N 140 -300 180 -300 {lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M5 L=0.5 W=20 nf=4 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -330 220 -600 {lab=vdd}
N 220 -300 240 -300 {lab=vdd}
N 240 -300 240 -600 {lab=vdd}
N 220 -270 220 -200 {lab=top}
N 80 -150 80 -200 {lab=top}
N 80 -200 220 -200 {lab=top}
N 220 -200 360 -200 {lab=top}
N 360 -200 360 -150 {lab=top}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l5 sig_type=std_logic lab=top}
N 360 -200 440 -200 {lab=top}
C {devices/capa.sym} 440 -170 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -120 0 1 {name=M3 L=0.35 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -120 0 0 {name=M4 L=0.35 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 120 0 1 {name=M1 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 0 {name=l9 sig_type=std_logic lab=vss}
N 80 150 80 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 120 0 0 {name=M2 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 120 0 1 {name=l10 sig_type=std_logic lab=vss}
N 360 150 360 220 {lab=vss}
N 80 -90 80 -30 {lab=outp}
N 80 -30 80 0 {lab=outp}
N 80 0 80 90 {lab=outp}
N 360 -90 360 0 {lab=outn}
N 360 0 360 30 {lab=outn}
N 360 30 360 90 {lab=outn}
N 120 -120 120 30 {lab=outn}
N 120 30 120 120 {lab=outn}
N 120 30 360 30 {lab=outn}
N 320 -120 320 -30 {lab=outp}
N 320 -30 320 120 {lab=outp}
N 80 -30 320 -30 {lab=outp}
N -60 0 0 0 {lab=outp}
N 0 0 80 0 {lab=outp}
N 360 0 440 0 {lab=outn}
N 440 0 500 0 {lab=outn}
C {devices/capa.sym} 0 30 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 0 60 0 220 {lab=vss}
C {devices/capa.sym} 440 30 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 440 60 440 220 {lab=vss}
N -760 -600 -680 -600 {lab=vdd}
N -680 -600 -660 -600 {lab=vdd}
N -660 -600 -440 -600 {lab=vdd}
N -440 -600 -420 -600 {lab=vdd}
N -420 -600 -180 -600 {lab=vdd}
N -180 -600 -160 -600 {lab=vdd}
N -160 -600 -60 -600 {lab=vdd}
N -60 -600 220 -600 {lab=vdd}
N 220 -600 240 -600 {lab=vdd}
C {devices/lab_pin.sym} -760 -600 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -20 220 0 220 {lab=vss}
N 0 220 80 220 {lab=vss}
N 80 220 360 220 {lab=vss}
N 360 220 440 220 {lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M3, M4: pfet_01v8_lvt W=240 L=0.35 nf=48, its minimum L. The plain} -820 -170 0 0 0.22 0.22 {}
T {pfet (|Vth| 0.92 V at ss, -40 C) left the tail 66 mV and the pair} -820 -146 0 0 0.22 0.22 {}
T {1.0 mA of 2.4 mA there.} -820 -122 0 0 0.22 0.22 {}
T {M1, M2: nfet_01v8_lvt W=200 L=0.15 nf=40, lvt for headroom. Sized} -820 -98 0 0 0.22 0.22 {}
T {with M3 for the start-up margin at ss_hot (2.10 in vco_tb).} -820 -74 0 0 0.22 0.22 {}
T {M5: W=20 L=0.5 nf=4 x26, tail 2.6 mA = 26 x the diode, as far as} -820 -50 0 0 0.22 0.22 {}
T {the 5 mW budget at tt allows (4.87 mW).} -820 -26 0 0 0.22 0.22 {}
T {M6: W=20 L=0.5 nf=4, mirror diode, 100 uA from the bias cell.} -820 -2 0 0 0.22 0.22 {}
T {Cb: MIM 30x30, about 1.9 pF on the mirror gate against bias} -820 22 0 0 0.22 0.22 {}
T {noise and 2f0 ripple from top.} -820 46 0 0 0.22 0.22 {}
T {M9: W=2 L=0.15, pd = 1 pulls the mirror gate to vdd (tail off).} -820 70 0 0 0.22 0.22 {}
T {M8, M7: pd inverter, minimum size.} -820 94 0 0 0.22 0.22 {}
T {Cw1, Cw2: 20f tank wire loads. Cw3, Cw4: 5f. Until drawn.} -820 118 0 0 0.22 0.22 {}
T {Tank common mode about 0.64 V at tt.} -820 142 0 0 0.22 0.22 {}
