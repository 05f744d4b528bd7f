v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buf} 0 -1020 0 0 0.4 0.4 {}
T {cml_buf: inputs AC-coupled (MIM) onto gates biased at vb (0.58 vdd), so any tank common mode works; two CML stages (nfet pairs,} 0 -980 0 0 0.2 0.2 {}
T {res_high_po loads, tails mirrored from the 50 uA sunk at ibias): the first isolates the tank,} 0 -960 0 0 0.2 0.2 {}
T {the second has a saturated tail so its outputs are half-wave symmetric; then per side an AC-coupled self-biased inverter} 0 -940 0 0 0.2 0.2 {}
T {(res_high_po feedback) and a second inverter give rail-to-rail outp, outn. outp is in phase with inp.} 0 -920 0 0 0.2 0.2 {}
T {Ports in the order of doc/interfaces.md. Wire loads (capa) stay until the cell is drawn.} 0 -900 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -400 -500 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -460 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP0 L=0.25 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l102 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {MP0: W=10 L=0.25: diode for the 50 uA sunk by bias; short, as pfet Vth rises with L: ibias stays at 0.5 V or more (ss, -40 C) for the bias cell's drain} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP1 L=0.25 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l106 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {MP1: W=10 L=0.25: copies the 50 uA into the nfet diode MN0} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MN0 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l108 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l111 sig_type=std_logic lab=vss}
T {MN0: W=5 L=0.5: nfet diode, Vov about 0.15 V at 50 uA: low Vdsat for the tails} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=MN1 L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l112 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l113 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l115 sig_type=std_logic lab=vss}
T {MN1: W=5 L=0.5 x8: stage-1 tail, 400 uA; saturated with the gates at vb. Sized for 270 uA at ss, -40 C, where the bias cell gives 34 uA} 2160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -140 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l116 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l117 sig_type=std_logic lab=g_p}
T {C3: W=L=5: 52 fF input coupling, top plate on the tank: the tank sees it in series with the gate, and the pair works at any tank common mode (0.47 V from vco_core)} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -140 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l118 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l119 sig_type=std_logic lab=g_n}
T {C4: W=L=5: matches C3} 760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -140 0 0 {name=R7 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l120 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1400 -110 0 1 {name=l121 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l122 sig_type=std_logic lab=vss}
T {R7: L=40: 46 kOhm gate bias from vb; high-pass corner near 60 MHz} 1460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -140 0 0 {name=R8 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l123 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l124 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l125 sig_type=std_logic lab=vss}
T {R8: L=40: matches R7} 2160 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=R9 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 250 0 1 {name=l127 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l128 sig_type=std_logic lab=vss}
T {R9: L=30: divider top; vb about 0.58 vdd keeps the stage-1 tail saturated at every corner, about 20 uA} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 220 0 0 {name=R10 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 190 0 1 {name=l129 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 700 250 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 220 0 0 {name=l131 sig_type=std_logic lab=vss}
T {R10: L=42: divider bottom} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MN2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l132 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l133 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l134 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l135 sig_type=std_logic lab=vss}
T {MN2: W=8 L=0.15: input pair on the tank; about 10 fF on each tank node (limit 20 fF), switches fully at 0.3 V per side} 1460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l136 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l137 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l138 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l139 sig_type=std_logic lab=vss}
T {MN3: W=8 L=0.15: matches MN2} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 580 0 0 {name=R1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 610 0 1 {name=l141 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} -20 580 0 0 {name=l142 sig_type=std_logic lab=vss}
T {R1: W=1 L=4: stage-1 load, 1.65 kOhm: 0.66 V swing; output common mode high so the stage-2 tail stays saturated. A larger load loses the 2.7 GHz duty in the cold} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 580 0 0 {name=R2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 550 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 610 0 1 {name=l144 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 680 580 0 0 {name=l145 sig_type=std_logic lab=vss}
T {R2: W=1 L=4: matches R1} 760 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 580 0 0 {name=MN8 L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l146 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1380 580 0 0 {name=l147 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l149 sig_type=std_logic lab=vss}
T {MN8: W=5 L=0.5 x12: stage-2 tail, 600 uA, saturated: constant sum current, so each output is half-wave symmetric (duty). Still 400 uA at ss, -40 C on 34 uA from the bias cell} 1460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 580 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l150 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 2080 580 0 0 {name=l151 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l152 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l153 sig_type=std_logic lab=vss}
T {MN9: W=4 L=0.15: stage-2 pair, rejects the even-order distortion of stage 1} 2160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MN10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l154 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} -20 940 0 0 {name=l155 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l156 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 940 0 1 {name=l157 sig_type=std_logic lab=vss}
T {MN10: W=4 L=0.15: matches MN9} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 940 0 0 {name=R5 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 910 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 970 0 1 {name=l159 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 680 940 0 0 {name=l160 sig_type=std_logic lab=vss}
T {R5: W=1 L=5: stage-2 load, 1.98 kOhm: about 0.7 V swing at ss, -40 C, enough for the self-biased inverter; RC pole near 4 GHz with about 20 fF} 760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 940 0 0 {name=R6 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 910 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l162 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l163 sig_type=std_logic lab=vss}
T {R6: W=1 L=5: matches R5} 1460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 940 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 910 0 1 {name=l164 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l165 sig_type=std_logic lab=a_p}
T {C1: W=L=5: 52 fF AC coupling, several times the inverter gate so little swing is lost} 2160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=R3 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l166 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l167 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
T {R3: L=40: 46 kOhm feedback: biases the inverter at its own threshold (duty near 50 %); high-pass corner far below 2.1 GHz} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MP2 L=0.15 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l170 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l171 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {MP2: W=6.5 L=0.15: self-biased inverter, class-A gain at 2.4 GHz over its fixed wire and resistor loads} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MN4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l173 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l174 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l176 sig_type=std_logic lab=vss}
T {MN4: W=2.5 L=0.15: self-biased inverter, nfet half} 1460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MP4 L=0.15 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l178 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l179 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {MP4: W=10.4 L=0.15: squares the signal to the rails; drives clk_drv's first stage} 2160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l181 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l182 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l184 sig_type=std_logic lab=vss}
T {MN6: W=4 L=0.15: nfet half, same p/n ratio as the first inverter so the thresholds match} 60 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1660 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l185 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 700 1690 0 1 {name=l186 sig_type=std_logic lab=a_n}
T {C2: W=L=5: 52 fF AC coupling, several times the inverter gate so little swing is lost} 760 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1660 0 0 {name=R4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l187 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1400 1690 0 1 {name=l188 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1380 1660 0 0 {name=l189 sig_type=std_logic lab=vss}
T {R4: L=40: 46 kOhm feedback: biases the inverter at its own threshold (duty near 50 %); high-pass corner far below 2.1 GHz} 1460 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1660 0 0 {name=MP3 L=0.15 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l191 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l192 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {MP3: W=6.5 L=0.15: self-biased inverter, class-A gain at 2.4 GHz over its fixed wire and resistor loads} 2160 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=MN5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l194 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l195 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l197 sig_type=std_logic lab=vss}
T {MN5: W=2.5 L=0.15: self-biased inverter, nfet half} 60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2020 0 0 {name=MP5 L=0.15 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1990 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 2020 0 0 {name=l199 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l200 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 2020 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {MP5: W=10.4 L=0.15: squares the signal to the rails; drives clk_drv's first stage} 760 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2020 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1990 0 1 {name=l202 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 2020 0 0 {name=l203 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2020 0 1 {name=l205 sig_type=std_logic lab=vss}
T {MN7: W=4 L=0.15: nfet half, same p/n ratio as the first inverter so the thresholds match} 1460 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2020 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1990 0 1 {name=l206 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 2100 2050 0 1 {name=l207 sig_type=std_logic lab=vss}
T {C10: 5 fF wire load on g_p until drawn} 2160 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2380 0 0 {name=C11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2350 0 1 {name=l208 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 0 2410 0 1 {name=l209 sig_type=std_logic lab=vss}
T {C11: 5 fF wire load on g_n until drawn} 60 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2380 0 0 {name=C12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 2350 0 1 {name=l210 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 700 2410 0 1 {name=l211 sig_type=std_logic lab=vss}
T {C12: 5 fF wire load on c_p until drawn} 760 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2380 0 0 {name=C13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2350 0 1 {name=l212 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 1400 2410 0 1 {name=l213 sig_type=std_logic lab=vss}
T {C13: 5 fF wire load on c_n until drawn} 1460 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2380 0 0 {name=C14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 2350 0 1 {name=l214 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 2100 2410 0 1 {name=l215 sig_type=std_logic lab=vss}
T {C14: 5 fF wire load on d_p until drawn} 2160 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2740 0 0 {name=C15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2710 0 1 {name=l216 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l217 sig_type=std_logic lab=vss}
T {C15: 5 fF wire load on d_n until drawn} 60 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2740 0 0 {name=C16 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 2710 0 1 {name=l218 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 700 2770 0 1 {name=l219 sig_type=std_logic lab=vss}
T {C16: 5 fF wire load on a_p until drawn} 760 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2740 0 0 {name=C17 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2710 0 1 {name=l220 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1400 2770 0 1 {name=l221 sig_type=std_logic lab=vss}
T {C17: 5 fF wire load on a_n until drawn} 1460 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2740 0 0 {name=C18 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 2710 0 1 {name=l222 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 2100 2770 0 1 {name=l223 sig_type=std_logic lab=vss}
T {C18: 5 fF wire load on b_p until drawn} 2160 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3100 0 0 {name=C19 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3070 0 1 {name=l224 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 0 3130 0 1 {name=l225 sig_type=std_logic lab=vss}
T {C19: 5 fF wire load on b_n until drawn} 60 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 3100 0 0 {name=C20 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 3070 0 1 {name=l226 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 3130 0 1 {name=l227 sig_type=std_logic lab=vss}
T {C20: 5 fF wire load on outp until drawn} 760 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 3100 0 0 {name=C21 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 3070 0 1 {name=l228 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 3130 0 1 {name=l229 sig_type=std_logic lab=vss}
T {C21: 5 fF wire load on outn until drawn} 1460 3140 0 0 0.2 0.2 {}
