#!/usr/bin/env python3
"""LAZOR loop bench: calibration, the settling run, ten cycles on transistors, and the model.

    python3 benches/loop.py loop        signoff command bench `loop` (every leaf cell)
    python3 benches/loop.py full DIR    the 2 us whole transistor loop (make lock-full), with the
                                        header and cells of a loop run's folder DIR

At the corner that signoff sets:
 cal    the calibration arithmetic of model/cal.py on this corner's transistor oscillator: the band
        search by count at the 0.9 V tap with the neighbour check, the pump code from the counts
        at the two taps that the search's counts choose around the lock (model/cal.py,
        trim_pair); the chosen band's tuning, the divider's delay and first edge after a
        release, the oscillator's vctrl port, the pump's DC current and its charge gain into the
        real vctrl node, the filter and the rest of the node
 a      settling run: transistor bias, pfd, cp, lpf and vtap around model/vcodiv.va (oscillator and
        divider, fitted above), from vctrl = c1top = 0.9 V and the sequencer's release, until it
        settles at 2 or 2.5 us, or for 3 us
 b      the whole transistor loop (every leaf cell), started in lock: vctrl and c1top where the
        transistor oscillator, its slow nodes settled, runs at N f_ref, held there while it starts
        with the pump enabled and idle (detector and div_rstb held), then the release; the
        reference's phase is moved after the release so that the first error that a short first
        pass gave (the divider's first edge lands within a couple of oscillator cycles of the ref
        edge) becomes the static phase error at which the pump's steady charge is zero, and after
        three compared edges it steps; the first fdiv edge after the release against its ref
        edge, and the error at each of the ten ref edges after the step
 model  the behavioural loop (model/loop_beh.sp) from run a's end and the same step, its offset-
        free pump started at its own static phase error

locked = 1 when run a holds its mean frequency within 10 ppm with pe low over its last 0.5 us,
every fdiv period of run b holds N oscillator cycles, and run b's error falls after the step by at
least half the model's fall. step_ratio is run b's fall over the model's. power_mw is run b's
supply power over its last five reference cycles, both 0.5 pF loads included.
"""
import math
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import ROOT, BenchError, corner_env, finite, run, values, read_raw, rising_edges, \
    settle_time, mean_freq  # noqa: E402
import loopmeas  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))
import cal  # noqa: E402  (model/cal.py)
import beh  # noqa: E402  (model/beh.py)

F_REF = 100e6
T_REF = 1.0 / F_REF
P_DIV = 4
N_DIV = 2 * (8 + P_DIV)
STEPS = 50                    # time steps a 2.4 GHz cycle on the transistor oscillator

# oscillator runs: a kick starts the tank near its own swing while the slow nodes are held at
# rest, then each vctrl point is held and read over whole cycles
Q_KICK = 1.8e-12              # about 0.95 V peak differential on the tank's 2 pF
T_KICK = 0.2e-9
T_START = 20e-9               # rest hold at the start: the swing settles within about 15 ns
T_HOLD = 6e-9                 # rest hold after a vctrl step
T_READ = 15e-9                # read window: 36 cycles
W_HOLD = 0.5e-9               # edge width of the holds
W_STEP = 0.3e-9               # edge width of the vctrl steps
DV_START = 0.02               # the settled read's two vctrl points, either side of a lock point
T_SETTLE = 120e-9             # a level of a settled read: the slow nodes left free settle in this
T_SETTLED_READ = 30e-9        # and its read window, at the level's end

T0 = 3e-9                     # first rising ref edge
K_REL = 3                     # div_rstb released on this ref edge, pfd_rst half a period later
T_CLKQ = 0.1e-9               # the sequencer's flip-flop delay after the ref edge
T_REL = T0 + K_REL * T_REF
N_PRE = 3                     # compared edges before the phase step
N_AFTER = 10                  # compared edges after it
STEP = 300e-12                # the step: ref edges come this much earlier
T_ALIGN = T_REL + 0.75 * T_REF                # in the low half of ref, after the detector's release
T_SWITCH = T_REL + (N_PRE + 0.75) * T_REF     # the same, three compared edges later
T_B = T_REL + (N_PRE + N_AFTER) * T_REF + 3e-9

T_A = 3e-6                    # settling run, at most
T_A_CHECKS = (2.0e-6, 2.5e-6)  # where it may stop once settled
STOP_PPM = 5.0                # its early stop asks for half the lock window's error
T_FULL = 2e-6                 # make lock-full
WINDOW = 0.5e-6               # lock window at the end of a settling run
LOCK_PPM = 10.0
SETTLE_PPM = 100.0            # reported settling time: every period within this from then on
V_POINTS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)

SUPPLIES = (("vdd", "bias_pfd_cp_vtap"), ("vdd_vco", "vco"), ("vdd_buf", "cml_buf"),
            ("vdd_drv", "clk_drv"), ("vdd_div", "divider_fcnt"))
INCLUDES = ("netlist/coil.spice", "netlist/vco.spice", "netlist/divider.spice",
            "netlist/pll.spice", "netlist/lazor.spice", "benches/refbuf.spice")


def bits(value, width, prefix, vdd):
    """Sources that tie a code's bits to fixed levels, MSB first."""
    return "".join("V%s%d %s%d 0 %g\n" % (prefix, i, prefix, i, vdd if (value >> i) & 1 else 0.0)
                   for i in reversed(range(width)))


def head(env, title):
    inc = "".join(".include %s\n" % os.path.join(ROOT, p) for p in INCLUDES)
    return ("%s\n.include %s\n.include %s\n%s.param vdd=%g\n.option method=trap\n"
            % (title, env["header"], env["netlist"], inc, env["vdd"]))


def smooth_step(t, rising, width=30e-12):
    """A B-source expression stepping 0 -> vdd (or vdd -> 0) at t."""
    sign = 1 if rising else -1
    return "{vdd}*0.5*(1 + %d*tanh((time - %.6e)/%.3e))" % (sign, t, width)


def reference(node, shifts=(), fref=F_REF):
    """The reference: a smooth clock at fref (first rising edge at T0) through refbuf onto `node`.
    For each (tswitch, dstep) its edges come dstep earlier after tswitch, the phase moved over
    about 1 ns of ref's low half."""
    shift = "".join(" + %.6e*0.5*(1 + tanh((time - %.6e)/0.2n))" % (d, t) for t, d in shifts)
    shift = shift[3:] if shift else "0"
    return ("Bref refs 0 v = {vdd/2}*(1 + tanh(44*sin(2*pi*%g*(time - %.6e + %s))))\n"
            "xrb vdd 0 refs %s refbuf\n" % (fref, T0, shift, node))


def release_time(fref=F_REF):
    """The rising ref edge on which the sequencer releases div_rstb."""
    return T0 + K_REL / fref


def sequencer(fref=F_REF):
    """The release that ctrl will make: div_rstb on a rising ref edge, pfd_rst on the falling edge
    after it. The pump is enabled from the start and idle while the detector is held: its
    current-matching loop (vbn, 2 pF) needs far longer than a reference cycle to settle after
    cp_en rises (doc/notes/loop-cp-enable.md)."""
    t_rel = release_time(fref)
    return ("Bdrst div_rstb 0 v = %s\n" % smooth_step(t_rel + T_CLKQ, True) +
            "Vcpen cp_en 0 {vdd}\n" +
            "Bprst pfd_rst 0 v = %s\n" % smooth_step(t_rel + 0.5 / fref + T_CLKQ, False))


