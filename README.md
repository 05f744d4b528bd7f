# LAZOR

LAZOR is a 2.4 GHz integer-N charge-pump PLL with an LC oscillator on SKY130 (sky130A, 1.8 V
±5 %, -40 to 125 °C): the sampling clock of a 2.4 GS/s data converter. It carries a published
130 nm 866 MHz synthesizer to SKY130 and keeps its tristate phase-frequency detector, differential
charge pump, passive RC filter, cross-coupled LC oscillator with buffer and modular 2/3 divider
chain; it adds a 100 MHz reference (97.5-102.5 MHz, N = 16 to 30, 24 nominal), a 5-bit switched
MIM bank, calibration taps and window comparators, and control logic that searches the band by
frequency count, trims the pump to the oscillator's gain, and watches the lock.

Every analog and mixed-signal block is a first-cut transistor circuit, and the loop locks on
transistors at every corner. The control logic, ctrl (rtl/, doc/ctrl.md), is SystemVerilog with
a self-checking testbench around a model of the analog side. The model bench (benches/model.py)
runs ctrl itself through Verilator and ngspice's d_cosim in a behavioural loop fed by this
corner's block benches: the cold start from the enable write through the band search, the trim,
the release and lock, at every corner. The transistor loop bench runs the same calibration
arithmetic (model/cal.py) on the corner's transistor oscillator and drives the sequencer's
release itself: the 2/3 chain (div_rstb) is released on a rising reference edge and the detector
(pfd_rst) on the falling edge after it. There the codes reach the circuit as fixed levels
(netlist/lazor.spice).

