# Behavioural loop: the reference's first edge lost at start

- What failed: with the first reference edge put at 1 ns on the first divider edge, the loop settled in 1.69 us with f_err 53 ppm, against 1.12 us with a pulse reference.
- Run: `ngspice -b model/loop_beh.sp`, first-cut values, reference as d_osc with init_phase for a first rising edge at 1 ns; ref, fdiv, up, dn printed with eprint.
- Cause: d_osc starts high when its first rising edge is within about 1.5 ns of t = 0 (init_phase 135 to 170 deg here), so there was no edge at 1 ns: dn stayed on for 10 ns and kicked vctrl before the loop began.
- Fix: the divider starts one count past its high half (i_count = floor(n/2) + 1), so its first rising edge comes n - floor(n/2) - 1 VCO cycles (4.6 ns at N = 24) after t = 0 plus t_div, and the reference's first edge (tdref) is put on it; tdref is documented as 2 to 12 ns.
- Run that shows the fix: the same deck's events show ref and fdiv rising together at 5.6036 ns and a 202 ps reset pulse; t_settle_us = 1.116, f_err_ppm = 5.67.
