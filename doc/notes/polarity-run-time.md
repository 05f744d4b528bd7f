# polarity bench: above the 1.5-minute ceiling after three attempts

- What failed: the bench stays above the plan's 1.5 CPU minutes a corner. Before this change it took 107.5, 128.6 and 134.6 s of user time at tt, ss_hot and ff_cold (38b97db, `signoff sim`, two to four other runs on the machine).
- Where the time goes: two transients (ref leading fdiv, then no phase error), each at 8 ps steps, all accepted at the step limit. A 90 ns run is 11,258 time points at 3.3 Newton iterations each (36,757), about 1.15 ms an iteration for the detector, pump, filter, oscillator and cml_buf (about 380 devices). Device evaluation is 42 of the 54 s of one run at tt, factoring and solving 6.8 s. The row's cycles 150-190 end at 78-86 ns, and the vctrl window read for dv_mv ends at 90 ns, so the run cannot end earlier; the 50 steps a 2.4 GHz cycle fix the step.
- Attempt 1 (kept): both runs end at 90 ns instead of 100 ns, and save only outp, outn and vctrl. tc, td, tc0 and td0 are unchanged to the printed digit, so df_mhz is unchanged; vb moves by 2 uV because the window now ends exactly at 90 ns instead of the time point at 90.0016 ns. About 10 % fewer time points.
- Attempt 2 (dropped): KLU in place of the default solver. The same 36,757 iterations and the same figures, and no gain, since factoring and solving are 13 % of a run (the first run alone, 90 ns, by hand on signoff's tt header of 38b97db).
- Attempt 3 (dropped): `.option bypass=1` (the same run). 16 % less device evaluation time, but tc moved by 16.7 ps, td by 22.4 ps and vb by -4.9 mV in the lagging run, so its frequency over cycles 150-190 read 0.78 MHz lower (2.32590 against 2.32668 GHz), a third of df_mhz at tt.
- Best time: 94.6 s at tt against 132.7 s for the deck of 38b97db, the two run side by side under the same load (1b2cccc; doc/notes/run-times.md, Block benches). The runs have 10 % fewer iterations; the rest of the 29 % is put down to the `save` line (each time point no longer stores every node), which was not timed alone.
