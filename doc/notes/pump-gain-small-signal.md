# Loop: the trimmed loop is fastest where K_vco and the pump's own gain peak together

- What failed: loop_step_bandwidth read 2.5707 MHz at ss_hot (at most 2.5) in the CI run of f827ad5: 101.3 MHz, band 3, code 26, lock at 0.761 V where K_vco is 60.1 MHz/V; its margin 58.89 deg and its ratio to the model's 2.3895 MHz at the same lock point (1.076) were met. `signoff sim signoff/lazor.toml loop_step --corner ss_hot` on f827ad5's tree read the same: fit_gain 1.086 of the model's pump gain, fit_delay -1.575 ns, fit_rms 0.022. The model bench's rows hold at every corner (ss_hot 1.539-2.357 MHz over the reference sweep, `signoff sim signoff/lazor.toml model --corner ss_hot` on f827ad5's tree), so the transistor loop's fast end sits about 8 % above the model's and outside the range. With buffer A at scale 12 (aab97e5, for the static phase error) the CI run of a409e6f read 2.6521 MHz, 58.73 deg and 1.0953 of the model's 2.4213 MHz (fit_gain 1.109): the faster dummy keeps more of each pulse, as the table below leads one to expect.
- Cause, in two parts.
  1. The lock window is not centred on K_vco's peak. The band search leaves the loop up to 0.6 band step either side of the middle tap (0.851 V at ss_hot), which spans about 0.65-1.10 V. Scratch runs of the loop bench's held-vctrl oscillator deck (loop.osc_freqs, 50 mV steps, the cells of f827ad5) put the peak of |K_vco| at 0.75 V at ss_hot (band 3: 61.6 MHz/V, 42.6 at 1.10 V), 0.90 V at tt (band 8: 69.2), 1.00 V at ff_cold (band 12: 74.7) and 1.05 V at ss, 1.71 V, -40 C (band 3: 100.6, 42.0 at 0.65 V). The taps are fixed shares of vdd (0.7, 0.9 and 1.1 V at 1.8 V), so the window sits on the peak only at tt; the varactors' C-V midpoint moves with temperature (doc/notes/vco-kvco-temperature.md).
  2. The pump's charge per cycle is not a straight line in the phase error, and its slope falls as vctrl rises. Scratch copies of the loop bench's pump gain deck (bias, pfd, cp, lpf, vtap and the port, 0.94 pF behind 1.713 kOhm, ss_hot, cycles 40-60 after the release, the cells of f827ad5 with buffer A at scale 12 as in aab97e5), over the DC current at that code and vctrl:

| code, vctrl | fdiv +-150 ps about zero offset | slope, +-10 / 20 / 40 ps about the zero | the zero (ps late) |
|---|---|---|---|
| 26, 0.76 V | 0.852 | 1.001 / 1.003 / 0.990 | 61 |
| 26, 0.85 V | 0.813 | 0.921 / 0.929 / 0.915 | 72 |
| 20, 0.95 V | 0.743 | 0.765 / 0.768 / 0.830 | 87 |
| 26, 1.05 V | 0.716 | 0.764 / 0.762 / 0.811 | 89 |
| 14, 0.85 V | 0.787 | 0.873 / 0.858 / 0.856 | 77 |

  With buffer A at scale 4 (f827ad5's own cells), code 26 at 0.761 V read 0.836 over +-150 ps about zero offset, and about 48 ps late 0.978, 0.993, 0.901 and 0.815 over +-10, 30, 100 and 200 ps. With vctrl held by a source, the slope at code 26 is 1.146 of DC at 0.76 V and 1.008 at 1.05 V, so most of the fall is the pump switching into a node that moves. At 1.05 V (slope 0.811 over +-40 ps as drawn) dmy held still by a 2 nF load read 0.546, vbn held by 2 nF 0.768, 15 fF a unit more on each tail node 0.803, and the slices' bias pass gates made as wide as their weight 0.816; at 0.76 V the last two read 0.953 and 0.997 against 0.990. Buffer A made faster did not help: at 1.05 and 0.76 V its dummy capacitor at a quarter (0.5 pF) read 0.734 and 0.967, and buffer A at scale 24 0.792 and 0.984. So the charge that the pump keeps depends on what dmy does while vctrl swings (held still it is far worse), not simply on how fast buffer A follows, and it falls with vctrl; the mechanism is not pinned down further.

  The model bench takes one gain for every lock point, the 40-60 cycle figure over +-150 ps at code 14 and the middle tap (pump_ratio_ss, 0.781 at ss_hot), so it misses both the steeper slope in lock and its fall with vctrl. At the fast end of the window the pump's gain is highest where K_vco is highest, and at the slow end both are lowest. A scratch change of the model bench to the slope at code 14 and the middle tap (copied out, not committed) read, at TRIM_K 59, 2.208-2.666 MHz at tt, 1.662-2.538 at ss_hot and 2.169-2.678 at ff_cold (least margin 57.39 deg): a spread of 1.61 that 1.5-2.5 MHz holds with about 2 % to spare either side once TRIM_K is set again, before the slope's fall with vctrl is counted.
- Fix (attempt 3): the trim reads the gain on the lock's side of the middle tap, and TRIM_K is set again. The search's last 128-cycle count of the chosen band at the 0.9 V tap says where the loop will lock (at or above the target: above the tap, since K_vco < 0), and the trim counts its two 512-cycle windows at the two taps on that side (0.9 and 1.1 V, or 0.7 and 0.9 V) in place of 0.7 and 1.1 V; code = round(TRIM_K N / (2 dcount)), so TRIM_K keeps its meaning over both tap steps. On band 3 at ss_hot the low pair reads 61.1 MHz/V against 57.4 over both steps, where the loop locks at 0.76 V with 60.1 (kv3 scratch curve above). The cold start's timeline is unchanged (two windows). It does not touch the pump's fall with vctrl, which stays in the spread.
  - At TRIM_K 59 (3cbbd18's tree with cal.py and regs.sv at 59, not committed), `signoff sim signoff/lazor.toml model`: 1.948-2.280 MHz at tt, 1.585-2.306 at ss_hot, 1.924-2.322 at ff_cold (1.88-2.28, 1.532-2.348 and 1.85-2.28 before); loop_step at ss_hot: code 25 in place of 26, 2.564 MHz, 1.096 of the model's 2.340 (missed).
  - The transistor loop's fastest point and the model's slowest (97.9 MHz, band 7, code 27, the search error's point at 1.096 V on the high side) then span 1.62, inside 1.5-2.5's 1.67. TRIM_K 57 (TRIM_CENTRE 1.055) is the highest value whose fastest code at 101.3 MHz is 24; 56 gives the same code there and a lower slowest point.
  - At TRIM_K 57, `signoff sim` on 3cbbd18's tree: model 1.869-2.188 MHz at tt, 1.532-2.230 at ss_hot, 1.846-2.250 at ff_cold, least margin 59.72 deg; loop_step at ss_hot 2.4727 MHz (met), 59.79 deg, 1.0964 of the model; loop at tt model_match 1.083; noise at ss_hot 0.794 ps; spur at ss_hot -69.94 dBc. The rows hold with about 1 % (loop_step) and 2 % (the model's slowest point at ss_hot) to spare.
  - Still open behind it: the pump's kept charge falls with vctrl (the table above), and the lock window does not follow K_vco's peak with temperature. At ss, 1.71 V, -40 C the same model bench reads 0.993-2.860 MHz (codes 29-30; the search error's point at 0.556 V on band 11, where the tuning is flat), issue 28's fault.
- Runs on the row: the design before the port resistor (2.516 MHz on e2acc0a's cells, doc/notes/loop-step-reference.md); attempt 1, the dummy capacitor bootstrapped to vctrl (not kept, doc/notes/vctrl-ripple-pump-gain.md); attempt 2, the tank's port resistor with a 0.8 pF C2, the doubled pump and a 10 kOhm R (2.5707 MHz on f827ad5, above; 2.6521 MHz with buffer A at scale 12 on a409e6f); attempt 3, the trim on the lock's side with TRIM_K 57 (2.4727 MHz, met, above).
- Later (issue 28, attempt 3, not kept, doc/notes/model-bandwidth-ss-cold.md): part of the lost charge is the sources' own drains. Each source's large drain (MPS, 64 um a unit at L = 1) swings with vctrl while its switch is on, and what it takes goes to dmy when the switch steers back. Cascoding the sources (MPC, MNC) was tried and not kept. Scratch runs of the model bench's pump gain deck at ss_hot, code 14, cycles 40-60 read the kept current:

| | middle tap | 1.05 V |
|---|---|---|
| before | 282.7 uA | 257.3 uA |
| tail junctions taken out | 305.9 uA | not run |
| cascoded | 327.5 uA | 298.9 uA |

  With the cascodes the fall with vctrl stayed about 9 %, so that part of the mechanism is still not pinned down. Cascodes of 2/0.15 with less drop halved the fall, but failed the compliance row at vctrl 1.5 V.
