LAZOR divider speed bench: N = 2*(8 + p) at 2.7 and 1.5 GHz for p = 0, 4, 7; hold, release and power at 2.4 GHz
.include $ROOT/netlist/divider.spice
.include $ROOT/benches/stages.spice
.param fclk=2.7e9 tr=40p trr=100p
* Releases of rstb: the first at trel, then one a slot, each after th held again. A slot of
* 3N + 11.5 input periods moves the release by 3/4 of a clk2 period, so four releases cover its
* quarters, and x4 and x7 start T/6 and T/3 later: twelve phases, T/6 apart. sl = 1e6 keeps the
* later releases out of the speed runs.
.param trel=1n sl=1e6 th=2.5n tck={1/2.4e9}
.param s0={sl*59.5*tck} s4={sl*83.5*tck} s7={sl*101.5*tck}
.param r0={trel} r4={trel+tck/6} r7={trel+tck/3}
* the threshold and the supply, as vectors for the .control block
.csparam vth={vdd/2}
.csparam vsup={vdd}
.csparam tck={1/2.4e9}
* each divider on its own supply, ramped so that the operating point exists at every corner
Vd0  vdd0 0 pwl(0 0 0.5n {vdd})
Vd4  vdd4 0 pwl(0 0 0.5n {vdd})
Vd7  vdd7 0 pwl(0 0 0.5n {vdd})
Vdrv vdrv 0 {vdd}
* a smooth square (tanh of a sine, 40 ps edges at 2.4 GHz) sets no breakpoint at each edge
Bck  ck   0 V = {vdd/2} * (1 + tanh(4 * sin(2*pi*fclk*(time - 1n))))
Vr0  rs0 0 pwl(0 0 {r0} 0 {r0+trr} {vdd}
+ {r0+s0-th} {vdd} {r0+s0-th+trr} 0 {r0+s0} 0 {r0+s0+trr} {vdd}
+ {r0+2*s0-th} {vdd} {r0+2*s0-th+trr} 0 {r0+2*s0} 0 {r0+2*s0+trr} {vdd}
+ {r0+3*s0-th} {vdd} {r0+3*s0-th+trr} 0 {r0+3*s0} 0 {r0+3*s0+trr} {vdd})
Vr4  rs4 0 pwl(0 0 {r4} 0 {r4+trr} {vdd}
+ {r4+s4-th} {vdd} {r4+s4-th+trr} 0 {r4+s4} 0 {r4+s4+trr} {vdd}
+ {r4+2*s4-th} {vdd} {r4+2*s4-th+trr} 0 {r4+2*s4} 0 {r4+2*s4+trr} {vdd}
+ {r4+3*s4-th} {vdd} {r4+3*s4-th+trr} 0 {r4+3*s4} 0 {r4+3*s4+trr} {vdd})
Vr7  rs7 0 pwl(0 0 {r7} 0 {r7+trr} {vdd}
+ {r7+s7-th} {vdd} {r7+s7-th+trr} 0 {r7+s7} 0 {r7+s7+trr} {vdd}
+ {r7+2*s7-th} {vdd} {r7+2*s7-th+trr} 0 {r7+2*s7} 0 {r7+2*s7+trr} {vdd}
+ {r7+3*s7-th} {vdd} {r7+3*s7-th+trr} 0 {r7+3*s7} 0 {r7+3*s7+trr} {vdd})
* the clock through clk_drv's div_clk tap, rstb from ctrl
xk0  vdrv 0 ck clk0 divclk
xk4  vdrv 0 ck clk4 divclk
xk7  vdrv 0 ck clk7 divclk
xr0  vdrv 0 rs0 rstb0 ctrlbuf
xr4  vdrv 0 rs4 rstb4 ctrlbuf
xr7  vdrv 0 rs7 rstb7 ctrlbuf
* p = p2 p1 p0 tied to the instance's own supply or to ground
x0 vdd0 0 clk0 rstb0 0    0    0    fdiv0 clk20 divider
x4 vdd4 0 clk4 rstb4 vdd4 0    0    fdiv4 clk24 divider
x7 vdd7 0 clk7 rstb7 vdd7 vdd7 vdd7 fdiv7 clk27 divider
* fcnt's clock input on each clk2 (its wire and the clock inverter and gate of cells/fcnt.spice)
* and the pfd's fb input on each fdiv
xl0 vdrv 0 clk20 fcntin
xl4 vdrv 0 clk24 fcntin
xl7 vdrv 0 clk27 fcntin
xf0 vdrv 0 fdiv0 pfdin
xf4 vdrv 0 fdiv4 pfdin
xf7 vdrv 0 fdiv7 pfdin
* Bypass with a vntol of 100 uV skips the model evaluation of the settled stages, and 20 steps a
* clock period (finer at the edges) give the same counts as 25 did.
.option method=trap klu bypass=1 vntol=1e-4
.control
set num_threads=1
save fdiv0 fdiv4 fdiv7 clk0 clk4 clk7 clk20 clk24 clk27 rstb0 rstb4 rstb7 vdd4 vd4#branch
* --- 2.7 GHz: steps of at most 18.5 ps (20 a period, finer at the edges); 4 periods of fdiv at N = 30
tran 9.25p 38n 0 18.5p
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
* --- 1.5 GHz: steps of at most 33.3 ps; 4 periods of fdiv at N = 30
alterparam fclk=1.5e9
reset
tran 16.65p 64n 0 33.3p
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
* --- 2.4 GHz: held until 4 ns, then four releases of each divider; x7's last slot ends near 170 ns
alterparam fclk=2.4e9
alterparam trel=4n
alterparam sl=1
reset
tran 10.4p 172n 0 20.8p
* hold: fdiv stays high while clk2 runs
meas tran fdmin0 min v(fdiv0) from=2n to=3.9n > /dev/null
meas tran fdmin4 min v(fdiv4) from=2n to=3.9n > /dev/null
meas tran fdmin7 min v(fdiv7) from=2n to=3.9n > /dev/null
meas tran ckmax4 max v(clk24) from=2n to=3.9n > /dev/null
meas tran ckmin4 min v(clk24) from=2n to=3.9n > /dev/null
let rst_ok = (fdmin0 gt 0.9*vsup) * (fdmin4 gt 0.9*vsup) * (fdmin7 gt 0.9*vsup) * (ckmax4 gt 0.9*vsup) * (ckmin4 lt 0.1*vsup)
echo "rst_ok = $&rst_ok"
* power of the p = 4 divider over its first fdiv period after the release
let e1 = 0
let e2 = 1e-9
meas tran e1 when v(fdiv4)=vth rise=2 > /dev/null
meas tran e2 when v(fdiv4)=vth rise=3 > /dev/null
meas tran i4 avg i(Vd4) from=e1 to=e2 > /dev/null
let p_div_mw = -i4*vsup*1e3
echo "p_div_mw = $&p_div_mw"
* Release: the count runs over the input clock's rising edges after rstb crosses vdd/2, up to
* the edge that launched the first fdiv rise (the last clk rise before the last clk2 rise before
* fdiv). The held chain counts N/2 clk2 edges from the first clk2 rise that sees rstb high, and
* div2 runs free, so that rise is launched by the first or second input edge after the release
* (N-1 or N), or by the third or fourth when the release lands too close to a clk2 rise (N+1 or
* N+2). Every later fdiv period must be exactly N. The clock and each clk2 are periodic.
let dmin = 99
let dmax = -99
let rel_ok = 1
foreach d 0 4 7
  let nn = 16 + 2*$d
  let tc = 0
  meas tran tc when v(clk$d)=vth rise=3 > /dev/null
  let tc2 = 0
  meas tran tc2 when v(clk2$d)=vth rise=3 > /dev/null
  let k = 1
  while k le 4
    let rel = 0
    let f1 = 0
    let f2 = 0
    let f3 = 0
    meas tran rel when v(rstb$d)=vth rise=$&k > /dev/null
    meas tran f1 when v(fdiv$d)=vth rise=1 from=rel > /dev/null
    meas tran f2 when v(fdiv$d)=vth rise=2 from=rel > /dev/null
    meas tran f3 when v(fdiv$d)=vth rise=3 from=rel > /dev/null
    let launch = tc2 + 2*tck*floor((f1 - tc2)/(2*tck))
    let edge = floor((launch - tc)/tck)
    let nfirst = edge - floor((rel - tc)/tck)
    let dev = nfirst - nn
    let later = (abs((f2 - f1)/tck - nn) lt 0.1) * (abs((f3 - f2)/tck - nn) lt 0.1)
    let rel_ok = rel_ok * (dev ge -1) * (dev le 2) * later
    if dev lt dmin
      let dmin = dev
    end
    if dev gt dmax
      let dmax = dev
    end
    if ($d eq 4) and (k eq 1)
      let t_div_ps = (f1 - tc - edge*tck)*1e12
    end
* {_} closes the vector's name
    echo "n_first_n$&nn{_}$&k = $&nfirst"
    let k = k + 1
  end
end
echo "first_dev_min = $&dmin"
echo "first_dev_max = $&dmax"
echo "t_div_ps = $&t_div_ps"
echo "rel_ok = $&rel_ok"
.endc
.end
