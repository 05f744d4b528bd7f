# vco: the first pair did not start at the slow corner

- What failed: a first core of nfet_01v8 W=40 and pfet_01v8 W=120 (L=0.15) under a pfet tail of W=4 L=0.5 x 24 had a loop gain at start of 0.86 in band 31 at the ss models and 1.71 V; the transient did not start.
- Run that showed it: a scratch small-signal deck (the admittance of core plus tank minus that of the tank alone, at the zero of the susceptance), the method that benches/vco_tb.sp now uses.
- Cause: headroom. The pfet's |Vth| is about 0.9-1.0 V, so nfet Vgs + pfet Vsg + the tail's Vds does not fit in 1.71 V at 1.2 mA a side; the pair sat at 0.8 mA of the 2.4 mA, far below threshold, with the tail in triode. The diode of 4/0.5 needed |Vgs| = 1.58 V.
- Fix: nfet_01v8_lvt W=160 for the nfet half, pfet_01v8 W=360, diode and tail 20/0.5 (tail x 24): the DC current reaches the tail's 2.4 mA and the margin rises, within the 5 mW budget.
- Run that shows the fix: vco_tb at ss_hot: startup_margin = 2.19 (tt 3.03, ff_cold 3.94), p_mw = 4.45 at tt (band 31, vctrl 1.35 V).
