# Flow: an equal rewrite of the trim's first tap choice left three m3.6 errors

- What failed: in review, trim's first tap, `(above && !near) ? TAP_MID : TAP_LOW`, was written `above ? TAP_MID : TAP_LOW`, which is the same function because band_search sets near only when above is low. The flow on that RTL routed ctrl with 3 DRC errors, all m3.6 (KLayout deck), setup slack 0.032 ns and hold 0.132 ns (`signoff sim signoff/lazor.toml flow` on the working tree after 997354b).
- Cause: not analysed. Yosys cannot know that near excludes above, so the netlist differs, and placement and routing move with it. An earlier variant of the same change had moved the worst setup path, the falling-edge flags into seq's `stepped`, to -0.040 ns.
- Fix: the rewrite is not taken. The RTL stays as in 8d4b599, whose routed ctrl is clean in its CI run (DRC 0, LVS 0, setup 0.156 ns, hold 0.137 ns).
- Left: the flow's margins move by tenths of a nanosecond, and its DRC count moves, with changes that leave the logic's function alone. Nothing checks that beyond the flow bench's own rows.
