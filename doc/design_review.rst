LAZOR design review
===================

The plan was reviewed before any circuit, again after the first transistor loop (R9-R16), and
again after the model (R17-R22), each time by readers who had no part in the work and worked
concrete cases through it. A second review of the plan raised five more cases, S1-S5 here (the "second review, case 1" to "case 5" that signoff/lazor.toml's reasons name). Every
finding below was checked against the plan's own figures or a run before the plan changed, and
no requirement was eased. L1 came later, from the whole transistor loop's step response at
ss_hot set beside the model's, L2 from the model run at ss, 1.71 V, -40 C, and L3 and L4 from
the cold start at ff, 1.89 V, 125 C and the transistor loop's slow end at ss_hot. The table gives the failing case, how bad it was, what was done,
and the test or run that fails if the fault comes back.

Severity: *critical*, the loop does not lock or calibrate at some corner; *major*, a binding row
is missed or a check cannot see the fault; *minor*, a margin or an estimate is off without a row
failing.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - A 5-bit search ends on the band to one side of the target, up to 1.16 steps away, and at
       25 % overlap some targets never lock.
     - critical
     - After the five bits the band on the far side is counted for 128 cycles and the nearer one
       kept (error within 0.6 step); overlap designed at 100 %.
     - logic_bench (targets 0.4, 0.6 and 0.9 step from a band centre); the model's cold starts at
       97.5, 100 and 102.5 MHz at every corner (lock_time, locked_frequency); osc overlap_pct.
   * - R2
     - With the inversion-mode varactor K_vco is negative, so an uncrossed pump runs vctrl to a
       rail and the trim's count difference is negative.
     - critical
     - Gates AC-coupled and biased, K_vco stated negative, the detector crossed into the pump in
       netlist/pll.spice, the count difference taken low tap minus high tap.
     - Own row polarity (ref leading fdiv raises the transistor oscillator's frequency), with the
       planted fault uncrossed_pump.patch.
   * - R3
     - The trim read the average gain over 0.5-1.4 V while the bandwidth follows the local slope;
       the code overflowed and a zero count difference divided by zero.
     - major
     - Taps at 0.7, 0.9 and 1.1 V driven from under 12 kOhm, 512 cycles at two; code clamped to 1-31;
       an out-of-range difference sets cal_err; the model's bandwidth taken at the local slope.
     - bandwidth at every corner (model); logic_bench (count differences 0, 1 and 4000);
       vtap_settle, vtap_rout.
   * - R4
     - pe was sampled on the ref edge on which it cleared, so loss of lock never fired.
     - major
     - pe changes only away from the rising ref edge; ctrl samples pe, vlo and vhi through two
       flip-flops on the falling edge.
     - Own row pfd_pe_window; logic_bench (pe pulses 0.1-9.9 ns after the edge drop lock). The
       flow's input-delay constraint comes with the flow.
   * - R5
     - The margin was read in continuous time and without the varactor's port on vctrl: 50-53°
       against 62.6°.
     - major
     - model/loopmath.py multiplies the loop gain by the sampling delay; the vctrl node is measured
       whole at every corner; the filter resized.
     - phase_margin (model); own row delay_check (a delay removes exactly omega_c tau);
       model_match.
   * - R6
     - Calibrated at one temperature end and moved to the other, vctrl rails; several states had
       no way out.
     - major
     - Window comparators step the band with the loop closed; recalibration on loss of lock
       (three tries, then cal_err), on time-out, count 0 and a DIV write.
     - logic_bench (loss of lock, DIV write, rst_n mid-calibration, count 0, vhi in lock); own
       rows model_drift_step and model_drift_lock.
   * - R7
     - 60 ps edges into 0.5 pF cost about 20 mW, leaving 1.7 mW of the 36 mW budget.
     - minor
     - clk_drv budgeted at 20 mW with a taper of 4; the other blocks' budgets tightened. The
       60 ps row stands.
     - power (loop bench), clock_edge (osc), own rows drv_power and buf_edge.
   * - R8
     - One loop run a corner took about 50 minutes against signoff's 30.
     - major
     - Bench minutes set from measured runs; sweeps in one ngspice session; the transistor run
       started from a calibrated state.
     - doc/notes/run-times.md, against each CI run.
   * - R9
     - The detector had no reset: a flip-flop left set by the operating point read a 1 ns lag as
       a 9 ns lead and railed vctrl.
     - critical
     - pfd gets rst; the sequencer holds the detector and the 2/3 chain and releases them in a set
       order.
     - Own row pfd_release; every loop run starts from the release.
   * - R10
     - The whole transistor PLL needs over 50 minutes a corner for 2 us.
     - major
     - The two runs that the specification allows: a settling run with a fitted behavioural
       oscillator and divider, and ten cycles on every transistor started in lock.
     - lock_typical, lock_corners; `make lock-full` (doc/notes/loop-lock-full-tt.md).
   * - R11
     - The first loop took its codes from a hand table, so the calibration was not in it.
     - major
     - The loop bench applies model/cal.py, the arithmetic that ctrl implements, to the corner's
       transistor oscillator.
     - logic_bench (ctrl against model/cal.py for every cold start); tests/test_cal.py.
   * - R12
     - A reset on div2 stops fcnt, so every search bit reads too slow and cold start ends in
       cal_err.
     - critical
     - Only the 2/3 chain is reset, and only from the end of the trim until the loop closes.
     - Own row divider_reset; logic_bench (the model's counter stops with the /2 clock); the
       model's cold starts.
   * - R13
     - Released in an unknown state, the first comparison lands anywhere from -3.2 to +6.1 ns, and
       the first pulse throws vctrl past the pump's compliance.
     - critical
     - div23 holds the chain at its full count; div_rstb released on a rising ref edge and pfd_rst
       on the falling edge after it.
     - Own row divider_release; logic_bench checks the order at every release.
   * - R14
     - K_vco peaks at 0.9 V, so the secant trim misreads the local gain where the loop locks.
     - major
     - Window at 0.6-1.2 V; the trim counts at two taps around where the search says the loop
       will lock (doc/ctrl.md); bandwidth and margin rows taken as the worst over the lock points.
       K_vco is not flat within 10 % with pfet_01v8 varactors (five attempts recorded in
       doc/notes/vco-kvco-temperature.md): open, on signoff/pending (R14_window).
     - bandwidth and phase_margin over f_ref of 97.5, 100 and 102.5 MHz and 0.6 step either side
       of the middle tap; osc K_vco per band.
   * - R15
     - Ten cycles judged on count and sign pass a loop that does not lock.
     - major
     - Run b steps the reference's phase by 300 ps and its error must fall by at least half the
       model's fall.
     - lock_corners (the loop bench's locked figure).
   * - R16
     - A settling-time ratio cannot see a loop gain off by two.
     - major
     - model_match holds step_ratio, run b's fall over the model's from the same start and step.
     - model_match at every corner.
   * - R17
     - CI took 248 core-minutes (64 minutes on 8 cores): on a 2-core machine it would pass 120
       minutes and land nothing.
     - major
     - Locked rows ordered longest bench first; a ceiling per bench; the model's and the
       polarity's planted faults aimed at own rows held at tt; CI budgeted at 150 core-minutes;
       the oscillator runs of every bench start from a kick with the slow nodes held at rest;
       each deck run once for every bench that needs it (benches/spice.py), the planted faults
       sharing the spec check's runs; six benches at a time on eight cores.
     - The ledger in doc/notes/run-times.md against each CI run's user and system time: 193.4
       core-minutes in the CI run of e53c246, still over 150 (signoff/pending, ci_core_time).
   * - R18
     - The 2/3 chain released in a window about 1 ps wide of its clock gives extra fdiv pulses
       before its count.
     - major
     - A leaf cell drst retimes div_rstb's rise to a clk2 edge. The falling edge that the review
       named put q where the chain decides its start at ss_hot (about 210 ps ahead of a clk2
       rise), or loaded clk2 past 2.7 GHz (doc/notes/drst-falling-edge.md), so drst samples on
       the rising edge and q rises two stages after it.
     - div_tb_release: twelve phases across a clk2 period at N = 16, 24 and 30, own row
       divider_release_extra (0 at tt, ss_hot and ff_cold on 06e9938); divider_release at 12
       phases; ``make div-window``, 0.125 ps steps across the old window (0 at tt and ss_hot
       on 02262de).
   * - R19
     - drst as a plain flip-flop has no start state, so run b can leave reset late and read a
       first error of 0.6-1.7 ns.
     - major
     - drst clears at once while div_rstb is low (M7 on the master, M26 on q); every deck that
       holds the divider (loop, model, noise) starts with div_rstb held and releases it.
     - The loop bench's b_first_err_ps, own row loop_first_edge (within the static phase
       error's 150 ps): 0.06 ps at tt on 06e9938, step_ratio 0.9855 there; step_ratio at
       every corner. run b's reference is moved by the first error of a short first pass
       from the same start, so the row holds run b's release to that pass's: a start state
       left by the operating point would show as a difference between the two.
   * - R20
     - A per-node sum of the sensitivity squared keeps no cross term: a source across the tank
       reads 3 dB low and its dc terms invent flicker upconversion.
     - major
     - Sensitivities per node in rad/C without q_max; each device current referred through the
       difference of its two nodes' sensitivities.
     - tests/test_noise.py (a resistor across an ideal differential tank against Leeson's
       formula).
   * - R21
     - The jitter rows read one lock point while the crossover moves by 1.25 within a corner.
     - minor
     - rj_ps is the worst over the lock points of R14, with one set of sensitivities and sources.
     - jitter at every corner.
   * - R22
     - The pump's flicker times d reads 29 times too high, and an input source referred as S_phi
       counts twice against L.
     - major
     - White pump noise times d, flicker times d squared; every source converted to L = S_phi/2
       before the sum.
     - tests/test_noise.py (a white pump current against the closed form, flicker scaling as d
       squared).
   * - S1
     - One vlo or vhi event steps the band on every cycle, because the loop needs several cycles
       to move vctrl after a step.
     - major
     - After a band step ctrl ignores vlo and vhi, and keeps pe out of the loss-of-lock count,
       for 64 cycles.
     - logic_bench (vhi_locked, slow_drift); own rows model_drift_step and model_drift_lock.
   * - S2
     - The transistor counter and taps are never exercised together, so a counter that missed
       edges could mis-calibrate the band with every row met.
     - major
     - fcnt and vtap measured at every corner; the joint transistor bench of taps, oscillator,
       buffers, div2 and fcnt compares its counts with model/cal.py's. Its band count agrees at tt
       and reads 3 low at ss_hot, where the bias cell feeds the oscillator more than the osc
       bench's ideal sinks (doc/notes/counts-ss-hot-offset.md).
     - Own rows fcnt_count and vtap_taps; `make counts` (doc/notes/counts-joint-bench.md).
   * - S3
     - Lock time assumes a 0.5 us start-up that no bench measures.
     - major
     - The start-up bench runs bias, oscillator, buffers and div2 from 0 V; the model starts its
       oscillator only after the measured time.
     - Own rows startup and startup_sscold.
   * - S4
     - With the divided clock stopped, pe stays low and lock stays high.
     - major
     - pe is sampled from a pulse longer than about 1 ns, ended or still under way, so a stall
       raises it within two cycles.
     - Own row pfd_stall.
   * - S5
     - Slow devices at 1.71 V and -40 C are never simulated.
     - major
     - Own rows rerun the start-up, bias, the oscillator's start-up margin and range, the middle
       tap and the output chain there. The core's margin (1.76) was set by headroom, not current:
       its pfet half is now lvt (3.01, doc/notes/vco-startup-sscold.md). cml_buf gave no clock
       there on the bias cell's current until its tails got more current per microamp.
     - Own rows bias_start_sscold, bias_icp_r_sscold, vtap_taps_sscold, vco_startup_sscold,
       range_low_sscold, range_high_sscold, band_overlap_sscold, startup_sscold,
       buf_edge_sscold, buf_duty_sscold; the crossing runs (doc/notes/crossings.md).
   * - L1
     - At ss_hot the whole loop's gain moved with its phase error, up to 1.5 times; the model
       read it a fifth low.
     - major
     - Port resistor, 0.8 pF C2, 10 kOhm R, doubled pump; the trim reads the tap pair on the
       lock's side of the middle tap, TRIM_K 57.
     - Rows loop_step_bandwidth, loop_step_margin, loop_step_model.
   * - L2
     - At ss, 1.71 V, -40 C the varactors' step rose above the lock window's lower half; bandwidth
       after trim spread 0.99-2.86 MHz.
     - major
     - The staggered group's bias follows the pfet threshold (two diodes from vdd); a lock just
       below the middle tap is trimmed on 0.7-1.1 V. The fast end (2.57 MHz) was met once off
       pump slices held their switches open (L3).
     - Rows bandwidth_sscold, phase_margin_sscold.
   * - L3
     - At ff, 1.89 V, 125 C the trim asked for pump codes above 31, so calibration ended in
       cal_err and the loop never locked.
     - critical
     - A sixth pump slice (codes 1-63); an off slice holds its switches open; TRIM_K 45.
     - Own rows lock_time_ffhot, bandwidth_ffhot, phase_margin_ffhot.
   * - L4
     - At ss_hot the transistor loop's slow end crossed over at 1.40 MHz with the lowest code
       that the counts' phases allow.
     - major
     - The model reads both count phases and the pump's gain at each tap. The model's slow end,
       1.400 MHz, stays open on signoff/pending.
     - Row bandwidth at ss_hot.
