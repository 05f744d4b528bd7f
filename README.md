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

Every figure below is from one `bash .ci/run` (`signoff run signoff/lazor.toml`) of commit 196e139
on a clean clone with an empty HOME, schematic netlists with wire loads, by bench and corner;
"ss cold" is ss, 1.71 V, -40 °C (the ss_hot corner run cold, second review case 5). The model rows
come from the model bench (benches/model.py): this corner's block benches feed model/vco.va
(OpenVAF) and ctrl runs through Verilator (d_cosim) from the enable write through the band search,
the trim, the release and lock. The loop rows come from the loop bench's two runs on transistors
(run a: transistor detector, pump, filter, taps and bias around the fitted behavioural oscillator
and divider; run b: every leaf cell) and from the behavioural model (model/loop_beh.sp) for the
comparison.

| row (limit) | bench | tt | ss_hot | ff_cold | ss cold |
|---|---|---|---|---|---|
| range_low: f_low at band 31, vctrl 1.2 V (≤ 2.34 GHz) | osc | 2.104 | 1.988 | 2.225 | 2.005 |
| range_high: f_high at band 0, vctrl 0.6 V (≥ 2.46 GHz) | osc | 2.693 | 2.570 | 2.810 | 2.632 |
| band_overlap over 0.6-1.2 V (≥ 25 %; stretch 100 %) | osc | 91.3 | 47.4 | 106.8 | 70.1 |
| clock_duty (45-55 %) | osc | 50.88 | 50.69 | 50.16 | 49.29 |
| clock_edge (≤ 60 ps) | osc | 43.9 | 52.5 | 36.0 | 54.7 |
| vctrl port of the oscillator (pF) | osc | 0.775 | 0.819 | 0.736 | |
| K_vco of the band nearest 2.4 GHz at 0.6 / 0.9 / 1.2 V (MHz/V), flatness over the bands that hold 2.34-2.46 GHz (R14 asks ±10 %) | osc | -47.5 / -67.3 / -48.2, ±17.7 % | -58.8 / -56.4 / -34.6, ±26.5 % | -31.9 / -67.2 / -58.7, ±35.8 % | |
| bandwidth (1.5-2.5 MHz): worst of f_ref 97.5, 100, 102.5 MHz × lock point and a search error of ±0.6 step (range) | model | 2.292 (2.00-2.29) | 1.556 (1.56-2.33) | 2.385 (1.88-2.39) | |
| phase_margin (≥ 55°), least of the same | model | 59.57 | 56.41 | 59.33 | |
| lock_time (≤ 25 µs): enable write to lock, slowest of the three cold starts | model | 19.20 | 19.20 | 20.23 | |
| locked_frequency (≤ 10 ppm): last microsecond of each lock run, largest | model | 0.000 | 0.005 | 0.000 | |
| band and pump code at 97.5 / 100 / 102.5 MHz | model | 16, 18 / 13, 18 / 10, 17 | 10, 21 / 7, 21 / 4, 20 | 24, 16 / 20, 17 / 16, 15 | |
| drift through vhi after lock: band steps (own, exactly 1), lock kept (own), peak phase error (ns) | model | 1, yes, 0.45 | 1, yes, 0.51 | 1, yes, 0.35 | |
| measured for the model: pump's charge gain over its DC current, t_div (ps), start-up (ns), vlo / vhi trips (V) | model | 0.828, 644, 65.8, 0.597 / 1.201 | 0.829, 798, 63.1, 0.567 / 1.141 | 0.841, 496, 64.2, 0.627 / 1.260 | |
| example_crossover (212.8-235.2 kHz) | linmath | 223.74 | | | |
| example_phase_margin (59.85-66.15°) | linmath | 62.66 | | | |
| polarity: df with ref leading (own, ≥ 1 MHz) | polarity | 2.72 | 2.22 | 2.90 | |
| band and pump code from the calibration arithmetic | loop (cal) | 13, 17 | 6, 20 | 20, 16 | |
| run a: mean frequency error over the last 0.5 us (ppm) | loop (run a) | -0.17 | -4.58 | 0.35 | |
| run b: oscillator cycles in each fdiv period | loop (run b) | 24 | 24 | 24 | |
| run b: fall of the phase error over 10 cycles after a 300 ps step (ps), model's | loop (run b, model) | 243.6, 241.4 | 168.0, 198.9 | 236.1, 243.7 | |
| lock_typical, lock_corners (locked = 1) | loop | 1 | 1 | 1 | |
| model_match: step_ratio (0.8-1.2) | loop | 1.009 | 0.845 | 0.969 | |
| power (≤ 36 mW at tt) | loop (run b) | 27.44 | | | |
| ref_spur (≤ -40 dBc, stretch -45): worst of f_ref, 2 f_ref, 3 f_ref | spur | -85.4 | -71.9 | -90.3 | |
| static_phase_error (≤ 150 ps, worst of 30 mismatch samples, untrimmed) | spe | 107.8 | 160.1 * | 87.4 * | |
| logic_bench: failed checks (0), Icarus and Verilator | logic | 0 | | | |
| cold start to lock in the logic testbench, reference cycles (longest) | logic | 1872 (2022) | | | |
| reset test (any unknown output fails), lint (Verilator -Wall) | make reset-test, make lint | 0, 0 | | | |
| jitter (≤ 1.5 ps, stretch 1.2): random jitter 10 kHz-50 MHz, an estimate, worst of nine lock points † | noise | 0.846 | **1.534, open** | 0.759 | |
| its largest parts (ps): the bias cell's flicker through the tail, the pump | noise | 0.662, 0.512 | 1.345, 0.714 | 0.620, 0.421 | |
| logic flow rows | | not built: on signoff/pending | | | |
| start-up from 0 V (own, ≤ 500 ns) | startup | 65.8 | 63.1 | 64.2 | 73.0 |
| oscillator start-up margin (own, ≥ 2) | vco_tb | 3.03 | 2.19 | 3.94 | **1.76, open** |
| vtap trips vlo / vhi (own, 0.55-0.65 / 1.12-1.28 V) | vtap_tb | 0.597 / 1.201 | 0.567 / 1.141 | 0.627 / 1.260 | |
| tap settling to 1 mV (own, ≤ 300 ns) | vtap_tb | 213 | 259 | 168 | 261 |

