* buf_tb: cml_buf and clk_drv from the tank into the converter's clock load, at 2.4, 2.1 and 2.7 GHz

* Each side of the tank is a Norton source into its own half of the tank (L/2, 2C and Rp/2 of the
* 2 nH, Q = 11 coil), retuned to fin, so the buffer's input sees the tank's impedance. The tank's
* own common mode would serve as well, since cml_buf's inputs are AC-coupled.
.param fin=2.4e9 vcm=0.9 va=0.4 lh=1n rh={11*2*3.14159265*2.4e9*2e-9/2}
.param ch={1/((2*3.14159265*fin)*(2*3.14159265*fin)*lh)}

Vbuf vddb 0 {vdd}
Vdrv vddd 0 {vdd}
Vbias vddi 0 {vdd}
Vcm cm 0 {vcm}
Iinp cm tp sin(0 {va/rh} {fin})
Iinn cm tn sin(0 {-va/rh} {fin})
Lp tp cm {lh}
Ln tn cm {lh}
Cp tp cm {ch}
Cn tn cm {ch}
Rp tp cm {rh}
Rn tn cm {rh}
* the current into cml_buf's inputs
Vmp tp inp 0
Vmn tn inn 0

* ibias from the bias cell, its other outputs sunk from the supply
Xbias vddi 0 0 vddi vddi ibias vddi bias

Xbuf vddb 0 inp inn ibias bp bn cml_buf
Xdrv vddd 0 bp bn clk_p clk_n div_clk clk_drv
* the converter's clock load and div2's input on div_clk
Cldp clk_p 0 0.5p
Cldn clk_n 0 0.5p
Vdiv vddv 0 {vdd}
Xdiv vddv 0 div_clk divq div2

