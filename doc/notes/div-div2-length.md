# div2: twice-minimum length too slow at 2.7 GHz

- What failed: div2 at L = 0.3 um (twice minimum, against flicker noise as the tool-trap notes advise), first with the widths of the L = 0.15 um cut and then with them widened by a third to a half, stopped dividing at 2.7 GHz.
- Run: div2 alone on the div_tb_speed stimulus (ideal rail-to-rail clock, 40 ps edges, 20 fF on q), ss_hot, scratch ngspice deck: no q edges at 2.7, 3.0, 3.2 and 3.6 GHz, while tt at 2.4 GHz still divided.
- Cause: the 185 ps half period at 2.7 GHz must hold stage 1's rise through two series pfets and the y/qo evaluation through two series nfets; at L = 0.3 and ss, 1.71 V, 125 C these stacks are about twice as slow and the loop misses the half period.
- Fix: div2 stays at L = 0.15 um: speed does not allow the longer length here (nor in div23: see the note "div23: modin setup path of the first cell missed at twice-minimum length").
- Run that shows the fix: the same scratch deck divides by 2 from 0.3 to 5 GHz at ss_hot (with 80 ps edges to 3.5 GHz); div_tb_speed at ss_hot gives fmax_ok = 1.
