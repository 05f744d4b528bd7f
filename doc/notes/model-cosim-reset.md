# ctrl in d_cosim: outputs at 0 until the first reference edge

- What failed: with rst_n low from t = 0, every output of the Verilator library read 0 (pd and pfd_rst too, where reset gives 1) until 5.1 ns, the first rising ref edge plus the output delay.
- Run: `ngspice -b` on a copy of model/cosim_check.sp whose library vlnggen built from ctrl and model/fcnt.sv with no extra Verilator option, the output events printed with eprint.
- Cause: Verilator is two-state and starts rst_n at 0, so the asynchronous reset never sees a falling edge and is applied only by the first rising ref edge, through the `if (!rst_n)` branch.
- Fix: model/cosim.py passes --x-initial-edge to Verilator, which gives the time-zero edge, so the reset acts at once.
- Run that shows the fix: the same deck prints every output at its reset value at 0.1 ns (pd, pfd_rst 1, band 16, icp 14, p 4); tests/test_cosim.py checks that row.
