v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcnt_bit0: the first toggle stage, on the gated clock} 0 -480 0 0 0.4 0.4 {}
T {Bit 0 toggles on gclk (up to 1.35 GHz), so its forward path is twice the width of fcnt_bit and meets 1.35 GHz at ss_hot. L = 0.15 throughout.} 0 -430 0 0 0.2 0.2 {}
T {The master takes qb while ck is low, the slave passes mb on the rising ck edge, and q toggles. clr high clears the bit to q = 0.} 0 -405 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 -200 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -80 -160 0 0 {name=p4 lab=ckb}
C {devices/ipin.sym} -80 -120 0 0 {name=p5 lab=clr}
C {devices/ipin.sym} -80 -80 0 0 {name=p6 lab=clrb}
C {devices/opin.sym} 1160 -80 3 0 {name=p7 lab=q}
C {devices/opin.sym} 1380 0 0 0 {name=p8 lab=qb}
N 0 -320 1380 -320 {lab=vdd}
N 0 400 1380 400 {lab=vss}

T {master input
on while ck is low} 20 -150 0 0 0.2 0.2 {}
T {M1 0.84} 140 -44 0 0 0.2 0.2 {}
T {M2 0.84} 140 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -40 1 0 {name=M1 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 40 3 0 {name=M2 hide_texts=true L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 70 -20 70 0 {lab=qb}
N 70 0 70 20 {lab=qb}
N 130 -20 130 0 {lab=m}
N 130 0 130 20 {lab=m}
C {devices/lab_pin.sym} 30 0 0 0 {name=l1 sig_type=std_logic lab=qb}
N 30 0 70 0 {lab=qb}
N 100 -60 100 -80 {lab=ckb}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l2 sig_type=std_logic lab=ckb}
N 100 60 100 80 {lab=ck}
C {devices/lab_pin.sym} 100 80 0 1 {name=l3 sig_type=std_logic lab=ck}
N 130 0 180 0 {lab=m}
N 180 0 260 0 {lab=m}

T {master NAND
clr forces mb high} 320 -70 0 0 0.2 0.2 {}
T {M3 1.68} 306 -214 0 0 0.2 0.2 {}
T {M4 1.68} 426 -184 0 0 0.2 0.2 {}
T {M5 0.84} 306 6 0 0 0.2 0.2 {}
T {M6 0.84} 306 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -200 0 0 {name=M3 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -200 0 1 {name=M4 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 20 0 0 {name=M5 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 120 0 0 {name=M6 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -230 300 -320 {lab=vdd}
N 400 -230 400 -320 {lab=vdd}
N 300 -170 300 -100 {lab=mb}
N 400 -170 400 -100 {lab=mb}
N 300 -100 400 -100 {lab=mb}
N 300 -100 300 -10 {lab=mb}
N 300 50 300 90 {lab=a}
N 300 150 300 400 {lab=vss}
N 260 -200 260 0 {lab=m}
N 260 0 260 20 {lab=m}
N 440 -200 460 -200 {lab=clrb}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l4 sig_type=std_logic lab=clrb}
N 260 120 240 120 {lab=clrb}
C {devices/lab_pin.sym} 240 120 0 0 {name=l5 sig_type=std_logic lab=clrb}
N 400 -100 520 -100 {lab=mb}
N 520 -100 540 -100 {lab=mb}

T {keeper, weak} 590 -130 0 0 0.2 0.2 {}
T {M7 0.84} 586 -214 0 0 0.2 0.2 {}
T {M8 0.42} 586 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -200 0 0 {name=M7 hide_texts=true L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 120 0 0 {name=M8 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -230 580 -320 {lab=vdd}
N 580 150 580 400 {lab=vss}
N 580 -170 580 -20 {lab=mf}
N 580 -20 580 90 {lab=mf}
N 540 -200 540 -100 {lab=mb}
N 540 -100 540 120 {lab=mb}
N 580 -20 620 -20 {lab=mf}
N 620 -20 620 260 {lab=mf}

T {master keeper gate
on while ck is high} 40 336 0 0 0.2 0.2 {}
T {M10 0.42} 116 214 0 0 0.2 0.2 {}
T {M9 0.42} 116 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 210 220 1 0 {name=M10 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 210 300 3 0 {name=M9 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 0 180 240 {lab=m}
N 180 240 180 280 {lab=m}
N 240 240 240 260 {lab=mf}
N 240 260 240 280 {lab=mf}
N 240 260 620 260 {lab=mf}
N 210 200 210 180 {lab=ckb}
C {devices/lab_pin.sym} 210 180 0 1 {name=l6 sig_type=std_logic lab=ckb}
N 210 320 210 340 {lab=ck}
C {devices/lab_pin.sym} 210 340 0 1 {name=l7 sig_type=std_logic lab=ck}

N 520 -100 520 -270 {lab=mb}
N 520 -270 680 -270 {lab=mb}
N 680 -270 680 0 {lab=mb}
N 680 0 710 0 {lab=mb}

T {slave input
on while ck is high} 700 -150 0 0 0.2 0.2 {}
T {M11 0.84} 776 -44 0 0 0.2 0.2 {}
T {M12 0.84} 776 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 740 -40 1 0 {name=M11 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 740 40 3 0 {name=M12 hide_texts=true L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 710 -20 710 0 {lab=mb}
N 710 0 710 20 {lab=mb}
N 770 -20 770 0 {lab=s}
N 770 0 770 20 {lab=s}
N 740 -60 740 -80 {lab=ck}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l8 sig_type=std_logic lab=ck}
N 740 60 740 80 {lab=ckb}
C {devices/lab_pin.sym} 740 80 0 1 {name=l9 sig_type=std_logic lab=ckb}
N 770 0 820 0 {lab=s}
N 820 0 920 0 {lab=s}

T {slave NOR
clr forces q low} 1010 -200 0 0 0.2 0.2 {}
T {M13 1.68} 966 -254 0 0 0.2 0.2 {}
T {M14 1.68} 966 -154 0 0 0.2 0.2 {}
T {M15 0.84} 966 106 0 0 0.2 0.2 {}
T {M16 0.84} 1066 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -240 0 0 {name=M13 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -140 0 0 {name=M14 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 120 0 0 {name=M15 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 120 0 1 {name=M16 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 -270 960 -320 {lab=vdd}
N 960 -210 960 -170 {lab=b}
N 960 -110 960 0 {lab=q}
N 960 0 960 60 {lab=q}
N 960 60 960 90 {lab=q}
N 960 60 1040 60 {lab=q}
N 1040 60 1040 90 {lab=q}
N 960 150 960 400 {lab=vss}
N 1040 150 1040 400 {lab=vss}
N 920 -140 920 0 {lab=s}
N 920 0 920 120 {lab=s}
N 920 -240 900 -240 {lab=clr}
C {devices/lab_pin.sym} 900 -240 0 0 {name=l10 sig_type=std_logic lab=clr}
N 1080 120 1100 120 {lab=clr}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l11 sig_type=std_logic lab=clr}

T {slave keeper gate
on while ck is low} 700 336 0 0 0.2 0.2 {}
T {M20 0.42} 756 214 0 0 0.2 0.2 {}
T {M19 0.42} 756 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 850 220 1 0 {name=M20 hide_texts=true L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 850 300 3 0 {name=M19 hide_texts=true L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 0 820 240 {lab=s}
N 820 240 820 280 {lab=s}
N 880 240 880 260 {lab=qb}
N 880 260 880 280 {lab=qb}
N 880 260 900 260 {lab=qb}
C {devices/lab_pin.sym} 900 260 0 1 {name=l12 sig_type=std_logic lab=qb}
N 850 200 850 180 {lab=ck}
C {devices/lab_pin.sym} 850 180 0 1 {name=l13 sig_type=std_logic lab=ck}
N 850 320 850 340 {lab=ckb}
C {devices/lab_pin.sym} 850 340 0 1 {name=l14 sig_type=std_logic lab=ckb}

T {C1 5f
q wire load} 1172 186 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 200 0 0 {name=C1 hide_texts=true m=1 value=5f footprint=1206 device="wire load"}
N 960 0 1160 0 {lab=q}
N 1160 0 1260 0 {lab=q}
N 1160 0 1160 170 {lab=q}
N 1160 230 1160 400 {lab=vss}
N 1160 0 1160 -80 {lab=q}

T {qb is the toggle data
and the next bit's clock} 1320 -140 0 0 0.2 0.2 {}
T {M17 1.68} 1306 -214 0 0 0.2 0.2 {}
T {M18 0.84} 1306 106 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -200 0 0 {name=M17 hide_texts=true L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 120 0 0 {name=M18 hide_texts=true L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -230 1300 -320 {lab=vdd}
N 1300 150 1300 400 {lab=vss}
N 1300 -170 1300 0 {lab=qb}
N 1300 0 1300 90 {lab=qb}
N 1260 -200 1260 0 {lab=q}
N 1260 0 1260 120 {lab=q}
N 1300 0 1380 0 {lab=qb}
