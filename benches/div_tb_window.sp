LAZOR divider release bench across the old window: N = 16 at 2.4 GHz, releases 0.125 ps apart
.include $ROOT/netlist/divider.spice
.include $ROOT/benches/stages.spice
.param tck={1/2.4e9} trr=100p
* Releases at 676.6-677.35 ps (the window seen at tt) and 621-623 ps (at ss_hot) after a clk2
* rise, where the 2/3 chain released straight from ctrl gave extra fdiv pulses
* (doc/notes/div-release-metastable.md). A first pass finds a clk2 rise and ctrl's buffer delay,
* a second corrects each source so that its rstb crosses vdd/2 at its offset.
.csparam vth={vdd/2}
.csparam tck={1/2.4e9}
Vd   vd   0 pwl(0 0 0.5n {vdd})
Vdrv vdrv 0 {vdd}
Bck  ck   0 V = {vdd/2} * (1 + tanh(4 * sin(2*pi*(time - 1n)/tck)))

* release sources, all at 3 ns in the first pass
.param s0=3n
.param s1=3n
.param s2=3n
.param s3=3n
.param s4=3n
.param s5=3n
.param s6=3n
.param s7=3n
.param s8=3n
.param s9=3n
.param s10=3n
.param s11=3n
.param s12=3n
.param s13=3n
.param s14=3n
.param s15=3n
.param s16=3n
.param s17=3n
.param s18=3n
.param s19=3n
.param s20=3n
.param s21=3n
.param s22=3n
.param s23=3n
Vr0 rs0 0 pwl(0 0 {s0} 0 {s0+trr} {vdd})
Vr1 rs1 0 pwl(0 0 {s1} 0 {s1+trr} {vdd})
Vr2 rs2 0 pwl(0 0 {s2} 0 {s2+trr} {vdd})
Vr3 rs3 0 pwl(0 0 {s3} 0 {s3+trr} {vdd})
Vr4 rs4 0 pwl(0 0 {s4} 0 {s4+trr} {vdd})
Vr5 rs5 0 pwl(0 0 {s5} 0 {s5+trr} {vdd})
Vr6 rs6 0 pwl(0 0 {s6} 0 {s6+trr} {vdd})
Vr7 rs7 0 pwl(0 0 {s7} 0 {s7+trr} {vdd})
Vr8 rs8 0 pwl(0 0 {s8} 0 {s8+trr} {vdd})
Vr9 rs9 0 pwl(0 0 {s9} 0 {s9+trr} {vdd})
Vr10 rs10 0 pwl(0 0 {s10} 0 {s10+trr} {vdd})
Vr11 rs11 0 pwl(0 0 {s11} 0 {s11+trr} {vdd})
Vr12 rs12 0 pwl(0 0 {s12} 0 {s12+trr} {vdd})
Vr13 rs13 0 pwl(0 0 {s13} 0 {s13+trr} {vdd})
Vr14 rs14 0 pwl(0 0 {s14} 0 {s14+trr} {vdd})
Vr15 rs15 0 pwl(0 0 {s15} 0 {s15+trr} {vdd})
Vr16 rs16 0 pwl(0 0 {s16} 0 {s16+trr} {vdd})
Vr17 rs17 0 pwl(0 0 {s17} 0 {s17+trr} {vdd})
Vr18 rs18 0 pwl(0 0 {s18} 0 {s18+trr} {vdd})
Vr19 rs19 0 pwl(0 0 {s19} 0 {s19+trr} {vdd})
Vr20 rs20 0 pwl(0 0 {s20} 0 {s20+trr} {vdd})
Vr21 rs21 0 pwl(0 0 {s21} 0 {s21+trr} {vdd})
Vr22 rs22 0 pwl(0 0 {s22} 0 {s22+trr} {vdd})
Vr23 rs23 0 pwl(0 0 {s23} 0 {s23+trr} {vdd})

