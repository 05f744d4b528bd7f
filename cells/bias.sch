v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -1100 0 0 0.4 0.4 {}
T {bias: constant-gm (beta-multiplier) core MN1/MN2/MP1/MP2 with res_high_po RS, 10 uA a branch at tt;} 0 -1060 0 0 0.2 0.2 {}
T {nfet mirrors of MN1 sink ibias_vco 100 uA, ibias_buf 50 uA, ibias_div 20 uA (the fed block has the pfet diode).} 0 -1040 0 0 0.2 0.2 {}
T {iref_cp = (vdd/3)/R_copy: OTA (biased by the core) holds vy at the vdd/3 tap across a copy of the 30 kOhm} 0 -1020 0 0 0.2 0.2 {}
T {filter resistor (res_high_po_0p35 L=29.2), so I_cp*R_filter = vdd/3 over process and temperature.} 0 -1000 0 0 0.2 0.2 {}
T {Start-up: MS1 injects into MN1 while st is low; the core's own mirror MS4 charges CST, then MS1 is off: no static current.} 0 -980 0 0 0.2 0.2 {}
T {pd = 1: core, OTA, divider and mirrors off, outputs zero; st discharged so the core restarts on pd = 0.} 0 -960 0 0 0.2 0.2 {}
T {Ports in the order of doc/interfaces.md. Wire loads (capa) stay until the cell is drawn.} 0 -940 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -400 -680 0 0 {name=p3 lab=iref_cp}
C {devices/opin.sym} -400 -640 0 0 {name=p4 lab=ibias_vco}
C {devices/opin.sym} -400 -600 0 0 {name=p5 lab=ibias_buf}
C {devices/opin.sym} -400 -560 0 0 {name=p6 lab=ibias_div}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {MPI: W=1 L=0.15: pd inverter, logic only} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l4 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l7 sig_type=std_logic lab=vss}
T {MNI: W=0.5 L=0.15: pd inverter, logic only} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l8 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l11 sig_type=std_logic lab=vss}
T {MN1: W=4 L=2: core unit: 10 uA at Vov about 0.15 V; L=2 for mirror accuracy at the outputs} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l12 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l14 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l15 sig_type=std_logic lab=vss}
T {MN2: W=4 L=2 m=4: K=4 units: gm = 1/RS sets the current} 2160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=RS L=7.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l16 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l18 sig_type=std_logic lab=vss}
T {RS: L=7.6: sets 10 uA at tt (constant gm: I = 2(1-1/sqrt K)^2/(beta RS^2))} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MP1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l20 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l21 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {MP1: W=10 L=1: core pfet mirror; W large, L=1 for Vsg about 1.1 V: fits 1.71 V at ss, -40 C} 760 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=MP2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {MP2: W=10 L=1: diode of the pfet mirror, equal to MP1} 1460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 0 {name=MO1 L=2 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l27 sig_type=std_logic lab=ibias_vco}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l28 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -240 0 1 {name=l30 sig_type=std_logic lab=vss}
T {MO1: W=4 L=2 m=10: 100 uA = 10 units; Vov about 0.15 V keeps it saturated down to 0.4 V} 2160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MO2 L=2 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l31 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} -20 20 0 0 {name=l32 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 50 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l34 sig_type=std_logic lab=vss}
T {MO2: W=4 L=2 m=5: 50 uA = 5 units} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MO3 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l35 sig_type=std_logic lab=ibias_div}
C {devices/lab_pin.sym} 680 20 0 0 {name=l36 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 720 50 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 20 0 1 {name=l38 sig_type=std_logic lab=vss}
T {MO3: W=4 L=2 m=2: 20 uA = 2 units} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 20 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l40 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l41 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {MS1: W=1 L=0.5: start-up injector: tens of uA into MN1 while st is low, off once st is at vdd} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 20 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l43 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2080 20 0 0 {name=l44 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l45 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2120 20 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {MS2: W=1 L=0.5: opens the injector while pd = 1 (no current into the clamped core)} 2160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MS4 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l48 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 310 0 1 {name=l49 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 280 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {MS4: W=10 L=1: core mirror: charges CST to vdd once the core runs, turning MS1 off} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 280 0 0 {name=CST model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 250 0 1 {name=l51 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 700 310 0 1 {name=l52 sig_type=std_logic lab=vss}
T {CST: W=10 L=10: about 0.2 pF holds st low through a 10 ns supply ramp} 760 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l53 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l54 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MS3: W=0.5 L=0.15: pd = 1 discharges st so the core starts again at pd = 0} 1460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 280 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l57 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l58 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MD1: W=0.5 L=0.15: pd: core nfet gates and output mirrors to vss} 2160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 540 0 0 {name=l62 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 570 0 1 {name=l63 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 540 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {MD2: W=0.5 L=0.15: pd: core pfet gates to vdd} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 540 0 0 {name=MD3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 540 0 0 {name=l66 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 720 570 0 1 {name=l67 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 720 540 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {MD3: W=0.5 L=0.15: pd: MPR/MPC off} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MD4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l69 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l70 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l72 sig_type=std_logic lab=vss}
T {MD4: W=0.5 L=0.15: pd: iref_cp mirror off} 1460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 540 0 0 {name=MSW L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l74 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l75 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {MSW: W=10 L=0.15: divider switch; Ron about 0.1 % of the divider} 2160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RD1 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l77 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 0 830 0 1 {name=l78 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} -20 800 0 0 {name=l79 sig_type=std_logic lab=vss}
T {RD1: L=59: three equal units: vref = vdd/3; 10 uA} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 800 0 0 {name=RD2 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l80 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 700 830 0 1 {name=l81 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 800 0 0 {name=l82 sig_type=std_logic lab=vss}
T {RD2: L=59: equal unit} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 800 0 0 {name=RD3 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l83 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l85 sig_type=std_logic lab=vss}
T {RD3: L=59: equal unit} 1460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MT L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l87 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l88 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {MT: W=10 L=1: OTA tail, 10 uA from the core} 2160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1060 0 0 {name=MA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l90 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l91 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l92 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {MA: W=4 L=2: lvt input pair: the tail keeps 0.3 V at 1.71 V, -40 C with inputs at 0.57 V} 60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1060 0 0 {name=MB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l94 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 680 1060 0 0 {name=l95 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l96 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 720 1060 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {MB: W=4 L=2: lvt input pair, equal to MA} 760 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1060 0 0 {name=ML1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l98 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 1380 1060 0 0 {name=l99 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l100 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 1420 1060 0 1 {name=l101 sig_type=std_logic lab=vss}
T {ML1: W=4 L=2: OTA mirror load; Vgs near oa so the pair sees equal Vds (no systematic offset)} 1460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=ML2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l102 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2080 1060 0 0 {name=l103 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l104 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 2120 1060 0 1 {name=l105 sig_type=std_logic lab=vss}
T {ML2: W=4 L=2: OTA mirror load, equal to ML1} 2160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MLS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l106 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l107 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l109 sig_type=std_logic lab=vss}
T {MLS: W=4 L=0.15: pd: opens the load, else MD3 feeds it through the pair; 2 mV at 10 uA} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1320 0 0 {name=MCC L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1320 0 0 {name=l111 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1320 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {MCC: W=10 L=5: about 0.4 pF on the OTA output to vdd: dominant pole} 760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1320 0 0 {name=MPR L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l115 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l116 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {MPR: W=10 L=1 m=4: drives 20 uA into RREF; L=1 m=4: Vsg about 1.1 V keeps oa near od} 1460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1320 0 0 {name=RREF L=29.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1290 0 1 {name=l118 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 2100 1350 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l120 sig_type=std_logic lab=vss}
T {RREF: L=29.2: copy of the 30 kOhm filter resistor: 20 uA at vdd/3} 2160 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=MPC L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l122 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l123 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {MPC: W=10 L=1 m=4: copy of MPR; its drain (nd, 0.75 V) within 0.2 V of vy (0.6 V)} 60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1580 0 0 {name=MND L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1550 0 1 {name=l125 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 680 1580 0 0 {name=l126 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 720 1610 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1580 0 1 {name=l128 sig_type=std_logic lab=vss}
T {MND: W=4 L=4 m=4: nfet diode for 20 uA; L=4 for output resistance at iref_cp (2 %/V)} 760 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1580 0 0 {name=MO4 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l129 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 1380 1580 0 0 {name=l130 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l132 sig_type=std_logic lab=vss}
T {MO4: W=4 L=4 m=4: iref_cp = 20 uA sunk; Vov about 0.15 V, saturated down to 0.35 V} 1460 1620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1580 0 0 {name=CW_na m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l133 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2100 1610 0 1 {name=l134 sig_type=std_logic lab=vss}
T {CW_na: 5f: wire load until drawn} 2160 1620 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1840 0 0 {name=CW_nb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1810 0 1 {name=l135 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l136 sig_type=std_logic lab=vss}
T {CW_nb: 5f: wire load until drawn} 60 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1840 0 0 {name=CW_oa m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 1810 0 1 {name=l137 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 700 1870 0 1 {name=l138 sig_type=std_logic lab=vss}
T {CW_oa: 5f: wire load until drawn} 760 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1840 0 0 {name=CW_vy m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1810 0 1 {name=l139 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 1400 1870 0 1 {name=l140 sig_type=std_logic lab=vss}
T {CW_vy: 5f: wire load until drawn} 1460 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1840 0 0 {name=CW_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1810 0 1 {name=l141 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2100 1870 0 1 {name=l142 sig_type=std_logic lab=vss}
T {CW_nd: 5f: wire load until drawn} 2160 1880 0 0 0.2 0.2 {}
