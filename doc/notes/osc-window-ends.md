# osc bench: K_vco at the ends of the 0.6-1.2 V window was misread, and the first two-ramp run stopped

- What failed: with the window moved to 0.6-1.2 V, kvco_bNN_v0p6 and v1p2 came from the wide end fits, K read on a ramp ending near 0.6 V was 2 to 3 MHz/V (4 to 6 %) above K read on a ramp starting there, and the first run with an up and a down ramp on every band stopped at 2.106 us with "timestep too small" on band4's source.
- Run that showed it: osc at tt, ss_hot and ff_cold with the four-group tank (attempts 1 and 2 in the note "vco: K_vco is not flat within +-10 % over 0.6-1.2 V"). At ff_cold, bands 19 and 21 (ramped down) against 18 and 20 (ramped up) and against a scratch deck that holds vctrl at 50 mV steps on bands 19 to 21.
- Cause: VLO and VHI became two of the K points, so the +-0.25 V fits kept for the end correction overwrote them. The four gate groups lag by different amounts on a ramp (the vss group about 20 mV, the tapped groups about 30 mV at ff_cold), and fixed weights can't follow their shares of K, which change along the window. In the two-ramp schedule, band4's edge fell on the corner where vctrl came back to 0.6 V.
- Fix: the end fits have their own table. Every band is ramped up and then down, and f and K are the mean of the two ramps, so the part of the error that changes sign with the direction cancels. vctrl rests 2 ns at 0.6 V before a band bit toggles.
- Run that shows the fix: osc at tt, ss_hot and ff_cold (attempt 3) ran to the end, and K changes smoothly from band to band. At ff_cold, bands 19 to 21 read -51.3/-53.3/-54.8, -51.0/-51.6/-54.2 and -50.4/-51.0/-53.0 MHz/V at 0.6/0.9/1.2 V, within 2.2 MHz/V of the scratch deck's held values (-49.2/-53.3/-52.8, -49.2/-52.1/-52.0 and -48.2/-51.0/-51.1 MHz/V).
