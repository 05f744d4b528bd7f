# pfd: first reset path made 690 ps pulses

- What failed: up and dn in phase were 690 ps wide at tt (aim: a reset path of about 150-250 ps, pulses near 300 ps).
- Run: a one-detector scratch transient at tt (ref = fb = 100 MHz, 0.12 pF on each output), first sizing of cells/pfd.sch.
- Cause: four L = 0.3 um inverters in the reset path (340 ps), and the latch output q drove the reset gate, the pe gate and both output branches, so set and clear each took about 200 ps.
- Fix: q drives one small buffer per branch, the latch's output gates are wider, and the reset path is a NAND and two inverters.
- Run that shows the fix: pfd_tb_pe, reset_ps = 343 (tt), 446 (ss_hot), 270 (ff_cold).
