* cp_tb_match: charge-pump currents, up/dn matching and leakage over vctrl 0.3-1.5 V
* Four copies of cp share the code bits and the forced vctrl (Vc, swept by dc), each with its own
* ideal 20 uA iref sink and its own ammeter:
*   X1 up only (I_up)   X2 dn only (I_dn)   X3 up and dn both on (net)   X4 en = 0, both on (off)
* Codes 4, 14 and 31 in turn (alter), one ngspice session. signoff supplies models, {vdd}, cells.
* Prints: iup_ua idn_ua (code 14, 0.9 V), iup4_ua iup31_ua (codes 4 and 31, 0.9 V), mismatch_pct
* (worst 200 |I_up - I_dn| / (I_up + I_dn) over 0.4-1.4 V and the three codes), ileak_na (net
* current into vctrl with up and dn both on, code 14, 0.9 V; signed), ioff_na (current into vctrl
* with en = 0, code 14, 0.9 V; signed), icomp_pct (code 14: worst change of I_up or I_dn over
* 0.3-1.5 V from its 0.9 V value, the compliance).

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
*  vdd vss up upb dn dnb en icp4..icp0 iref vctrl
X1 vdd vss hi lo lo hi hi b4 b3 b2 b1 b0 i1 v1 cp
X2 vdd vss lo hi hi lo hi b4 b3 b2 b1 b0 i2 v2 cp
X3 vdd vss hi lo hi lo hi b4 b3 b2 b1 b0 i3 v3 cp
X4 vdd vss hi lo hi lo lo b4 b3 b2 b1 b0 i4 v4 cp

.option klu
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
* ---- code 14 = 01110 ----
alter @vb3[dc] = $vdv
alter @vb1[dc] = $vdv
dc vc 0.3 1.5 0.05
let s = v(vc)
let m = (s ge 0.3999) * (s le 1.4001)
let iu = -i(vm1)
let idn = i(vm2)
let mm = vecmax(m * abs(200 * (iu - idn) / (iu + idn)))
set mm14 = "$&mm"
let iup_ua = iu[12] * 1e6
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
* ---- code 31 = 11111 ----
alter @vb4[dc] = $vdv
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
* ---- worst mismatch of the three codes ----
let w = vector(3)
let w[0] = $mm4
let w[1] = $mm14
let w[2] = $mm31
let mismatch_pct = vecmax(w)
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
