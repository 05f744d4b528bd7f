LAZOR polarity bench (the design review, R2): ref leading fdiv must move vctrl toward a higher frequency
* The detector, pump and filter of netlist/pll.spice (detpump) drive the transistor oscillator of
* netlist/vco.spice. Two runs in one session: in the first, fdiv is an ideal clock whose period
* is 20 ps longer than ref's, both rising together at t = 0, so ref leads fdiv by a phase that
* grows 20 ps a cycle (0.2 ns at 100 ns): the oscillator is "slow" and the loop must raise its
* frequency; in the second, fdiv runs at ref's frequency (no phase error). The bench prints the
* oscillator's frequency over cycles 150-190 (about 65-85 ns at 2.35 GHz, 75-95 ns at 2.0 GHz) in
* the first run less that in the
* second, df_mhz, positive when the sense is right, and the vctrl difference that caused it, dv_mv.
* ref and fdiv are smooth squares (tanh of a sine, 20-80 % edges of about 50 ps) rather than
* pulse sources: with the oscillator in the deck, ngspice stopped with "timestep too small" at a
* pulse source's breakpoint (doc/notes/polarity-breakpoints.md). Each reaches the detector through
* benches/refbuf.spice (50 Ohm, pad, two inverters). The detector is held reset until 7.5 ns, in
* the low half of the first cycle, so both runs start from the same clear state (R9).
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/vco.spice
.include $ROOT/netlist/pll.spice
.include $ROOT/benches/refbuf.spice

.param fref=100e6 dtfb=20p
Vdd   vdd   0 {vdd}
.param sharp=44
Bref  refs  0 v = {vdd/2} * (1 + tanh(sharp * sin(2*pi*fref*time)))
Bfb   fdivs 0 v = {vdd/2} * (1 + tanh(sharp * sin(2*pi*time/(1/fref+dtfb))))
xrb   vdd 0 refs ref refbuf
xfb   vdd 0 fdivs fdiv refbuf
Brst  prst  0 v = {vdd/2} * (1 - tanh((time - 7.5n) / 30p))
* pump code 14 (224 uA) and its 20 uA reference, which the bias cell sinks in the PLL
Ven   en    0 {vdd}
Vc4   icp4  0 0
Vc3   icp3  0 {vdd}
Vc2   icp2  0 {vdd}
Vc1   icp1  0 {vdd}
Vc0   icp0  0 0
Iref  iref  0 20u
xdp   vdd 0 ref fdiv prst en icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump
* oscillator at a middle band (01111), its 100 uA bias sunk as the bias cell does
Vb4   b4 0 0
Vb3   b3 0 {vdd}
Vb2   b2 0 {vdd}
Vb1   b1 0 {vdd}
Vb0   b0 0 {vdd}
Ivco  ibv 0 100u
Vpd   pdn 0 0
xvco  vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pdn vco
* the output buffer's input load on the tank
Cbp   outp 0 20f
Cbn   outn 0 20f
.ic v(vctrl)=0.9 v(c1top)=0.9 v(outp)=1.0 v(outn)=0.8

* gmin 1e-10 S: at ff_cold the operating point converges only with it (doc/notes/loop-op-ff-cold.md)
.option method=trap gmin=1e-10
.control
set num_threads=1
tran 8p 100n
let vd = v(outp) - v(outn)
meas tran tc when vd=0 rise=150
meas tran td when vd=0 rise=190
meas tran vb avg v(vctrl) from=70n to=90n
let f_lag = 40/(td-tc)
let v_lag = vb
alterparam dtfb=0
reset
tran 8p 100n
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
