# Crossings of the specification's ranges

The sign-off corners pair slow devices with high passives, a low supply and heat (ss_hot), and
fast devices with low passives, a high supply and cold (ff_cold). The specification's ranges
also allow the crossings below, which no CI corner holds. Each block's shortest bench was run
once at each of them, outside CI.

| corner | process | vdd (V) | temp (°C) | res, cap | crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | slow and cold (the ss_hot corner run cold) |
| ff_hot_lv | ff | 1.71 | 125 | low | fast and hot at low supply |
| ff_rc_high | ff | 1.89 | -40 | high | passives against transistors: high with ff |
| ss_rc_low | ss | 1.71 | 125 | low | passives against transistors: low with ss |

The corners live in crossings/lazor-crossings.toml, which includes signoff/lazor.toml, so the
benches, cells and rows are the sign-off's own and nothing is copied. CI reads only signoff/, so
it never runs them. `make crossings` repeats every run below, two at a time, and keeps each run's output in
build/crossings/BENCH.CORNER.txt; make stops with an error where a run misses a row or cannot
run. One run is

    signoff sim crossings/lazor-crossings.toml BENCH --corner CORNER --at temp=TEMP -j 1

with TEMP the corner's own temperature. `--corner` judges every row of the bench at the corner
given, so without `--at` each row held at ss_hot and -40 °C would run the bench a second time at
this corner's process and supply with -40 °C, which is no crossing. Rows that the sign-off holds
at tt alone (power) and stretch rows are printed and marked "tt row" or "stretch" below, and they
are not counted as misses.
The twin rows held at ss, 1.71 V and -40 °C (the `_sscold` rows) read the same figure as their
plain row at every crossing, and are left out of the table.

## First pass: main's blocks

Every run of this pass simulated main's benches and cells at 18f67e2 unchanged. The commits in
the runs table add only the crossings configuration, its script and its tests. A missed row is
in bold.

| row | bench | unit | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| bias_start | bias_tb_startup | ns | 134.5 | 94.5 | 124.5 | 71.5 |
| bias_icp_r | bias_tb_startup |  | 0.9647 | 0.9965 | 0.9884 | 0.9852 |
| bias_power (tt row) | bias_tb_startup | mW | 0.1104 | 0.1665 | 0.1227 | 0.1836 |
| vtap_taps | vtap_tb | V | 0.8508 | 0.8505 | 0.9415 | 0.8497 |
| vtap_settle | vtap_tb | ns | 261.2 | 193.6 | 213.1 | 214 |
| vtap_rout | vtap_tb | kOhm | 3.267 | 2.423 | 2.566 | 2.68 |
| vtap_leak | vtap_tb | nA | 0.00109 | 2.004 | 0.00109 | 0.4361 |
| vtap_vlo | vtap_tb | V | 0.567 | 0.5671 | 0.6272 | 0.567 |
| vtap_vhi | vtap_tb | V | 1.141 | 1.14 | 1.262 | 1.14 |
| pfd_stall | pfd_tb_pe |  | 1 |  |  |  |
| pfd_pe_window | pfd_tb_pe |  | 1 |  |  |  |
| pfd_reset | pfd_tb_pe | ps | 443.1 |  |  |  |
| pfd_release | pfd_tb_pe |  | 1 |  |  |  |
| cp_match | cp_tb_match | % | 0.522 | 1.522 | 0.365 | 1.162 |
| cp_current | cp_tb_match | uA | 218.8 | 218.3 | 221.2 | 221.5 |
| cp_off | cp_tb_match | nA | -0.01991 | -4.106 | 0.01984 | -2.095 |
| cp_compliance | cp_tb_match | % | 4.993 | 5.736 | 2.083 | 6.138 |
| polarity | polarity | MHz | 3.693 | 1.577 | 3.238 | 1.905 |
| divider_fmax | div_tb_speed |  | 1 | 1 | 1 | 1 |
| divider_fmin | div_tb_speed |  | 1 | 1 | 1 | 1 |
| divider_reset | div_tb_speed |  | 1 | 1 | 1 | 1 |
| divider_release | div_tb_speed |  | 1 | 1 | 1 | 1 |
| divider_power (tt row) | div_tb_speed | mW | 0.4788 | 0.5203 | 0.5945 | 0.5038 |
| buf_edge | buf_tb | ps | 54.29 | 45.38 | 35.41 | 51.97 |
| buf_duty | buf_tb | % | 50.27 | 51.41 | 50.19 | 50.66 |
| buf_power (tt row) | buf_tb | mW | 1.75 | 2.349 | 2.444 | 2.03 |
| drv_power (tt row) | buf_tb | mW | 16.42 | 18.1 | **20.99 missed** | 17.27 |
| buf_cin | buf_tb | fF | 12.6 | 11.77 | 12.59 | 11.72 |
| vco_startup | vco_tb |  | **1.764 missed** | 2.688 | 3.264 | 2.675 |
| vco_power (tt row) | vco_tb | mW | 3.961 | 4.326 | 4.643 | 4.273 |
| startup | startup | ns | 72.97 | 50.51 | 51.78 | 45.09 |

