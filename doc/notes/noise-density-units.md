# noise: the oscillator's phase noise read 111 dB too high

- What failed: the first scratch budget of the free-running oscillator gave L(1 MHz) = -12.9 dBc/Hz, and the coil's rate was 5.3e11 (rad/s)^2/Hz against about 5.7 from its 4kT/R_p across the tank.
- Run: scratch copies of the noise bench's oscillator decks at tt (band 13, vctrl 0.9 V, signoff's header of the first noise run), before 5e8d4c1.
- Cause: ngspice writes every part of a noise1 plot as a density in V/sqrt(Hz), and onoise_total in V rms. The bench had read them as V^2/Hz. Note that a MOS device's own vector is the root of the sum of its parts' squares, not their sum.
- Fix: device_noise squares each part on reading, the edge jitter squares onoise_total, and a known-answer test holds the squaring (tests/test_noise.py).
- Run that shows the fix: the same decks give -124.3 dBc/Hz at 1 MHz from white noise, the coil's rate 5.27 (rad/s)^2/Hz.
