# bias: 39 uA drawn with pd = 1

- What failed: with pd = 1 the cell still drew 39 uA from vdd, though every output was at zero.
- Run: bias_tb_startup at tt, copy X3 (pd = 1 until 2 us), supply current at 1.9 us (and an operating point with pd = 1: MD3 carried 39.4 uA).
- Cause: MD3 pulls the OTA output oa to vdd to turn MPR/MPC off; from oa the current ran backwards through MB into the tail node, forwards through MA into the diode ML1, and ML2 mirrored it to vss.
- Fix: MLS, an nfet in the common source of ML1/ML2, gated by pdb: the load opens in power-down. Both load transistors share it, so it adds no offset (2 mV drop at 10 uA).
- Run that shows the fix: bias_tb_startup at tt: i_pd_na = 1.48 (supply and all four outputs), 25.8 at ss_hot (junction and subthreshold leakage at 125 C).
