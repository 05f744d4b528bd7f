# cml_buf: the tank's common mode is 0.47 V, below the DC-coupled input pair's range

- What failed: with vco_core and tank_caps driving the DC-coupled input pair, clk_p had no crossings at ss, -40 C. With an ideal source at 0.7 V common mode and 0.3 V a side, the duty was 48.2 % at 2.4 GHz and there were no edges at 2.7 GHz.
- Run: a scratch deck of netlist/vco.spice (band 16, vctrl 0.9 V, 100 uA) into cml_buf and clk_drv with 0.5 pF loads, at tt, ss_hot, ff_cold and ss, -40 C, on signoff's model headers. It measured the tank's mean voltage, 0.455-0.487 V over the corners, with 0.81-0.96 V differential peak.
- Cause: the stage-1 gates sat at the tank's common mode, about 0.47 V, below the 0.7-1.1 V the brief planned for. The pair conducted only near the peaks, and its tail was in triode.
- Fix: the inputs are AC-coupled (52 fF MIM, top plate on the tank) onto gates biased at vb = 0.58 vdd through 46 kOhm. vb comes from a res_high_po divider drawing about 20 uA. The buffer now works at any tank common mode. The ibias diode is also shortened (W=10 L=0.25) so that the ibias pin stays at about 0.51 V at ss, -40 C (0.42 V before).
- Run that shows the fix: the same deck gives a clk_p duty of 50.7 % (tt), 49.7 % (ss_hot), 50.7 % (ff_cold) and 49.4 % (ss, -40 C). buf_tb gives the same figures for common modes of 0.47 and 1.1 V, and cin_ff = 12.2 (tt), 12.8 (ss_hot), 11.5 (ff_cold).