\* The spe row is judged on its 30 samples at tt. The same 30 samples at ss_hot and ff_cold come
from `signoff sim signoff/lazor.toml spe --corner ss_hot` (and ff_cold) on the tree that became
c710972: ss_hot misses by 10 ps, because the pump's dummy buffer offset spreads the charge it
injects (doc/notes/spe-cp-dummy-offset.md); that miss is on signoff/pending. The spur bench
loads vctrl with the oscillator's measured port, not the running oscillator, whose own 2.4 GHz
ripple may make the real spur about 10 dB worse (doc/notes/spur-oscillator-on-vctrl.md).

The model's bandwidth spreads from 1.56 to 2.39 MHz over the corners and lock points because K_vco
is not flat over the 0.6-1.2 V window: the trim reads the secant from 0.7 to 1.1 V, and the local
slope where a search error leaves the loop differs from it by up to a quarter. TRIM_K (47) centres
the crossover between those ends (doc/ctrl.md). The plan's ±10 % flatness is met by a four-group
varactor on pfet_01v8_lvt, which the specification's pfet_01v8 rules out, and nearly by a
three-group pfet_01v8 design that doubles the vctrl port and would cost the margin row; both are
recorded in doc/notes/vco-kvco-temperature.md, and R14_window is on signoff/pending.

