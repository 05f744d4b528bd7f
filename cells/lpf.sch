v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop filter} -600 -560 0 0 0.5 0.5 {}
T {R from vctrl to c1top in series with C1, and C2 across vctrl. The loop's C2 is the whole vctrl node: this 0.8 pF MIM, the pump's
outputs and the taps (0.3 pF), and the oscillator's control port (0.9 pF at ss_hot), which sits behind the tank's own 1.7 kOhm port
resistor so that the varactors' ripple at twice the oscillation frequency stays in the tank. C2 here keeps the pump's node stiff:
the pump gives part of each pulse back as its node swings, a quarter of it with the pump's node alone.
R is built of the same res_high_po W=0.35 L=29.2 units as the bias cell's V/R reference copy, so I_cp*R holds over process and temperature.
The generic symbol carries mult because the kit's _0p35 wrapper with mult > 1 simulates as one unit.} -600 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -100 2 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 1200 -100 0 0 {name=p2 lab=c1top}
C {devices/iopin.sym} -600 200 2 0 {name=p3 lab=vss}
N -600 -100 -500 -100 {lab=vctrl}
N -500 -100 -200 -100 {lab=vctrl}
N -200 -100 170 -100 {lab=vctrl}
N -600 200 -500 200 {lab=vss}
N -500 200 -200 200 {lab=vss}
N -200 200 200 200 {lab=vss}
N 200 200 400 200 {lab=vss}
N 400 200 600 200 {lab=vss}
N 600 200 800 200 {lab=vss}
N 800 200 1000 200 {lab=vss}
N -500 -100 -500 -30 {lab=vctrl}
C {devices/capa.sym} -500 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load on vctrl
until drawn} -470 50 0 0 0.2 0.2 {}
N -500 30 -500 200 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -100 3 0 {name=R1 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=12}
N 200 -80 200 200 {lab=vss}
N 230 -100 370 -100 {lab=r1}
C {devices/lab_wire.sym} 300 -100 0 0 {name=l1 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po.sym} 400 -100 3 0 {name=R2 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=12}
N 400 -80 400 200 {lab=vss}
N 430 -100 570 -100 {lab=r2}
C {devices/lab_wire.sym} 500 -100 0 0 {name=l2 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po.sym} 600 -100 3 0 {name=R3 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=12}
N 600 -80 600 200 {lab=vss}
N 630 -100 770 -100 {lab=r3}
C {devices/lab_wire.sym} 700 -100 0 0 {name=l3 sig_type=std_logic lab=r3}
C {sky130_fd_pr/res_high_po.sym} 800 -100 3 0 {name=R4 W=0.35 L=29.2 model=res_high_po spiceprefix=X mult=12}
N 800 -80 800 200 {lab=vss}
T {R1-R4: four in series of twelve 30 kOhm units in parallel, 10 kOhm} 170 -260 0 0 0.2 0.2 {}
N 830 -100 1000 -100 {lab=c1top}
N 1000 -100 1200 -100 {lab=c1top}
N 1000 -100 1000 -30 {lab=c1top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=9 spiceprefix=X}
T {45 pF, with R sets the zero at f_c/8
and holds most of the loop's C} 1020 60 0 0 0.2 0.2 {}
N 1000 30 1000 200 {lab=vss}
N -200 -100 -200 -30 {lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C2 model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
N -200 30 -200 200 {lab=vss}
T {C2 0.8 pF} -170 50 0 0 0.2 0.2 {}
