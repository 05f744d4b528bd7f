# vtap: the taps settled C1 too slowly for the trim's count window

- What failed: a tap switched from 0.7 V to 1.1 V took 438 ns to settle to 1 mV at ss_hot (363 ns at tt), against the 30 reference cycles (300 ns) that the cold-start timeline gives before a trim count (vtap_tb, ss_hot and tt, first cut).
- Cause: the ladder of 18 units of 850 Ohm gave about 3.8 kOhm of Thevenin resistance at the middle tap, which with the transmission gate drove C1 = 13 pF with a time constant near 60 ns.
- Fix: each ladder unit is two 850 Ohm resistors in parallel (mult=2): half the ladder resistance, 0.42 mW only while tap_en = 1, nothing in lock.
- Shown by: vtap_tb at ss_hot, settle_ns = 259 (259 at ss, 1.71 V, -40 C), r_vctrl_kohm = 3.24.
