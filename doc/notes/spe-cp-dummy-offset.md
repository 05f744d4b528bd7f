# spe: the pump's dummy-branch offset sets the static phase error over mismatch

- What failed: at ss_hot the worst of the 30 mismatch samples is 160.1 ps (sample 11) against the 150 ps limit, the next two 145.6 and 138.4 ps. The row's own run at tt passes with 107.8 ps (sample 11 again), ff_cold gives 87.4 ps. Without mismatch the figure is 32.8 ps at tt, 49.0 ps at ss_hot and 20.6 ps at ff_cold, but over the samples it spreads by 45.5 ps (one sigma, signed) at tt and 62.5 ps at ss_hot.
- Run: `signoff sim signoff/lazor.toml spe --corner tt` (and ss_hot, ff_cold), 30 samples each. Scratch decks at tt on signoff's mismatch header: the detector's up and dn widths at two offsets beside the zero over 16 seeds, and the pump alone (ideal 20 uA reference, ideal aligned 0.3 ns up and dn pulses, 50 ps edges, vctrl held at 0.9 V) over 12 seeds.
- Cause: the pump, not the detector. The detector's up-minus-dn width error spreads by 7.5 ps (one sigma). The pump's charge a cycle at equal, aligned pulses spreads by 9.2 fC and follows the idle offset of its dummy node from vctrl (dmy, held by the unity-gain buffer) at 0.53 fC a mV (r = 0.98 with the nominal case), with that offset spreading by 17 mV. A charge in proportion to the offset, 0.53 pF times it, fits the switches' common nodes, which move by the offset each time the current is steered between dmy and vctrl; their capacitance was not measured on its own. In the bench each sample's figure follows the printed spe_dummy_mv with r of 0.95 to 0.97 at the three corners (2.25 ps a mV at tt, 3.4 at ss_hot, 1.6 at ff_cold).
- Fix: buffer A at scale 12 in place of 4 (48 uA tails, twelve times the output mirror): the offset that the idle difference of the up and dn sources leaves at dmy falls with the buffer's transconductance. This was made after the pump doubled its current per code (32 uA units, eight sources a unit, doc/notes/cp-node-port-resistor.md), which doubled both that idle difference and the steering nodes' capacitance: with buffer A at scale 4 the row read 198.1 ps at tt (sample 4, spe_dummy_mv -92.5; sigma of the signed figure 76.5 ps) in the CI run of f827ad5, 2 of 30 samples outside. At scale 12 the pump draws 0.25 mA more from vdd than at scale 4 (an operating point of cp alone at tt, code 14, idle, vctrl at 0.9 V: 796.7 against 541.9 uA), 0.46 mW.
- Run that shows the fix: `signoff sim signoff/lazor.toml spe --corner X` with 30 samples on the tree of f827ad5 with xa at scale 8 and at scale 12, before the commit that makes it 12:

| xa scale | tt worst (ps) | tt sigma signed (ps) | spe_dummy_mv sigma at tt | ss_hot worst (ps) |
|---|---|---|---|---|
| 4 (f827ad5) | 198.1 | 76.5 | 24.3 | not run |
| 8 | 95.3 | 35.7 | 10.2 | 143.7 |
| 12 | 86.9 | 27.5 | 9.6 | 129.7 |

  What is left of the dummy's offset (about 10 mV, one sigma) is buffer A's input pair and mirrors; the rest of the spread is the detector's width error and the sources' mismatch.
