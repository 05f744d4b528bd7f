LAZOR behavioural loop: ideal PFD, crossed ideal pump, RC filter, Verilog-A VCO, ideal divider
* Run from the project's root: ngspice -b model/loop_beh.sp, after
*   openvaf model/vco.va -o build/model/vco.osdi
* model/beh.py writes a copy with other .param values (it documents each) and runs it.
* Prints t_settle_us, f_err_ppm, f_out_ghz, vctrl_final, t_end_us.

* ---- parameters ----
.param fref   = 100e6      ; Hz, reference
.param n      = 24         ; divide ratio
.param icp    = 224e-6     ; A, pump current: code 14 of 16 uA
.param r      = 30e3       ; ohm, filter R: zero at f_c/5
.param c1     = 13e-12     ; F, filter C1
.param c2     = 0.23e-12   ; F, filter C2 alone; the vctrl node is c2 + cin = 0.53 pF
.param f0     = 2.39e9     ; Hz, VCO at v0: 10 MHz below the target
.param kvco   = -48e6      ; Hz/V, negative (R2)
.param v0     = 0.9        ; V
.param k2     = 0          ; Hz/V^2
.param cin    = 0.3e-12    ; F, varactor control port on vctrl
.param vdd    = 1.8        ; V, VCO output swing
.param tdiv   = 1e-9       ; s, divider delay
.param trst   = 200e-12    ; s, PFD reset path
.param tdref  = {tdiv + (n - floor(n/2) - 1)/f0 + 1.1e-12}  ; s, first ref edge, on the first fdiv
* edge (1.1 ps: the VCO bridge's 1 ps and the VCO's step 0.1 ps past its edge)
.param vctrl0 = 0.9        ; V, .ic of vctrl
.param c1top0 = 0.9        ; V, .ic of c1top
.param tstop  = 2e-6       ; s
.param settle_ppm = 100    ; the settling bound, ppm of n*fref
.param tstep  = {1/(50*n*fref)}   ; 50 steps a VCO cycle at the target

* ---- reference: an ideal digital clock. d_osc schedules its edges at their exact times; a
* pulse through adc_bridge would be read at the next time point (the note "Behavioural loop:
* divider and reference edges read one time step late").
* d_osc rises where its phase passes 180 deg: init_phase puts the first rising edge at tdref
* (d_osc starts high if that edge is within about 1.5 ns of t = 0: keep tdref in 2 ... 12 ns) ----
Vcn cn 0 0
Aref cn ref osc_ref
.model osc_ref d_osc(cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={180-360*tdref*fref} rise_delay=1e-12 fall_delay=1e-12)

* ---- tristate PFD: two D flip-flops on 1, both reset by their AND through trst ----
Aone one pull1
.model pull1 d_pullup(load=1e-12)
Aup one ref  null rst up upb dff
Adn one fdiv null rst dn dnb dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12)
Arst [up dn] rst and_rst
.model and_rst d_and(rise_delay={trst} fall_delay=20e-12 input_load=1e-12)

* ---- pump, the detector crossed into it (R2): up (ref leads) discharges vctrl, so f rises ----
Adac [up dn] [upa dna] dac_cp
.model dac_cp dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-12 t_rise=10e-12
+ t_fall=10e-12)
Gcp vctrl 0 upa dna {icp}   ; icp (V(upa) - V(dna)) drawn out of vctrl

* ---- filter ----
Rf  vctrl c1top {r}
Cf1 c1top 0 {c1}
Cf2 vctrl 0 {c2}

* ---- oscillator (model/vco.va); its steps end 0.1 ps past each rising edge of outp ----
Nvco vctrl outp outn 0 vco_m
.model vco_m lazor_vco f0={f0} kvco={kvco} v0={v0} k2={k2} cin={cin} vdd={vdd}

* ---- divider: ideal /n on outp's rising edges, delay tdiv. It starts low, one count past its
* high half: its first rising edge comes n - floor(n/2) - 1 VCO cycles after t = 0 ----
Avco [outp] [vcod] adc_vco
.model adc_vco adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Adiv vcod fdiv fdiv_n
.model fdiv_n d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count={floor(n/2)+1} rise_delay={tdiv}
+ fall_delay={tdiv})

.ic v(vctrl)={vctrl0} v(c1top)={c1top0}
.options method=trap
* values the .control block reads
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam ftgt = {n*fref}
.csparam kvco_c = {kvco}
.csparam k2_c = {k2}
.csparam v0_c = {v0}
.csparam settle_ppm_c = {settle_ppm}

.control
pre_osdi build/model/vco.osdi
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
* vctrl for the lock plot (doc/plots/plot_lock.py)
set filetype=binary
write loop_beh.raw v(vctrl)
let t_end_us = vecmax(time) * 1e6
* vctrl_final: the mean over the last 0.25 us
let tfin = tstop - 0.25e-6
meas tran vfin avg v(vctrl) from=$&tfin to=$&tstop
let vctrl_final = vfin
* t_settle: the last time |vctrl - vctrl_final| is above settle_ppm of the target through the
* local |K_vco| at vctrl_final
let kloc = abs(kvco_c + 2 * k2_c * (vfin - v0_c))
let bound = settle_ppm_c * 1e-6 * ftgt / kloc
let outside = abs(v(vctrl) - vfin) gt bound
let t_settle_us = vecmax(time * outside) * 1e6
* f_err: the VCO's cycles (its phase node over 2 pi: a continuous count of outp's cycles) from
* the last time point before the last 0.5 us to the end, over the exact time between them
let tdw = tstop - 0.5e-6
let early = time le tdw
let cyc = nvco#phi / (2 * pi)
let ta = vecmax(time * early)
let ca = vecmax(cyc * early)
let tb = vecmax(time)
let cb = vecmax(cyc)
let f_out_ghz = (cb - ca) / (tb - ta) / 1e9
let f_err_ppm = ((cb - ca) / (tb - ta) / ftgt - 1) * 1e6
echo "t_settle_us = $&t_settle_us"
echo "f_err_ppm = $&f_err_ppm"
echo "f_out_ghz = $&f_out_ghz"
echo "vctrl_final = $&vctrl_final"
echo "t_end_us = $&t_end_us"
.endc
.end
