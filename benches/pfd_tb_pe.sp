* pfd_tb_pe: the detector's pe flag and its sampling window (R4), its reset width and its release (R9)
.include $ROOT/benches/refbuf.spice
.include $ROOT/benches/stages.spice

.param tper=10n trise=50p tref=10n trel=45n tstall=47n
* fb is sent dpin late so that it reaches the pins nearly in phase with ref (refbuf's pad is the
* slower path); the figures use the phases measured at the pins
.param dpin=38p tfb={tref+dpin}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvc vc 0 0.9

* ref reaches each detector through its own refbuf, fb through the divider's output stage. The
* release detectors (10, 13) become the gain cases for their cycle at 60 ns and stop after it, the
* last that the figures read, so they sit still for the rest of the run.
Vref refs 0 PULSE(0 {vdd} {tref} {trise} {trise} {tper/2-trise} {tper})
Vref10 refs10 0 PULSE(0 {vdd} {tref} {trise} {trise} {tper/2-trise} {tper} 6)
* 0.3 ns late and early (pe stays low), 3 ns late and early (pe stays high)
Vfb1 fb1s 0 PULSE(0 {vdd} {tfb+0.3n} {trise} {trise} {tper/2-trise} {tper})
Vfb2 fb2s 0 PULSE(0 {vdd} {tfb-0.3n} {trise} {trise} {tper/2-trise} {tper})
Vfb3 fb3s 0 PULSE(0 {vdd} {tfb+3n} {trise} {trise} {tper/2-trise} {tper})
Vfb4 fb4s 0 PULSE(0 {vdd} {tfb-3n} {trise} {trise} {tper/2-trise} {tper})
* stalled divider: in phase, gated off while low, so the first missing edge is at 50 ns
Vfb5 fb5s 0 PULSE(0 {vdd} {tfb} {trise} {trise} {tper/2-trise} {tper})
Bfb6 fb6s 0 V = v(fb5s) * (time < tstall ? 1 : 0)
* alternating: 0.3 ns late in the cycles at 10, 30, 50 ns ..., 3 ns late at 20, 40, 60 ns ...
Vfa fa 0 PULSE(0 {vdd} {tfb+0.3n} {trise} {trise} 2n {2*tper})
Vfc fc 0 PULSE(0 {vdd} {tfb+tper+3n} {trise} {trise} 2n {2*tper})
Bfb7 fb7s 0 V = max(v(fa), v(fc))
* 1 ns late and early for the release from rst up to the cycle at 50 ns, then 20 ps late and
* early in the cycle at 60 ns for the gain near lock (the switch at 57 ns falls while both are low)
Vfb10 fb10r 0 PULSE(0 {vdd} {tfb+1n} {trise} {trise} {tper/2-trise} {tper} 5)
Vfb13 fb13r 0 PULSE(0 {vdd} {tfb-1n} {trise} {trise} {tper/2-trise} {tper} 5)
Vfb8 fb8s 0 PULSE(0 {vdd} {tfb+5*tper+20p} {trise} {trise} {tper/2-trise} {tper} 1)
Vfb9 fb9s 0 PULSE(0 {vdd} {tfb+5*tper-20p} {trise} {trise} {tper/2-trise} {tper} 1)
Bfb10 fb10s 0 V = time < 57n ? v(fb10r) : v(fb8s)
Bfb13 fb13s 0 V = time < 57n ? v(fb13r) : v(fb9s)
* pfd_rst from ctrl, falling with ref at 45 ns
Vrst rsts 0 PULSE({vdd} 0 {trel} {trise} {trise} 1 2)
xrst vdd vss rsts rst ctrlbuf

