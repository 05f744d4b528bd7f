# bias: systematic offset of the iref_cp OTA

- What failed: vy sat 3.7 mV (tt) to 8.6 mV (ss, -40 C) below the vdd/3 reference, so I_cp*R_filter came out 1.3-2.6 % low; longer input and load transistors did not move it.
- Run: operating point of bias at tt, ss_hot, ff_cold and ss at -40 C with the outputs held at 0.7 V (scratch deck); device table of MA, MB, ML1, ML2.
- Cause: the two halves of the 5-transistor OTA worked at different drain voltages: od (the diode ML1) at 0.81 V, oa (gate of MPR/MPC, W=10 L=2 m=2) at 0.54 V (tt) and 0.37 V (ss, -40 C); the 0.3-0.4 V difference times the output conductances of the pair and the load, referred to the input, is the offset.
- Fix: MPR/MPC W=10 L=1 m=4 (Vsg about 1.1 V: oa at 0.5-0.75 V) and ML1/ML2 W=4 L=2 (od about 0.7 V): the halves now see nearly equal drain voltages.
- Run that shows the fix: the same operating points: vy - vref = -0.1 mV (tt), +1.8 mV (ss_hot), -0.6 mV (ff_cold), -3.9 mV (ss, -40 C); bias_tb_startup icp_r_norm 0.986 (tt), 0.993 (ss_hot), 0.984 (ff_cold), 0.965 (ss, -40 C).
