# spur: a first estimate from short, coarse-step trials missed the zero by 6 ps

- What failed: two first-estimate trials (two cycles after the release, drift over halves of one cycle, 100 ps steps at reltol 1e-4 and trtol 1) put the zero charge at 42.3 ps, and the two measured trials 1 ps either side of it read a secant zero of 36.06 ps, outside their reach. A single trial at 36.09 ps on 50 ps steps at the default tolerances read a drift of 70.6 uV a cycle and 369.7 uV at f_ref, against 1.3 uV and 165.1 uV on 10 ps steps.
- Run: scratch copies of the spur bench's ripple deck at tt (band 13, code 17, vlock 0.8532 V, port 0.7859 pF) on signoff's header of the spur run of a5e4396's tree.
- Cause: the drift over the first cycles holds the settling of vctrl's RC and the pump after the release (19.5 uV a cycle two cycles in, 1.3 uV four cycles in at the zero), about 26 uV a cycle for each ps of offset; and the default reltol (1e-3 of 0.85 V) lets a 50 ps step carry errors far above a 165 uV ripple.
- Fix: every trial keeps the old deck's 10 ps steps and tolerances and its four settling cycles. Trials at 20 and 40 ps, then at the secant's zero while it lies more than 1 ps from both of the last two; the zero and the ripple's phasors come from the last two by the secant, since the ripple is nearly linear in the offset (5 ps off the zero it reads 2.7 times larger, and the line through 41.3 and 43.3 ps gives 164.9 uV at the zero against 165.2 uV read there). Taken from 20 and 40 ps alone, 16 ps from the zero, the phasors read 1 % low (-85.48 against -85.40 dBc at tt), so a third trial always comes that close.
- Run that shows the fix: `signoff sim signoff/lazor.toml spur --corner tt`.
