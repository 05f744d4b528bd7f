# loop: the transistor PLL did not lock within 2 us at tt (attempt 1 on lock_typical)

- What failed: the loop bench at tt (CI run of commit 09993c7, clean clone): locked = 0, the mean fdiv frequency over the last 0.5 us 449 ppm off N f_ref, no settling time; at ss_hot 212 ppm. The behavioural loop with this corner's measured blocks settled in 0.90 us (f_err -9.5 ppm) from the same start.
- What the run shows (its pll.raw, read after the run: fdiv against ref edge by edge): no divider count is lost or doubled (every fdiv period 9.96-10.15 ns, 50 fdiv and 50 ref edges in the last 0.5 us). From the start fdiv lags and its period is 10.14 ns (oscillator slow), yet vctrl runs UP to 1.70 V in the first 0.2 us, the wrong way for K_vco < 0; the phase slips a whole reference cycle by 0.8 us, then the loop turns and converges: period error 3 ps (300 ppm) at 1.8 us and falling, vctrl 0.869 V. The last 0.5 us still average 449 ppm.
- Cause: not found yet. The polarity bench shows the right sense in steady switching, so the suspect is the start: the detector's or pump's state at t = 0 after the operating point (the pump's replica and buffer amplifiers, the flip-flops' initial state), which pumps vctrl the wrong way until a cycle slip.
- Fix: none yet; lock_typical, lock_corners and model_match stay on signoff/pending. Next: probe up, dn and the pump current over the first 0.2 us of this deck.
- Later: attempt 2 found the cause in the detector's start state (the design review, R9) and locked at every corner (doc/notes/loop-lock-attempt2.md).
