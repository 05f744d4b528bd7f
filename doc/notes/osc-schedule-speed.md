# osc bench: a shorter sweep moved the overlap and K_vco past their resolution

- What failed: with the ramps cut from 24 to 20 ns, the hold at 1.2 V from 12 to 10 ns and the port step's hold and read from 40 and 60 ns to 30 and 50 ns (2.81 us in all against 3.22 us, 13 % fewer time points), overlap_pct read 91.12 % against 91.35 %, K_vco at 1.2 V moved by up to 1.07 MHz/V (band 3), and cport_ff read 717 against 775 fF; f_low, f_high, duty and edge stayed within 0.01 MHz, 0.01 % and 0.01 ps.
- Run: osc.py at tt (signoff's header and cells of a model bench run on cc762ed), raw file against the osc sweep of the same header on 18f67e2, windows read with the same measure().
- Cause: the lag correction at the ends removes about 70 % of what the varactor gates still lag after the hold (2.2 mV after 12 ns, 3.7 mV after 10 ns), so the 1.2 V ends moved by 0.01-0.05 MHz, about 0.2 % of a band step; a faster ramp lags more, and the up and down ramps no longer cancel to 0.1 MHz/V. The port still draws charge 50 ns after its step. Solver and tolerance options gave no gain that leaves the figures alone: KLU and abstol 1e-10 none, reltol 2e-3 6 % fewer iterations, bypass a 1 MHz shift.
- Fix: none in the bench. The sweep keeps its schedule and its 6.9 ps step (50 steps a cycle at 2.9 GHz), which is 466 k time points at about 3.6 Newton iterations each, so the osc bench stays near 3.3 CPU minutes a corner. The model bench no longer runs the whole sweep (see benches/model.py).
- Run that shows it: the tt sweep of 18f67e2 is the reference. The model bench at tt now ramps four bands (10, 13, 14, 16) and holds the rest at the tap, 1.10 us of oscillator time against 3.22 us.
