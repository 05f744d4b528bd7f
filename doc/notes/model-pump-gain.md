# Model: the loop's pump gain was read over the first ten cycles

- What failed: the model's bandwidth and margin took the pump's charge per unit phase error over the first ten cycles of steady pulsing into the real node, 0.83 of its DC current at ss_hot; the whole transistor loop at ss_hot, band 3, code 20, 101.4 MHz fitted a loop gain of 0.99-1.01 times the DC current (scratch runs on the cells of b86cdaa, a 1 % reference phase step, with and without the oscillator's ripple on the pump), so the model read its crossover about a fifth low (2.18 against 2.52 MHz there).
- Cause: after each pulse the pump takes back part of its charge as its node swings and gives it again over about 100 ns. Steady pulsing read 0.89 of DC over cycles 3-13, 0.96 over 20-40 and 0.97 over 40-60 (scratch, fdiv 20 and 80 ps either side). The loop's response at its crossover, about 400 ns a period, sees the steady figure.
- Fix: the model bench, the noise bench and the loop step bench take the loop's gain from cycles 40-60 of steady pulsing (pump_ratio_ss); the first ten cycles stay where only ten cycles count, in the cold starts' behavioural pump and the loop bench's 300 ps step.
- Shown by: the loop_step bench's step_fc_ratio, the whole transistor loop's fitted crossover over the model's at the same lock point (README's table names the run).
