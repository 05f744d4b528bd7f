# vtap: standard-threshold transmission gates do not pass the mid taps at ss, -40 C

- What failed: a transmission gate of nfet_01v8 W=10 and pfet_01v8 W=20 (L=0.15) measured 16 kOhm at the 1.1 V tap and 3 kOhm at the 0.9 V tap at ss, 1.71 V, -40 C (0.2-0.7 kOhm at tt).
- Run: operating point of one gate at each tap fraction (0.389, 0.5, 0.611 of vdd) with 10 uA through it, at tt, ss_hot, ff_cold and ss at -40 C (scratch deck on the kit's corner models).
- Cause: at 1.71 V and -40 C both devices sit near threshold for a signal at mid-supply: the nfet's Vgs is 0.67-0.86 V with body effect, the pfet's Vsg 0.67-1.05 V against a cold, slow threshold of about 0.9 V.
- Fix: pfet_01v8_lvt and nfet_01v8_lvt gates (W=20 and W=10, L=0.35): 0.3-0.6 kOhm at every corner; their off leakage is 0.74 nA at ss_hot with 1.4 V across one gate, and two gates in series stand between a tap and vctrl when off.
- Run that shows the fix: vtap_tb: r_vctrl_kohm = 4.49 (tt), 5.51 (ss_hot), 3.65 (ff_cold), 5.37 (ss, -40 C) including the ladder; leak_na = 0.43 at ss_hot.
