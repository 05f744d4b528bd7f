#!/usr/bin/env python3
"""LAZOR loop step bench: the whole transistor loop's crossover and margin at one reference, read
from its phase error's response to a step, beside the model's at the same lock point.

    python3 benches/loopstep.py        signoff command bench `loop_step` (every leaf cell)

At the corner that signoff sets, with the reference at F_REF:
 cal     model/cal.py's band search and trim on this corner's transistor oscillator (loop.py),
         with vctrl on vtap's own taps; the loop takes the highest code that the counts' phases
         allow
 blocks  the band's tuning about the lock point, the divider's delay, the oscillator's vctrl port
         and the tank's series resistor at that port, the pump's steady charge per unit phase error
         into the real node at the code (as the model bench takes it), and R, C1 and the rest of
         the vctrl node
 start   the transistor oscillator's frequency at two vctrl points with its slow nodes left to
         settle, so that the loop starts where it locks
 loop    the whole transistor PLL from there, released as the sequencer releases it, its reference
         moved so that the first error of a short first pass becomes the static phase error at
         which the pump's steady charge is zero, and N_PRE cycles later moved STEP_SHARE of a
         period earlier in one run and later in another; half the difference of their errors at
         each ref edge after that is the response to the step, free of the start's own settling
 fit     the gain and delay of model/loopmath.py's loop with these blocks that best fit the error's
         response (loopmeas.fit_step)

Prints step_fc_mhz and step_pm_deg (the crossover and margin of the fitted loop), model_fc_mhz and
model_pm_deg (model/loopmath.py with that pump gain and the local slope of the tuning),
step_fc_ratio (the two crossovers' ratio) and the block figures.
"""
import concurrent.futures
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import ROOT, BenchError, corner_env, finite, run, values, read_raw, rising_edges, \
    mean_freq  # noqa: E402
import loop  # noqa: E402  (benches/loop.py)
import loopmeas  # noqa: E402
import model  # noqa: E402  (benches/model.py: vtap's taps)

sys.path.insert(0, os.path.join(ROOT, "model"))
import loopmath  # noqa: E402  (model/loopmath.py)

# The search leaves the loop on the fast side of the middle tap where the target sits up to half a
# band step above a band's tap frequency. At ss_hot band 3 ends that way at 101.3 MHz, 0.45 step
# above its tap, and locks near 0.7 V where the tuning is steepest (at 101.4 MHz the counts of
# bands 2 and 3 tie at the tap, and the tie goes to band 2, on the slow side).
F_REF = 101.3e6
N_PRE = 5                     # reference cycles from the release to the step
N_AFTER = 60                  # compared edges after it
STEP_SHARE = 0.01             # the step, as a share of the reference period
RMS_MAX = 0.1                 # a worse fit is not a linear loop's response


def fastest_code(f_taps, fref, pair):
    """The trim's code (model/cal.py) on its pair of taps when the count at the lower tap reads its
    floor and the one at the upper tap one more: (code, dcount, in_range)."""
    cal = loop.cal
    return cal.trim_code(cal.count(f_taps[0], fref, cal.TRIM_CYCLES),
                         cal.count(f_taps[1], fref, cal.TRIM_CYCLES) + 1, loop.N_DIV,
                         steps=cal.PAIR_STEPS[pair])


def model_loop(i_cp, kvco, r, c1, c2, cport, r3, t_div, fref=F_REF):
    """model/loopmath.py's arguments for this lock point (without the pump current's own gain)."""
    return dict(icp=i_cp, kvco_hz=kvco, n=loop.N_DIV, r=r, c1=c1, c2=c2,
                tau=loopmath.sampling_delay(fref, t_div), r3=r3, c3=cport)


def loop_figures(lp):
    """(f_c, margin) of model/loopmath.py for the arguments of model_loop."""
    lp = dict(lp)
    return loopmath.margin(lp.pop("icp"), tau=lp.pop("tau"), **lp)


