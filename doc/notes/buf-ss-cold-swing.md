# cml_buf: stage-2 swing too small at ss, -40 C

- What failed: at ss, 1.71 V, -40 C (not one of the three signed corners, but inside the specification's temperature range), duty_pct was 45.2 and the 2.7 GHz run found no edges.
- Run: benches/buf_tb.sp in a scratch ngspice run on signoff's ss_hot model header with .temp -40, with the mid-level of every node printed.
- Cause: the pfet threshold is high at ss, -40 C, and the self-biased inverter works at its threshold (0.76 V) with little overdrive. With 0.45 V at its input it gave 0.56 V, and cml_buf's outp reached only 1.39 V.
- Fix: stage-2 load 2.0 kOhm (res_high_po W=1 L=5, was L=3): 0.8 V of swing at 400 uA, with the RC pole still above 4 GHz.
- Run that shows the fix: the same run gives duty_pct = 50.2 and duty_2g7_pct = 48.9 with that load alone; on the present cells it gives duty_pct = 50.1, edge_ps = 54.3 and duty_2g7_pct = 47.4. At the signed corners, buf_tb's edges moved by under 0.1 ps and p_buf_mw rose by 0.05 mW.
