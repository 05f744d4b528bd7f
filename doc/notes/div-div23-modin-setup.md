# div23: modin setup path of the first cell missed at twice-minimum length

- What failed: with div23 at L = 0.3 um the chain divided by 8..16 in steps of 1 per two codes (N = 8, 10, 10, 12, 12, 14, 14, 16 for p = 0..7) instead of 16..30.
- Run: netlist/divider.spice on an ideal 2.4 GHz clock (the div_tb_speed stimulus), tt, scratch ngspice deck, N from the fdiv period.
- Cause: the Vaucher chain's critical path: clk2 -> first cell's q1 -> second cell's end-of-cycle flip-flop -> mod1 must reach the first cell's FF2 (x2 = NAND(q, modin)) within one clk2 period (833 ps at 2.4 GHz); at L = 0.3 it took about 680 ps plus setup, so the first cell sampled a stale modin and emitted fdiv twice per chain cycle.
- Fix: div23 at L = 0.15 um (this path, not the clock path, sets the length); the chain then divides correctly up to 3.5 GHz input at ss_hot and fails first at 4 GHz, 30 % above 2.7 GHz.
- Run that shows the fix: div_tb_speed at tt, ss_hot and ff_cold: n_p0 = 16, n_p4 = 24, n_p7 = 30, fmax_ok = 1, fmin_ok = 1.