Two rows missed. vco_startup reads 1.764 at ss_cold, the figure that the sign-off's own row
vco_startup_sscold already showed (ss_hot run at -40 C) and that was open on signoff/pending.
drv_power reads 20.99 mW at ff_rc_high, but the row is held at tt alone (19.1 mW there). At
1.89 V the driver's CV^2 f power rises by (1.89/1.8)^2 = 1.10, which accounts for all of it, so
it is no crossing miss.

Nothing else came near its limit. The closest were vtap_taps at ff_rc_high (0.942 V against
0.96 V: the taps follow vdd/2, and at 1.89 V the middle tap sits at 0.945 V by design) and
cp_compliance at ss_rc_low (6.1 % against 10 %). Two figures without a row moved a long way
at ff_hot_lv. The bias cell draws 908 nA in power-down there (25.8 nA at ss_rc_low, 0.06 nA at
ss_cold), which is subthreshold leakage of the fast devices at 125 C. The vtap switches leak
2.0 nA (row limit 10 nA).

The osc bench did not run in this pass. At ss_cold it stopped at its 10-minute time-out: the
time-out counts wall minutes, and the machine carried a load of about 15 on 8 cores. The
crossings configuration now sets patience = 3. The runs at ff_hot_lv and ff_rc_high were
stopped before their time-out, when this pass gave way to the second. pfd_tb_pe ran at ss_cold
only, and fcnt_tb did not run, since both benches were rewritten on the block benches' branch
and the second pass runs the new ones.

| bench | corner | commit | CPU s |
|---|---|---|---|
| bias_tb_startup | ss_cold | b7257b7 | 7 |
| bias_tb_startup | ff_hot_lv | ca36157 | 7 |
| bias_tb_startup | ff_rc_high | ca36157 | 8 |
| bias_tb_startup | ss_rc_low | ca36157 | 7 |
| vtap_tb | ss_cold | b7257b7 | 121 |
| vtap_tb | ff_hot_lv | ca36157 | 129 |
| vtap_tb | ff_rc_high | ca36157 | 137 |
| vtap_tb | ss_rc_low | 6415897 | 121 |
| pfd_tb_pe | ss_cold | b7257b7 | 308 |
| cp_tb_match | ss_cold | ca36157 | 197 |
| cp_tb_match | ff_hot_lv | 6415897 | 133 |
| cp_tb_match | ff_rc_high | 6415897 | 229 |
| cp_tb_match | ss_rc_low | 6415897 | 142 |
| polarity | ss_cold | 6415897 | 138 |
| polarity | ff_hot_lv | 6415897 | 126 |
| polarity | ff_rc_high | 6415897 | 146 |
| polarity | ss_rc_low | 6415897 | 140 |
| div_tb_speed | ss_cold | 6415897 | 269 |
| div_tb_speed | ff_hot_lv | 6415897 | 284 |
| div_tb_speed | ff_rc_high | 6415897 | 297 |
| div_tb_speed | ss_rc_low | 6415897 | 287 |
| buf_tb | ss_cold | ca36157 | 14 |
| buf_tb | ff_hot_lv | 6415897 | 13 |
| buf_tb | ff_rc_high | 6415897 | 14 |
| buf_tb | ss_rc_low | 6415897 | 13 |
| vco_tb | ss_cold | 6415897 | 7 |
| vco_tb | ff_hot_lv | 6415897 | 5 |
| vco_tb | ff_rc_high | 6415897 | 7 |
| vco_tb | ss_rc_low | 6415897 | 6 |
| startup | ss_cold | 3315abb | 194 |
| startup | ff_hot_lv | 3315abb | 192 |
| startup | ff_rc_high | 1e132b3 | 232 |
| startup | ss_rc_low | 1e132b3 | 193 |

