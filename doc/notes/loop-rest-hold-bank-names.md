# Loop bench: the rest hold lost the bank's nodes when tank_caps gained its bank part

- What failed: the model bench at ss_hot on 0ac4c2e read the oscillator's vctrl port as 3.54 pF (0.93 pF in the CI run of e53c246), its bandwidth 1.30 MHz and its phase margin 33.0 deg.
- Cause: the loop bench holds the tank's slow nodes at rest for the first 20 ns (rest_hold), naming the bank's switch nodes xvco.xtank.x0p to x4n as the flat schematic did. The redrawn schematic puts them inside the bank part (xb4.xp) and the extraction names them xb4_xp, so the hold's sources made new floating nodes and ngspice said nothing. The switch nodes then settled through their 10 kOhm resistors for some 30 ns after the hold, the tank's mean charge moved, and vctrl drew a decaying current of up to 3 uA that the port measurement counted as charge.
- Fix: the bit part labels its nets bb, xp and xn; the bench reads from the netlist which form it holds (the part's .subckt, or the extraction's xb0_xp) and stops with an error when it finds neither (6b15c34, tests/test_loopfit.py).
- Shown by: the model bench at ss_hot on 6b15c34 (README's table names the run).
