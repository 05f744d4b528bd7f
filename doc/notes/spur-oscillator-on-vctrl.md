# spur: with the oscillator itself on vctrl the pump's charge a cycle did not settle within a trial

- What failed: with the transistor oscillator (band 13, loaded by cml_buf and clk_drv) on vctrl in place of its port capacitance, the step that each detector cycle left in vctrl (its mean over an oscillator period) moved from +0.15 to -1.7 mV and back to +2.2 mV over 300 ns at fdiv 32.6 ps late, the zero-charge offset with the port capacitance; a zero-charge search of three such trials would take about 15 minutes a corner.
- Run: scratch copies of the spur bench's ripple deck at tt with netlist/vco.spice, cml_buf and clk_drv on vctrl, 443 ns each at fdiv 32.6 and 45.6 ps late (about 1 s of one core a simulated ns).
- Cause: the oscillator's start kicks vctrl by 40 mV (tank started at its 0.48 V common mode, 330 mV from the 1.0/0.8 V start of the loop bench's oscillator runs), and its own 2.4 GHz ripple of about 60 mV peak to peak reaches the pump (run b of the loop bench shows the same 60 mV). The slow part fits the recovery of the pump's dummy and current-matching buffers on their 2 pF nodes (doc/notes/loop-cp-enable.md); those nodes were not probed.
- Fix: the spur bench puts the oscillator's measured port capacitance on vctrl (a 20 mV step while oscillating, measured by the loop bench's chain deck: 0.79 pF at tt), so each trial starts settled and the search converges in three or four trials. The effect of the oscillator's ripple on the spur stays outside the bench.
- Runs that show it: spur at tt, ss_hot and ff_cold (three or four trials each, -103.1, -73.9 and -95.5 dBc). At tt the scratch run at fdiv 45.6 ps late, near zero charge from 250 ns on, gave 64 uV at f_ref (-93.7 dBc) against 21 uV (-103.1 dBc) with the port capacitance; its oscillator is not locked to ref, so this is an indication of about 10 dB, not a figure.
