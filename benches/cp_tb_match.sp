* cp_tb_match: pump currents, up/dn match, leakage and compliance over vctrl 0.3-1.5 V

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vc vc 0 0.9
Vb4 b4 0 0
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 0
* each pump's vctrl through its own ammeter (current from vc into the pump is positive)
Vm1 vc v1 0
Vm2 vc v2 0
Vm3 vc v3 0
Vm4 vc v4 0
I1 i1 0 20u
I2 i2 0 20u
I3 i3 0 20u
I4 i4 0 20u
* X1 up on, X2 dn on, X3 both on, X4 both on with en = 0 (static levels, for the dc sweeps)
*  vdd vss up upb dn dnb en icp4..icp0 iref vctrl
X1 vdd vss hi lo lo hi hi b4 b3 b2 b1 b0 i1 v1 cp
X2 vdd vss lo hi hi lo hi b4 b3 b2 b1 b0 i2 v2 cp
X3 vdd vss hi lo hi lo hi b4 b3 b2 b1 b0 i3 v3 cp
X4 vdd vss hi lo hi lo lo b4 b3 b2 b1 b0 i4 v4 cp
* X5 and X6 pulsed, 10 ns apart: X5 up 0.1 ns wider than dn, X6 dn 0.1 ns wider than up, into
* vctrl through 100 Ohm and 100 pF (both idle at dc). The pfd's output stage in place of these
* sources broke the dc sweeps' convergence (doc/notes/cp-bench-driver-dc.md).
Vu5 u5 0 PULSE(0 {vdd} 10n 50p 50p 0.4n 10n)
Vub5 ub5 0 PULSE({vdd} 0 10n 50p 50p 0.4n 10n)
Vd5 d5 0 PULSE(0 {vdd} 10n 50p 50p 0.3n 10n)
Vdb5 db5 0 PULSE({vdd} 0 10n 50p 50p 0.3n 10n)
Vu6 u6 0 PULSE(0 {vdd} 10n 50p 50p 0.3n 10n)
Vub6 ub6 0 PULSE({vdd} 0 10n 50p 50p 0.3n 10n)
Vd6 d6 0 PULSE(0 {vdd} 10n 50p 50p 0.4n 10n)
Vdb6 db6 0 PULSE({vdd} 0 10n 50p 50p 0.4n 10n)
Vm5 vc r5 0
Vm6 vc r6 0
R5 r5 v5 100
R6 r6 v6 100
C5 v5 0 100p
C6 v6 0 100p
I5 i5 0 20u
I6 i6 0 20u
X5 vdd vss u5 ub5 d5 db5 hi b4 b3 b2 b1 b0 i5 v5 cp
X6 vdd vss u6 ub6 d6 db6 hi b4 b3 b2 b1 b0 i6 v6 cp

.option klu method=trap
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
* ---- code 4 = 00100 ----
alter @vb4[dc] = 0
alter @vb3[dc] = 0
alter @vb2[dc] = $vdv
alter @vb1[dc] = 0
alter @vb0[dc] = 0
dc vc 0.3 1.5 0.05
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
let ileak_na = -i(vm3)[12] * 1e9
let ioff_na = -i(vm4)[12] * 1e9
let cu = vecmax(abs(iu / iu[12] - 1))
let cd = vecmax(abs(idn / idn[12] - 1))
let icomp_pct = 100 * cu
if cd gt cu
  let icomp_pct = 100 * cd
end
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "ileak_na = $&ileak_na"
echo "ioff_na = $&ioff_na"
echo "icomp_pct = $&icomp_pct"
* effective gain at code 14: 6 cycles, the charge of the last two
tran 2p 60n 0 20p
meas tran q5 INTEG i(vm5) from=39.9n to=59.9n
meas tran q6 INTEG i(vm6) from=39.9n to=59.9n
let kcp_ua = -(q5 - q6) / 2 / 0.2n * 1e6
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
