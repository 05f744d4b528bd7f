# div23 reset: a series pfet under the modin branch cost the chain's speed margin

- What failed: with the reset pfet (rst gate, 2 um) in series with both pull-up branches of FF2's first stage (M18 on q, M19 on modin), the chain miscounted from 3.45 GHz at ss_hot (N = 30 read 27.7), where the cell without reset still divided at 3.55 GHz.
- Run: netlist/divider.spice at p = 0, 4, 7 on a 40 ps-edge clock behind 300 Ohm, ss_hot, scratch ngspice deck swept from 2.7 to 4.2 GHz and then in 50 MHz steps from 3.4 GHz, beside the same deck on the cells without reset.
- Cause: modin falling must raise x2 before the next clk edge (the chain's critical path, see the note on the modin setup path); the extra series device made that pull-up three pfets deep.
- Fix: M35 sits under M18 only. In the hold modin is high (the next cell's modout is held high, or tied high in the last cell), so M19 is off and cutting the q branch is enough to hold x2 low; the modin branch stays two pfets deep.
- Run that shows the fix: the same sweep divides correctly to 3.55 GHz and fails at 3.6 GHz, as the cell without reset does; div_tb_speed gives fmax_ok = 1 at tt, ss_hot and ff_cold.
