# tank_caps: netgen took the bank bit's default sizes

- What failed: with the bank bit drawn once as a part (cells/parts/tank_caps_bit) and placed five times with side, n and wswitch as instance parameters, netgen compared the new netlist with the flat one of f04b458 as "match uniquely with property errors": every bit's switch read W=15.6 m=1 and every unit cap m=1, and band0/band4 swapped places.
- Run: `netgen -batch lvs "old.spice tank_caps" "cells/tank_caps.spice tank_caps" sky130A_setup.tcl`, old.spice being cells/tank_caps.spice of f04b458.
- Cause: xschem writes the symbol's template values as defaults on the `.subckt tank_caps_bit` line (`side=6.1 n=1 wswitch=15.6`). netgen evaluates a subcircuit's device parameters against numeric defaults while it reads the file, so nothing is left to take the instance's values when it flattens the part. ngspice in turn refuses instance parameters that the `.subckt` line does not declare, so the defaults cannot simply go.
- Fix: the defaults are quoted in the symbol's template (`side='6.1' n='1' wswitch='15.6'`). ngspice evaluates them as before, while netgen cannot read a quoted default as a number and keeps the expression until it flattens each instance with its own values.
- Run that shows the fix: the same netgen command ends in "Circuits match uniquely"; `signoff run signoff/tank_caps.toml --only drc,lvs` passes LVS against the layout; tank_tb at tt gives tank_q 41.2241 on f7b5cd9 and on f04b458 (the extracted cell), and tank_tb with `--schematic` at tt gives q_min 33.9114 on f04b458 and 33.9100 on f7b5cd9. That 41 ppm step comes from the order of the device lines alone: f04b458's netlist with its lines put in the new order gives 33.9100 and the same admittance at all 64 points in a scratch copy of the run, and the imaginary part agrees to six digits either way.
