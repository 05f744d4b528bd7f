# The model bench on the osc bench's sweep and the loop bench's lock point

To save CI time we tried giving the model bench the osc bench's full 32-band sweep (in place of
its held and ramped tuning) and the loop bench's lock point (divider delay, vctrl port and pump
gain), so that both would come from decks that other benches already run.

`signoff sim signoff/lazor.toml model --corner tt` on that tree (uncommitted, on 38b97db) moved
bw_mhz from 2.193 to 1.811 and pm_deg from 61.19 to 59.25, and model_drift_step failed (0 steps,
vctrl peaked at 1.04 V and never reached vhi).

Two causes. A cubic through a whole band's ramp misses the frequency at the 0.9 V tap by up to
212 ppm (table_fit_ppm), and the band search reads nothing but the tap, so the predicted band and
drift no longer matched the co-simulated search. And the model's 100 MHz cold start locks in band
11 at 0.78 V, where the loop bench's transistor calibration (bias cell, not the osc bench's ideal
sinks) locks in band 10 at 1.035 V: the loop's port (0.89 pF against 0.74) and pump gain belong
to another lock point.

Kept: the model's own held and ramped tuning and its own divider, port and pump-gain decks. The
osc sweep now goes through benches/spice.py, so the planted pump fault's model run takes every
deck without the pump (tuning, divider, port, fcnt, start-up) from the spec run.