* ref and fb at each detector, its pump's steering gates, and ctrl's input on pe
xr1 vdd vss refs ref1 refbuf
xr2 vdd vss refs ref2 refbuf
xr3 vdd vss refs ref3 refbuf
xr4 vdd vss refs ref4 refbuf
xr6 vdd vss refs ref6 refbuf
xr7 vdd vss refs ref7 refbuf
xr10 vdd vss refs10 ref10 refbuf
xr13 vdd vss refs10 ref13 refbuf
xf1 vdd vss fb1s f1 divout
xf2 vdd vss fb2s f2 divout
xf3 vdd vss fb3s f3 divout
xf4 vdd vss fb4s f4 divout
xf6 vdd vss fb6s f6 divout
xf7 vdd vss fb7s f7 divout
xf10 vdd vss fb10s f10 divout
xf13 vdd vss fb13s f13 divout
X1 vdd vss ref1 f1 vss up1 upb1 dn1 dnb1 pe1 pfd
X2 vdd vss ref2 f2 vss up2 upb2 dn2 dnb2 pe2 pfd
X3 vdd vss ref3 f3 vss up3 upb3 dn3 dnb3 pe3 pfd
X4 vdd vss ref4 f4 vss up4 upb4 dn4 dnb4 pe4 pfd
X6 vdd vss ref6 f6 vss up6 upb6 dn6 dnb6 pe6 pfd
X7 vdd vss ref7 f7 vss up7 upb7 dn7 dnb7 pe7 pfd
X10 vdd vss ref10 f10 rst up10 upb10 dn10 dnb10 pe10 pfd
X13 vdd vss ref13 f13 rst up13 upb13 dn13 dnb13 pe13 pfd
xsn1 vss up1 upb1 vc steern
xsp1 vdd dn1 dnb1 vc steerp
xsn2 vss up2 upb2 vc steern
xsp2 vdd dn2 dnb2 vc steerp
xsn3 vss up3 upb3 vc steern
xsp3 vdd dn3 dnb3 vc steerp
xsn4 vss up4 upb4 vc steern
xsp4 vdd dn4 dnb4 vc steerp
xsn6 vss up6 upb6 vc steern
xsp6 vdd dn6 dnb6 vc steerp
xsn7 vss up7 upb7 vc steern
xsp7 vdd dn7 dnb7 vc steerp
xsn10 vss up10 upb10 vc steern
xsp10 vdd dn10 dnb10 vc steerp
xsn13 vss up13 upb13 vc steern
xsp13 vdd dn13 dnb13 vc steerp
xpe1 vdd vss pe1 ctrlin
xpe2 vdd vss pe2 ctrlin
xpe3 vdd vss pe3 ctrlin
xpe4 vdd vss pe4 ctrlin
xpe6 vdd vss pe6 ctrlin
xpe7 vdd vss pe7 ctrlin
xpe10 vdd vss pe10 ctrlin
xpe13 vdd vss pe13 ctrlin

* bypass skips the models of devices whose terminals have not moved, which is most of the eight
* detectors between their edges
.option method=trap klu bypass=1
* only what the figures read is kept
.save v(vdd) v(ref1) v(ref6) v(ref10) v(ref13) v(f6) v(f10) v(f13)
.save v(pe1) v(pe2) v(pe3) v(pe4) v(pe6) v(pe7) v(pe10) v(pe13)
.save v(up3) v(upb3) v(dn4) v(dnb4) v(up6) v(dn6)
.save v(up10) v(dn10) v(up13) v(dn13)
* Every detector starts clear except 10 (qu set, fb late) and 13 (qd set, fb early), as the
* operating point may leave them, so that rst must win.
.ic v(x1.qu)=0 v(x1.qd)=0 v(x2.qu)=0 v(x2.qd)=0 v(x3.qu)=0 v(x3.qd)=0
.ic v(x4.qu)=0 v(x4.qd)=0 v(x6.qu)=0 v(x6.qd)=0
.ic v(x7.qu)=0 v(x7.qd)=0
.ic v(x10.qu)={vdd} v(x10.u_qb)=0 v(x13.qd)={vdd} v(x13.d_qb)=0
.control
set num_threads=1
tran 2p 90n 0 200p
let vh = vecmax(v(vdd))/2

