# spe: a cell added ahead of the detector drew every sample's mismatch afresh

- What failed: with the taps (vtap) on vctrl and a refbuf on pfd_rst added to the spe deck, samples 1-3 at tt read 4.23, 32.32 and 73.09 ps against -1.47, 24.58 and 95.34 ps before, far more than 10 fF and a release edge can move.
- Run: `signoff sim signoff/lazor.toml spe --corner tt --samples 3` on the deck with xtap and xrst placed before the pump's own lines (the deck's mismatch draws follow the order of the instances).
- Cause: ngspice draws each device's mismatch in netlist order from the sample's seed, so every device added ahead of the detector and pump hands them other draws: a new sample set, not a moved figure. The taps also cost 11 s of CPU a sample.
- Fix: the refbuf on pfd_rst is placed after xdp, and the taps stay out of the deck (the plan's cells for it are pfd, cp and lpf; the taps are off in lock and the spur bench holds them on its node).
- Run that shows the fix: the same three samples with xrst after xdp read -1.447, 24.583 and 95.318 ps.
