# ctrl through the stock OpenROAD flow

ctrl goes through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from its RTL, and
flow/flow.tcl then checks the result on its own: OpenSTA on 6_final.odb, the kit's KLayout DRC
deck on 6_final.gds, and LVS of Magic's extraction against the final netlist in Netgen. `make
flow` runs it, and the `flow` bench of signoff/lazor.toml runs the same script. Everything lands
in build/flow (ORFS's WORK_HOME), or in the bench's run folder under signoff.

Every figure below comes from one `signoff sim signoff/lazor.toml flow --corner tt -j 1` of
4817d7e (its run folder build/signoff/lazor.sim.flow/spec/flow/tt), with other helpers' runs on
the machine.

## Results

| figure | value |
|---|---|
| die | 262.6 × 262.6 µm, core margin 2 µm |
| cells after synthesis | 2330 (20,063 µm²) |
| cells placed, without fill and taps | 2451: 311 flip-flops, 1804 gates, 100 inverters, 180 repair buffers, 56 clock buffers |
| core utilisation | 35 % (23,166 µm² of cells) |
| setup slack, ss_100C_1v60 | 0.155 ns |
| hold slack, ss_100C_1v60 | 0.298 ns |
| setup slack, ff_n40C_1v95 | 1.646 ns |
| hold slack, ff_n40C_1v95 | 0.113 ns |
| DRC markers (sky130A_mr.drc: front end, back end, grid) | 0 |
| LVS (Netgen) | circuits match uniquely, 2451 devices and 2485 nets each side |
| antenna violations after the detailed route (ORFS' check) | 0 |
| power at tt_025C_1v80, input activity 0.1 | 4.27 mW |
| power in the flow's own report (ss / ff corner) | 3.38 / 4.89 mW |
| CPU time of the whole bench, user plus system | 8.4 minutes (8.4 of wall) |

The bench prints setup_slack_ns and hold_slack_ns as the worst of the two corners, drc_errors,
lvs_errors and power_mw, with each corner's slacks beside them. Power is read at the typical
corner with OpenSTA's activity of 0.1 on every input and the register outputs propagated from
there. With no input toggling at all the same session reads 2.69 mW (the clock tree 1.43, the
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
the sequencer (0.113 ns), with a register-to-register hold of 0.116 ns beside it.

## Settings that depart from the stock flow

- ADDER_MAP_FILE is empty, so Yosys builds its own adders instead of the kit's full-adder cells.
  A ripple of fa_2 cells in the trim took about 10 ns at the slow corner.
- lock_det had to change to meet setup (doc/notes/flow-lock-det-half-period.md). Its behaviour is
  the same, and the stock Verilog reader takes the RTL as it is (no read_slang).
- Pin access searches one access point a pin (flow/pre_global_route.tcl and DETAILED_ROUTE_ARGS),
  and the detailed router reuses the global route's pin access. The stock search took 232 s in
  the global route and about as long again in the detailed route. One point a pin took 56 s, and
  the detailed route without its own pin access went through the same violations at every
  iteration (1075, 521, 401, 27, 0) on the same global route.
- CORE_UTILIZATION is 30 and PLACE_DENSITY 0.45. At 40 and 0.60 the flow took 8.2 CPU minutes
  against 7.6, both on scratch runs with one access point a pin.

## CPU time

The bench took 8.4 CPU minutes, against the 5 minutes that the architecture's CI budget gives it.
ORFS' steps are 6.4 of them: the detailed route 3.8 (3.6 in its five iterations, 37-78 s
each), the global route 1.4 (pin access 56 s of it), synthesis to the tree 0.9, the rest 0.3.
The checks after the flow took about 1.5 minutes of wall: the KLayout deck 57 s, Magic's
extraction 22 s, Netgen 4 s and the three OpenSTA sessions 4 s together. The rest is make and
ORFS' scripts around the steps. The flow already runs on one core
(NUM_CORES = 1, each tool one thread) with a 2 µm core margin. The detailed route's violations
come from cells' pins on li1 and met1 rather than from global congestion (met1 and met2 at 27 %
in the global route), so a lower density did not shorten it. The miss is on signoff/pending
(ci_bench_ceilings).

## Not covered

DRC runs the kit's KLayout deck only, not Magic's full rules. The timing sees nominal wires at
both corners, because the platform has no RC corners. The flow's make lvs is not used, since it
fails as installed.
