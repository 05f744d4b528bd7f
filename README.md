# LAZOR

LAZOR is a 2.4 GHz integer-N charge-pump PLL with an LC oscillator on SKY130 (sky130A, 1.8 V
±5 %, -40 to 125 °C): the sampling clock of a 2.4 GS/s data converter. It carries a published
130 nm 866 MHz synthesizer to SKY130 and keeps its tristate phase-frequency detector, differential
charge pump, passive RC filter, cross-coupled LC oscillator with buffer and modular 2/3 divider
chain; it adds a 100 MHz reference (97.5-102.5 MHz, N = 16 to 30, 24 nominal), a 5-bit switched
MIM bank, calibration taps and window comparators, and (not built yet) the control logic that
searches the band and trims the pump.

This is the first complete loop: every analog and mixed-signal block is a first-cut transistor
circuit, and the whole transistor PLL is run at each corner from the calibrated state. Until the
control logic exists the band and pump codes are fixed levels, read from the osc bench at each
corner (netlist/lazor.spice, benches/loop.py).

```
 ref ──►┌─────┐ up,dn   ┌──────┐        ┌─────┐ vctrl ┌──────────────────────────┐   ┌─────────┐   ┌─────────┐ clk_p
        │ pfd │──(x)───►│  cp  │───────►│ lpf │──┬───►│ vco: vco_core, tank_caps,│──►│ cml_buf │──►│ clk_drv │──────► converter
 fdiv ─►│     │ crossed │      │        └─────┘  │    │      coil (pi model)     │   └─────────┘   └────┬────┘ clk_n (0.5 pF each)
        └──┬──┘ (R2)    └──▲───┘   vtap: taps,   │    └─────────────▲────────────┘                      │ div_clk
           │ pe            │ icp<4:0>  window ───┘                  │ band<4:0>                         ▼
           │               │           comparators (vlo, vhi)       │                              ┌──────┐
           ▼               │        bias (constant-gm) ─► every block's reference current          │ div2 │──► fcnt ─► cnt<13:0>
 ┌─────────────────────────┴───────────────────────────────────────┴──┐                           └──┬───┘
 │ ctrl (SystemVerilog, clocked by ref): NOT BUILT YET; the codes are │◄── cnt<13:0>, vlo, vhi, pe     ▼
 │ fixed levels in netlist/lazor.spice until it exists                │                        div23 ×3 (p<2:0>) ──► fdiv
 └────────────────────────────────────────────────────────────────────┘
```

## Results

RESULTS

Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed with its
reason on signoff/pending, the one list of what is not met or not built yet. The project is open.

Plots (each names its run; the scripts beside them redraw them): doc/plots/tuning.png (every
band's tuning curve, osc bench, tt), doc/plots/lock_tt.png (lock transient, loop bench, tt).

## Use

    make        # netlists the leaf cells (xschem), runs the typical lock (loop bench, tt), prints its figures
    make test   # the sign-off: signoff run signoff/lazor.toml, then signoff/pending (CI: .ci/run)

Tools the project needs, all on this machine's image: **`signoff`**, the project's sign-off
command (its last line is the verdict: only SIGNOFF PASS is signed off); ngspice 45; xschem;
OpenVAF; the sky130A kit under $PDK_ROOT; Python 3 with numpy (matplotlib only to redraw plots).
`make test` takes about CI_MINUTES minutes on 8 cores: the three 2 us transistor loops set it.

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
| benches/ | osc.py, loop.py, startup.py, linmath.py (command benches) and the block decks BLOCK_tb_WHAT.sp |
| model/ | loop.py (linear loop math), vco.va (OpenVAF), loop_beh.sp and beh.py (the behavioural loop) |
| signoff/ | lazor.limits.toml (the lock's copy), lazor.toml (benches, cells, own rows, faults), pending |
| tests/faults/ | planted faults: patches that signoff applies to a copy |
| doc/ | interfaces.md (ports and conventions), design-review.md (R1-R8 and their tests), design_review.rst (the second review's cases), notes/ (one design failure a note, and run times), plots/ |
