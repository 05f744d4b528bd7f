v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: differential (current-steering) charge pump, I_cp = code x 32 uA, code = icp5..icp0} 40 -420 0 0 0.4 0.4 {}
T {Every up and dn source stays on. Its steering pair sends it into vctrl or into the dummy node dmy, which buffer A holds at vctrl.
The sources are binary slices of 32 uA units (eight 4 uA sub-units of iref/5), gated by the code bits, and an off slice holds its switches open. en = 0 turns both polarities off.
Matching: a replica half-unit (MPR, MNR) feeds node x, tied to vctrl through RX. Amplifier B moves vbn until x = vctrl, so each nfet
unit sinks what a pfet unit sources at the present vctrl (I_dn = I_up over 0.4-1.4 V at every corner).} 40 -350 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 0 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} 40 700 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} 1400 220 0 0 {name=p2 lab=up}
C {devices/ipin.sym} 1400 250 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} 1400 280 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} 1400 310 0 0 {name=p5 lab=dnb}
C {devices/ipin.sym} 40 350 0 0 {name=p6 lab=en}
C {devices/ipin.sym} 1400 1910 0 0 {name=p14 lab=icp5}
C {devices/ipin.sym} 1400 110 0 0 {name=p7 lab=icp4}
C {devices/ipin.sym} 1400 470 0 0 {name=p8 lab=icp3}
C {devices/ipin.sym} 1400 830 0 0 {name=p9 lab=icp2}
C {devices/ipin.sym} 1400 1190 0 0 {name=p10 lab=icp1}
C {devices/ipin.sym} 1400 1550 0 0 {name=p11 lab=icp0}
C {devices/iopin.sym} 300 240 0 1 {name=p12 lab=iref}
C {devices/iopin.sym} 3300 100 0 0 {name=p13 lab=vctrl}

N 40 0 3300 0 {lab=vdd}
N 40 700 1260 700 {lab=vss}
N 1900 820 3300 820 {lab=vss}
C {devices/lab_pin.sym} 1900 820 0 0 {name=l0 sig_type=std_logic lab=vss}

