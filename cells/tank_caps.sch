v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_caps: the switched capacitors of the LAZOR tank} -2400 -1240 0 0 0.5 0.5 {}
T {The varactor gates are AC-coupled to the tank through MIM, with sources, drains and n-wells on vvar (vctrl through R3), so K_vco is negative (the frequency falls as vctrl rises).
The main group (L=0.15 and L=0.18) has its gates at vss, the staggered group (L=0.35) at vb, which two pfet diodes from vdd make follow the pfet threshold (vb is an output).
The kit puts the pfet C-V midpoint at Vgs = -0.76 V (L=0.15) to -0.93 V (L=0.35) at 27 C, 0.11 V less at 125 C and 0.09 V more at -40 C. Gates at vss put it at
vctrl = 0.8-1.0 V. A gate bias of 0.45 V would make K_vco change sign below 0.9 V.
Bank bit k has 2^k units of 6.1 um on each side and 2^k switch units of W=15.6 between them, binary by MF and mult (xb1 to xb4). band = 1 switches the bit in
(frequency down), and the off nodes are held at vdd through res_high_po. Bit 0 (xb0) is one 6.04 um unit, 2 % under the unit so that its step balances the
carries (osc bench), with its switch scaled to W=15.3.} -2400 -1160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -2000 -700 2 0 {name=p1 lab=outp}
C {devices/iopin.sym} 2200 -300 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1720 -90 2 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} 1260 -500 0 0 {name=p4 lab=band4}
C {devices/ipin.sym} 860 -500 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} 460 -500 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} 60 -500 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -340 -500 0 0 {name=p8 lab=band0}
C {devices/opin.sym} -2200 60 0 0 {name=p9 lab=vb}
C {devices/iopin.sym} -2400 -800 2 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -2400 500 2 0 {name=p11 lab=vss}
N -2400 -800 -2300 -800 {lab=vdd}
N -2300 -800 -230 -800 {lab=vdd}
N -230 -800 170 -800 {lab=vdd}
N 170 -800 570 -800 {lab=vdd}
N 570 -800 970 -800 {lab=vdd}
N 970 -800 1370 -800 {lab=vdd}
N -2400 500 -2350 500 {lab=vss}
N -2350 500 -2300 500 {lab=vss}
N -2300 500 -1950 500 {lab=vss}
N -1950 500 -1900 500 {lab=vss}
N -1900 500 -1400 500 {lab=vss}
N -1400 500 -230 500 {lab=vss}
N -230 500 170 500 {lab=vss}
N 170 500 570 500 {lab=vss}
N 570 500 970 500 {lab=vss}
N 970 500 1370 500 {lab=vss}
N 1370 500 2050 500 {lab=vss}
N 2050 500 2100 500 {lab=vss}
N 2100 500 2850 500 {lab=vss}
N -2000 -700 -1900 -700 {lab=outp}
N -1900 -700 -900 -700 {lab=outp}
N -900 -700 -170 -700 {lab=outp}
N -170 -700 230 -700 {lab=outp}
N 230 -700 630 -700 {lab=outp}
N 630 -700 1030 -700 {lab=outp}
N 1030 -700 1430 -700 {lab=outp}
N -900 -300 -170 -300 {lab=outn}
N -170 -300 230 -300 {lab=outn}
N 230 -300 630 -300 {lab=outn}
N 630 -300 1030 -300 {lab=outn}
N 1030 -300 1430 -300 {lab=outn}
N 1430 -300 2100 -300 {lab=outn}
N 2100 -300 2200 -300 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -500 0 0 {name=Cf model=cap_mim_m3_1 W=20.35 L=20.35 MF=1 spiceprefix=X}
T {fixed differential C, trimmed by
the drawn cell's wiring: band 0 at 2.63 GHz
at tt on the extracted cell} -770 -530 0 0 0.2 0.2 {}
N -900 -700 -900 -530 {lab=outp}
N -900 -470 -900 -300 {lab=outn}
C {parts/tank_caps_bit.sym} -200 -500 0 0 {name=xb0 side=6.04 n=1 wswitch=15.3}
N -340 -500 -280 -500 {lab=band0}
N -230 -800 -230 -580 {lab=vdd}
N -170 -700 -170 -580 {lab=outp}
N -230 -420 -230 500 {lab=vss}
N -170 -420 -170 -300 {lab=outn}
C {parts/tank_caps_bit.sym} 200 -500 0 0 {name=xb1 side=6.1 n=2 wswitch=15.6}
N 60 -500 120 -500 {lab=band1}
N 170 -800 170 -580 {lab=vdd}
N 230 -700 230 -580 {lab=outp}
N 170 -420 170 500 {lab=vss}
N 230 -420 230 -300 {lab=outn}
C {parts/tank_caps_bit.sym} 600 -500 0 0 {name=xb2 side=6.1 n=4 wswitch=15.6}
N 460 -500 520 -500 {lab=band2}
N 570 -800 570 -580 {lab=vdd}
N 630 -700 630 -580 {lab=outp}
N 570 -420 570 500 {lab=vss}
N 630 -420 630 -300 {lab=outn}
C {parts/tank_caps_bit.sym} 1000 -500 0 0 {name=xb3 side=6.1 n=8 wswitch=15.6}
N 860 -500 920 -500 {lab=band3}
N 970 -800 970 -580 {lab=vdd}
N 1030 -700 1030 -580 {lab=outp}
N 970 -420 970 500 {lab=vss}
N 1030 -420 1030 -300 {lab=outn}
C {parts/tank_caps_bit.sym} 1400 -500 0 0 {name=xb4 side=6.1 n=16 wswitch=15.6}
N 1260 -500 1320 -500 {lab=band4}
N 1370 -800 1370 -580 {lab=vdd}
N 1430 -700 1430 -580 {lab=outp}
N 1370 -420 1370 500 {lab=vss}
N 1430 -420 1430 -300 {lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} -2300 -270 0 0 {name=Rt L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
T {12 kOhm, 8 uA at tt} -2560 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -2320 -160 0 0 {name=Md1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2320 -40 0 0 {name=Md2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two pfet_01v8 diodes, wells on
their sources: vb = vdd - 2 Vsg - I Rt
follows the varactor threshold} -2620 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -2300 120 0 0 {name=Rb1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -2300 210 0 0 {name=Rb2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
N -2300 150 -2300 180 {lab=rb1}
N -2320 210 -2350 210 {lab=vss}
T {vb 0.175 V at tt, 0.254 V at ss 125 C,
0.017 V at ss 1.71 V -40 C, where both
diodes are off and Rb1, Rb2 hold vb near vss;
there the 19 kOhm and the staggered gates'
MIMs give an RC of about 35 ns} -2170 100 0 0 0.2 0.2 {}
N -2300 -800 -2300 -300 {lab=vdd}
N -2320 -270 -2350 -270 {lab=vss}
N -2350 -270 -2350 -100 {lab=vss}
N -2300 -240 -2300 -220 {lab=vs}
N -2300 -220 -2300 -190 {lab=vs}
C {devices/lab_wire.sym} -2300 -230 0 0 {name=l14 sig_type=std_logic lab=vs}
C {devices/lab_wire.sym} -2300 -85 0 0 {name=l15 sig_type=std_logic lab=vd}
N -2300 -160 -2260 -160 {lab=vs}
N -2260 -160 -2260 -220 {lab=vs}
N -2260 -220 -2300 -220 {lab=vs}
N -2340 -160 -2340 -130 {lab=vd}
N -2340 -130 -2300 -130 {lab=vd}
N -2300 -130 -2300 -70 {lab=vd}
N -2300 -40 -2260 -40 {lab=vd}
N -2260 -40 -2260 -100 {lab=vd}
N -2260 -100 -2300 -100 {lab=vd}
N -2340 -40 -2340 -10 {lab=vb}
N -2340 -10 -2300 -10 {lab=vb}
N -2300 -10 -2300 60 {lab=vb}
N -2300 60 -2300 90 {lab=vb}
N -2300 60 -2200 60 {lab=vb}
N -2300 240 -2300 500 {lab=vss}
N -2320 120 -2350 120 {lab=vss}
N -2350 -100 -2350 120 {lab=vss}
N -2350 120 -2350 210 {lab=vss}
N -2350 210 -2350 500 {lab=vss}
N -1900 -700 -1900 -200 {lab=outp}
N -1900 -200 -1900 -180 {lab=outp}
N -1900 -200 -1350 -200 {lab=outp}
N -1350 -200 -1350 -180 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 -150 0 0 {name=Ccp model=cap_mim_m3_1 W=31.41 L=31.41 MF=1 spiceprefix=X}
T {couples the main group,
about 5x its largest C} -1750 -170 0 0 0.2 0.2 {}
N -1900 -120 -1900 0 {lab=gp}
C {devices/lab_wire.sym} -1900 -60 0 0 {name=l1 sig_type=std_logic lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} -1880 0 0 0 {name=Map L=0.15 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {main varactor, the short L
puts its C-V step at low
vctrl (0.76 V)} -1730 -25 0 0 0.2 0.2 {}
N -1860 -30 -1860 -60 {lab=vvar}
N -1860 -90 -1860 -60 {lab=vvar}
N -1860 -90 -1830 -90 {lab=vvar}
C {devices/lab_wire.sym} -1850 -90 0 0 {name=l10 sig_type=std_logic lab=vvar}
C {sky130_fd_pr/res_high_po_0p69.sym} -1800 -90 1 1 {name=R3 L=2 model=res_high_po_0p69 spiceprefix=X mult=1}
N -1770 -90 -1720 -90 {lab=vctrl}
N -1800 -70 -1800 -55 {lab=vss}
C {devices/lab_pin.sym} -1800 -55 3 0 {name=l11 sig_type=std_logic lab=vss}
T {1.5 kOhm (1.7 at ss_hot): the varactors' 2f charge
current circulates on vvar instead of rippling the
pump's node; pole with the port's 0.9 pF near 100 MHz} -1640 -125 0 0 0.2 0.2 {}
N -1860 -30 -1860 0 {lab=vvar}
N -1860 0 -1860 30 {lab=vvar}
N -1860 30 -1860 90 {lab=vvar}
N -1900 0 -1900 120 {lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} -1880 120 0 0 {name=Mbp L=0.18 W=31 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {main group, step at 0.81 V,
fills the slope between
the groups} -1730 95 0 0 0.2 0.2 {}
N -1860 90 -1860 120 {lab=vvar}
N -1860 120 -1860 150 {lab=vvar}
N -1900 120 -1900 210 {lab=gp}
C {sky130_fd_pr/res_high_po_0p35.sym} -1900 240 0 0 {name=Rgp L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {3 kOhm gate bias to vss, gate
time constant about 6 ns, adds
about 2 % to the tank loss} -1750 220 0 0 0.2 0.2 {}
N -1900 270 -1900 500 {lab=vss}
N -1920 240 -1950 240 {lab=vss}
N -1950 240 -1950 500 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1350 -150 0 0 {name=Cdp model=cap_mim_m3_1 W=20.66 L=20.66 MF=1 spiceprefix=X}
T {couples the staggered group,
about 5x its largest C} -1200 -170 0 0 0.2 0.2 {}
N -1350 -120 -1350 0 {lab=gp2}
C {devices/lab_wire.sym} -1350 -60 0 0 {name=l2 sig_type=std_logic lab=gp2}
C {sky130_fd_pr/pfet_01v8.sym} -1330 0 0 0 {name=Mcp L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {staggered varactor on vb, step
at 1.2 V, flattens K_vco
toward 1.2 V} -1180 -25 0 0 0.2 0.2 {}
N -1310 -30 -1310 -60 {lab=vvar}
C {devices/lab_pin.sym} -1310 -60 1 0 {name=l3 sig_type=std_logic lab=vvar}
N -1310 -30 -1310 0 {lab=vvar}
N -1310 0 -1310 30 {lab=vvar}
N -1350 0 -1350 90 {lab=gp2}
C {sky130_fd_pr/res_high_po_0p35.sym} -1350 120 0 0 {name=Rhp L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {3 kOhm gate bias to vb, as Rgp} -1200 110 0 0 0.2 0.2 {}
N -1350 150 -1350 190 {lab=vb}
C {devices/lab_pin.sym} -1350 190 3 0 {name=l4 sig_type=std_logic lab=vb}
N -1370 120 -1400 120 {lab=vss}
N -1400 120 -1400 500 {lab=vss}
N 2100 -300 2100 -200 {lab=outn}
N 2100 -200 2100 -180 {lab=outn}
N 2100 -200 2900 -200 {lab=outn}
N 2900 -200 2900 -180 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -150 0 0 {name=Ccn model=cap_mim_m3_1 W=31.41 L=31.41 MF=1 spiceprefix=X}
T {as Ccp} 2250 -170 0 0 0.2 0.2 {}
N 2100 -120 2100 0 {lab=gn}
C {devices/lab_wire.sym} 2100 -60 0 0 {name=l5 sig_type=std_logic lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=Man L=0.15 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as Map} 2270 -10 0 0 0.2 0.2 {}
N 2140 -30 2140 -60 {lab=vvar}
C {devices/lab_pin.sym} 2140 -60 1 0 {name=l6 sig_type=std_logic lab=vvar}
N 2140 -30 2140 0 {lab=vvar}
N 2140 0 2140 30 {lab=vvar}
N 2140 30 2140 90 {lab=vvar}
N 2100 0 2100 120 {lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} 2120 120 0 0 {name=Mbn L=0.18 W=31 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as Mbp} 2270 110 0 0 0.2 0.2 {}
N 2140 90 2140 120 {lab=vvar}
N 2140 120 2140 150 {lab=vvar}
N 2100 120 2100 210 {lab=gn}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 240 0 0 {name=Rgn L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as Rgp} 2250 230 0 0 0.2 0.2 {}
N 2100 270 2100 500 {lab=vss}
N 2080 240 2050 240 {lab=vss}
N 2050 240 2050 500 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -150 0 0 {name=Cdn model=cap_mim_m3_1 W=20.66 L=20.66 MF=1 spiceprefix=X}
T {as Cdp} 3050 -170 0 0 0.2 0.2 {}
N 2900 -120 2900 0 {lab=gn2}
C {devices/lab_wire.sym} 2900 -60 0 0 {name=l7 sig_type=std_logic lab=gn2}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=Mcn L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as Mcp} 3070 -10 0 0 0.2 0.2 {}
N 2940 -30 2940 -60 {lab=vvar}
C {devices/lab_pin.sym} 2940 -60 1 0 {name=l8 sig_type=std_logic lab=vvar}
N 2940 -30 2940 0 {lab=vvar}
N 2940 0 2940 30 {lab=vvar}
N 2900 0 2900 90 {lab=gn2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 120 0 0 {name=Rhn L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as Rhp} 3050 110 0 0 0.2 0.2 {}
N 2900 150 2900 190 {lab=vb}
C {devices/lab_pin.sym} 2900 190 3 0 {name=l9 sig_type=std_logic lab=vb}
N 2880 120 2850 120 {lab=vss}
N 2850 120 2850 500 {lab=vss}
