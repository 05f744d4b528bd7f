# noise: a doubled kick read 1.78 times a single one at tt and ff_cold

- What failed: the noise bench stopped at tt (1.778) and ff_cold (1.718, 1.737) on its linearity check, where a doubled kick must move the phase twice a single kick's shift within 10 %; ss_hot passed at 1.81.
- Run: the noise bench at tt and ff_cold on the oscillator core with the lvt pfet half (CI trial of 4f1e4b7, and two runs beside it), then its kick deck replayed alone from the tt folder at other kick sizes and spacings.
- Cause: with 10 fC kicks five cycles apart, a kick's shift (about 2.4 mrad) was read with the previous kick's recovery still in the window before it and with about 1 mrad of the solver's own phase error. The same pair read 1.77 at 40 fC five cycles apart, and a pair at another phase read 1.11 at 10 fC ten cycles apart.
- Fix: kicks of 40 fC on every node (about 2 % of a tank node's charge swing) and ten cycles between kicks on outp and outn, as on the tail.
- Run that shows the fix: the tt kick deck replayed with both changes: outp pairs 1.95, 2.03 and 1.89, tail pairs 2.09, 2.26 and 1.88; the check reads the pair with the largest single shift on each node (2.03 on outp at 2.1 rad, 1.88 on the tail at 5.3 rad).
