v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_caps bank bit: n units of side x side on each tank node and one switch between them} -300 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1000 -420 3 0 {name=p1 lab=outp}
C {devices/iopin.sym} 1000 60 1 0 {name=p2 lab=outn}
C {devices/ipin.sym} -240 -180 0 0 {name=p3 lab=band}
C {devices/iopin.sym} -300 -420 2 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 60 2 0 {name=p5 lab=vss}
N -300 -420 -120 -420 {lab=vdd}
N -300 60 -120 60 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 -240 0 0 {name=Mip L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter, bb = not band} 0 -250 0 0 0.2 0.2 {}
N -120 -420 -120 -270 {lab=vdd}
N -120 -240 -120 -270 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -140 -120 0 0 {name=Min L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 -90 -120 60 {lab=vss}
N -120 -120 -120 -90 {lab=vss}
N -160 -240 -160 -180 {lab=band}
N -160 -180 -160 -120 {lab=band}
N -240 -180 -160 -180 {lab=band}
N -120 -210 -120 -180 {lab=bb}
N -120 -180 -120 -150 {lab=bb}
N -120 -180 400 -180 {lab=bb}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -240 0 0 {name=Rp L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
T {10 kOhm: holds xp at 0 V when on
and at vdd when off; the MSB
settles in 12 ns} 520 -275 0 0 0.2 0.2 {}
N 380 -240 340 -240 {lab=vss}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l1 sig_type=std_logic lab=vss}
N 400 -210 400 -180 {lab=bb}
N 400 -180 400 -150 {lab=bb}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -120 2 1 {name=Rn L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as Rp, for xn} 520 -130 0 0 0.2 0.2 {}
N 380 -120 340 -120 {lab=vss}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
N 400 -270 400 -300 {lab=xp}
N 400 -300 1000 -300 {lab=xp}
N 400 -90 400 -60 {lab=xn}
N 400 -60 1000 -60 {lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -330 0 0 {name=Cp model=cap_mim_m3_1 W=side L=side MF=n spiceprefix=X}
T {n units of side x side;
78 fF a 6.1 um unit, binary by MF} 1140 -350 0 0 0.2 0.2 {}
N 1000 -420 1000 -360 {lab=outp}
N 1000 -300 1000 -210 {lab=xp}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -180 0 0 {name=Ms body=vss L=0.15 W=wswitch nf=2 mult=n ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, n units in parallel; unit Q
about 40 at 2.4 GHz, binary by mult} 1140 -200 0 0 0.2 0.2 {}
N 960 -180 920 -180 {lab=band}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l3 sig_type=std_logic lab=band}
N 1000 -150 1000 -60 {lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -30 2 1 {name=Cn model=cap_mim_m3_1 W=side L=side MF=n spiceprefix=X}
T {as Cp, on outn} 1140 -40 0 0 0.2 0.2 {}
N 1000 0 1000 60 {lab=outn}
C {devices/lab_wire.sym} 140 -180 0 0 {name=l4 sig_type=std_logic lab=bb}
C {devices/lab_wire.sym} 700 -300 0 0 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 700 -60 0 0 {name=l6 sig_type=std_logic lab=xn}
