* pfd_tb_pe: the detector's phase-error flag pe and its sampling window (R4), its reset width and
* its release from rst (R9)
* Thirteen copies of pfd see one ideal 100 MHz ref and their fb cases at once (one transient):
*   1 fb lags 0.3 ns (pe stays 0)      2 fb leads 0.3 ns (pe stays 0)
*   3 fb lags 3 ns (pe stays 1)        4 fb leads 3 ns (pe stays 1)
*   5 fb in phase (up, dn = reset width only)
*   6 fb in phase, then held low from 77 ns (stalled divider): pe must rise within 2 ref cycles
*   7 fb lags 3 ns and 0.3 ns in turn: pe must follow, set after each long pulse and cleared
*     after each short one (it changes at every falling ref edge)
*   8, 9 fb lags and leads 20 ps: the detector's gain near lock (up-minus-dn width per phase)
*   10-13 released from reset (R9): qu (10, 11) or qd (12, 13) set by .ic, rst high from t = 0
*     and released on the falling ref edge at 45 ns, fb 1 ns late (10, 12) or early (11, 13);
*     the first up and dn pulses must be the real phase error plus the reset width
* Cases 1-9 tie rst to vss.
* Outputs load as in pll, where the detector is crossed into the pump: up and upb drive the pump's
* nfet steering gates (31 x 1 um, 60 fF here), dn and dnb its pfet ones (31 x 2 um, 120 fF); cases 8
* and 9 drive two real pumps (cp, code 14, vctrl 0.9 V). signoff supplies models, {vdd} and cells.
* Prints: pe_lag_short pe_lead_short (max state, 0 = never high), pe_lag_long pe_lead_long (min
* state, 1 = never low), reset_ps (up pulse width in phase), reset_dn_ps, pfd_gain (up-minus-dn
* width per phase difference at +-20 ps, 1 = ideal), skew_ps (worst up/upb
* and dn/dnb crossing skew), pe_stall (1 = rose within 2 cycles and stayed), pe_stall_ns (from the
* first missing fb edge), pe_alt_ok (1 = case 7 changes pe at each of its 10 falling ref edges),
* pe_window_ok (1 = no pe crossing from 1 ns before to 2 ns after any rising ref edge, cases 1-7,
* after 30 ns) and pe_margin_ns (least distance of a pe crossing to
* that window), rel_err_ps (worst difference of the first up and dn pulses after release, cases
* 10-13, from their phase error plus reset_ps or reset_dn_ps), rel_hold (max state of up and dn
* from 2 ns until the first edge after release, 0 = held clear), rel_ok (1 = held clear and
* rel_err_ps under 50 ps) and rel_pe (max state of pe from 16 to 45 ns, 0 = pe low in reset).

.param tper=10n trise=50p tref=10n trel=45n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 PULSE(0 {vdd} {tref} {trise} {trise} {tper/2-trise} {tper})
Vfb1 fb1 0 PULSE(0 {vdd} {tref+0.3n} {trise} {trise} {tper/2-trise} {tper})
Vfb2 fb2 0 PULSE(0 {vdd} {tref-0.3n} {trise} {trise} {tper/2-trise} {tper})
Vfb3 fb3 0 PULSE(0 {vdd} {tref+3n} {trise} {trise} {tper/2-trise} {tper})
Vfb4 fb4 0 PULSE(0 {vdd} {tref-3n} {trise} {trise} {tper/2-trise} {tper})
Vfb5 fb5 0 PULSE(0 {vdd} {tref} {trise} {trise} {tper/2-trise} {tper})
* stalled divider: the in-phase clock gated off at 77 ns, while it is low (no edge is made)
Bfb6 fb6 0 V = v(fb5) * (time < 77n ? 1 : 0)
* alternating: edges 0.3 ns late in cycles at 10, 30, 50 ns ..., 3 ns late at 20, 40, 60 ns ...
Vfa fa 0 PULSE(0 {vdd} {tref+0.3n} {trise} {trise} 2n {2*tper})
Vfc fc 0 PULSE(0 {vdd} {tref+tper+3n} {trise} {trise} 2n {2*tper})
Bfb7 fb7 0 V = max(v(fa), v(fc))
Vfb8 fb8 0 PULSE(0 {vdd} {tref+20p} {trise} {trise} {tper/2-trise} {tper})
Vfb9 fb9 0 PULSE(0 {vdd} {tref-20p} {trise} {trise} {tper/2-trise} {tper})
* release from reset: fb 1 ns late (10, 12) and 1 ns early (11, 13), rst falls with ref at 45 ns
Vfb10 fb10 0 PULSE(0 {vdd} {tref+1n} {trise} {trise} {tper/2-trise} {tper})
Vfb11 fb11 0 PULSE(0 {vdd} {tref-1n} {trise} {trise} {tper/2-trise} {tper})
Vrst rst 0 PULSE({vdd} 0 {trel} {trise} {trise} 1 2)

