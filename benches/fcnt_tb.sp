LAZOR fcnt bench: 1536 periods of a 1.2 GHz clock in one enable window must read 1536 (+-1)
.include $ROOT/benches/stages.spice

* en rises a third of a clock period after a rising edge and stays high for exactly 1536 periods
.param fclk=1.2e9 ncyc=1536 tr=40p
.param ton={5n + 20/fclk + 1/(3*fclk)} toff={ton + ncyc/fclk}
Vdd  vdd 0 pwl(0 0 0.5n {vdd})
Vdrv vdrv 0 pwl(0 0 0.5n {vdd})

* clk2 through div2's output stage, en and clr through ctrl outputs
* a smooth square (tanh of a sine) sets no breakpoint at each edge
Bck  cks  0 V = {vdd/2} * (1 + tanh(4 * sin(2*pi*fclk*(time - 1n - tr/2))))
Ven  ens  0 pwl(0 0 {ton} 0 {ton+tr} {vdd} {toff} {vdd} {toff+tr} 0)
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

* the count as a number, each bit read at half the supply
Bread nread 0 V = u(v(cnt0)-{vdd/2}) + 2*u(v(cnt1)-{vdd/2}) + 4*u(v(cnt2)-{vdd/2})
+ + 8*u(v(cnt3)-{vdd/2}) + 16*u(v(cnt4)-{vdd/2}) + 32*u(v(cnt5)-{vdd/2}) + 64*u(v(cnt6)-{vdd/2})
+ + 128*u(v(cnt7)-{vdd/2}) + 256*u(v(cnt8)-{vdd/2}) + 512*u(v(cnt9)-{vdd/2})
+ + 1024*u(v(cnt10)-{vdd/2}) + 2048*u(v(cnt11)-{vdd/2}) + 4096*u(v(cnt12)-{vdd/2})
+ + 8192*u(v(cnt13)-{vdd/2})

.option method=trap
.control
set num_threads=1
save nread vdd vdd#branch
* en falls at 1302 ns; the count is read 5 ns later and again 40 ns later
tran 16.6p 1348n 0 40p
meas tran count find v(nread) at=1307n
meas tran count_held find v(nread) at=1347n
* idle power with en low and the clock running
meas tran i_idle avg i(Vdd) from=1310n to=1347n > /dev/null
meas tran v_dd find v(vdd) at=1347n > /dev/null
let count_err = count - 1536
let held_err = count_held - count
let p_idle_uw = -i_idle*v_dd*1e6
echo "count_err = $&count_err"
echo "held_err = $&held_err"
echo "p_idle_uw = $&p_idle_uw"
.endc
.end
