# LAZOR datasheet

LAZOR is a 2.4 GHz integer-N charge-pump PLL with an LC oscillator for SKY130 (sky130A). It makes
the sampling clock of a 2.4 GS/s data converter on a 1.8 V mixed-signal chip from a 100 MHz
reference. A tristate phase-frequency detector drives a differential charge pump into a passive
RC filter, which tunes a cross-coupled LC oscillator with a 5-bit switched MIM bank. A CML buffer
and tapered inverters drive the converter's two 0.5 pF clock loads, and a TSPC divide-by-2 with
three 2/3 cells feeds the detector. The control logic (ctrl) searches the band by counting the
/2 clock, trims the pump current to the oscillator's measured gain, releases the loop and watches
the lock.

Every figure here comes from one clean run of the project's CI (`bash .ci/run`, which runs
`signoff run signoff/lazor.toml`) of commit d8e61d0 on a clean clone, unless its row names another
run. tank_caps ended in SIGNOFF PASS there. The PLL's spec check did not pass: with the pump's gated
switches the spur bench at tt and ff_cold and the loop step bench ran past their time-outs, so
those rows have no figure from it (88ad6aa raises the time-outs and has not been through CI). The "from"
column says whether a figure comes from transistor schematics ("schematic"), from schematics with
the drawn and extracted tank_caps ("extracted"), from the behavioural loop fed by the block
benches ("model") or from the noise budget ("estimate"). Every bench that holds tank_caps
simulates its extraction.

## Use

The reference enters at `ref`. After `rst_n` is released, a write of CTRL.enable = 1 starts the
calibration: about 0.5 µs of bias settling, the binary band search at the 0.9 V tap, the trim at
the two taps on the side of it where the loop will lock, and the release. STATUS.lock rises within 25 µs at every corner, ff, 1.89 V, 125 °C included. In
lock, the window comparators step the band by one when vctrl leaves 0.6-1.2 V, and a loss of lock
recalibrates when CTRL.auto_recal is set. DIV selects N = 2·(8 + p), 16 to 30 (24 at reset).

## Default conditions

| condition | value |
|---|---|
| supply | 1.8 V ±5 % (1.71-1.89 V) |
| temperature | -40 to 125 °C |
| reference | 97.5-102.5 MHz, square, through the reference buffer (benches/refbuf.spice) |
| N | 24 (DIV.p = 4) |
| load | 0.5 pF on each of clk_p and clk_n |
| corners | tt: tt, 1.8 V, 27 °C; ss_hot: ss, 1.71 V, 125 °C, resistors and capacitors high; ff_cold: ff, 1.89 V, -40 °C, resistors and capacitors low; ss cold: ss_hot at -40 °C; ff hot: ff_cold at 125 °C |

## Pins

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | core supply and ground (bias, detector, pump, taps, logic) |
| vdd_vco, vdd_buf, vdd_drv, vdd_div | supply | oscillator, CML buffer, clock driver and divider supplies, 1.8 V |
| ref | in | reference clock |
| clk_p, clk_n | out | converter clock, CMOS, 0.5 pF each |
| rst_n | in | ctrl reset, low active, asynchronous assertion |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write, taken on the rising ref edge |
| reg_rdata[7:0] | out | register read |
| lock, cal_done, cal_err | out | status |

## Registers

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 cal_start, 2 manual, 3 ld_en, 4 auto_recal | 0x18 | read/write; cal_start is a pulse and reads 0 |
| 1 | DIV | 2:0 p, N = 2·(8 + p) | 4 (N = 24) | read/write; a write while enabled recalibrates |
| 2 | BAND | 4:0 | 16 | a write sets the manual band; a read gives the band in use |
| 3 | ICP | 5:0 | 14 | a write sets the manual pump code; a read gives the code in use |
| 4 | STATUS | 0 lock, 1 cal_done, 2 cal_err, 3 lol_sticky, 4 vlo, 5 vhi | 0 | read; writing 1 to bit 3 clears lol_sticky |
| 5 | COUNT_LO | 7:0 of the last count | 0 | read |
| 6 | COUNT_HI | 13:8 of the last count | 0 | read |
| 7 | TRIM_K | 7:0 | 45 | read/write |