# ---- the transistor oscillator: frequencies for the calibration ----

def bank_form(text):
    """How the netlist names a bank bit's switch nodes: "xb%d.x%s" inside the schematic's
    tank_caps_bit parts, "xb%d_x%s" in the flat extraction (x1/n becomes x1_n)."""
    if re.search(r"^\.subckt tank_caps_bit\b", text, re.M | re.I):
        return "xb%d.x%s"
    if re.search(r"\bxb0_xp\b", text):
        return "xb%d_x%s"
    raise BenchError("tank_caps holds neither its tank_caps_bit parts nor the extracted xb0_xp: "
                     "the rest hold would miss the bank's switch nodes")


_BANK = {}


def netlist_bank():
    """bank_form of the netlist that signoff gives this run ($SIGNOFF_NETLIST)."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise BenchError("SIGNOFF_NETLIST is unset: no netlist to name the bank's nodes from")
    if path not in _BANK:
        with open(path) as f:
            _BANK[path] = bank_form(f.read())
    return _BANK[path]


def rest_pairs(prefix, bank=None):
    """The oscillator's slow nodes in their pairs either side of the tank, each pair on resistors
    behind MIMs, with the capacitance that each node sees: the varactor gates of both groups and
    the bank's switch nodes."""
    tank = prefix + ".xtank."
    bank = bank or netlist_bank()
    pairs = [(tank + "gp", tank + "gn", 2e-12), (tank + "gp2", tank + "gn2", 0.85e-12)]
    pairs += [(tank + bank % (k, "p"), tank + bank % (k, "n"), 73e-15 * 2 ** k) for k in range(5)]
    return pairs


def rest_hold(prefix, holds, width=W_HOLD, tau=1.2e-9, bank=None):
    """Netlist lines that hold the slow nodes at their operating-point values over each hold
    (t_on, t_off), t_on None for a hold from the start.

    A node's mean settles through its resistor in up to 30 ns (bank bit 4) after the swing or
    vctrl moves, and that lag alone took 150 ns a run. The operating point of each pair's
    common mode is frozen on a 1 mF capacitor (its rest value, since no DC flows through a MIM),
    and equal currents g (v_cm - v_rest) pull both nodes there. The common mode holds no
    fundamental, and it passes a 0.3 ns low-pass, so the hold leaves the swing alone."""
    gate = []
    for on, off in holds:
        fall = "(1 - tanh((time - %.6e)/%.3e))" % (off, width)
        if on is None:
            gate.append("0.5*" + fall)
        else:
            gate.append("0.25*(1 + tanh((time - %.6e)/%.3e))*%s" % (on, width, fall))
    lines = ["Bhold hold 0 v = %s\n" % " + ".join(gate)]
    for k, (p, n, cap) in enumerate(rest_pairs(prefix, bank)):
        err = "%.4g*v(hold)*(v(hf%d) - v(hr%d))" % (cap / tau, k, k)
        lines.append("Bhq%d hq%d 0 v = 0.5*(v(%s) + v(%s))\nRhf%d hq%d hf%d 300\n"
                     "Chf%d hf%d 0 1p\nRhr%d hq%d hr%d 1e6\nChr%d hr%d 0 1e-3\n"
                     "Bhp%d %s 0 i = %s\nBhn%d %s 0 i = %s\n"
                     % (k, k, p, n, k, k, k, k, k, k, k, k, k, k, k, p, err, k, n, err))
    return "".join(lines)


def kick(p, n, t=T_KICK, q=Q_KICK, sigma=30e-12):
    """A smooth current pulse of charge q from p to n: the tank starts from its true operating
    point, and no source edge sits beside the oscillator."""
    return ("Bkick %s %s i = %.4g*exp(-0.5*((time - %.6e)/%.3e)^2)\n"
            % (p, n, q / (sigma * math.sqrt(2 * math.pi)), t, sigma))


def osc_schedule(count):
    """For each of `count` vctrl points: (t_on, t_step, t_off, t_from, t_to), the hold's start,
    the vctrl step, the hold's release and the read window. The first point holds from the start
    (t_on and t_step None); each later one starts at the end of the read before it. Every edge
    is five of its widths from a read, so that no hold or step reaches into one."""
    out = []
    for k in range(count):
        if k == 0:
            t_on = t_step = None
            t_off = T_START
        else:
            t_on = out[-1][4] + 5 * W_HOLD
            t_step = t_on + 3 * W_HOLD + 5 * W_STEP
            t_off = t_step + T_HOLD
        t_from = t_off + 5 * W_HOLD
        out.append((t_on, t_step, t_off, t_from, t_from + T_READ))
    return out


def staircase(v0, steps, width=W_STEP):
    """A B-source expression: v0, then a smooth step to each v at each t of steps [(t, v)]."""
    expr, last = "%.6g" % v0, v0
    for t, v in steps:
        expr += " + %.6g*0.5*(1 + tanh((time - %.6e)/%.3e))" % (v - last, t, width)
        last = v
    return expr


def osc_freqs(env, band, vctrls, tag):
    """Frequency of the transistor oscillator at `band` for each vctrl, in one run (tank loaded by
    cml_buf and clk_drv into both 0.5 pF loads, biased by the bias cell). vctrl is held at each
    point in turn and the frequency read over whole cycles of the hold's end."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    sched = osc_schedule(len(vctrls))
    holds = [(s[0], s[2]) for s in sched]
    steps = [(s[1], v) for s, v in zip(sched[1:], vctrls[1:])]
    t_end = sched[-1][4] + 0.5e-9
    deck = (head(env, "loop bench: oscillator at band %d" % band) + "Vdd vdd 0 {vdd}\n" +
            osc_lines(band, vdd, "Bc vctrl 0 v = %s\n" % staircase(vctrls[0], steps)) +
            "Cd div_clk 0 10f\n" + rest_hold("xvco", holds) +
            ".control\nset num_threads=1\nset filetype=binary\n"
            "tran %g %g 0 %g\nwrite %s.raw v(outp) v(outn) v(vctrl)\n.endc\n.end\n"
            % (tstep, t_end, tstep, tag))
    run(deck, tag, env["dir"])
    r = read_raw(os.path.join(env["dir"], "%s.raw" % tag))
    return read_points(r["time"], r["v(outp)"] - r["v(outn)"], r["v(vctrl)"], sched, vctrls)


def settled_freqs(env, band, vctrls, tag):
    """The transistor oscillator's frequency at each vctrl of `vctrls`, each held T_SETTLE with
    the slow nodes free (the rest hold only at the start) and read over its last
    T_SETTLED_READ."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    levels = [(T_START + k * T_SETTLE, v) for k, v in enumerate(vctrls)]
    t_end = T_START + len(vctrls) * T_SETTLE
    deck = (head(env, "loop bench: oscillator at band %d, slow nodes settled" % band) +
            "Vdd vdd 0 {vdd}\n" +
            osc_lines(band, vdd, "Bc vctrl 0 v = %s\n" % staircase(vctrls[0], levels[1:], W_STEP)) +
            "Cd div_clk 0 10f\n" + rest_hold("xvco", [(None, T_START)]) +
            ".control\nset num_threads=1\nset filetype=binary\nsave v(outp) v(outn)\n"
            "tran %g %g 0 %g\nwrite %s.raw v(outp) v(outn)\n.endc\n.end\n"
            % (tstep, t_end, tstep, tag))
    run(deck, tag, env["dir"])
    r = read_raw(os.path.join(env["dir"], "%s.raw" % tag))
    edges = rising_edges(r["time"], r["v(outp)"] - r["v(outn)"], 0.0)
    return np.array([mean_freq(edges, t + T_SETTLE - T_SETTLED_READ, t + T_SETTLE)
                     for t, _ in [(T_START, None)] + levels[1:]])


