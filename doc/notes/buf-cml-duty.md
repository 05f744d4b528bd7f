# cml_buf: one CML stage before the AC-coupled inverters gave a 43 % duty

- What failed: the first cml_buf (one nfet CML pair, then per side an AC-coupled self-biased inverter and an inverter) gave outp a duty of 45.8 % and clk_p 43.3 % at tt, 2.4 GHz.
- Run: benches/buf_tb.sp at tt in a scratch ngspice run on the kit's ngspice library (sky130.lib.spice, tt), ideal sine of 0.4 V a side around 0.9 V, with every node's duty read at its mid-level.
- Cause: the pair's tail sat in triode (0.17 V), so the pair's total current peaked with the input. Each CML output spent 61 % of the cycle above its mid-level. The AC coupling biases the inverter at the signal's mean, not at its mid-level, so the duty error went on through the inverters.
- Fix: a second CML stage with a saturated tail (400 uA) before the coupling capacitors. Its total current is constant, so each output is half-wave symmetric about its mean.
- Run that shows the fix: the same scratch run gave outp 50.6 % and clk_p 51.1 %. The present cells give duty_pct = 50.7 (tt), 50.6 (ss_hot), 50.1 (ff_cold) in `signoff sim signoff/lazor.toml buf_tb`.
