v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference of LAZOR} 0 -1080 0 0 0.4 0.4 {}
T {The beta-multiplier core (MN1, MN2, MP1, MP2 with res_high_po RS) runs 10 uA a branch at tt. nfet mirrors of MN1 sink
ibias_vco 100 uA, ibias_buf 50 uA and ibias_div 20 uA, and the fed block has the pfet diode.
iref_cp = (vdd/3)/R_copy: the OTA, biased by the core, holds vy at the vdd/3 tap across a copy of the 30 kOhm filter
resistor (res_high_po_0p35 L=29.2), so I_cp*R_filter = vdd/3 over process and temperature.
Start-up: MS1 injects into MN1 while st is low, the core's own mirror MS4 then charges CST and MS1 turns off, so no static current.
pd = 1 turns the core, OTA, divider and mirrors off with zero output current, and discharges st so the core restarts at pd = 0.
The CW capacitors are wire loads until the cell is drawn.} 0 -1020 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -500 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} 0 700 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -100 0 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 3300 60 0 0 {name=p3 lab=iref_cp}
C {devices/opin.sym} 3600 60 0 0 {name=p4 lab=ibias_vco}
C {devices/opin.sym} 3900 60 0 0 {name=p5 lab=ibias_buf}
C {devices/opin.sym} 4200 60 0 0 {name=p6 lab=ibias_div}
N 0 -500 3040 -500 {lab=vdd}
N 0 700 4140 700 {lab=vss}

T {MPI W=1 L=0.15, MNI W=0.5 L=0.15
pd inverter, logic only} 40 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 1 {name=l1 sig_type=std_logic lab=pdb}
N 120 -130 120 -500 {lab=vdd}
N 120 -100 140 -100 {lab=vdd}
N 140 -100 140 -500 {lab=vdd}
N 120 130 120 700 {lab=vss}
N 120 100 140 100 {lab=vss}
N 140 100 140 700 {lab=vss}
N 120 -70 120 70 {lab=pdb}
N 80 -100 80 100 {lab=pd}
N -100 0 80 0 {lab=pd}
N 120 0 240 0 {lab=pdb}

T {MS1, MS2 W=1 L=0.5: start-up injector, tens of uA
into MN1 while st is low, off once st is at vdd;
MS2 opens it while pd = 1 (no current into the clamped core)} 340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -340 0 1 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -220 0 1 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l3 sig_type=std_logic lab=na}
N 420 -370 420 -500 {lab=vdd}
N 420 -340 400 -340 {lab=vdd}
N 420 -220 400 -220 {lab=vdd}
N 400 -220 400 -500 {lab=vdd}
N 420 -310 420 -250 {lab=sx}
N 460 -220 500 -220 {lab=pd}
N 420 -190 420 -120 {lab=na}
N 460 -340 560 -340 {lab=st}
N 560 -340 560 0 {lab=st}
N 560 0 720 0 {lab=st}