X1 vdd vss ref fb1 vss up1 upb1 dn1 dnb1 pe1 pfd
X2 vdd vss ref fb2 vss up2 upb2 dn2 dnb2 pe2 pfd
X3 vdd vss ref fb3 vss up3 upb3 dn3 dnb3 pe3 pfd
X4 vdd vss ref fb4 vss up4 upb4 dn4 dnb4 pe4 pfd
X5 vdd vss ref fb5 vss up5 upb5 dn5 dnb5 pe5 pfd
X6 vdd vss ref fb6 vss up6 upb6 dn6 dnb6 pe6 pfd
X7 vdd vss ref fb7 vss up7 upb7 dn7 dnb7 pe7 pfd
X8 vdd vss ref fb8 vss up8 upb8 dn8 dnb8 pe8 pfd
X9 vdd vss ref fb9 vss up9 upb9 dn9 dnb9 pe9 pfd
X10 vdd vss ref fb10 rst up10 upb10 dn10 dnb10 pe10 pfd
X11 vdd vss ref fb11 rst up11 upb11 dn11 dnb11 pe11 pfd
X12 vdd vss ref fb10 rst up12 upb12 dn12 dnb12 pe12 pfd
X13 vdd vss ref fb11 rst up13 upb13 dn13 dnb13 pe13 pfd
* the pump's steering gates on every output (cases 1-7 and 10-13), 10 fF of ctrl input on pe
Cu1 up1 0 60f
Cub1 upb1 0 60f
Cd1 dn1 0 120f
Cdb1 dnb1 0 120f
Cu2 up2 0 60f
Cub2 upb2 0 60f
Cd2 dn2 0 120f
Cdb2 dnb2 0 120f
Cu3 up3 0 60f
Cub3 upb3 0 60f
Cd3 dn3 0 120f
Cdb3 dnb3 0 120f
Cu4 up4 0 60f
Cub4 upb4 0 60f
Cd4 dn4 0 120f
Cdb4 dnb4 0 120f
Cu5 up5 0 60f
Cub5 upb5 0 60f
Cd5 dn5 0 120f
Cdb5 dnb5 0 120f
Cu6 up6 0 60f
Cub6 upb6 0 60f
Cd6 dn6 0 120f
Cdb6 dnb6 0 120f
Cu7 up7 0 60f
Cub7 upb7 0 60f
Cd7 dn7 0 120f
Cdb7 dnb7 0 120f
Cu10 up10 0 60f
Cub10 upb10 0 60f
Cd10 dn10 0 120f
Cdb10 dnb10 0 120f
Cu11 up11 0 60f
Cub11 upb11 0 60f
Cd11 dn11 0 120f
Cdb11 dnb11 0 120f
Cu12 up12 0 60f
Cub12 upb12 0 60f
Cd12 dn12 0 120f
Cdb12 dnb12 0 120f
Cu13 up13 0 60f
Cub13 upb13 0 60f
Cd13 dn13 0 120f
Cdb13 dnb13 0 120f
Cp1 pe1 0 10f
Cp2 pe2 0 10f
Cp3 pe3 0 10f
Cp4 pe4 0 10f
Cp5 pe5 0 10f
Cp6 pe6 0 10f
Cp7 pe7 0 10f
Cp8 pe8 0 10f
Cp9 pe9 0 10f
Cp10 pe10 0 10f
Cp11 pe11 0 10f
Cp12 pe12 0 10f
Cp13 pe13 0 10f
* cases 8 and 9 drive the pump itself, crossed as in pll (up -> cp dn), code 14, vctrl held at 0.9 V
Vvc vc 0 0.9
Ir8 ir8 0 20u
Ir9 ir9 0 20u
XC8 vdd vss dn8 dnb8 up8 upb8 vdd vss vdd vdd vdd vss ir8 vc cp
XC9 vdd vss dn9 dnb9 up9 upb9 vdd vss vdd vdd vdd vss ir9 vc cp

