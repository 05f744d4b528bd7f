# divider bench: no operating point at ff_cold with the supply on at t = 0

- What failed: the divider deck hung in its initial operating point at ff_cold (p = 7): dynamic and true gmin stepping and source stepping all failed, and the transient never started.
- Run: netlist/divider.spice on an ideal 2.7 GHz clock, p = 7, ff_cold, scratch ngspice deck with vdd and the p levels as DC sources.
- Cause: the TSPC stages have no unique DC state with the clock stopped (x, y, qo loops of three dynamic stages), and at -40 C the solver found none it could converge to.
- Fix: the benches ramp each supply from 0 V over 0.5 ns and start the clock after it (the operating point is then all zeros); p pins are tied to the instance's own supply or ground, never above it while it ramps.
- Run that shows the fix: div_tb_speed at ff_cold (n_p7 = 30, fmax_ok = 1); fcnt_tb uses the same ramp.