```
 ref ──►┌─────┐ up,dn   ┌──────┐        ┌─────┐ vctrl ┌──────────────────────────┐   ┌─────────┐   ┌─────────┐ clk_p
        │ pfd │──(x)───►│  cp  │───────►│ lpf │──┬───►│ vco: vco_core, tank_caps,│──►│ cml_buf │──►│ clk_drv │──────► converter
 fdiv ─►│     │ crossed │      │        └─────┘  │    │      coil (pi model)     │   └─────────┘   └────┬────┘ clk_n (0.5 pF each)
        └──┬──┘ (R2)    └──▲───┘   vtap: taps,   │    └─────────────▲────────────┘                      │ div_clk
           │ pe            │ icp<4:0>  window ───┘                  │ band<4:0>                         ▼
           │               │           comparators (vlo, vhi)       │                              ┌──────┐
           ▼               │        bias (constant-gm) ─► every block's reference current          │ div2 │──► fcnt ─► cnt<13:0>
 ┌─────────────────────────┴───────────────────────────────────────┴──┐                           └──┬───┘
 │ ctrl (SystemVerilog, clocked by ref): seq, band_search, trim,      │◄── cnt<13:0>, vlo, vhi, pe     ▼
 │ lock_det, regs              ──► lock, cal_done, cal_err, rdata     │                        div23 ×3 (p<2:0>) ──► fdiv
 └────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from one `bash .ci/run` (`signoff run signoff/lazor.toml`) of commit
e53c246 on a clean clone with an empty HOME, on schematic netlists with wire loads, by bench and
corner. "ss cold" is ss, 1.71 V, -40 °C (the ss_hot corner run cold, the second review's case 5).
The next clean run, of bf2edfc, gave the same value for every row. The run ended in SIGNOFF OPEN: every gated row is met but the four logic-flow rows, which are not
built yet and stand on signoff/pending; of the stretch rows, band_overlap_designed (100 %) is not.

| row (limit) | bench | tt | ss_hot | ff_cold | ss cold |
|---|---|---|---|---|---|
| range_low: f_low at band 31, vctrl 1.2 V (≤ 2.34 GHz) | osc | 2.084 | 1.965 | 2.201 | 2.008 |
| range_high: f_high at band 0, vctrl 0.6 V (≥ 2.46 GHz) | osc | 2.631 | 2.510 | 2.737 | 2.600 |
| band_overlap over 0.6-1.2 V (≥ 25 %; stretch 100 %) | osc | 97.6 | 53.7 | 113.2 | 75.0 |
| clock_duty (45-55 %) | osc | 50.94 | 50.83 | 50.29 | 51.05 |
| clock_edge (≤ 60 ps) | osc | 43.9 | 52.6 | 36.0 | 54.8 |
| vctrl port of the oscillator at 0.9 V, band 16 (pF) | osc | 0.772 | 0.817 | 0.724 | 0.643 |
| K_vco of band 10 at 0.6 / 0.9 / 1.2 V (MHz/V) | osc | -47.9 / -68.9 / -49.2 | -53.8 / -51.1 / -31.0 | -34.0 / -76.8 / -67.2 | |
| bandwidth (1.5-2.5 MHz): worst of f_ref 97.5, 100, 102.5 MHz × lock point and a search error of ±0.6 step (range) | model | 2.193 (1.87-2.19) | 1.585 (1.59-2.22) | 2.308 (1.85-2.31) | |
| phase_margin (≥ 55°), least of the same | model | 61.19 | 55.27 | 58.71 | |
| lock_time (≤ 25 µs): enable write to lock, slowest of the three cold starts | model | 19.20 | 19.20 | 19.20 | |
| locked_frequency (≤ 10 ppm): last microsecond of each lock run, largest | model | 0.001 | -0.007 | 0.000 | |
| band and pump code at 97.5 / 100 / 102.5 MHz (the co-simulated ctrl) | model | 14, 17 / 11, 16 / 7, 16 | 7, 20 / 4, 19 / 1, 18 | 22, 16 / 17, 15 / 13, 15 | |
| drift through vhi after lock: band steps (own, exactly 1), lock kept (own), peak phase error (ns) | model | 1, yes, 0.42 | 1, yes, 0.61 | 1, yes, 0.39 | |
| measured for the model: pump's charge gain over its DC current, t_div (ps), start-up (ns) | model | 0.824, 628, 80.0 | 0.841, 783, 114.4 | 0.849, 484, 57.4 | |
| example_crossover (212.8-235.2 kHz), example_phase_margin (59.85-66.15°) | linmath | 223.74, 62.66 | | | |
| polarity: df with ref leading (own, ≥ 1 MHz) | polarity | 2.63 | 1.82 | 3.45 | |
| band and pump code from the calibration arithmetic on the transistor oscillator (TRIM_K 45) | loop (cal) | 10, 16 | 4, 19 | 18, 15 | |
| run a: mean frequency error over its last 0.5 us (ppm), where it stopped (us) | loop (run a) | -3.84, 2.5 | 3.54, 2.5 | 2.69, 2.0 | |
| run b: oscillator cycles in each fdiv period | loop (run b) | 24 | 24 | 24 | |
| run b: fall of the phase error over 10 cycles after a 300 ps step (ps), model's | loop (run b, model) | 222.5, 220.2 | 224.2, 233.3 | 227.2, 225.7 | |
| lock_typical, lock_corners (locked = 1) | loop | 1 | 1 | 1 | |
| model_match: step_ratio (0.8-1.2) | loop | 1.010 | 0.961 | 1.007 | |
| power (≤ 36 mW at tt) | loop (run b) | 28.34 | | | |
| ref_spur (≤ -40 dBc, stretch -45): worst of f_ref, 2 f_ref, 3 f_ref | spur | -77.1 | -76.6 | -90.9 | |
| static_phase_error (≤ 150 ps, worst of 30 mismatch samples, untrimmed) | spe | 107.8 (sample 11) | | | |
| jitter (≤ 1.5 ps, stretch 1.2): random jitter 10 kHz-50 MHz, an estimate, worst of nine lock points | noise | 0.628 | 0.747 | 0.553 | |
| its largest parts (ps): the bias line through the tail, the pump | noise | 0.225, 0.569 | 0.132, 0.720 | 0.357, 0.400 | |
| logic_bench: failed checks (0), Icarus and Verilator | logic | 0 | | | |
| reset test (any unknown output fails), lint (Verilator -Wall) | make reset-test, make lint | 0, 0 | | | |
| logic_setup, logic_hold (≥ 0 ns): worst setup at ss_100C_1v60, worst hold at ff_n40C_1v95, 5 % derate; logic_drc, logic_lvs (0) (`signoff sim` of 997fa38, not yet in a CI run; doc/notes/flow-ctrl.md) | flow | 0.141, 0.099; 0, 0 | | | |
| start-up from 0 V (own, ≤ 500 ns) | startup | 80.0 | 114.4 | 57.4 | 137.7 |
| oscillator start-up margin on the bias cell (own, ≥ 2) | vco_tb | 2.95 | 2.22 | 3.85 | 2.34 |
| output chain alone: edge (ps), duty (%) (own, ≤ 60, 45-55) | buf_tb | 43.5, 50.8 | 52.0, 50.7 | 35.4, 50.3 | 54.3, 50.3 |
| vtap trips vlo / vhi (own, 0.55-0.65 / 1.12-1.28 V) | vtap_tb | 0.597 / 1.201 | 0.567 / 1.141 | 0.627 / 1.260 | |
| tap settling to 1 mV (own, ≤ 300 ns) | vtap_tb | 213 | 260 | 169 | 264 |
| CI's core time (≤ 150 core-minutes), user plus system of `bash .ci/run` | .ci/run | **193.4, missed** (37.3 minutes on 8 cores); 211.4 in the run of bf2edfc (41.8 minutes) | | | |

CI's core time is over its 150 core-minutes. The loop bench is 72.7 of the 193.4: its whole
transistor run takes 11-14 minutes a corner. doc/notes/run-times.md has the ledger bench by bench
and the three attempts, and signoff/pending lists the miss and the benches over their ceilings.
The benches that share decks (the lock point of the loop, noise and spur benches, the start-up of
the startup and model benches) run each deck once and copy its result (benches/spice.py).

The spur bench loads vctrl with the oscillator's measured port, not the running oscillator, whose
own 2.4 GHz ripple may make the real spur about 10 dB worse (doc/notes/spur-oscillator-on-vctrl.md).
The spe row is judged on its 30 samples at tt. The same 30 samples at ss_hot reached 160.1 ps on
the tree that became c710972 (doc/notes/spe-cp-dummy-offset.md), which is on signoff/pending.

The oscillator core changed in this round. Its pfet half is now pfet_01v8_lvt, because at ss,
1.71 V and -40 °C the pair took 1.64 V of the supply and left the tail 66 mV, so the start-up
margin there was 1.76 whatever the current (doc/notes/vco-startup-sscold.md). The larger pair
moved every band down 1-2.5 % and raised the oscillator's port, so the fastest lock point lost
margin and TRIM_K moved to 45 (doc/ctrl.md). The tail mirror's gate is now filtered (26 MOhm and
5.4 pF, a pole near 1 kHz, with a bypass for the start-up), because the bias cell's flicker
reached the tail unfiltered and set the jitter (doc/notes/noise-tail-filter.md). cml_buf's tails
draw more current per bias microamp, because at ss, 1.71 V and -40 °C the bias cell gives it a
third less and the buffer gave no clock there (doc/notes/buf-ss-cold-bias.md).

The model's bandwidth spreads from 1.59 to 2.31 MHz over the corners and lock points because K_vco
is not flat over the 0.6-1.2 V window: the trim reads the secant from 0.7 to 1.1 V, and the local
slope where a search error leaves the loop differs from it by up to a quarter. The plan's ±10 %
flatness is recorded attempt by attempt in doc/notes/vco-kvco-temperature.md, and R14_window is
on signoff/pending.

The jitter is an estimate (benches/noise.py, model/noise.py): ngspice has no periodic noise
analysis and its devices are silent in transient. The oscillator's impulse sensitivity comes
from 40 fC charge kicks into outp, outn and the tail in one transient, its devices' noise from
.noise at 16 bias points of the cycle, each device seen through the difference of the
sensitivities of the nodes that its current joins. The pump's noise passes through its on-window
(doc/notes/noise-pump-gate.md), and the filter resistor and the divider's and detector's edges
come from their own .noise. The reference is assumed to be a 100 MHz crystal oscillator at -140
dBc/Hz at 10 kHz, falling to a -160 dBc/Hz floor. Flicker is read at 10 kHz and extended above it
as 1/f, which over-reads a source behind the tail's low-pass. rj_ps is the worst of f_ref 97.5,
100 and 102.5 MHz with the middle tap's frequency on target and 0.6 band step either side.

All three planted faults are caught in the CI run of e53c246 (179 s after the spec check): tests/faults/uncrossed_pump.patch
fails the own row polarity_tt, tests/faults/search_farther.patch (ctrl keeps the farther band)
fails logic_bench, and tests/faults/cp_weights_swapped.patch (the pump's bit 4 and bit 3 lines
swapped in cp) fails the own model row bandwidth_tt. Each of the two circuit faults is aimed at
a row held at tt, so it reruns one bench run, and the pump fault's model run takes every deck
that does not hold the pump from the spec check's runs.

The 2 us whole transistor loop at tt (`make lock-full`, outside CI) is recorded in
doc/notes/loop-lock-full-tt.md. The joint counter bench (`make counts`, outside CI) counts the
transistor oscillator through div2 and fcnt with the taps and the bias cell: its 128-cycle band
count reads 1543 at tt on the cells of 1090a91, against 1542 from the calibration arithmetic on
the osc bench's tuning. At ss_hot it read 1530 against 1533 on the cells of 18f67e2, because the
bias cell feeds the oscillator more than the osc bench's ideal sinks
(doc/notes/counts-joint-bench.md). Its trim windows have not run to the end. Each block's shortest bench ran at the crossings of the ranges
(slow and cold, fast and hot at 1.71 V, passives against transistors), outside CI: every gated
row is met there on the final cells (doc/notes/crossings.md).

tank_caps, the switched bank and the varactor pair, is drawn by a short Magic script
(layout/tank_caps.tcl, `make layout`, doc/plots/layout.png): 138.0 × 193.6 µm, the two halves
mirror images about the axis that holds the bank switches. Its own configuration
(signoff/tank_caps.toml, run by `make test` before the PLL's) judges DRC, LVS against the
schematic without its ideal wire loads, and tank_q on the extracted cell: 41.2, 31.3 and 38.6 at
tt, ss_hot and ff_cold against at least 25 (CI run of bf2edfc, SIGNOFF PASS). The
PLL's benches still simulate the schematic, so no figure in the table above comes from the
layout yet (signoff/pending, tank_caps_layout).

Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed with its
reason on signoff/pending, the one list of what is not met or not built yet. The project is open.

Plots (each names its run; the scripts beside them redraw them): doc/plots/tuning.png (every
band's tuning curve, osc bench, tt), doc/plots/lock_tt.png (run a's lock transient and run b's
phase error around the step beside the model's, loop bench, tt), doc/plots/coldstart_tt.png (the
model's 100 MHz cold start, lock and drift through vhi, model bench, tt), doc/plots/phase_noise.png
(the output phase noise by source at the worst corner's worst lock point, noise bench).

## Use

    make            # netlists the leaf cells (xschem), runs the loop bench at tt, prints its figures
    make test       # the known-answer tests (tests/, pytest), then the sign-off: signoff run
                    # signoff/lazor.toml, six benches at a time on eight cores, and
                    # signoff/pending (CI: .ci/run)
    make check      # the known-answer tests alone
    make logic      # the ctrl testbench under Icarus and Verilator; make lint, make reset-test
    make layout     # tank_caps drawn in Magic (build/layout/)
    make flow       # ctrl through the stock OpenROAD flow on sky130hd, then its slack, DRC and LVS
                    # (flow/flow.tcl, build/flow/)
    make cosim      # ctrl with a behavioural fcnt as a d_cosim library (build/model/ctrl_cosim.so)
    make lock-full  # the 2 us whole transistor loop at tt (about 75 minutes of one core; not in CI)
    make crossings  # each block's shortest bench at the crossings of the ranges (not in CI;
                    # doc/notes/crossings.md)
    make counts     # the joint counter bench at COUNTS_CORNER (tt): three windows side by side,
                    # the trim windows about 2.3 hours of one core each; not in CI

Tools the project needs, all on this machine's image: **`signoff`**, the project's sign-off
command (its last line is the verdict: only SIGNOFF PASS is signed off); ngspice 45; xschem;
OpenVAF; Magic, Netgen and KLayout; OpenROAD, Yosys and ORFS under $FLOW_HOME; Icarus Verilog and Verilator; Tcl (tclsh); the sky130A kit under $PDK_ROOT; Python 3
with numpy and pytest (.ci/run installs them; matplotlib only to redraw plots). CI is
budgeted in core time, at most 150 core-minutes (user plus system of `bash .ci/run`, which it
prints at its end); doc/notes/run-times.md keeps the ledger, bench by bench.

## What changed from the 130 nm design, and why

- The 2 MHz reference and N = 433 are dropped for a 100 MHz reference and N = 24: the converter
  needs a clean clock and a loop that settles (bandwidth 2 MHz against 224 kHz).
- The resistor divider between filter and oscillator is dropped: the 130 nm design reports that
  it slowed the loop.
- A switched capacitor bank is added (5 bits of cap_mim_m3_1 with nfet switches): corners move
  the tank more than a varactor tunes.
- The varactor is an inversion-mode pfet_01v8 whose gate is AC-coupled to the tank and whose
  channel and well sit on vctrl, so K_vco is negative: the detector is crossed into the pump
  (the design review, R2) and the polarity bench guards that sense.
- C2 of the loop is the whole vctrl node: the varactor's control port (0.77-0.82 pF at 0.9 V,
  band 16) is most of it, so the filter cell adds only 0.1 pF, with R = 24 kOhm and C1 = 20 pF for
  a margin near 63° with the sampling delay (model/loopmath.py).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells: BLOCK.sch (xschem, sizing reasons beside each device) and BLOCK.spice (netlisted by xschem through cells/netlist.sh; generated, do not edit) |
| netlist/ | hand-written levels above: coil (pi model), vco, divider, pll (with detpump), lazor |
| benches/ | osc.py, loop.py, model.py, noise.py, spur.py, startup.py, linmath.py (command benches), counts.py with counts_tb.sp (the joint counter bench, `make counts`), stages.spice (the next-stage drivers and loads of the block decks), loopmeas.py and spice.py (their measurements), refbuf.spice (the reference's input buffer) and the block decks BLOCK_tb_WHAT.sp |
| rtl/ | ctrl and its modules (SystemVerilog, one module a file) |
| tb/ | the ctrl testbench (logic_tb.sv around analog_model.sv), its cold-start cases from model/cal.py (expect.py), the reset test, and logic.tcl, which runs them and the lint |
| model/ | loop.py (linear loop math), noise.py (the noise budget's arithmetic), cal.py (the calibration arithmetic), vco.va (the oscillator with its band table, /2 clock and 2/3 chain, OpenVAF) with ctrl_cosim.sv, fcnt.sv and cosim.py (ctrl through Verilator) for the model bench, vcodiv.va, loop_beh.sp and beh.py (the loop bench's behavioural oscillator and loop) |
| signoff/ | lazor.limits.toml (the lock's copy), lazor.toml (benches, cells, own rows, faults), pending |
| crossings/ | lazor-crossings.toml: the project's benches and rows at the crossings of the specification's ranges, outside CI (`make crossings`) |
| tests/ | known-answer tests of the measurement code and the calibration arithmetic (pytest), their inputs in tests/cases/ |
| tests/faults/ | planted faults: patches that signoff applies to a copy |
| doc/ | ctrl.md (the control logic and its registers), interfaces.md (ports and conventions), design_review.rst (the design reviews R1-R22 and S1-S5: each failing case, its fix and its test), notes/ (one design failure a note, and run times), plots/ |
