v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_drv} 0 -1020 0 0 0.4 0.4 {}
T {clk_drv: two tapered inverter chains (four stages, taper 3: n 2, 6, 18, 54 um, p/n 2.6) from cml_buf outp/outn to clk_p/clk_n,} 0 -980 0 0 0.2 0.2 {}
T {each into the converter clock input (0.5 pF, placed by the bench) plus a 30 fF wire load here until drawn.} 0 -960 0 0 0.2 0.2 {}
T {clk_p in phase with inp; div_clk a small inverter off p3, in phase with clk_p, for the divider first TSPC stage.} 0 -940 0 0 0.2 0.2 {}
T {Weak back-to-back inverters join p1/n1, p2/n2, p3/n3: a late edge on one chain is pulled by the early one on the other (duty).} 0 -920 0 0 0.2 0.2 {}
T {Large devices are parallel units of about 5 um (mult): the kit bins a device by its whole W.} 0 -900 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=clk_p}
C {devices/opin.sym} -400 -500 0 0 {name=p5 lab=clk_n}
C {devices/opin.sym} -400 -460 0 0 {name=p6 lab=div_clk}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPP1 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l101 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l102 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {MPP1: W=5.2 x1 L=0.15: first stage, about 10 fF on cml_buf; p/n 2.6 for equal rise and fall} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MNP1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l104 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l105 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l107 sig_type=std_logic lab=vss}
T {MNP1: W=2 x1 L=0.15: first stage, about 10 fF on cml_buf} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MPP2 L=0.15 W=5.2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l109 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l110 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {MPP2: W=5.2 x3 L=0.15: taper 3 (taper 4 lost the rails at ss_hot, 2.7 GHz); p/n 2.6 for equal rise and fall} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=MNP2 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l112 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l113 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l115 sig_type=std_logic lab=vss}
T {MNP2: W=6 x1 L=0.15: taper 3 (taper 4 lost the rails at ss_hot, 2.7 GHz)} 2160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPP3 L=0.15 W=5.2 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l117 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l118 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {MPP3: W=5.2 x9 L=0.15: taper 3; predriver of the final stage; p/n 2.6 for equal rise and fall} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MNP3 L=0.15 W=4.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l120 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l121 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l123 sig_type=std_logic lab=vss}
T {MNP3: W=4.5 x4 L=0.15: taper 3; predriver of the final stage} 760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=MPP4 L=0.15 W=5.01 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l125 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l126 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {MPP4: W=5.01 x28 L=0.15: final stage: 52 ps 20-80 % into 0.5 pF + 30 fF at ss_hot (limit 60); larger costs power against the 20 mW budget; p/n 2.6 for equal rise and fall} 1460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -140 0 0 {name=MNP4 L=0.15 W=4.91 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l128 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l129 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l131 sig_type=std_logic lab=vss}
T {MNP4: W=4.91 x11 L=0.15: final stage: 52 ps 20-80 % into 0.5 pF + 30 fF at ss_hot (limit 60); larger costs power against the 20 mW budget} 2160 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPN1 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l133 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l134 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {MPN1: W=5.2 x1 L=0.15: first stage, about 10 fF on cml_buf; p/n 2.6 for equal rise and fall} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MNN1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l136 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 680 220 0 0 {name=l137 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 250 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 220 0 1 {name=l139 sig_type=std_logic lab=vss}
T {MNN1: W=2 x1 L=0.15: first stage, about 10 fF on cml_buf} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MPN2 L=0.15 W=5.2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l141 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l142 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {MPN2: W=5.2 x3 L=0.15: taper 3 (taper 4 lost the rails at ss_hot, 2.7 GHz); p/n 2.6 for equal rise and fall} 1460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNN2 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l144 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l145 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l147 sig_type=std_logic lab=vss}
T {MNN2: W=6 x1 L=0.15: taper 3 (taper 4 lost the rails at ss_hot, 2.7 GHz)} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MPN3 L=0.15 W=5.2 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 580 0 0 {name=l149 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 610 0 1 {name=l150 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 580 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {MPN3: W=5.2 x9 L=0.15: taper 3; predriver of the final stage; p/n 2.6 for equal rise and fall} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MNN3 L=0.15 W=4.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 550 0 1 {name=l152 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 680 580 0 0 {name=l153 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 610 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 580 0 1 {name=l155 sig_type=std_logic lab=vss}
T {MNN3: W=4.5 x4 L=0.15: taper 3; predriver of the final stage} 760 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 580 0 0 {name=MPN4 L=0.15 W=5.01 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 580 0 0 {name=l157 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l158 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {MPN4: W=5.01 x28 L=0.15: final stage: 52 ps 20-80 % into 0.5 pF + 30 fF at ss_hot (limit 60); larger costs power against the 20 mW budget; p/n 2.6 for equal rise and fall} 1460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 580 0 0 {name=MNN4 L=0.15 W=4.91 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l160 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2080 580 0 0 {name=l161 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l163 sig_type=std_logic lab=vss}
T {MNN4: W=4.91 x11 L=0.15: final stage: 52 ps 20-80 % into 0.5 pF + 30 fF at ss_hot (limit 60); larger costs power against the 20 mW budget} 2160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MPD L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 940 0 0 {name=l165 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 20 970 0 1 {name=l166 sig_type=std_logic lab=div_clk}
C {devices/lab_pin.sym} 20 940 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {MPD: W=5.2 L=0.15: tap for the divider (about 10 fF + 10 fF wire); off p3 so div_clk is in phase with clk_p} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 940 0 0 {name=MND L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 910 0 1 {name=l168 sig_type=std_logic lab=div_clk}
C {devices/lab_pin.sym} 680 940 0 0 {name=l169 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 720 970 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 940 0 1 {name=l171 sig_type=std_logic lab=vss}
T {MND: W=2 L=0.15: tap nfet half; small beside the final stage on p3} 760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 940 0 0 {name=MPX11 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l173 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l174 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 940 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {MPX11: W=1.3 x1 L=0.15: cross-coupling p1 to n1, 0.25 of the stage driving it: pulls the two chains complementary, which evens the duty} 1460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 940 0 0 {name=MNX11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l176 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2080 940 0 0 {name=l177 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 940 0 1 {name=l179 sig_type=std_logic lab=vss}
T {MNX11: W=0.5 x1 L=0.15: its nfet half} 2160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPX12 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l181 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l182 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {MPX12: W=1.3 x1 L=0.15: cross-coupling n1 to p1, 0.25 of the stage driving it: pulls the two chains complementary, which evens the duty} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MNX12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l184 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l185 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l187 sig_type=std_logic lab=vss}
T {MNX12: W=0.5 x1 L=0.15: its nfet half} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPX21 L=0.15 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l189 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l190 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {MPX21: W=3.9 x1 L=0.15: cross-coupling p2 to n2, 0.25 of the stage driving it: pulls the two chains complementary, which evens the duty} 1460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MNX21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l192 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l193 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l195 sig_type=std_logic lab=vss}
T {MNX21: W=1.5 x1 L=0.15: its nfet half} 2160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MPX22 L=0.15 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l197 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l198 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {MPX22: W=3.9 x1 L=0.15: cross-coupling n2 to p2, 0.25 of the stage driving it: pulls the two chains complementary, which evens the duty} 60 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1660 0 0 {name=MNX22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l200 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 680 1660 0 0 {name=l201 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 1690 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1660 0 1 {name=l203 sig_type=std_logic lab=vss}
T {MNX22: W=1.5 x1 L=0.15: its nfet half} 760 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1660 0 0 {name=MPX31 L=0.15 W=5.85 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1660 0 0 {name=l205 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1420 1690 0 1 {name=l206 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1420 1660 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {MPX31: W=5.85 x2 L=0.15: cross-coupling p3 to n3, 0.25 of the stage driving it: pulls the two chains complementary, which evens the duty} 1460 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1660 0 0 {name=MNX31 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l208 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l209 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l211 sig_type=std_logic lab=vss}
T {MNX31: W=4.5 x1 L=0.15: its nfet half} 2160 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2020 0 0 {name=MPX32 L=0.15 W=5.85 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l213 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l214 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {MPX32: W=5.85 x2 L=0.15: cross-coupling n3 to p3, 0.25 of the stage driving it: pulls the two chains complementary, which evens the duty} 60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2020 0 0 {name=MNX32 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1990 0 1 {name=l216 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 680 2020 0 0 {name=l217 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2020 0 1 {name=l219 sig_type=std_logic lab=vss}
T {MNX32: W=4.5 x1 L=0.15: its nfet half} 760 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2020 0 0 {name=C30 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1990 0 1 {name=l220 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1400 2050 0 1 {name=l221 sig_type=std_logic lab=vss}
T {C30: 30fF wire load on clk_p until drawn} 1460 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2020 0 0 {name=C31 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1990 0 1 {name=l222 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2100 2050 0 1 {name=l223 sig_type=std_logic lab=vss}
T {C31: 30fF wire load on clk_n until drawn} 2160 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2380 0 0 {name=C32 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2350 0 1 {name=l224 sig_type=std_logic lab=div_clk}
C {devices/lab_pin.sym} 0 2410 0 1 {name=l225 sig_type=std_logic lab=vss}
T {C32: 10fF wire load on div_clk until drawn} 60 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2380 0 0 {name=C33 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 2350 0 1 {name=l226 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 700 2410 0 1 {name=l227 sig_type=std_logic lab=vss}
T {C33: 5fF wire load on p1 until drawn} 760 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2380 0 0 {name=C34 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2350 0 1 {name=l228 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1400 2410 0 1 {name=l229 sig_type=std_logic lab=vss}
T {C34: 5fF wire load on n1 until drawn} 1460 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2380 0 0 {name=C35 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 2350 0 1 {name=l230 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2100 2410 0 1 {name=l231 sig_type=std_logic lab=vss}
T {C35: 5fF wire load on p2 until drawn} 2160 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2740 0 0 {name=C36 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2710 0 1 {name=l232 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l233 sig_type=std_logic lab=vss}
T {C36: 5fF wire load on n2 until drawn} 60 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2740 0 0 {name=C37 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 2710 0 1 {name=l234 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 700 2770 0 1 {name=l235 sig_type=std_logic lab=vss}
T {C37: 5fF wire load on p3 until drawn} 760 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2740 0 0 {name=C38 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2710 0 1 {name=l236 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1400 2770 0 1 {name=l237 sig_type=std_logic lab=vss}
T {C38: 5fF wire load on n3 until drawn} 1460 2780 0 0 0.2 0.2 {}
