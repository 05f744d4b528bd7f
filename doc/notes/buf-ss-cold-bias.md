# cml_buf: no 2.4 GHz clock at ss, -40 C on the bias cell's current

- What failed: buf_tb at ss, 1.71 V, -40 C (the crossings' ss_cold) found no clock edges at 2.4 and 2.7 GHz. edge_ps read 1877 and duty_pct 0 at 2.4 GHz, so every buf_tb row went without a value. At 2.1 GHz the same run gave 54.2 ps and 48.3 %.
- Run that showed it: `tclsh crossings/run.tcl buf_tb ss_cold` on 90a3b47 (main with the block benches' and the oscillator's branches merged), 29 s of CPU. The first pass, on main's buf_tb with an ideal 50 uA into ibias, met every row there (54.3 ps, 50.3 %). `signoff sim signoff/lazor.toml buf_tb --corner ss_hot --at temp=-40` on 4f1e4b7 gives the same: no edges, every row without a value.
- Cause: the merged buf_tb takes ibias from the bias cell, which gives 34.1 uA at ss, -40 C against the 50.6 uA at tt that cml_buf is sized for (a scratch copy of buf_tb on signoff's headers, 4f1e4b7). Both tails fall by a third with it. Stage 2's swing at d_p fell from 0.71 V at tt to 0.49 V, the self-biased inverter gave b_p only 0.55-0.98 V, and clk_drv's input never crossed its threshold.
- Fix: more tail current per bias microamp, with the loads and the bias cell unchanged. A larger stage-1 load was tried in the scratch deck and dropped, because its pole cost the 2.7 GHz duty (44.4 %).
  - Attempt 1 (99b6cff): stage-2 tail x12 (600 uA at tt, was 400). At ss, -40 C, 2.4 GHz met its rows, but the 2.7 GHz duty read 44.6 %, and a scratch run started at 2.7 GHz gave no clock. Stage 1's 0.45 V swing did not switch the larger tail fully.
  - Attempt 2 (2a8ba1c, kept): stage-1 tail x8 as well (400 uA at tt, was 300). Stage 1 then swings 0.66 V at tt and about 0.45 V at ss, -40 C into the same stage-2 pair.
- Run that shows the fix: `signoff sim signoff/lazor.toml buf_tb --corner CORNER` on 2a8ba1c, about 0.5 minutes of CPU a run. The own rows buf_edge_sscold and buf_duty_sscold now hold the cold case.

| figure | tt | ss_hot | ff_cold | ss, -40 C | ss, -40 C before |
|---|---|---|---|---|---|
| edge_ps | 43.53 | 51.97 | 35.43 | 54.31 | no edges |
| duty_pct | 50.79 | 50.66 | 50.28 | 50.30 | 0 |
| duty_2g7_pct | 50.87 | 50.63 | 50.27 | 49.07 | no edges |
| p_buf_mw | 2.76 | 2.65 | 2.98 | 1.68 | |
| cin_ff | 12.73 | 13.47 | 11.91 | 12.52 | |

At tt the fix raised p_buf_mw from 2.24 to 2.76 (the limit is 3) and cin_ff from 12.23 to 12.73. Edges and duty at tt moved by under 0.1 ps and 0.1 %. p_drv_mw is unchanged (19.10 mW at tt). At ff_cold it reads 20.96 mW before the fix (scratch deck) and after it, but the drv_power row is judged at tt only.

The osc bench at tt (`signoff sim signoff/lazor.toml osc --corner tt`, 16.5 minutes of CPU for its tt and tt, -40 C runs) reads nearly the same before and after the fix. On 4f1e4b7 it gave clock_duty 50.82 %, clock_edge 43.91 ps, f_low 2.08491 GHz and f_high 2.63302 GHz. On 2eaa976 it gives 50.94 %, 43.93 ps, 2.08482 GHz and 2.63290 GHz, so the range moves by about 0.1 MHz, in line with cin rising by 0.5 fF a side.
