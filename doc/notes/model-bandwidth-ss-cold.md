# Model: the bandwidth after trim at ss, 1.71 V, -40 C leaves 1.5-2.5 MHz (met after the pump's off slices were gated)

- What failed: at slow devices, 1.71 V and -40 C (ss_hot run cold, resistors and capacitors high) the model's bandwidth after band search and trim spread over 0.993-2.860 MHz, against 1.5-2.5 MHz. Run: `signoff sim signoff/lazor.toml model --corner ss_hot --at temp=-40` on 3cbbd18's tree (codes 29-30, least margin 58.43 deg). The slowest point was the search error's point on the faster side, 0.556 V on band 11, where K_vco was 20 MHz/V against the low pair's secant of about 60. The rows ran at tt, ss_hot and ff_cold only, so nothing failed.
- Cause: the pfet_01v8 C-V step rises with the threshold, and most at slow devices and cold. With the main group's gates at vss and the staggered group's at a fixed share of vdd (0.248 V at 1.71 V), K_vco peaked at 1.05 V there and lost most of its slope below 0.7 V, while the band search leaves the lock point anywhere within about half a band step of the 0.85 V tap. The tank's swing is also smallest there (0.52 V differential at band 31), so the steps are not smoothed.
- What the gate bias can and can't do: a gate below vss would move the main group's step down, and no node of the chip sits there. Scratch runs of the loop bench's held-vctrl oscillator deck (the cells of ff8573e's CI run with schematic candidate tanks, ss cold, bands 9 and 12) read the lock points over 0.6 step either side of the tap against the side pair's secant. With the staggered gates at 0.01 V the ratio K(lock)/secant spans 0.83-1.24, against 0.51-1.26 at 0.248 V. The top of that range, a lock just below the middle tap read by the low pair, stays at 1.24-1.26 for every bias from 0 to 0.22 V: it is the main group's own step, centred near 0.9 V at this corner.
- Fix (attempt 1, in place): vb is vdd less two diode-connected pfet_01v8 (W=5, L=0.15, wells on their sources) and the drop on Rt (13 um), with Rb (two legs of 10 um) to vss, all res_high_po_0p35 in tank_caps. vb follows the threshold: 0.175 V at tt, 0.254 V at ss_hot, 0.156 V at ff_cold and 0.017 V at ss cold, where both diodes are off (operating point of the extracted cell). The generator draws 8-10 uA, where the divider drew about 55 uA. A stronger rise at hot, tried first (two diodes below a 0.95 vdd tap, 0.41 V at ss_hot), flattened K_vco there but cut the least band overlap at ss_hot from 30.6 to 16.4 % (osc bench), and it lowered K until the trim's code passed 31 at 97.5 MHz (model bench). So the bias at ss_hot stays near the divider's.
  - `signoff sim` of model on the tree of this note: 1.828-2.256 MHz at tt, 1.511-2.251 at ss_hot, 1.903-2.182 at ff_cold, and 1.788-2.710 at ss cold (least margin 59.40 deg there). Before, on ff8573e's CI run: 1.869-2.188, 1.532-2.230 and 1.846-2.250.
  - osc at ss_hot: least overlap 29.5 % (30.6 before). tank_caps: DRC and LVS clean, SIGNOFF PASS.
  - The CI run of 73e6b3d read the same model figures at every corner, loop_step at ss_hot 2.4332 MHz (60.01 deg, 1.0854 of the model), and every other row met; lazor ended in SIGNOFF OPEN on bandwidth_sscold alone.
- After attempt 1 the fast end at ss cold was 2.710 MHz at 102.3 MHz (band 6, code 21, lock at 0.829 V just below the middle tap), where the low pair's secant read 0.8 of the slope at the lock. The slow end at ss_hot (1.511 MHz, band 7, code 27, the search error's point at 1.098 V) sat 0.7 % inside the row, so TRIM_K could not move down to meet it. The corners differ also in the pump's kept charge (pump_ratio_ss 0.90 at ss cold, 0.78 at ss_hot), which the trim does not see.
- Fix (attempt 2, in place): the trim's pair of taps follows where the search's 128-cycle counts say the loop will lock. Above the middle tap it counts at 0.9 and 1.1 V as before. Below it, when the chosen band is short of the target by less than a quarter of the pair's step, it counts at 0.7 and 1.1 V, across the tap (code = round(TRIM_K N / dcount)); farther below, at 0.7 and 0.9 V. At ss cold and ff_cold K_vco climbs by a third or more from the 0.7 V tap to the middle one and peaks near 0.95 V, so the low pair alone read a lock just below the tap short.
  - How the rule was weighed: the model bench's block figures at tt, ss_hot, ff_cold and ss cold (a scratch copy of benches/model.py that stopped after its block benches, on a4174da's cells), with cal.py's search and trim over 97.5-102.5 MHz in 50 kHz steps and the search error's points. The bandwidth spread over the four corners, max over min: 1.821 with the side pairs; 1.719 with 0.7-1.1 V for a lock within a quarter step either side of the tap; 1.663 with 0.7-1.1 V below the tap within 3/8 step; 1.688 within a quarter step below it.
  - Not kept, the quarter step either side: ss cold 2.596 MHz (`signoff sim` of model, 0.1 MHz steps), and above the tap the pair across it raised ss cold's fast end.
  - Not kept, 3/8 step below: ss cold 2.480 MHz in the model (0.1 MHz steps), but the loop step bench's lock at ss_hot (101.3 MHz, band 3, 4 counts short of the target on a pair's step of 13) then took the pair across the tap, where K_vco falls above the tap: code 26 for 24, and the whole transistor loop crossed over at 2.605 MHz (`signoff sim` of loop_step on that tree), out of 1.5-2.5.