## Second pass: the block benches and the new oscillator core

Two branches were merged for this pass. The block benches' branch (h-blocks) rewrote every block
bench but vco_tb, so that clocks and controls arrive through real stages and bias currents come
from the bias cell. The oscillator's branch (h-vco) gave vco_core a pfet_01v8_lvt half. The first
merge is 90a3b47, and 97eba7e simulates the same tree. cedaca5 adds a change to benches/stages.spice
(a renamed parameter, same currents), and 2ebb990 simulates the same tree as cedaca5. There was not time to rerun every bench, so the cheap
benches ran at every crossing, osc at the two passive crossings, and the merged benches that take
their bias from the bias cell at ss_cold and ff_rc_high, where that current is lowest (bias_tb_startup:
67 and 64 uA into the oscillator's 100 uA input, 33.6 and 31.9 uA into the buffer's 50 uA).

| row | bench | unit | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| bias_start | bias_tb_startup | ns | 134.5 | 94.5 | 124.5 | 71.5 |
| bias_icp_r | bias_tb_startup |  | 0.9647 | 0.9965 | 0.9884 | 0.9852 |
| bias_power (tt row) | bias_tb_startup | mW | 0.1104 | 0.1665 | 0.1227 | 0.1836 |
| vtap_taps | vtap_tb | V | 0.8508 |  | 0.9415 |  |
| vtap_settle | vtap_tb | ns | 264.3 |  | 213.8 |  |
| vtap_rout | vtap_tb | kOhm | 3.267 |  | 2.566 |  |
| vtap_leak | vtap_tb | nA | 0.00109 |  | 0.00109 |  |
| vtap_vlo | vtap_tb | V | 0.5671 |  | 0.6273 |  |
| vtap_vhi | vtap_tb | V | 1.141 |  | 1.261 |  |
| pfd_stall | pfd_tb_pe |  | 1 |  | 1 |  |
| pfd_pe_window | pfd_tb_pe |  | 1 |  | 1 |  |
| pfd_reset | pfd_tb_pe | ps | 443.9 |  | 269.3 |  |
| pfd_release | pfd_tb_pe |  | 1 |  | 1 |  |
| polarity | polarity | MHz | 3.666 |  | 2.967 |  |
| divider_fmax | div_tb_speed |  | 1 |  | 1 |  |
| divider_fmin | div_tb_speed |  | 1 |  | 1 |  |
| divider_reset | div_tb_speed |  | 1 |  | 1 |  |
| divider_release | div_tb_speed |  | 1 |  | 1 |  |
| divider_power (tt row) | div_tb_speed | mW | 0.4691 |  | 0.583 |  |
| buf_edge | buf_tb | ps | **no value** | 45.4 | 35.39 | 51.98 |
| buf_duty | buf_tb | % | **no value** | 51.38 | 50.06 | 50.72 |
| buf_power (tt row) | buf_tb | mW | **no value** | 2.931 | 1.951 | 2.891 |
| drv_power (tt row) | buf_tb | mW | **no value** | 18.09 | **20.97 missed** | 17.26 |
| buf_cin | buf_tb | fF | **no value** | 12.4 | 12.02 | 12.37 |
| vco_startup | vco_tb |  | 3.011 | 2.549 | 3.237 | 2.562 |
| vco_power (tt row) | vco_tb | mW | 4.466 | 4.688 | **5.106 missed** | 4.638 |
| range_low | osc | GHz |  |  | 1.997 | 2.17 |
| range_high | osc | GHz |  |  | 2.567 | 2.678 |
| band_overlap | osc | % |  |  | 72.33 | 98.6 |
| clock_duty | osc | % |  |  | 50.2 | 50.72 |
| clock_edge | osc | ps |  |  | 35.96 | 52.45 |
| band_overlap_designed (stretch) | osc | % |  |  | **72.33 missed** | **98.6 missed** |

