# clk_drv: the plan's taper of 4 with uncoupled chains lost the duty at ss_hot, 2.7 GHz

- What failed: clk_drv with the plan's taper of 4 (n 1.1, 4.4, 17.5, 70 um, p/n 2.6) and no coupling between the chains gave duty_2g7_pct = 44.7 at ss_hot. It also gave duty_pct = 48.1 at ss_hot and 53.0 at tt at 2.4 GHz, and clk_p and clk_n were 9 ps apart.
- Run: benches/buf_tb.sp with that sizing and the cml_buf of that time (DC-coupled inputs, stage-2 load L=3), in a scratch ngspice run on signoff's model header (the combined models) at ss_hot and tt.
- Cause: at ss_hot the inner edges are slow against the half period (185 ps at 2.7 GHz). Each inverter's small rise/fall difference then shows as a duty error. A taper of 4 gives the slowest inner edges, and nothing ties the two chains' edges together.
- Fix: a taper of 3 (n 2, 6, 18, 54 um) and weak back-to-back inverters (0.25 of the stage that drives the node) joining p1/n1, p2/n2 and p3/n3. A late edge on one chain is pulled by the opposite edge on the other, so rises and falls meet half-way. The final stage is 54 / 140 um rather than the design review's 70 / 180 um, which keeps clk_drv under 20 mW with the couplers.
- Run that shows the fix: `signoff sim signoff/lazor.toml buf_tb` gives duty_2g7_pct = 50.46 (ss_hot) and duty_pct = 50.71 (tt), with p_drv_mw = 19.12 at tt and edge_ps = 51.94 at ss_hot.
