v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_drv} -200 -900 0 0 0.5 0.5 {}
T {Two tapered inverter chains (four stages, taper 3, nfet 2, 6, 18 and 54 um, p/n 2.6) take cml_buf's outp and outn to clk_p and clk_n, each into the
converter's clock input (0.5 pF, placed by the bench). clk_p is in phase with inp. div_clk is a small inverter off p3, in phase with clk_p, for the divider's
first TSPC stage. Large devices are parallel units of about 5 um (mult) because the kit bins a device by its whole W.} -200 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -640 2 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 640 2 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -200 300 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 2500 -300 0 0 {name=p4 lab=clk_p}
C {devices/opin.sym} 2500 300 0 0 {name=p5 lab=clk_n}
C {devices/opin.sym} 2500 -420 0 0 {name=p6 lab=div_clk}
N -200 -640 0 -640 {lab=vdd}
N 0 -640 700 -640 {lab=vdd}
N 700 -640 1400 -640 {lab=vdd}
N 1400 -640 1760 -640 {lab=vdd}
N 1760 -640 2100 -640 {lab=vdd}
N -200 640 0 640 {lab=vss}
N 0 640 560 640 {lab=vss}
N 560 640 700 640 {lab=vss}
N 700 640 1260 640 {lab=vss}
N 1260 640 1400 640 {lab=vss}
N 1400 640 1960 640 {lab=vss}
N 1960 640 2100 640 {lab=vss}
N 2100 640 2300 640 {lab=vss}
N -200 -300 -60 -300 {lab=inp}
C {parts/clk_drv_inv.sym} 0 -300 0 0 {name=xp1 wp=5.2 mp=1 wn=2 mn=1}
T {first stage, about 10 fF on cml_buf;
p/n 2.6 for equal rise and fall} 20 -600 0 0 0.2 0.2 {}
N 0 -640 0 -360 {lab=vdd}
C {devices/lab_pin.sym} 0 -240 3 0 {name=l1 sig_type=std_logic lab=vss}
N 60 -300 220 -300 {lab=p1}
N 220 -300 420 -300 {lab=p1}
N 420 -300 560 -300 {lab=p1}
N 560 -300 640 -300 {lab=p1}
C {parts/clk_drv_inv.sym} 700 -300 0 0 {name=xp2 wp=5.2 mp=3 wn=6 mn=1}
T {taper 3 (taper 4 lost the rails
at ss_hot, 2.7 GHz)} 720 -600 0 0 0.2 0.2 {}
N 700 -640 700 -360 {lab=vdd}
C {devices/lab_pin.sym} 700 -240 3 0 {name=l2 sig_type=std_logic lab=vss}
N 760 -300 920 -300 {lab=p2}
N 920 -300 1120 -300 {lab=p2}
N 1120 -300 1260 -300 {lab=p2}
N 1260 -300 1340 -300 {lab=p2}
C {parts/clk_drv_inv.sym} 1400 -300 0 0 {name=xp3 wp=5.2 mp=9 wn=4.5 mn=4}
T {taper 3, predriver of
the final stage} 1420 -600 0 0 0.2 0.2 {}
N 1400 -640 1400 -360 {lab=vdd}
C {devices/lab_pin.sym} 1400 -240 3 0 {name=l3 sig_type=std_logic lab=vss}
N 1460 -300 1620 -300 {lab=p3}
N 1620 -300 1700 -300 {lab=p3}
N 1700 -300 1820 -300 {lab=p3}
N 1820 -300 1960 -300 {lab=p3}
N 1960 -300 2040 -300 {lab=p3}
C {parts/clk_drv_inv.sym} 2100 -300 0 0 {name=xp4 wp=5.01 mp=28 wn=4.91 mn=11}
T {final stage, 52 ps 20-80 % into 0.5 pF
+ 30 fF at ss_hot (limit 60); larger
costs power against the 20 mW budget} 2120 -600 0 0 0.2 0.2 {}
N 2100 -640 2100 -360 {lab=vdd}
C {devices/lab_pin.sym} 2100 -240 3 0 {name=l4 sig_type=std_logic lab=vss}
N 2160 -300 2300 -300 {lab=clk_p}
N 2300 -300 2500 -300 {lab=clk_p}
N 1700 -300 1700 -420 {lab=p3}
C {parts/clk_drv_inv.sym} 1760 -420 0 0 {name=xd wp=5.2 mp=1 wn=2 mn=1}
T {div_clk tap off p3, in phase with clk_p,
about 10 fF + 10 fF wire} 1800 -520 0 0 0.2 0.2 {}
N 1760 -640 1760 -480 {lab=vdd}
C {devices/lab_pin.sym} 1760 -360 3 0 {name=l5 sig_type=std_logic lab=vss}
N 1820 -420 2400 -420 {lab=div_clk}
N 2400 -420 2500 -420 {lab=div_clk}
C {devices/capa.sym} 2400 -390 0 0 {name=C32 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 -360 3 0 {name=l6 sig_type=std_logic lab=vss}
N 2300 -300 2300 -270 {lab=clk_p}
C {devices/capa.sym} 2300 -240 0 0 {name=C30 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 -210 3 0 {name=l7 sig_type=std_logic lab=vss}
T {wire loads until drawn: 30 fF on clk_p
and clk_n, 10 fF on div_clk, 5 fF on
each inner node} 2330 -170 0 0 0.2 0.2 {}
N 560 -300 560 -270 {lab=p1}
C {devices/capa.sym} 560 -240 0 0 {name=C33 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 -210 3 0 {name=l8 sig_type=std_logic lab=vss}
N 1260 -300 1260 -270 {lab=p2}
C {devices/capa.sym} 1260 -240 0 0 {name=C35 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 -210 3 0 {name=l9 sig_type=std_logic lab=vss}
N 1960 -300 1960 -270 {lab=p3}
C {devices/capa.sym} 1960 -240 0 0 {name=C37 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1960 -210 3 0 {name=l10 sig_type=std_logic lab=vss}
N -200 300 -60 300 {lab=inn}
C {parts/clk_drv_inv.sym} 0 300 0 0 {name=xn1 wp=5.2 mp=1 wn=2 mn=1}
N 0 360 0 640 {lab=vss}
C {devices/lab_pin.sym} 0 240 1 0 {name=l11 sig_type=std_logic lab=vdd}
N 60 300 220 300 {lab=n1}
N 220 300 420 300 {lab=n1}
N 420 300 560 300 {lab=n1}
N 560 300 640 300 {lab=n1}
C {parts/clk_drv_inv.sym} 700 300 0 0 {name=xn2 wp=5.2 mp=3 wn=6 mn=1}
N 700 360 700 640 {lab=vss}
C {devices/lab_pin.sym} 700 240 1 0 {name=l12 sig_type=std_logic lab=vdd}
N 760 300 920 300 {lab=n2}
N 920 300 1120 300 {lab=n2}
N 1120 300 1260 300 {lab=n2}
N 1260 300 1340 300 {lab=n2}
C {parts/clk_drv_inv.sym} 1400 300 0 0 {name=xn3 wp=5.2 mp=9 wn=4.5 mn=4}
N 1400 360 1400 640 {lab=vss}
C {devices/lab_pin.sym} 1400 240 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 1460 300 1620 300 {lab=n3}
N 1620 300 1820 300 {lab=n3}
N 1820 300 1960 300 {lab=n3}
N 1960 300 2040 300 {lab=n3}
C {parts/clk_drv_inv.sym} 2100 300 0 0 {name=xn4 wp=5.01 mp=28 wn=4.91 mn=11}
N 2100 360 2100 640 {lab=vss}
C {devices/lab_pin.sym} 2100 240 1 0 {name=l14 sig_type=std_logic lab=vdd}
N 2160 300 2300 300 {lab=clk_n}
N 2300 300 2500 300 {lab=clk_n}
T {the n chain repeats the p chain stage for stage} 20 460 0 0 0.2 0.2 {}
N 2300 300 2300 330 {lab=clk_n}
C {devices/capa.sym} 2300 360 0 0 {name=C31 m=1 value=30f footprint=1206 device="ceramic capacitor"}
N 2300 390 2300 640 {lab=vss}
N 560 300 560 330 {lab=n1}
C {devices/capa.sym} 560 360 0 0 {name=C34 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 560 390 560 640 {lab=vss}
N 1260 300 1260 330 {lab=n2}
C {devices/capa.sym} 1260 360 0 0 {name=C36 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1260 390 1260 640 {lab=vss}
N 1960 300 1960 330 {lab=n3}
C {devices/capa.sym} 1960 360 0 0 {name=C38 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1960 390 1960 640 {lab=vss}
N 220 -300 220 -60 {lab=p1}
C {parts/clk_drv_inv.sym} 220 0 1 0 {name=xx11 wp=1.3 mp=1 wn=0.5 mn=1}
N 220 60 220 300 {lab=n1}
C {devices/lab_pin.sym} 160 0 0 0 {name=l15 sig_type=std_logic lab=vss}
N 280 0 320 0 {lab=vdd}
N 320 0 360 0 {lab=vdd}
N 320 0 320 -30 {lab=vdd}
C {devices/lab_pin.sym} 320 -30 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {parts/clk_drv_inv.sym} 420 0 3 0 {name=xx12 wp=1.3 mp=1 wn=0.5 mn=1}
N 420 300 420 60 {lab=n1}
N 420 -60 420 -300 {lab=p1}
C {devices/lab_pin.sym} 480 0 2 0 {name=l17 sig_type=std_logic lab=vss}
T {back-to-back pairs at a quarter
of the stage that drives each node
pull a late edge on one chain by
the early one on the other (duty)} 530 -30 0 0 0.2 0.2 {}
N 920 -300 920 -60 {lab=p2}
C {parts/clk_drv_inv.sym} 920 0 1 0 {name=xx21 wp=3.9 mp=1 wn=1.5 mn=1}
N 920 60 920 300 {lab=n2}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 sig_type=std_logic lab=vss}
N 980 0 1020 0 {lab=vdd}
N 1020 0 1060 0 {lab=vdd}
N 1020 0 1020 -30 {lab=vdd}
C {devices/lab_pin.sym} 1020 -30 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {parts/clk_drv_inv.sym} 1120 0 3 0 {name=xx22 wp=3.9 mp=1 wn=1.5 mn=1}
N 1120 300 1120 60 {lab=n2}
N 1120 -60 1120 -300 {lab=p2}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l20 sig_type=std_logic lab=vss}
N 1620 -300 1620 -60 {lab=p3}
C {parts/clk_drv_inv.sym} 1620 0 1 0 {name=xx31 wp=5.85 mp=2 wn=4.5 mn=1}
N 1620 60 1620 300 {lab=n3}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1680 0 1720 0 {lab=vdd}
N 1720 0 1760 0 {lab=vdd}
N 1720 0 1720 -30 {lab=vdd}
C {devices/lab_pin.sym} 1720 -30 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {parts/clk_drv_inv.sym} 1820 0 3 0 {name=xx32 wp=5.85 mp=2 wn=4.5 mn=1}
N 1820 300 1820 60 {lab=n3}
N 1820 -60 1820 -300 {lab=p3}
C {devices/lab_pin.sym} 1880 0 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 140 -300 0 0 {name=l24 sig_type=std_logic lab=p1}
C {devices/lab_wire.sym} 840 -300 0 0 {name=l25 sig_type=std_logic lab=p2}
C {devices/lab_wire.sym} 1540 -300 0 0 {name=l26 sig_type=std_logic lab=p3}
C {devices/lab_wire.sym} 140 300 0 0 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 840 300 0 0 {name=l28 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1540 300 0 0 {name=l29 sig_type=std_logic lab=n3}