def start_point(v_points, f_points, f_target):
    """vctrl where the straight line through two (vctrl, f) points meets f_target. The points
    must lie either side of it, or close to: at most half their spacing outside."""
    (v1, v2), (f1, f2) = v_points, f_points
    finite("start_point", [v1, v2, f1, f2, f_target])
    if f1 == f2 or v1 == v2:
        raise BenchError("the two tuning points do not move the frequency")
    v = v1 + (f_target - f1) * (v2 - v1) / (f2 - f1)
    lo, hi = min(v1, v2), max(v1, v2)
    if not (lo - 0.5 * (hi - lo) <= v <= hi + 0.5 * (hi - lo)):
        raise BenchError("the lock point %.4f V lies far outside the tuning points %.4f and %.4f V"
                         % (v, v1, v2))
    return v


def read_points(t, vd, vctrl, sched, vctrls):
    """The mean frequency of vd over each read window of sched, where vctrl must sit at its
    point to 1 uV."""
    if len(sched) != len(vctrls):
        raise BenchError("%d read windows for %d vctrl points" % (len(sched), len(vctrls)))
    edges = rising_edges(t, vd, 0.0)
    out = []
    for (_, _, _, t_from, t_to), v in zip(sched, vctrls):
        held = np.asarray(vctrl)[(t >= t_from) & (t <= t_to)]
        finite("vctrl", held)
        if held.size == 0 or t[-1] < t_to or np.max(np.abs(held - v)) > 1e-6:
            raise BenchError("vctrl is not held at %.4g V over %.4g-%.4g s" % (v, t_from, t_to))
        out.append(mean_freq(edges, t_from, t_to))
    return np.array(out)


def calibrate(env, fref=F_REF, taps=None):
    """Band search and trim on this corner's transistor oscillator (model/cal.py) for fref, with
    vctrl on the taps (low, middle, high; by default the ladder's fractions of vdd)."""
    vdd = env["vdd"]
    if taps is None:
        taps = (cal.TAP_LOW * vdd, cal.TAP_MID * vdd, cal.TAP_HIGH * vdd)
    mid = {}

    def count_at(band, cycles):
        if band not in mid:
            mid[band] = osc_freqs(env, band, [taps[1]], "band%02d" % band)[0]
        return cal.count(mid[band], fref, cycles)

    band, found, trace = cal.band_search(count_at, N_DIV)
    side = cal.trim_pair(band, trace, N_DIV) if found else "low"
    f_taps = osc_freqs(env, band, list(cal.side_taps(side, taps)), "taps")
    code, dcount, in_range = cal.trim_code(cal.count(f_taps[0], fref, cal.TRIM_CYCLES),
                                           cal.count(f_taps[1], fref, cal.TRIM_CYCLES), N_DIV,
                                           steps=cal.PAIR_STEPS[side])
    return {"band": band, "found": found, "trace": trace, "f_mid": mid, "side": side, "code": code,
            "dcount": dcount, "in_range": in_range, "f_taps": f_taps}


def fit_tuning(v, f, f_target):
    """Where the tuning curve crosses f_target, and a quadratic through the points within 0.25 V
    of it: (v_lock, f0, kvco, k2) about v0 = v_lock."""
    order = np.argsort(v)
    v, f = np.asarray(v)[order], np.asarray(f)[order]
    if not (f.min() <= f_target <= f.max()):
        raise BenchError("the band spans %.4f-%.4f GHz over %.2f-%.2f V, not %.4f GHz"
                         % (f.min() / 1e9, f.max() / 1e9, v[0], v[-1], f_target / 1e9))
    if np.any(np.diff(f) >= 0):
        raise BenchError("the tuning curve is not monotonic falling: %s"
                         % ", ".join("%.4f" % (x / 1e9) for x in f))
    v_lock = float(np.interp(f_target, f[::-1], v[::-1]))
    near = np.abs(v - v_lock) <= 0.25
    if near.sum() < 3:
        near = np.argsort(np.abs(v - v_lock))[:3]
    k2, k1, f0 = np.polyfit(v[near] - v_lock, f[near], 2)
    return v_lock, float(f0), float(k1), float(k2)


def osc_lines(band, vdd, vctrl_source):
    """The oscillator at band into cml_buf and clk_drv (both 0.5 pF loads), biased by the bias
    cell, started by the kick."""
    return (bits(band, 5, "b", vdd) +
            "Vpd pd 0 0\nxbias vdd 0 pd iref ibv ibb ibd bias\nVir iref 0 1.0\nVid ibd 0 1.0\n" +
            vctrl_source +
            "xvco vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pd vco\n"
            "xbuf vdd 0 outp outn ibb bp bn cml_buf\n"
            "xdrv vdd 0 bp bn clk_p clk_n div_clk clk_drv\nCp clk_p 0 0.5p\nCn clk_n 0 0.5p\n" +
            kick("outp", "outn"))


def chain_deck(env, band, vlock):
    """The divider's delay and first edge (divider_deck) and the oscillator's vctrl port
    (measure_port) at band and vlock: (t_div, t_first, hops, cport)."""
    t_div, t_first, hops = divider_deck(env, band, vlock)
    return t_div, t_first, hops, measure_port(env, band, vlock)


