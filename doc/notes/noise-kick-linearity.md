# noise: the linearity check failed on a kick pair that sat at two phases

- What failed: a doubled kick read 1.76 to 2.27 times the single kick that it was compared with, so the bench stopped on its linearity check.
- Run: the noise bench's kick transient at tt (band 13, 0.9 V) as scratch, with each doubled kick at the phase of a single kick 90 slots earlier.
- Cause: the plan's period comes from the tuning run at 50 steps a cycle, 0.08 % off the kick run's at 200 steps, so the two kicks of a pair landed 0.1-0.15 rad apart where the sensitivity is steep. Against the single kicks' Fourier fit the scatter of the fit itself (8 % rms on outp) was as large as the effect looked for.
- Fix: each single and doubled kick of a pair sit in adjacent slots at the same phase, at three phases a third of a cycle apart on outp and on the tail, and the pair with the largest shift is checked.
- Run that shows the fix: the same deck gives 2.02 on outp and 1.84 on the tail (40 and 80 fC), inside the check's 10 %.
