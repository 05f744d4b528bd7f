LAZOR divider speed bench: N = 2*(8 + p) at 2.7 and 1.5 GHz for p = 0, 4, 7; power at 2.4 GHz
* Three dividers (netlist/divider.spice: div2 and three div23), programmed p = 0, 4 and 7, share one
* ideal rail-to-rail clock with 40 ps edges (clk_drv's div_clk tap in the PLL); each has its own
* supply, ramped from 0 V so that the operating point exists at every corner (the note "divider bench:
* no operating point at ff_cold"). N is read from the fdiv period (2nd to 4th rising edge; the 1st
* is the power-up) in input periods, rounded to the nearest integer.
* Prints: n_p0, n_p4, n_p7 at 2.7 GHz and fmax_ok = 1 when all three are right; fmin_ok = 1 when all
* three are right at 1.5 GHz; rst_ok = 1 when rstb = 0 holds clk2 low with the clock running;
* p_div_mw, the supply power of the p = 4 divider at 2.4 GHz.
.include $ROOT/netlist/divider.spice
.param fclk=2.7e9 tr=40p trst=1n
* the threshold and the supply, as vectors for the .control block
.csparam vth={vdd/2}
.csparam vsup={vdd}
Vd0  vdd0 0 pwl(0 0 0.5n {vdd})
Vd4  vdd4 0 pwl(0 0 0.5n {vdd})
Vd7  vdd7 0 pwl(0 0 0.5n {vdd})
Vck  clk  0 pulse(0 {vdd} 1n {tr} {tr} {0.5/fclk-tr} {1/fclk})
Vrst rstb 0 pwl(0 0 {trst} 0 {trst+tr} {vdd})
* p = p2 p1 p0 tied to the instance's own supply or to ground
x0 vdd0 0 clk rstb 0    0    0    fdiv0 clk20 divider
x4 vdd4 0 clk rstb vdd4 0    0    fdiv4 clk24 divider
x7 vdd7 0 clk rstb vdd7 vdd7 vdd7 fdiv7 clk27 divider
* fcnt's clock input on each clk2: its 10 fF wire load and about 10 fF of gates
Cc0 clk20 0 20f
Cc4 clk24 0 20f
Cc7 clk27 0 20f
* the PFD's fb input on each fdiv
Cf0 fdiv0 0 5f
Cf4 fdiv4 0 5f
Cf7 fdiv7 0 5f
.option method=trap
.control
set num_threads=1
save fdiv0 fdiv4 fdiv7 clk24 vdd4 vd4#branch
* --- 2.7 GHz: 50 steps a period (7.4 ps); 4 periods of fdiv at N = 30
tran 7.4p 38n
* defaults: a measure that fails (no edge) keeps them, and the check reads 0
let a0 = 0
let b0 = 0
let a4 = 0
let b4 = 0
let a7 = 0
let b7 = 0
meas tran a0 when v(fdiv0)=vth rise=2 > /dev/null
meas tran b0 when v(fdiv0)=vth rise=4 > /dev/null
meas tran a4 when v(fdiv4)=vth rise=2 > /dev/null
meas tran b4 when v(fdiv4)=vth rise=4 > /dev/null
meas tran a7 when v(fdiv7)=vth rise=2 > /dev/null
meas tran b7 when v(fdiv7)=vth rise=4 > /dev/null
let n_p0 = floor((b0-a0)*2.7e9/2 + 0.5)
let n_p4 = floor((b4-a4)*2.7e9/2 + 0.5)
let n_p7 = floor((b7-a7)*2.7e9/2 + 0.5)
let fmax_ok = (n_p0 eq 16) * (n_p4 eq 24) * (n_p7 eq 30)
echo "n_p0 = $&n_p0"
echo "n_p4 = $&n_p4"
echo "n_p7 = $&n_p7"
echo "fmax_ok = $&fmax_ok"
* --- 1.5 GHz: 13.3 ps steps; 4 periods of fdiv at N = 30
alterparam fclk=1.5e9
reset
tran 13.3p 64n
let c0 = 0
let d0 = 0
let c4 = 0
let d4 = 0
let c7 = 0
let d7 = 0
meas tran c0 when v(fdiv0)=vth rise=2 > /dev/null
meas tran d0 when v(fdiv0)=vth rise=4 > /dev/null
meas tran c4 when v(fdiv4)=vth rise=2 > /dev/null
meas tran d4 when v(fdiv4)=vth rise=4 > /dev/null
meas tran c7 when v(fdiv7)=vth rise=2 > /dev/null
meas tran d7 when v(fdiv7)=vth rise=4 > /dev/null
let m0 = floor((d0-c0)*1.5e9/2 + 0.5)
let m4 = floor((d4-c4)*1.5e9/2 + 0.5)
let m7 = floor((d7-c7)*1.5e9/2 + 0.5)
let fmin_ok = (m0 eq 16) * (m4 eq 24) * (m7 eq 30)
echo "fmin_ok = $&fmin_ok"
* --- 2.4 GHz, p = 4: rstb low until 6 ns (clk2 must stay low), then power over one fdiv period
alterparam fclk=2.4e9
alterparam trst=6n
reset
tran 8.3p 28n
let e1 = 0
let e2 = 1e-9
meas tran c2max max v(clk24) from=2n to=6n > /dev/null
let rst_ok = c2max lt 0.1*vsup
meas tran e1 when v(fdiv4)=vth rise=2 > /dev/null
meas tran e2 when v(fdiv4)=vth rise=3 > /dev/null
meas tran i4 avg i(Vd4) from=e1 to=e2 > /dev/null
let p_div_mw = -i4*vsup*1e3
echo "rst_ok = $&rst_ok"
echo "p_div_mw = $&p_div_mw"
.endc
.end
