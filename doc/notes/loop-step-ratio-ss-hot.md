# Loop bench: the phase step at ss_hot falls slower than the model's

- What was seen: in the CI run of b34ddb0 (extracted tank_caps), run b's phase error fell 183.4 ps in the ten cycles after its 300 ps step at ss_hot against the model's 213.6 ps, so step_ratio read 0.859 against 0.8-1.2; tt read 1.000 and ff_cold 0.974. On the schematic tank (CI run of e53c246) ss_hot read 0.961 (224.2 against 233.3 ps).
- What it is not: the oscillator's gain at the lock point. The CI run's port deck at ss_hot (band 4, vctrl 0.916 V, a 20 mV step) moved the frequency by 1.05 MHz within a nanosecond and by 1.115 MHz after 40 ns, which is -55.8 MHz/V against the -54.8 that the model takes; the varactor gates' lag is 6 % there and 8 % at tt, so it does not single out ss_hot.
- What it may be: run b is not settled when it steps at ss_hot. Its errors at the three compared edges before the step read 0.01, 6.70 and 11.39 ps, a drift of 5-7 ps a cycle (the loop still pulling in from a start about 500 ppm off), where tt read 0.01, 1.89 and 2.32 and the model 9.0, 8.6 and 8.1. A drift that goes on after the step takes off the fall. The schematic run of e53c246 drifted the same way at ss_hot (0.00, 6.64, 11.18 ps), so it does not explain all of the change from 0.961.
- Not done: run b's start was not moved (more compared edges before the step, or its start taken from the transistor oscillator's own frequency), because every corner's loop figures would move with it and CI's time would grow. The row is met, with the least margin of the loop's rows.
