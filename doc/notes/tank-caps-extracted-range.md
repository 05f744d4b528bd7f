# tank_caps extracted: the bands move down and range_high misses at ss_hot

- What failed: with the drawn cell's extraction in place of the schematic (9455c50), the osc bench read f_high 2.520 / 2.411 / 2.614 GHz at tt / ss_hot / ff_cold, against 2.631 / 2.510 / 2.737 on the schematic with its 20 fF wire loads (CI run of e53c246). range_high missed at ss_hot (2.411 against 2.46). f_low fell less, 2.084 to 2.032 at tt, and band_overlap at ss_hot fell from 53.7 to 32.2 %.
- Cause: Magic finds about 180 fF of differential capacitance at band 0 that the schematic did not hold. The largest parts are the bank switches' drain-to-source wiring (40 fF across bit 4's switch, 20 fF across bit 3's), which adds to the off capacitance of every bit, the wiring of each tank node to ground and across the tank (45-53 fF each), and plate-to-plate capacitance beside every MIM (90 fF beside each varactor coupling cap, 70 fF beside bit 4's units). Part of the last is Magic counting metal4 over metal3 inside the MIM's area, where the top plate lies between them: a lone generated 31.41 um MIM extracts with 86 fF between its plates, close to the kit's 84 aF/um² for metal4 over metal3. The PLL benches keep that capacitance, so their bands sit up to about 1 % lower than the same layout would run.
- Fix: the fixed differential capacitor Cf shrinks from 22.23 to 20.35 um a side (1005 to 844 fF), in the schematic and in layout/tank_caps.tcl. Its bottom plate's substrate capacitance is also why outn sees 53 fF to ground against outp's 45 fF; that is under 1 % of either node's capacitance, so Cf stays one device on the axis.
- Shown by: the osc bench on the extracted cell at tt, ss_hot and ff_cold after the change (doc/notes/run-times.md and the README's table name the run).
