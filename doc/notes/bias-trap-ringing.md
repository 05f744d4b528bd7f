# bias_tb_startup: trap integration rang on the output ammeters

- What failed: t_wake_ns read 1285 ns at ff_cold while every node had settled within 130 ns of pd falling.
- Run: bias_tb_startup at ff_cold, first version (.option method=trap), currents of copy X3 written point by point after 2 us.
- Cause: i(Vm3cp) alternated by +-1.3 uA from one time step to the next around MO4's 24.07 uA (MO4's own drain current was constant): undamped trapezoidal integration keeps a charge step's error alive, and the 5 % window read it as not settled.
- Fix: `.option method=trap xmu=0.49` (slightly damped trap) in the bench; the figures are read from the waveform, not from one sample where possible.
- Run that shows the fix: bias_tb_startup at ff_cold: t_wake_ns = 108.7; i(Vm3cp) equals MO4's drain current at every step.
