* refbuf: the reference's way onto the chip for the benches. The off-chip source's 50 Ohm, the pad's
* 0.3 pF, then two kit inverters, the input buffer an on-chip reference passes before the detector.
* A bench drives `in` with a smooth clock (tanh of a sine) and the detector sees real edges.
.subckt refbuf vdd vss in out
Rs in pad 50                 ; source impedance
Cpad pad vss 0.3p            ; pad and ESD
XM1 mid pad vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' ; input stage, small load on the pad
XM2 mid pad vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' ; drives the detector input and its wire
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw1 mid vss 5f               ; wire
Cw2 out vss 10f              ; wire to the detector
.ends refbuf
