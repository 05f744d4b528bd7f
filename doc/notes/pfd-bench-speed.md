# pfd bench: 1.5 CPU minutes at tt not reached

The detector bench runs ten detectors for 90 ns, and its time goes into their edges. At tt the
transient takes 3072 time points, about 320 a 10 ns reference cycle, at 4.4 Newton iterations a
point and about 10 ms of one core an iteration (5859 equations, 1640 devices), so a cycle costs
about 14 s. The 200 ps step limit is not what sets the points: between edges the steps are
30-50 ps. The figures fix the nine cycles. The release cases are held from 2 ns and released at
45 ns, the stalled divider misses its first edge at 50 ns and pe is read high from 70 to 90 ns,
and case 7's pe changes are counted up to 85 ns.

Three attempts, each on a scratch copy of the deck at tt:

1. `.option bypass=1`, so the models of devices whose terminals have not moved are not
   evaluated again. Device load time fell from 111 s to 74 s. reset_ps moved from 345.884 to
   345.913 ps, pfd_gain from 1.11464 to 1.11328, rel_err_ps from 26.47 to 26.28 ps and skew_ps
   from 15 to 14.95 ps. Kept.
2. The gain cases (8, 9) stopped after their cycle at 60 ns and the release cases (10, 13) after
   the one at 50 ns (pulse counts on their ref and fb sources). With bypass their detectors cost
   little once still. The points fell to 2811 and the device load time to 63 s, and only pfd_gain
   moved further (1.11306 against 1.11328). Kept. Together with 1: 105.7 s of CPU against 148.5 s for
   the unchanged deck run beside it.
3. Dead ends. Pulse sources rewritten as behavioural trapezoids, to drop their breakpoints,
   took 294 points for the first 25 ns against 663, but ngspice stepped over the 50 ps ramps (up
   to 140 ps a step), so the pin edges moved by tens of ps, too much for the 20 ps gain cases.
   Starting the gain cases at 50 ns in place of 10 ns, or reading them at 40 ns and stopping them
   there, was no faster (95.9 s against 90.9 s for the deck of attempt 2 in an earlier run, 109.2 s
   against 108.9 s side by side), and the changed step sequence moved reset_ps by 0.75 ps and
   rel_err_ps by 4 ps. A higher Newton limit (itl4 = 30) changed nothing, since the 10 % rejected
   points are truncation-error rejections. A looser truncation tolerance (trtol 14 in place of 7)
   took 2291 points in place of 2811 but moved pfd_gain from 1.113 to 1.260, skew_ps from 15 to
   25 ps and reset_dn_ps by 5.6 ps.

Keeping only the vectors that the figures read (.save) took another 5 % off a 30 ns scratch run.

Best time, with the deck of the closing commit: see doc/notes/run-times.md (block benches).
