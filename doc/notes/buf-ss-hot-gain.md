# cml_buf: the CMOS part lost the rails at ss_hot

- What failed: at ss_hot the first cml_buf's outp swung only from 0.11 V to 1.27 V. clk_drv's inner nodes stayed near one rail, and the edge and duty measures found no crossings at 2.4 GHz.
- Run: benches/buf_tb.sp at ss_hot (ss, res and cap high, 1.71 V, 125 C) in a scratch ngspice run on the kit's ngspice library, with the mid-level of every node printed.
- Cause: the self-biased inverter (n 1 / p 2.5 um) had a gain of about 1 at 2.4 GHz at ss_hot, over loads that do not scale with it: the 5 fF wire load, the feedback resistor's capacitance and the next gate. The second inverter (n 2 / p 5 um) could not bring the signal to the rails.
- Fix: the inverters are now n 2.5 / p 6.5 um and n 4 / p 10.4 um. The feedback resistor is 46 kOhm (L=40 rather than 80), which has less capacitance. The second CML stage (buf-cml-duty) adds swing.
- Run that shows the fix: `signoff sim signoff/lazor.toml buf_tb --corner ss_hot` gives edge_ps = 51.94 and duty_pct = 50.60, and at 2.7 GHz edge_2g7_ps = 51.99 and duty_2g7_pct = 50.46.
