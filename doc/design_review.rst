LAZOR: cases from the second review of the plan
===============================================

A second review read the plan and the specification (nothing was simulated) and raised five
cases. Each is entered here in short, with what the project did about it and the run or row that
now guards it. The first design review's findings (R1-R8) and their tests are in
doc/design-review.md.

1. One vlo or vhi event steps the band several times
----------------------------------------------------
After a band step the loop needs several reference cycles before vctrl moves, and the
two-flip-flop synchroniser holds the old flag for two more, so a plain edge-free recovery rule
would step on every cycle and throw the loop out of lock.

Status: built. After each band step ctrl ignores vlo and vhi for 64 reference cycles, and keeps
pe out of the loss-of-lock count for the same time. The logic testbench drifts its model
oscillator through vhi and back through vlo with the loop closed and fails on two steps less than
64 cycles apart (cases vhi_locked and slow_drift, row logic_bench). The model bench drifts its
oscillator up after the 100 MHz cold start until vctrl crosses vhi, at every corner, and holds
ctrl to exactly one band step with lock kept (own rows model_drift_step and model_drift_lock).
That run showed the loop losing lock after the step until pe was masked
(doc/notes/model-band-step-lol.md).

2. The transistor counter and taps are never exercised by the loop
------------------------------------------------------------------
The model took its tuning from the oscillator bench and the transistor loop started from codes
already calibrated, so a counter that missed edges, or taps that sat off their values, could
mis-calibrate the band with every row met.

Status: partly built. fcnt_tb counts a gated window of a 1.2 GHz clock at every corner and
vtap_tb measures the three tap voltages and their settling at every corner (own rows
``fcnt_count`` and ``vtap_taps``). The model bench runs vtap_tb's deck and a 128-period fcnt count
at its corner, takes the measured tap voltages, tap resistance and comparator trips into the
model, and fails on a count more than one off. Still open: one transistor bench with vtap, vco,
buffers, div2 and fcnt together, on signoff/pending.

3. Lock time assumes a 0.5 us start-up that no bench measures
-------------------------------------------------------------
The sequencer allows 50 reference cycles for bias, oscillator and divider to start from 0 V; a
slower start would corrupt the coarse band counts.

Status: built. benches/startup.py starts the transistor bias cell, oscillator, cml_buf,
clk_drv and div2 from a 0 V supply at every corner and prints t_start_ns; the own row ``startup``
holds it to 500 ns (the 50-cycle bias step). The model bench runs the same deck at its corner and
gives the measured start-up to model/vco.va, whose oscillator and /2 clock only run that long
after pd falls, so a slow start would corrupt the model's first counts.

4. Lock stays high when the divided clock stops
-----------------------------------------------
If pe were only updated at the end of a pulse, a stalled divider (UP high for ever) would leave
pe low, so loss of lock would never be reported and a stall during acquisition would pass as lock.

Status: fixed in the pfd. pe is sampled on the falling ref edge from "a pulse longer than about
1 ns happened, or is still under way", so a pulse that never ends raises it within two reference
cycles, and it still changes only away from the rising edge (R4). benches/pfd_tb_pe.sp holds fb
low after a few cycles and prints pe_stall (own row ``pfd_stall``).

5. Slow process at -40 C and 1.71 V is never simulated
------------------------------------------------------
The three locked corners never combine slow devices with cold and low supply, where thresholds
are highest and headroom least: the oscillator stack, bias start-up and mid-supply tap switches.

Status: built as own rows, and the case held. The project's configuration reruns the start-up
bench, the bias start-up and I_cp R, the oscillator's start-up margin and range, and the middle
tap at ss, 1.71 V and -40 C (the ss_hot corner with the temperature set to -40 C), held to the
same limits as the locked corners; the three locked corners stay as they are. The oscillator's
start-up margin there is 1.76 against 2 (vco_tb; 2.19 at ss_hot), because the constant-gm bias
gives the core 67 uA instead of 100 uA in the cold: still open, on signoff/pending
(vco_startup_sscold). Range, overlap, bias start-up, I_cp R, the tap and the whole start-up meet
their limits there.
