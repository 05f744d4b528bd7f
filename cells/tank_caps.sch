v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_caps: the switched capacitors of the LAZOR tank: AC-coupled pfet_01v8 varactors and a binary cap_mim_m3_1 bank} 0 -900 0 0 0.4 0.4 {}
T {Varactors: gates AC-coupled to the tank through MIM; sources, drains and n-wells on vctrl; K_vco < 0 (frequency falls as vctrl rises).} 0 -850 0 0 0.3 0.3 {}
T {Main group (L=0.15 and L=0.18) gates biased at vss, staggered group (L=0.35) at vb = 0.26 V from the res_high_po divider (vb port, an output).} 0 -810 0 0 0.3 0.3 {}
T {The kit puts the pfet C-V midpoint at Vgs = -0.76 V (L=0.15) to -0.93 V (L=0.35) at 27 C (0.11 V less at 125 C, 0.09 V more at -40 C): gates at vss put it at vctrl = 0.8-1.0 V; a gate bias of 0.45 V would make K_vco change sign below 0.9 V.} 0 -770 0 0 0.3 0.3 {}
T {Bank: bit k = MIM 2^k units on each side and an nfet switch 2^k units between them; band = 1 switches the unit in (frequency down). Off nodes held at vdd through res_high_po.} 0 -730 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=band4}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=band0}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=vb}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cf model=cap_mim_m3_1 W=22.23 L=22.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=outn}
T {Cf: MIM 22.23x22.23: fixed differential capacitance: places band 0 at 2.70 GHz at tt} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccp model=cap_mim_m3_1 W=31.41 L=31.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=gp}
T {Ccp: MIM 31.41x31.41: couples the main varactor group; about 5x its largest C} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cdp model=cap_mim_m3_1 W=20.66 L=20.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=gp2}
T {Cdp: MIM 20.66x20.66: couples the staggered group; about 5x its largest C} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Map L=0.15 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 330 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l10 sig_type=std_logic lab=vctrl}
T {Map: W=250 L=0.15 nf=50: main varactor; short L puts its C-V step at low vctrl (0.76 V)} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mbp L=0.18 W=31 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l11 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l14 sig_type=std_logic lab=vctrl}
T {Mbp: W=31 L=0.18 nf=6: main varactor, step at 0.81 V: fills the slope between the groups} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mcp L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l16 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l17 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l18 sig_type=std_logic lab=vctrl}
T {Mcp: W=60 L=0.35 nf=12: staggered varactor on vb, step at 1.2 V: flattens K_vco toward 1.2 V} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=Rgp L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l19 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 930 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l21 sig_type=std_logic lab=vss}
T {Rgp: res_high_po_0p35 L=2: 3 kOhm gate bias to vss: gate time constant about 6 ns, adds about 2 % to the tank loss} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=Rhp L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l22 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l23 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Rhp: res_high_po_0p35 L=2: 3 kOhm gate bias to vb, as Rg} 1240 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Ccn model=cap_mim_m3_1 W=31.41 L=31.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l32 sig_type=std_logic lab=gn}
T {Ccn: MIM 31.41x31.41: couples the main varactor group; about 5x its largest C} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=Cdn model=cap_mim_m3_1 W=20.66 L=20.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l34 sig_type=std_logic lab=gn2}
T {Cdn: MIM 20.66x20.66: couples the staggered group; about 5x its largest C} 3640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=Man L=0.15 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l35 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l36 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l37 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l38 sig_type=std_logic lab=vctrl}
T {Man: W=250 L=0.15 nf=50: main varactor; short L puts its C-V step at low vctrl (0.76 V)} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Mbn L=0.18 W=31 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l39 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l40 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l41 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l42 sig_type=std_logic lab=vctrl}
T {Mbn: W=31 L=0.18 nf=6: main varactor, step at 0.81 V: fills the slope between the groups} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=Mcn L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l43 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l44 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l45 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l46 sig_type=std_logic lab=vctrl}
T {Mcn: W=60 L=0.35 nf=12: staggered varactor on vb, step at 1.2 V: flattens K_vco toward 1.2 V} 3660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 900 0 0 {name=Rgn L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l47 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l49 sig_type=std_logic lab=vss}
T {Rgn: res_high_po_0p35 L=2: 3 kOhm gate bias to vss: gate time constant about 6 ns, adds about 2 % to the tank loss} 2440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 900 0 0 {name=Rhn L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 870 0 0 {name=l50 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 3600 930 0 0 {name=l51 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Rhn: res_high_po_0p35 L=2: 3 kOhm gate bias to vb, as Rg} 3640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 0 0 0 {name=Rv1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l60 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l61 sig_type=std_logic lab=vss}
T {Rv1: res_high_po_0p35 L=30: vb divider, upper leg: 50 uA from vdd} 4840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 300 0 0 {name=Rv2 L=4.26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 270 0 0 {name=l62 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 4800 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {Rv2: res_high_po_0p35 L=4.26: vb divider, lower leg: vb = 0.145 vdd = 0.26 V; Thevenin 4.5 kOhm keeps the staggered gates about 11 ns} 4840 280 0 0 0.2 0.2 {}
T {bank bit 0: 1 unit(s)} 0 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=Cp0 model=cap_mim_m3_1 W=6.04 L=6.04 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l67 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l68 sig_type=std_logic lab=x0p}
T {Cp0: MIM 6.04x6.04: LSB 2 % under the unit: balances its step against the carries (osc bench)} 40 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=Cn0 model=cap_mim_m3_1 W=6.04 L=6.04 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l70 sig_type=std_logic lab=x0n}
T {Cn0: MIM 6.04x6.04: as Cp} 40 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Ms0 L=0.15 W=15.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l71 sig_type=std_logic lab=x0p}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l72 sig_type=std_logic lab=x0n}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l73 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Ms0: W=15.3 L=0.15 nf=2: switch, scaled with the LSB MIM} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=Mip0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l76 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l77 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {Mip0: W=0.84 L=0.15 nf=1: inverter: bb = not band} 60 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2950 0 0 {name=Min0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2920 0 0 {name=l79 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 20 2980 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2950 0 0 {name=l81 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 2950 0 0 {name=l82 sig_type=std_logic lab=vss}
T {Min0: W=0.42 L=0.15 nf=1: inverter} 60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2700 0 0 {name=Rp0 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l83 sig_type=std_logic lab=x0p}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l84 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l85 sig_type=std_logic lab=vss}
T {Rp0: res_high_po_0p35 L=9: 10 kOhm: switch nodes at 0 V when on, at vdd when off; MSB settles in 12 ns} 640 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3000 0 0 {name=Rn0 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l86 sig_type=std_logic lab=x0n}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l87 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Rn0: res_high_po_0p35 L=9: as Rp} 640 2980 0 0 0.2 0.2 {}
T {bank bit 1: 2 unit(s)} 1300 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1800 0 0 {name=Cp1 model=cap_mim_m3_1 W=6.1 L=6.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l90 sig_type=std_logic lab=x1p}
T {Cp1: MIM 6.1x6.1 x2: unit 78 fF; binary by MF} 1340 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2100 0 0 {name=Cn1 model=cap_mim_m3_1 W=6.1 L=6.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=l91 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 2130 0 0 {name=l92 sig_type=std_logic lab=x1n}
T {Cn1: MIM 6.1x6.1 x2: as Cp} 1340 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=Ms1 L=0.15 W=15.6 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l93 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l94 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l95 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1320 2400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {Ms1: W=15.6 L=0.15 nf=2 x2: switch; unit Q about 40 at 2.4 GHz; binary by mult} 1360 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2700 0 0 {name=Mip1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2670 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 2730 0 0 {name=l98 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l99 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1320 2700 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {Mip1: W=0.84 L=0.15 nf=1: inverter: bb = not band} 1360 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2950 0 0 {name=Min1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2920 0 0 {name=l101 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1320 2980 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2950 0 0 {name=l103 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1320 2950 0 0 {name=l104 sig_type=std_logic lab=vss}
T {Min1: W=0.42 L=0.15 nf=1: inverter} 1360 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 2700 0 0 {name=Rp1 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 2670 0 0 {name=l105 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1900 2730 0 0 {name=l106 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1880 2700 0 0 {name=l107 sig_type=std_logic lab=vss}
T {Rp1: res_high_po_0p35 L=9: 10 kOhm: switch nodes at 0 V when on, at vdd when off; MSB settles in 12 ns} 1940 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 3000 0 0 {name=Rn1 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 2970 0 0 {name=l108 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1900 3030 0 0 {name=l109 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1880 3000 0 0 {name=l110 sig_type=std_logic lab=vss}
T {Rn1: res_high_po_0p35 L=9: as Rp} 1940 2980 0 0 0.2 0.2 {}
T {bank bit 2: 4 unit(s)} 2600 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1800 0 0 {name=Cp2 model=cap_mim_m3_1 W=6.1 L=6.1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l111 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l112 sig_type=std_logic lab=x2p}
T {Cp2: MIM 6.1x6.1 x4: unit 78 fF; binary by MF} 2640 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2100 0 0 {name=Cn2 model=cap_mim_m3_1 W=6.1 L=6.1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2600 2070 0 0 {name=l113 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2600 2130 0 0 {name=l114 sig_type=std_logic lab=x2n}
T {Cn2: MIM 6.1x6.1 x4: as Cp} 2640 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2400 0 0 {name=Ms2 L=0.15 W=15.6 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2370 0 0 {name=l115 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 2620 2430 0 0 {name=l116 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l117 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2620 2400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {Ms2: W=15.6 L=0.15 nf=2 x4: switch; unit Q about 40 at 2.4 GHz; binary by mult} 2660 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2700 0 0 {name=Mip2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2670 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l120 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l121 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2620 2700 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {Mip2: W=0.84 L=0.15 nf=1: inverter: bb = not band} 2660 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2950 0 0 {name=Min2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2920 0 0 {name=l123 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 2620 2980 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 2950 0 0 {name=l125 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2620 2950 0 0 {name=l126 sig_type=std_logic lab=vss}
T {Min2: W=0.42 L=0.15 nf=1: inverter} 2660 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 2700 0 0 {name=Rp2 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 2670 0 0 {name=l127 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 3200 2730 0 0 {name=l128 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 3180 2700 0 0 {name=l129 sig_type=std_logic lab=vss}
T {Rp2: res_high_po_0p35 L=9: 10 kOhm: switch nodes at 0 V when on, at vdd when off; MSB settles in 12 ns} 3240 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 3000 0 0 {name=Rn2 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 2970 0 0 {name=l130 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 3200 3030 0 0 {name=l131 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 3180 3000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {Rn2: res_high_po_0p35 L=9: as Rp} 3240 2980 0 0 0.2 0.2 {}
T {bank bit 3: 8 unit(s)} 3900 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1800 0 0 {name=Cp3 model=cap_mim_m3_1 W=6.1 L=6.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1770 0 0 {name=l133 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3900 1830 0 0 {name=l134 sig_type=std_logic lab=x3p}
T {Cp3: MIM 6.1x6.1 x8: unit 78 fF; binary by MF} 3940 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 2100 0 0 {name=Cn3 model=cap_mim_m3_1 W=6.1 L=6.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3900 2070 0 0 {name=l135 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3900 2130 0 0 {name=l136 sig_type=std_logic lab=x3n}
T {Cn3: MIM 6.1x6.1 x8: as Cp} 3940 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2400 0 0 {name=Ms3 L=0.15 W=15.6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2370 0 0 {name=l137 sig_type=std_logic lab=x3p}
C {devices/lab_pin.sym} 3920 2430 0 0 {name=l138 sig_type=std_logic lab=x3n}
C {devices/lab_pin.sym} 3880 2400 0 0 {name=l139 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3920 2400 0 0 {name=l140 sig_type=std_logic lab=vss}
T {Ms3: W=15.6 L=0.15 nf=2 x8: switch; unit Q about 40 at 2.4 GHz; binary by mult} 3960 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 2700 0 0 {name=Mip3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2670 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 2730 0 0 {name=l142 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 3880 2700 0 0 {name=l143 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3920 2700 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {Mip3: W=0.84 L=0.15 nf=1: inverter: bb = not band} 3960 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2950 0 0 {name=Min3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2920 0 0 {name=l145 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 3920 2980 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 2950 0 0 {name=l147 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3920 2950 0 0 {name=l148 sig_type=std_logic lab=vss}
T {Min3: W=0.42 L=0.15 nf=1: inverter} 3960 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 2700 0 0 {name=Rp3 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 2670 0 0 {name=l149 sig_type=std_logic lab=x3p}
C {devices/lab_pin.sym} 4500 2730 0 0 {name=l150 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 4480 2700 0 0 {name=l151 sig_type=std_logic lab=vss}
T {Rp3: res_high_po_0p35 L=9: 10 kOhm: switch nodes at 0 V when on, at vdd when off; MSB settles in 12 ns} 4540 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 3000 0 0 {name=Rn3 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 2970 0 0 {name=l152 sig_type=std_logic lab=x3n}
C {devices/lab_pin.sym} 4500 3030 0 0 {name=l153 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 4480 3000 0 0 {name=l154 sig_type=std_logic lab=vss}
T {Rn3: res_high_po_0p35 L=9: as Rp} 4540 2980 0 0 0.2 0.2 {}
T {bank bit 4: 16 unit(s)} 5200 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1800 0 0 {name=Cp4 model=cap_mim_m3_1 W=6.1 L=6.1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 5200 1770 0 0 {name=l155 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5200 1830 0 0 {name=l156 sig_type=std_logic lab=x4p}
T {Cp4: MIM 6.1x6.1 x16: unit 78 fF; binary by MF} 5240 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 2100 0 0 {name=Cn4 model=cap_mim_m3_1 W=6.1 L=6.1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 5200 2070 0 0 {name=l157 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5200 2130 0 0 {name=l158 sig_type=std_logic lab=x4n}
T {Cn4: MIM 6.1x6.1 x16: as Cp} 5240 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 2400 0 0 {name=Ms4 L=0.15 W=15.6 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 2370 0 0 {name=l159 sig_type=std_logic lab=x4p}
C {devices/lab_pin.sym} 5220 2430 0 0 {name=l160 sig_type=std_logic lab=x4n}
C {devices/lab_pin.sym} 5180 2400 0 0 {name=l161 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 5220 2400 0 0 {name=l162 sig_type=std_logic lab=vss}
T {Ms4: W=15.6 L=0.15 nf=2 x16: switch; unit Q about 40 at 2.4 GHz; binary by mult} 5260 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2700 0 0 {name=Mip4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 2670 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 2730 0 0 {name=l164 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 5180 2700 0 0 {name=l165 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 5220 2700 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {Mip4: W=0.84 L=0.15 nf=1: inverter: bb = not band} 5260 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 2950 0 0 {name=Min4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 2920 0 0 {name=l167 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 5220 2980 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5180 2950 0 0 {name=l169 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 5220 2950 0 0 {name=l170 sig_type=std_logic lab=vss}
T {Min4: W=0.42 L=0.15 nf=1: inverter} 5260 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5800 2700 0 0 {name=Rp4 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 2670 0 0 {name=l171 sig_type=std_logic lab=x4p}
C {devices/lab_pin.sym} 5800 2730 0 0 {name=l172 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 5780 2700 0 0 {name=l173 sig_type=std_logic lab=vss}
T {Rp4: res_high_po_0p35 L=9: 10 kOhm: switch nodes at 0 V when on, at vdd when off; MSB settles in 12 ns} 5840 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5800 3000 0 0 {name=Rn4 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 2970 0 0 {name=l174 sig_type=std_logic lab=x4n}
C {devices/lab_pin.sym} 5800 3030 0 0 {name=l175 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 5780 3000 0 0 {name=l176 sig_type=std_logic lab=vss}
T {Rn4: res_high_po_0p35 L=9: as Rp} 5840 2980 0 0 0.2 0.2 {}
