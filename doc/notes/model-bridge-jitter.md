# Behavioural loop: divider and reference edges read one time step late

- What failed: the phase error at the detector jumped by up to 7.5 ps from one reference cycle to the next in lock (2.3 ps rms), and f_err_ppm over the last 0.5 us read -12 or +15 ppm depending on the start, where the loop had settled to a few ppm.
- Run: `ngspice -b model/loop_beh.sp`, first-cut values (I_cp 224 uA, K_vco -48 MHz/V, f0 2.39 GHz, N 24), 2 us and 4 us, the ref and fdiv events printed with eprint.
- Cause: an XSPICE adc_bridge reads a crossing at the first time point past it; at 50 steps a cycle that is up to 8.3 ps late for each VCO edge, and the reference pulse through its bridge was read anywhere on its ramp (0.8 ps spread even with a 0.1 ps ramp, as close breakpoints are merged).
- Fix: the VCO bounds the step so that it ends 0.1 ps past each rising edge ($bound_step, a bound on the next step, not an event), and the reference is an XSPICE d_osc, whose edges are scheduled at their exact times.
- Run that shows the fix: the same deck now reads every VCO edge 1.10 ps late, 0.007 ps rms (0.997-1.108 ps over 9594 edges in 4 us); cycle-to-cycle phase-error steps are 0.03 ps rms (0.15 ps max) from 1.5 to 2 us; over 4 us the phase error settles to 0.01 ps and f_err_ppm to 0.005.