All three planted faults are caught: tests/faults/uncrossed_pump.patch fails the polarity row,
tests/faults/search_farther.patch (ctrl keeps the farther band) fails logic_bench, and
tests/faults/cp_weights_swapped.patch (the pump's bit 4 and bit 3 lines swapped in cp) fails the
model's bandwidth row. The 2 us whole transistor loop at tt (`make lock-full`, outside CI) is
recorded in doc/notes/loop-lock-full-tt.md. The joint counter bench (`make counts`, outside CI)
counts the transistor oscillator through div2 and fcnt with the taps and the bias cell: its
128-cycle band count reads 1534 at tt, equal to what the calibration arithmetic gives from the
osc bench's tuning, and 1530 at ss_hot against 1533, because the bias cell feeds the oscillator
more than the osc bench's ideal sinks (doc/notes/counts-joint-bench.md). Its trim windows have
not run yet.

Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed with its
reason on signoff/pending, the one list of what is not met or not built yet. The project is open.

† The jitter figures come from the noise bench (benches/noise.py, model/noise.py), not from the CI
run above: its blocks at each corner from `signoff sim signoff/lazor.toml noise` (build/signoff/n2,
n2s, n2f on the trees of 6a1301d and 2a92fcc), its own decks on the tree of 2a92fcc. A whole run
at ss_hot on 2a92fcc gave the same 1.534 ps in 11.9 minutes of CPU.
The oscillator's impulse sensitivity comes from 42 charge kicks into outp, outn and the tail in
one transient, its devices' noise from .noise at 16 bias points of the cycle, each device seen
through the sensitivities of the nodes that its current reaches. The pump's noise passes through
its on-window, and the filter resistor and the divider's and detector's edges come from their own
.noise. The reference is assumed to be a 100 MHz crystal oscillator at -140 dBc/Hz at 10 kHz,
falling to a -160 dBc/Hz floor. rj_ps is the worst of f_ref 97.5, 100 and 102.5 MHz with the
middle tap's frequency on target and 0.6 band step either side. At ss_hot the row is missed: the
bias cell's flicker reaches the tail through the 24:1 mirror unfiltered, and there the tail's
current moves the frequency three times as much as at tt (doc/notes/noise-bias-flicker-ss-hot.md).
The plain rule for the pump (its whole density at 1 MHz as white, times d) would read 1.84, 2.79
and 1.48 ps at tt, ss_hot and ff_cold (doc/notes/noise-pump-gate.md).

Plots (each names its run; the scripts beside them redraw them): doc/plots/tuning.png (every
band's tuning curve, osc bench, tt), doc/plots/lock_tt.png (run a's lock transient and run b's
phase error around the step beside the model's, loop bench, tt), doc/plots/coldstart_tt.png (the
model's 100 MHz cold start, lock and drift through vhi, model bench, tt), doc/plots/phase_noise.png
(the output phase noise by source at the worst corner's worst lock point, noise bench, ss_hot).

## Use

    make            # netlists the leaf cells (xschem), runs the loop bench at tt, prints its figures
    make test       # the known-answer tests (tests/, pytest), then the sign-off: signoff run
                    # signoff/lazor.toml and signoff/pending (CI: .ci/run)
    make check      # the known-answer tests alone
    make logic      # the ctrl testbench under Icarus and Verilator; make lint, make reset-test
    make cosim      # ctrl with a behavioural fcnt as a d_cosim library (build/model/ctrl_cosim.so)
    make lock-full  # the 2 us whole transistor loop at tt (about 75 minutes of one core; not in CI)
    make crossings  # each block's shortest bench at the crossings of the ranges (not in CI;
                    # doc/notes/crossings.md)
    make counts     # the joint counter bench at COUNTS_CORNER (tt): three windows side by side,
                    # the trim windows about 2.3 hours of one core each; not in CI

Tools the project needs, all on this machine's image: **`signoff`**, the project's sign-off
command (its last line is the verdict: only SIGNOFF PASS is signed off); ngspice 45; xschem;
OpenVAF; Icarus Verilog and Verilator; Tcl (tclsh); the sky130A kit under $PDK_ROOT; Python 3
with numpy and pytest (.ci/run installs them; matplotlib only to redraw plots). `make test`
takes about 65 minutes on 8 cores: the loop bench sets the spec check, and the planted faults
run after it (doc/notes/run-times.md).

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
- C2 of the loop is the whole vctrl node: the varactor's control port (0.73-0.79 pF at the three
  corners) is most of it, so the filter cell adds only 0.1 pF, with R = 24 kOhm and C1 = 20 pF for
  a margin near 63° with the sampling delay (model/loop.py).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells: BLOCK.sch (xschem, sizing reasons beside each device) and BLOCK.spice (netlisted by xschem through cells/netlist.sh; generated, do not edit) |
| netlist/ | hand-written levels above: coil (pi model), vco, divider, pll (with detpump), lazor |
| benches/ | osc.py, loop.py, model.py, noise.py, startup.py, linmath.py (command benches), loopmeas.py and spice.py (their measurements), refbuf.spice (the reference's input buffer) and the block decks BLOCK_tb_WHAT.sp |
| rtl/ | ctrl and its modules (SystemVerilog, one module a file) |
| tb/ | the ctrl testbench (logic_tb.sv around analog_model.sv), its cold-start cases from model/cal.py (expect.py), the reset test, and logic.tcl, which runs them and the lint |
| model/ | loop.py (linear loop math), noise.py (the noise budget's arithmetic), cal.py (the calibration arithmetic), vco.va (the oscillator with its band table, /2 clock and 2/3 chain, OpenVAF) with ctrl_cosim.sv, fcnt.sv and cosim.py (ctrl through Verilator) for the model bench, vcodiv.va, loop_beh.sp and beh.py (the loop bench's behavioural oscillator and loop) |
| signoff/ | lazor.limits.toml (the lock's copy), lazor.toml (benches, cells, own rows, faults), pending |
| tests/ | known-answer tests of the measurement code and the calibration arithmetic (pytest), their inputs in tests/cases/ |
| tests/faults/ | planted faults: patches that signoff applies to a copy |
| doc/ | ctrl.md (the control logic and its registers), interfaces.md (ports and conventions), design_review.rst (the design reviews R1-R22 and S1-S5: each failing case, its fix and its test), notes/ (one design failure a note, and run times), plots/ |
