# CI ledger: core time by bench

CI is budgeted in core time: at most 150 core-minutes of user plus system time for one
`bash .ci/run`, because a later machine may have 2 cores and a CI run past 120 minutes lands
nothing. .ci/run prints its own and its children's user and system time at its end.

Each bench's ceiling is the plan's, in minutes of one core alone at tt. "In CI" is the sum of the
bench's runs in the CI run of 01635e1 (a clean clone, empty HOME, 8 cores), taken as the wall time
of each run folder from its first file to its last. signoff runs one ngspice run a core, but for
about half of that CI run six more runs shared the machine (the model bench at three corners and
the noise bench at three, checking TRIM_K 45 and the noise bench's flicker point), so its load
was 9 to 12 on 8 cores and these wall times read high against the CPU time that the same runs
take with the machine to themselves.

| run | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
@ROWS@

| | core-minutes |
|---|---|
| the plan's budget | 130 (150 allowed) |
| wall time of every run folder, summed | @WALLSUM@ |
| user plus system of the whole `bash .ci/run`, as it printed | @CORE@ |

@VERDICT@

The benches over their ceilings, and why (each measured by its own runs, doc/notes/run-times.md):

- loop (about 10 minutes alone at tt against 8): run a's 3 us of transistor detector, pump,
  filter, taps and bias around the behavioural oscillator take about 4.3 minutes and run b's
  whole transistor PLL about 3.8; the calibration and the divider and port decks came down from
  about 12 minutes to about 2.5 with the kick start and rest hold (doc/notes/loop-osc-rest-hold.md).
- model (about 4.4 against 4): the pump gain (52 s alone) and the ramped bands, which now include
  each searched band's neighbours.
- osc (about 3.3 against 3): the 32-band sweep has no cut that keeps its figures
  (doc/notes/osc-schedule-speed.md).
- noise (about 8 under load against 3): its lock point through the loop bench's calibration,
  tuning, divider, port and pump gain (about 5), the kick transient, .noise points and edge decks
  (about 3).
- spur (about 3 alone against 2): three ripple trials of 92 ns at 10 ps steps
  (doc/notes/spur-search-steps.md).
- spe (about 15-27 s a sample against 20 s): two full runs a sample keep the old window
  (doc/notes/spe-window.md).
- the block benches fcnt_tb, pfd_tb_pe, div_tb_speed, cp_tb_match, polarity and startup (against
  1.5): their rows fix their lengths (fcnt's 1536 periods, the start-up's 500 ns, polarity's
  cycles 150-190), or their sweeps need gmin stepping at every point (cp).
