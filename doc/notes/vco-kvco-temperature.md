# vco: K_vco is not flat within +-10 % over 0.6-1.2 V with the tank in place (open)

- What failed: R3 asks |K_vco| flat within +-10 % over vctrl 0.6-1.2 V; the osc bench reads +-17 to 19 % per band at tt, +-25 to 32 % at ss_hot and +-34 to 38 % at ff_cold (K at 0.6, 0.9 and 1.2 V; at the band nearest 2.4 GHz: tt -47.5/-67.3/-47.5, ss_hot -58.5/-56.4/-33.4, ff_cold -31.3/-67.3/-58.3 MHz/V). With the first varactor size the least band overlap at ss_hot was 78 % (designed target 100 %).
- Run that showed it: osc at tt, ss_hot and ff_cold (kvco_bNN_v0p6/v0p9/v1p2_mhzv); the pfet_01v8 C-V sweep at the three corners.
- Cause: the varactor's C-V midpoint moves -0.11 V at ss_hot (125 C) and +0.09 V at ff_cold (-40 C) against tt, so K peaks near 0.6-0.9 V at ss_hot and near 0.9-1.2 V at ff_cold, and part of the slope leaves 0.45-1.35 V at ss_hot. At one temperature, a gate swing of 0.3-0.5 V smooths the staggered C-V steps to no better than about +-18 %: with gates at vss or above, no group can centre below vctrl = 0.76 V (pfet_01v8 at L=0.15).
- Fix so far: the tank in place is still the first two-group pfet_01v8 design (gates at vss and at 0.26 V; see "Set aside" below for its figures with the 0.6-1.2 V window). The best pfet_01v8 design found, attempt 5 below (three groups, one of them on its accumulation edge), reads +-8.6 % at tt, +-8.8 % at ss_hot and +-13.6 % at ff_cold over the holding bands, but it more than doubles the oscillator's vctrl port (1.63-1.72 pF against 0.70-0.82 pF), and with the present filter model/loopmath.py gives about 51 deg of margin at 2 MHz (55 MHz/V, 6 ns of delay), against the phase_margin row's 55 deg. It needs the filter resized with it, so it is not in the product yet.
- Run that shows the fix: none yet for the tank in place; attempts 4 and 5 below for the three-group design.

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

Set aside: the _lvt designs of attempts 1 to 3 are not in the product, because requirement 1 of the specification names pfet_01v8 for the varactors. The tank in their place is the first two-group pfet_01v8 design (gates at vss and at 0.26 V). With the bench of attempt 3 and the 0.6-1.2 V window (osc at tt, ss_hot and ff_cold, on the tree committed with this paragraph) it reads +-17.7, +-26.5 and +-35.8 % over the bands that hold 2.34-2.46 GHz (band 13 at tt: -47.5/-67.3/-48.2 MHz/V; band 7 at ss_hot: -58.8/-56.4/-34.6; band 20 at ff_cold: -31.9/-67.2/-58.7), with every osc row met (overlap 91.3, 47.4 and 106.8 %). The flatness stayed on signoff/pending (R14_window); the model bench's bandwidth and margin rows, which it guards, were met at every corner with that tank.

How the pfet_01v8 tanks below were sized. Each candidate group (L, gate bias, MIM ratio) was driven on its own by a 2.4 GHz sine pair of the tank's swing, and its effective capacitance was read from the fundamental of the drive current, with vctrl stepped by alter in one session at each corner and at three swings. The groups add exactly there, so a minimax fit over the widths gave the flattest sum. Gate biases that track the pfet threshold (a diode-connected pfet_01v8 from a ladder tap) or move against it gained about 1 % in that fit, because the shape changes more with the swing than with the bias, so the taps stay a plain res_high_po ladder. An oscillator deck that holds vctrl 40 ns at each 50 mV step checked each candidate. It showed that with a 50 uA ladder the tapped gates were still 90 mV below their taps 40 ns after the oscillator started: the taps' 8 kOhm drives the MIMs of both sides, about 50 ns. The ladder carries 150 uA since.

Attempt 4 (osc at tt, ss_hot and ff_cold). Group 1: L=0.15, W=440, MIM 9x its largest C, gates at vss through 2 kOhm. Group 2: L=0.15, W=340, MIM 3x, gates at vb1 = 0.55 V. Group 3: L=0.5, W=60, MIM 5x, gates at vb = 1.10 V. Cf is 19.54 um, and the bench's W_GROUP is (1.32, 0.47, -0.79).

