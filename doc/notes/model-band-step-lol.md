# Model: a band step in lock threw the loop out of lock

- What failed: with the oscillator drifting up after lock, vctrl crossed vhi and ctrl stepped the band by one; pe then stayed set for seven reference cycles, lock dropped and the auto recalibration started a whole cold start again (about 19 us without a clock).
- Run: the model bench's drift run at 100 MHz (benches/model.py, scratch parameters from the tt figures of f0e0578), band 13 to 14 at 31.72 us, pe high from 31.85 to 31.92 us, lock low at 31.90 us.
- Cause: one band is about 0.8 % of the frequency, a step of 0.79 MHz at the detector. The loop, with its crossover near 2 MHz, needs about 0.3 us to follow it, and the phase error passes 1 ns (pe) for several cycles. Four pe cycles in sixteen drop lock.
- Fix: seq masks pe from lock_det's loss-of-lock count from the band step until its 64-cycle hold-off ends (pe_mask). A loop that really loses lock is still caught 16 cycles after the mask ends. The logic testbench checks both sides (case pe_after_step).
- Run that shows the fix: the model bench's drift run at each corner (drift_steps = 1, drift_lock_kept = 1), in the CI run recorded in the README.
