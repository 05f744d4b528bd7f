# div23 release: a picosecond-wide release phase puts extra fdiv pulses ahead of the count

- What failed: with rstb rising 676.6-677.4 ps after a clk2 rise at tt (about 156 ps before the next one), fdiv rose 3 input cycles after the release, once more 4 cycles later in one case, and then on the N-1 schedule with every later period N (p = 0, 2, 4, 6). At ss_hot the window was 621-623 ps. The twelve phases of div_tb_speed, T/6 apart, never land in it.
- Run: scratch ngspice decks of 24 dividers (netlist/divider.spice) on one 2.4 GHz clock with 40 ps edges behind 300 Ohm each, each released with 100 ps edges behind 1 kOhm at its own time: 35 ps steps across a clk2 period, then 1.5 ps and 0.125 ps steps where the count moves from N-1 to N+1 (tt: p = 0 at all three steps, p = 2, 4, 6 at 0.125 ps, p = 1 at 1.5 ps; ss_hot: p = 0 at 35 ps and 1.5 ps).
- Cause: for p0 = 0 the release makes the first cell's x1 fall (pb rises). When x1 crosses during the clk2 rising edge, y1 is left half discharged, and a TSPC stage has no feedback to resolve it, so o1 stays near mid-rail for about 0.9 ns and q1, the second cell's clock, creeps up over several hundred ps. With p0 = 1, x1 does not move at release, and no extra pulse was seen.
- Fix: a leaf cell drst (cells/drst.sch) between rstb and the three cells: a static master-slave flip-flop that clears q at once while rstb is low and lets it rise two stages after a rising edge of clk2, most of a clk2 period away from the point where the chain decides its start. The falling edge first planned for it left no room at ss_hot (doc/notes/drst-falling-edge.md).
- Run that shows the fix: on 06e9938, `signoff sim signoff/lazor.toml div_tb_release --corner X -j 1` (twelve releases tck/6 apart across a clk2 period, N = 16, 24 and 30) gave rel_extra = 0 at tt, ss_hot and ff_cold, with the first fdiv edge spread over 1.83 input periods, which is the span of the twelve phases. `make div-window` (N = 16, rstb at 676.6-677.35 and 621-623 ps after a clk2 rise in 0.125 ps steps) gave window_extra = 0 at tt and at ss_hot (02262de), with the offsets reached within 0.21 and 0.30 ps of their targets. drst's own decision point, swept in scratch decks of eight dividers at ss_hot with 2.7 GHz in (signoff's tt header with the kit's ss files, 125 C, 1.71 V), lies 111-113 ps ahead of a clk2 rise: q rose 212 ps after the rise away from it and at most 374 ps after it 0.8 ps from it, a regeneration time constant of about 24 ps, so q reaches the chain's own decision point (531 ps after the rise at 2.7 GHz) only for a release within about 1 fs of drst's.
