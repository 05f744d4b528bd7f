# Run times: the tt transistor loop and one whole CI run (the design review, R8)

Measured on this machine (8 cores, 24 GB), ngspice 45, one thread a run, with other runs beside it.

| run | what | time |
|---|---|---|
| scratch deck, tt, every leaf cell, sparse solver | 100 ns of the whole PLL at 8.33 ps steps (12,148 points) | 276 s of analysis: 2.8 s a nanosecond, 44 points a second |
| the same, KLU | 30 ns, less the 27 s operating point | 2.1 s a nanosecond |
| the same, KLU, fcnt left out | 60 ns, less the operating point | 1.4 s a nanosecond: fcnt's 306 idle devices cost 40 % |
| `signoff sim signoff/lazor.toml loop --corner tt` with fcnt, KLU (commit 88a3183's cells) | 2 us | not finished after its 75-minute time-out, 70 minutes of one core, beside 8 to 11 other runs |
| loop bench in the CI run of commit 09993c7, fcnt held as its clock load | 2 us at each corner, three corners at once beside the other benches | more than 50 minutes of one core each (50 CPU minutes after 60 minutes of wall time, not finished when this note was written) |
| whole CI run (`bash .ci/run` on a clean clone of 09993c7, empty HOME, shared/ beside it) | every bench at every corner, the slow-cold rows and the planted fault | not finished when this note was written: over 60 minutes |

What followed: the loop bench's deck holds fcnt, gated off in lock, as the load of its clock pin
(listed on signoff/pending as loop_fcnt), and its `minutes` is set to 100 from the rate above. The
plan's budget of 45 minutes for the loop and 60 minutes for CI on 8 cores is not met: the loop
bench is the whole of the gap, and it is on signoff/pending (loop_run_time).
