* vco_tb: start-up margin, frequency and power of the oscillator at its hardest start
* band 31 and vctrl 1.35 V: every bank unit in, largest varactor capacitance, lowest tank resistance

.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/vco.spice

.param vc=1.35

Vvco vdd 0 {vdd}
Vbias vddi 0 {vdd}
Vbuf vddb 0 {vdd}
Vb4 band4 0 {vdd}
Vb3 band3 0 {vdd}
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Vc vctrl 0 {vc}
Vpd pd 0 0
* the bias cell's outputs into the core and cml_buf, its others sunk from its supply; cml_buf
* into clk_drv and the converter's load, as in the PLL
Xbias vddi 0 pd vddi ibias ibb vddi bias
Xvco vdd 0 outp outn vctrl band4 band3 band2 band1 band0 ibias pd vco
Xbuf vddb 0 outp outn ibb bp bn cml_buf
Xdrv vddb 0 bp bn clk_p clk_n div_clk clk_drv
Cdp clk_p 0 0.5p
Cdn clk_n 0 0.5p
Cdd div_clk 0 10f
* small-signal drive of the oscillator (zero in the transient) and the 10 fC kick (zero in AC)
Iac outn outp dc 0 ac 1 pulse(0 100u 0.1n 10p 10p 90p 1)

* the tank alone: tank_caps and the coil, its ends held at 0 V DC through the centre tap, with
* the same cml_buf load (its inputs are AC-coupled)
Xtk tp tn vctrl band4 band3 band2 band1 band0 vbt vdd 0 tank_caps
Xck tp tn ctk coil
Rck ctk 0 1e9
Xbiast vddi 0 pd vddi vddi ibt vddi bias
Xbuft vddb 0 tp tn ibt btp btn cml_buf
Xdrvt vddb 0 btp btn ctp ctn cdt clk_drv
Ctp ctp 0 0.5p
Ctn ctn 0 0.5p
Ctd cdt 0 10f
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
* loop gain at start: the core's conductance over the tank's at f0, where the susceptance is zero
let startup_margin = -(gtot - gtank)/gtank
let f0_ac_ghz = f0/1e9
echo "startup_margin = $&startup_margin"
echo "f0_ac_ghz = $&f0_ac_ghz"
* ---- transient from rest: the 10 fC kick, 90 % of the final amplitude, 20 cycles ----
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