The new core mends the start-up margin at ss_cold (3.01, from 1.764), so no crossing misses a
gated row of the oscillator. vco_power reads 5.11 mW at ff_rc_high, above the 5 mW budget, but
that row is held at tt alone (4.87 mW there by the oscillator's own note) and 1.89 V raises it.

The range holds at the passive crossings. High passives with fast devices (ff_rc_high) give
f_high 2.567 GHz at band 0 and 0.6 V, 107 MHz above its limit, and low passives with slow devices
(ss_rc_low) give f_low 2.170 GHz at band 31 and 1.2 V, 170 MHz below its limit. The designed
overlap, a stretch row, is under 100 % at both, as it is at tt (97.5 %). osc did not run here
at ss_cold. The oscillator's own note on the start-up at ss, -40 C ran it at exactly that
corner with the new core (benches/osc.py on 72e8943, outside signoff), and every osc row met
there (f_high 2.603 GHz, f_low 2.008 GHz).

The merged benches that take their currents from the bias cell met every row at ss_cold and
ff_rc_high, except buf_tb. vtap, pfd, polarity and div_tb_speed read within 10 % of the first
pass, the largest move being polarity at ff_rc_high (2.97 MHz against 3.24).

buf_tb missed at ss_cold. The merged bench feeds cml_buf from the bias cell, which gives it
33.6 uA there, and at 2.4 and 2.7 GHz no clock edge reached clk_p or clk_n (edge_ps 1877 and
duty 0 % at 2.4 GHz, 54.2 ps and 48.3 % at 2.1 GHz). signoff read every buf_tb row as "not
measured", which is a miss. On main's bench, with an ideal 50 uA, the same crossing met every row.
At ff_rc_high the buffer gets even less current (31.9 uA), but the fast devices make up for it
(35.4 ps, 50.1 %). cml_buf was mended for it: more tail current per bias microamp in both CML
stages (doc/notes/buf-ss-cold-bias.md), and buf_tb then met every row at ss, 1.71 V and -40 C
(54.31 ps, 50.30 %; 49.07 % at 2.7 GHz). The case is kept as the own rows buf_edge_sscold and
buf_duty_sscold, which CI runs.

| bench | corner | commit | CPU s |
|---|---|---|---|
| bias_tb_startup | ss_cold | 90a3b47 | 9 |
| bias_tb_startup | ff_hot_lv | 90a3b47 | 10 |
| bias_tb_startup | ff_rc_high | 90a3b47 | 8 |
| bias_tb_startup | ss_rc_low | 90a3b47 | 9 |
| vtap_tb | ss_cold | cedaca5 | 68 |
| vtap_tb | ff_rc_high | 2ebb990 | 68 |
| pfd_tb_pe | ss_cold | 2ebb990 | 150 |
| pfd_tb_pe | ff_rc_high | 2ebb990 | 303 |
| polarity | ss_cold | cedaca5 | 139 |
| polarity | ff_rc_high | 2ebb990 | 132 |
| div_tb_speed | ss_cold | cedaca5 | 138 |
| div_tb_speed | ff_rc_high | 2ebb990 | 198 |
| buf_tb | ss_cold | 90a3b47 | 29 |
| buf_tb | ff_hot_lv | 97eba7e | 28 |
| buf_tb | ff_rc_high | 97eba7e | 23 |
| buf_tb | ss_rc_low | 97eba7e | 23 |
| vco_tb | ss_cold | 90a3b47 | 7 |
| vco_tb | ff_hot_lv | 90a3b47 | 6 |
| vco_tb | ff_rc_high | 90a3b47 | 7 |
| vco_tb | ss_rc_low | 90a3b47 | 6 |
| osc | ff_rc_high | 97eba7e | 590 |
| osc | ss_rc_low | 97eba7e | 488 |

## Third pass: the mended cml_buf and the filtered tail

The runs below simulated the tree of 1048fa4 (cml_buf with more tail current per bias
microamp) and, for vco_tb and startup, 01635e1 (the tail mirror's gate filtered,
doc/notes/noise-tail-filter.md), each by its `make crossings` rule. The power rows that the
sign-off holds at tt alone are marked "tt row": at 1.71 V and 125 °C or at 1.89 V and -40 °C they
read over their typical budgets, as expected, and no binding row depends on them.

| row | bench | unit | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| buf_edge | buf_tb | ps | 54.31 | 45.42 | 35.42 | 51.97 |
| buf_duty | buf_tb | % | 50.30 | 51.29 | 50.23 | 50.69 |
| buf_power (tt row) | buf_tb | mW | 1.68 | 3.44 | 2.32 | 3.32 |
| drv_power (tt row) | buf_tb | mW | 16.40 | 18.09 | 20.96 | 17.26 |
| buf_cin | buf_tb | fF | 12.52 | 12.92 | 12.43 | 12.75 |
| fcnt_count | fcnt_tb | count | 0 | 0 | 0 | 0 |
| fcnt_held | fcnt_tb | count | 0 | 0 | 0 | 0 |
| fcnt_idle (tt row) | fcnt_tb | uW | 11.45 | 19.43 | 15.14 | 12.57 |
| vco_startup | vco_tb | | 3.011 | 2.553 | 3.236 | 2.566 |
| vco_power (tt row) | vco_tb | mW | 4.54 | 4.71 | 5.15 | 4.68 |
| startup | startup | ns | 137.67 | 71.96 | 70.61 | 101.63 |
| pfd_reset | pfd_tb_pe | ps | | 351.2 | | 446.9 |
| pfd_stall, pfd_pe_window, pfd_release | pfd_tb_pe | | | 1, 1, 1 | | 1, 1, 1 |
| polarity | polarity | MHz | | 1.498 | | 1.651 |
| vtap_taps | vtap_tb | V | | 0.8505 | | 0.8497 |
| vtap_settle | vtap_tb | ns | | 195.6 | | 215.1 |
| vtap_leak | vtap_tb | nA | | 2.004 | | 0.436 |
| vtap_vlo / vtap_vhi | vtap_tb | V | | 0.5671 / 1.1404 | | 0.5667 / 1.1404 |
| divider_fmax, fmin, reset, release | div_tb_speed | | | 1, 1, 1, 1 | | 1, 1, 1, 1 |
| divider_power (tt row) | div_tb_speed | mW | | 0.513 | | 0.497 |

Every row that the sign-off gates is met at every crossing of this pass. The start-up from 0 V
is slower with the filtered tail (137.7 ns at ss_cold against 76.1 ns before), well inside its
500 ns. The middle tap at 1.71 V sits 10 mV above its 0.84 V limit, since it is vdd/2 by design.
The polarity bench's frequency step is smallest at the hot crossings (1.50 MHz at ff_hot_lv),
against its own 1 MHz limit.

The osc bench at ff_hot_lv, on 01635e1, the one crossing that it had not run at: range_low
2.141 GHz, range_high 2.626 GHz, band_overlap 67.5 %, clock_duty 51.62 %, clock_edge 45.8 ps,
every row met (the stretch row of 100 % overlap is not).

## Fourth pass: vco_tb on the bias cell

vco_tb now biases the core from the bias cell and loads it with cml_buf into clk_drv (bee4cf4), in
place of an ideal 100 uA sink and 20 fF. Its `make crossings` runs on the tree of 1090a91 (a few
seconds each):

| row | bench | unit | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| vco_startup | vco_tb | | 2.341 | 3.422 | 2.367 | 3.638 |
| vco_power (tt row) | vco_tb | mW | 3.07 | 7.04 | 3.35 | 7.86 |

The start-up margin holds 2 at every crossing. It is lowest cold, where the bias cell gives the core
about 67 uA, and the core draws up to 7.9 mW hot with low passives, where the bias cell's V/R
reference gives it more than its nominal 100 uA. The power row is held at tt alone (4.92 mW there).

cp_tb_match, with its up and dn now through the pfd's output stage (9a691c5), at the same four
crossings on the tree of 9a691c5:

| row | bench | unit | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| cp_match | cp_tb_match | % | 0.52 | 1.52 | 0.36 | 1.16 |
| cp_current | cp_tb_match | uA | 218.8 | 218.3 | 221.2 | 221.5 |
| cp_off | cp_tb_match | nA | -0.020 | -4.106 | 0.020 | -2.096 |
| cp_compliance | cp_tb_match | % | 4.99 | 5.74 | 2.08 | 6.14 |

Every row is met. The off current grows hot (4.1 nA at ff_hot_lv), against its 10 nA.
