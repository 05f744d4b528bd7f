# div23 release: a picosecond-wide release phase puts extra fdiv pulses ahead of the count

- What failed: with rstb rising 676.6-677.4 ps after a clk2 rise at tt (about 156 ps before the next one), fdiv rose 3 input cycles after the release, once more 4 cycles later in one case, and then on the N-1 schedule with every later period N (p = 0, 2, 4, 6). At ss_hot the window was 621-623 ps. The twelve phases of div_tb_speed, T/6 apart, never land in it.
- Run: scratch ngspice decks of 24 dividers (netlist/divider.spice) on one 2.4 GHz clock with 40 ps edges behind 300 Ohm each, each released with 100 ps edges behind 1 kOhm at its own time: 35 ps steps across a clk2 period, then 1.5 ps and 0.125 ps steps where the count moves from N-1 to N+1 (tt: p = 0 at all three steps, p = 2, 4, 6 at 0.125 ps, p = 1 at 1.5 ps; ss_hot: p = 0 at 35 ps and 1.5 ps).
- Cause: for p0 = 0 the release makes the first cell's x1 fall (pb rises). When x1 crosses during the clk2 rising edge, y1 is left half discharged, and a TSPC stage has no feedback to resolve it, so o1 stays near mid-rail for about 0.9 ns and q1, the second cell's clock, creeps up over several hundred ps. With p0 = 1, x1 does not move at release, and no extra pulse was seen.
- Fix: not made here, because it needs a new leaf cell. A static (regenerative) flip-flop clocked on the falling edge of clk2 between rstb and the three cells would give the first fdiv rise N to N+2 input cycles after release, counted as in div_tb_speed. Its resolution time is half a clk2 period minus the chain's setup (156 ps at tt) and its own delay. Until then, the extra pulses fall within 7 input cycles of the release in every case seen, so a detector released half a reference period (N/2, at least 8 input cycles) after the chain does not see them.
- Run that shows the fix: none yet. The same sweeps would show it.