def divider_deck(env, band, vlock):
    """Oscillator at band and vlock into cml_buf, clk_drv and the divider (p = P_DIV), fdiv into a
    held pfd. The 2/3 chain is released at t_rel, once the oscillator has settled: the time to the
    first fdiv edge, then the hops of the divider's delay over four fdiv periods."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    t_rel = T_START + 5 * W_HOLD + 2.5e-9
    t_end = t_rel + 45e-9
    deck = (head(env, "loop bench: oscillator, buffers and divider at band %d" % band) +
            "Vdd vdd 0 {vdd}\n" + bits(P_DIV, 3, "p", vdd) +
            osc_lines(band, vdd, "Vc vctrl 0 %.6g\n" % vlock) +
            rest_hold("xvco", [(None, T_START)]) +
            "Brb rstb 0 v = %s\nxdiv vdd 0 div_clk rstb p2 p1 p0 fdiv clk2 divider\n"
            % smooth_step(t_rel, True) +
            "Vrf ref 0 0\nVpr prst 0 {vdd}\nxpfd vdd 0 ref fdiv prst up upb dn dnb pe pfd\n"
            ".control\nset num_threads=1\nset filetype=binary\n"
            "tran %g %g 0 %g\nwrite chain.raw v(outp) v(outn) v(bp) v(div_clk) v(clk2) v(fdiv)"
            "\n.endc\n.end\n" % (tstep, t_end, tstep))
    run(deck, "chain", env["dir"])
    r = read_raw(os.path.join(env["dir"], "chain.raw"))
    t = r["time"]
    vd = r["v(outp)"] - r["v(outn)"]

    first = rising_edges(t, r["v(fdiv)"], vdd / 2)
    if first.size == 0 or first[0] < t_rel:
        raise BenchError("the held divider gave an fdiv edge before its release, or none after it")
    t_first = float(first[0] - t_rel)

    win = t > t_rel + 10e-9
    tw = t[win]

    # each hop: from the latest rising edge of the stage before (the tank's: outp - outn rising, as
    # cml_buf and clk_drv keep its sense); every stage is faster than its input's period, so that
    # edge is the one that caused it
    tank = rising_edges(tw, vd[win], 0.0)
    stages = [("bp", rising_edges(tw, r["v(bp)"][win], vdd / 2)),
              ("div_clk", rising_edges(tw, r["v(div_clk)"][win], vdd / 2)),
              ("clk2", rising_edges(tw, r["v(clk2)"][win], vdd / 2)),
              ("fdiv", rising_edges(tw, r["v(fdiv)"][win], vdd / 2))]
    if len(stages[-1][1]) < 3:
        raise BenchError("the divider gave %d fdiv edges at band %d" % (len(stages[-1][1]), band))
    hops = {}
    prev_name, prev = "tank", tank
    for name, edges in stages:
        d = []
        for e in edges:
            before = prev[prev < e]
            if before.size:
                d.append(e - before[-1])
        if not d:
            raise BenchError("no %s edge follows a %s edge" % (name, prev_name))
        period = np.median(np.diff(prev))
        if max(d) > 0.9 * period:
            raise BenchError("%s follows %s by %.0f ps, near its period (%.0f ps): ambiguous"
                             % (name, prev_name, max(d) * 1e12, period * 1e12))
        hops[name] = float(np.mean(d))
        prev_name, prev = name, edges
    return sum(hops.values()), t_first, hops


def measure_port(env, band, vlock, dv=0.02):
    """The oscillator's vctrl port capacitance at band and vlock: the charge that a dv step of
    vctrl draws, gate lag included, over dv."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    t_step = T_START + 5 * W_HOLD + 42.5e-9
    t_end = t_step + 70e-9
    deck = (head(env, "loop bench: the oscillator's vctrl port at band %d" % band) +
            "Vdd vdd 0 {vdd}\n" +
            osc_lines(band, vdd, "Vc vctrl 0 pwl(0 %.6g %.6e %.6g %.6e %.6g)\n"
                      % (vlock, t_step, vlock, t_step + 1e-9, vlock + dv)) +
            "Cd div_clk 0 10f\n" + rest_hold("xvco", [(None, T_START)]) +
            ".control\nset num_threads=1\nset filetype=binary\n"
            "tran %g %g 0 %g\nwrite port.raw v(outp) v(outn) i(vc)\n.endc\n.end\n"
            % (tstep, t_end, tstep))
    run(deck, "port", env["dir"])
    r = read_raw(os.path.join(env["dir"], "port.raw"))
    return port_charge(r["time"], r["v(outp)"] - r["v(outn)"], r["i(vc)"], t_step,
                       t_end) / dv


_RES = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\S+)\s*(.*)$",
                  re.I | re.M)


def port_resistor(netlist_text, cell="tank_caps", port="vctrl"):
    """The kit resistor in series with `cell`'s `port` in a netlist: (model, parameters), or None
    when the port has none. Two such resistors raise."""
    m = re.search(r"^\.subckt\s+%s\s+(.*?)^\.ends" % cell, netlist_text, re.I | re.M | re.S)
    if not m:
        raise BenchError("the netlist holds no .subckt %s" % cell)
    body = re.sub(r"\n\+", " ", m.group(1))
    found = [(r.group(5), r.group(6).strip()) for r in _RES.finditer(body)
             if port in (r.group(2).lower(), r.group(3).lower())]
    if len(found) > 1:
        raise BenchError("%d resistors at %s's %s port" % (len(found), cell, port))
    return found[0] if found else None


def port_resistance(env, tag="r3"):
    """The tank's series resistor at its vctrl port in this run's netlist, its value (ohm) at
    this corner from its current at 1 V; 0 when the port has none."""
    with open(env["netlist"]) as f:
        found = port_resistor(f.read())
    if not found:
        return 0.0
    model, params = found
    deck = (head(env, "loop bench: the tank's resistor at its vctrl port") +
            "V1 a 0 1\nXR a 0 0 %s %s\n.control\nop\nlet r = 1/abs(i(v1))\n"
            "echo \"r_ohm = $&r\"\n.endc\n.end\n" % (model, params))
    return values(run(deck, tag, env["dir"]), ["r_ohm"])["r_ohm"]


def port_charge(t, vd, i, t_step, t_end):
    """The charge into vctrl (the source's current i, ngspice's sign) from the step at t_step to
    t_end, less the leak before it: each over whole oscillator periods, the leak from 40 ns
    before the step."""
    t, vd, i = (np.asarray(x, dtype=float) for x in (t, vd, i))
    finite("port_charge", t, vd, i, [t_step, t_end])
    tc = rising_edges(t, vd, 0.0)
    pre = tc[(tc > t_step - 40e-9) & (tc < t_step - 0.5e-9)]
    post = tc[(tc > t_step - 1e-9) & (tc < t_end - 1e-9)]
    if pre.size < 2 or post.size < 2 or t[0] > t_step - 40e-9 or t[-1] < t_end - 1e-9:
        raise BenchError("the port run does not span 40 ns before its step and the step's charge")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    charge = lambda a, b: np.interp(b, t, q) - np.interp(a, t, q)  # noqa: E731
    i_leak = charge(pre[0], pre[-1]) / (pre[-1] - pre[0])
    return -(charge(post[0], post[-1]) - i_leak * (post[-1] - post[0]))


def measure_pump(env, code, vctrl):
    """Pump current at the code from the bias cell's reference, up and down, at vctrl."""
    vdd = env["vdd"]
    out = []
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        deck = head(env, "loop bench: pump current %s" % name) + (
            "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\n" + bits(code, 6, "icp", vdd) +
            "Vup up 0 %g\nVupb upb 0 %g\nVdn dn 0 %g\nVdnb dnb 0 %g\n"
            % (vdd * up, vdd * (1 - up), vdd * dn, vdd * (1 - dn)) +
            "xbias vdd 0 pd iref ibv ibb ibd bias\n"
            "Vbv ibv 0 1.0\nVbb ibb 0 1.0\nVbd ibd 0 1.0\n"
            "xcp vdd 0 up upb dn dnb en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl cp\n"
            "Vc vctrl 0 %g\n.control\nset num_threads=1\nop\nlet i = i(Vc)*1e6\n"
            "echo \"i_ua = $&i\"\n.endc\n.end\n" % vctrl)
        out.append(values(run(deck, "pump_" + name, env["dir"]), ["i_ua"])["i_ua"])
    # i(Vc) > 0: current delivered into vctrl (up); dn gives < 0
    return out[0] * 1e-6, -out[1] * 1e-6


