# Trim: the pump code clamps at 31 at ff, 1.89 V, 125 °C, so calibration ends in cal_err

- What failed: the model's cold start at ff, 1.89 V, 125 °C (resistors and capacitors low) ended
  in cal_err at 97.5 MHz (band 16, code clamped to 31) and never locked, so the own rows
  lock_time_ffhot, bandwidth_ffhot and phase_margin_ffhot gave no figure. Run: `signoff sim
  signoff/lazor.toml model --corner ff_cold --at temp=125` on 8a423f8 with those rows added.
  The same run's pump gain deck read 0.004 of the DC current: its operating point had failed
  (source stepping failed, vctrl near 0.06 V) and the bench took the figure.
- Cause: the tuning slope over a tap step is lowest with fast devices hot (31-42 MHz/V on every
  band the search can choose), and the pump's full scale (31 codes of 32 µA) no longer reaches
  what TRIM_K 57 asks with a 10 kOhm filter resistor. The doubled pump, the 10 kOhm resistor and
  the one-step tap pairs raised the current for a 2 MHz crossover about 2.4 times while the full
  scale only doubled. The corners that the benches ran (tt, ss_hot, ff_cold, ss cold) never put
  fast devices at 125 °C together with calibration.
- Fix: a sixth pump bit. cp has a slice of weight 32 (1024 µA), ICP and the trim carry codes
  1..63, and the trim flags only a code above 63 or below 1 as out of range. The pump gain deck
  fails when its operating point fails, and the model bench reads the pump's gain at each tap.
- Adding the slice showed that an off slice was not idle: its switches still followed up and dn,
  so its floating tails moved charge between vctrl and dmy on every pulse. The code-14 gain at
  ss_hot went from 0.781 to 1.034 of the DC current with the sixth slice off. Each slice now holds
  its four switches open while its bit is 0 (doc/notes/pump-off-slice-charge.md).
