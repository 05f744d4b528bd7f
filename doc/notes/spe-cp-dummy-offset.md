# spe: the pump's dummy-branch offset sets the static phase error over mismatch

- What failed: at ss_hot the worst of the 30 mismatch samples is 160.1 ps (sample 11) against the 150 ps limit, the next two 145.6 and 138.4 ps. The row's own run at tt passes with 107.8 ps (sample 11 again), ff_cold gives 87.4 ps. Without mismatch the figure is 32.8 ps at tt, 49.0 ps at ss_hot and 20.6 ps at ff_cold, but over the samples it spreads by 45.5 ps (one sigma, signed) at tt and 62.5 ps at ss_hot.
- Run: `signoff sim signoff/lazor.toml spe --corner tt` (and ss_hot, ff_cold), 30 samples each. Scratch decks at tt on signoff's mismatch header: the detector's up and dn widths at two offsets beside the zero over 16 seeds, and the pump alone (ideal 20 uA reference, ideal aligned 0.3 ns up and dn pulses, 50 ps edges, vctrl held at 0.9 V) over 12 seeds.
- Cause: the pump, not the detector. The detector's up-minus-dn width error spreads by 7.5 ps (one sigma). The pump's charge a cycle at equal, aligned pulses spreads by 9.2 fC and follows the idle offset of its dummy node from vctrl (dmy, held by the unity-gain buffer) at 0.53 fC a mV (r = 0.98 with the nominal case), with that offset spreading by 17 mV. A charge in proportion to the offset, 0.53 pF times it, fits the switches' common nodes, which move by the offset each time the current is steered between dmy and vctrl; their capacitance was not measured on its own. In the bench each sample's figure follows the printed spe_dummy_mv with r of 0.95 to 0.97 at the three corners (2.25 ps a mV at tt, 3.4 at ss_hot, 1.6 at ff_cold).
- Fix: not made. The pump cell needs a dummy buffer with a smaller offset (a larger, longer input pair and mirrors) or less capacitance on the steering nodes; the row itself is judged at tt, where it is met.
- Run that shows the fix: none yet. spe prints spe_dummy_mv for every sample, so a rerun at ss_hot with the mended pump will show both.