T {MS4 W=10 L=1: core mirror, charges CST
to vdd once the core runs, turning MS1 off} 640 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MS4 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 130 0 0 {name=CST model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -340 0 0 {name=l4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 200 0 0 {name=l5 sig_type=std_logic lab=pd}
N 720 -370 720 -500 {lab=vdd}
N 720 -340 740 -340 {lab=vdd}
N 740 -340 740 -500 {lab=vdd}
N 680 -340 640 -340 {lab=nb}
N 720 -310 720 170 {lab=st}
N 680 200 640 200 {lab=pd}
N 720 230 720 700 {lab=vss}
N 720 200 740 200 {lab=vss}
N 740 200 740 700 {lab=vss}
N 720 100 820 100 {lab=st}
N 820 160 820 700 {lab=vss}
T {MS3 W=0.5 L=0.15: pd = 1 discharges st,
so the core starts again at pd = 0
CST W=10 L=10: about 0.2 pF holds st low
through a 10 ns supply ramp} 560 760 0 0 0.2 0.2 {}

T {MP1, MP2 W=10 L=1: core pfet mirror, MP2 the diode;
W large, L=1 for Vsg about 1.1 V: fits 1.71 V at ss, -40 C} 1000 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 1 {name=MP1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 0 {name=MP2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 1 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 290 0 0 {name=RS L=7.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l6 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l7 sig_type=std_logic lab=nb}
N 1080 -370 1080 -500 {lab=vdd}
N 1080 -340 1060 -340 {lab=vdd}
N 1060 -340 1060 -500 {lab=vdd}
N 1320 -370 1320 -500 {lab=vdd}
N 1320 -340 1340 -340 {lab=vdd}
N 1340 -340 1340 -500 {lab=vdd}
N 1120 -340 1280 -340 {lab=nb}
N 1320 -310 1320 170 {lab=nb}
N 1320 -250 1200 -250 {lab=nb}
N 1200 -250 1200 -340 {lab=nb}
N 1080 230 1080 700 {lab=vss}
N 1080 200 1060 200 {lab=vss}
N 1060 200 1060 700 {lab=vss}
N 1320 200 1340 200 {lab=vss}
N 1340 200 1340 700 {lab=vss}
N 1120 200 1280 200 {lab=na}
N 1080 -310 1080 170 {lab=na}
N 1080 100 1200 100 {lab=na}
N 1200 100 1200 200 {lab=na}
N 1320 230 1320 260 {lab=nr}
N 1320 320 1320 700 {lab=vss}
N 1300 290 1280 290 {lab=vss}
N 1280 290 1280 700 {lab=vss}
C {devices/capa.sym} 1160 130 0 0 {name=CW_na m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MN1 W=4 L=2: core unit, 10 uA at Vov about 0.15 V;
L=2 for mirror accuracy at the outputs
MN2 W=4 L=2 m=4: K = 4 units, gm = 1/RS sets the current
RS L=7.6: 10 uA at tt (constant gm: I = 2(1-1/sqrt K)^2/(beta RS^2))} 1000 880 0 0 0.2 0.2 {}

T {MD1 W=0.5 L=0.15: pd, core nfet
gates and output mirrors to vss} 880 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 300 0 0 {name=l9 sig_type=std_logic lab=pd}
N 980 270 980 140 {lab=na}
N 980 140 1080 140 {lab=na}
N 980 330 980 700 {lab=vss}
N 980 300 1000 300 {lab=vss}
N 1000 300 1000 700 {lab=vss}
N 940 300 900 300 {lab=pd}

T {MD2 W=0.5 L=0.15: pd, core pfet gates to vdd} 1400 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -340 0 0 {name=l10 sig_type=std_logic lab=pdb}
N 1520 -370 1520 -500 {lab=vdd}
N 1520 -340 1540 -340 {lab=vdd}
N 1540 -340 1540 -500 {lab=vdd}
N 1480 -340 1440 -340 {lab=pdb}
N 1520 -310 1520 -200 {lab=nb}
N 1520 -200 1320 -200 {lab=nb}
C {devices/capa.sym} 1420 -170 0 0 {name=CW_nb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l11 sig_type=std_logic lab=vss}

T {MSW W=10 L=0.15: divider switch,
Ron about 0.1 % of the divider} 1620 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -340 0 0 {name=MSW L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 -220 0 0 {name=RD1 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 -100 0 0 {name=RD2 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 20 0 0 {name=RD3 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l12 sig_type=std_logic lab=pd}
N 1720 -370 1720 -500 {lab=vdd}
N 1720 -340 1740 -340 {lab=vdd}
N 1740 -340 1740 -500 {lab=vdd}
N 1680 -340 1640 -340 {lab=pd}
N 1720 -310 1720 -250 {lab=dtop}
N 1720 -190 1720 -130 {lab=dm}
N 1720 -70 1720 -10 {lab=vref}
N 1720 50 1720 700 {lab=vss}
N 1700 -220 1660 -220 {lab=vss}
N 1700 -100 1660 -100 {lab=vss}
N 1700 20 1660 20 {lab=vss}
N 1660 -220 1660 700 {lab=vss}
N 1720 -40 1880 -40 {lab=vref}
N 1880 -40 1880 -180 {lab=vref}
N 1880 -180 1960 -180 {lab=vref}
T {RD1-RD3 L=59: three equal units,
vref = vdd/3 at 10 uA} 1500 760 0 0 0.2 0.2 {}

T {MD3 W=0.5 L=0.15: pd, MPR and MPC off} 1840 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -340 0 0 {name=MD3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -340 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l14 sig_type=std_logic lab=oa}
N 1920 -370 1920 -500 {lab=vdd}
N 1920 -340 1940 -340 {lab=vdd}
N 1940 -340 1940 -500 {lab=vdd}
N 1880 -340 1840 -340 {lab=pdb}
N 1920 -310 1920 -270 {lab=oa}

T {MT W=10 L=1: OTA tail,
10 uA from the core} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -340 0 0 {name=MT L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -180 0 0 {name=MB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -180 0 1 {name=MA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 1 {name=ML2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=ML1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=MLS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -340 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2110 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 340 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2000 60 0 0 {name=l19 sig_type=std_logic lab=oa}
N 2120 -370 2120 -500 {lab=vdd}
N 2120 -340 2140 -340 {lab=vdd}
N 2140 -340 2140 -500 {lab=vdd}
N 2080 -340 2040 -340 {lab=nb}
N 2120 -310 2120 -240 {lab=tl}
N 2000 -240 2220 -240 {lab=tl}
N 2000 -240 2000 -210 {lab=tl}
N 2220 -240 2220 -210 {lab=tl}
N 2000 -180 2220 -180 {lab=vdd}
N 2000 -150 2000 170 {lab=oa}
N 2220 -150 2220 170 {lab=od}
N 2000 200 1980 200 {lab=vss}
N 1980 200 1980 700 {lab=vss}
N 2220 200 2240 200 {lab=vss}
N 2240 200 2240 700 {lab=vss}
N 2040 200 2180 200 {lab=od}
N 2220 120 2110 120 {lab=od}
N 2110 120 2110 200 {lab=od}
N 2000 230 2000 280 {lab=ls}
N 2220 230 2220 280 {lab=ls}
N 2000 280 2220 280 {lab=ls}
N 2120 280 2120 310 {lab=ls}
N 2120 370 2120 700 {lab=vss}
N 2120 340 2140 340 {lab=vss}
N 2140 340 2140 700 {lab=vss}
N 2080 340 2040 340 {lab=pdb}
C {devices/capa.sym} 1900 130 0 0 {name=CW_oa m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l20 sig_type=std_logic lab=vss}
N 1900 100 2000 100 {lab=oa}
T {MA, MB W=4 L=2 lvt input pair: the tail keeps 0.3 V
at 1.71 V, -40 C with inputs at 0.57 V
ML1, ML2 W=4 L=2 mirror load; Vgs near oa, so the pair
sees equal Vds (no systematic offset)
MLS W=4 L=0.15: pd opens the load, else MD3 feeds it
through the pair; 2 mV at 10 uA} 1840 880 0 0 0.2 0.2 {}

T {MCC W=10 L=5: about 0.4 pF on the OTA
output to vdd, the dominant pole} 2340 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -340 0 0 {name=MCC L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -340 0 0 {name=l21 sig_type=std_logic lab=oa}
N 2420 -370 2420 -500 {lab=vdd}
N 2420 -340 2440 -340 {lab=vdd}
N 2440 -340 2440 -500 {lab=vdd}
N 2420 -310 2460 -310 {lab=vdd}
N 2460 -310 2460 -500 {lab=vdd}
N 2380 -340 2340 -340 {lab=oa}
N 2260 -180 2720 -180 {lab=vy}

T {MPR W=10 L=1 m=4: drives 20 uA into RREF;
Vsg about 1.1 V keeps oa near od} 2640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -340 0 0 {name=MPR L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2720 -100 0 0 {name=RREF L=29.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 -340 0 0 {name=l22 sig_type=std_logic lab=oa}
N 2720 -370 2720 -500 {lab=vdd}
N 2720 -340 2740 -340 {lab=vdd}
N 2740 -340 2740 -500 {lab=vdd}
N 2680 -340 2640 -340 {lab=oa}
N 2720 -310 2720 -130 {lab=vy}
N 2720 -70 2720 700 {lab=vss}
N 2700 -100 2680 -100 {lab=vss}
N 2680 -100 2680 700 {lab=vss}
N 2720 -180 2860 -180 {lab=vy}
C {devices/capa.sym} 2860 -150 0 0 {name=CW_vy m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2860 -120 0 1 {name=l23 sig_type=std_logic lab=vss}
T {RREF L=29.2: copy of the 30 kOhm
filter resistor, 20 uA at vdd/3} 2440 760 0 0 0.2 0.2 {}

T {MPC W=10 L=1 m=4: copy of MPR; its drain
(nd, 0.75 V) within 0.2 V of vy (0.6 V)} 2940 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -340 0 0 {name=MPC L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 200 0 1 {name=MND L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MO4 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MD4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -340 0 0 {name=l24 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l25 sig_type=std_logic lab=pd}
N 3020 -370 3020 -500 {lab=vdd}
N 3020 -340 3040 -340 {lab=vdd}
N 3040 -340 3040 -500 {lab=vdd}
N 2980 -340 2940 -340 {lab=oa}
N 3020 -310 3020 170 {lab=nd}
N 3020 200 3000 200 {lab=vss}
N 3000 200 3000 700 {lab=vss}
N 3020 230 3020 700 {lab=vss}
N 3060 200 3180 200 {lab=nd}
N 3120 200 3120 120 {lab=nd}
N 3120 120 3020 120 {lab=nd}
N 3220 230 3220 700 {lab=vss}
N 3220 200 3240 200 {lab=vss}
N 3240 200 3240 700 {lab=vss}
N 3220 170 3220 60 {lab=iref_cp}
N 3220 60 3300 60 {lab=iref_cp}
N 2920 270 2920 80 {lab=nd}
N 2920 80 3020 80 {lab=nd}
N 2920 330 2920 700 {lab=vss}
N 2920 300 2940 300 {lab=vss}
N 2940 300 2940 700 {lab=vss}
N 2880 300 2840 300 {lab=pd}
C {devices/capa.sym} 3100 50 0 0 {name=CW_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3100 80 0 0 {name=l26 sig_type=std_logic lab=vss}
N 3020 20 3100 20 {lab=nd}
T {MND W=4 L=4 m=4: nfet diode for 20 uA; L=4 for
output resistance at iref_cp (2 %/V)
MO4 W=4 L=4 m=4: iref_cp = 20 uA sunk; Vov about
0.15 V, saturated down to 0.35 V
MD4 W=0.5 L=0.15: pd, iref_cp mirror off} 2840 880 0 0 0.2 0.2 {}

T {MO1 W=4 L=2 m=10: 100 uA = 10 units; Vov about 0.15 V
keeps it saturated down to 0.4 V
MO2 W=4 L=2 m=5: 50 uA = 5 units
MO3 W=4 L=2 m=2: 20 uA = 2 units} 3400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MO1 L=2 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MO2 L=2 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 200 0 0 {name=MO3 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 200 0 0 {name=l27 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 3740 200 0 0 {name=l28 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 4040 200 0 0 {name=l29 sig_type=std_logic lab=na}
N 3480 200 3440 200 {lab=na}
N 3520 170 3520 60 {lab=ibias_vco}
N 3520 60 3600 60 {lab=ibias_vco}
N 3520 230 3520 700 {lab=vss}
N 3520 200 3540 200 {lab=vss}
N 3540 200 3540 700 {lab=vss}
N 3780 200 3740 200 {lab=na}
N 3820 170 3820 60 {lab=ibias_buf}
N 3820 60 3900 60 {lab=ibias_buf}
N 3820 230 3820 700 {lab=vss}
N 3820 200 3840 200 {lab=vss}
N 3840 200 3840 700 {lab=vss}
N 4080 200 4040 200 {lab=na}
N 4120 170 4120 60 {lab=ibias_div}
N 4120 60 4200 60 {lab=ibias_div}
N 4120 230 4120 700 {lab=vss}
N 4120 200 4140 200 {lab=vss}
N 4140 200 4140 700 {lab=vss}
