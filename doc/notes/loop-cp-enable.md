# loop: a pump enabled at the release never turned its sink on

- What failed: the settling run at tt with cp_en raised together with div_rstb drove vctrl up to the rail (1.82 V, 36,000 ppm slow after 3 us), although every up pulse of the detector was right (0.97-1.0 ns while fdiv lagged 0.66 ns, dn at its 325 ps reset width).
- Run: scratch copies of the loop bench's run a at tt (detector, pump and filter expanded, pump current through a 0 V source), 250 ns and 1.2 us.
- Cause: en = 0 pulls the pump's vbn to ground, and after en rises vbn comes back through the current-matching buffer into its 2 pF MIM: 0.08 V after 170 ns and 0.27 V after 1.2 us, against 0.676 V settled. Meanwhile the nfet sinks carry nothing, so each cycle's charge is the up side's feedthrough and vctrl climbs.
- Fix: the pump is enabled from the start and left enabled; the detector's reset holds it idle until the release. The sequencer in ctrl must do the same (cp_en low only in power-down), and never use cp_en to open the loop.
- Run that shows the fix: the same scratch run with cp_en high from t = 0: fdiv's lag falls from 636 ps to 4 ps in 0.5 us and vctrl settles at 0.8395 V (the tuning fit's estimate 0.838 V).
