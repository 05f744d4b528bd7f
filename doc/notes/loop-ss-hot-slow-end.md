# Loop: at ss_hot the trimmed loop's slow end fell below 1.5 MHz on transistors

- What failed: at ss_hot the whole transistor loop crossed over at 1.40 MHz (60.2 deg) at 98.93
  MHz, band 5, the high pair, code 25, locked near 1.06 V. Code 25 is the lowest that the
  512-cycle counts give there (dcount 25, 26 or 27 with the counter's phase). The model bench read
  1.511 MHz as its slowest point at ss_hot, because it took each count at its floor and one pump
  gain, measured at the middle tap, for every lock point.
- Cause, three parts that add on the high side: a search error of just over half a band step
  leaves the lock near 1.05 V, where the high pair's secant over-reads the local slope; one count
  on a dcount of 24-27 is 4 % of the code; and the pump kept less of its charge as vctrl rose
  (about 0.92 of DC at 0.85 V against 0.76-0.81 at 1.05 V), because its off slices moved charge
  between vctrl and dmy (doc/notes/pump-off-slice-charge.md).
- Bench: the model bench now takes each trim count at its floor and one more (three codes at every
  lock point of the sweep and of the cold starts), and the pump's steady gain at each of the three
  taps, in straight lines between them (benches/model.py, `point_codes` and `pump_ratio_at`).
- Fix: the off slices hold their switches open, so the pump's gain is within 4 % over 0.66-1.05 V
  at ss_hot, and TRIM_K follows the new design point (45).
- Left: loop_step still steps the whole transistor loop at 101.3 MHz (band 3, code 19, 0.76 V at
  ss_hot; the model's 2.009 MHz there), which was the fastest point before the pump's off slices
  held their switches open. The model's fastest point at ss_hot is now 2.421 MHz at 102.38 MHz
  (band 2, code 23, 0.864 V). On transistors the search ends in band 1 at 102.38 MHz (lock 1.017 V,
  code 22) and in band 2 below the tap at 102.12 MHz (0.764 V, code 19) (the first minutes of
  `signoff sim signoff/lazor.toml loop_step --corner ss_hot` at each reference, stopped there), so
  the transistor loop's fastest point is not located. No row fails on it, so it is not on
  signoff/pending.
