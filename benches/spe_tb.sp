LAZOR spe_tb: static phase error of the detector, pump and filter at zero net pump charge
.include $ROOT/netlist/pll.spice
.include $ROOT/benches/refbuf.spice

.param toff=30p
.param fref=100e6 sharp=44 vlock=0.9
Vdd vdd 0 {vdd}

* bias: iref_cp feeds the pump, the other outputs are held near their loads' diode voltage
Vpd pd 0 0
xbias vdd 0 pd iref ibv ibb ibd bias
Vbv ibv 0 1.0
Vbb ibb 0 1.0
Vbd ibd 0 1.0

* ref and fdiv through the reference's input buffer, fdiv toff late
Bref refs 0 v = {vdd/2}*(1 + tanh(sharp*sin(2*pi*fref*time)))
Bfb fdivs 0 v = {vdd/2}*(1 + tanh(sharp*sin(2*pi*fref*(time - toff))))
xrb vdd 0 refs ref refbuf
xfb vdd 0 fdivs fdiv refbuf

* detector held clear, released on the falling ref edge before the first compared edge (R9)
Bprst prsts 0 v = {vdd/2}*(1 - tanh((time - 5.1n)/30p))

* pump code 14 (448 uA)
Ven en 0 {vdd}
Vc5 icp5 0 0
Vc4 icp4 0 0
Vc3 icp3 0 {vdd}
Vc2 icp2 0 {vdd}
Vc1 icp1 0 {vdd}
Vc0 icp0 0 0
xdp vdd 0 ref fdiv prst en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump
Cpe pe 0 10f                 ; ctrl's synchroniser input

* Instances added after xdp keep its devices' mismatch draws, so the samples stay the same.
xrst vdd 0 prsts prst refbuf

* the vctrl node as in the loop
Cport vctrl 0 0.8p           ; oscillator's vctrl port (0.79 pF at tt in the loop bench)
Vlock c1top 0 {vlock}        ; C1 does not move in lock, so the charge into this source is its drift
.ic v(vctrl)={vlock}

* trtol 1: with the default 7 and 50 ps steps a cycle's charge read 3.3 fC, against 7.05 fC at 5 ps
.option method=trap trtol=1 reltol=1e-4 klu
.control
set num_threads=1

* first estimate from one early cycle at reltol 1e-3, 0.08 fC a ps
option reltol=1e-3
tran 2p 26n 0 100p
meas tran qe INTEG i(Vlock) from=15.5n to=25.5n
let next = 30e-12 + qe/8e-5
let qe = qe*1e15
echo "spe_first_q_fc = $&qe"
set next = "$&next"
option reltol=1e-4

* Each run reads the charge into Vlock over the ref edges at 30 and 40 ns, and fdiv behind ref at
* the 40 ns edge at the detector's pins. The second run goes a Newton step at 0.128 fC a ps past
* the first, a quarter further and 0.3 ps on, so the two bracket the zero. A third runs only when
* they do not, at their secant's zero and 1 ps plus a quarter of the step beyond it.
set qa = 0
set qb = 0
set offa = 0
set offb = 0
set runs = 0
foreach k 1 2 3
  if $k lt 3 or $qa * $qb gt 0
    alterparam toff=$next
    reset
    tran 2p 46n 0 100p
    let vh = vecmax(v(vdd))/2
    meas tran qc INTEG i(Vlock) from=25.5n to=45.5n
    meas tran tr WHEN v(ref)=$&vh RISE=1 TD=35n
    meas tran tf WHEN v(fdiv)=$&vh RISE=1 TD=35n
    let dt = (tf - tr)*1e12
    let q = qc/2*1e15
    echo "spe_dt{$k}_ps = $&dt"
    echo "spe_q{$k}_fc = $&q"
    set runs = $k
    set offa = "$offb"
    set qa = "$qb"
    set offb = "$next"
    set qb = "$&q"
    if $k eq 1
      let step = 1.25*q/0.128*1e-12
      let next = $offb + step + (2*(step ge 0) - 1)*0.3e-12
    else
      let slope = (($qb) - ($qa))/(($offb) - ($offa))
      let zero = $offb - ($qb)/slope
      let step = zero - $offb
      let next = zero + (2*(step ge 0) - 1)*(1e-12 + 0.25*abs(step))
    end
    set next = "$&next"
  end
end
echo "spe_runs = $runs"

* idle offset of the pump's dummy branch from vctrl in the last run, which sets most of the
* spread over samples
meas tran vdmy AVG v(xdp.xcp.dmy) from=42n to=45.5n
meas tran vout AVG v(vctrl) from=42n to=45.5n
let dmy = (vdmy - vout)*1e3
echo "spe_dummy_mv = $&dmy"
.endc
.end
