# Model: the detector saw the phase error in bins of the time grid

- What failed: at ff_cold the 102.5 MHz cold start read f_err_ppm = 16.5 over its last microsecond; the phase error at the detector sat at -10.54 ps or +3.00 ps for a microsecond at a time while vctrl wandered by 15 mV.
- Run: the model bench at ff_cold (signoff sim, clone of 09e3dbe), fdiv and ref events of run_102.5.
- Cause: model/vco.va bounded the time step only within 50 ps of an fdiv edge, and with steps up to 0.5 ns the simulator often stepped over that window, so the bridge read fdiv at the next time point, which sat on the grid set by the reference's and the detector's events. The detector then had a dead band of about 14 ps and the loop a limit cycle. The fix first also broke the /2 clock's bound, because a later $bound_step replaces an earlier one.
- Fix: no step passes a rising fdiv edge by more than 0.1 ps, and vco.va makes one $bound_step call with the least of its bounds.
- Run that shows the fix: the tt cold start with the drift (scratch, the model bench's deck): the phase error falls smoothly from 382 ps to 0.00 ps and f_err_ppm is 0.0000; every corner in the CI run recorded in the README.
