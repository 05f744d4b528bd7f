# LAZOR design review: findings and the tests that guard them

The design review of the plan (one round, before any circuit) found R1-R8. Each needs a test or
run that would fail if the fault came back. This table names that test and where it stands. The
findings' text is in the design review itself; here each is a line.

| id | finding, in short | test or run that guards it | status |
|---|---|---|---|
| R1 | a 5-bit search ends up to 1.16 band steps from the target; some targets never lock | logic bench: targets 0.4, 0.6 and 0.9 step from a band centre end on the nearest band; model: cold start locks at f_ref = 97.5 and 102.5 MHz at every corner | not built: the band search is in ctrl (next issue); on signoff/pending. The osc bench's overlap_pct guards the designed overlap that the fix relies on. |
| R2 | with a negative K_vco an uncrossed pump runs the loop to a rail | the polarity bench (benches/polarity_tb.sp, own row `polarity`): with ref leading fdiv the transistor detector, pump and filter raise the transistor oscillator's frequency; the planted patch tests/faults/uncrossed_pump.patch uncrosses up/dn in netlist/pll.spice and must fail that row (a [[fault]] of signoff/lazor.toml); the osc bench reads both vctrl ends of every band | built in this issue |
| R3 | the trim read the average gain, not the local slope; code overflow; taps too slow | bandwidth row at every corner (model bench); logic bench for Δcount 0, 1, 4000; osc bench prints K_vco at 0.6, 0.9 and 1.2 V per band | osc part built in this issue (K_vco per band); trim, logic bench and model bench: next issue, on signoff/pending. vtap_tb measures the taps' settling from ≤ 12 kOhm. |
| R4 | pe sampled on the edge on which it cleared: loss of lock never fired | pfd bench (benches/pfd_tb_pe.sp): pe stable from 1 ns before to 2 ns after each ref rising edge at every corner; logic bench: pe 0.1-9.9 ns after the edge still detects loss of lock | pfd part built in this issue (pe changes only on the falling ref edge); logic part: next issue |
| R5 | margin read in continuous time without the varactor port on vctrl | phase_margin row (model bench); the check of model/loop.py against the closed form (linmath bench prints delay_check_err_deg, own row `delay_check`); model_match compares settling of model and transistors | closed-form check and model_match built in this issue; phase_margin row with the model bench: next issue |
| R6 | temperature drift after lock rails vctrl; dead states in recalibration | logic bench: loss of lock, DIV write, rst_n mid-calibration, count 0, vhi while locked; model: a drift after lock followed by a band step | not built: ctrl and the model bench (next issue); vtap's window comparators are built and measured (vtap_tb) |
| R7 | 60 ps edges into 0.5 pF cost ≈ 20 mW, not 14 | clock_edge and power rows; the datasheet lists power by block from the loop deck's supply currents | built in this issue: osc bench (edge_ps), loop bench (power_mw and each block's power) |
| R8 | one loop run per corner overran signoff's limit | measured run time of the tt transistor loop and of one whole CI run, in doc/notes/run-times.md; each bench's `minutes` set from them | built in this issue |
