# cp bench: the pfd's output stage as the pump's driver stalled the dc sweeps

- What failed: with up, upb, dn and dnb of every pump driven by a copy of the pfd's output stage, the bench ran for more than 5 CPU minutes without finishing its first sweep, against 2.8 minutes for the whole bench before.
- Run: `signoff sim signoff/lazor.toml cp_tb_match --corner tt`, and scratch decks of its op and first sweep with the stage on the pulsed pumps alone (80 s for that part) and with larger iteration limits (180 s).
- Cause: every point of the vctrl sweep needs dynamic gmin stepping, drivers or not. A scratch copy of the cell without XMNR or XMNRS (the replica's nfet branch, which amp B holds at vctrl through vbn) sweeps without it, so the replica loop is what Newton cannot close from the previous point; itl2 up to 500, gshunt, rshunt and looser or tighter tolerances did not change that. The six-pump deck then paid the stepping on six pumps and 24 stages at each point.
- Fix: the bench now holds two pumps, each pin pair driven by a copy of the pfd's output stage (pfdout in benches/stages.spice) whose input has a dc level for the sweeps and a pulse for the transient. The stepping succeeds at every point (77 times in the run, no true-gmin or source stepping), and noopiter skips the Newton attempt that fails before it.
- Run that shows the fix: `signoff sim signoff/lazor.toml cp_tb_match --corner tt -j 1` on the branch's final deck, 21.7 s of CPU at tt; the dc figures are those of the ideal drivers (iup_ua 221.459, mismatch_pct 0.58155) and kcp_ua moved from 215.21 to 215.43.
