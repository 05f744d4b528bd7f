# noise: at ss_hot the bias cell's flicker through the tail misses the jitter row

- What failed: the estimated random jitter at ss_hot is 1.534 ps at the worst lock point (97.5 MHz, lock 0.6 band step below the middle tap, crossover 1.45 MHz) against the row's 1.5 ps. The oscillator's part from the bias cell alone is 1.345 ps, the pump's 0.714 ps.
- Run: the noise bench at ss_hot, its blocks from build/signoff/n2s (tree of 6a1301d) and everything after them replayed on the tree of this note's commit.
- Cause: the bias cell's flicker (xmn1, xmp1, xmp2, xmn2, xmo1) reaches the tail through the 24:1 mirror XM6/XM5 unfiltered: XCb (1.8 pF) on the mirror's gate sees 1/gm of about 1 kOhm, a pole near 90 MHz. A tail current change moves the frequency through the dc term of the tail's sensitivity, -0.162 rad/pC at ss_hot against -0.054 at tt (about 26 MHz/mA), so the free-running oscillator reads -98.3 dBc/Hz at 1 MHz from the bias cell alone, and the loop passes what lies near and above its crossover.
- Fix (not made here, the blocks belong to the bias and oscillator): a low-pass on the tail mirror's gate well below the loop's crossover (for instance res_high_po in series ahead of a larger MIM), larger bias devices, or a tail whose current moves the frequency less. The jitter row stays on signoff/pending until then.
- Run that shows the fix: the noise bench at ss_hot on bce6c29, with Rf and Cf1 on the tail gate of the newer core, estimates 1.373 ps (2.157 on that core without them). doc/notes/noise-tail-filter.md has the runs.
