# Flow: the sequencer's band step missed setup after the pump code grew to six bits

- What failed: with icp at six bits (the sixth pump slice), the routed ctrl read logic_setup
  -0.097 ns at ss_100C_1v60 with a 5 % derate, on the path from the falling-edge flag
  flip-flop of vhi (flags_s[1]) through seq's band step logic to `stepped`, which has half a
  reference period. `signoff sim signoff/lazor.toml flow` on ad52623.
- Cause: the path had 0.156 ns to spare in 8d4b599's CI run, and synthesis and placement moved it
  once the code widened (doc/notes/flow-trim-tap-m3-area.md saw the same path at -0.040 ns after a
  rewrite that kept the function).
- Fix: vlo and vhi pass one more flip-flop on the rising edge before the sequencer. A band step
  then comes half a cycle later, which the 64-cycle hold-off hides. The logic bench passed under
  Icarus and Verilator (failures 0) and the flow read setup 0.206 ns and hold 0.128 ns.
- Left open: that run's layout has two m3.6 errors (met3 minimum area, KLayout's deck), each a
  0.13 um2 met3 stub where the route meets an input pin on the right edge (cnt[9] at y = 110.5 um
  and one at y = 143.1 um). The router counts the pin's own met3 with the stub; the deck sees the
  stub alone. Pins made 0.8 um long (set_pin_length before place_pins) moved nothing: the same
  two errors and the same slacks (`signoff sim` of flow on that tree, not kept). logic_drc is on
  signoff/pending.