.option method=trap klu
* start every detector with both flip-flops clear (in the loop the history sets the state; a
* tristate detector left with dn set at power-up would read fb 0.3 ns late as 9.7 ns early)
.ic v(x1.qu)=0 v(x1.qd)=0 v(x2.qu)=0 v(x2.qd)=0 v(x3.qu)=0 v(x3.qd)=0
.ic v(x4.qu)=0 v(x4.qd)=0 v(x5.qu)=0 v(x5.qd)=0 v(x6.qu)=0 v(x6.qd)=0
.ic v(x7.qu)=0 v(x7.qd)=0 v(x8.qu)=0 v(x8.qd)=0 v(x9.qu)=0 v(x9.qd)=0
* cases 10-13 start with one flip-flop set, as the operating point may leave it; rst must win
.ic v(x10.qu)={vdd} v(x10.u_qb)=0 v(x11.qu)={vdd} v(x11.u_qb)=0
.ic v(x12.qd)={vdd} v(x12.d_qb)=0 v(x13.qd)={vdd} v(x13.d_qb)=0
.control
set num_threads=1
* steps of at most 50 ps (200 a ref cycle); the sources' edges are breakpoints
tran 2p 130n 0 50p
let vh = vecmax(v(vdd))/2
* pe states after the start-up (30 ns on)
meas tran pe1max MAX v(pe1) from=30n to=130n
meas tran pe2max MAX v(pe2) from=30n to=130n
meas tran pe3min MIN v(pe3) from=30n to=130n
meas tran pe4min MIN v(pe4) from=30n to=130n
let pe_lag_short = pe1max gt vh
let pe_lead_short = pe2max gt vh
let pe_lag_long = pe3min gt vh
let pe_lead_long = pe4min gt vh
* reset width: the in-phase up and dn pulses after 100 ns
meas tran wup TRIG v(up5) VAL=$&vh RISE=1 TD=100n TARG v(up5) VAL=$&vh FALL=1 TD=100n
meas tran wdn TRIG v(dn5) VAL=$&vh RISE=1 TD=100n TARG v(dn5) VAL=$&vh FALL=1 TD=100n
let reset_ps = wup*1e12
let reset_dn_ps = wdn*1e12
* gain near lock: (up - dn width at +20 ps) - (the same at -20 ps), over 40 ps (1 = ideal)
meas tran wu8 TRIG v(up8) VAL=$&vh RISE=1 TD=100n TARG v(up8) VAL=$&vh FALL=1 TD=100n
meas tran wd8 TRIG v(dn8) VAL=$&vh RISE=1 TD=100n TARG v(dn8) VAL=$&vh FALL=1 TD=100n
meas tran wu9 TRIG v(up9) VAL=$&vh RISE=1 TD=100n TARG v(up9) VAL=$&vh FALL=1 TD=100n
meas tran wd9 TRIG v(dn9) VAL=$&vh RISE=1 TD=100n TARG v(dn9) VAL=$&vh FALL=1 TD=100n
let pfd_gain = ((wu8 - wd8) - (wu9 - wd9)) / 40p
* alignment of the complementary pairs (fb lagging 3 ns: long up pulse, dn at reset width)
meas tran tu1 WHEN v(up3)=$&vh RISE=1 TD=100n
meas tran tub1 WHEN v(upb3)=$&vh FALL=1 TD=100n
meas tran tu2 WHEN v(up3)=$&vh FALL=1 TD=100n
meas tran tub2 WHEN v(upb3)=$&vh RISE=1 TD=100n
meas tran td1 WHEN v(dn4)=$&vh RISE=1 TD=100n
meas tran tdb1 WHEN v(dnb4)=$&vh FALL=1 TD=100n
meas tran td2 WHEN v(dn4)=$&vh FALL=1 TD=100n
meas tran tdb2 WHEN v(dnb4)=$&vh RISE=1 TD=100n
let sk = vector(4)
let sk[0] = abs(tu1 - tub1)
let sk[1] = abs(tu2 - tub2)
let sk[2] = abs(td1 - tdb1)
let sk[3] = abs(td2 - tdb2)
let skew_ps = vecmax(sk)*1e12
* stalled divider: the first missing fb edge is at 80 ns
meas tran pe6pre MAX v(pe6) from=30n to=77n
meas tran pe6post MIN v(pe6) from=100n to=130n
let pe_stall = (pe6pre lt vh) * (pe6post gt vh)
let hit = (time gt 80n) * (v(pe6) gt vh)
let pe_stall_ns = (vecmin(hit*time + (1-hit)*1) - 80n)*1e9
* sampling window: every crossing of pe in cases 1-7 after 30 ns, its phase after the
* rising ref edge (at 10 ns + k 10 ns), and its distance to the forbidden [-1 ns, +2 ns]
let n = length(time)
let t = time[1,n-1]
let ph = t - 10n - 10n*floor((t - 10n)/10n)
let dist = (ph - 2n) * (ph lt 5.5n) + (9n - ph) * (ph ge 5.5n)
let late = t gt 30n
let margin = 1
foreach k 1 2 3 4 5 6 7
  let p = v(pe$k) gt vh
  let c = abs(p[1,n-1] - p[0,n-2]) * late
  let m = vecmin(c*dist + (1-c)*1)
  let edges$k = mean(c)*length(c)
  if m lt margin
    let margin = m
  end
end
let pe_window_ok = margin gt 0
* case 7: one change at each of the 10 falling ref edges from 35 to 125 ns
let pe_alt_ok = abs(edges7 - 10) lt 0.5
let pe_margin_ns = margin*1e9
* release from reset: the first up and dn pulses after 45 ns against the phase error (fb late
* is ref leading, so up carries it) plus the in-phase width of the same output
let ph10 = 1n
let ph11 = -1n
let ph12 = 1n
let ph13 = -1n
let rel_err = 0
let rel_hold = 0
let rel_pe = 0
foreach k 10 11 12 13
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
