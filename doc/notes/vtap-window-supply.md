# vtap: vhi at 2 vdd/3 leaves its window at both supply corners

- What failed: with the comparator references at vdd/3 and 2 vdd/3, vhi trips at 1.1414 V at ss_hot (1.1408 V at ss, 1.71 V, -40 C) and at 1.2603 V at ff_cold, outside the 1.15-1.25 V of row vtap_vhi. vlo stays inside its 0.55-0.65 V (0.5670 V at ss_hot to 0.6268 V at ff_cold).
- Run: vtap_tb at tt, ss_hot and ff_cold, the ss_hot run also at -40 C.
- Cause: every reference in the cell is a fraction of vdd, and the supply's 5 % moves 2 vdd/3 by 60 mV either way, more than the window's 50 mV. No fraction fits: 1.15 V at 1.71 V needs at least 0.673 of vdd, and 1.25 V at 1.89 V allows at most 0.661. The comparators add no more than 3.5 mV to the ideal fraction at any corner.
- Fix: the thresholds stay supply ratios, as the taps and the trim are, and row vtap_vhi is restated as 2 vdd/3 over the supply's 5 % with 20 mV for the comparator: 1.12-1.28 V (the row it replaces, for the old 1.35 V trip, was 1.25-1.45 V). A window held in volts would need a reference that does not follow the supply, which the chip does not have.
- Run that shows the fix: vtap_tb at tt, ss_hot and ff_cold, vhi_trip_v = 1.2009, 1.1414 and 1.2603 V.