def main():
    env = corner_env()
    vdd = env["vdd"]
    t_ref = 1.0 / F_REF
    f_target = loop.N_DIV * F_REF
    print_fig = loop.print_fig
    print_fig("fref_mhz", F_REF / 1e6, "%.4f")

    # the calibration on vtap's own taps, as ctrl reads them
    taps = model.vtap_taps(env)
    taps = (taps["v_tap_0p7"], taps["v_tap_0p9"], taps["v_tap_1p1"])
    for name, v in zip(("low", "mid", "high"), taps):
        print_fig("tap_%s_v" % name, v, "%.4f")
    c = loop.calibrate(env, F_REF, taps)
    band = c["band"]
    print_fig("cal_band", band, "%d")
    print_fig("cal_dcount", c["dcount"], "%d")
    print_fig("cal_code", c["code"], "%d")
    if not c["found"] or not c["in_range"]:
        raise BenchError("calibration at %.4g MHz: band found %d, code in range %d"
                         % (F_REF / 1e6, c["found"], c["in_range"]))
    # each 512-cycle count can read one more than its floor with the counter's phase, so the trim
    # can end one count short and one code higher: the loop runs at that code, its fastest
    code, dcount, ok = fastest_code(c["f_taps"], F_REF, c["side"])
    print_fig("code", code, "%d")
    if not ok:
        raise BenchError("the trim's fastest code at %.4g MHz is out of range" % (F_REF / 1e6))

    vs = sorted(set(loop.V_POINTS) | {round(x * vdd, 4) for x in (loop.cal.TAP_LOW,
                                                                   loop.cal.TAP_MID,
                                                                   loop.cal.TAP_HIGH)})
    f = loop.osc_freqs(env, band, vs, "tuning")
    v_lock, f0, kvco, k2 = loop.fit_tuning(vs, f, f_target)
    print_fig("v_lock_held", v_lock, "%.4f")
    print_fig("kvco_lock_mhzv", kvco / 1e6, "%.3f")

    t_div, t_first, hops, cport = loop.chain_deck(env, band, v_lock)
    print_fig("tdiv_ps", t_div * 1e12, "%.1f")
    print_fig("cport_pf", cport * 1e12, "%.4f")
    r3 = loop.port_resistance(env)
    print_fig("r3_kohm", r3 / 1e3, "%.4f")
    i_up, i_dn = loop.measure_pump(env, code, v_lock)
    r, c1, c2 = loop.measure_node(env, code)
    i_cp, spe0 = loop.measure_pump_gain(env, code, v_lock, cport, fref=F_REF, r3=r3,
                                        windows=(model.PUMP_LATE,), offsets=True)
    print_fig("icp_dc_ua", 0.5 * (i_up + i_dn) * 1e6, "%.3f")
    print_fig("icp_ss_ua", i_cp * 1e6, "%.3f")
    print_fig("spe0_ps", spe0 * 1e12, "%.2f")
    print_fig("r_kohm", r / 1e3, "%.3f")
    print_fig("c1_pf", c1 * 1e12, "%.4f")
    print_fig("c2_rest_pf", c2 * 1e12, "%.4f")
    lp = model_loop(i_cp, kvco, r, c1, c2, cport, r3, t_div)
    fc_m, pm_m = loop_figures(lp)
    print_fig("model_fc_mhz", fc_m / 1e6, "%.4f")
    print_fig("model_pm_deg", pm_m, "%.2f")

    # the loop's start: where the oscillator, its slow nodes settled, runs at N f_ref
    v_pts = (v_lock - loop.DV_START, v_lock + loop.DV_START)
    f_pts = loop.settled_freqs(env, band, list(v_pts), "start")
    v0 = loop.start_point(v_pts, f_pts, f_target)
    print_fig("v_start", v0, "%.4f")

    # first pass: the divider's first edge after the release against its ref edge
    t_rel = loop.release_time(F_REF)
    wall = time.time()
    t_hold = t_rel - 2 * loop.W_HOLD
    w0 = loop.transistor_loop(env, band, code, v0, v0, t_rel + t_ref + 3e-9, (), "step_p0",
                              F_REF, t_hold)
    e_first = loopmeas.edge_errors(rising_edges(w0["time"], w0["v(ref)"], vdd / 2),
                                   rising_edges(w0["time"], w0["v(fdiv)"], vdd / 2),
                                   t_rel + 0.5 * t_ref, t_ref)[0]
    print_fig("release_err_ps", e_first * 1e12, "%.2f")

    # two runs from that start, aligned after the release and stepped N_PRE cycles later (in
    # ref's low half) by +STEP_SHARE and -STEP_SHARE of a period
    t_align = t_rel + 0.75 * t_ref
    t_switch = t_rel + (N_PRE + 0.75) * t_ref
    t_stop = t_rel + (N_PRE + N_AFTER + 1) * t_ref + 3e-9
    step = STEP_SHARE * t_ref
    errs = []

    # the two runs side by side, each ngspice on one thread: one alone takes about 40 minutes
    def stepped(sign, name):
        return loop.transistor_loop(env, band, code, v0, v0, t_stop,
                                    ((t_align, spe0 - e_first), (t_switch, sign * step)), name,
                                    F_REF, t_hold)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(stepped, 1, "step_up"), pool.submit(stepped, -1, "step_down")]
        waves = [r.result() for r in runs]
    for w in waves:
        t = w["time"]
        ref = rising_edges(t, w["v(ref)"], vdd / 2)
        fdiv = rising_edges(t, w["v(fdiv)"], vdd / 2)
        ref = ref[ref >= t_rel + 0.5 * t_ref]
        errs.append(loopmeas.edge_errors(ref, fdiv, t_rel + 0.5 * t_ref, t_ref))
    print_fig("loop_wall_s", time.time() - wall, "%.0f")
    k = int(np.searchsorted(ref, t_switch))
    print_fig("spe_ps", 0.5 * float(errs[0][k - 1] + errs[1][k - 1]) * 1e12, "%.2f")
    es = loopmeas.step_pair_response(errs[0], errs[1], k, step, N_AFTER)
    ts = ref[k:k + N_AFTER] - ref[k]
    for j, e in enumerate(es[:20]):
        print("resp%02d = %.4f" % (j, e))
    gain, delay, rms = loopmeas.fit_step(ts, es, lp)
    print_fig("fit_gain", gain, "%.4f")
    print_fig("fit_delay_ns", delay * 1e9, "%.3f")
    print_fig("fit_rms", rms, "%.4f")
    if rms > RMS_MAX:
        raise BenchError("the fit leaves %.3f of the step (at most %.2f): not a linear loop's "
                         "response" % (rms, RMS_MAX))
    fc, pm = loop_figures(dict(lp, icp=lp["icp"] * gain, tau=lp["tau"] + delay))
    print_fig("step_fc_mhz", fc / 1e6, "%.4f")
    print_fig("step_pm_deg", pm, "%.2f")
    print_fig("step_fc_ratio", fc / fc_m, "%.4f")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # BenchError or a bug: the bench fails
        import traceback
        traceback.print_exc()
        print("loop step bench: %s" % e, file=sys.stderr)
        sys.exit(1)
