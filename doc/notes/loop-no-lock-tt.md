# loop: the transistor PLL did not lock within 2 us at tt (attempt 1 on lock_typical)

- What failed: the loop bench at tt (CI run of commit 09993c7, clean clone): locked = 0, the mean fdiv frequency over the last 0.5 us 449 ppm off N f_ref, no settling time; at ss_hot 212 ppm. The behavioural loop with this corner's measured blocks settled in 0.90 us (f_err -9.5 ppm) from the same start.
- What the run shows: vctrl ends at 0.847 V, where the oscillator's tuning fit puts 2.400 GHz (0.840 V), so the oscillator sits near the right frequency while fdiv's mean rate is 449 ppm off: about one extra or missing count in every 2,200 oscillator cycles, or an fdiv edge read twice.
- Cause: not found yet. To check next: fdiv's width (one /2 period, 0.83 ns) and its edges at the PFD in the whole deck, the divider's count in the loop (the divider bench drives it from an ideal clock, not from clk_drv's div_clk tap), and the bench's edge reading on that narrow pulse.
- Fix: none yet; lock_typical, lock_corners and model_match stay on signoff/pending.
