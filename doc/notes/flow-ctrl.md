# ctrl through the stock OpenROAD flow

ctrl goes through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from its RTL, and
flow/flow.tcl then checks the result on its own: OpenSTA on 6_final.odb, the kit's KLayout DRC
deck on 6_final.gds, and LVS of Magic's extraction against the final netlist in Netgen. `make
flow` runs it, and the `flow` bench of signoff/lazor.toml runs the same script. Everything lands
in build/flow (ORFS's WORK_HOME), or in the bench's run folder under signoff.

Every figure below comes from one `signoff sim signoff/lazor.toml flow --corner tt -j 1` of
997fa38 (its run folder build/signoff/lazor.sim.flow/spec/flow/tt), with other helpers' runs on
the machine. `make flow` on 68d7eb6, which changes only comments, printed the same figures to
the last digit in 12.2 CPU minutes (710.5 s user, 21.4 s system).

## Results

| figure | value |
|---|---|
| die | 262.6 × 262.6 µm, core margin 2 µm |
| cells after synthesis | 2330 (20,063 µm²) |
| cells placed, without fill and taps | 2465: 311 flip-flops, 1804 gates, 106 inverters, 195 repair buffers, 48 clock buffers, 1 antenna diode |
| core utilisation | 35 % (23,257 µm² of cells) |
| setup slack, ss_100C_1v60 | 0.141 ns |
| hold slack, ss_100C_1v60 | 0.265 ns |
| setup slack, ff_n40C_1v95 | 1.668 ns |
| hold slack, ff_n40C_1v95 | 0.099 ns |
| DRC markers (sky130A_mr.drc: front end, back end, grid) | 0 |
| LVS (Netgen) | circuits match uniquely, 2465 devices and 2498 nets each side |
| antenna violations after the detailed route (ORFS' check) | 0 |
| power at tt_025C_1v80, input activity 0.1 | 4.30 mW |
| power in the flow's own report (ss / ff corner) | 3.40 / 4.93 mW |
| CPU time of the whole bench, user plus system | 11.3 minutes (11.2 of wall) |

The bench prints setup_slack_ns and hold_slack_ns as the worst of the two corners, drc_errors,
lvs_errors and power_mw, with each corner's slacks beside them. Power is read at the typical
corner with OpenSTA's activity of 0.1 on every input and the register outputs propagated from
there. With no input toggling at all the same database reads 2.68 mW (the clock tree 1.42, the
flip-flops' internal power 1.26), so ctrl draws at least that whenever ref runs, in lock too.
The architecture's power budget counted about 0.5 mW for ctrl, so its margin under the 36 mW row
is about 3.8 mW smaller.

## Timing

Both corners are the kit's Liberty files that the flow repairs (CORNERS = slow fast) and that we
time afterwards, one corner an openroad session: ss_100C_1v60 for setup and ff_n40C_1v95 for
hold. Each session reads the committed SDC (flow/constraint.sdc), propagates the clock, sets a
derate of 0.95 early and 1.05 late, and reads the flow's SPEF from OpenRCX. Note that the SPEF is
extracted with the platform's one set of rules, so both corners see nominal wires.

The SDC gives ref_clk 10 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty. The register
port counts from the mean arrival of ref at our registers (at_mean_arrival of the sign-off's
sdc.tcl), because the host's registers sit on the same tree: 2.5 ns in, 2.0 ns out. reg_rdata is
combinational from reg_addr and gets what is left. The flags from the analog side (pe, vlo, vhi),
rst_n and the count are asynchronous, so they keep a 2 ns bound to their first register and no
hold check. The codes and resets to the analog blocks get 2 ns outside, counted from ref at its
pin, where the detector sees it. The flow reads the SDC again after the tree (flow/post_cts.tcl),
so that the register port moves to the tree's arrival before the repair.

The worst setup path at the slow corner runs from the synchronised vhi (a falling-edge
flip-flop) through the read multiplexer to reg_rdata, with half a period less the port's 2 ns.
The worst hold check at the fast corner is the removal of the internal reset at a flip-flop of
the sequencer (0.099 ns), with a register-to-register hold of 0.119 ns beside it.

## Settings that depart from the stock flow

- ADDER_MAP_FILE is empty, so Yosys builds its own adders instead of the kit's full-adder cells.
  A ripple of fa_2 cells in the trim took about 10 ns at the slow corner.
- lock_det had to change to meet setup (doc/notes/flow-lock-det-half-period.md). Its behaviour is
  the same, and the stock Verilog reader takes the RTL as it is (no read_slang).
- Pin access searches one access point a pin (flow/pre_global_route.tcl and DETAILED_ROUTE_ARGS).
  The stock search took 232 s in the global route and about as long again in the detailed route.
  One point a pin takes 40-60 s in each.
- A site of padding either side of every cell, and CORE_UTILIZATION 30 with PLACE_DENSITY 0.45,
  give the detailed router fewer violations to mend (908, 204, 166, 6, 0 over its iterations,
  against 1075, 521, 401, 27, 0 without the padding).

## CPU time

The bench took 11.3 CPU minutes, against the 5 minutes that the architecture's CI budget gives
it. ORFS' steps are 8.4 of them: the detailed route 5.6, the global route 1.3 (pin access 40 s of
it), synthesis to the tree 1.0, the rest 0.4. The detailed route ran twice in this run. Its
first pass (pin access 53 s, four iterations of 31-49 s) left one antenna violation, so ORFS
placed a diode and routed again, with its own pin access (61 s) and three more iterations. The
checks after the flow took about 2.3 minutes of wall: the three OpenSTA sessions 10 s, the
KLayout deck 82 s (87 s of wall), Magic's extraction 34 s and Netgen 6 s. The rest is make and
ORFS' scripts around the steps. CPU times on this machine move with the load: the same KLayout
deck took 57 s in another run.

The flow already runs on one core (NUM_CORES = 1, each tool one thread) with a 2 µm core margin.
What was tried, each a whole run unless named otherwise:

| settings | CPU minutes | kept |
|---|---|---|
| utilisation 40 %, density 0.60, stock pin access (730701b) | over 12, stopped by hand in the detailed route's third iteration: 4.4 in the global route, 4.3 in the detailed route's pin access, 2.1 an iteration | no |
| the same, one access point a pin | 8.2 for ORFS' steps (scratch run to the end of the flow) | no |
| utilisation 30 %, density 0.45, one access point a pin | 7.6 for ORFS' steps (scratch run) | yes |
| the same, and the detailed route reusing the global route's pin access (-no_pin_access) | 8.4 for the bench, 6.4 for ORFS' steps (4817d7e) | no: a scratch run with the padding stopped at DRT-0218, since the antenna repair's diode had no access points when the detailed route ran again |
| the same without -no_pin_access, and a site of padding either side of every cell | 11.3 for the bench, 8.4 for ORFS' steps (997fa38), with the second detailed route for the antenna diode | yes |

The detailed route's violations come from cells' pins on li1 and met1 rather than from global
congestion (met1 and met2 at 27 % in the global route). The miss is on signoff/pending
(ci_bench_ceilings).

## Not covered

DRC runs the kit's KLayout deck only, not Magic's full rules. The timing sees nominal wires at
both corners, because the platform has no RC corners. The flow's own make lvs was not run (it
fails as installed on this machine), and its KLayout DRC target was not run either.