doc/ctrl.md describes the sequence, the search, the trim and the recovery.

## Performance

Min and max are over the corners run (tt, ss_hot, ff_cold, and ss cold where the row has it),
with the corner in parentheses; typical is tt. "extracted" means transistor schematics with the
drawn tank_caps' extraction in place of its schematic.

| parameter | min | typ | max | limit | from | bench |
|---|---|---|---|---|---|---|
| lowest frequency, band 31 at vctrl 1.2 V (GHz) | 1.978 (ss_hot) | 2.090 | 2.198 (ff_cold) | ≤ 2.34 | extracted | osc |
| highest frequency, band 0 at vctrl 0.6 V (GHz) | 2.517 (ss_hot) | 2.624 | 2.716 (ff_cold) | ≥ 2.46 | extracted | osc |
| overlap of adjacent bands (% of a step) | 29.5 (ss_hot) | 95.4 | 151.9 (ff_cold) | ≥ 25 | extracted | osc |
| clock duty cycle at 0.5 pF (%) | 50.29 (ff_cold) | 50.87 | 50.88 (ss cold) | 45-55 | extracted | osc |
| clock edge, 20-80 % at 0.5 pF (ps) | 36.0 (ff_cold) | 43.9 | 54.8 (ss cold) | ≤ 60 | extracted | osc |
| loop bandwidth after trim (MHz), over f_ref 97.5-102.5 MHz in 5 kHz steps, lock point and ±0.6 band step of search error, each trim count at its floor and one more | 1.400 (ss_hot, missed: the slow end misses 1.5 MHz) | 1.65-2.26 | 2.421 (ss_hot) | 1.5-2.5 | model | model |
| phase margin (deg), least of the same | 57.39 (ss_hot) | 59.74 | 61.38 (ff_cold) | ≥ 55 | model | model |
| transistor loop's crossover and margin at 101.3 MHz (band 3 on the fast side of the middle tap, code 19) | | | not measured: the bench passed its time-out in that run | 1.5-2.5 MHz, ≥ 55° (own) | extracted | loop_step |
| lock time from the enable write, slowest of 97.5, 100, 102.5 MHz (µs) | 19.20 (ss cold) | 19.26 | 20.75 (ss_hot) | ≤ 25 | model | model |
| cold start at ff, 1.89 V, 125 °C: lock time (µs), bandwidth after trim (MHz), least margin (deg); the trim's codes reach 32 | | | 19.27, 1.528-2.196, 60.07 | ≤ 25, 1.5-2.5, ≥ 55 (own) | model | model |
| frequency error in lock, last microsecond (ppm) | -0.000 (tt) | -0.000 | 0.000 (ss_hot) | ≤ 10 | model | model |
| random jitter, 10 kHz-50 MHz, worst of nine lock points (ps rms, an estimate) | 0.529 (tt) | 0.529 | 0.686 (ss_hot) | ≤ 1.5 (stretch 1.2) | estimate | noise |
| reference spur, worst of f_ref, 2 f_ref, 3 f_ref (dBc); tt and ff_cold from `signoff sim signoff/lazor.toml spur` on 88ad6aa, since they passed the bench's time-out in that run | -94.7 (ss_hot) | -90.2 | -87.2 (ff_cold) | ≤ -40 (stretch -45) | extracted | spur |
| static phase error, worst of 30 mismatch samples, untrimmed (ps); CI judges tt, and ss_hot and ff_cold have not been run on the pump whose off slices hold their switches open | | 46.5 (sample 23) | | ≤ 150 | schematic | spe |
| power of the analog blocks in lock, both 0.5 pF loads (mW) | 27.57 (ss_hot) | 29.45 | 31.96 (ff_cold) | ≤ 36 at tt | extracted | loop |
| transistor loop's phase-step response over the model's | 1.009 (ss_hot) | 1.084 | 1.103 (ff_cold) | 0.8-1.2 | extracted | loop |
| lock of the transistor loop from the calibration (locked) | 1 | 1 | 1 | 1 | extracted | loop |
| start-up from a 0 V supply to a steady /2 clock (ns) | 57.9 (ff_cold) | 81.3 | 139.0 (ss cold) | own, ≤ 500 | extracted | startup |
| oscillator start-up margin on the bias cell | 2.25 (ss_hot) | 2.98 | 3.89 (ff_cold) | own, ≥ 2 | extracted | vco_tb |
| tank_caps' least Q at 2.4 GHz, every code, vctrl 0.45 and 1.35 V | 29.2 (ss_hot) | 38.1 | 38.1 (tt) | ≥ 25 | extracted alone | tank_tb (tank_caps.toml) |
| ctrl's worst setup slack, ss_100C_1v60, 5 % derate (ns) | | 0.206 | | ≥ 0 | routed layout | flow |
| ctrl's worst hold slack, ff_n40C_1v95, 5 % derate (ns) | | 0.128 | | ≥ 0 | routed layout | flow |
| ctrl's DRC errors (KLayout deck) and LVS mismatches (Magic, Netgen) | | 2, 0 (DRC missed: two m3.6 at input pin stubs) | | 0 | routed layout | flow |

