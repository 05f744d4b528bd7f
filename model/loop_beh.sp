LAZOR behavioural loop: ideal detector, crossed ideal pump, RC filter, Verilog-A oscillator and divider
* Run from the project's root: ngspice -b model/loop_beh.sp, after
*   openvaf model/vcodiv.va -o build/model/vcodiv.osdi
* model/beh.py writes a copy with other .param values (it documents each) and runs it.
* The start is the sequencer's release: the divider is held at its full count until trel (a rising
* ref edge) and the detector until the falling ref edge after it. At tswitch, in the low half of a
* reference cycle, the reference's edges move dstep earlier: a phase step.
* Prints vctrl_end, c1top_end, t_end_us and writes the edges of ref and fdiv (ref_events.txt,
* fdiv_events.txt: eprint listings).

* ---- parameters ----
.param fref   = 100e6      ; Hz, reference
.param n      = 24         ; divide ratio
.param icp    = 224e-6     ; A, pump current (the loop bench gives the measured one)
.param r      = 24e3       ; ohm, filter R
.param c1     = 20e-12     ; F, filter C1
.param c2     = 0.1e-12    ; F, the vctrl node less the oscillator's port
.param f0     = 2.39e9     ; Hz, oscillator at v0
.param kvco   = -48e6      ; Hz/V, negative (R2)
.param v0     = 0.9        ; V
.param k2     = 0          ; Hz/V^2
.param cin    = 0.76e-12   ; F, the oscillator's vctrl port
.param r3     = 0          ; ohm, the tank's resistor in series with that port (0: none)
.param vdd    = 1.8        ; V
.param tdiv   = 0.5e-9     ; s, oscillator edge to fdiv edge
.param tfirst = 0          ; s, release to the first fdiv edge (0: n/f0 + tdiv)
.param trst   = 340e-12    ; s, the detector's reset path
.param t0     = 3e-9       ; s, first rising ref edge (2 ... 12 ns, see d_osc below)
.param trel   = 33e-9      ; s, div_rstb released (a rising ref edge)
.param tswitch = 1         ; s, the phase step (past tstop: none)
.param dstep  = 0          ; s, ref edges earlier by this after tswitch
.param vctrl0 = 0.9        ; V, .ic of vctrl
.param c1top0 = 0.9        ; V, .ic of c1top
.param tstop  = 2e-6       ; s
.param tmax   = 50e-12     ; s, largest time step

* ---- reference: ideal digital clocks. d_osc schedules its edges at their exact times; it rises
* where its phase passes 180 deg, so init_phase puts the first rising edge at t0 (it starts high
* if that edge is within about 1.5 ns of t = 0). ref2 leads ref1 by dstep; sel hands ref from one
* to the other at tswitch, while both are low ----
Vcn cn 0 0
Aref1 cn ref1 osc_ref1
.model osc_ref1 d_osc(cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={180-360*t0*fref} rise_delay=1e-12 fall_delay=1e-12)
Aref2 cn ref2 osc_ref2
.model osc_ref2 d_osc(cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={180-360*(t0-dstep)*fref} rise_delay=1e-12 fall_delay=1e-12)
Vsel vsel 0 pwl(0 0 {tswitch} 0 {tswitch+10p} {vdd})
Vprst vprst 0 pwl(0 {vdd} {trel+0.5/fref} {vdd} {trel+0.5/fref+10p} 0)
Actl [vsel vprst] [sel prst] adc_ctl
.model adc_ctl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Ainv sel selb inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-12)
Aa1 [ref1 selb] r1s and1
Aa2 [ref2 sel] r2s and1
.model and1 d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-12)
Aor [r1s r2s] ref or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-12)

* ---- tristate detector: two D flip-flops on 1, reset by their AND through trst or by pfd_rst ----
Aone one pull1
.model pull1 d_pullup(load=1e-12)
Aup one ref  null rst up upb dff
Adn one fdiv null rst dn dnb dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12)
Aand [up dn] both and_rst
.model and_rst d_and(rise_delay={trst} fall_delay=20e-12 input_load=1e-12)
Arst [both prst] rst or1

* ---- pump, the detector crossed into it (R2): up (ref leads) discharges vctrl, so f rises ----
Adac [up dn] [upa dna] dac_cp
.model dac_cp dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-12 t_rise=10e-12
+ t_fall=10e-12)
Gcp vctrl 0 upa dna {icp}

* ---- filter ----
Rf  vctrl c1top {r}
Cf1 c1top 0 {c1}
Cf2 vctrl 0 {c2}

* ---- oscillator and divider (model/vcodiv.va) behind the tank's port resistor, held until trel ----
.if (r3 > 0)
R3 vctrl vvar {r3}
.else
V3 vctrl vvar 0
.endif
Vrstb rstb 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Nvd vvar rstb fdiva 0 vcodiv_m
.model vcodiv_m lazor_vcodiv f0={f0} kvco={kvco} v0={v0} k2={k2} cin={cin} vdd={vdd} n={n}
+ tdiv={tdiv} tfirst={tfirst}
Afd [fdiva] [fdiv] adc_fd
.model adc_fd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

.ic v(vctrl)={vctrl0} v(c1top)={c1top0}
.options method=trap
.csparam tmax = {tmax}
.csparam tstop = {tstop}

.control
pre_osdi build/model/vcodiv.osdi
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
set filetype=binary
write loop_beh.raw v(vctrl) v(c1top)
eprint ref > ref_events.txt
eprint fdiv > fdiv_events.txt
let t_end_us = vecmax(time) * 1e6
let nend = length(time) - 1
let vctrl_end = v(vctrl)[nend]
let c1top_end = v(c1top)[nend]
echo "vctrl_end = $&vctrl_end"
echo "c1top_end = $&c1top_end"
echo "t_end_us = $&t_end_us"
.endc
.end
