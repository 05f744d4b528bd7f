LAZOR static phase error bench: the offset of fdiv behind ref at which the pump's net charge a cycle is zero
* detpump is the loop's own detector, crossing, pump and filter, so the bench sees what pll wires.
* c1top is held at the lock voltage, since C1 (about 20 pF) does not move in lock and the charge into
* this source a cycle is what would move it. The offset is read at the detector's pins, so the two
* refbufs' mismatch and loads do not count.
.include $ROOT/netlist/pll.spice
.include $ROOT/benches/refbuf.spice

.param toff=10p
.param fref=100e6 sharp=44 vlock=0.9
Vdd vdd 0 {vdd}

* bias: iref_cp feeds the pump, the other outputs are held near their loads' diode voltage
Vpd pd 0 0
xbias vdd 0 pd iref ibv ibb ibd bias
Vbv ibv 0 1.0
Vbb ibb 0 1.0
Vbd ibd 0 1.0

* ref and fdiv: smooth clocks through the reference's input buffer, fdiv toff late
Bref refs 0 v = {vdd/2}*(1 + tanh(sharp*sin(2*pi*fref*time)))
Bfb fdivs 0 v = {vdd/2}*(1 + tanh(sharp*sin(2*pi*fref*(time - toff))))
xrb vdd 0 refs ref refbuf
xfb vdd 0 fdivs fdiv refbuf

* detector held clear, released on the falling ref edge before the first compared edge (R9)
Bprst prst 0 v = {vdd/2}*(1 - tanh((time - 5.1n)/30p))

* pump code 14 (224 uA)
Ven en 0 {vdd}
Vc4 icp4 0 0
Vc3 icp3 0 {vdd}
Vc2 icp2 0 {vdd}
Vc1 icp1 0 {vdd}
Vc0 icp0 0 0
xdp vdd 0 ref fdiv prst en icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump

* the vctrl node as in the loop
Cport vctrl 0 0.8p           ; oscillator's vctrl port (0.79 pF at tt in the loop bench)
Vlock c1top 0 {vlock}
.ic v(vctrl)={vlock}

* trtol 1: with the default 7 and 50 ps steps a cycle's charge read 3.3 fC, against 7.05 fC at 5 ps
.option method=trap trtol=1 reltol=1e-4
.control
set num_threads=1

* Each run reads the charge into Vlock over the ref edges at 30 and 40 ns, and fdiv behind ref at
* the 40 ns edge. vctrl's RC (about 22 ns) is still settling then, which scales every run's charge
* by the same fraction and leaves its zero in place (28 settled cycles moved it by under 0.1 ps at tt).
* Runs 1 and 2 are at toff = 10 and 50 ps. Each later run goes to the zero of the line through the
* last two plus 1 ps and a quarter of the step, because the charge bends where the longer pulse
* moves from one side of the pump to the other; the overshoot keeps the zero bracketed.
set offb = 0
set qb = 0
set off = 10e-12
foreach k 1 2 3 4 5
  if $k gt 1
    alterparam toff=$off
    reset
  end
  tran 2p 46n 0 100p
  let vh = vecmax(v(vdd))/2
  meas tran qc INTEG i(Vlock) from=25.5n to=45.5n
  meas tran tr WHEN v(ref)=$&vh RISE=1 TD=35n
  meas tran tf WHEN v(fdiv)=$&vh RISE=1 TD=35n
  let dt = (tf - tr)*1e12
  let q = qc/2*1e15
  echo "spe_dt{$k}_ps = $&dt"
  echo "spe_q{$k}_fc = $&q"
  set offa = "$offb"
  set qa = "$qb"
  set offb = "$off"
  set qb = "$&q"
  if $k eq 1
    set off = 50e-12
  else
    let slope = (($qb) - ($qa))/(($offb) - ($offa))
    let zero = $offb - ($qb)/slope
    let step = zero - $offb
    let next = zero + (2*(step ge 0) - 1)*(1e-12 + 0.25*abs(step))
    set off = "$&next"
  end
end

* idle offset of the pump's dummy branch from vctrl in the last run, which sets most of the
* spread over samples
meas tran vdmy AVG v(xdp.xcp.dmy) from=42n to=45.5n
meas tran vout AVG v(vctrl) from=42n to=45.5n
let dmy = (vdmy - vout)*1e3
echo "spe_dummy_mv = $&dmy"
.endc
.end