* edge times at the pins, for the phases
meas tran tr1 WHEN v(ref1)=$&vh RISE=1 TD=56n
meas tran tr6 WHEN v(ref6)=$&vh RISE=1 TD=36n
meas tran tf6 WHEN v(f6)=$&vh RISE=1 TD=36n
meas tran trgl WHEN v(ref10)=$&vh RISE=1 TD=56n
meas tran trge WHEN v(ref13)=$&vh RISE=1 TD=56n
meas tran tfgl WHEN v(f10)=$&vh RISE=1 TD=56n
meas tran tfge WHEN v(f13)=$&vh RISE=1 TD=56n
meas tran tf10 WHEN v(f10)=$&vh RISE=1 TD=46n
meas tran tf13 WHEN v(f13)=$&vh RISE=1 TD=46n
meas tran tq10 WHEN v(ref10)=$&vh RISE=1 TD=46n
meas tran tq13 WHEN v(ref13)=$&vh RISE=1 TD=46n

* pe states after 30 ns
meas tran pe1max MAX v(pe1) from=30n to=90n
meas tran pe2max MAX v(pe2) from=30n to=90n
meas tran pe3min MIN v(pe3) from=30n to=90n
meas tran pe4min MIN v(pe4) from=30n to=90n
let pe_lag_short = pe1max gt vh
let pe_lead_short = pe2max gt vh
let pe_lag_long = pe3min gt vh
let pe_lead_long = pe4min gt vh

* reset width at equal phase, from case 6 before its stall, less its small phase at the pins
meas tran wu6 TRIG v(up6) VAL=$&vh RISE=1 TD=36n TARG v(up6) VAL=$&vh FALL=1 TD=36n
meas tran wd6 TRIG v(dn6) VAL=$&vh RISE=1 TD=36n TARG v(dn6) VAL=$&vh FALL=1 TD=36n
let ph6 = tf6 - tr6
let wup = wu6 - (ph6 gt 0)*ph6
let wdn = wd6 + (ph6 lt 0)*ph6
let reset_ps = wup*1e12
let reset_dn_ps = wdn*1e12
let pin_phase_ps = ph6*1e12

* gain near lock: up-minus-dn width per phase at the pins (1 = ideal)
meas tran wugl TRIG v(up10) VAL=$&vh RISE=1 TD=56n TARG v(up10) VAL=$&vh FALL=1 TD=56n
meas tran wdgl TRIG v(dn10) VAL=$&vh RISE=1 TD=56n TARG v(dn10) VAL=$&vh FALL=1 TD=56n
meas tran wuge TRIG v(up13) VAL=$&vh RISE=1 TD=56n TARG v(up13) VAL=$&vh FALL=1 TD=56n
meas tran wdge TRIG v(dn13) VAL=$&vh RISE=1 TD=56n TARG v(dn13) VAL=$&vh FALL=1 TD=56n
let pfd_gain = ((wugl - wdgl) - (wuge - wdge)) / ((tfgl - trgl) - (tfge - trge))

* skew of the complementary pairs (long up in case 3, long dn in case 4)
meas tran tu1 WHEN v(up3)=$&vh RISE=1 TD=56n
meas tran tub1 WHEN v(upb3)=$&vh FALL=1 TD=56n
meas tran tu2 WHEN v(up3)=$&vh FALL=1 TD=56n
meas tran tub2 WHEN v(upb3)=$&vh RISE=1 TD=56n
meas tran td1 WHEN v(dn4)=$&vh RISE=1 TD=56n
meas tran tdb1 WHEN v(dnb4)=$&vh FALL=1 TD=56n
meas tran td2 WHEN v(dn4)=$&vh FALL=1 TD=56n
meas tran tdb2 WHEN v(dnb4)=$&vh RISE=1 TD=56n
let sk = vector(4)
let sk[0] = abs(tu1 - tub1)
let sk[1] = abs(tu2 - tub2)
let sk[2] = abs(td1 - tdb1)
let sk[3] = abs(td2 - tdb2)
let skew_ps = vecmax(sk)*1e12