* each divider (p = 0, its clk2 on ckh): the div_clk tap, ctrl's buffer, fcnt's clock input and the pfd's fb input
xk0 vdrv 0 ck clk0 divclk
xr0 vdrv 0 rs0 rstb0 ctrlbuf
x0 vd 0 clk0 rstb0 0 0 0 fdiv0 ckh0 divider
xl0 vdrv 0 ckh0 fcntin
xf0 vdrv 0 fdiv0 pfdin
xk1 vdrv 0 ck clk1 divclk
xr1 vdrv 0 rs1 rstb1 ctrlbuf
x1 vd 0 clk1 rstb1 0 0 0 fdiv1 ckh1 divider
xl1 vdrv 0 ckh1 fcntin
xf1 vdrv 0 fdiv1 pfdin
xk2 vdrv 0 ck clk2 divclk
xr2 vdrv 0 rs2 rstb2 ctrlbuf
x2 vd 0 clk2 rstb2 0 0 0 fdiv2 ckh2 divider
xl2 vdrv 0 ckh2 fcntin
xf2 vdrv 0 fdiv2 pfdin
xk3 vdrv 0 ck clk3 divclk
xr3 vdrv 0 rs3 rstb3 ctrlbuf
x3 vd 0 clk3 rstb3 0 0 0 fdiv3 ckh3 divider
xl3 vdrv 0 ckh3 fcntin
xf3 vdrv 0 fdiv3 pfdin
xk4 vdrv 0 ck clk4 divclk
xr4 vdrv 0 rs4 rstb4 ctrlbuf
x4 vd 0 clk4 rstb4 0 0 0 fdiv4 ckh4 divider
xl4 vdrv 0 ckh4 fcntin
xf4 vdrv 0 fdiv4 pfdin
xk5 vdrv 0 ck clk5 divclk
xr5 vdrv 0 rs5 rstb5 ctrlbuf
x5 vd 0 clk5 rstb5 0 0 0 fdiv5 ckh5 divider
xl5 vdrv 0 ckh5 fcntin
xf5 vdrv 0 fdiv5 pfdin
xk6 vdrv 0 ck clk6 divclk
xr6 vdrv 0 rs6 rstb6 ctrlbuf
x6 vd 0 clk6 rstb6 0 0 0 fdiv6 ckh6 divider
xl6 vdrv 0 ckh6 fcntin
xf6 vdrv 0 fdiv6 pfdin
xk7 vdrv 0 ck clk7 divclk
xr7 vdrv 0 rs7 rstb7 ctrlbuf
x7 vd 0 clk7 rstb7 0 0 0 fdiv7 ckh7 divider
xl7 vdrv 0 ckh7 fcntin
xf7 vdrv 0 fdiv7 pfdin
xk8 vdrv 0 ck clk8 divclk
xr8 vdrv 0 rs8 rstb8 ctrlbuf
x8 vd 0 clk8 rstb8 0 0 0 fdiv8 ckh8 divider
xl8 vdrv 0 ckh8 fcntin
xf8 vdrv 0 fdiv8 pfdin
xk9 vdrv 0 ck clk9 divclk
xr9 vdrv 0 rs9 rstb9 ctrlbuf
x9 vd 0 clk9 rstb9 0 0 0 fdiv9 ckh9 divider
xl9 vdrv 0 ckh9 fcntin
xf9 vdrv 0 fdiv9 pfdin
xk10 vdrv 0 ck clk10 divclk
xr10 vdrv 0 rs10 rstb10 ctrlbuf
x10 vd 0 clk10 rstb10 0 0 0 fdiv10 ckh10 divider
xl10 vdrv 0 ckh10 fcntin
xf10 vdrv 0 fdiv10 pfdin
xk11 vdrv 0 ck clk11 divclk
xr11 vdrv 0 rs11 rstb11 ctrlbuf
x11 vd 0 clk11 rstb11 0 0 0 fdiv11 ckh11 divider
xl11 vdrv 0 ckh11 fcntin
xf11 vdrv 0 fdiv11 pfdin
xk12 vdrv 0 ck clk12 divclk
xr12 vdrv 0 rs12 rstb12 ctrlbuf
x12 vd 0 clk12 rstb12 0 0 0 fdiv12 ckh12 divider
xl12 vdrv 0 ckh12 fcntin
xf12 vdrv 0 fdiv12 pfdin
xk13 vdrv 0 ck clk13 divclk
xr13 vdrv 0 rs13 rstb13 ctrlbuf
x13 vd 0 clk13 rstb13 0 0 0 fdiv13 ckh13 divider
xl13 vdrv 0 ckh13 fcntin
xf13 vdrv 0 fdiv13 pfdin
xk14 vdrv 0 ck clk14 divclk
xr14 vdrv 0 rs14 rstb14 ctrlbuf
x14 vd 0 clk14 rstb14 0 0 0 fdiv14 ckh14 divider
xl14 vdrv 0 ckh14 fcntin
xf14 vdrv 0 fdiv14 pfdin
xk15 vdrv 0 ck clk15 divclk
xr15 vdrv 0 rs15 rstb15 ctrlbuf
x15 vd 0 clk15 rstb15 0 0 0 fdiv15 ckh15 divider
xl15 vdrv 0 ckh15 fcntin
xf15 vdrv 0 fdiv15 pfdin
xk16 vdrv 0 ck clk16 divclk
xr16 vdrv 0 rs16 rstb16 ctrlbuf
x16 vd 0 clk16 rstb16 0 0 0 fdiv16 ckh16 divider
xl16 vdrv 0 ckh16 fcntin
xf16 vdrv 0 fdiv16 pfdin
xk17 vdrv 0 ck clk17 divclk
xr17 vdrv 0 rs17 rstb17 ctrlbuf
x17 vd 0 clk17 rstb17 0 0 0 fdiv17 ckh17 divider
xl17 vdrv 0 ckh17 fcntin
xf17 vdrv 0 fdiv17 pfdin
xk18 vdrv 0 ck clk18 divclk
xr18 vdrv 0 rs18 rstb18 ctrlbuf
x18 vd 0 clk18 rstb18 0 0 0 fdiv18 ckh18 divider
xl18 vdrv 0 ckh18 fcntin
xf18 vdrv 0 fdiv18 pfdin
xk19 vdrv 0 ck clk19 divclk
xr19 vdrv 0 rs19 rstb19 ctrlbuf
x19 vd 0 clk19 rstb19 0 0 0 fdiv19 ckh19 divider
xl19 vdrv 0 ckh19 fcntin
xf19 vdrv 0 fdiv19 pfdin
xk20 vdrv 0 ck clk20 divclk
xr20 vdrv 0 rs20 rstb20 ctrlbuf
x20 vd 0 clk20 rstb20 0 0 0 fdiv20 ckh20 divider
xl20 vdrv 0 ckh20 fcntin
xf20 vdrv 0 fdiv20 pfdin
xk21 vdrv 0 ck clk21 divclk
xr21 vdrv 0 rs21 rstb21 ctrlbuf
x21 vd 0 clk21 rstb21 0 0 0 fdiv21 ckh21 divider
xl21 vdrv 0 ckh21 fcntin
xf21 vdrv 0 fdiv21 pfdin
xk22 vdrv 0 ck clk22 divclk
xr22 vdrv 0 rs22 rstb22 ctrlbuf
x22 vd 0 clk22 rstb22 0 0 0 fdiv22 ckh22 divider
xl22 vdrv 0 ckh22 fcntin
xf22 vdrv 0 fdiv22 pfdin
xk23 vdrv 0 ck clk23 divclk
xr23 vdrv 0 rs23 rstb23 ctrlbuf
x23 vd 0 clk23 rstb23 0 0 0 fdiv23 ckh23 divider
xl23 vdrv 0 ckh23 fcntin
xf23 vdrv 0 fdiv23 pfdin

