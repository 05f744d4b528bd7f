# cml_buf: no 2.4 GHz clock at ss, -40 C on the bias cell's current (open)

- What failed: buf_tb at ss, 1.71 V, -40 C (the crossings' ss_cold) found no clock edges at 2.4 and 2.7 GHz. edge_ps read 1877 and duty_pct 0 at 2.4 GHz, so every buf_tb row went without a value. At 2.1 GHz the same run gave 54.2 ps and 48.3 %.
- Run that showed it: `tclsh crossings/run.tcl buf_tb ss_cold` on 90a3b47 (main with the block benches' and the oscillator's branches merged), 29 s of CPU. The first pass, on main's buf_tb with an ideal 50 uA into ibias, met every row there (54.3 ps, 50.3 %).
- Cause (a reading of the figures, no waveform drawn): the merged buf_tb takes ibias from the bias cell, which gives 33.6 uA at ss, -40 C (bias_tb_startup, same commit and corner) against the 50 uA that cml_buf is sized for. Each CML stage's swing falls with it, and the self-biased inverter after them is short of overdrive in the cold (doc/notes/buf-ss-cold-swing.md). At the other three crossings the merged bench reads within 0.1 ps of the first pass, so the new tank drive is not the cause.
- Fix: not made. cml_buf belongs to the block benches' owner. A buffer current that does not fall in the cold, or cml_buf sized for 33 uA, would serve.
- Run that shows the fix: none yet.
