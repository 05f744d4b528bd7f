* stages: the circuits that drive and load a block in the PLL, for its bench

* pump steering gates on one detector output pair, 31 unit switches each as in cells/cp.spice;
* drain and source sit at vctrl, as they nearly do in the pump while it steers
.subckt steern vss g gb vmid
XMN1 vmid g vmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=31 m=31
XMN2 vmid gb vmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=31 m=31
.ends steern
.subckt steerp vdd g gb vmid
XMP1 vmid g vmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=31 m=31
XMP2 vmid gb vmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=31 m=31
.ends steerp

* the pfd's output stage on one flip-flop output: its inverter, then the pass gate and the
* inverter that match the two paths, and the drivers of the pump pin and its complement, with wires
.subckt pfdout vdd vss q out outb
XM1 a q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 a q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 t vdd a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 t vss a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM5 c a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM6 c a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM7 out t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM8 out t vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM9 outb c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM10 outb c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Ca a vss 5f
Co out vss 5f
Cob outb vss 5f
.ends pfdout

* clk_drv's div_clk tap: its last predriver node and the tap inverter with its wire
.subckt divclk vdd vss in out
XM1 p3 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 p3 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 out p3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 out p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cp3 p3 vss 5f
Co out vss 10f
.ends divclk

* divider output: div23's last latch stage and its modout inverter, which drive fdiv
.subckt divout vdd vss in out
XM1 mb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 mb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 out mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 out mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cmb mb vss 2f
Co out vss 5f
.ends divout

* div2 output: its last TSPC stage and the q inverter, which drive clk2
.subckt div2out vdd vss in out
XM1 qo in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 qo in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 out qo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 out qo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cqo qo vss 5f
Co out vss 10f
.ends div2out

* a ctrl output: two stages sized as a standard-cell buf_1, and its wire
.subckt ctrlbuf vdd vss in out
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw out vss 10f
.ends ctrlbuf

* a ctrl input: a standard-cell flip-flop's first gate and its wire
.subckt ctrlin vdd vss in
XM1 o in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 o in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw in vss 5f
Co o vss 1f
.ends ctrlin

* fcnt's clock input: its clock inverter, the gates of its clock gate and its wire
.subckt fcntin vdd vss in
XM1 o1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 o1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 o2 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 o2 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw in vss 10f
Co1 o1 vss 2f
Co2 o2 vss 2f
.ends fcntin

* the pfd's fb input: the gates of its fb stages and its wire
.subckt pfdin vdd vss in
XM1 o in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.76 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 o in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw in vss 5f
Co o vss 2f
.ends pfdin

* a bias output: the bias cell's output nfet mirroring a reference current i, so the pin sees the
* output's own impedance (L=2 W=4 with 2 units for ibias_div, 5 for ibias_buf and 10 for
* ibias_vco; iref_cp L=4 W=4 with 4 units)
.subckt nmirror vdd vss out i=20u l=2 w=4 units=2
Iref vdd d {i}
XMD d d vss vss sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult={units} m={units}
XMO out d vss vss sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult={units} m={units}
.ends nmirror
