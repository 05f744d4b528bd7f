# flow: the loss-of-lock count missed setup by 3.1 ns at the slow corner

- What failed: after the clock tree, ORFS on ctrl (f04b458's RTL) left 105 endpoints with negative setup slack at ss_100C_1v60, the worst -3.107 ns into lock_det's history register. With Yosys' own adders in place of the kit's full-adder cells (flow/config.mk) it was still -0.97 ns, and 21 endpoints, all from the falling-edge flags.
- Run: scratch ORFS runs up to the tree (`make cts`) with OpenSTA on 4_1_cts.odb at ss_100C_1v60 and placement parasitics.
- Cause: pe_s comes from the synchroniser on the falling ref edge, so it has half a period to reach the rising-edge registers. lock_det summed it into the 16-bit popcount of the history, and the sum with the compare and the state's muxes took 7.7 ns against about 4.5. Yosys merges a separate final add back into the popcount, so the sum alone did not help.
- Fix: lock_det counts the 15 registered history bits on their own and pe_s only tips a count of LOL_COUNT - 1 (9189181). Yosys' equivalence check proves the new module equal to the old one, and the logic testbench gives the same figures (0 failures, lock_cycles_max 2022).
- Run that shows the fix: the flow bench (`signoff sim signoff/lazor.toml flow`) on 4817d7e, setup_slack_ns = 0.155 at ss_100C_1v60 on the routed block, and +0.57 ns into lock_det's history at that corner (doc/notes/flow-ctrl.md).
