* vtap_tb: tap voltages, settling into the filter, off leakage, comparator trips, power and port
* The model bench runs this deck outside signoff, so the stages it needs are written out here
* (copies of benches/stages.spice).

* a bias output: the bias cell's output nfet mirroring a reference current i, so the pin sees the
* output's own impedance (L=2 W=4 with 2 units for ibias_div, 5 for ibias_buf and 10 for
* ibias_vco; iref_cp L=4 W=4 with 4 units)
.subckt nmirror vdd vss out i=20u l=2 w=4 units=2
Iref vdd d {i}
XMD d d vss vss sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult={units} m={units}
XMO out d vss vss sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult={units} m={units}
.ends nmirror

* a ctrl output: two stages sized as a standard-cell buf_1, and its wire
.subckt ctrlbuf vdd vss in out
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw out vss 10f
.ends ctrlbuf

* a ctrl input: a standard-cell flip-flop's first gate and its wire
.subckt ctrlin vdd vss in
XM1 o in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 o in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
Cw in vss 5f
Co o vss 1f
.ends ctrlin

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

* XD: vctrl ramped at 70 mV/us through each trip region and faster between, up and back
VsD sd 0 {vdd}
XD sd 0 0 0 0 ibD vcD vcD vloD vhiD vtap
XIbD vdrv 0 ibD nmirror
VrD vcD 0 PWL(0 0.2 1u 0.2 1.5u 0.45 5u 0.695 5.5u 1.045 9u 1.29 9.5u 1.6 10u 1.6
+ 10.5u 1.29 14u 1.045 14.5u 0.695 18u 0.45 18.5u 0.2)
* ctrl's inputs on the comparator outputs
XlD vdrv 0 vloD ctrlin
XhD vdrv 0 vhiD ctrlin

* XS: the off leakage, the power in lock and the source impedances, one operating point at a time
* (set in the control section); each of vctrl and c1top is driven through a series resistor that
* is 1 mOhm while driven and 1e15 Ohm while left open. Only its operating points are read, so the
* transient carries one idle vtap in place of five.
VsS ss 0 {vdd}
XS ss 0 enS 0 0 ibS vcS c1S vloS vhiS vtap
XIbS vdrv 0 ibS nmirror
VenS enS 0 0
VvS drvv 0 0.4
RvS drvv vcS 1m
VcS drvc 0 0.4
RcS drvc c1S 1m

* Each mirror's diode, and each comparator reference, starts near its bias: from 0 V the first
* Newton step of the operating point threw a mirror node to about 1e7 V, and a resistor model's body
* expression overflowed (ss_hot; doc/notes/vtap-bench-mirror-op.md).
.nodeset v(xiba.d)=0.8 v(xibd.d)=0.8 v(xibs.d)=0.8
.nodeset v(xa.rhi)={2*vdd/3} v(xa.rlo)={vdd/3} v(xd.rhi)={2*vdd/3} v(xd.rlo)={vdd/3}
+ v(xs.rhi)={2*vdd/3} v(xs.rlo)={vdd/3}
.option method=trap xmu=0.49
.control
set num_threads=1

* off leakage into vctrl and c1top: taps off, both held at 0.4 V, then at 1.4 V (each analysis
* makes a new plot, so later ones name op1's vectors by their plot)
op
let vdd_s = v(ss)
let leak_v04_na = abs(i(VvS)) * 1e9
let leak_c04_na = abs(i(VcS)) * 1e9
alter VvS dc = 1.4
alter VcS dc = 1.4
op
let leak_na = op1.leak_v04_na
if op1.leak_c04_na gt leak_na
  let leak_na = op1.leak_c04_na
end
if abs(i(VvS)) * 1e9 gt leak_na
  let leak_na = abs(i(VvS)) * 1e9
end
if abs(i(VcS)) * 1e9 gt leak_na
  let leak_na = abs(i(VcS)) * 1e9
end
echo "leak_na = $&leak_na"

* in lock: taps off, vctrl and c1top at 0.9 V; the power including the 20 uA of the ibias diode,
* and the capacitance of the vctrl port (part of C2, R5) with 1 V ac on both
alter VvS dc = 0.9
alter VcS dc = 0.9
op
let p_vtap_uw = abs(i(VsS)) * op1.vdd_s * 1e6
echo "p_vtap_uw = $&p_vtap_uw"
alter VvS acmag = 1
alter VcS acmag = 1
ac lin 1 1meg 1meg
let c_vctrl_ff = abs(imag(i(VvS) + i(VcS))) / (2 * 3.14159265 * 1e6) * 1e15
echo "c_vctrl_ff = $&c_vctrl_ff"

* source impedance of each output at the 0.9 V tap, the other output open (at 10 kHz the port
* capacitance is negligible)
let v_full = op1.vdd_s
let v_half = op1.vdd_s / 2
alter VenS dc = $&v_full
alter VvS dc = $&v_half
alter VcS dc = $&v_half
alter VcS acmag = 0
alter RcS resistance = 1e15
ac lin 1 10k 10k
let r_vctrl_kohm = 1 / abs(i(VvS)) / 1e3
echo "r_vctrl_kohm = $&r_vctrl_kohm"
alter VvS acmag = 0
alter VcS acmag = 1
alter RvS resistance = 1e15
alter RcS resistance = 1m
ac lin 1 10k 10k
let r_c1top_kohm = 1 / abs(i(VcS)) / 1e3
echo "r_c1top_kohm = $&r_c1top_kohm"

tran 1n 18.5u 0 5n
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
echo "v_tap_0p7 = $&v_tap_0p7"
echo "v_tap_0p9 = $&v_tap_0p9"
echo "v_tap_1p1 = $&v_tap_1p1"
echo "settle_ns = $&settle_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "vlo_trip_v = $&vlo_trip_v"
echo "vlo_clear_v = $&vlo_clear_v"
echo "vlo_hyst_mv = $&vlo_hyst_mv"
echo "vhi_trip_v = $&vhi_trip_v"
echo "vhi_clear_v = $&vhi_clear_v"
echo "vhi_hyst_mv = $&vhi_hyst_mv"
.endc
.end