def measure_pump_gain(env, code, vctrl, cport, delta=150e-12, fref=F_REF, r3=0.0,
                      windows=((2, 12),), offsets=False, name="pump_gain"):
    """The detector and pump's charge per unit phase error into the real vctrl node: two copies
    of bias, pfd, cp (code), lpf, vtap and the oscillator's port (cport, behind the tank's r3),
    from vctrl = c1top = vctrl, with fdiv delta late in one and delta early in the other (ref and
    fdiv through refbuf, the detector released as the sequencer does). The pump's output charge
    is read through a 0 V source over each window (from, to) of reference cycles after the
    release; the gain in each is the difference of the two over 2 delta, in A. With offsets, also
    the fdiv offset (s, positive late) at which the two copies' straight line gives no charge in
    each window, the static phase error that the pump's own mismatch asks for.

    The node's own swing counts: after each pulse the pump takes part of its charge back as vctrl
    returns, and gives it again over about a hundred nanoseconds, so a window of the first ten
    cycles reads lower than the steady state that a late window reads."""
    vdd = env["vdd"]
    t_ref = 1.0 / fref
    clock = "{vdd/2}*(1 + tanh(44*sin(2*pi*%g*(time - %.6e))))"
    # KLU: Sparse finds no operating point for the two copies at ff, 1.89 V, 125 C
    lines = [head(env, "loop bench: detector and pump gain into the vctrl node"), ".option klu\n",
             "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\nVte tap_en 0 0\nVt1 tap1 0 0\n"
             "Vt0 tap0 0 0\n", bits(code, 6, "icp", vdd),
             "Bref refs 0 v = %s\nxrb vdd 0 refs ref refbuf\n" % (clock % (fref, T0)),
             "Brst rst 0 v = %s\n" % smooth_step(T0 + 0.5 * t_ref + T_CLKQ, False)]
    for k, d in ((1, delta), (2, -delta)):
        port = ("Rport%d vc%d vvar%d %.6g\nCport%d vvar%d 0 %.6g\n" % (k, k, k, r3, k, k, cport)
                if r3 > 0 else "Cport%d vc%d 0 %.6g\n" % (k, k, cport))
        lines.append(
            "Bfb%d fbs%d 0 v = %s\nxfb%d vdd 0 fbs%d fb%d refbuf\n" % (k, k, clock % (fref, T0 + d), k, k, k) +
            "xbias%d vdd 0 pd iref%d ibv%d ibb%d ibd%d bias\nVbv%d ibv%d 0 1.0\nVbb%d ibb%d 0 1.0\n"
            % ((k,) * 9) +
            "xpfd%d vdd 0 ref fb%d rst up%d upb%d dn%d dnb%d pe%d pfd\n" % ((k,) * 7) +
            "xcp%d vdd 0 dn%d dnb%d up%d upb%d en icp5 icp4 icp3 icp2 icp1 icp0 iref%d cpo%d cp\n"
            % ((k,) * 7) +
            "Vm%d cpo%d vc%d 0\nxlpf%d vc%d c1t%d 0 lpf\n" % ((k,) * 6) + port +
            "xtap%d vdd 0 tap_en tap1 tap0 ibd%d vc%d c1t%d vlo%d vhi%d vtap\n" % ((k,) * 6))
    meas = []
    for j, (a, b) in enumerate(windows):
        t_from, t_to = T0 + a * t_ref - 1e-9, T0 + b * t_ref - 1e-9
        meas.append("meas tran q1_%d integ i(Vm1) from=%g to=%g\n"
                    "meas tran q2_%d integ i(Vm2) from=%g to=%g\n"
                    "let ieff = (q2_%d - q1_%d)/(%g*%g)\necho \"ieff%d_ua = $&ieff\"\n"
                    "let zoff = %g*(q1_%d + q2_%d)/(q2_%d - q1_%d)\necho \"zoff%d_ps = $&zoff\"\n"
                    % (j, t_from, t_to, j, t_from, t_to, j, j, b - a, 2 * delta / 1e6, j,
                       delta * 1e12, j, j, j, j, j))
    t_stop = T0 + max(b for _, b in windows) * t_ref
    lines.append(".ic v(vc1)=%.6g v(c1t1)=%.6g v(vc2)=%.6g v(c1t2)=%.6g\n" % ((vctrl,) * 4) +
                 ".control\nset num_threads=1\nsave vm1#branch vm2#branch\ntran 2p %g 0 20p\n"
                 % t_stop + "".join(meas) + ".endc\n.end\n")
    # i(Vm) > 0: charge into vctrl. fdiv late (copy 1): the crossed pump discharges vctrl
    names = ["ieff%d_ua" % j for j in range(len(windows))]
    zoffs = ["zoff%d_ps" % j for j in range(len(windows))]
    out = run("".join(lines), name, env["dir"])
    # the copies must start from the operating point at vctrl: a failed one leaves vctrl near 0 V
    # and reads a gain near zero without an error line
    if re.search(r"source stepping failed", out, re.IGNORECASE):
        raise BenchError("%s: no operating point at vctrl = %.3f V" % (name, vctrl))
    v = values(out, names + zoffs)
    out = [v[n] * 1e-6 for n in names]
    zero = [v[n] * 1e-12 for n in zoffs]
    if len(windows) == 1:
        out, zero = out[0], zero[0]
    return (out, zero) if offsets else out


def measure_node(env, code):
    """R, C1 and the rest of the vctrl node (filter C2, pump output, taps and comparators, the
    oscillator's port left out), from the impedance at vctrl with the loop held: detector reset,
    pump on and idle, taps off."""
    vdd = env["vdd"]
    deck = head(env, "loop bench: the vctrl node") + (
        "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\nVrst prst 0 {vdd}\nVref ref 0 0\n"
        "Vfd fdiv 0 0\n" + bits(code, 6, "icp", vdd) +
        "xbias vdd 0 pd iref ibv ibb ibd bias\nVbv ibv 0 1.0\nVbb ibb 0 1.0\n"
        "xdp vdd 0 ref fdiv prst en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump\n"
        "Vte tap_en 0 0\nVt1 tap1 0 0\nVt0 tap0 0 0\n"
        "xtap vdd 0 tap_en tap1 tap0 ibd vctrl c1top vlo vhi vtap\n"
        "* the operating point through a choke, open at the measuring frequencies\n"
        "Vdc vdc 0 %g\nLdc vdc vctrl 1e8\nIac 0 vctrl dc 0 ac 1\n"
        ".control\nset num_threads=1\n"
        "ac lin 1 1k 1k\nlet c12 = -1/(2*pi*1e3*imag(v(vctrl)))\necho \"c12_f = $&c12\"\n"
        "ac lin 1 1g 1g\nlet c2 = -1/(2*pi*1e9*imag(v(vctrl)))\necho \"c2_f = $&c2\"\n"
        "ac lin 1 2meg 2meg\nlet re = real(v(vctrl))\nlet im = imag(v(vctrl))\n"
        "echo \"zre = $&re\"\necho \"zim = $&im\"\n.endc\n.end\n" % (cal.TAP_MID * vdd))
    v = values(run(deck, "node", env["dir"]), ["c12_f", "c2_f", "zre", "zim"])
    c2 = v["c2_f"]
    c1 = v["c12_f"] - c2
    # Z = 1/(jw C2) || (R + 1/(jw C1)): R from the admittance at 2 MHz
    w = 2 * np.pi * 2e6
    y = 1.0 / complex(v["zre"], v["zim"]) - 1j * w * c2
    return (1.0 / y).real, c1, c2


