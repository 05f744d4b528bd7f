# pfd: the reset NAND's first sizing widened the reset pulse by 13 ps

- What failed: with rd1 made NAND(rn0, rstb) and both stacked nfets at W = 2.0 um, reset_ps rose from 343 to 356 ps and reset_dn_ps from 335 to 351 ps at tt.
- Run: pfd_tb_pe at tt (signoff sim), first sizing of the rst port in cells/pfd.sch.
- Cause: the wider rn0 nfet doubled the gate load on rn0, which only the NAND(qu, qd) stack of two 1 um nfets pulls down, so the clear started later.
- Fix: the rn0 nfet (MNR1a) stays at 1.0 um as in the old inverter, and the rstb nfet under it (MNR1b) is 2.0 um. Only the release of clrb slows, from 90 to 100 ps after rn0 rises.
- Run that shows the fix: pfd_tb_pe at tt, reset_ps = 344.4 and reset_dn_ps = 336.8 ps, rel_ok = 1.