| corner | f_low (GHz) | f_high (GHz) | overlap (%) | duty (%) | edge (ps) | cport (fF) | band | K at 0.6/0.9/1.2 V | worst, holding bands | worst, all 32 bands |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.104 | 2.707 | 66.2 | 50.84 | 43.9 | 1610 | 13 | -51.3/-59.8/-52.0 | +-8.5 % (band 10) | +-11.1 % (band 0) |
| ss_hot | 1.994 | 2.598 | 52.6 | 50.64 | 52.5 | 1664 | 8 | -56.0/-59.6/-59.6 | +-4.0 % (band 11) | +-8.3 % (band 31) |
| ff_cold | 2.216 | 2.809 | 101.2 | 50.15 | 36.0 | 1611 | 19 | -50.2/-59.8/-47.0 | +-12.0 % (band 19), +-16.4 % (band 24) | +-18.9 % (band 30) |

Every osc row but the stretch row band_overlap_designed was met, and so were the rows at ss, 1.71 V, -40 C (overlap 46.3 %). The holding bands were within +-10 % at tt and ss_hot, and K peaked at 0.9 V at ff_cold. The held-vctrl deck read band 20 and band 24 at ff_cold as -47.1/-58.4/-49.4 and -44.4/-54.1/-44.0 MHz/V, so the bench reads K at 1.2 V up to 5 MHz/V below the held value there. On the bench's ramps the gates of groups 2 and 3 lag by 35 to 56 mV (ff_cold, band 20) and settle with about 16 ns, and their shares of K change along the window, which the fixed W_GROUP weights can't follow.

Attempt 5 (osc at tt, ss_hot and ff_cold). The fit was corrected at each corner by attempt 4's ratio of bench to fit at 0.6, 0.9 and 1.2 V (averaged over the holding bands, within 2 %) and traded ss_hot's margin for ff_cold. Group 1: W=400, MIM 12x, 2 kOhm. Group 2: W=400, MIM 3x, vb1 = 0.55 V. Group 3: W=64.8, MIM 5x, vb = 1.15 V. Cf is 19.37 um, and W_GROUP is (1.31, 0.58, -0.89).

| corner | f_low (GHz) | f_high (GHz) | overlap (%) | duty (%) | edge (ps) | cport (fF) | band | K at 0.6/0.9/1.2 V | worst, holding bands | worst, all 32 bands |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.105 | 2.708 | 56.8 | 50.84 | 43.9 | 1646 | 13 | -48.5/-56.3/-51.8 | +-8.6 % (band 10) | +-12.3 % (band 0) |
| ss_hot | 1.996 | 2.600 | 46.3 | 50.64 | 52.5 | 1716 | 8 | -52.5/-57.9/-60.8 | +-8.8 % (band 10) | +-12.8 % (band 30) |
| ff_cold | 2.216 | 2.808 | 90.0 | 50.15 | 36.0 | 1626 | 19 | -47.3/-55.1/-46.7 | +-13.6 % (band 24) | +-16.9 % (band 30) |

Every osc row but band_overlap_designed was met, and so were the rows at ss, 1.71 V, -40 C (f_low 2.019 GHz, f_high 2.664 GHz, overlap 30.1 %, against attempt 4's 46.3 %). vco_tb gives a start-up margin of 2.90 (tt), 2.13 (ss_hot) and 3.70 (ff_cold), 1.71 at ss, 1.71 V, -40 C (1.79 with attempt 3's tank), and 4.82 mW at tt. Every holding band at tt and ss_hot is within +-10 %. At ff_cold, bands 15 to 19 and 21 are within it, and bands 20 and 22 to 24 read +-10.2, 10.8, 10.9 and 13.6 %. The held-vctrl deck reads band 20 and band 24 at ff_cold as -43.6/-53.3/-50.2 and -40.9/-49.5/-44.6 MHz/V (+-10.1 and +-9.5 % at the three points), but between them the curve peaks near 0.75 V and spreads +-12 to 13 % over the window.

Result: attempt 5 is the flattest pfet_01v8 design, and it is not in the product (see "Fix so far"). The limit is the vss group. Its gates can't go below vss, so its step sits at vctrl 0.76 V at tt, 0.62 V at ss_hot and 0.86 V at ff_cold, and every other group moves with it. The shape also changes with the tank's swing, which falls from 0.51 V on band 0 to 0.37 V on band 31 at tt, so the bands far from 2.4 GHz spread +-12 to 17 %. At ss, 1.71 V, -40 C K spreads +-51 % over the holding bands (band 10: -23.6/-50.8/-69.1 MHz/V), where every step sits higher still. Note that the flat sum costs varactor area: in the fit the third group takes away about 0.9 of the net slope at tt, so the vctrl port grows from 0.70 pF (attempt 3) to 1.63-1.72 pF. With the present filter (24 kOhm, 20.1 pF and 0.10 pF), 55 MHz/V and a 6 ns loop delay, model/loopmath.py puts the phase margin at a 2 MHz crossover at 51 degrees with a 1.61 pF port, against 63 with 0.70 pF, so the filter must be set again from the model bench.
