# LAZOR design review: findings and the tests that guard them

The design review of the plan (one round, before any circuit) found R1-R8. Each needs a test or
run that would fail if the fault came back. This table names that test and where it stands. The
findings' text is in the design review itself; here each is a line.

| id | finding, in short | test or run that guards it | status |
|---|---|---|---|
| R1 | a 5-bit search ends up to 1.16 band steps from the target; some targets never lock | logic testbench: targets 0.4, 0.6 and 0.9 step from a band centre end on the nearest band; model: cold start locks at f_ref = 97.5 and 102.5 MHz at every corner | built: ctrl's search counts the pair around the target and keeps the nearer band, and the logic testbench's 18 targets (bands 4, 13 and 27, both sides) end on the nearest band (row logic_bench). The model bench runs ctrl (Verilator) through a cold start at f_ref of 97.5, 100 and 102.5 MHz at every corner (rows lock_time and locked_frequency are the worst of the three). The osc bench's overlap_pct guards the designed overlap that the fix relies on. |
| R2 | with a negative K_vco an uncrossed pump runs the loop to a rail | the polarity bench (benches/polarity_tb.sp, own row `polarity`): with ref leading fdiv the transistor detector, pump and filter raise the transistor oscillator's frequency; the planted patch tests/faults/uncrossed_pump.patch uncrosses up/dn in netlist/pll.spice and must fail that row (a [[fault]] of signoff/lazor.toml); the osc bench reads both vctrl ends of every band | built |
| R3 | the trim read the average gain, not the local slope; code overflow; taps too slow | bandwidth row at every corner (model bench); logic bench for Δcount 0, 1, 4000; osc bench prints K_vco at 0.6, 0.9 and 1.2 V per band | osc part (K_vco per band) and the trim in ctrl built; the logic testbench forces dcount to 0, 1 and 4000 and checks the clamp and cal_err (row logic_bench); the model bench gives the bandwidth row at every corner from the local slope where each cold start locked, with the code that ctrl's trim chose. vtap_tb measures the taps' settling from ≤ 12 kOhm. |
| R4 | pe sampled on the edge on which it cleared: loss of lock never fired | pfd bench (benches/pfd_tb_pe.sp): pe stable from 1 ns before to 2 ns after each ref rising edge at every corner; logic bench: pe 0.1-9.9 ns after the edge still detects loss of lock | built: pe changes only on the falling ref edge, ctrl samples pe, vlo and vhi through two flip-flops on that edge, and the logic testbench's one-cycle pe pulses at 0.1, 2.5, 4.9, 5.1, 7.5 and 9.9 ns drop lock (row logic_bench). The flow's input-delay constraint comes with the flow (not built yet). |
| R5 | margin read in continuous time without the varactor port on vctrl | phase_margin row (model bench); the check of model/loop.py against the closed form (linmath bench prints delay_check_err_deg, own row `delay_check`); model_match compares the model's and the transistors' response to a phase step | built: closed-form check and model_match (now `step_ratio`, R16); the phase_margin row on the model bench, at the locked vctrl's local slope, with the sampling delay T_ref/2 + t_div and the measured vctrl node (filter C2, taps, pump and the oscillator's port) |
| R6 | temperature drift after lock rails vctrl; dead states in recalibration | logic bench: loss of lock, DIV write, rst_n mid-calibration, count 0, vhi while locked; model: a drift after lock followed by a band step | logic part built: recalibration on loss of lock, time-out, count 0, DIV write and cal_start, at most three in a row, and the logic testbench's recovery cases end locked or in cal_err (row logic_bench). The model bench's 100 MHz cold start goes on with the oscillator drifting up through vhi: ctrl must step the band once and keep lock (own rows model_drift_step and model_drift_lock). vtap's window comparators are built and measured (vtap_tb), at vdd/3 and 2 vdd/3 since R14. |
| R7 | 60 ps edges into 0.5 pF cost ≈ 20 mW, not 14 | clock_edge and power rows; the datasheet lists power by block from the loop deck's supply currents | built: osc bench (edge_ps), loop bench (power_mw and each block's power) |
| R8 | one loop run per corner overran signoff's limit | measured run time of the tt transistor loop and of one whole CI run, in doc/notes/run-times.md; each bench's `minutes` set from them | built |

## After the first loop (R9-R16)

The first transistor loop did not lock. Its review changed the plan (R9-R11), and a second reader
worked cases through the revised plan (R12-R16).

| id | finding, in short | test or run that guards it | status |
|---|---|---|---|
| R9 | the pfd had no reset: a flip-flop left set by the operating point read a 1 ns lag as a 9 ns lead and railed vctrl | pfd bench (pfd_tb_pe): released with either flip-flop set, the first pulse has the width of the real phase error (own row `pfd_release`); every loop run starts from the sequencer's release | built |
| R10 | the whole transistor PLL takes over 50 minutes a corner for 2 us | the loop bench as two runs: a settling run on the transistor detector, pump, filter, taps and bias around a fitted behavioural oscillator and divider, and ten reference cycles on the whole transistor deck started in lock; the 2 us run is `make lock-full`, recorded in doc/notes | built |
| R11 | the first loop's codes came from a hand table | the loop bench applies model/cal.py (band search by count with the neighbour check, trim from the counts at 0.7 and 1.1 V) to the corner's transistor oscillator and prints the band, the counts and the code; tests/test_cal.py checks the formulas | built: the logic testbench compares ctrl's band, code and number of counts with what tb/expect.py gets from model/cal.py for every cold start |
| R12 | a divider reset on div2 stops fcnt through calibration | div2 has no reset; div_rstb holds only the 2/3 chain (div_tb_speed: `rst_ok`, fdiv held while clk2 runs) | built: the logic testbench's fcnt counts only while the /2 clock runs, and a late or dead oscillator case shows that a count of zero is caught |
| R13 | a release in an unknown state gives a first comparison anywhere in -3.2 to +6.1 ns | div23 holds the chain at its full count (div_tb_speed: first fdiv edge N input cycles after the release at four release phases, own row `divider_release`); the loop bench releases div_rstb on a rising ref edge and pfd_rst on the falling edge after it (tests/test_loopfit.py checks the order) | built: ctrl releases div_rstb on a rising edge and pfd_rst on the falling edge after it; the logic testbench's model checks the order at every release |
| R14 | K_vco peaks at 0.9 V, so the secant trim misreads the local gain | bandwidth and phase_margin rows over the lock points; K_vco flat within ±10 % over 0.6-1.2 V | model part built: bw_mhz and pm_deg are the worst over f_ref of 97.5, 100 and 102.5 MHz and a search error of 0.6 band step either side of the 0.9 V tap, at every corner; vlo and vhi moved to vdd/3 and 2 vdd/3 (0.6 and 1.2 V at 1.8 V). The flatness of K_vco over 0.6-1.2 V is recorded attempt by attempt in doc/notes/vco-kvco-temperature.md; what is not met is on signoff/pending (R14_window) |
| R15 | ten cycles judged on count and sign pass a loop that does not lock | run b steps the reference's phase by 300 ps after three compared edges; its error must fall over the next ten by at least half the model's fall (`locked`) | built |
| R16 | a settling-time ratio cannot see a loop gain off by two | model_match holds `step_ratio`, run b's fall over the model's from the same start and step, to 0.8-1.2 | built |