- The sweep: the model bench stepped the reference by 0.1 MHz. Between its steps the lock point and the code move, and a scratch sweep in 5 kHz steps on the same figures read ss cold's fast end at 2.568 MHz (102.435 MHz, band 6, code 21, 0.788 V, just beyond a quarter step and read by the low pair) where the 0.1 MHz sweep read 2.488. The bench now steps by 5 kHz, so no count, band or code between two steps is missed. `signoff sim` of model on the tree of this change, 5 kHz steps: ss cold 1.788-2.568 MHz (the fast end at 102.44 MHz, band 6, code 21, 0.788 V; least margin 60.28 deg), tt 1.799-2.264, ss_hot 1.511-2.317, ff_cold 1.870-2.215; lock 18.33-20.75 us. The side pairs alone read 2.758 MHz at ss cold in the same scratch sweep in 5 kHz steps. The CI run of 8d4b599 read the same model figures at every corner, loop_step at ss_hot unchanged (2.4332 MHz, 60.01 deg, 1.0854 of the model; its lock keeps the low pair), flow setup 0.156 and hold 0.137 ns, and every other row met; lazor ended in SIGNOFF OPEN on bandwidth_sscold alone.
- Left open: the fast end at ss cold. The quarter step is the most that the loop step bench's lock at ss_hot allows, and farther below the tap the low pair still reads the lock short at this corner. The pump also keeps more of its charge at ss cold (0.90 of DC) than at ss_hot (0.78), and the whole transistor loop at ss_hot runs 1.085 times the model, so the two corners pull the trim apart. The ends sit close to the row on the met side too (ss_hot's slow end 0.7 % inside). At ss cold ctrl's codes in the model's three cold starts differ from the arithmetic's by one or two (band 9 at 100 MHz: 23 against 21); the cause was not looked into here, and the row reads each run's own code. A higher upper tap (1.2 V) spread 1.509 in the same scratch evaluation; it departs from the plan's 0.7, 0.9 and 1.1 V taps and reads ss_hot's locks above the tap low, where the pump's charge per unit phase error also changes with vctrl (doc/notes/pump-gain-small-signal.md); it was not tried on transistors.
- Attempt 3, not kept: the pump's sources cascoded, and TRIM_K set again to 49. The pump kept 0.744-0.781 of its DC charge per unit phase error at tt, ss_hot and ff_cold and 0.905 at ss cold (pump_ratio_ss, model bench, code 14, middle tap), so ss cold ran about a sixth faster than the corner that holds TRIM_K.
  - Where the charge goes (scratch runs of the model bench's pump gain deck, ss_hot, code 14, cycles 40-60): each source's large drain (MPS, 64 um a unit at L = 1) moves with vctrl while its switch is on, and the charge that it takes is lost to dmy when the switch steers back. With the junctions of the source drains and the switches' sources taken out (area and perimeter 0), the kept current rose from 282.7 to 305.9 uA.
  - What was tried: in each slice a cascode pfet (MPC, 4/0.15 a unit) and nfet (MNC, 2/0.15 a unit) between the source and the switches. Their gates came from diodes at the cascodes' density fed 4 uA each, with drops on res_high_po 0.35 um wide (70 um for the nfets, 130 um for the pfets). The replica was cascoded the same way.
  - Kept current (uA), with and without the cascodes:

| | without | with |
|---|---|---|
| ss_hot, middle tap | 282.7 | 327.5 |
| ss_hot, 1.05 V | 257.3 | 298.9 |
| ss cold, middle tap | 342.5 | 361.0 |

    The gap between ss cold and ss_hot fell from 21 to 10 %. Cascodes of 2/0.15 with a 70 um drop kept more, but lost 17.5 % of the current at vctrl 1.5 V on cp_tb_match (the compliance row allows 10 %). The 4/0.15 ones read 8.20 % there at ss_hot.
  - TRIM_K 49 (TRIM_CENTRE 1.012 over the new design point's 48.4) was chosen on scratch sweeps of the model bench's block figures at the four corners. The spread, max over min, was 1.52 (1.70 before).
  - `signoff sim` of model on that tree met every row: tt 1.783-2.248 MHz, ss_hot 1.554-2.353, ff_cold 1.904-2.253, ss cold 1.627-2.342; least margin 58.85 deg; lock 19.20-20.75 us.
  - loop_step at ss_hot met: 2.3818 MHz, 62.23 deg, 1.0834 of the model. cp_tb_match, logic and flow were met.
  - Why not kept: in the CI run of that commit (881b16f, stopped once this was seen), the loop bench's run b at ff_cold did not hold the loop. After the release the phase error ran away: -188, -391, then -1387 ps by cycle 13. vctrl climbed to 1.58 V, and step_ratio read 5.00, against 0.8-1.2 (model_match). The same deck rerun to 90 ns with more nodes saved took another path: vctrl fell after the release, and the cascode gates held (vcn 1.04-1.07 V, vcp 0.52 V). So the run b trajectory at ff_cold changes with the run's end time or its saved nodes, which points to a loop that is not robust there; why was not found in the time left, and the design stays as before this attempt.
- Attempts 1-3 are recorded; the row stays on signoff/pending until the whole specification is built.
- Met since the pump's off slices hold their switches open (doc/notes/pump-off-slice-charge.md): the
  pump's kept share at ss cold (1.060 at the middle tap) is now within 8 % of ss_hot's (0.988), where
  it was 16 % above it, and TRIM_K is 45 at the new design point. `signoff sim signoff/lazor.toml
  model --corner ss_hot --at temp=-40` on the tree of the commit that gated them, with each trim
  count taken at its floor and one more and the pump's gain at each tap: 1.537-2.398 MHz (the fast
  end at 102.44 MHz, band 6, code 17, 0.788 V), least margin 60.28 deg.