Every figure above is from the CI run of d8e61d0 but the static phase error at ss_hot and ff_cold,
whose run its row names. At ss_hot the slow end of the bandwidth misses 1.5 MHz: the model reads
1.400 MHz at 97.84 MHz (band 7, code 21, a search error of 0.6 band step leaving the lock at
1.098 V, where K_vco is below the high pair's secant), with each trim count at its floor and one
more and the pump's gain at that vctrl. The whole transistor loop has not been run at that point
since the pump's off slices hold their switches open. The row is on signoff/pending
(doc/notes/loop-ss-hot-slow-end.md). Every slice of the pump whose code bit is 0 holds its
switches open, so the pump keeps 0.86-1.06 of its DC charge per unit phase error at every corner
and tap (doc/notes/pump-off-slice-charge.md). The transistor loop's crossover is taken at 101.3
MHz, which is no longer where the model is fastest at ss_hot (2.421 MHz at 102.38 MHz), and the
transistor loop's fastest point is not located (doc/notes/loop-ss-hot-slow-end.md).

## Power by block

The analog blocks' supplies over the last five reference cycles of the transistor loop in lock
(loop bench, run b, extracted), and ctrl from its routed layout (flow bench, OpenSTA at tt with
an input activity of 0.1), both in the CI run of d8e61d0.

| block | tt (mW) | ss_hot (mW) | ff_cold (mW) |
|---|---|---|---|
| bias, pfd, cp, vtap | 2.17 | 2.15 | 2.36 |
| vco (core and tank) | 4.74 | 4.89 | 4.91 |
| cml_buf | 2.77 | 2.67 | 2.99 |
| clk_drv with both 0.5 pF loads | 19.16 | 17.31 | 21.05 |
| divider and fcnt | 0.61 | 0.56 | 0.66 |
| analog total (the power row) | 29.45 | 27.57 | 31.96 |
| ctrl | 4.52 | | |

The power row judges the transistor blocks at tt (29.45 against 36 mW). With ctrl the IP draws
about 34.0 mW at tt.

## Port from 130 nm

LAZOR carries a published 130 nm 866 MHz synthesizer to SKY130. It keeps that design's tristate
phase-frequency detector, differential charge pump, passive RC filter, cross-coupled LC
oscillator with buffer and modular 2/3 divider chain. The specification asks for three changes:

| change | why |
|---|---|
| The 2 MHz reference and N = 433 become a 100 MHz reference and N = 16-30 (24 nominal) | The converter needs a clean clock and a loop that settles: the bandwidth moves from 224 kHz to 2 MHz, and the divider's noise gain from 433 to 24. |
| The resistor divider between the filter and the oscillator is dropped | The original reports that it slowed the loop. |
| A switched capacitor bank is added (5 bits of cap_mim_m3_1 with nfet switches) | Corners move the tank by more than a varactor tunes: the bands cover 2.34-2.46 GHz at every corner only with the bank and its calibration. |

The port needed more than those three:

| change | why |
|---|---|
| Calibration logic (ctrl): a binary band search by counting the /2 clock, a trim of the pump code to the oscillator gain measured between two taps around the lock (the pair on its side of the middle tap, or 0.7 and 1.1 V for a lock just below it), lock detection and recovery | The band must be chosen at every start, and K_vco varies by about 2:1 over bands and corners, so the pump current is set to hold I_cp·K_vco; K_vco peaks inside the window at a vctrl that moves with temperature (near the middle tap at the cold corners), so a pair chosen by where the search says the loop will lock reads the local slope better than one pair for every lock. |
| Taps at 0.7, 0.9 and 1.1 V and window comparators at 0.6 and 1.2 V on vctrl | The search and trim run open loop at known control voltages, and the loop steps the band before vctrl reaches the ends of the varactor's range. |
| Inversion-mode pfet_01v8 varactors with their gates AC-coupled to the tank, channel and well on vvar, fed from vctrl through the tank's port resistor (res_high_po, 1.47 kOhm at tt, 1.71 at ss_hot, 1.25 at ff_cold) | K_vco is negative, so the detector's outputs cross into the pump (the design review, R2). The resistor keeps the varactors' ripple current at twice the oscillation frequency inside the tank cell, where on vctrl it made the pump's charge depend on the phase error (doc/notes/vctrl-ripple-pump-gain.md). |
| The staggered varactor group's gate bias is vdd less two pfet_01v8 diodes and a resistor drop, inside tank_caps (0.175 V at tt, 0.254 V at ss_hot, 0.156 V at ff_cold, 0.017 V at ss cold) | The pfet C-V step rises with the threshold, most at slow devices and cold. A fixed share of vdd left the tuning flat over the lower part of the lock window there, and the loop locked where K_vco was a third of the trim's reading. The diodes lower the bias by the threshold's rise and cut off at ss cold. |
| The filter is R = 10 kOhm and C1 = 45 pF with its own C2 of 0.8 pF at the pump's node, beside the varactors' port (about 0.9-1.0 pF) behind the port resistor; the pump's unit is 32 uA | With the port behind its resistor, the pump's node alone gave a quarter of each pulse back; 0.8 pF holds it, and the lower R with the doubled pump keeps the pole of R and the node well above the crossover (doc/notes/cp-node-port-resistor.md). |
| A constant-gm bias cell with start-up feeds every block, and the pump's reference is k·vdd/R through a copy of the filter resistor | I_cp·R then holds over process and temperature. |
| The divider is a TSPC /2 followed by three 2/3 cells, and the chain leaves reset through a retiming flip-flop (drst) | The first stage runs at up to 2.7 GHz, and a release at an arbitrary phase of the /2 clock gave extra fdiv pulses (the design review, R18). |
| A CML buffer and tapered inverters drive two 0.5 pF loads | The converter's clock load replaces the 130 nm design's test buffer. |

## Plots

| plot | what | run |
|---|---|---|
| doc/plots/tuning.png | every band's tuning curve | osc bench, tt |
| doc/plots/lock_tt.png | the transistor loop's lock and its phase step beside the model's | loop bench, tt |
| doc/plots/coldstart_tt.png | the model's cold start, lock and drift through vhi | model bench, tt |
| doc/plots/phase_noise.png | output phase noise by source at the worst lock point | noise bench |
| doc/plots/layout.png | the drawn tank_caps | make layout |
| doc/plots/ctrl_layout.png | ctrl placed and routed | flow bench (make flow) |

Each plot names its run in its title, and the script beside it redraws it.
