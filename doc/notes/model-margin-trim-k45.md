# model: 54.38 deg of phase margin at ss_hot after the oscillator core changed

- What failed: phase_margin at ss_hot, 54.38 deg against 55, at the 100 MHz lock point 0.6 band step on the faster side of the middle tap (2.32 MHz, K_vco -65.9 MHz/V at 0.66 V).
- Run: the CI run of 01635e1 (model bench at ss_hot, TRIM_K 47).
- Cause: the core's lvt pfet half (doc/notes/vco-startup-sscold.md) moved every band down and the lock points towards the ends of the window, where the local slope is up to a quarter above the secant that the trim reads; at the highest crossover the C2 pole and the sampling delay leave the least margin.
- Fix: TRIM_K 45 (the design point's 44 raised 2 % instead of 7 %; model/cal.py, rtl/regs.sv, doc/ctrl.md), which moves the pump code down one step at most lock points.
- Run that shows the fix: `signoff sim signoff/lazor.toml model` on 165858a: 55.27 deg and 1.585-2.22 MHz at ss_hot, 61.19 deg at tt, 58.71 deg at ff_cold; the loop bench at tt and ss_hot on f8f60e5 still locks (step_ratio 1.010 and 0.962).
