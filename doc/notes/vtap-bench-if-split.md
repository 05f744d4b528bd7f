# vtap bench: keeping the idle vtaps out of the transient

The 19 us transient carried seven vtaps, five of which only gave operating points and ac figures
(off leakage, power in lock, port capacitance, output impedances), so 80 % of its 41 s of device
evaluation at tt went to circuits that sat at their operating point.

- What failed first: the deck held the five static vtaps and the two transient ones in the two branches of `.if (transient == 0) ... .else ... .endif`, switched with `alterparam` and `reset`. ngspice stopped before the first analysis with "Undefined parameter [rrdl]", "[cp1f]" and further kit parameters, then "fatal error in ngspice".
- Run: `signoff sim signoff/lazor.toml vtap_tb --corner ss_hot` and `--corner ff_cold` on the working tree of 38b97db with the split deck, and the same deck by hand on signoff's tt header.
- Cause: with a `.if` in the deck, ngspice evaluates the parameters in the order of the lines, and the kit's resistor and capacitor models use parameters that signoff's header includes after them. A small deck without the kit switched correctly.
- Fix: no `.if`. One vtap (XS) takes the off-leakage, power, port and output-impedance points in turn, set with `alter` on its sources and on a series resistor of 1 mOhm (driven) or 1e15 Ohm (open) on each output, so that the transient carries three vtaps (1408 equations) in place of seven (3149).
- What failed next: with three vtaps, the first Newton step of every operating point at ss_hot overflowed a reference resistor's body expression ("2.59787e+157, 2 out of range for ^ in line b.xa.xrx3.x0.brbody"), the same trap as doc/notes/vtap-bench-mirror-op.md on another node, and every row read "not measured". A nodeset at 2 vdd/3 and vdd/3 on each comparator reference (rhi, rlo) fixed it, and the operating points now converge without gmin stepping at ss_hot.
- Runs that show it: `signoff sim signoff/lazor.toml vtap_tb --corner X` at tt, ss_hot and ff_cold on 87e1222, with the -40 C runs, every row met (doc/notes/run-times.md, Block benches).
