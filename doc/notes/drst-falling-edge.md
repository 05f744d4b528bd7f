# drst: retimed on the falling edge of clk2, the chain lost its speed or its start at ss_hot

- What failed: drst clocked on the falling edge of clk2, with its slave's 3 um clocked pfet, clock inverter and holds on clk2 (about 6.3 um of gate), made div_tb_speed count n_p0 = 14 and n_p4 = 22 at 2.7 GHz at ss_hot (fmax_ok 0). With 3.7 um on clk2 (slave pfets 2 um, hold nfets 0.42 um, the master's hold unclocked) it counted, but one release gave its first fdiv edge 4 input periods after rstb (n_first_n16_4 = 4, rel_ok 0), and with the slave clocked through two or three local inverters q came a clk2 period late at every phase (first_dev 1 to 3, rel_ok 0).
- Run: `signoff sim signoff/lazor.toml div_tb_speed --corner ss_hot -j 1` on a4e7ded's cell and on scratch edits of cells/drst.spice (build/signoff/speed_ss_hot, speed_v8a and speed_v8b, speed_ss_hot2 and speed_ss_hot3).
- Cause: the 2/3 chain decides its start when rstb reaches it about 210 ps ahead of a clk2 rise at ss_hot (156 ps at tt, doc/notes/div-release-metastable.md), and a falling-edge drst puts q 100-230 ps after the fall, that is 100-230 ps ahead of the rise at 2.7 GHz: right at that point. Only a fast slave on clk2 itself kept q early enough, and its gate load slowed clk2 past what the chain needs at 2.7 GHz.
- Fix: drst samples on the rising edge of clk2 (06e9938). Its clock is one 1.0/0.5 um inverter on clk2 and a second behind it, and q rises two stages after the rise, most of a clk2 period before the chain's next decision point. The design review's R18 asks for the falling edge; the rising edge keeps its aim, one phase of the chain's clock for every release.
- Run that shows the fix: div_tb_speed at ss_hot on 06e9938 with fmax_ok 1, rel_ok 1 and first_dev 0 to 2, and div_tb_release at ss_hot with rel_extra 0.
