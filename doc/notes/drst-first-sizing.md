# drst: the first cut released the chain too late at ss_hot, 2.7 GHz

- What failed: a transmission-gate master-slave flip-flop with two local clock inverters, NAND and NOR gates in its loops and an output inverter gave q 284 ps after the clk2 edge that released it at ss_hot with a 2.7 GHz input, 46 ps before the next clk2 rise, and cleared q 400 ps after rstb fell.
- Run: scratch ngspice decks of eight dividers (netlist/divider.spice with the cell ahead of the 2/3 chain) on one 2.7 GHz clock through the div_clk tap, each released at its own phase through ctrl's buffer, on signoff's tt header with the kit's ss corner files, 125 C and 1.71 V.
- Cause: the slave's transmission gate opened on the second clock inverter (about 120 ps after the edge at ss_hot), then charged the slave node and the NOR inputs through a 0.42 um nfet (about 300 ps), and the output inverter added a third stage.
- Fix: the slave is a clocked inverter that drives q itself (M14-M17), the master's input is a pfet pair from vdd gated by rst and cb (D is high) and its hold a clocked inverter, and a nand(q, rstb) in the slave's hold with an nfet on q (M26) clears q two stages after rstb falls.
- Run that shows the fix: the same decks with the cell of a4e7ded (clocked on the fall, M14-M15 on clk2 itself) gave q 101 ps after the clk2 fall at ss_hot, 2.7 GHz in. The cell of 06e9938 keeps that slave behind one clock inverter on the rising edge (doc/notes/drst-falling-edge.md): q 212 ps after the clk2 rise, cleared 141-145 ps after rstb falls, at ss_hot with 2.7 GHz in.
