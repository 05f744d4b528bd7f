# spur: a comparison inside `let` ran every trial the search allows

- What failed: the ripple deck's search ran all four trials at tt and ss_hot, and ngspice stopped the bench with `RHS "(a + (a <=b)*b + 3e-12" invalid`, after 14 minutes at tt.
- Run: `signoff sim signoff/lazor.toml spur --corner tt` (and ss_hot) on the uncommitted tree that became 02e6ac5; a stray file named `b)*a` was left in the run folder.
- Cause: in a `.control` line `<` and `>` redirect input and output, so `let lo = (a < b)*a ...` never set lo; `if` lines read them as comparisons, which is why the old search worked.
- Fix: `let` uses lt, gt, le and ge (as the spe deck does); the stop test is on the distance from the secant's zero to the nearer of the last two trials.
- Run that shows the fix: the same runs on 02e6ac5 with three trials at each corner (the trials' raw files of the failed runs give the same figures, -85.40 dBc at tt and -71.83 dBc at ss_hot).
