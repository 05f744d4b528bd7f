# lpf: the filter resistor simulated five times too large

- What failed: the detector and pump drove vctrl down 0.3 V in two reference cycles while c1top stayed at 0.9 V (a scratch run of detpump with 1 ns of phase error, tt), and the polarity bench pushed vctrl to 0.1 V in 100 ns.
- Cause: R was four kit res_high_po_0p35 instances in series, each with mult=5 to put five 30 kOhm units in parallel; the kit's _0p35 wrapper passes mult on to its inner resistor only for mismatch, and with xschem's m=5 beside it the instance simulated as one unit: 120 kOhm, not 24 kOhm (an op run of one instance read 30 kOhm).
- Fix: the generic res_high_po symbol with W=0.35 L=29.2 mult=5, the same device and geometry as the bias cell's V/R copy; no other cell uses a sized wrapper with mult above 1 (a search of cells/*.spice).
- Shown by: an op run of the lpf cell at tt reads 24.0 kOhm from vctrl to c1top.
