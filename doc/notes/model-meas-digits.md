# Behavioural loop: f_err quantised by the digits of .meas

- What failed: f_err_ppm took only a few values (0.70, 4.92, 7.02, -14.05 ppm ...), multiples of 0.70 ppm, whatever the run.
- Run: `ngspice -b model/loop_beh.sp`, first-cut values, f_err from two `meas tran ... when v(outp)=0.9 rise=k td=1.5u` crossings 1139 VCO cycles apart.
- Cause: a .meas result vector keeps 7 significant digits (`print` of it with numdgt=15 shows 1.002551000000000e-07), so each crossing time near 1.5-2 us carries up to 1 ps of rounding, up to 2 ppm of a 0.47 us window; the values seen fell on a 0.70 ppm grid.
- Fix: f_err from the VCO's own phase node (its cycles, continuous) at the last time point before the window and at the end, taken with vecmax on the full-precision vectors; settling time the same way (vecmax of time where vctrl is outside the bound).
- Run that shows the fix: the same deck prints f_err_ppm = 5.66608 at 2 us (0.0050 at 4 us), off any 0.70 ppm grid; outp's rising crossings interpolated from the waveform over the same window give 5.671 ppm.
