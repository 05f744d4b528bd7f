# vco: varactor gate bias of 0.45 V gave a positive K_vco below vctrl = 0.9 V

- What failed: with the gates AC-coupled and biased at 0.45 V (the plan's V_B), the varactor capacitance fell as vctrl rose from 0.45 to 0.9 V and rose above it: K_vco changed sign at 0.9 V.
- Run that showed it: a small-signal C-V sweep at 2.4 GHz of pfet_01v8 (W=10, L=0.15 to 1.0; gate at 0 V, source, drain and well swept -1.2 to 2.6 V) at tt, ss_hot and ff_cold.
- Cause: the kit's pfet_01v8 has its depletion minimum at Vgs = -0.45 V and its inversion midpoint at Vgs = -0.76 V (L=0.15) to -0.96 V (L=0.5) at 27 C; above Vgs = 0 the well accumulates and the capacitance rises again. A gate at 0.45 V puts the minimum, not the midpoint, at vctrl = 0.9 V.
- Fix: main group (L=0.15 and L=0.18) with its gates at vss through 3 kOhm (midpoints 0.76 and 0.81 V), a staggered group (L=0.35) on vb = 0.26 V (midpoint 1.2 V); the tank swing (0.3-0.5 V on the gates) smooths the steps into one slope.
- Run that shows the fix: osc at tt, ss_hot and ff_cold: every kvco_bNN_* figure negative (the frequency falls as vctrl rises in every band).
