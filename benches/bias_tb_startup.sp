* bias_tb_startup: bias start-up from 0 V, output currents, power-down, power and I_cp R
.include $ROOT/benches/stages.spice

* each output sinks from a diode-connected pfet like the one in the block it feeds
.subckt loads vdd icp ivco ibuf idiv
XPcp icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 nrd=0.09 nrs=0.09 m=1
XPvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nrd=0.02 nrs=0.02 m=1
XPbuf ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nrd=0.04 nrs=0.04 m=1
XPdiv idiv idiv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15 m=8
.ends

* X1: 1 us ramp
V1 s1 0 PWL(0 0 1u {vdd})
Vb1 s1 b1 0
Vpd1 pd1 0 0
X1 b1 0 pd1 o1cp o1vco o1buf o1div bias
Xl1 s1 l1cp l1vco l1buf l1div loads
Vm1cp l1cp o1cp 0
Vm1vco l1vco o1vco 0
Vm1buf l1buf o1buf 0
Vm1div l1div o1div 0

* X2: 10 ns ramp
V2 s2 0 PWL(0 0 10n {vdd})
Vb2 s2 b2 0
Vpd2 pd2 0 0
X2 b2 0 pd2 o2cp o2vco o2buf o2div bias
Xl2 s2 l2cp l2vco l2buf l2div loads
Vm2cp l2cp o2cp 0
Vm2vco l2vco o2vco 0
Vm2buf l2buf o2buf 0
Vm2div l2div o2div 0

* X3: supply on, pd = 1 from ctrl until 2 us
V3 s3 0 {vdd}
Vb3 s3 b3 0
Vdrv vdrv 0 {vdd}
Vpd3 pd3s 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Xpd3 vdrv 0 pd3s pd3 ctrlbuf
X3 b3 0 pd3 o3cp o3vco o3buf o3div bias
Xl3 s3 l3cp l3vco l3buf l3div loads
Vm3cp l3cp o3cp 0
Vm3vco l3vco o3vco 0
Vm3buf l3buf o3buf 0
Vm3div l3div o3div 0

* the filter resistor's unit at this corner (30 kOhm res_high_po_0p35)
XRF rf 0 0 sky130_fd_pr__res_high_po_0p35 L=29.2 mult=1 m=1
Vrf rf 0 1

* trap, slightly damped (xmu): undamped trap rings on the current ammeters after the pd step
.option method=trap xmu=0.49
.control
set num_threads=1
tran 0.2n 5u 0 1n
let n = length(time)
let tend = time[n-1]
* final values (at 5 us)
let fcp = i(vm1cp)[n-1]
let fvco = i(vm1vco)[n-1]
let fbuf = i(vm1buf)[n-1]
let fdiv = i(vm1div)[n-1]
let i_cp_ua = fcp*1e6
let i_vco_ua = fvco*1e6
let i_buf_ua = fbuf*1e6
let i_div_ua = fdiv*1e6
* t_start: last time any output is off its final by more than 5 %, after the supply reaches 90 %
let bad1 = (abs(i(vm1cp)/fcp-1) gt 0.05) + (abs(i(vm1vco)/fvco-1) gt 0.05) + (abs(i(vm1buf)/fbuf-1) gt 0.05) + (abs(i(vm1div)/fdiv-1) gt 0.05)
let bad2 = (abs(i(vm2cp)/fcp-1) gt 0.05) + (abs(i(vm2vco)/fvco-1) gt 0.05) + (abs(i(vm2buf)/fbuf-1) gt 0.05) + (abs(i(vm2div)/fdiv-1) gt 0.05)
let t1 = vecmax((bad1 gt 0) * time) - 0.9u
let t2 = vecmax((bad2 gt 0) * time) - 9n
let t_start_1us_ns = 1e9 * t1 * (t1 gt 0)
let t_start_10ns_ns = 1e9 * t2 * (t2 gt 0)
let t_start_ns = t_start_1us_ns
if t_start_10ns_ns gt t_start_1us_ns
  let t_start_ns = t_start_10ns_ns
end
* wake-up after pd falls at 2 us (X3), and the currents while pd = 1 (at 1.9 us)
let bad3 = (abs(i(vm3cp)/fcp-1) gt 0.05) + (abs(i(vm3vco)/fvco-1) gt 0.05) + (abs(i(vm3buf)/fbuf-1) gt 0.05) + (abs(i(vm3div)/fdiv-1) gt 0.05)
let t3 = vecmax((bad3 gt 0) * time) - 2.002u
let t_wake_ns = 1e9 * t3 * (t3 gt 0)
let wpd = (time gt 1.8u) * (time lt 1.9u)
let ipd_sup = mean(wpd * i(vb3)) / mean(wpd)
let ipd_out = mean(wpd * (abs(i(vm3cp)) + abs(i(vm3vco)) + abs(i(vm3buf)) + abs(i(vm3div)))) / mean(wpd)
let i_pd_na = 1e9 * (abs(ipd_sup) + ipd_out)
* power of the bias cell's own supply (the sunk output currents are drawn by the fed blocks)
let wend = time gt 4.5u
let isup = mean(wend * i(vb1)) / mean(wend)
let p_bias_mw = isup * v(s1)[n-1] * 1e3
* I_cp * R of the filter resistor at this corner (a DC source: constant over the run)
let r_filter = 1/(-i(vrf)[n-1])
let icp_r_v = fcp * r_filter
* and as a share of its design value vdd/3 (the supply's part is intended: the taps are fractions of vdd too)
let icp_r_norm = icp_r_v / (v(s1)[n-1] / 3)
echo "i_cp_ua = $&i_cp_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_div_ua = $&i_div_ua"
echo "t_start_ns = $&t_start_ns"
echo "t_start_1us_ns = $&t_start_1us_ns"
echo "t_start_10ns_ns = $&t_start_10ns_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "i_pd_na = $&i_pd_na"
echo "p_bias_mw = $&p_bias_mw"
echo "icp_r_v = $&icp_r_v"
echo "icp_r_norm = $&icp_r_norm"
.endc
.end
