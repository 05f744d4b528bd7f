# vco: start-up margin short at ss, 1.71 V, -40 C

- What failed: vco_tb's startup_margin at ss, 1.71 V, -40 C (row vco_startup_sscold) was 1.76 against 2, with 2.19 at ss_hot and 3.03 at tt.
- Run that showed it: `signoff sim signoff/lazor.toml vco_tb --corner ss_hot` on 18f67e2 (ss_hot temp=-40: gtot -3.99 mS, gtank 5.23 mS), and the operating point of that deck.
- Cause: headroom, not the bias current. In the cold the lvt nfet took Vgs 0.69 V and the pfet_01v8 half Vsg 0.96 V (|Vth| 0.92 V), so 1.64 V of the 1.71 V supply went to the pair. The tail was left with 66 mV in triode, and the pair carried 1.0 mA of the mirror's 2.4 mA with both halves near threshold. A larger tail or bias current can't help there, because the tail is already a closed switch.
- Fix: the pfet half is pfet_01v8_lvt W=240 L=0.35 (its minimum L), the nfet half W=200, and the tail 26 x the diode. The tail is in saturation at ss, -40 C again (top at 1.49 V), and the extra 200 uA buys back the margin that the longer pfet loses at ss_hot.
- Run that shows the fix: vco_tb at ss_hot on 72e8943: startup_margin 3.01 at ss, -40 C and 2.10 at ss_hot; at tt 2.95 with p_mw 4.87; at ff_cold 3.90.

## How the sizes were chosen

A scratch copy of vco_tb took the core's sizes as parameters and ran on signoff's own headers of the vco_tb runs above (tree of 18f67e2). Besides the margin it printed the core's differential capacitance at f0 and the AC resonance of band 0 at vctrl 0.6 V, as a guide to range_high. The core is about 0.49 pF of the 1.8 pF tank at band 0, so its width costs range_high directly.

| core (tail x24 unless given) | margin ss, -40 C | margin ss_hot | margin tt | core C at ss_hot (fF) |
|---|---|---|---|---|
| as before: pfet_01v8 W=360 L=0.15, nfet W=160 | 1.77 | 2.19 | 3.03 | 484 |
| nfet W=240 | 1.92 | | 3.13 | |
| pfet_01v8 W=480 | 1.89 | | 3.07 | |
| pfet bulk tied to top | 1.86 | | 3.01 | |
| pfet_01v8_lvt W=240 L=0.35 | 2.78 | 1.94 | 2.72 | 494 |
| the same, tail x26 | 2.91 | 2.05 | 2.87 | 500 |
| the same, nfet W=200 (the fix) | 3.02 | 2.10 | 2.95 | 546 |

Widening either half of the plain pair gains only about 30 mV of headroom per doubling, because both devices sit in weak inversion in the cold. A pfet_01v8 and pfet_01v8_lvt half in parallel (W 120-240 each) did no better than the lvt half alone at ss_hot (2.01-2.03 with tail x26) and lost 0.1-0.5 at ss, -40 C.

The vco_tb bench sinks an ideal 100 uA from the diode, while bias_tb_startup gives 67 uA at ss, -40 C and 108 uA at ss_hot. With 67 uA the same scratch deck reads 2.34 for the new core and 1.57 for the old one. With 108 uA at ss_hot the new core reads 2.21.

The tail at 2.6 mA is as far as the 5 mW row at tt allows (4.87 mW, vco_tb at tt on 72e8943). At ff_cold (1.89 V) the core draws 5.17 mW, which the row does not judge since the budget is stated at tt.

Phase noise was not estimated, since the noise bench is not built yet. The tank amplitude stays where it was (vco_tb amp_v 0.779 V at tt and 0.654 V at ss_hot, against 0.779 and 0.657 V before), and rises from 0.698 to 0.760 V at ss, -40 C. The lvt pfet has 1.6 times the gate area of the old half, which should lower its flicker noise, and the tail's mirror and its filter Cb are unchanged.

The oscillator rows were rerun with the new core through benches/osc.py on signoff's header and cells of the osc run of 72e8943 (the ff_cold header from the vco_tb run at ff_cold). `signoff sim` stopped that bench at its 10-minute limit at tt and ss_hot, with the machine loaded by other runs (13-16 on 8 cores), so each corner was run directly instead. Before is the README's CI run of 196e139.

| osc figure (limit) | tt | ss_hot | ff_cold | ss, -40 C |
|---|---|---|---|---|
| f_low_ghz (≤ 2.34) | 2.085 (2.104 before) | 1.965 (1.988) | 2.202 (2.225) | 2.008 (2.005) |
| f_high_ghz (≥ 2.46) | 2.633 (2.693) | 2.511 (2.570) | 2.740 (2.810) | 2.603 (2.632) |
| overlap_pct (≥ 25) | 97.5 (91.3) | 53.7 (47.4) | 113.5 (106.8) | 75.7 (70.1) |
| duty_pct (45-55) | 50.82 (50.88) | 50.67 (50.69) | 50.16 (50.16) | 49.60 (49.29) |
| edge_ps (≤ 60) | 43.9 (43.9) | 52.5 (52.5) | 36.0 (36.0) | 54.7 (54.7) |
| cport_ff | 772 (775) | 819 (819) | 729 (736) | 648 |
| CPU (user + system, s) | 401 | 409 | 513 | 434 |

The core's extra capacitance moves every band down by about 1 to 2.5 %, so f_high at ss_hot falls from 2.570 to 2.511 GHz, still 51 MHz above the limit. The overlap rises by 5 to 7 points at every corner, which was not looked into further.

The start-up bench, which feeds the core from the bias cell itself, reads 73.3 ns at ss_hot and 76.1 ns at ss, -40 C against 500 ns (`signoff sim signoff/lazor.toml startup --corner ss_hot` on 72e8943's cells, 362 s of CPU for both). The CI run of 196e139 read 63.1 and 73.0 ns.
