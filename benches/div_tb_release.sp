LAZOR divider release bench: twelve release phases across a clk2 period at N = 16, 24 and 30, 2.4 GHz
.include $ROOT/netlist/divider.spice
.include $ROOT/benches/stages.spice
.param tck={1/2.4e9} tr0=2n trr=100p pb2=0 pb1=0 pb0=0
* Twelve dividers on one clock, each released once, tck/6 apart: the releases cover one clk2
* period whatever div2's phase. Each starts held from the operating point.
.csparam vth={vdd/2}
.csparam tck={1/2.4e9}
Vd   vd   0 pwl(0 0 0.5n {vdd})
Vdrv vdrv 0 {vdd}
Bck  ck   0 V = {vdd/2} * (1 + tanh(4 * sin(2*pi*(time - 1n)/tck)))
* p ties follow the dividers' supply ramp
Bp2 p2 0 V = {pb2} * v(vd)
Bp1 p1 0 V = {pb1} * v(vd)
Bp0 p0 0 V = {pb0} * v(vd)

* release sources: ctrl's buffer behind each
Vr0  rs0  0 pwl(0 0 {tr0+0*tck/6}  0 {tr0+0*tck/6+trr}  {vdd})
Vr1  rs1  0 pwl(0 0 {tr0+1*tck/6}  0 {tr0+1*tck/6+trr}  {vdd})
Vr2  rs2  0 pwl(0 0 {tr0+2*tck/6}  0 {tr0+2*tck/6+trr}  {vdd})
Vr3  rs3  0 pwl(0 0 {tr0+3*tck/6}  0 {tr0+3*tck/6+trr}  {vdd})
Vr4  rs4  0 pwl(0 0 {tr0+4*tck/6}  0 {tr0+4*tck/6+trr}  {vdd})
Vr5  rs5  0 pwl(0 0 {tr0+5*tck/6}  0 {tr0+5*tck/6+trr}  {vdd})
Vr6  rs6  0 pwl(0 0 {tr0+6*tck/6}  0 {tr0+6*tck/6+trr}  {vdd})
Vr7  rs7  0 pwl(0 0 {tr0+7*tck/6}  0 {tr0+7*tck/6+trr}  {vdd})
Vr8  rs8  0 pwl(0 0 {tr0+8*tck/6}  0 {tr0+8*tck/6+trr}  {vdd})
Vr9  rs9  0 pwl(0 0 {tr0+9*tck/6}  0 {tr0+9*tck/6+trr}  {vdd})
Vr10 rs10 0 pwl(0 0 {tr0+10*tck/6} 0 {tr0+10*tck/6+trr} {vdd})
Vr11 rs11 0 pwl(0 0 {tr0+11*tck/6} 0 {tr0+11*tck/6+trr} {vdd})