N 40 350 120 350 {lab=en}
N 120 290 120 410 {lab=en}
N 160 0 160 260 {lab=vdd}
N 160 440 160 700 {lab=vss}
N 160 320 160 380 {lab=enb}
N 160 350 580 350 {lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MPD L=1 W=8 nf=2 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 410 0 0 {name=MNEN L=0.15 W=0.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 290 0 0 {name=MPEN L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 350 2 1 {name=MNENP L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MPENP L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 120 0 0 {name=MENU L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MENN L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {parts/cp_slice.sym} 1500 200 0 0 {name=xbit4 weight=16}
C {parts/cp_slice.sym} 1500 560 0 0 {name=xbit3 weight=8}
C {parts/cp_slice.sym} 1500 920 0 0 {name=xbit2 weight=4}
C {parts/cp_slice.sym} 1500 1280 0 0 {name=xbit1 weight=2}
C {parts/cp_slice.sym} 1500 1640 0 0 {name=xbit0 weight=1}
C {parts/cp_slice.sym} 1500 2000 0 0 {name=xbit5 weight=32}
C {sky130_fd_pr/pfet_01v8.sym} 2480 300 0 0 {name=MPR L=1 W=8 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 400 0 0 {name=MPRS L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 700 0 0 {name=MNR L=1 W=3 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 600 0 0 {name=MNRS L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 380 2 1 {name=RX L=54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1060 300 0 0 {name=MPB L=1 W=8 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 600 0 0 {name=MNB L=1 W=3 nf=1 mult=2 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {parts/cp_amp.sym} 2000 400 0 0 {name=xa scale=12}
C {parts/cp_amp.sym} 3000 560 0 0 {name=xb scale=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 660 0 0 {name=CVBN model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 720 0 0 {name=CD model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/capa.sym} 2780 580 0 0 {name=C_x m=1 value=5f}
C {devices/capa.sym} 2260 720 0 0 {name=C_dmy m=1 value=5f}
C {devices/capa.sym} 3260 660 0 0 {name=C_vbn m=1 value=5f}
C {devices/capa.sym} 1200 560 0 0 {name=C_vbp m=1 value=5f}
C {devices/lab_pin.sym} 160 290 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 410 0 1 {name=l2 sig_type=std_logic lab=vss}
T {MPEN 1.3/0.15, MNEN 0.65/0.15
enb for the pump enable} 60 480 0 0 0.2 0.2 {}

N 420 0 420 90 {lab=vdd}
N 380 120 380 180 {lab=iref}
N 380 180 420 180 {lab=iref}
N 420 150 420 240 {lab=iref}
N 300 240 760 240 {lab=iref}
C {devices/lab_pin.sym} 420 120 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {MPD 8/1 nf=2 m=5
iref diode: five 4 uA sub-units
take the 20 uA from bias; L = 1
for matching and output resistance} 500 60 0 0 0.2 0.2 {}

N 620 240 620 320 {lab=iref}
N 760 240 760 320 {lab=iref}
N 620 380 620 460 {lab=vbp}
N 760 380 760 460 {lab=vbp}
N 620 460 1260 460 {lab=vbp}
C {devices/lab_pin.sym} 620 350 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 350 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 760 350 0 1 {name=l6 sig_type=std_logic lab=vss}
T {MPENP, MNENP 1.0/0.15
en = 1 passes the diode voltage
(0.7-1.1 V) to vbp. A full gate,
since a lone pfet is nearly off
there at ff_cold.} 640 500 0 0 0.2 0.2 {}

N 900 0 900 90 {lab=vdd}
N 900 150 900 460 {lab=vbp}
C {devices/lab_pin.sym} 860 120 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MENU 1/0.15
en = 0 pulls vbp to
vdd: no up current} 920 170 0 0 0.2 0.2 {}

N 500 350 500 600 {lab=enb}
N 500 600 540 600 {lab=enb}
N 580 630 580 700 {lab=vss}
N 580 570 580 530 {lab=vbn}
C {devices/lab_pin.sym} 580 530 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 600 0 1 {name=l10 sig_type=std_logic lab=vss}
T {MENN 1/0.15
en = 0 pulls vbn to
vss: no dn current} 260 560 0 0 0.2 0.2 {}

N 1080 0 1080 270 {lab=vdd}
N 1040 300 1040 460 {lab=vbp}
N 1080 330 1080 570 {lab=vbt}
N 1040 600 1040 540 {lab=vbt}
N 1040 540 1080 540 {lab=vbt}
N 1080 630 1080 700 {lab=vss}
N 1080 420 1130 420 {lab=vbt}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 420 0 1 {name=l13 sig_type=std_logic lab=vbt}
T {MPB 8/1 nf=2 m=2
8 uA for the nfet tails} 1100 200 0 0 0.2 0.2 {}
T {MNB 3/1 m=2
tail bias diode,
4 uA a sub-unit} 1100 620 0 0 0.2 0.2 {}

N 1200 460 1200 530 {lab=vbp}
N 1200 590 1200 700 {lab=vss}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l14 sig_type=std_logic lab=vbp}
T {C_vbp 5f
wire load until the
layout is drawn} 1100 720 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 1400 140 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 340 0 1 {name=l23 sig_type=std_logic lab=vss}
T {bit 4: 512 uA} 1520 350 0 0 0.2 0.2 {}
N 1600 170 1700 170 {lab=vctrl}
N 1600 230 1780 230 {lab=dmy}

C {devices/lab_pin.sym} 1400 500 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1400 580 0 0 {name=l32 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 610 0 0 {name=l33 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1400 640 0 0 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l35 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 700 0 1 {name=l37 sig_type=std_logic lab=vss}
T {bit 3: 256 uA} 1520 710 0 0 0.2 0.2 {}
N 1600 530 1700 530 {lab=vctrl}
N 1600 590 1780 590 {lab=dmy}

C {devices/lab_pin.sym} 1400 860 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 890 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1400 940 0 0 {name=l42 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l43 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l44 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l45 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1060 0 1 {name=l47 sig_type=std_logic lab=vss}
T {bit 2: 128 uA} 1520 1070 0 0 0.2 0.2 {}
N 1600 890 1700 890 {lab=vctrl}
N 1600 950 1780 950 {lab=dmy}

C {devices/lab_pin.sym} 1400 1220 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 1250 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l52 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l53 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1400 1360 0 0 {name=l54 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l55 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1500 1140 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1420 0 1 {name=l57 sig_type=std_logic lab=vss}
T {bit 1: 64 uA} 1520 1430 0 0 0.2 0.2 {}
N 1600 1250 1700 1250 {lab=vctrl}
N 1600 1310 1780 1310 {lab=dmy}

C {devices/lab_pin.sym} 1400 1580 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 1610 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l62 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 1690 0 0 {name=l63 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1400 1720 0 0 {name=l64 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1400 1750 0 0 {name=l65 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1500 1500 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1780 0 1 {name=l67 sig_type=std_logic lab=vss}
T {bit 0: 32 uA} 1520 1790 0 0 0.2 0.2 {}
N 1600 1610 1700 1610 {lab=vctrl}
N 1600 1670 1780 1670 {lab=dmy}

C {devices/lab_pin.sym} 1400 1940 0 0 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l96 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1400 2020 0 0 {name=l97 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 2050 0 0 {name=l98 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1400 2080 0 0 {name=l99 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1400 2110 0 0 {name=l100 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1500 1860 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2140 0 1 {name=l102 sig_type=std_logic lab=vss}
T {bit 5: 1024 uA, for the weakest tuning slope (fast devices hot)} 1520 2150 0 0 0.2 0.2 {}
N 1600 1970 1700 1970 {lab=vctrl}
N 1600 2030 1780 2030 {lab=dmy}

N 1700 100 1700 1970 {lab=vctrl}
N 1780 230 1780 2030 {lab=dmy}
N 1700 100 3300 100 {lab=vctrl}

N 1880 100 1880 360 {lab=vctrl}
N 1880 360 1920 360 {lab=vctrl}
N 2100 400 2140 400 {lab=dmy}
N 2140 400 2140 640 {lab=dmy}
N 1860 640 2140 640 {lab=dmy}
N 1860 440 1860 640 {lab=dmy}
N 1860 440 1920 440 {lab=dmy}
N 1780 640 1860 640 {lab=dmy}
N 2140 640 2260 640 {lab=dmy}
N 2140 640 2140 690 {lab=dmy}
N 2260 640 2260 690 {lab=dmy}
N 2140 750 2140 820 {lab=vss}
N 2260 750 2260 820 {lab=vss}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 280 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2000 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l73 sig_type=std_logic lab=vbt}
T {A: unity-gain buffer, holds dmy
at vctrl; scale 12 (48 uA tails; 0.25 mA
more than at scale 4, op at tt, code 14):
it sinks the idle difference of the up and
dn sources, and dmy's offset from vctrl
moves the static phase error (spe bench)} 2060 200 0 0 0.2 0.2 {}
T {CD MIM 31.5 x 31.5 um, 2 pF
dominant pole of buffer A; holds dmy
while only one source steers into it.
C_dmy 5f: wire load until the layout is drawn} 1900 850 0 0 0.2 0.2 {}

N 2500 0 2500 270 {lab=vdd}
N 2500 330 2500 370 {lab=xp}
N 2500 430 2500 570 {lab=x}
N 2500 630 2500 670 {lab=xn}
N 2500 730 2500 820 {lab=vss}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2500 300 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 400 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 600 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 700 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2500 700 0 1 {name=l87 sig_type=std_logic lab=vss}
T {MPR 8/1 nf=2 m=2: replica up source,
half a unit (8 uA), same sub-units.
MPRS 1.0/0.15: replica of an on
steering switch, half width, same drop} 2180 130 0 0 0.2 0.2 {}
T {MNRS 0.5/0.15: replica of an on
steering switch, half width.
MNR 3/1 nf=2 m=2: replica dn
source, gate vbn from B} 2540 740 0 0 0.2 0.2 {}

N 2500 500 2920 500 {lab=x}
N 2920 500 2920 520 {lab=x}
N 2660 100 2660 350 {lab=vctrl}
N 2660 410 2660 500 {lab=x}
N 2780 500 2780 550 {lab=x}
N 2780 610 2780 820 {lab=vss}
C {devices/lab_pin.sym} 2640 380 0 0 {name=l88 sig_type=std_logic lab=vss}
T {RX res_high_po 0.35 x 54 um, about 60 kOhm
turns the replica mismatch into a voltage
for B. B's offset over RX leaks only about
30 nA into vctrl, and the x pole stays
above the loop crossover.} 2700 180 0 0 0.2 0.2 {}
T {C_x 5f: wire load} 2800 620 0 0 0.2 0.2 {}

N 2880 100 2880 600 {lab=vctrl}
N 2880 600 2920 600 {lab=vctrl}
N 3100 560 3260 560 {lab=vbn}
N 3160 560 3160 630 {lab=vbn}
N 3260 560 3260 630 {lab=vbn}
N 3160 690 3160 820 {lab=vss}
N 3260 690 3260 820 {lab=vss}
C {devices/lab_pin.sym} 3000 460 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 440 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3000 660 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 680 0 0 {name=l93 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 3260 560 0 1 {name=l94 sig_type=std_logic lab=vbn}
T {B: replica amplifier, sets vbn so that
x = vctrl; slow on purpose; scale 1
(4 uA tails)} 2960 300 0 0 0.2 0.2 {}
T {CVBN MIM 31.5 x 31.5 um, 2 pF on vbn: with
the nfet gates, the dominant pole of the
replica loop (B's gm / C below the x pole).
C_vbn 5f: wire load until the layout is drawn} 2900 850 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 350 0 0 {name=w1 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 2000 640 0 0 {name=w2 sig_type=std_logic lab=dmy}
C {devices/lab_wire.sym} 2600 500 0 0 {name=w3 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 2500 350 0 0 {name=w4 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 2500 650 0 0 {name=w5 sig_type=std_logic lab=xn}
