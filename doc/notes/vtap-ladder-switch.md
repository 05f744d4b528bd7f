# vtap: tap voltages 0.6 % low from the ladder switch

- What failed: with a W=40 pfet switching the ladder to vdd the taps came out 0.6958, 0.8946, 1.0934 V at tt (design 0.7002, 0.9, 1.1).
- Run: vtap_tb at tt, first version.
- Cause: the switch's on-resistance (about 90 Ohm) sat in series with the 15.3 kOhm ladder of 18 equal units, scaling every tap down by 0.6 %.
- Fix: MTOP W=100 L=0.15 (about 35 Ohm, 0.2 %); its off leakage at ss_hot stays far below the ladder's zero-current budget.
- Run that shows the fix: vtap_tb at tt: v_tap_0p7 = 0.6983, v_tap_0p9 = 0.8978, v_tap_1p1 = 1.0974.
