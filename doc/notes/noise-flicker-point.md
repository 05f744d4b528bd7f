# noise: the tail filter did not show in the jitter at tt and ff_cold

- What failed: with the tail mirror's low-pass in the core, the noise bench still read 1.61 ps at tt and 2.12 ps at ff_cold against 1.5 ps, the bias line through the tail 1.50 and 2.06 ps of it.
- Run: the CI run of 01635e1 (noise bench at tt and ff_cold).
- Cause: each device's flicker was read from .noise at 1 kHz and extended as 1/f. The filter's pole sits near 1 kHz (lower at ss_hot, where res_xhigh_po is high), so at 1 kHz the bias line was hardly attenuated, and the 1/f extension carried that level to the loop's crossover.
- Fix: flicker read at 10 kHz, the integral's lowest offset (benches/noise.py, F_FLICKER). A source behind a low-pass is still over-read above 10 kHz, so the figure stays an upper bound for it.
- Run that shows the fix: the noise bench on 165858a: 0.627 ps at tt (TRIM_K 47 in that run), 0.750 ps at ss_hot, 0.553 ps at ff_cold; the bias line 0.21, 0.13 and 0.36 ps.
