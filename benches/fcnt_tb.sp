LAZOR fcnt bench: 1536 periods of a 1.2 GHz clock in one enable window must read 1536 (+-1)
* fcnt counts the rising clk edges while its retimed enable is high: the 128-cycle counts of the band
* search (100 MHz ref, /2 clock at 1.2 GHz), where a missed edge would mis-calibrate the band (the
* second review, case 2). en is an ideal step asynchronous to clk: it rises a third of a period after
* a rising clk edge and stays high for exactly 1536 periods. clr clears first.
* Prints: count, read 5 ns after en falls, and count_err = count - 1536; count_held, read 40 ns later
* with the clock still running, and held_err = count_held - count; p_idle_uw, the supply power with
* en low and the clock running (the clock gate is closed, as in lock).
.param fclk=1.2e9 ncyc=1536 tr=40p
.param ton={5n + 20/fclk + 1/(3*fclk)} toff={ton + ncyc/fclk}
Vdd  vdd 0 pwl(0 0 0.5n {vdd})
Vck  clk 0 pulse(0 {vdd} 1n {tr} {tr} {0.5/fclk-tr} {1/fclk})
Ven  en  0 pwl(0 0 {ton} 0 {ton+tr} {vdd} {toff} {vdd} {toff+tr} 0)
Vclr clr 0 pwl(0 0 0.5n {vdd} 3n {vdd} 3.1n 0)
xcnt vdd 0 clk en clr cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 fcnt
* the ctrl's flip-flop inputs on the count lines
.param cin=2f
C13 cnt13 0 {cin}
C12 cnt12 0 {cin}
C11 cnt11 0 {cin}
C10 cnt10 0 {cin}
C9 cnt9 0 {cin}
C8 cnt8 0 {cin}
C7 cnt7 0 {cin}
C6 cnt6 0 {cin}
C5 cnt5 0 {cin}
C4 cnt4 0 {cin}
C3 cnt3 0 {cin}
C2 cnt2 0 {cin}
C1 cnt1 0 {cin}
C0 cnt0 0 {cin}
* the count as a number: each bit read against half the supply
Bread nread 0 V = u(v(cnt0)-{vdd/2}) + 2*u(v(cnt1)-{vdd/2}) + 4*u(v(cnt2)-{vdd/2})
+ + 8*u(v(cnt3)-{vdd/2}) + 16*u(v(cnt4)-{vdd/2}) + 32*u(v(cnt5)-{vdd/2}) + 64*u(v(cnt6)-{vdd/2})
+ + 128*u(v(cnt7)-{vdd/2}) + 256*u(v(cnt8)-{vdd/2}) + 512*u(v(cnt9)-{vdd/2})
+ + 1024*u(v(cnt10)-{vdd/2}) + 2048*u(v(cnt11)-{vdd/2}) + 4096*u(v(cnt12)-{vdd/2})
+ + 8192*u(v(cnt13)-{vdd/2})
.option method=trap
.control
set num_threads=1
save nread vdd vdd#branch
* 50 steps a clock period (16.7 ps); en falls at 1302 ns
tran 16.6p 1348n
meas tran count find v(nread) at=1307n
meas tran count_held find v(nread) at=1347n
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