.option method=trap klu bypass=1 vntol=1e-4
.control
set num_threads=1
* made before the first run, so that they outlast each run's own plot
let nn = 16
let tcl = 0
let dbl = 0
let emax = 0
* first pass: a clk2 rise after 2.5 ns and the delay from a source's start to its rstb at vdd/2
tran 20.8p 4.5n 0 20.8p
meas tran tc2 when v(ckh0)=vth rise=1 from=2.5n > /dev/null
meas tran trel0 when v(rstb0)=vth rise=1 > /dev/null
let tcl = tc2
let dbl = trel0 - 3e-9
let dbuf_ps = dbl*1e12
echo "buffer_delay_ps = $&dbuf_ps"
let k = 0
while k lt 24
  let off = 676.6e-12 + 0.125e-12*k
  if k ge 7
    let off = 621e-12 + 0.125e-12*(k - 7)
  end
  let sk = tcl + off - dbl
  alterparam s$&k=$&sk
  let k = k + 1
end
* Second pass, up to the releases: each source moves by its offset's error. The first pass alone
* left them 0.6-1.3 ps late at tt.
reset
let tshort = tcl + 1.2e-9
tran 20.8p $&tshort 0 20.8p
let k = 0
while k lt 24
  let off = 676.6e-12 + 0.125e-12*k
  if k ge 7
    let off = 621e-12 + 0.125e-12*(k - 7)
  end
  let rk = 0
  let ck = 0
  meas tran rk when v(rstb$&k)=vth rise=1 > /dev/null
  let cfrom = rk - 2*tck
  meas tran ck when v(ckh$&k)=vth rise=1 from=$&cfrom > /dev/null
  let sk = tcl + off - dbl + off - (rk - ck)
  alterparam s$&k=$&sk
  let k = k + 1
end
reset
let tstop = tcl + 1e-9 + (nn + 5)*tck
tran 20.8p $&tstop 0 20.8p
* the offsets reached: each rstb crossing after the clk2 rise before it, and its error
let omin = 1
let omax = -1
let k = 0
while k lt 24
  let off = 676.6e-12 + 0.125e-12*k
  if k ge 7
    let off = 621e-12 + 0.125e-12*(k - 7)
  end
  let rk = 0
  let ck = 0
  meas tran rk when v(rstb$&k)=vth rise=1 > /dev/null
  let cfrom = rk - 2*tck
  meas tran ck when v(ckh$&k)=vth rise=1 from=$&cfrom > /dev/null
  let ok = rk - ck
  if ok lt omin
    let omin = ok
  end
  if ok gt omax
    let omax = ok
  end
  if abs(ok - off) gt emax
    let emax = abs(ok - off)
  end
  let k = k + 1
end
let omin = omin*1e12
let omax = omax*1e12
let emax = emax*1e12
echo "offset_min_ps = $&omin"
echo "offset_max_ps = $&omax"
echo "offset_err_max_ps = $&emax"
let extra = 0
let nrel = 24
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
echo "window_extra = $&extra"
.endc
.end
