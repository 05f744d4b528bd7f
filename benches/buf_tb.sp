* buf_tb: cml_buf + clk_drv from an ideal 2.4 GHz differential sine into the converter's clock load
* inp/inn: 0.4 V a side around 0.9 V (cml_buf's inputs are AC-coupled, so the tank's own common
* mode, about 0.47 V, gives the same figures); ibias: an ideal 50 uA sink.
* Each cell has its own supply source, so each cell's power is read alone. The bench places
* 0.5 pF on clk_p and clk_n (the converter's clock input and its wire) and 10 fF on div_clk (the
* divider's first TSPC stage); the cells carry their own wire loads. The run is repeated at 2.1
* and 2.7 GHz (beyond the 2.34-2.46 GHz of the loop).
* Prints, at 2.4 GHz: edge_ps (worst 20-80 % rise or fall of clk_p and clk_n, three cycles each),
* duty_p_pct and duty_n_pct (at vdd/2, mean of two cycles over the mean period of ten),
* duty_pct (the one farther from 50 %), skew_ps (clk_p rising to clk_n falling), delay_ps (inp
* rising through its common mode to clk_p rising through vdd/2), p_buf_mw and p_drv_mw, and
* cin_ff (cml_buf's input capacitance per side, from the quadrature fundamental of the current
* into inp). At 2.1 and 2.7 GHz it prints the same edge and duty figures, named with _2g1 and _2g7.

.param fin=2.4g vcm=0.9 va=0.4

Vbuf vddb 0 {vdd}
Vdrv vddd 0 {vdd}
Vinp inp 0 sin({vcm} {va} {fin})
Vinn inn 0 sin({vcm} {-va} {fin})
Ib ibias 0 50u

Xbuf vddb 0 inp inn ibias bp bn cml_buf
Xdrv vddd 0 bp bn clk_p clk_n div_clk clk_drv
Cldp clk_p 0 0.5p
Cldn clk_n 0 0.5p
Cldd div_clk 0 10f

.option method=trap
.control
set num_threads=1
let vcm = 0.9
let va = 0.4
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
    * input capacitance per side: quadrature fundamental of the current into inp, C = Q/(va*w)
    let w = 2*pi*$fin
    let iq = -i(vinp)*cos(w*time)
    meas tran qint INTEG iq FROM=$&t0 TO=$&t1
    let cin_ff = (2*qint/(t1 - t0))/(va*w)*1e15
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
