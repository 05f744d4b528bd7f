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
| model bench alone at tt (`signoff sim signoff/lazor.toml model --corner tt`, tree of 09e3dbe, other runs beside it) | the osc sweep 197 s, vtap 44 s, pfd 8 s, pump codes 9 s, node 3 s, divider 106 s, pump gain 52 s, fcnt 28 s, start-up 83 s (now 50-58 s, run for 400 ns), Verilator build 12 s, three cold starts 8-12 s each | 9.5 minutes |
| model bench at tt, ss_hot and ff_cold side by side (clones of a500d57, beside one other worker's runs) | the same | 10-12.5 minutes a corner |
| whole CI run of 196e139 (clean clone, empty HOME, nothing beside it for most of the run) | the spec check, then the three planted faults | 64 minutes: spec 2185 s, faults 1492 s after it; SIGNOFF OPEN |
| whole CI run of 69eb568 (the model bench and its planted fault added, another worker's oscillator runs beside it) | the spec check, then the three planted faults | spec 53 minutes with the loop bench's ff_cold corner stopped at its 40-minute limit (run a 742-753 s against 380 s before, under the load); faults 25 minutes after it, the model bench rerun at three corners with the pump fault |
| joint counter bench, 128-cycle band window at tt and ss_hot (`python3 benches/counts.py window`, 849d214, doc/notes/counts-joint-bench.md) | bias, vtap, lpf, vco, cml_buf, clk_drv, div2 and fcnt for 1.49 us, KLU, count read through a B-source | 4044 s (tt) and 3683 s (ss_hot) of one core, about 178,000 points each; the bit read-out of 75fd6f1 took 78 s against 202 s on a 2-cycle window |

The loop bench's `minutes` is now 75 and the model bench's 30, the figures that the design review's
R8 set. The loop bench sets the spec check's length, and signoff runs the planted faults after the
spec check, so the model bench's three corners with the pump fault add about 25 minutes. CI is over
its 30-minute aim, at about 65 minutes on 8 cores.
