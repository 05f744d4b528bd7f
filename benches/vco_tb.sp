* vco_tb: the oscillator (vco_core, tank_caps, coil) at its hardest start: band 31 (every bank
* unit in, lowest frequency, lowest tank resistance) with vctrl at 1.35 V (the top of the usable
* range, largest varactor capacitance).
* ibias: ideal 100 uA sink (the bias cell's ibias_vco); 20 fF on each tank node stands in for the
* cml_buf input. One supply source for the oscillator, so its power is read alone.
* Small signal: a differential AC current into the tank gives the admittance of the whole
* oscillator; a second tank (tank_caps and coil alone, same band and vctrl) gives the tank's own.
* At f0, where the oscillator's susceptance is zero, startup_margin = -G_core/G_tank: the loop
* gain at start (G_core = G_total - G_tank, negative when the pair regenerates).
* Transient: from rest with a 10 fC differential kick; startup_ns = time to 90 % of the final
* amplitude, amp_v = final differential peak, f_ghz over 20 cycles, p_mw from the supply.
* Prints: startup_margin f0_ac_ghz f_ghz amp_v p_mw startup_ns.

.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/vco.spice

.param vc=1.35

Vvco vdd 0 {vdd}
Vb4 band4 0 {vdd}
Vb3 band3 0 {vdd}
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Vc vctrl 0 {vc}
Vpd pd 0 0
Ib ibias 0 100u
Xvco vdd 0 outp outn vctrl band4 band3 band2 band1 band0 ibias pd vco
Clp outp 0 20f
Cln outn 0 20f
* small-signal drive of the oscillator (zero in the transient) and the 10 fC kick (zero in AC)
Iac outn outp dc 0 ac 1 pulse(0 100u 0.1n 10p 10p 90p 1)

* the tank alone: tank_caps and the coil, its ends held at 0 V DC through the centre tap
Xtk tp tn vctrl band4 band3 band2 band1 band0 vbt vdd 0 tank_caps
Xck tp tn ctk coil
Rck ctk 0 1e9
Clpt tp 0 20f
Clnt tn 0 20f
Iact tn tp dc 0 ac 1

.option method=trap
.control
set num_threads=1
* ---- small signal at the operating point (the pair balanced, not oscillating) ----
ac lin 4001 1.5e9 3.5e9
let yt = 1/(v(outp) - v(outn))
let yk = 1/(v(tp) - v(tn))
let bt = imag(yt)
let gt = real(yt)
let gk = real(yk)
meas ac f0 WHEN bt=0 CROSS=1
meas ac gtot FIND gt AT=$&f0
meas ac gtank FIND gk AT=$&f0
let startup_margin = -(gtot - gtank)/gtank
let f0_ac_ghz = f0/1e9
echo "startup_margin = $&startup_margin"
echo "f0_ac_ghz = $&f0_ac_ghz"
* ---- transient from rest ----
tran 7p 40n 0 7p
let vd = v(outp) - v(outn)
meas tran amp MAX vd FROM=35n TO=40n
let a90 = 0.9*amp
meas tran tst WHEN vd=$&a90 CROSS=1
meas tran ta WHEN vd=0 RISE=1 TD=25n
meas tran tb WHEN vd=0 RISE=21 TD=25n
meas tran ivco AVG i(vvco) FROM=30n TO=40n
meas tran vsup FIND v(vdd) AT=30n
let f_ghz = 20/(tb - ta)/1e9
let amp_v = amp
let p_mw = -ivco*vsup*1e3
let startup_ns = tst*1e9
echo "f_ghz = $&f_ghz"
echo "amp_v = $&amp_v"
echo "p_mw = $&p_mw"
echo "startup_ns = $&startup_ns"
.endc
.end
