# vco: K_vco is not flat within +-10 % over 0.6-1.2 V, and the tuning shifts with temperature (open with pfet_01v8)

- What failed: R3 asks |K_vco| flat within +-10 % over vctrl 0.6-1.2 V; the osc bench reads +-17 to 19 % per band at tt, +-25 to 32 % at ss_hot and +-34 to 38 % at ff_cold (K at 0.6, 0.9 and 1.2 V; at the band nearest 2.4 GHz: tt -47.5/-67.3/-47.5, ss_hot -58.5/-56.4/-33.4, ff_cold -31.3/-67.3/-58.3 MHz/V). With the first varactor size the least band overlap at ss_hot was 78 % (designed target 100 %).
- Run that showed it: osc at tt, ss_hot and ff_cold (kvco_bNN_v0p6/v0p9/v1p2_mhzv); the pfet_01v8 C-V sweep at the three corners.
- Cause: the varactor's C-V midpoint moves -0.11 V at ss_hot (125 C) and +0.09 V at ff_cold (-40 C) against tt, so K peaks near 0.6-0.9 V at ss_hot and near 0.9-1.2 V at ff_cold, and part of the slope leaves 0.45-1.35 V at ss_hot. At one temperature, a gate swing of 0.3-0.5 V smooths the staggered C-V steps to no better than about +-18 %: with gates at vss or above, no group can centre below vctrl = 0.76 V (pfet_01v8 at L=0.15).
- Fix so far: varactor 13 % larger than the first cut and the bank LSB 2 % under the unit: least overlap 153.7 % (tt), 104.0 % (ss_hot), 170.9 % (ff_cold). Still open: the flatness. Proposed next: a vb that tracks the pfet threshold (a diode-connected pfet_01v8 hung from a divider tap) for all varactor gates, estimated from the C-V sweeps to halve the corner shift and the corner flatness to about +-20-27 %.
- Run that will show the fix: osc at the three corners (K flatness per band); the overlap figures above are from osc at tt, ss_hot and ff_cold with the present tank.

## Attempts on R14 (window 0.6-1.2 V)

K figures below are kvco_bNN at 0.6/0.9/1.2 V in MHz/V, for the band nearest 2.4 GHz at vctrl 0.9 V. Flatness is half the spread of those three over their midpoint, and "holding bands" are the bands whose range covers part of 2.34-2.46 GHz.

Attempt 1 (osc at tt, ss_hot and ff_cold). The varactor became four pfet_01v8_lvt groups of L=0.35 with 5 um fingers (W=80, 35, 40 and 45 per side), each coupled through a MIM of about 5x its largest C and biased through res_high_po with R x Cc = 6 ns. Their gates sit at vss and at 0.35, 0.65 and 0.95 V from a 50 uA res_high_po ladder, with Cf at 22.33 um. C-V sweeps of the kit's devices at 2.4 GHz set the choice: the lvt step sits at vctrl - vgate = 0.52 V at tt and moves -0.08 V at ss_hot and 0 to +0.04 V at ff_cold, where pfet_01v8 moves -0.14 and +0.10 V, so a gate at vss can hold K down to 0.6 V. A scratch network driven by a 2.4 GHz sine of the tank's swing gave the sizes, and it read the first design's K at tt within 2 MHz/V of the osc bench. The bench's ranges, overlaps, duty and edges were all met. Its K at 0.6 and 1.2 V were the end fits of the lag correction, which is a bench bug (see the note "osc bench: K_vco at the ends of the 0.6-1.2 V window was misread"). Recomputed from the run's own waveform with the bench's +-0.1 V fit, the K figures were tt band 13 -55.2/-55.6/-56.1, ss_hot band 7 -60.1/-58.1/-53.0 and ff_cold band 20 -49.5/-51.9/-53.0. Over the holding bands the worst flatness was +-4.7 % (tt), +-10.0 % (ss_hot, band 6, read on an up ramp) and +-6.3 % (ff_cold). Alternate bands differed by up to 3 MHz/V with the direction of their ramp.

Attempt 2 (osc at tt, ss_hot and ff_cold): the same tank, with the bench ramping every band up and then down. ngspice stopped at 2.106 us at every corner ("timestep too small" on band4's source), because band4's edge fell on a vctrl corner. No figures.

Attempt 3 (osc at tt, ss_hot and ff_cold): the same tank. The bench now rests vctrl 2 ns before a bit toggles and takes f and K as the mean of the up and the down ramp.

| corner | f_low (GHz) | f_high (GHz) | overlap (%) | duty (%) | edge (ps) | cport (fF) | band | K at 0.6/0.9/1.2 V | worst, holding bands | worst, all 32 bands |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.105 | 2.689 | 81.6 | 50.88 | 43.9 | 704 | 13 | -54.6/-56.3/-56.0 | +-3.2 % (band 9) | +-6.8 % (band 0) |
| ss_hot | 1.988 | 2.571 | 61.7 | 50.69 | 52.5 | 737 | 7 | -60.3/-59.1/-52.4 | +-7.4 % (band 6) | +-7.9 % (band 0) |
| ff_cold | 2.225 | 2.801 | 89.2 | 50.16 | 36.0 | 698 | 20 | -51.0/-51.6/-54.2 | +-4.9 % (band 15) | +-11.4 % (band 1) |

At ss, 1.71 V, -40 C the rows were met (f_low 2.009 GHz, f_high 2.631 GHz, overlap 55.1 %), but K there spreads +-34.9 % over the holding bands (band 9: -31.5/-63.8/-61.4): the lvt step sits 0.24 V higher there than at tt (the C-V sweep at ss, -40 C), and no gate can go below vss to follow it.

Result: attempt 3 is the best of the _lvt designs. R14's +-10 % holds at tt, ss_hot and ff_cold on every holding band and on every band at tt and ss_hot. At ff_cold, bands 0 to 3 (2.71-2.78 GHz at 0.9 V) reach +-10.7 to 11.4 %, because the larger swing there smears the vss group's step below 0.6 V. The designed 100 % overlap (a stretch row) is no longer reached, since a 0.6 V window at about 55 MHz/V spans only 1.6 to 1.9 band steps: 81.6, 61.7 and 89.2 %, against the signed 25 %.

Set aside: the _lvt designs of attempts 1 to 3 are not in the product, because requirement 1 of the specification names pfet_01v8 for the varactors. The tank in place is the two-group pfet_01v8 design of "Fix so far" above. With the bench of attempt 3 and the 0.6-1.2 V window (osc at tt, ss_hot and ff_cold, on the tree committed with this paragraph) it reads +-17.7, +-26.5 and +-35.8 % over the bands that hold 2.34-2.46 GHz (band 13 at tt: -47.5/-67.3/-48.2 MHz/V; band 7 at ss_hot: -58.8/-56.4/-34.6; band 20 at ff_cold: -31.9/-67.2/-58.7), with every osc row met (overlap 91.3, 47.4 and 106.8 %). The flatness stays on signoff/pending (R14_window); the model bench's bandwidth and margin rows, which it guards, are met at every corner with this tank.
