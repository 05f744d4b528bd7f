# tank_tb: 64 copies of the extracted cell in one deck

- What failed: the first tank_tb held one copy of tank_caps for each of its 64 points (32 band codes at two vctrl) and solved them in one AC run. `signoff run signoff/tank_caps.toml --only lvs,pex,spec` took about 8 minutes a corner (tt q_min = 41.23, ff_cold 38.60) and the ss_hot run was killed (ngspice exit code -9).
- Cause: 64 flat copies of the extracted cell are about 13,000 BSIM4 instances of the kit's continuous models, each carrying its own parameter set, so the deck's set-up and operating point dominate, and memory with them.
- Fix: one copy of the cell, the band pins driven at vdd times bits that `alter` sets, and one AC point for each code and vctrl; the running minimum is kept in ngspice variables because each AC run opens a new plot. Note that ngspice reads `$point.p` as a variable named `point.p` (write `{$point}.p`) and does not join control lines ending in a backslash.
- Shown by: `signoff sim signoff/tank_caps.toml tank_tb --corner tt -j 1`, q_min = 41.224 at code 24 and vctrl 0.45 V, 8.2 s of user time (the copies gave 41.228). tests/test_tank_tb.py holds the deck's known answers.
