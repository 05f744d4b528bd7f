* cp_tb_match: pump currents, up/dn match, leakage and compliance over vctrl 0.3-1.5 V
.include $ROOT/benches/stages.spice

* Two pumps serve every analysis. Each pin pair is driven by a copy of the pfd's output stage,
* whose input stands for the detector's flip-flop: a dc level for the dc analyses and a pulse for
* the transient, so no pump sits idle through an analysis that does not read it.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vc vc 0 0.9
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 {vdd}
Vb1 b1 0 0
Vb0 b0 0 0

* pump 1: up on for the sweeps; in the transient up 0.1 ns wider than dn, every 10 ns from 1 ns
Vqu1 qu1 0 DC {vdd} PULSE(0 {vdd} 1n 50p 50p 0.4n 10n)
Xu1 vdd vss qu1 u1 ub1 pfdout
Vqd1 qd1 0 DC 0 PULSE(0 {vdd} 1n 50p 50p 0.3n 10n)
Xd1 vdd vss qd1 d1 db1 pfdout
* pump 2: dn on for the sweeps; in the transient dn 0.1 ns wider than up
Vqu2 qu2 0 DC 0 PULSE(0 {vdd} 1n 50p 50p 0.3n 10n)
Xu2 vdd vss qu2 u2 ub2 pfdout
Vqd2 qd2 0 DC {vdd} PULSE(0 {vdd} 1n 50p 50p 0.4n 10n)
Xd2 vdd vss qd2 d2 db2 pfdout
Ven2 en2 0 {vdd}

* vctrl through an ammeter (current from vc into the pump is positive), and 100 Ohm and 100 pF
* for the transient; the resistor is shorted for the dc analyses
Vm1 vc r1 0
Vm2 vc r2 0
R1 r1 v1 100
R2 r2 v2 100
C1 v1 0 100p
C2 v2 0 100p
I1 i1 0 20u
I2 i2 0 20u
*  vdd vss up upb dn dnb en icp5..icp0 iref vctrl
X1 vdd vss u1 ub1 d1 db1 hi b5 b4 b3 b2 b1 b0 i1 v1 cp
X2 vdd vss u2 ub2 d2 db2 en2 b5 b4 b3 b2 b1 b0 i2 v2 cp

* Every vctrl point needs gmin stepping (the pump's replica loop), so the op iteration that
* precedes it is skipped.
.option klu method=trap noopiter
.control
set num_threads=1
alter R1 = 1m
alter R2 = 1m

* ---- code 4 = 00100 ----
dc vc 0.3 1.5 0.05
let vd = v(vdd)[0]
set vdv = "$&vd"
let s = v(vc)
let m = (s ge 0.3999) * (s le 1.4001)
let iu = -i(vm1)
let idn = i(vm2)
let mm = vecmax(m * abs(200 * (iu - idn) / (iu + idn)))
set mm4 = "$&mm"
let iup4_ua = iu[12] * 1e6
echo "iup4_ua = $&iup4_ua"

* ---- code 31 = 11111 ----
alter @vb4[dc] = $vdv
alter @vb3[dc] = $vdv
alter @vb1[dc] = $vdv
alter @vb0[dc] = $vdv
dc vc 0.3 1.5 0.05
let s = v(vc)
let m = (s ge 0.3999) * (s le 1.4001)
let iu = -i(vm1)
let idn = i(vm2)
let mm = vecmax(m * abs(200 * (iu - idn) / (iu + idn)))
set mm31 = "$&mm"
let iup31_ua = iu[12] * 1e6
echo "iup31_ua = $&iup31_ua"

* ---- code 14 = 01110 ----
alter @vb4[dc] = 0
alter @vb0[dc] = 0
dc vc 0.3 1.5 0.05
let s = v(vc)
let m = (s ge 0.3999) * (s le 1.4001)
let iu = -i(vm1)
let idn = i(vm2)
let mm = vecmax(m * abs(200 * (iu - idn) / (iu + idn)))
set mm14 = "$&mm"
let iup_ua = iu[12] * 1e6
set iup14 = "$&iup_ua"
let idn_ua = idn[12] * 1e6
let cu = vecmax(abs(iu / iu[12] - 1))
let cd = vecmax(abs(idn / idn[12] - 1))
let icomp_pct = 100 * cu
if cd gt cu
  let icomp_pct = 100 * cd
end
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "icomp_pct = $&icomp_pct"

* ---- leakage with up and dn both on (pump 1), and both on with en = 0 (pump 2), at 0.9 V ----
alter @vqd1[dc] = $vdv
alter @vqu2[dc] = $vdv
alter @ven2[dc] = 0
alter @vc[dc] = 0.9
op
let ileak_na = -i(vm1) * 1e9
let ioff_na = -i(vm2) * 1e9
echo "ileak_na = $&ileak_na"
echo "ioff_na = $&ioff_na"

* ---- effective gain at code 14: 6 cycles, the charge of the last two ----
* The stage widens a 0.35 ns pulse more than a 0.45 ns one, so the charge is divided by the
* up-minus-dn widths measured at the pump's pins (0.2 ns with ideal pulses).
alter @ven2[dc] = $vdv
alter R1 = 100
alter R2 = 100
tran 2p 51n 0 20p
meas tran q5 INTEG i(vm1) from=30.9n to=50.9n
meas tran q6 INTEG i(vm2) from=30.9n to=50.9n
let vh = $vdv / 2
meas tran wu1 TRIG v(u1) VAL=$&vh RISE=1 TD=30.9n TARG v(u1) VAL=$&vh FALL=1 TD=30.9n
meas tran wd1 TRIG v(d1) VAL=$&vh RISE=1 TD=30.9n TARG v(d1) VAL=$&vh FALL=1 TD=30.9n
meas tran wu2 TRIG v(u2) VAL=$&vh RISE=1 TD=30.9n TARG v(u2) VAL=$&vh FALL=1 TD=30.9n
meas tran wd2 TRIG v(d2) VAL=$&vh RISE=1 TD=30.9n TARG v(d2) VAL=$&vh FALL=1 TD=30.9n
let dw_ps = ((wu1 - wd1) - (wu2 - wd2)) * 1e12
let kcp_ua = -(q5 - q6) / 2 / (dw_ps * 1e-12) * 1e6
echo "dw_ps = $&dw_ps"
let kcp_ratio = kcp_ua / $iup14
echo "kcp_ua = $&kcp_ua"
echo "kcp_ratio = $&kcp_ratio"

* ---- worst mismatch of the three codes ----
let w = vector(3)
let w[0] = $mm4
let w[1] = $mm14
let w[2] = $mm31
let mismatch_pct = vecmax(w)
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
