# tank_caps layout: the schematic's ideal wire loads in LVS

- What failed: LVS of the drawn tank_caps refused the schematic, "the schematic holds ideal elements, which can't be drawn: Cwp1, Cwp2, Cwp3, Cwn1, Cwn2 and 2 more" (`signoff run signoff/tank_caps.toml --only drc,lvs`).
- Cause: cells/tank_caps.spice keeps the seven ideal wire-load capacitors (Cwp1-3, Cwn1-3, Cwv, 5-20 fF) that stood in for the wiring before the cell was drawn. The layout draws no such device; its wiring is what the extraction gives.
- Fix: `make layout` writes build/layout/tank_caps.spice, the schematic netlist with exactly those seven lines removed (the rule checks that every removed line is a Cw line and that no C element is left), and signoff/tank_caps.toml compares the layout with it. No device or size of the circuit moves. The schematic itself keeps the Cw until the drawn cell replaces it in signoff/lazor.toml, because until then every PLL bench still simulates the schematic and relies on them.
- Shown by: the same command, LVS "1 of 1 items passed" (netgen: "Circuits match uniquely"), DRC "1 of 1 items passed".
- Later: once the PLL benches took the extracted cell (signoff/lazor.toml's layout key), the seven Cw left the schematic itself, and both configurations compare the layout with cells/tank_caps.spice.