# ---- run a: the settling run ----

def settling_run(env, code, fit, cport, t_div, t_first, r3=0.0):
    vdd = env["vdd"]
    v_lock, f0, kvco, k2 = fit
    osdi = beh.compile_va(env["dir"])
    deck = head(env, "loop bench, run a: transistor detector, pump, filter, taps and bias around "
                     "the behavioural oscillator and divider") + (
        "Vdd vdd 0 {vdd}\nVpd pd 0 0\n" + bits(code, 6, "icp", vdd) +
        reference("ref") + sequencer() +
        "xbias vdd 0 pd iref ibv ibb ibd bias\nVbv ibv 0 1.0\nVbb ibb 0 1.0\n"
        "xdp vdd 0 ref fdiv pfd_rst cp_en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump\n"
        "Vte tap_en 0 0\nVt1 tap1 0 0\nVt0 tap0 0 0\n"
        "xtap vdd 0 tap_en tap1 tap0 ibd vctrl c1top vlo vhi vtap\n"
        "* the behavioural oscillator and divider behind the tank's port resistor, its output\n"
        "* through the 1 kOhm of a divider stage\n" +
        ("R3 vctrl vvar %.6g\n" % r3 if r3 > 0 else "V3 vctrl vvar 0\n") +
        "Nvd vvar div_rstb fdivs 0 vcodiv_m\n"
        ".model vcodiv_m lazor_vcodiv f0=%.9g kvco=%.6g v0=%.6g k2=%.6g cin=%.6g vdd=%g n=%d "
        "tdiv=%.6g tfirst=%.6g tedge=0\n" % (f0, kvco, v_lock, k2, cport, vdd, N_DIV, t_div,
                                               t_first) +
        "Rfd fdivs fdiv 1k\n"
        "* trtol 1: at the default 7 the pump's charge a cycle varied with where the time points\n"
        "* fell, and the phase wandered by 40 ps over microseconds (doc/notes/loop-run-a-steps.md)\n"
        ".option trtol=1\n"
        ".ic v(vctrl)=%.6g v(c1top)=%.6g\n" % (cal.TAP_MID * vdd, cal.TAP_MID * vdd) +
        ".control\npre_osdi %s\nset num_threads=1\nset filetype=binary\n" % osdi +
        "stop when time > %g\ntran 10p %g 0 100p\n" % (T_A_CHECKS[0], T_A) +
        settled_or_resume(list(T_A_CHECKS[1:]), vdd) +
        "write run_a.raw v(ref) v(fdiv) v(vctrl) v(c1top) v(pe)\n.endc\n.end\n")
    run(deck, "run_a", env["dir"])
    return read_raw(os.path.join(env["dir"], "run_a.raw"))


def settled_or_resume(later, vdd):
    """ngspice control lines for a run stopped at its first check: it ends at a check where fdiv's
    mean frequency over the last WINDOW is within STOP_PPM of F_REF with pe low, and otherwise
    goes on to the next check in `later`, then to its end. The bench judges the run's end by its
    own window either way."""
    out = "let more = 1\n"
    for k, t_next in enumerate(list(later) + [None]):
        out += ("if more > 0\nlet tnow = time[length(time)-1]\nlet w = tnow - %g\n"
                "meas tran ta when v(fdiv)=%g rise=1 from=$&w\n"
                "meas tran tb when v(fdiv)=%g rise=last from=$&w\n"
                "meas tran pemax max v(pe) from=$&w to=$&tnow\n"
                "let ppm = abs((floor((tb - ta)*%g + 0.5)/((tb - ta)*%g) - 1)*1e6)\n"
                "if ppm < %g\nif pemax < %g\nlet more = 0\nend\nend\nend\n"
                % (WINDOW, vdd / 2, vdd / 2, F_REF, F_REF, STOP_PPM, vdd / 2))
        out += "if more > 0\ndelete all\n%sresume\nend\n" % (
            "stop when time > %g\n" % t_next if t_next else "")
    return out


def lock_window(w, t_stop, vdd):
    """Mean frequency error (ppm), whether pe rose, and the settling time over a run's end."""
    t = w["time"]
    edges = rising_edges(t, w["v(fdiv)"], vdd / 2)
    f_err = (mean_freq(edges, t_stop - WINDOW, t_stop) / F_REF - 1.0) * 1e6
    last = t >= t_stop - WINDOW
    pe_high = bool(np.max(w["v(pe)"][last]) > vdd / 2)
    return f_err, pe_high, settle_time(edges[edges > T_REL], F_REF, SETTLE_PPM)


# ---- run b and lock-full: the whole transistor loop ----

def transistor_loop(env, band, code, vctrl0, c1top0, t_stop, shifts, name, fref=F_REF,
                    t_hold=None):
    """The whole transistor PLL (every leaf cell) from vctrl0 and c1top0, released by the
    sequencer; the reference (fref) moves its phase by each of `shifts` (see reference). With
    t_hold, vctrl and c1top are held at their start until then, while the oscillator starts."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    sup = "".join("V%s %s 0 {vdd}\n" % (n, n) for n, _ in SUPPLIES)
    # only what is read is kept: every node of a 2 us run took 6 GB
    vectors = ("v(ref) v(fdiv) v(vctrl) v(c1top) v(pe) v(xlz.xpll.outp) v(xlz.xpll.outn) "
               + " ".join("i(V%s)" % n for n, _ in SUPPLIES))
    deck = head(env, "loop bench, %s: the whole transistor PLL (band %d, icp %d)"
                % (name, band, code)) + sup + (
        reference("ref", shifts, fref) + sequencer(fref) +
        "xlz vdd vdd_vco vdd_buf vdd_drv vdd_div 0 ref pfd_rst div_rstb cp_en clk_p clk_n vctrl "
        "c1top fdiv pe vlo vhi lazor band=%d icp=%d p=%d\n" % (band, code, P_DIV) +
        "* the converter's clock load\nCp clk_p 0 0.5p\nCn clk_n 0 0.5p\n"
        "* the default sparse solver and gmin 1e-10 S: with KLU the operating point of this deck\n"
        "* failed at ff_cold (doc/notes/loop-op-ff-cold.md, doc/notes/loop-run-b-op.md)\n"
        ".option gmin=1e-10\n"
        ".ic v(vctrl)=%.6g v(c1top)=%.6g v(xlz.xpll.outp)=1.0 v(xlz.xpll.outn)=0.8\n"
        % (vctrl0, c1top0) + (start_hold(vctrl0, c1top0, t_hold) if t_hold else "") +
        ".control\nset num_threads=1\nset filetype=binary\nsave %s\n" % vectors +
        "tran %g %g 0 %g\n" % (tstep, t_stop, tstep) +
        "write %s.raw %s\n.endc\n.end\n" % (name, vectors))
    run(deck, name, env["dir"])
    return read_raw(os.path.join(env["dir"], "%s.raw" % name))


def start_hold(vctrl0, c1top0, t_off, g=1e-3):
    """Lines that pull vctrl and c1top to their start values through g until t_off: as the
    oscillator starts, its varactors take charge from vctrl for some tens of nanoseconds, which
    would otherwise leave the loop pulling in when the step comes (doc/notes/loop-run-b-start.md)."""
    gate = "0.5*(1 - tanh((time - %.6e)/%.3e))" % (t_off, W_HOLD)
    return ("Bsv vctrl 0 i = %g*%s*(v(vctrl) - %.6g)\nBsc c1top 0 i = %g*%s*(v(c1top) - %.6g)\n"
            % (g, gate, vctrl0, g, gate, c1top0))


def model_step(env, params, vctrl0, c1top0, t0):
    """The behavioural loop from the same start and with the same step as run b; its ref edges
    are t0 + k T_REF, those after the release on run b's at the detector."""
    p = dict(params, t0=t0, trel=T_REL + T_CLKQ, tswitch=T_SWITCH, dstep=STEP, vctrl0=vctrl0,
             c1top0=c1top0, tstop=T_B, tmax=20e-12)
    return beh.run(p, os.path.join(env["dir"], "model"))


