LAZOR polarity bench (the design review, R2): ref leading fdiv must move vctrl toward a higher frequency
* The detector, pump and filter of netlist/pll.spice (detpump) drive the transistor oscillator of
* netlist/vco.spice. fdiv is an ideal clock at f_ref lagging ref by 1 ns: the oscillator is "slow", so
* the loop must raise its frequency. The bench prints the oscillator's frequency change over 80 ns
* (df_mhz, positive when the sense is right) and the vctrl change that caused it (dv_mv).
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/vco.spice
.include $ROOT/netlist/pll.spice

.param fref=100e6 tlag=1n band=15
Vdd   vdd   0 {vdd}
Vref  ref   0 pulse(0 {vdd} 5n 50p 50p {0.5/fref-50p} {1/fref})
Vfb   fdiv  0 pulse(0 {vdd} {5n+tlag} 50p 50p {0.5/fref-50p} {1/fref})
* pump code 14 (224 uA) and its 20 uA reference, which the bias cell sinks in the PLL
Ven   en    0 {vdd}
Vc4   icp4  0 0
Vc3   icp3  0 {vdd}
Vc2   icp2  0 {vdd}
Vc1   icp1  0 {vdd}
Vc0   icp0  0 0
Iref  iref  0 20u
xdp   vdd 0 ref fdiv en icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump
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

.option method=trap
.control
set num_threads=1
tran 8p 110n
* frequency early (cycles 24..72, about 10-30 ns) and late (cycles 216..264, about 90-110 ns)
meas tran ta when v(outp,outn)=0 rise=24
meas tran tb when v(outp,outn)=0 rise=72
meas tran tc when v(outp,outn)=0 rise=216
meas tran td when v(outp,outn)=0 rise=264
meas tran va avg v(vctrl) from=10n to=30n
meas tran vb avg v(vctrl) from=90n to=110n
let df = (48/(td-tc) - 48/(tb-ta))/1e6
let dv = (vb - va)*1e3
echo "df_mhz = $&df"
echo "dv_mv = $&dv"
.endc
.end
