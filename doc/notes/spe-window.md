# spe: the zero of the charge still moves while vctrl settles

- What failed: the offset of zero charge depends on the cycles read. Sample 3 at tt reads 96.3 ps from the cycle at 20 ns, 95.3 ps from the deck's cycles at 30 and 40 ns, and 94.6 ps from the cycle at 80 ns; an earlier estimate had said under 0.1 ps.
- Run: scratch copy of the spe deck, sample 3 at tt, fdiv 92.67 and 96.69 ps late for 86 ns, the charge into c1top over each of eight cycles.
- Cause: not only the charge that vctrl's RC (about 22 ns) keeps back, which scales with the offset and leaves the zero in place. The sum of the two offsets' charges falls from 0.32 fC in the first cycle to 0.08 fC in the fifth, a part common to both that decays over the run, so it moves the zero. Its source in the pump or detector was not traced.
- Fix: none to the figure. The deck still reads the cycles at 30 and 40 ns, so that its figures stay those of the CI runs. A first estimate from the cycle at 20 ns (0.08 fC a ps) places the two measured runs, which must bracket the zero.
- Run that shows it: `signoff sim signoff/lazor.toml spe --corner tt --samples 3`: -1.447, 24.583 and 95.318 ps.
