v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop filter. R (vctrl to c1top) in series with C1, and C2 across vctrl.} 0 -560 0 0 0.25 0.25 {}
T {Zero 1/(2 pi R C1) = 330 kHz (f_c/6) and pole 1/(2 pi R C2tot) = 8 MHz (4 f_c) for f_c = 2 MHz.} 0 -530 0 0 0.2 0.2 {}
T {C2 of the loop is the whole vctrl node: the varactor control port (0.73-0.78 pF, osc bench) and the} 0 -500 0 0 0.2 0.2 {}
T {taps (0.04 pF) already make it about 0.8 pF (the design review, R5), so the cell adds only 0.1 pF.} 0 -470 0 0 0.2 0.2 {}
T {R is built of the same res_high_po W=0.35 L=29.2 units (the _0p35 device) as the bias cell's V/R reference copy,} 0 -440 0 0 0.2 0.2 {}
T {so I_cp*R holds over process and temperature (the architecture, Frequency plan and loop). The generic symbol carries mult: the kit's _0p35 wrapper with mult > 1 simulates as one unit.} 0 -410 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=c1top}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1-R4: 4 in series of 5 parallel 30 kOhm units = 24 kOhm} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=R2 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 200 90 0 0 {name=l4 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 200 150 0 0 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R2: as R1} 240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=R3 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 200 210 0 0 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 200 270 0 0 {name=l8 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 180 240 0 0 {name=l9 sig_type=std_logic lab=vss}
T {R3: as R1} 240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R4 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 200 330 0 0 {name=l10 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 200 390 0 0 {name=l11 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} 180 360 0 0 {name=l12 sig_type=std_logic lab=vss}
T {R4: as R1} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {C1: 4 x 50x50 um MIM, 20 pF: with R sets the zero at f_c/6 and most of the loop's capacitance} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 600 230 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C2: 7x7 um MIM, 0.1 pF: local charge store at the pump output; the varactor port is the rest of C2} 640 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 900 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Cw1: 5 fF wire load on vctrl until drawn} 940 -10 0 0 0.2 0.2 {}
