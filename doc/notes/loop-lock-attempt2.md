# loop: attempt 2 on the lock rows, with the detector's reset and the two-run bench

- What failed in attempt 1: the whole transistor PLL did not lock at tt in 2 us (doc/notes/loop-no-lock-tt.md). The cause was the detector's start: its dn flip-flop came out of the operating point set (the design review, R9).
- What changed: the pfd's `rst` and the 2/3 chain's `div_rstb` with the sequencer's release (div_rstb on a rising ref edge, pfd_rst on the falling edge after it); the codes from model/cal.py on the corner's transistor oscillator; the loop bench as run a (settling, transistor detector, pump, filter, taps and bias around model/vcodiv.va) and run b (every leaf cell, started in lock, a 300 ps step of the reference's phase), with the model from run b's start and step.
- Run: `bash .ci/run` on a clean clone of b417aae with an empty HOME, SIGNOFF OPEN in 31 minutes. Band and code 13/13 (tt), 6/15 (ss_hot), 20/12 (ff_cold). Run a over its last 0.5 us: 0.42, -5.02 and -0.26 ppm, pe low; settled (100 ppm) after 0.47, 1.31 and 0.25 us. Run b: 24 oscillator cycles in every fdiv period; the error fell 211.8, 131.7 and 199.0 ps over the ten cycles after the step, the model's 197.3, 157.1 and 199.1 ps.
- Result: locked = 1 at tt, ss_hot and ff_cold (lock_typical and lock_corners met); step_ratio 1.073, 0.838 and 1.000 (model_match met, the least margin at ss_hot, where the pump's charge gain into the swinging node is 0.79 of its DC current, doc/notes/cp-node-swing.md); power 27.30 mW at tt.
- Found on the way: the pump must be enabled before the release (doc/notes/loop-cp-enable.md), run a needs trtol 1 (doc/notes/loop-run-a-steps.md), run b's operating point needs the default solver at ff_cold (doc/notes/loop-run-b-op.md), and the divider's first edge lands within a couple of oscillator cycles of the ref edge (-9.6, -284.2 and -164.0 ps), so run b moves the reference's phase by that much after the release before it starts the count of compared edges.
