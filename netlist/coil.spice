* coil: pi model of the LAZOR tank's differential coil (hand-written; not a leaf cell, never drawn).
* L_diff = 2.0 nH between outp and outn: the largest of the plan's 1.5-2 nH range, because the
* tank's parallel loss resistance Q*w*L grows with L and the core's current budget (5 mW) is tight.
* Q = 11 at 2.4 GHz from a series resistance in each half: R = w*L_diff/(2*Q)
*   = 2*pi*2.4e9*2.0e-9/(2*11) = 1.371 Ohm per half (Q scales with f: 9.6 at 2.1 GHz, 12.4 at 2.7 GHz).
* The two halves are not magnetically coupled in this model: the core leaves ct open (the complementary
* pair sets the common mode), so only the differential inductance matters.
* Substrate (oxide) capacitance: 30 fF from each end to ground (node 0), about 1 % of the tank's
* capacitance; no substrate loss resistance (the whole Q = 11 is in the series resistances).
.subckt coil outp outn ct
L1 outp a 1.0n   ; half the differential inductance
R1 a ct 1.371    ; series loss of the half: Q = 11 at 2.4 GHz
L2 ct b 1.0n     ; other half
R2 b outn 1.371  ; series loss of the half
Cs1 outp 0 30f   ; substrate capacitance, outp end
Cs2 outn 0 30f   ; substrate capacitance, outn end
.ends coil
