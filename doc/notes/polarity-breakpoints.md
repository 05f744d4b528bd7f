# polarity bench: "timestep too small" at a pulse source's edge

- What failed: the polarity bench stopped at 80 ns with "Timestep too small ... trouble with node vpd#branch" (tt), and so did scratch decks of the pump alone with ideal up/dn pulses beside the oscillator, with trap or gear, KLU or not, with other gmin, rshunt, abstol and time steps; without the oscillator in the deck they ran to the end.
- Cause: not found in the circuits. Each failure fell exactly on a pulse source's breakpoint, where ngspice cuts the step; with the tank's fast nodes in the same matrix, Newton failed to converge at the cut step.
- Fix: the bench's ref and fdiv are smooth squares (vdd/2 (1 + tanh(44 sin(2 pi f t))), 20-80 % edges near 50 ps), which set no breakpoints; the bench compares two runs (ref leading fdiv by a growing phase, and no phase error) instead of early and late windows of one run, which the oscillator's start-up kick on vctrl had blurred.
- Shown by: polarity at tt, df_mhz = 4.27, dv_mv = -67.7.
