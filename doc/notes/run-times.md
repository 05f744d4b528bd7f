# Run times: the loop bench and one whole CI run (the design review, R8)

Measured on this machine (8 cores, 24 GB), ngspice 45, one thread a run.

| run | what | time |
|---|---|---|
| the whole transistor PLL, first loop (commit 09993c7) | 2 us at 8.33 ps steps, KLU, fcnt held as its clock load | more than 50 minutes of one core a corner; CI 58 minutes |
| loop bench alone, `signoff sim signoff/lazor.toml loop --corner tt` (f26a497, three other runs beside it) | calibration (seven oscillator runs of 150 ns, nine tuning points), chain deck, pump and node, run a (3 us), run b (166 ns, every leaf cell), model | 13 minutes: run a 241 s, run b 228 s |
| loop bench in the CI run of b417aae | the same at tt, ss_hot and ff_cold beside the other benches, run b with its 46 ns first pass and without KLU | 26.5, 25.2 and 30.0 minutes; run a 380, 375 and 410 s; run b 574, 489 and 594 s |
| whole CI run (`bash .ci/run` on a clean clone of b417aae, empty HOME, shared/ beside it) | the known-answer tests, every bench at every corner, the slow-cold rows and the planted fault | 31 minutes (154 minutes of CPU) |
| whole CI run of c710972 (the same, with the spur bench at three corners, the spe deck's 30 samples at tt and the logic testbench added) | as above | 44 minutes; the spec check 2210 s. signoff ran the spe samples, osc and spur first, so the loop bench started 6.3 minutes in and its ff_cold corner took 30.3 minutes (spur 7-8 minutes a corner, an spe sample 35-45 s, the logic testbench 27 s) |
| whole CI run of f0e0578 (the spur bench measuring the port with the loop bench's chain deck) | as above | 40 minutes; the spec check 1885 s |
| 2 us whole transistor loop at tt (`make lock-full`, doc/notes/loop-lock-full-tt.md) | from vctrl = c1top = 0.9 V and the release, 240,100 points, default solver | 4327 s of one core (2615 s with KLU beside other runs) |

The loop bench's `minutes` is 40, from its 30 minutes at ff_cold under CI's load. The loop bench
sets CI's length; the next longest benches are spur (8 minutes a corner), fcnt_tb (6) and osc
(5). CI is over its 30-minute aim because the loop bench starts after the first batch of other
benches; its own 30 minutes at ff_cold set the floor.