* stalled divider, the first missing fb edge at 50 ns
meas tran pe6pre MAX v(pe6) from=30n to=47n
meas tran pe6post MIN v(pe6) from=70n to=90n
let pe_stall = (pe6pre lt vh) * (pe6post gt vh)
let hit = (time gt 50n) * (v(pe6) gt vh)
let pe_stall_ns = (vecmin(hit*time + (1-hit)*1) - 50n)*1e9

* sampling window: each pe crossing after 30 ns, its time after the last rising ref edge at the
* pins, and its distance to the forbidden -1 to +2 ns
let t0 = tr1 - 50n
let n = length(time)
let t = time[1,n-1]
let ph = t - t0 - 10n*floor((t - t0)/10n)
let dist = (ph - 2n) * (ph lt 5.5n) + (9n - ph) * (ph ge 5.5n)
let late = t gt 30n
let margin = 1
foreach k 1 2 3 4 6 7
  let p = v(pe$k) gt vh
  let c = abs(p[1,n-1] - p[0,n-2]) * late
  let m = vecmin(c*dist + (1-c)*1)
  let edges$k = mean(c)*length(c)
  if m lt margin
    let margin = m
  end
end
let pe_window_ok = margin gt 0
let pe_margin_ns = margin*1e9
* case 7 changes pe at each falling ref edge, 35 to 85 ns
let pe_alt_ok = abs(edges7 - 6) lt 0.5

* release: first up and dn pulses after 45 ns against the pin phase plus the in-phase width
let ph10 = tf10 - tq10
let ph13 = tf13 - tq13
let rel_err = 0
let rel_hold = 0
let rel_pe = 0
foreach k 10 13
  meas tran wru$k TRIG v(up$k) VAL=$&vh RISE=1 TD=45n TARG v(up$k) VAL=$&vh FALL=1 TD=45n
  meas tran wrd$k TRIG v(dn$k) VAL=$&vh RISE=1 TD=45n TARG v(dn$k) VAL=$&vh FALL=1 TD=45n
  meas tran hu$k MAX v(up$k) from=2n to=48.5n
  meas tran hd$k MAX v(dn$k) from=2n to=48.5n
  meas tran pr$k MAX v(pe$k) from=16n to=45n
  let eu = abs(wru$k - wup - (ph$k gt 0)*ph$k)
  let ed = abs(wrd$k - wdn + (ph$k lt 0)*ph$k)
  if eu gt rel_err
    let rel_err = eu
  end
  if ed gt rel_err
    let rel_err = ed
  end
  let rel_hold = (rel_hold + (hu$k gt vh) + (hd$k gt vh)) gt 0
  let rel_pe = (rel_pe + (pr$k gt vh)) gt 0
end
let rel_err_ps = rel_err*1e12
let rel_ok = (rel_hold eq 0) * (rel_err_ps lt 50)

echo "pe_lag_short = $&pe_lag_short"
echo "pe_lead_short = $&pe_lead_short"
echo "pe_lag_long = $&pe_lag_long"
echo "pe_lead_long = $&pe_lead_long"
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "pin_phase_ps = $&pin_phase_ps"
echo "pfd_gain = $&pfd_gain"
echo "skew_ps = $&skew_ps"
echo "pe_stall = $&pe_stall"
echo "pe_stall_ns = $&pe_stall_ns"
echo "pe_alt_ok = $&pe_alt_ok"
echo "pe_window_ok = $&pe_window_ok"
echo "pe_margin_ns = $&pe_margin_ns"
echo "rel_err_ps = $&rel_err_ps"
echo "rel_hold = $&rel_hold"
echo "rel_ok = $&rel_ok"
echo "rel_pe = $&rel_pe"
.endc
.end
