# logic testbench: the late-start case passed without the count-zero check

- What failed: with the sequencer's count-zero recalibration removed from a copy of rtl/seq.sv, the logic testbench still printed failures = 0.
- Run: tclsh tb/logic.tcl bench's Icarus half on the copy (the mutations of logic-bench-mutations.md).
- Cause: the late start made bit 4's count zero, which reads as "too slow", and the target was near band 13, whose bit 4 is clear anyway; the dead oscillator ended in cal_err either way.
- Fix: late_start now places its target near band 22, whose bit 4 is set, and the no_oscillation case checks for four one-window attempts.
- Run that shows the fix: the same copy fails late_start (band 17 for 22) and no_oscillation (6 windows, not 4); the product passes.
