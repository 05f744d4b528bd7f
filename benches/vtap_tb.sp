* vtap_tb: tap voltages, settling into the filter, off leakage, comparator trips, power and port
.include $ROOT/benches/stages.spice

* every vtap sinks its 20 uA from the bias cell's ibias_div output; codes come from ctrl outputs
Vdrv vdrv 0 {vdd}

* XA: into the filter (30 kOhm, 13 pF, 0.5 pF), codes 01 (0.7 V), 10 (1.1 V), 01, 00 (0.9 V)
VsA sa 0 {vdd}
XA sa 0 enA t1A t0A ibA vcA c1A vloA vhiA vtap
XIbA vdrv 0 ibA nmirror
VenA enAs 0 {vdd}
Vt1A t1As 0 PWL(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
Vt0A t0As 0 PWL(0 {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd} 4.5u {vdd} 4.501u 0)
XbeA vdrv 0 enAs enA ctrlbuf
Xb1A vdrv 0 t1As t1A ctrlbuf
Xb0A vdrv 0 t0As t0A ctrlbuf
XRA vcA c1A 0 sky130_fd_pr__res_high_po_0p35 L=29.2 mult=1 m=1
C1A c1A 0 13p
C2A vcA 0 0.5p

* XB, XC: tap_en = 0, vctrl and c1top held at 0.4 V and 1.4 V (off leakage)
VsB sb 0 {vdd}
XB sb 0 0 0 0 ibB vcB c1B vloB vhiB vtap
XIbB vdrv 0 ibB nmirror
VvB vcB 0 0.4
VcB c1B 0 0.4
VsC sc 0 {vdd}
XC sc 0 0 0 0 ibC vcC c1C vloC vhiC vtap
XIbC vdrv 0 ibC nmirror
VvC vcC 0 1.4
VcC c1C 0 1.4

* XD: vctrl ramped at 70 mV/us through each trip region and faster between, up and back
VsD sd 0 {vdd}
XD sd 0 0 0 0 ibD vcD vcD vloD vhiD vtap
XIbD vdrv 0 ibD nmirror
VrD vcD 0 PWL(0 0.2 1u 0.2 1.5u 0.45 5u 0.695 5.5u 1.045 9u 1.29 9.5u 1.6 10u 1.6
+ 10.5u 1.29 14u 1.045 14.5u 0.695 18u 0.45 18.5u 0.2)
* ctrl's inputs on the comparator outputs
XlD vdrv 0 vloD ctrlin
XhD vdrv 0 vhiD ctrlin

* XE: in lock, taps off and vctrl at 0.9 V (power, and the vctrl port by ac)
VsE se 0 {vdd}
XE se 0 0 0 0 ibE vcE vcE vloE vhiE vtap
XIbE vdrv 0 ibE nmirror
VvE vcE 0 DC 0.9 AC 1

* XF, XG: the 0.9 V tap, vctrl or c1top driven with 1 V ac (each output's source impedance)
VsF sf 0 {vdd}
XF sf 0 sf 0 0 ibF vcF c1F vloF vhiF vtap
XIbF vdrv 0 ibF nmirror
VvF vcF 0 DC {vdd/2} AC 1
VsG sg 0 {vdd}
XG sg 0 sg 0 0 ibG vcG c1G vloG vhiG vtap
XIbG vdrv 0 ibG nmirror
VvG c1G 0 DC {vdd/2} AC 1

.option method=trap xmu=0.49
.control
set num_threads=1
tran 1n 19u 0 5n
let vs = v(sa)
let vh = vs[0]/2
* tap voltages at the end of each code (c1top, the slower node)
let e07 = (time gt 1.45u) * (time lt 1.49u)
let e11 = (time gt 2.95u) * (time lt 2.99u)
let e09 = (time gt 5.95u) * (time lt 5.99u)
let v_tap_0p7 = mean(e07 * v(c1A)) / mean(e07)
let v_tap_1p1 = mean(e11 * v(c1A)) / mean(e11)
let v_tap_0p9 = mean(e09 * v(c1A)) / mean(e09)
let vc11 = mean(e11 * v(vcA)) / mean(e11)
* settling to 1 mV: last time, after the step, either node is more than 1 mV off its value at the end of the code
let w1 = (time gt 1.5u) * (time lt 2.995u)
let b1 = w1 * ((abs(v(c1A) - v_tap_1p1) gt 1m) + (abs(v(vcA) - vc11) gt 1m))
let s1 = vecmax((b1 gt 0) * time) - 1.5u
let w2 = (time gt 3u) * (time lt 4.495u)
let e07b = (time gt 4.45u) * (time lt 4.49u)
let v07b = mean(e07b * v(c1A)) / mean(e07b)
let vc07b = mean(e07b * v(vcA)) / mean(e07b)
let b2 = w2 * ((abs(v(c1A) - v07b) gt 1m) + (abs(v(vcA) - vc07b) gt 1m))
let s2 = vecmax((b2 gt 0) * time) - 3u
let settle_up_ns = s1 * 1e9
let settle_down_ns = s2 * 1e9
let settle_ns = settle_up_ns
if settle_down_ns gt settle_up_ns
  let settle_ns = settle_down_ns
end
* off leakage into vctrl and c1top (mean over the last 2 us)
let wl = (time gt 16.5u) * (time lt 18.5u)
let lbv = mean(wl * i(vvB)) / mean(wl)
let lbc = mean(wl * i(vcB)) / mean(wl)
let lcv = mean(wl * i(vvC)) / mean(wl)
let lcc = mean(wl * i(vcC)) / mean(wl)
let leak_v04_na = abs(lbv) * 1e9
let leak_c04_na = abs(lbc) * 1e9
let leak_v14_na = abs(lcv) * 1e9
let leak_c14_na = abs(lcc) * 1e9
let leak_na = leak_v04_na
if leak_c04_na gt leak_na
  let leak_na = leak_c04_na
end
if leak_v14_na gt leak_na
  let leak_na = leak_v14_na
end
if leak_c14_na gt leak_na
  let leak_na = leak_c14_na
end
* comparator trips: up ramp 1-10 us, down ramp 10-18.5 us
let up = (time gt 1u) * (time lt 9.5u)
let dn = (time gt 10.5u) * (time lt 18.5u)
let lo = v(vloD) gt vh
let hi = v(vhiD) gt vh
* vlo rises on the way down where vctrl is highest with vlo = 1; it clears on the way up
let vlo_trip_v = vecmax(dn * lo * v(vcD))
let vlo_clear_v = vecmax(up * lo * v(vcD))
* vhi rises on the way up where vctrl is lowest with vhi = 1; it clears on the way down
let vhi_trip_v = vecmin(v(vcD) + 10 * (1 - up * hi))
let vhi_clear_v = vecmin(v(vcD) + 10 * (1 - dn * hi))
let vlo_hyst_mv = (vlo_clear_v - vlo_trip_v) * 1e3
let vhi_hyst_mv = (vhi_trip_v - vhi_clear_v) * 1e3
* power in lock: taps off, vctrl at 0.9 V, including the 20 uA of the ibias diode
let ise = mean(wl * i(vsE)) / mean(wl)
let p_vtap_uw = abs(ise) * vs[0] * 1e6
echo "v_tap_0p7 = $&v_tap_0p7"
echo "v_tap_0p9 = $&v_tap_0p9"
echo "v_tap_1p1 = $&v_tap_1p1"
echo "settle_ns = $&settle_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "leak_na = $&leak_na"
echo "vlo_trip_v = $&vlo_trip_v"
echo "vlo_clear_v = $&vlo_clear_v"
echo "vlo_hyst_mv = $&vlo_hyst_mv"
echo "vhi_trip_v = $&vhi_trip_v"
echo "vhi_clear_v = $&vhi_clear_v"
echo "vhi_hyst_mv = $&vhi_hyst_mv"
echo "p_vtap_uw = $&p_vtap_uw"
* capacitance of the vctrl port with the taps off (part of C2, R5)
* and the source impedance of each output with the taps on (at 10 kHz: the port capacitance is negligible)
ac lin 1 1meg 1meg
let c_vctrl_ff = abs(imag(i(vvE))) / (2 * 3.14159265 * 1e6) * 1e15
ac lin 1 10k 10k
let r_vctrl_kohm = 1 / abs(i(vvF)) / 1e3
let r_c1top_kohm = 1 / abs(i(vvG)) / 1e3
echo "c_vctrl_ff = $&ac1.c_vctrl_ff"
echo "r_vctrl_kohm = $&r_vctrl_kohm"
echo "r_c1top_kohm = $&r_c1top_kohm"
.endc
.end