def print_fig(name, value, fmt="%.6g"):
    print(("%s = " + fmt) % (name, value))


def lock_point(env):
    """The calibration and every block figure that runs a and b and the model need, printed; the
    noise and spur benches take their lock point from here too."""
    vdd = env["vdd"]
    f_target = N_DIV * F_REF
    c = calibrate(env)
    band, code = c["band"], c["code"]
    print_fig("cal_band", band, "%d")
    print_fig("cal_found", int(c["found"]), "%d")
    for k, (b, cycles, cnt, tgt) in enumerate(c["trace"]):
        print("cal_count%d = %d" % (k, cnt))
        print("cal_count%d_band = %d" % (k, b))
        print("cal_count%d_target = %d" % (k, tgt))
    print_fig("cal_dcount", c["dcount"], "%d")
    print_fig("cal_code", code, "%d")
    print_fig("cal_code_in_range", int(c["in_range"]), "%d")
    if not c["found"]:
        raise BenchError("the band search found no band around %.4f GHz" % (f_target / 1e9))

    vs = sorted(set(V_POINTS) | {round(x * vdd, 4) for x in (cal.TAP_LOW, cal.TAP_MID,
                                                              cal.TAP_HIGH)})
    f = osc_freqs(env, band, vs, "tuning")
    for v_, f_ in zip(vs, f):
        print("tune_v%s_ghz = %.6f" % (("%.4g" % v_).replace(".", "p"), f_ / 1e9))
    fit = fit_tuning(vs, f, f_target)
    v_lock, f0, kvco, k2 = fit
    print_fig("v_lock_est", v_lock, "%.4f")
    print_fig("kvco_lock_mhzv", kvco / 1e6, "%.3f")
    print_fig("k2_mhzv2", k2 / 1e6, "%.3f")

    t_div, t_first, hops, cport = chain_deck(env, band, v_lock)
    for k, v in hops.items():
        print_fig("tdiv_%s_ps" % k, v * 1e12, "%.1f")
    print_fig("tdiv_ps", t_div * 1e12, "%.1f")
    print_fig("tfirst_ns", t_first * 1e9, "%.4f")
    print_fig("cport_pf", cport * 1e12, "%.4f")
    r3 = port_resistance(env)
    print_fig("r3_kohm", r3 / 1e3, "%.4f")
    i_up, i_dn = measure_pump(env, code, v_lock)
    r, c1, c2 = measure_node(env, code)
    # the pump's charge per unit phase error into the real node over the first ten cycles (what a
    # phase step's first ten cycles see) and in the steady state (what the loop's gain is)
    (i_eff, i_ss), (_, spe0) = measure_pump_gain(env, code, v_lock, cport, 0.5 * STEP, r3=r3,
                                                 windows=((2, 12), (40, 60)), offsets=True)
    print_fig("icp_up_ua", i_up * 1e6, "%.3f")
    print_fig("icp_dn_ua", i_dn * 1e6, "%.3f")
    print_fig("icp_eff_ua", i_eff * 1e6, "%.3f")
    print_fig("icp_ss_ua", i_ss * 1e6, "%.3f")
    print_fig("spe0_ps", spe0 * 1e12, "%.2f")
    print_fig("r_kohm", r / 1e3, "%.3f")
    print_fig("c1_pf", c1 * 1e12, "%.4f")
    print_fig("c2_rest_pf", c2 * 1e12, "%.4f")
    # the model's pump: the charge per unit phase error into the real node, not the DC current
    # (doc/notes/cp-node-swing.md)
    params = {"fref": F_REF, "n": N_DIV, "icp": i_eff, "r": r, "c1": c1, "c2": c2,
              "f0": f0, "kvco": kvco, "v0": v_lock, "k2": k2, "cin": cport, "r3": r3, "vdd": vdd,
              "tdiv": t_div, "tfirst": t_first}
    return {"band": band, "code": code, "cal": c, "vs": vs, "f": f, "fit": fit, "t_div": t_div,
            "t_first": t_first, "cport": cport, "r3": r3, "i_up": i_up, "i_dn": i_dn, "i_eff": i_eff,
            "i_ss": i_ss, "spe0": spe0,
            "r": r, "c1": c1, "c2": c2, "params": params}


