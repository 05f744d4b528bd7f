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
           │ pe            │ icp<5:0>  window ───┘                  │ band<4:0>                         ▼
           │               │           comparators (vlo, vhi)       │                              ┌──────┐
           ▼               │        bias (constant-gm) ─► every block's reference current          │ div2 │──► fcnt ─► cnt<13:0>
 ┌─────────────────────────┴───────────────────────────────────────┴──┐                           └──┬───┘
 │ ctrl (SystemVerilog, clocked by ref): seq, band_search, trim,      │◄── cnt<13:0>, vlo, vhi, pe     ▼
 │ lock_det, regs              ──► lock, cal_done, cal_err, rdata     │                        div23 ×3 (p<2:0>) ──► fdiv
 └────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from one `bash .ci/run` of commit d8e61d0 on a clean clone with an empty
HOME, by bench and corner, unless its row names another run: `signoff run
signoff/tank_caps.toml` (SIGNOFF PASS) and `signoff run signoff/lazor.toml`. That lazor run did not
pass: with the pump's gated switches the spur bench at tt and ff_cold and the loop step bench ran
past their time-outs (15 and 75 minutes), so their rows gave no figure. 88ad6aa gives them 45 and
120 minutes and runs the loop step bench's two stepped runs side by side; it has not been through
CI. The model, loop, noise, spe, osc, flow and block benches' figures below are that run's. "ss cold" is ss, 1.71 V, -40 °C (the ss_hot corner run cold, the
second review's case 5), and "ff hot" is ff, 1.89 V, 125 °C. Every bench that holds tank_caps
(osc, loop, loop_step, model, noise, spur, startup, polarity, vco_tb) simulates its extracted
layout (capacitance only, `make layout`); the other cells are schematics. Of the stretch rows,
band_overlap_designed (100 %) is not met.

| row (limit) | bench | tt | ss_hot | ff_cold | ss cold |
|---|---|---|---|---|---|
| range_low: f_low at band 31, vctrl 1.2 V (≤ 2.34 GHz) | osc, extracted | 2.090 | 1.978 | 2.198 | 2.016 |
| range_high: f_high at band 0, vctrl 0.6 V (≥ 2.46 GHz) | osc, extracted | 2.624 | 2.517 | 2.716 | 2.605 |
| band_overlap over 0.6-1.2 V (≥ 25 %; stretch 100 %) | osc, extracted | 95.4 | 29.5 | 151.9 | 88.6 |
| clock_duty (45-55 %) | osc, extracted | 50.87 | 50.70 | 50.29 | 50.88 |
| clock_edge (≤ 60 ps) | osc, extracted | 43.9 | 52.6 | 36.0 | 54.8 |
| vctrl port of the oscillator at 0.9 V, band 16, behind the port resistor (pF) | osc, extracted | 0.901 | 0.916 | 0.864 | 0.829 |
| K_vco of band 10 at 0.6 / 0.9 / 1.2 V (MHz/V) | osc, extracted | -50.0 / -68.5 / -39.5 | -45.2 / -48.0 / -25.1 | -43.4 / -80.9 / -57.6 | -37.0 / -78.9 / -54.7 |
| bandwidth (1.5-2.5 MHz): worst over f_ref 97.5-102.5 MHz in 5 kHz steps × the lock point and a search error of ±0.6 step × each trim count at its floor and one more, the pump's gain at the lock point (range) | model, extracted | 1.649 (1.65-2.26) | 1.400 (1.40-2.42), missed | 1.723 (1.72-2.15) | 1.537 (1.54-2.40) |
| phase_margin (≥ 55°), least of the same | model, extracted | 59.74 | 57.39 | 61.38 | 60.28 |
| lock_time (≤ 25 µs): enable write to lock, slowest of the three cold starts | model, extracted | 19.26 | 20.75 | 19.25 | 19.20 |
| locked_frequency (≤ 10 ppm): last microsecond of each lock run, largest | model, extracted | -0.000 | 0.000 | 0.000 | 0.000 |
| ff hot (ff, 1.89 V, 125 °C): lock_time_ffhot (≤ 25 µs), bandwidth_ffhot (1.5-2.5 MHz), phase_margin_ffhot (≥ 55°), own rows; codes at 97.5 / 100 / 102.5 MHz | model, extracted | | | 19.27, 1.528 (1.53-2.20), 60.07; 32 / 32 / 28 | |
| band and pump code at 97.5 / 100 / 102.5 MHz (the co-simulated ctrl, TRIM_K 45) | model, extracted | 14, 17 / 10, 16 / 7, 17 | 8, 21 / 5, 21 / 2, 20 | 21, 15 / 17, 14 / 13, 14 | 12, 18 / 9, 16 / 6, 16 |
| drift through vhi after lock: band steps (own, exactly 1), lock kept (own), peak phase error (ns) | model, extracted | 1, yes, 0.51 | 1, yes, 0.54 | 1, yes, 0.41 | 1, yes, 0.40 |
| measured for the model: the pump's steady charge gain over its DC current (code 14, middle tap), t_div (ps), start-up (ns) | model, extracted | 0.954, 631, 81.3 | 0.988, 787, 116.3 | 0.882, 485, 57.9 | 1.060, 811, 139.0 |
| example_crossover (212.8-235.2 kHz), example_phase_margin (59.85-66.15°) | linmath | 223.74, 62.66 | | | |
| polarity: df with ref leading (own, ≥ 1 MHz) | polarity, extracted | 3.03 | 2.44 | 3.14 | |
| band and pump code from the calibration arithmetic on the transistor oscillator at 100 MHz | loop (cal), extracted | 10, 16 | 4, 22 | 17, 14 | |
| run a: mean frequency error over its last 0.5 us (ppm), where it stopped (us) | loop (run a), extracted | -4.20, 2.5 | -2.64, 3.0 | -1.69, 2.0 | |
| run b: oscillator cycles in each fdiv period | loop (run b), extracted | 24 | 24 | 24 | |
| run b: first fdiv edge after the release against its ref edge (own, within ±150 ps), the pump's zero-charge static phase error | loop (run b), extracted | 25.42, 25.47 | 29.69, 29.67 | 24.56, 24.55 | |
| run b: fall of the phase error over 10 cycles after a 300 ps step (ps), model's | loop (run b, model), extracted | 243.2, 224.3 | 228.3, 226.2 | 243.3, 220.7 | |
| lock_typical, lock_corners (locked = 1) | loop, extracted | 1 | 1 | 1 | |
| model_match: step_ratio (0.8-1.2) | loop, extracted | 1.084 | 1.009 | 1.103 | |
| power (≤ 36 mW at tt) | loop (run b), extracted | 29.45 | | | |
| loop_step: the whole loop's crossover after a 1 % phase step at 101.3 MHz, band 3, code 19 (own, 1.5-2.5 MHz), its margin (own, ≥ 55°), over the model's (own, 0.8-1.2) | loop_step, extracted | | **not measured** (past its 75-minute time-out) | | |
| ref_spur (≤ -40 dBc, stretch -45): worst of f_ref, 2 f_ref, 3 f_ref; tt and ff_cold from `signoff sim` of spur on 88ad6aa (16.8 and 20.1 minutes a run), past the 15-minute time-out in the CI run | spur, extracted | -90.2 | -94.7 | -87.2 | |
| static_phase_error (≤ 150 ps, worst of 30 mismatch samples, untrimmed) | spe | 46.5 (sample 23) | | | |
| jitter (≤ 1.5 ps, stretch 1.2): random jitter 10 kHz-50 MHz, an estimate, worst of nine lock points | noise, extracted | 0.529 | 0.686 | 0.539 | |
| its largest parts (ps): the pump, the bias line through the tail | noise, extracted | 0.458, 0.230 | 0.656, 0.149 | 0.351, 0.386 | |
| logic_bench: failed checks (0), Icarus and Verilator | logic | 0 | | | |
| logic_setup, logic_hold: worst slack of the routed ctrl at ss_100C_1v60 and ff_n40C_1v95, 5 % derate (≥ 0 ns) | flow | 0.206, 0.128 | | | |
| logic_drc (KLayout deck), logic_lvs (Magic and Netgen) (0 each); ctrl's power at tt, input activity 0.1 (mW) | flow | **2, missed**, 0; 4.52 | | | |
| start-up from 0 V (own, ≤ 500 ns) | startup, extracted | 81.3 | 116.3 | 57.9 | 139.0 |
| oscillator start-up margin on the bias cell (own, ≥ 2) | vco_tb, extracted | 2.98 | 2.25 | 3.89 | 2.38 |
| output chain alone: edge (ps), duty (%) (own, ≤ 60, 45-55) | buf_tb | 43.5, 50.8 | 52.0, 50.7 | 35.4, 50.3 | 54.3, 50.3 |
| divider release: extra fdiv pulses over twelve release phases at N = 16, 24, 30 (own, 0) | div_tb_release | 0 | 0 | 0 | |
| vtap trips vlo / vhi (own, 0.55-0.65 / 1.12-1.28 V) | vtap_tb | 0.597 / 1.201 | 0.567 / 1.141 | 0.627 / 1.260 | |
| tap settling to 1 mV (own, ≤ 300 ns) | vtap_tb | 213 | 260 | 169 | 264 |
| tank_q: least Q of the extracted tank_caps at 2.4 GHz over every code, vctrl 0.45 and 1.35 V (≥ 25) | tank_tb (tank_caps.toml), extracted | 38.1 | 29.2 | 34.0 | |
| CI's core time (≤ 200 yardsticks, aim 150), user plus system of `bash .ci/run` | .ci/run of bf1ef0b | **540 yardsticks, missed** (264.9 core-minutes at 29.45 s a yardstick; 77.2 minutes on 8 cores); d8e61d0's run had not ended when this was written | | | |

The whole transistor loop at ss_hot has not been stepped on the gated pump: loop_step (101.3
MHz, band 3 on the fast side of the middle tap near K_vco's peak, code 19, the model's 2.009 MHz
there) passed its time-out in the CI run of d8e61d0. The loop bench's step at 100 MHz reads 1.009
of the model's response at ss_hot (model_match). The 101.3 MHz point was the fastest before the pump's off slices held their switches open;
the model's fastest at ss_hot is now 2.421 MHz at 102.38 MHz (band 2 just above the middle tap),
and the transistor loop's fastest point is not located (doc/notes/loop-ss-hot-slow-end.md).
The trim counts at two taps around where the search's counts say the loop will lock (doc/ctrl.md),
because K_vco is not flat over the lock window and its peak moves with temperature (near 0.75 V
at ss_hot, 0.85 V at tt, 0.95 V at ss cold). Every pump slice whose code bit is 0 holds its
switches open, so the pump keeps 0.86-1.06 of its DC charge per unit phase error at every corner
and tap (doc/notes/pump-off-slice-charge.md). The model takes each trim count at its floor and
one more and the pump's gain at the lock point. At ss_hot its slowest point, 1.400 MHz at 97.84
MHz (band 7, code 21, the search error's point at 1.098 V, where K_vco is below the high pair's
secant), misses the bandwidth row and is on signoff/pending: ss_hot's spread, 1.73:1, is wider
than the row's 1.67:1. At ss cold the bandwidth now holds (1.537-2.398 MHz). At ff, 1.89 V, 125
°C the trim uses the pump's sixth bit (code 32 at 97.5 and 100 MHz) and the loop locks within
19.27 µs at 1.528-2.196 MHz. The plan's ±10 % flatness of K_vco is recorded attempt by attempt
in doc/notes/vco-kvco-temperature.md, and R14_window is on signoff/pending. The routed ctrl has
two m3.6 errors at input pin stubs (logic_drc on signoff/pending,
doc/notes/flow-flags-half-period.md).

CI's core time is over its budget: 264.9 core-minutes in the CI run of bf1ef0b, 540 yardsticks of
29.45 s; the run of d8e61d0 had not ended when this was written, and its run folders (minutes below,
including each run's wait for a core) about doubled the loop, model, noise and spur benches. Every bench runs every deck that it
reads in its own run folder (benches/spice.py). The model (105.1 minutes of run folders over five
runs), the loop bench (94.3 over three corners), noise (47.4), spur (44.1), the loop step bench
(past 75 minutes at ss_hot alone) and osc (28.7) are most of it, noise and spur running the loop bench's lock
point themselves. doc/notes/run-times.md has the ledger bench by bench, and signoff/pending lists
the misses and the benches over their ceilings.

The spur bench loads vctrl with the oscillator's measured port behind the port resistor, not the
running oscillator (doc/notes/spur-oscillator-on-vctrl.md). The spe row is judged on its 30 samples
at tt; they have not been run at ss_hot and ff_cold on the pump whose off slices hold their
switches open (doc/notes/spe-cp-dummy-offset.md has the earlier pump's figures).

The jitter is an estimate (benches/noise.py, model/noise.py): ngspice has no periodic noise
analysis and its devices are silent in transient. The oscillator's impulse sensitivity comes
from 40 fC charge kicks into outp, outn and the tail in one transient, its devices' noise from
.noise at 16 bias points of the cycle, each device seen through the difference of the
sensitivities of the nodes that its current joins. The pump's noise passes through its on-window
(doc/notes/noise-pump-gate.md), and the filter resistor, the tank's port resistor and the
divider's and detector's edges come from their own .noise. The reference is assumed to be a 100
MHz crystal oscillator at -140 dBc/Hz at 10 kHz, falling to a -160 dBc/Hz floor. Flicker is read
at 10 kHz and extended above it as 1/f, which over-reads a source behind the tail's low-pass.
rj_ps is the worst of f_ref 97.5, 100 and 102.5 MHz with the middle tap's frequency on target and
0.6 band step either side.

All three planted faults were caught in the CI run of 8d4b599 (551 s after the spec check's
3154 s); d8e61d0's run had not reached them when this was written: tests/faults/uncrossed_pump.patch fails the own row polarity_tt,
tests/faults/search_farther.patch (ctrl keeps the farther band) fails logic_bench, and
tests/faults/cp_weights_swapped.patch (the pump's bit 4 and bit 3 lines swapped in cp) fails the
own model row bandwidth_tt. Each of the two circuit faults is aimed at a row held at tt, so it
reruns one bench run, and the pump fault is judged on one model run at tt, every deck of it run in
its own folder.

The 2 us whole transistor loop at tt (`make lock-full`, outside CI) is recorded in
doc/notes/loop-lock-full-tt.md. The joint counter bench (`make counts`, outside CI) counts the
transistor oscillator through div2 and fcnt with the taps and the bias cell: its 128-cycle band
count reads 1543 at tt on the cells of 1090a91, against 1542 from the calibration arithmetic on
the osc bench's tuning. At ss_hot it read 1530 against 1533 on the cells of 18f67e2, because the
bias cell feeds the oscillator more than the osc bench's ideal sinks
(doc/notes/counts-joint-bench.md). Its trim windows have not run to the end. Each block's
shortest bench ran at the crossings of the ranges (slow and cold, fast and hot at 1.71 V,
passives against transistors), outside CI: every gated row was met there on the cells of 18f67e2
(doc/notes/crossings.md). They were not rerun on the drawn tank, drst, the port resistor or the
present filter and pump.

The divider's 2/3 chain leaves reset through drst, a static flip-flop that clears while
div_rstb is low and releases on the rising edge of the /2 clock, where the design review (R18)
asked for the falling edge: on the falling edge q reached the chain at its own decision point at
ss_hot (doc/notes/drst-falling-edge.md; signoff/pending, drst_rising_edge). ctrl goes through
OpenROAD-flow-scripts on sky130hd (flow/, doc/notes/flow-ctrl.md); lock_det's loss-of-lock count
is restructured, proved equal by Yosys, to meet setup at the slow corner
(doc/notes/flow-lock-det-half-period.md). Every leaf cell is a schematic drawn with wires, its
repeated structures as parts in cells/parts/.

tank_caps, the switched bank, the varactor pair and its port resistor, is drawn by a short Magic
script (layout/tank_caps.tcl, `make layout`, doc/plots/layout.png): 138.0 × 192.7 µm, the two
halves mirror images about the axis that holds the bank switches and Cf. Its own configuration
(signoff/tank_caps.toml, run by `make test` before the PLL's) judges DRC, LVS against the
schematic, and tank_q on the extracted cell (SIGNOFF PASS in the CI run of d8e61d0, the planted layout fault
caught by LVS).

Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed with its
reason on signoff/pending, the one list of what is not met or not built yet. In the CI run of
d8e61d0 tank_caps ended in SIGNOFF PASS, and the PLL's spec check failed on the spur and loop step
benches' time-outs (above).
signoff/pending also holds the project's own misses: the transistor loop's fastest point at
ss_hot not located, CI's core time, the benches over their ceilings, the joint counter bench's
trim windows, the ideal drives of two benches, K_vco's flatness (R14), and drst's clock edge.

Plots (each names its run; the scripts beside them redraw them): doc/plots/tuning.png (every
band's tuning curve, osc bench, tt), doc/plots/lock_tt.png (run a's lock transient and run b's
phase error around the step beside the model's, loop bench, tt), doc/plots/coldstart_tt.png (the
model's 100 MHz cold start, lock and drift through vhi, model bench, tt), doc/plots/phase_noise.png
(the output phase noise by source at the worst corner's worst lock point, noise bench).

## Use

    make            # netlists the leaf cells (xschem), runs the loop bench at tt, prints its figures
    make test       # the known-answer tests (tests/, pytest), then the sign-off: signoff run
                    # signoff/tank_caps.toml and signoff/lazor.toml, six benches at a time on
                    # eight cores, and signoff/pending (CI: .ci/run)
    make check      # the known-answer tests alone
    make logic      # the ctrl testbench under Icarus and Verilator; make lint, make reset-test
    make layout     # tank_caps drawn in Magic, extracted and its fingers merged (build/layout/)
    make flow       # ctrl through the stock OpenROAD flow on sky130hd, then its slack, DRC and LVS
                    # (flow/flow.tcl, build/flow/)
    make cosim      # ctrl with a behavioural fcnt as a d_cosim library (build/model/ctrl_cosim.so)
    make lock-full  # the 2 us whole transistor loop at tt (about 75 minutes of one core; not in CI)
    make crossings  # each block's shortest bench at the crossings of the ranges (not in CI;
                    # doc/notes/crossings.md)
    make counts     # the joint counter bench at COUNTS_CORNER (tt): three windows side by side,
                    # the trim windows about 2.3 hours of one core each; not in CI
    make div-window # the 2/3 chain released across the old 1 ps window at tt and ss_hot, 0.125 ps
                    # steps (not in CI; doc/notes/div-release-metastable.md)
    make plots      # redraws the tuning, lock and layout plots from the run folders that signoff sim
                    # leaves (each script in doc/plots/ names its own)

Tools the project needs, all on this machine's image: **`signoff`**, the project's sign-off
command (its last line is the verdict: only SIGNOFF PASS is signed off); ngspice 45; xschem;
OpenVAF; Magic, Netgen and KLayout; OpenROAD, Yosys and ORFS under $FLOW_HOME; Icarus Verilog and Verilator; Tcl (tclsh); the sky130A kit under $PDK_ROOT; Python 3
with numpy and pytest (.ci/run installs them; matplotlib only to redraw plots). CI is
budgeted in core time, at most 200 yardsticks and aimed at 150 (user plus system of `bash
.ci/run`, which it prints at its end, over the seconds of the machine's yardstick run on the idle
machine); doc/notes/run-times.md keeps the ledger, bench by bench, with the yardstick of each run.

## What changed from the 130 nm design, and why

- The 2 MHz reference and N = 433 are dropped for a 100 MHz reference and N = 24: the converter
  needs a clean clock and a loop that settles (bandwidth 2 MHz against 224 kHz).
- The resistor divider between filter and oscillator is dropped: the 130 nm design reports that
  it slowed the loop.
- A switched capacitor bank is added (5 bits of cap_mim_m3_1 with nfet switches): corners move
  the tank more than a varactor tunes.
- The varactor is an inversion-mode pfet_01v8 whose gate is AC-coupled to the tank and whose
  channel and well sit on vctrl, so K_vco is negative: the detector is crossed into the pump
  (the design review, R2) and the polarity bench guards that sense. The staggered group's gate
  bias is vdd less two pfet diodes, so it falls to about 0 V when the pfet threshold is high (slow
  devices, cold) and keeps its group's C-V step inside the lock window there.
- The varactors sit behind a port resistor in the tank cell (res_high_po, about 1.5 kOhm at tt),
  so that their ripple current at twice the oscillation frequency stays off the pump's node; the
  filter cell holds R = 10 kOhm, C1 = 45 pF and its own C2 of 0.8 pF at that node, and the pump
  steps in 32 uA units. model/loopmath.py carries the port resistor and the varactors' port as a
  second RC beside C2.
- The divider's 2/3 chain leaves reset through a retiming flip-flop (drst) on the /2 clock, so
  it always starts at one phase of its clock (the design review, R18).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells: BLOCK.sch (xschem, drawn with wires, sizing reasons beside each device) and BLOCK.spice (netlisted by xschem through cells/netlist.sh; generated, do not edit); cells/parts/ holds the structures drawn once and placed several times (a bank bit, a flip-flop, a pump slice) |
| netlist/ | hand-written levels above: coil (pi model), vco, divider (div2, drst and three div23), pll (with detpump), lazor |
| layout/ | tank_caps.tcl (the drawn cell, Magic) and merge_fingers.tcl (the extraction's fingers merged for the benches), both run by `make layout` |
| flow/ | ctrl through OpenROAD-flow-scripts on sky130hd: config.mk, constraint.sdc and flow.tcl, which runs the flow and then timing, DRC and LVS (`make flow`, the flow bench) |
| benches/ | osc.py, loop.py, model.py, noise.py, spur.py, startup.py, linmath.py (command benches), counts.py with counts_tb.sp (the joint counter bench, `make counts`), stages.spice (the next-stage drivers and loads of the block decks), loopmeas.py and spice.py (their measurements), refbuf.spice (the reference's input buffer) and the block decks BLOCK_tb_WHAT.sp |
| rtl/ | ctrl and its modules (SystemVerilog, one module a file) |
| tb/ | the ctrl testbench (logic_tb.sv around analog_model.sv), its cold-start cases from model/cal.py (expect.py), the reset test, and logic.tcl, which runs them and the lint, with tools.tcl (the run helpers that it shares with flow/flow.tcl) |
| model/ | loopmath.py (linear loop math), noise.py (the noise budget's arithmetic), cal.py (the calibration arithmetic), vco.va (the oscillator with its band table, /2 clock and 2/3 chain, OpenVAF) with ctrl_cosim.sv, fcnt.sv and cosim.py (ctrl through Verilator) for the model bench, vcodiv.va, loop_beh.sp and beh.py (the loop bench's behavioural oscillator and loop) |
| signoff/ | lazor.limits.toml (the lock's copy), lazor.toml (benches, cells, own rows, faults), pending |
| crossings/ | lazor-crossings.toml: the project's benches and rows at the crossings of the specification's ranges, outside CI (`make crossings`) |
| tests/ | known-answer tests of the measurement code and the calibration arithmetic (pytest), their inputs in tests/cases/ |
| tests/faults/ | planted faults: patches that signoff applies to a copy |
| doc/ | datasheet.md (pins, registers, performance with min, typical and max, power by block, the port from 130 nm), ctrl.md (the control logic and its registers), interfaces.md (ports and conventions), design_review.rst (the design reviews R1-R22 and S1-S5: each failing case, its fix and its test), notes/ (one design failure a note, and run times), plots/ |
