* vco: the LAZOR LC oscillator, hand-written: vco_core (cells/vco_core.spice), tank_caps
* (cells/tank_caps.spice) and the coil's pi model (netlist/coil.spice). A bench includes this file
* and coil.spice; signoff supplies the two leaf cells.
* K_vco < 0: the frequency falls as vctrl rises (the design review, R2). band = 1 switches a bank
* unit in (frequency down); band 0 (00000) is the highest band.
* ibias: 100 uA sunk by the bias cell (ibias_vco) from the core's diode-connected pfet.
* vb: the staggered varactors' gate bias, made inside tank_caps from vdd less two pfet diodes so
* that it follows the pfet threshold (doc/interfaces.md); internal here, probe it as v(xvco.vb).
.subckt vco vdd vss outp outn vctrl band4 band3 band2 band1 band0 ibias pd
xcore vdd vss outp outn ibias pd vco_core
xtank outp outn vctrl band4 band3 band2 band1 band0 vb vdd vss tank_caps
xcoil outp outn ct coil   ; ct left open: the complementary pair sets the common mode
.ends vco
