# cp and lpf: behind the port resistor, the pump's bare node gave back a quarter of each pulse

- What failed: with the tank's port resistor (3.4 kOhm in the first try) and only the pump's and the taps' 0.3 pF on the pump's node, steady pulsing into the node read 0.74 of the pump's DC current at ss_hot, code 20, against 0.97 with the port on the node, and the whole transistor loop's step response fitted 0.79 (scratch runs on the cells of b86cdaa).
- Cause: the charge that a source's tail shares with vctrl at each switching grows with the node's swing a pulse, and the node's capacitance had fallen from about 1.1 to 0.3 pF.
- Fix: lpf's own C2 of 0.8 pF holds the pump's node. The whole node, about 2 pF, would have put the pole of R and the node near 3.5 MHz, so R goes from 24 to 10 kOhm and C1 from 20 to 45 pF, the pump's unit from 16 to 32 uA to keep the crossover, and TRIM_K from 45 to 59; the pole moves to about 7 MHz.
- Shown by: steady pulsing at 0.83 of DC (scratch, the doubled pump at code 18 and 1.7 kOhm); the model bench's margins at every corner and the loop_step bench (README's table names the runs).