* each divider: the div_clk tap, ctrl's buffer, fcnt's clock input and the pfd's fb input
xk0  vdrv 0 ck clk0 divclk
xr0  vdrv 0 rs0 rstb0 ctrlbuf
x0   vd 0 clk0 rstb0 p2 p1 p0 fdiv0 clk20 divider
xl0  vdrv 0 clk20 fcntin
xf0  vdrv 0 fdiv0 pfdin
xk1  vdrv 0 ck clk1 divclk
xr1  vdrv 0 rs1 rstb1 ctrlbuf
x1   vd 0 clk1 rstb1 p2 p1 p0 fdiv1 clk21 divider
xl1  vdrv 0 clk21 fcntin
xf1  vdrv 0 fdiv1 pfdin
xk2  vdrv 0 ck clk2 divclk
xr2  vdrv 0 rs2 rstb2 ctrlbuf
x2   vd 0 clk2 rstb2 p2 p1 p0 fdiv2 clk22 divider
xl2  vdrv 0 clk22 fcntin
xf2  vdrv 0 fdiv2 pfdin
xk3  vdrv 0 ck clk3 divclk
xr3  vdrv 0 rs3 rstb3 ctrlbuf
x3   vd 0 clk3 rstb3 p2 p1 p0 fdiv3 clk23 divider
xl3  vdrv 0 clk23 fcntin
xf3  vdrv 0 fdiv3 pfdin
xk4  vdrv 0 ck clk4 divclk
xr4  vdrv 0 rs4 rstb4 ctrlbuf
x4   vd 0 clk4 rstb4 p2 p1 p0 fdiv4 clk24 divider
xl4  vdrv 0 clk24 fcntin
xf4  vdrv 0 fdiv4 pfdin
xk5  vdrv 0 ck clk5 divclk
xr5  vdrv 0 rs5 rstb5 ctrlbuf
x5   vd 0 clk5 rstb5 p2 p1 p0 fdiv5 clk25 divider
xl5  vdrv 0 clk25 fcntin
xf5  vdrv 0 fdiv5 pfdin
xk6  vdrv 0 ck clk6 divclk
xr6  vdrv 0 rs6 rstb6 ctrlbuf
x6   vd 0 clk6 rstb6 p2 p1 p0 fdiv6 clk26 divider
xl6  vdrv 0 clk26 fcntin
xf6  vdrv 0 fdiv6 pfdin
xk7  vdrv 0 ck clk7 divclk
xr7  vdrv 0 rs7 rstb7 ctrlbuf
x7   vd 0 clk7 rstb7 p2 p1 p0 fdiv7 clk27 divider
xl7  vdrv 0 clk27 fcntin
xf7  vdrv 0 fdiv7 pfdin
xk8  vdrv 0 ck clk8 divclk
xr8  vdrv 0 rs8 rstb8 ctrlbuf
x8   vd 0 clk8 rstb8 p2 p1 p0 fdiv8 clk28 divider
xl8  vdrv 0 clk28 fcntin
xf8  vdrv 0 fdiv8 pfdin
xk9  vdrv 0 ck clk9 divclk
xr9  vdrv 0 rs9 rstb9 ctrlbuf
x9   vd 0 clk9 rstb9 p2 p1 p0 fdiv9 clk29 divider
xl9  vdrv 0 clk29 fcntin
xf9  vdrv 0 fdiv9 pfdin
xk10 vdrv 0 ck clk10 divclk
xr10 vdrv 0 rs10 rstb10 ctrlbuf
x10  vd 0 clk10 rstb10 p2 p1 p0 fdiv10 clk210 divider
xl10 vdrv 0 clk210 fcntin
xf10 vdrv 0 fdiv10 pfdin
xk11 vdrv 0 ck clk11 divclk
xr11 vdrv 0 rs11 rstb11 ctrlbuf
x11  vd 0 clk11 rstb11 p2 p1 p0 fdiv11 clk211 divider
xl11 vdrv 0 clk211 fcntin
xf11 vdrv 0 fdiv11 pfdin

* the speed bench's settings: bypass at 100 uV, 20 steps a clock period
.option method=trap klu bypass=1 vntol=1e-4
.control
set num_threads=1
save fdiv0 fdiv1 fdiv2 fdiv3 fdiv4 fdiv5 fdiv6 fdiv7 fdiv8 fdiv9 fdiv10 fdiv11 rstb0 rstb1 rstb2 rstb3 rstb4 rstb5 rstb6 rstb7 rstb8 rstb9 rstb10 rstb11
let extra = 0
let nrel = 12
foreach p 0 4 7
  let nn = 16 + 2*$p
* p = 4 p2 + 2 p1 + p0
  let b2 = $p ge 4
  let b1 = $p eq 7
  let b0 = $p eq 7
  alterparam pb2=$&b2
  alterparam pb1=$&b1
  alterparam pb0=$&b0
  reset
  let tstop = 2e-9 + 2*tck + (nn + 5)*tck
  tran 20.8p $&tstop 0 20.8p
* Count per release: the fdiv rises from the release over N + 4.5 input periods hold exactly the
* first edge, N to N + 2 periods plus the divider's delay after it, and no earlier one. Later
* periods are the speed bench's.
  let fmin = 1e9
  let fmax = -1e9
  let k = 0
  while k lt nrel
    let rel = 0
    let f1 = 0
    let f2 = 0
    let wend = 0
    meas tran rel when v(rstb$&k)=vth rise=1 > /dev/null
* a release that is not seen counts as a failure
    let extra = extra + (rel le 0)
    let wend = rel + (nn + 4.5)*tck
    meas tran f1 when v(fdiv$&k)=vth rise=1 from=rel > /dev/null
    meas tran f2 when v(fdiv$&k)=vth rise=2 from=rel > /dev/null
* a missing rise keeps the default, so it counts as no edge
    let rises = (f1 gt rel) * (f1 lt wend) + (f2 gt rel) * (f2 lt wend)
    let early = (f1 - rel) lt (nn - 1)*tck
    let extra = extra + abs(rises - 1) + early
    let first = (f1 - rel)/tck
    if first lt fmin
      let fmin = first
    end
    if first gt fmax
      let fmax = first
    end
    let k = k + 1
  end
  echo "first_min_n$&nn = $&fmin"
  echo "first_max_n$&nn = $&fmax"
  let spread = fmax - fmin
  echo "first_spread_n$&nn = $&spread"
end
echo "rel_extra = $&extra"
.endc
.end
