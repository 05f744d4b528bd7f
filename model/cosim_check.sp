LAZOR ctrl co-simulated through d_cosim: a cold start on a fixed /2 clock must end in cal_err
* Run from the project's root after `make cosim`: ngspice -b model/cosim_check.sp
* Every count of a fixed clk2 is the same, so the search walks to one end of the bank and finds no
* pair around the target. At 1.0 GHz (10 counts a cycle against 12 at N = 24) it ends on band 0,
* at 1.4 GHz on band 31. tests/test_cosim.py runs a copy at each with its own library.
* Prints the output events (eprint), cal_err_cycle (rising ref edges from the CTRL write to
* cal_err) and band_end.

.param fref   = 100e6      ; Hz
.param f2     = 1.0e9      ; Hz, the /2 clock
.param vdd    = 1.8        ; V
.param trst   = 12e-9      ; s, rst_n released, between the first two rising ref edges
.param twrite = 45e-9      ; s, the rising ref edge that takes the CTRL write
.param tstop  = 7e-6       ; s

* ---- clocks: d_osc schedules its edges at their exact times. ref_clk rises at 5 ns + k 10 ns;
* clk2 rises a quarter of its period after t = 0, so no clk2 edge meets a ref edge ----
Vcn cn 0 0
Aref cn d_ref osc_ref
.model osc_ref d_osc(cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
Aclk2 cn d_clk2 osc_clk2
.model osc_clk2 d_osc(cntl_array=[-1 1] freq_array=[{f2} {f2}] duty_cycle=0.5 init_phase=90
+ rise_delay=1e-12 fall_delay=1e-12)

* ---- reset, and CTRL = 0x19 (enable, ld_en, auto_recal) written on the edge at twrite ----
Vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
Vwe reg_we 0 pwl(0 0 {twrite-5n} 0 {twrite-5n+100p} {vdd} {twrite+5n} {vdd} {twrite+5n+100p} 0)
Vhigh high 0 {vdd}
Vlow low 0 0
Ain [rst_n reg_we low low low low low low high high low low high low low low]
+ [d_rst_n d_we d_a2 d_a1 d_a0 d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_pe d_vlo d_vhi]
+ adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10e-12 fall_delay=10e-12)

* ---- ctrl and its fcnt: each vector's nodes MSB first (model/ctrl_cosim.sv) ----
Actrl [d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a2 d_a1 d_a0 d_we d_clk2 d_vhi d_vlo d_pe
+ d_rst_n d_ref]
+ [d_fcnt_en d_cal_err d_cal_done d_lock d_pd d_div_rstb d_pfd_rst d_cp_en d_p2 d_p1 d_p0 d_tap1
+ d_tap0 d_tap_en d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0]
+ ctrl_cosim
.model ctrl_cosim d_cosim(simulation="build/model/ctrl_cosim.so" delay=100e-12)

Aout [d_fcnt_en d_cal_err d_cal_done d_lock d_pd d_div_rstb d_pfd_rst d_cp_en d_p2 d_p1 d_p0 d_tap1
+ d_tap0 d_tap_en d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0]
+ [fcnt_en cal_err cal_done lock pd div_rstb pfd_rst cp_en p2 p1 p0 tap1 tap0 tap_en icp5 icp4 icp3
+ icp2 icp1 icp0 band4 band3 band2 band1 band0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)

.csparam fref = {fref}
.csparam vdd = {vdd}
.csparam twrite = {twrite}
.csparam tstop = {tstop}

.control
set num_threads=1
tran 1n $&tstop
eprint d_fcnt_en d_cal_err d_cal_done d_lock d_pd d_div_rstb d_pfd_rst d_cp_en d_p2 d_p1 d_p0
+ d_tap1 d_tap0 d_tap_en d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0
let half = vdd / 2
meas tran t_cal_err when v(cal_err)=half rise=1
let cal_err_cycle = (t_cal_err - twrite) * fref
let nend = length(time) - 1
let band_end = 16 * (v(band4)[nend] gt half) + 8 * (v(band3)[nend] gt half)
+ + 4 * (v(band2)[nend] gt half) + 2 * (v(band1)[nend] gt half) + (v(band0)[nend] gt half)
echo "cal_err_cycle = $&cal_err_cycle"
echo "band_end = $&band_end"
.endc
.end
