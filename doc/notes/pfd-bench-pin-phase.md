# pfd bench: the release row failed once ref and fb came through real buffers

- What failed: with ref through refbuf and fb through the divider's output stage, rel_err_ps read 52.5 against its 50 ps, so pfd_release read 0. reset_dn_ps rose from 336.8 to 374.9 ps.
- Run: `signoff sim signoff/lazor.toml pfd_tb_pe --corner tt`, first deck with the driver stages.
- Cause: refbuf's 50 Ohm and 0.3 pF pad make ref about 38 ps slower than fb, so the "in phase" case was 38 ps early at the pins and its dn pulse carried that phase on top of the reset width. The release check subtracted that width as if it were the reset width alone.
- Fix: fb is sent 38 ps late (dpin), and the bench measures the phase at the pins. The reset widths are the in-phase widths less that phase, and the release and gain checks use pin phases.
- Run that shows the fix: the same command, rel_err_ps = 26.5, pin_phase_ps = 0.95, reset_ps = 345.9, reset_dn_ps = 341.1.