.option method=trap
.control
set num_threads=1
let vcm = 0.9
foreach fin 2.4e9 2.1e9 2.7e9
  alterparam fin = $fin
  reset
  let per = 1/$fin
  let tmax = 2e-12
  let ncyc = 10
  * 24 cycles to settle (the AC-coupled nodes start at their bias point), then 10 cycles measured
  let t0 = 24*per
  let tstop = t0 + (ncyc + 3)*per
  tran 1e-12 $&tstop 0 $&tmax
  meas tran vsup find v(vddd) at=$&t0
  let vh = vsup/2
  let v20 = 0.2*vsup
  let v80 = 0.8*vsup
  * 20-80 % edges: worst of three consecutive rises and falls on each output; each edge is
  * timed from its own 20 % (or 80 %) crossing, so the window start may fall inside an edge
  let edge = 0
  foreach k 1 2 3
    * a failed measure keeps its old value: start each pair 1 s apart, which fails the edge row
    let ta = 0
    let tb = 1
    meas tran ta WHEN v(clk_p)=$&v20 RISE=$k TD=$&t0
    meas tran tb WHEN v(clk_p)=$&v80 RISE=1 TD=$&ta
    let edge = max(edge, tb - ta)
    let ta = 0
    let tb = 1
    meas tran ta WHEN v(clk_p)=$&v80 FALL=$k TD=$&t0
    meas tran tb WHEN v(clk_p)=$&v20 FALL=1 TD=$&ta
    let edge = max(edge, tb - ta)
    let ta = 0
    let tb = 1
    meas tran ta WHEN v(clk_n)=$&v20 RISE=$k TD=$&t0
    meas tran tb WHEN v(clk_n)=$&v80 RISE=1 TD=$&ta
    let edge = max(edge, tb - ta)
    let ta = 0
    let tb = 1
    meas tran ta WHEN v(clk_n)=$&v80 FALL=$k TD=$&t0
    meas tran tb WHEN v(clk_n)=$&v20 FALL=1 TD=$&ta
    let edge = max(edge, tb - ta)
  end
  * duty at vdd/2, high time of the first and the eleventh cycle over the mean period of ten
  * a failed crossing leaves the high time at zero, which fails the duty row
  let rpa = 0
  let rpb = 1
  let rna = 0
  let rnb = 1
  let fpa = 0
  let fpb = 1
  let fna = 0
  let fnb = 1
  meas tran rpa WHEN v(clk_p)=$&vh RISE=1 TD=$&t0
  meas tran rpb WHEN v(clk_p)=$&vh RISE=11 TD=$&t0
  meas tran fpa WHEN v(clk_p)=$&vh FALL=1 TD=$&rpa
  meas tran fpb WHEN v(clk_p)=$&vh FALL=1 TD=$&rpb
  meas tran rna WHEN v(clk_n)=$&vh RISE=1 TD=$&t0
  meas tran rnb WHEN v(clk_n)=$&vh RISE=11 TD=$&t0
  meas tran fna WHEN v(clk_n)=$&vh FALL=1 TD=$&rna
  meas tran fnb WHEN v(clk_n)=$&vh FALL=1 TD=$&rnb
  let tp = (rpb - rpa)/10
  let dp = 100*((fpa - rpa) + (fpb - rpb))/(2*tp)
  let tn = (rnb - rna)/10
  let dn = 100*((fna - rna) + (fnb - rnb))/(2*tn)
  let dw = dp
  if abs(dn - 50) > abs(dp - 50)
    let dw = dn
  end
  let edge_ps = edge*1e12
  if $fin = 2.4e9
    * delay: input differential zero crossing (inp rising through vcm) to bp, then bp to clk_p
    meas tran tin WHEN v(inp)=$&vcm RISE=1 TD=$&t0
    meas tran tbp WHEN v(bp)=$&vh RISE=1 TD=$&tin
    meas tran tcp WHEN v(clk_p)=$&vh RISE=1 TD=$&tbp
    meas tran tcn WHEN v(clk_n)=$&vh FALL=1 TD=$&tbp
    let delay_ps = (tcp - tin)*1e12
    let skew_ps = abs(tcn - tcp)*1e12
    * power: mean supply current of each cell over ten cycles
    let t1 = t0 + 10*per
    meas tran ibuf AVG i(vbuf) FROM=$&t0 TO=$&t1
    meas tran idrv AVG i(vdrv) FROM=$&t0 TO=$&t1
    let p_buf_mw = -ibuf*vsup*1e3
    let p_drv_mw = -idrv*vsup*1e3
    * input capacitance per side: the imaginary part of the fundamental of the current into inp
    * over that of v(inp), over w
    let w = 2*pi*$fin
    let xvs = v(inp)*sin(w*time)
    let xvc = v(inp)*cos(w*time)
    let xis = i(vmp)*sin(w*time)
    let xic = i(vmp)*cos(w*time)
    meas tran fvs INTEG xvs FROM=$&t0 TO=$&t1
    meas tran fvc INTEG xvc FROM=$&t0 TO=$&t1
    meas tran fis INTEG xis FROM=$&t0 TO=$&t1
    meas tran fic INTEG xic FROM=$&t0 TO=$&t1
    let cin_ff = (fic*fvs - fis*fvc)/(fvs*fvs + fvc*fvc)/w*1e15
    echo "edge_ps = $&edge_ps"
    echo "duty_p_pct = $&dp"
    echo "duty_n_pct = $&dn"
    echo "duty_pct = $&dw"
    echo "skew_ps = $&skew_ps"
    echo "delay_ps = $&delay_ps"
    echo "p_buf_mw = $&p_buf_mw"
    echo "p_drv_mw = $&p_drv_mw"
    echo "cin_ff = $&cin_ff"
  end
  if $fin = 2.1e9
    echo "edge_2g1_ps = $&edge_ps"
    echo "duty_p_2g1_pct = $&dp"
    echo "duty_n_2g1_pct = $&dn"
    echo "duty_2g1_pct = $&dw"
  end
  if $fin = 2.7e9
    echo "edge_2g7_ps = $&edge_ps"
    echo "duty_p_2g7_pct = $&dp"
    echo "duty_n_2g7_pct = $&dn"
    echo "duty_2g7_pct = $&dw"
  end
end
.endc
.end
