# vtap bench: the operating point overflowed the filter resistor's model at ss_hot

- What failed: with each vtap's ibias sunk by a mirror of the bias cell's output, ngspice printed "Error: 4.6923e+186, 2 out of range for ^ in line b.xa.xrx3.x0.brbody" at ss_hot (125 C). gmin stepping then found the right operating point and the figures were right, but the error line marked the run as failed, so every vtap row read "not measured" there.
- Run: `signoff sim signoff/lazor.toml vtap_tb --corner ss_hot,ff_cold` (ff_cold and the -40 C runs were clean).
- Cause: each mirror's diode node starts at 0 V with 20 uA forced into it, so the first Newton step of the operating point put it near 1e7 V; XA's res_high_po body expression overflowed on that step.
- Fix: a .nodeset of 0.8 V on every mirror diode (the operating point lands on 0.74 V at ss_hot).
- Run that shows the fix: `signoff sim signoff/lazor.toml vtap_tb --corner tt,ss_hot` on a6414e0, no error, every vtap row met (ss_hot: v_tap_0p9 0.851 V, settle 260.0 ns, vlo 0.5671 V, vhi 1.1414 V).
