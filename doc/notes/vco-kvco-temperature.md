# vco: K_vco is not flat within +-10 % over 0.6-1.2 V, and the tuning shifts with temperature (open)

- What failed: R3 asks |K_vco| flat within +-10 % over vctrl 0.6-1.2 V; the osc bench reads +-17 to 19 % per band at tt, +-25 to 32 % at ss_hot and +-34 to 38 % at ff_cold (K at 0.6, 0.9 and 1.2 V; at the band nearest 2.4 GHz: tt -47.5/-67.3/-47.5, ss_hot -58.5/-56.4/-33.4, ff_cold -31.3/-67.3/-58.3 MHz/V). With the first varactor size the least band overlap at ss_hot was 78 % (designed target 100 %).
- Run that showed it: osc at tt, ss_hot and ff_cold (kvco_bNN_v0p6/v0p9/v1p2_mhzv); the pfet_01v8 C-V sweep at the three corners.
- Cause: the varactor's C-V midpoint moves -0.11 V at ss_hot (125 C) and +0.09 V at ff_cold (-40 C) against tt, so K peaks near 0.6-0.9 V at ss_hot and near 0.9-1.2 V at ff_cold, and part of the slope leaves 0.45-1.35 V at ss_hot. At one temperature, a gate swing of 0.3-0.5 V smooths the staggered C-V steps to no better than about +-18 %: with gates at vss or above, no group can centre below vctrl = 0.76 V (pfet_01v8 at L=0.15).
- Fix so far: varactor 13 % larger than the first cut and the bank LSB 2 % under the unit: least overlap 153.7 % (tt), 104.0 % (ss_hot), 170.9 % (ff_cold). Still open: the flatness. Proposed next: a vb that tracks the pfet threshold (a diode-connected pfet_01v8 hung from a divider tap) for all varactor gates, estimated from the C-V sweeps to halve the corner shift and the corner flatness to about +-20-27 %.
- Run that will show the fix: osc at the three corners (K flatness per band); the overlap figures above are from osc at tt, ss_hot and ff_cold with the present tank.
