# pfd: a shorter reset made the detector gain 1.2-1.4 near lock

- What failed: with the NAND driving the clears directly (pulses 236 ps at tt) the up-minus-dn width grew 1.2-1.4 times the phase difference within +-50 ps; gating the outputs with clrb made it worse (1.3-1.9).
- Run: scratch transients at tt of pfd into cp (9 phase steps from -100 to +100 ps, widths and charge per cycle).
- Cause: the flip-flop set last is cleared before its latch has settled, and the loaded nodes of a short pulse never reach full swing, so the later output's pulse shrinks more than the earlier one's.
- Fix: a NAND and two inverters in the reset path (pulses about 340 ps at tt); the gain stays about 1.07 into the crossed pump.
- Run that shows the fix: pfd_tb_pe, pfd_gain (cases 8 and 9, fb +-20 ps into two cp cells) = 1.13 at tt with 50 ps steps; the scratch run above gives 1.07 at 20 ps steps.
