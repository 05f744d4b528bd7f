# KLU in the loop bench's transistor runs: run b wandered off at ff_cold

KLU ran the loop bench's transistor decks about a fifth faster than the default sparse solver on
this machine: the first 12 ns of run b at tt took 36.0 s of CPU against 44.5 s, with every tank
edge within 2 fs and vctrl within 2 nV of the sparse run, and 300 ns of run a took 53.0 s against
63.8 s. The osc deck ran slower with it (72 s against 57 s for 300 ns), so it was tried on runs a
and b only, with run b falling back to the sparse solver if its operating point failed.

`signoff sim signoff/lazor.toml loop` on that tree (uncommitted, on e53c246) gave at tt the same
figures (locked, step_ratio 1.0102 against 1.0103, 28.336 mW) in 898 s of CPU. At ff_cold the
operating point did not fail, but run b ran off lock: the first error after the release was
-653.6 ps (-138.9 ps with the sparse solver in the CI run of e53c246), and the error then fell by
about 280 ps a reference cycle, so the oscillator ran near 2.8 % fast; step_ratio read 7.95.

The cause is not pinned down. The operating point with KLU is a different one: a slow node such
as the tail mirror's filtered gate (26 MOhm and 5.4 pF) that starts elsewhere does not settle in
run b's 200 ns. Both runs stay on the sparse solver. A retry on a failed operating point would not
have caught this, since nothing failed.