def main_loop(env):
    vdd = env["vdd"]
    lp = lock_point(env)
    band, code, fit, cport, params = lp["band"], lp["code"], lp["fit"], lp["cport"], lp["params"]

    # run a
    wall = time.time()
    wa = settling_run(env, code, fit, cport, params["tdiv"], params["tfirst"], lp["r3"])
    print_fig("a_wall_s", time.time() - wall, "%.0f")
    t_a = float(wa["time"][-1])
    print_fig("a_t_end_us", t_a * 1e6, "%.3f")
    f_err_a, pe_a, t_set_a = lock_window(wa, t_a, vdd)
    va = float(wa["v(vctrl)"][-1])
    ca = float(wa["v(c1top)"][-1])
    a_ok = loopmeas.settled(f_err_a, pe_a, LOCK_PPM)
    print_fig("a_f_err_ppm", f_err_a, "%.3f")
    print_fig("a_pe_high", int(pe_a), "%d")
    if t_set_a is not None:
        print_fig("a_t_settle_us", t_set_a * 1e6, "%.4f")
    print_fig("a_vctrl_end", va, "%.5f")
    print_fig("a_c1top_end", ca, "%.5f")
    print_fig("a_settled", int(a_ok), "%d")

    # run b starts where the transistor oscillator, its slow nodes settled, runs at N f_ref, with
    # vctrl and c1top held there while the oscillator starts. First up to the divider's first
    # edge after the release, which lands within a couple of oscillator cycles of the ref edge,
    # as div2's phase falls; then again with the reference's phase moved so that the error after
    # the release is the static phase error at which the pump's steady charge is zero, so that the
    # loop starts in lock, and with the step
    wall = time.time()
    v_pts = (va - DV_START, va + DV_START)
    vb = start_point(v_pts, settled_freqs(env, band, list(v_pts), "start"), N_DIV * F_REF)
    print_fig("b_v_start", vb, "%.5f")
    t_hold = T_REL - 2 * W_HOLD
    w0 = transistor_loop(env, band, code, vb, vb, T_REL + T_REF + 3e-9, (), "run_b0",
                         t_hold=t_hold)
    e_first = loopmeas.edge_errors(rising_edges(w0["time"], w0["v(ref)"], vdd / 2),
                                   rising_edges(w0["time"], w0["v(fdiv)"], vdd / 2),
                                   T_REL + 0.5 * T_REF, T_REF)[0]
    print_fig("b_release_err_ps", e_first * 1e12, "%.2f")
    wb = transistor_loop(env, band, code, vb, vb, T_B,
                         ((T_ALIGN, lp["spe0"] - e_first), (T_SWITCH, STEP)), "run_b",
                         t_hold=t_hold)
    print_fig("b_wall_s", time.time() - wall, "%.0f")
    t = wb["time"]
    ref_b = rising_edges(t, wb["v(ref)"], vdd / 2)
    fdiv_b = rising_edges(t, wb["v(fdiv)"], vdd / 2)
    osc_b = rising_edges(t, wb["v(xlz.xpll.outp)"] - wb["v(xlz.xpll.outn)"], 0.0)
    # run b starts in lock with div_rstb held, so drst and the chain leave reset as in a real
    # release: the first fdiv edge must land within the static phase error of its ref edge
    e_first_b = loopmeas.first_edge_error(ref_b, fdiv_b, T_REL, T_REF)
    print_fig("b_first_err_ps", e_first_b * 1e12, "%.2f")
    e_b = loopmeas.edge_errors(ref_b, fdiv_b, T_REL + 0.5 * T_REF, T_REF)
    for k, e in enumerate(e_b[:N_PRE + N_AFTER]):
        print("b_err%02d_ps = %.2f" % (k + 1, e * 1e12))
    fall_b = loopmeas.step_fall(e_b, N_PRE, N_AFTER)
    print_fig("b_fall_ps", fall_b * 1e12, "%.2f")
    counts = loopmeas.cycles_per_period(osc_b, fdiv_b[fdiv_b > T_REL])

    # the model, from the same start and with the same step: its ref edges after the release and
    # its divider's first edge on run b's
    t_first_b = float(fdiv_b[fdiv_b > T_REL][0] - (T_REL + T_CLKQ))
    print_fig("b_tfirst_ns", t_first_b * 1e9, "%.4f")
    # the model's pump has no offset: its reference comes spe0 later, so that it too starts at
    # its own static phase error
    t0_model = ref_b[ref_b > T_REL + 0.5 * T_REF][0] - (K_REL + 1) * T_REF + lp["spe0"]
    m = model_step(env, dict(params, tfirst=t_first_b), va, ca, t0_model)
    e_m = loopmeas.edge_errors(m["ref_edges"], m["fdiv_edges"], T_REL + 0.5 * T_REF, T_REF)
    fall_m = loopmeas.step_fall(e_m, N_PRE, N_AFTER)
    for k, e in enumerate(e_m[:N_PRE + N_AFTER]):
        print("model_err%02d_ps = %.2f" % (k + 1, e * 1e12))
    print_fig("model_fall_ps", fall_m * 1e12, "%.2f")
    print_fig("b_count_min", int(counts.min()), "%d")
    print_fig("b_count_max", int(counts.max()), "%d")

    # power over the last five reference cycles of run b
    tr = ref_b[ref_b > T_REL]
    t1, t0 = tr[-1], tr[-6]
    total = 0.0
    for src, block in SUPPLIES:
        p = loopmeas.mean_power_mw(t, wb["i(v%s)" % src], vdd, t0, t1)
        print_fig("b_p_%s_mw" % block, p, "%.3f")
        total += p

    print_fig("locked", loopmeas.locked(a_ok, counts, N_DIV, fall_b, fall_m), "%d")
    print_fig("step_ratio", fall_b / fall_m, "%.4f")
    print_fig("power_mw", total, "%.3f")


def main_full(env):
    """make lock-full: the 2 us whole transistor loop from vctrl = c1top = 0.9 V and the release."""
    vdd = env["vdd"]
    lp = lock_point(env)
    band, code, fit, cport, params = lp["band"], lp["code"], lp["fit"], lp["cport"], lp["params"]
    wall = time.time()
    w = transistor_loop(env, band, code, cal.TAP_MID * vdd, cal.TAP_MID * vdd, T_FULL, (), "full")
    print_fig("full_wall_s", time.time() - wall, "%.0f")
    f_err, pe_high, t_set = lock_window(w, T_FULL, vdd)
    print_fig("full_f_err_ppm", f_err, "%.3f")
    print_fig("full_pe_high", int(pe_high), "%d")
    if t_set is not None:
        print_fig("full_t_settle_us", t_set * 1e6, "%.4f")
    print_fig("full_locked", int(loopmeas.settled(f_err, pe_high, LOCK_PPM)), "%d")


def env_from_folder(folder, sub="full"):
    """The corner of a finished loop run from its folder (header.spice, cells.spice); the bench
    works in its folder `sub` there."""
    folder = os.path.abspath(folder)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise BenchError("%s is missing: run `signoff sim signoff/lazor.toml loop` first" % p)
    text = open(header).read()
    vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)", text, re.M)
    temp = re.search(r"^\.temp ([-+0-9.eE]+)", text, re.M)
    if not vdd or not temp:
        raise BenchError("no .param vdd or .temp in %s" % header)
    # signoff's ngspice start-up file (ngbehavior and the like) for this run, as the bench had it
    init = os.path.normpath(os.path.join(folder, "..", "..", "..", "spice"))
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise BenchError("no .spiceinit in %s" % init)
    os.environ["SPICE_USERINIT_DIR"] = init
    os.environ.setdefault("PDK", "sky130A")
    out = os.path.join(folder, sub)
    os.makedirs(out, exist_ok=True)
    return {"corner": os.path.basename(os.path.normpath(folder)), "header": header,
            "netlist": netlist, "dir": out, "vdd": float(vdd.group(1)),
            "temp": float(temp.group(1))}


def main():
    if len(sys.argv) == 2 and sys.argv[1] == "loop":
        main_loop(corner_env())
    elif len(sys.argv) == 3 and sys.argv[1] == "full":
        main_full(env_from_folder(sys.argv[2]))
    else:
        raise SystemExit("usage: loop.py loop | loop.py full RUN_FOLDER")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # BenchError, the model's BehError, or a bug: the bench fails
        import traceback
        traceback.print_exc()
        print("loop bench: %s" % e, file=sys.stderr)
        sys.exit(1)
