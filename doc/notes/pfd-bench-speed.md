# pfd bench: where its time goes, and what was cut

The detector bench of 38b97db ran ten detectors for 90 ns, and its time went into their edges. At
tt the transient took 3072 time points, about 320 a 10 ns reference cycle, at 4.4 Newton iterations a
point and about 10 ms of one core an iteration (5859 equations, 1640 devices), so a cycle cost
about 14 s. The 200 ps step limit is not what sets the points: between edges the steps are
30-50 ps. The figures fix the nine cycles. The release cases are held from 2 ns and released at
45 ns, the stalled divider misses its first edge at 50 ns and pe is read high from 70 to 90 ns,
and case 7's pe changes are counted up to 85 ns.

Attempts, each on a scratch copy of the deck or the deck itself at tt:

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

4. The release detectors (10, 13) serve as the gain cases too: after their release cycle at
   50 ns their fb switches, while both fb pulses are low at 57 ns, to 20 ps late and early for
   the cycle at 60 ns, and detectors 8 and 9 are gone. Eight detectors in place of ten, and the
   fb edges 20 ps beside every ref edge no longer add breakpoints. Kept. signoff sim at tt, this
   deck and the one of 38b97db side by side: 70.0 s against 135.5 s of CPU.

The timing figures move with the step sequence by about 1 to 3 ps, and that is their resolution
here: the same deck reads the gain cases' widths 2 to 5 ps apart in its cycles at 60 and 70 ns
(pfd_gain 1.107 and 1.057 at tt), and starting cases 8 and 9 later moved reset_ps by 0.75 ps. Against
38b97db, attempt 4 reads reset_ps 346.66 against 345.88 ps and rel_err_ps 27.57 against 26.47 ps
at tt, reset_dn_ps 433.09 against 430.30 ps and pfd_gain 0.928 against 0.949 at ss_hot, reset_ps
271.50 against 269.30 ps and rel_err_ps 6.98 against 11.34 ps at ff_cold.

The bench now takes about 1.2 CPU minutes at tt beside one other run (doc/notes/run-times.md,
block benches).
