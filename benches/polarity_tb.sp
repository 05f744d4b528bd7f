LAZOR polarity bench (the design review, R2): ref leading fdiv must move vctrl toward a higher frequency
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/vco.spice
.include $ROOT/netlist/pll.spice
.include $ROOT/benches/refbuf.spice
.include $ROOT/benches/stages.spice

* Run 1: fdiv's period is 20 ps longer than ref's, both rising at t = 0, so ref leads by 20 ps
* more each cycle and the loop must raise the frequency. Run 2: no phase error. ref and fdiv are
* smooth squares (tanh of a sine), not pulses: a pulse's breakpoint beside the oscillator stopped
* ngspice (doc/notes/polarity-breakpoints.md).
.param fref=100e6 dtfb=20p
Vdd   vdd   0 {vdd}
.param sharp=44
Bref  refs  0 v = {vdd/2} * (1 + tanh(sharp * sin(2*pi*fref*time)))
Bfb   fdivs 0 v = {vdd/2} * (1 + tanh(sharp * sin(2*pi*time/(1/fref+dtfb))))
xrb   vdd 0 refs ref refbuf
xfb   vdd 0 fdivs fdiv divout
* the detector is held reset until 7.5 ns, in the low half of the first cycle (R9)
Brst  prst  0 v = {vdd/2} * (1 - tanh((time - 7.5n) / 30p))
* pump code 14 (448 uA), its 20 uA reference and the oscillator's 100 uA through the bias cell's
* output mirrors
Ven   en    0 {vdd}
Vc5   icp5  0 0
Vc4   icp4  0 0
Vc3   icp3  0 {vdd}
Vc2   icp2  0 {vdd}
Vc1   icp1  0 {vdd}
Vc0   icp0  0 0
Xiref vdd 0 iref nmirror i=20u l=4 w=4 units=4
xdp   vdd 0 ref fdiv prst en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump
* oscillator at a middle band (01111)
Vb4   b4 0 0
Vb3   b3 0 {vdd}
Vb2   b2 0 {vdd}
Vb1   b1 0 {vdd}
Vb0   b0 0 {vdd}
Xivco vdd 0 ibv nmirror i=100u l=2 w=4 units=10
Vpd   pdn 0 0
xvco  vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pdn vco
* cml_buf as the tank's load, its outputs loaded by clk_drv's inputs
Xibuf vdd 0 ibb nmirror i=50u l=2 w=4 units=5
xbuf  vdd 0 outp outn ibb bufp bufn cml_buf
Cbp   bufp 0 20f
Cbn   bufn 0 20f
.ic v(vctrl)=0.9 v(c1top)=0.9 v(outp)=1.0 v(outn)=0.8

* Each run ends with the vctrl window at 90 ns: rise 190 comes at 78-86 ns at the three corners.
* gmin 1e-10 S: at ff_cold the operating point converges only with it (doc/notes/loop-op-ff-cold.md)
.option method=trap gmin=1e-10
.control
set num_threads=1
save v(outp) v(outn) v(vctrl)
tran 8p 90n
let vd = v(outp) - v(outn)
meas tran tc when vd=0 rise=150
meas tran td when vd=0 rise=190
meas tran vb avg v(vctrl) from=70n to=90n
let f_lag = 40/(td-tc)
let v_lag = vb
alterparam dtfb=0
reset
save v(outp) v(outn) v(vctrl)
tran 8p 90n
let vd = v(outp) - v(outn)
meas tran tc0 when vd=0 rise=150
meas tran td0 when vd=0 rise=190
meas tran vb0 avg v(vctrl) from=70n to=90n
let df = (tran1.f_lag - 40/(td0-tc0))/1e6
let dv = (tran1.v_lag - vb0)*1e3
echo "df_mhz = $&df"
echo "dv_mv = $&dv"
.endc
.end
