# LAZOR

LAZOR is a 2.4 GHz integer-N charge-pump PLL with an LC oscillator on SKY130 (sky130A, 1.8 V
±5 %, -40 to 125 °C): the sampling clock of a 2.4 GS/s data converter. It carries a published
130 nm 866 MHz synthesizer (tristate phase-frequency detector, differential charge pump, passive
RC filter, cross-coupled LC oscillator with buffer, modular 2/3 divider chain) to SKY130, with a
100 MHz reference (97.5-102.5 MHz), N = 16 to 30 (24 nominal), a switched capacitor bank, and
calibration and lock logic (the last in progress).

```
 ref ──►┌─────┐ up,dn   ┌──────┐        ┌─────┐ vctrl ┌──────────────────────────┐   ┌─────────┐   ┌─────────┐ clk_p
        │ pfd │──(x)───►│  cp  │───────►│ lpf │──┬───►│ vco: vco_core, tank_caps,│──►│ cml_buf │──►│ clk_drv │──────► converter
 fdiv ─►│     │ crossed │      │        └─────┘  │    │      coil (pi model)     │   └─────────┘   └────┬────┘ clk_n (0.5 pF each)
        └──┬──┘ (R2)    └──▲───┘   vtap: taps,   │    └─────────────▲────────────┘                      │ div_clk
           │ pe            │ icp<4:0>  window ───┘                  │ band<4:0>                         ▼
           │               │           comparators (vlo, vhi)       │                              ┌──────┐
           ▼               │        bias (constant-gm) ─► every block's reference current          │ div2 │──► fcnt ─► cnt<13:0>
 ┌─────────────────────────┴───────────────────────────────────────┴──┐                           └──┬───┘
 │ ctrl (SystemVerilog, clocked by ref): not built yet; the codes are │◄── cnt<13:0>, vlo, vhi, pe     ▼
 │ fixed levels in netlist/lazor.spice until it exists                │                        div23 ×3 (p<2:0>) ──► fdiv
 └────────────────────────────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed, with its
reason, on signoff/pending; that list is the one place where what is not met yet stands.

## Use

    make        # netlists the leaf cells (xschem), runs the typical lock (loop bench, tt), prints its figures
    make test   # the sign-off: signoff run signoff/lazor.toml, then signoff/pending (CI: .ci/run)

Tools the project needs, all on this machine's image: `signoff` (the project's sign-off command;
its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45, xschem, OpenVAF,
the sky130A kit under $PDK_ROOT, Python 3 with numpy (matplotlib only to redraw the plots).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells: BLOCK.sch (xschem, sizing reasons beside each device) and BLOCK.spice (netlisted by xschem through cells/netlist.sh; generated, do not edit) |
| netlist/ | hand-written levels above: coil (pi model), vco, divider, pll (with detpump), lazor |
| benches/ | osc.py, loop.py, startup.py, linmath.py and the block decks BLOCK_tb_WHAT.sp |
| model/ | loop.py (linear loop math), vco.va (OpenVAF), loop_beh.sp and beh.py (the behavioural loop) |
| signoff/ | lazor.limits.toml (the lock's copy), lazor.toml (benches, cells, own rows, faults), pending |
| tests/faults/ | planted faults (patches applied to a copy by signoff) |
| doc/ | interfaces.md, design-review.md (R1-R8), design_review.rst (second review), notes/ (one design failure a note), plots/ |
