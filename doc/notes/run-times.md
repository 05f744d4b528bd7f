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

The loop bench's `minutes` is now 75 and the model bench's 30, the figures that the design review's
R8 set. The loop bench sets the spec check's length, and signoff runs the planted faults after the
spec check, so the model bench's three corners with the pump fault add about 25 minutes. CI is over
its 30-minute aim, at about 65 minutes on 8 cores.

## Block benches

Each block bench alone, `bash -c 'time signoff sim signoff/lazor.toml BENCH --corner tt -j 1'`,
user plus system time, with six to eight other helpers' runs on the machine (load 12 to 14 on
8 cores, which inflates CPU time as well as wall time). "Before" is the tree of 18f67e2, "after"
the commit named. A bench with an own sscold row also runs at -40 C under `--corner tt`, and its
time is given a run.

| bench | before (CPU min) | after (CPU min) | commit | what changed |
|---|---|---|---|---|
| pfd_tb_pe | 5.1 | 2.5 | 17a0b46 | real ref and fb paths and loads; 10 detectors (two release cases repeated two others, the pumps of the gain cases became their steering gates); 90 ns; steps of at most 200 ps between edges |
| fcnt_tb | more than 8.0 (stopped) | 6.0 | 8c89fa2 | smooth clock through div2's output stage, steps of at most 40 ps; the row's 1536 periods of 1.2 GHz fix 1.28 us of run |
| div_tb_speed | 4.9 | 2.1 | cf02ec9 | smooth clock through the div_clk tap, KLU, steps of at most 25 a period |
| cp_tb_match | 2.8 | 2.8 | d7c2cf2 | none but the header (doc/notes/cp-bench-driver-dc.md) |
| vtap_tb | 2.0 a run | 1.15 a run | 96ea5b8 | 1.5 us a tap code, the comparator ramp slow only through the trips (19 us in place of 43) |
| polarity | not rerun (1.7 min of wall time among eight runs) | 2.6 | c3741fa | cml_buf as the tank's load and real bias mirrors; two 100 ns runs at 50 steps a cycle stay |
| startup | not rerun (2.6 min of wall time among eight runs) | 2.9 a run | 8e4f9c8 | 600 ns of run in place of 800 |
| buf_tb | 0.18 | 0.39 | a436aed | the tank's impedance, the bias cell and div2 added |
| bias_tb_startup | under 0.2 | 0.11 a run | 6cbf7ce | pd through a ctrl buffer |

Six benches stay above the 1.5-minute ceiling on this loaded machine. pfd_tb_pe and div_tb_speed
halved (pfd_tb_pe took 6.6 minutes for ss_hot and ff_cold together). The startup bench's 600 ns at
50 steps a 2.4 GHz cycle are set by the row's 500 ns. fcnt_tb's row counts 1536 periods of a 1.2 GHz
clock, so the run cannot be shorter than 1.28 us of a 306-transistor ripple counter. The polarity
bench's figure is a frequency over cycles 150-190 of the oscillator in two runs, at the 50 steps a
cycle that a frequency needs. cp_tb_match's vctrl sweeps need gmin stepping at every point.
