# osc bench: K_vco at 0.6 V jumped on the bands after a high bank bit toggled

- What failed: the osc bench's K_vco at 0.6 V of bands 6, 12 and 24 was 5-10 % off the trend of their neighbours, and the frequency at the end of each ramp was still moving by 0.6 MHz in the hold.
- Run that showed it: osc at tt through benches/osc.py with the first tank (gate resistors 5 kOhm, vb divider of 23 uA, bank resistors 20 kOhm); the bands concerned are those just after bits 2, 3 and 4 switch in the Gray-code sweep.
- Cause: switching a bank unit moves its switch nodes by 1.8 V through 10 to 20 ns; the charge kicks the tank's common mode, which reaches the varactor gates through the coupling MIMs (40 mV on the gates), and the gates and vb relaxed with 10 to 22 ns. The lag correction took the gate voltage at the band's start as its rest value.
- Fix: gate resistors 3 kOhm, vb divider 50 uA (Thevenin 4.5 kOhm), bank resistors 10 kOhm; settling after a toggle of 10, 12, 20, 40 and 80 ns for bits 0 to 4; the gates' rest values taken as vss and the operating-point vb, and the end frequencies moved by the remaining lag times the local slope.
- Run that shows the fix: osc at tt, ss_hot and ff_cold with the present tank: every K_vco lies within 3 % of a smooth trend over the bands (tt within 1.7 %).
