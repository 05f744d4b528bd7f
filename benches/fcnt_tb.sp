LAZOR fcnt bench: 1536 periods of a 1.2 GHz clock in one enable window must read 1536 (+-1)
.include $ROOT/benches/stages.spice

* en rises a third of a clock period after a rising edge and stays high for exactly 1536 periods;
* enable=0 keeps it low for the idle run
.param fclk=1.2e9 ncyc=1536 tr=40p enable=1
.param ton={5n + 6/fclk + 1/(3*fclk)} toff={ton + ncyc/fclk}
.param tcount={toff + 5n} theld={toff + 25n}
* idle: 16 clock periods from 10 ns, about 7 ns after clr falls
.param tidle={5n + 6/fclk} tidle_end={tidle + 16/fclk}
.csparam ncyc={ncyc}
.csparam tcount={tcount}
.csparam theld={theld}
.csparam tstop={theld + 1n}
.csparam tidle={tidle}
.csparam tidle_end={tidle_end}
.csparam tidle_stop={tidle_end + 1n}
.csparam vth={vdd/2}
Vdd  vdd 0 pwl(0 0 0.5n {vdd})
Vdrv vdrv 0 pwl(0 0 0.5n {vdd})

* clk2 through div2's output stage, en and clr through ctrl outputs
* a smooth square (tanh of a sine) sets no breakpoint at each edge
Bck  cks  0 V = {vdd/2} * (1 + tanh(4 * sin(2*pi*fclk*(time - 1n - tr/2))))
Ven  ens  0 pwl(0 0 {ton} 0 {ton+tr} {enable*vdd} {toff} {enable*vdd} {toff+tr} 0)
Vclr clrs 0 pwl(0 0 0.5n {vdd} 3n {vdd} 3.1n 0)
xck  vdrv 0 cks clk div2out
xen  vdrv 0 ens en ctrlbuf
xclr vdrv 0 clrs clr ctrlbuf

xcnt vdd 0 clk en clr cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 fcnt

* ctrl's inputs on the count lines
xl13 vdrv 0 cnt13 ctrlin
xl12 vdrv 0 cnt12 ctrlin
xl11 vdrv 0 cnt11 ctrlin
xl10 vdrv 0 cnt10 ctrlin
xl9 vdrv 0 cnt9 ctrlin
xl8 vdrv 0 cnt8 ctrlin
xl7 vdrv 0 cnt7 ctrlin
xl6 vdrv 0 cnt6 ctrlin
xl5 vdrv 0 cnt5 ctrlin
xl4 vdrv 0 cnt4 ctrlin
xl3 vdrv 0 cnt3 ctrlin
xl2 vdrv 0 cnt2 ctrlin
xl1 vdrv 0 cnt1 ctrlin
xl0 vdrv 0 cnt0 ctrlin

* Bypass skips the model evaluation of the counter's idle stages. The bits are read after the
* run because a B-source summing them cost 14 % more time.
.option method=trap klu bypass=1
.control
set num_threads=1
save vdd vdd#branch cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cnt11 cnt12 cnt13

* The count: 80 ps steps at the default trtol forced a rejected step at nearly every clock edge,
* so trtol is 20, and vntol of 100 uV lets bypass skip the settled stages. The count is read 5 ns
* after en falls and again 25 ns after.
option trtol=20 vntol=1e-4
tran 40p $&tstop 0 80p
let count = 0
let count_held = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran early find v(cnt$bit) at=tcount > /dev/null
  meas tran late find v(cnt$bit) at=theld > /dev/null
  let count = count + weight*(early gt vth)
  let count_held = count_held + weight*(late gt vth)
  let weight = 2*weight
end
let count_err = count - ncyc
let held_err = count_held - count
echo "count_err = $&count_err"
echo "held_err = $&held_err"

* Idle power with en low and the clock running, in a short run of its own at the default
* tolerances and 40 ps steps: it depends on the clock path's edges, and moved by up to 35 % with
* the count run's settings.
alterparam enable=0
reset
option trtol=7 vntol=1e-6
tran 16.6p $&tidle_stop 0 40p
meas tran i_idle avg i(Vdd) from=tidle to=tidle_end > /dev/null
meas tran v_dd find v(vdd) at=tidle_end > /dev/null
let p_idle_uw = -i_idle*v_dd*1e6
echo "p_idle_uw = $&p_idle_uw"
.endc
.end
