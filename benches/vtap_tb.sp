* vtap_tb: tap voltages, settling into the filter, off leakage, window comparator trips, power in lock
* Five copies of vtap, each with its own supply source and an ideal 20 uA sink at ibias (bias's
* ibias_div):
*   XA: tap_en = 1 into the filter load (R = 30 kOhm res_high_po_0p35 L=29.2 vctrl-c1top, C1 = 13 pF
*       from c1top, C2 = 0.5 pF from vctrl; ideal C): code 01 (0.7 V) 0-3 us, 10 (1.1 V) 3-6 us,
*       01 6-9 us, 00 (0.9 V) 9-12 us.
*   XB, XC: tap_en = 0, vctrl and c1top held at 0.4 V and 1.4 V: off leakage.
*   XD: tap_en = 0, vctrl (and c1top) ramped 0.2 -> 1.6 V over 40 us and back: comparator trips.
*   XE: tap_en = 0, vctrl = c1top = 0.9 V: power in lock, and the vctrl port capacitance (ac).

* XA: taps into the filter load
VsA sa 0 {vdd}
XA sa 0 enA t1A t0A ibA vcA c1A vloA vhiA vtap
IbA ibA 0 20u
VenA enA 0 {vdd}
Vt1A t1A 0 PWL(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
Vt0A t0A 0 PWL(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
XRA vcA c1A 0 sky130_fd_pr__res_high_po_0p35 L=29.2 mult=1 m=1
C1A c1A 0 13p
C2A vcA 0 0.5p

* XB, XC: off leakage at 0.4 V and 1.4 V
VsB sb 0 {vdd}
XB sb 0 0 0 0 ibB vcB c1B vloB vhiB vtap
IbB ibB 0 20u
VvB vcB 0 0.4
VcB c1B 0 0.4
VsC sc 0 {vdd}
XC sc 0 0 0 0 ibC vcC c1C vloC vhiC vtap
IbC ibC 0 20u
VvC vcC 0 1.4
VcC c1C 0 1.4

* XD: slow ramp for the comparators
VsD sd 0 {vdd}
XD sd 0 0 0 0 ibD vcD vcD vloD vhiD vtap
IbD ibD 0 20u
VrD vcD 0 PWL(0 0.2 1u 0.2 41u 1.6 42u 1.6 82u 0.2)

* XE: in lock (taps off, vctrl at mid-range)
VsE se 0 {vdd}
XE se 0 0 0 0 ibE vcE vcE vloE vhiE vtap
IbE ibE 0 20u
VvE vcE 0 DC 0.9 AC 1

.option method=trap xmu=0.49
.control
set num_threads=1
tran 1n 83u 0 5n
let vs = v(sa)
let vh = vs[0]/2
* tap voltages at the end of each code (mean of vctrl and c1top)
meas tran v_tap_0p7 find v(c1A) at=2.99u
meas tran v_tap_1p1 find v(c1A) at=5.99u
meas tran v_tap_0p9 find v(c1A) at=11.99u
meas tran vc07 find v(vcA) at=2.99u
meas tran vc11 find v(vcA) at=5.99u
meas tran vc09 find v(vcA) at=11.99u
* settling to 1 mV: last time, after the step, either node is more than 1 mV off its value at the end of the code
let w1 = (time gt 3u) * (time lt 5.995u)
let b1 = w1 * ((abs(v(c1A) - v_tap_1p1) gt 1m) + (abs(v(vcA) - vc11) gt 1m))
let s1 = vecmax((b1 gt 0) * time) - 3u
let w2 = (time gt 6u) * (time lt 8.995u)
meas tran v07b find v(c1A) at=8.99u
meas tran vc07b find v(vcA) at=8.99u
let b2 = w2 * ((abs(v(c1A) - v07b) gt 1m) + (abs(v(vcA) - vc07b) gt 1m))
let s2 = vecmax((b2 gt 0) * time) - 6u
let settle_up_ns = s1 * 1e9
let settle_down_ns = s2 * 1e9
let settle_ns = settle_up_ns
if settle_down_ns gt settle_up_ns
  let settle_ns = settle_down_ns
end
* off leakage into vctrl and c1top (mean over the last 2 us)
meas tran lbv avg i(vvB) from=80u to=82u
meas tran lbc avg i(vcB) from=80u to=82u
meas tran lcv avg i(vvC) from=80u to=82u
meas tran lcc avg i(vcC) from=80u to=82u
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
* comparator trips: up ramp 1-41 us, down ramp 42-82 us
let up = (time gt 1u) * (time lt 41u)
let dn = (time gt 42u) * (time lt 82u)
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
meas tran ise avg i(vsE) from=80u to=82u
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
ac lin 1 1meg 1meg
let c_vctrl_ff = abs(imag(i(vvE))) / (2 * 3.14159265 * 1e6) * 1e15
echo "c_vctrl_ff = $&c_vctrl_ff"
.endc
.end
