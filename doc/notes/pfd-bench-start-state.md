# pfd bench: a detector started with dn set read 0.6 ns late as 9.4 ns early

- What failed: in a threshold sweep at tt, fb 0.6 ns late gave dn pulses 9.4 ns long and pe = 1.
- Run: scratch pfd threshold sweep at tt (fb 0.4-1.5 ns late), without initial conditions.
- Cause: the operating point left dn set at t = 0; a tristate detector then consumes each ref edge in the reset and reads the phase modulo the period (state B), which is self-consistent.
- Fix: pfd_tb_pe starts every detector with .ic qu = qd = 0 (in the loop the history sets the state).
- Run that shows the fix: pfd_tb_pe, pe_lag_short = pe_lead_short = 0 and pe_lag_long = pe_lead_long = 1 at tt, ss_hot and ff_cold.
