# logic testbench: changes to ctrl that it must catch

Each change below was made to a copy of rtl/ and the testbench's Icarus half run on it, to see
that the bench fails where it should. Only the first is kept as a planted fault
(tests/faults/search_farther.patch, row logic_bench).

| change in the copy | bench result |
|---|---|
| the pair keeps the farther band | 30 failures (every target 0.6 and 0.9 step away, and 0.4 the other way) |
| pfd_rst released with div_rstb on the rising edge | 47 failures (release order) |
| trim rounds down instead of half up | 12 failures (pump code against cal.py) |
| loss of lock at 6 of 16 instead of 4 | 12 failures (every pe arrival time) |
| vlo steps the band toward the slower side | 4 failures (vhi_locked, slow_drift) |
| hold-off of 2 cycles instead of 64 | fails (band stepped 2 cycles after the last step) |
| no recalibration allowed (limit 0 instead of 3) | 7 failures (late_start, lol_relock) |
| no recalibration on a count of zero | 0 failures at first; fixed in logic-bench-late-start.md, now 5 |

The reset test was run on a copy whose DIV register had no reset value: 409 failures.
