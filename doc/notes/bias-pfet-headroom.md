# bias: first core pfets too long for the supply

- What failed: the first constant-gm core (pfet mirror W=2 L=2 at 10 uA) settled with nb at 0.24 V: the pfet diode needed Vsg = 1.55 V at tt, which pushed MN2 into triode and left nothing for the outputs.
- Run: operating point of the core alone at tt, ss_hot, ff_cold and ss at -40 C (a scratch deck on the kit's corner models), and pfet diodes of several W/L at 10 uA: pfet_01v8 |Vgs| is 0.68 V at L=0.15, 1.1 V at L=0.5-1 and 1.5-1.6 V at W=2 L=2 (tt and ss, -40 C).
- Cause: pfet_01v8's threshold rises steeply with channel length; a diode pfet plus a diode nfet (0.75-0.9 V) does not fit 1.71 V at ss, -40 C when the pfet is long and narrow.
- Fix: core and mirror pfets W=10 L=1 (Vsg 1.1-1.25 V), OTA input pair in pfet_01v8_lvt (tail keeps 0.3 V at ss, -40 C with inputs at vdd/3), output nfets at Vov about 0.15 V so they stay saturated with their pins down to 0.4 V.
- Run that shows the fix: bias_tb_startup at ss_hot with temp=-40 (ss, 1.71 V, -40 C): every output starts (t_start_ns = 134.5), i_cp_ua = 17.1, i_vco_ua = 67.2.
