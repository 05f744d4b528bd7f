# tank_caps extracted: the osc deck ran past its time-out

- What failed: the osc bench on signoff's extraction of tank_caps (f04b458) had not finished after 30 minutes at tt, ss_hot or ff_cold, where the schematic took 7.6 minutes of one core at tt.
- Cause: Magic writes every finger of a transistor and every MIM unit as a device of its own, so tank_caps held 291 devices instead of 45 (the 50-finger varactors alone are 100 pfet_01v8). A 150 ns cut of the osc deck took 75 s of one core on that netlist against 21 s on the schematic.
- Fix: `make layout` merges them after `signoff extract` (layout/merge_fingers.tcl): fingers with the same terminals, model and length become one device with nf and the summed width and diffusion, MIM units on the same plates become one with m, and every extracted capacitor stays. signoff/lazor.toml names the result as the cell's extracted netlist, and signoff checks that it matches the schematic. Magic's own `ext2spice merge` would need an extraction of our own, whose nets and port order follow the layout; signoff's already carries the schematic's, so the merge runs on its output.
- Shown by: the same 150 ns cut took 25 s on the merged netlist, and band 0 read 2.5205 GHz against 2.5183 on Magic's netlist (850 ppm higher, the merged devices' diffusion and width effects) and 2.6417 on the schematic.
