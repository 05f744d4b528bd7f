# cp: lone pfet pass gates left the source gate line floating at ff_cold

- What failed: after vctrl stepped from 0.95 to 0.45 V the dummy node fell to 0.08 V and crept back over microseconds (code 31, ff_cold).
- Run: scratch transient of cp alone, vctrl forced 0.9 / 0.95 / 0.45 / 1.35 V, codes 4 and 31, at tt, ss_hot, ff_cold.
- Cause: the pfet passes that carry vbp (0.7 V) to the bit lines and from the iref diode had |V_GS| about their threshold at -40 C, so the lines floated; the kicked replica gate moved vbn away from the bit gates.
- Fix: full transmission gates (nfet and pfet) for the enable pass and the five bit passes.
- Run that shows the fix: the same scratch run: dummy node within 16 mV of vctrl at every step and corner; cp_tb_match unchanged (mismatch_pct below 1 %).
