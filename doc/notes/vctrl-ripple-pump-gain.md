# Loop: the pump's charge followed the varactors' ripple on vctrl

- What failed: the whole transistor loop at ss_hot, band 3, code 20 near 101.4 MHz answered a reference phase step with a loop gain that moved with its static phase error: 0.89 to 1.47 times the pump's steady charge gain for static errors from -86 to +160 ps (scratch copies of the whole loop on the cells of b86cdaa, the static error moved by a test current of +-1.5 and +-3 uA into vctrl, 30 ps steps, gain and delay fitted as benches/loopmeas.py's fit_step does).
- Cause: running, the varactors draw charge from vctrl at twice the oscillation frequency, 73 mV peak to peak on vctrl with the pump and filter on it (scratch run of the oscillator, cml_buf, clk_drv, pump and filter, band 3, 0.73 V). A steering switch that connects a source's tail, which sits at the dummy node's voltage, shares its charge with vctrl at vctrl's instant voltage, and the reference edge moves across that ripple as the phase error changes. The pump and filter alone with a 1.2 mA sine at 48 f_ref into vctrl gave local gains of 81 to 313 uA over fdiv offsets from -60 to +210 ps, where they gave 194 to 250 uA without it (scratch, code 20).
- Fix: the varactors sit behind a 1.7 kOhm res_high_po_0p69 in tank_caps (node vvar), so that their ripple current stays in the cell, and lpf puts 0.8 pF on the pump's node. The ripple on the pump's node fell to about 4 mV (scratch, 3.4 kOhm and 0.15 pF: 4.0 mV; 1.7 kOhm and 0.8 pF: smaller), and the oscillator's tuning as every bench reads it, from a source at the cell's pin, now carries the ripple that the loop gives it.
- Tried first: the dummy node's 2 pF MIM moved from vss to vctrl, so that the tails follow vctrl's fast swings. It halved the ripple's effect on the pump alone, but the whole loop's fitted gain rose to 1.38 of the steady figure with 3.8 ns more delay (scratch, 44 deg of margin), so it was not kept.
- Shown by: scratch copies of the whole loop with the port resistor, the 0.8 pF C2, the doubled pump and code 18 at ss_hot: fitted gains 0.81-0.87 of the DC current over static errors from -55 to +119 ps, against the steady pulsing's 0.83; and the loop_step bench (README's table names the run).
