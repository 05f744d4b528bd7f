#!/usr/bin/env python3
"""LAZOR noise bench: random jitter at this corner, an estimate (model/noise.py).

    python3 benches/noise.py        signoff command bench `noise` (every leaf cell)

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
printed here is an estimate: the oscillator's impulse sensitivity from charge kicks in one
transient, its devices' noise from .noise at bias points of the cycle, the pump's, the filter
resistor's, the divider's and the detector's noise from their own .noise, the reference as an
assumption, and the loop's transfers from model/loopmath.py.

Lock point: the loop bench's own (benches/loop.py lock_point, the same decks): model/cal.py's band
search and trim on this corner's transistor oscillator at 100 MHz, the band's tuning, the divider's
delay, the oscillator's vctrl port, the filter, the pump's current and its charge gain into the
real node.

Reference (assumed, not simulated): a 100 MHz crystal oscillator at -140 dBc/Hz at 10 kHz, falling
20 dB a decade to a -160 dBc/Hz floor.

Prints (name = number): rj_ps, the estimated integrated random jitter from 10 kHz to 50 MHz, the
worst over the lock points of f_ref 97.5, 100 and 102.5 MHz with the 0.9 V tap's frequency at the
target and 0.6 band step either side; rj_<point>_ps for each lock point; rj_<source>_ps for each
source alone at the worst point; and the block figures behind them.
"""
import contextlib
import importlib.util
import math
import os
import resource
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spice import ROOT, BenchError, finite, corner_env, run, read_raw, values  # noqa: E402

# benches/loop.py and benches/model.py under names of their own: model/loopmath.py is `loop`
import loop as bench  # noqa: E402  (benches/loop.py)
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "model.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

sys.path.insert(0, os.path.join(ROOT, "model"))
import cal  # noqa: E402  (model/cal.py)
import loopmath  # noqa: E402  (model/loopmath.py)
import noise  # noqa: E402  (model/noise.py)

N_DIV = bench.N_DIV
F_REFS = (97.5e6, 100e6, 102.5e6)
SEARCH_ERR = 0.6

# the kick transient
STEPS = 200                   # time steps a cycle
T_HOLD = 12e-9                # the slow nodes held at rest while the swing builds up
T_SETTLE = 13.5e-9            # the first kick
KICKS = 10                    # a node
SPACING = 10                  # cycles between kicks on outp and outn: at 5 the slot before still
                              # moved a pair's shift by 10-20 % (a ratio of 1.78 at tt)
TAIL_SPACING = 10             # and on the tail
BEFORE, SETTLE, AFTER = 3.0, 2.0, 2.5     # fit windows around a kick, cycles
TAIL_SETTLE = 7.0
Q_KICK = (40e-15, 40e-15, 40e-15)    # about 2 % of a tank node's charge swing; at 10 fC the
                                      # solver's own phase error was a third of a kick's shift
SIGMA = 4e-12                 # the kick's Gaussian width
HARMONICS = 3
LOAD_BUF = 13e-15             # clk_drv's input (8.2 fF at 2.4 GHz, tt) and its wire
NODE_NAMES = ("outp", "outn", "xvco.xcore.top")
NODE_TAGS = ("p", "n", "t")

# .noise
BIAS_POINTS = 16
# flicker is read at the jitter integral's lowest offset and extended above it as 1/f: a low-pass
# on a bias line (the tail mirror's, about 1 kHz) then shows, and is over-read above 10 kHz
F_FLICKER = 10e3
F_PUMP_TOP = 50e9             # the pump's noise is read this far past 1/t_on for its images

OUTPUTS = (("p", (0,)), ("n", (1,)), ("t", (2,)), ("pn", (0, 1)), ("pt", (0, 2)), ("nt", (1, 2)))


def print_fig(name, value, fmt="%.6g"):
    finite(name, [value])
    print(("%s = " + fmt) % (name, value))


# ---- tuning of the chosen band ----

def tuning_fit(v, f):
    """Cubic through the band's tuning points: (coefficients, v range). It must fall."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(f) >= 0):
        raise BenchError("the tuning does not fall with vctrl: %s"
                         % ", ".join("%.4f" % (x / 1e9) for x in f))
    return np.polyfit(v, f, 3), (float(v[0]), float(v[-1]))


def tuning_k(coef, v):
    return float(np.polyval(np.polyder(coef), v))


def tuning_v(coef, span, f_target):
    """vctrl where the fitted tuning gives f_target, by bisection inside the measured span."""
    lo, hi = span
    f_lo, f_hi = np.polyval(coef, lo), np.polyval(coef, hi)
    if not (f_hi <= f_target <= f_lo):
        raise BenchError("%.4f GHz lies outside the band's %.4f-%.4f GHz over %.2f-%.2f V"
                         % (f_target / 1e9, f_hi / 1e9, f_lo / 1e9, lo, hi))
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if np.polyval(coef, mid) > f_target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def band_step(f_mid, band):
    """The band step at the middle tap from the neighbours that the search counted."""
    lower, upper = f_mid.get(band - 1), f_mid.get(band + 1)
    if lower is not None and upper is not None:
        return 0.5 * (lower - upper)
    if lower is not None:
        return lower - f_mid[band]
    if upper is not None:
        return f_mid[band] - upper
    raise BenchError("the search counted neither neighbour of band %d" % band)


# ---- the oscillator: kicks ----

def osc_lines(env, band, vctrl):
    vdd = env["vdd"]
    return ("Vdd vdd 0 {vdd}\n" + bench.bits(band, 5, "b", vdd) +
            "Vpd pd 0 0\nxbias vdd 0 pd iref ibv ibb ibd bias\nVir iref 0 1.0\nVid ibd 0 1.0\n"
            "Vc vctrl 0 %.6g\n" % vctrl +
            "xvco vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pd vco\n"
            "xbuf vdd 0 outp outn ibb bp bn cml_buf\n"
            "* clk_drv's input as the buffer's load: clk_drv itself doubles the run's time\n"
            "Cbp bp 0 %g\nCbn bn 0 %g\n" % (LOAD_BUF, LOAD_BUF))


def kick_plan(f_osc):
    """(time, node index, charge, pair) of every kick: KICKS on outp and outn, interleaved, and
    a single and a doubled kick (pair 1 and 2; 0 for the rest) in adjacent slots at three phases
    a third of a cycle apart on outp; then the same on the tail, further apart, because a tail
    kick takes several cycles to die out."""
    period = 1.0 / f_osc
    plan = []
    t = T_SETTLE

    def add(k, phase, q, pair, spacing):
        nonlocal t
        plan.append((t + phase * period, k, q, pair))
        t += spacing * period

    for i in range(KICKS):
        for k in (0, 1):
            add(k, (i + k / 2.0) / KICKS, Q_KICK[k], 0, SPACING)
    for phase in (0.1, 0.43, 0.77):
        add(0, phase, Q_KICK[0], 1, SPACING)
        add(0, phase, 2 * Q_KICK[0], 2, SPACING)
    for i in range(KICKS):
        add(2, i / KICKS, Q_KICK[2], 0, TAIL_SPACING)
    for phase in (0.1, 0.43, 0.77):
        add(2, phase, Q_KICK[2], 1, TAIL_SPACING)
        add(2, phase, 2 * Q_KICK[2], 2, TAIL_SPACING)
    return plan, t + period


def kick_run(env, band, vctrl, f_osc):
    plan, t_end = kick_plan(f_osc)
    tstep = 1.0 / (f_osc * STEPS)
    width = "%.4e" % SIGMA
    sources = []
    for k, node in enumerate(NODE_NAMES):
        terms = ["%.6e*exp(-0.5*((time-%.6e)/%s)**2)" % (q / (math.sqrt(2 * math.pi) * SIGMA), t,
                                                         width)
                 for t, kk, q, _ in plan if kk == k]
        sources.append("Bk%s 0 %s i = %s\n" % (NODE_TAGS[k], node, " + ".join(terms)))
    deck = bench.head(env, "noise bench: charge kicks into the oscillator at band %d" % band) + (
        osc_lines(env, band, vctrl) + "".join(sources) +
        "* started as the loop bench starts its oscillator: a kick from the operating point and\n"
        "* the varactor gates and bank nodes held at rest, so that no slow drift meets the kicks\n" +
        bench.kick("outp", "outn") + bench.rest_hold("xvco", [(None, T_HOLD)]) +
        ".control\nset num_threads=1\nset filetype=binary\n"
        "tran %g %g 0 %g\nwrite kicks.raw v(outp) v(outn) v(xvco.xcore.top)\n.endc\n.end\n"
        % (tstep, t_end, tstep))
    run(deck, "kicks", env["dir"])
    return plan, read_raw(os.path.join(env["dir"], "kicks.raw"))


def sensitivities(plan, w):
    """Gamma (rad/C) of each node as a Fourier series, the linearity ratios, and the bias
    points' node voltages from the cycle before the first kick."""
    t = w["time"]
    vd = w["v(outp)"] - w["v(outn)"]
    tc, rising = noise.crossings(t, vd)
    period = float(np.median(np.diff(tc[rising & (tc > T_SETTLE * 0.5)])))
    x_all, g_all = {k: [] for k in range(3)}, {k: [] for k in range(3)}
    shifts = []
    for t_k, k, q, pair in plan:
        settle = TAIL_SETTLE if k == 2 else SETTLE
        d = noise.kick_shift(tc, rising, t_k, BEFORE * period, AFTER * period, settle * period)
        shifts.append((k, q, noise.kick_phase(tc, rising, t_k), d, pair))
    for k, q, x, d, pair in shifts:
        if pair < 2:
            x_all[k].append(x)
            g_all[k].append(d / q)
    coefs = [noise.fourier_fit(x_all[k], g_all[k], HARMONICS) for k in range(3)]

    # linearity: the doubled kick against the single kick of the slot before, at the same phase,
    # where the shift is largest
    ratios = []
    for k in (0, 2):
        mine = [sh for sh in shifts if sh[0] == k and sh[4]]
        single, double = max(((a[3], b[3]) for a, b in zip(mine[::2], mine[1::2])),
                             key=lambda p: abs(p[0]))
        ratios.append((NODE_TAGS[k], noise.linearity(single, double)))

    # bias points: the last whole cycle before the first kick
    r = tc[rising]
    t0 = r[r < plan[0][0]][-2]
    t1 = r[r > t0][0]
    xs = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    ts = t0 + xs / (2 * np.pi) * (t1 - t0)
    bias = np.column_stack([np.interp(ts, t, w["v(%s)" % n]) for n in NODE_NAMES])
    gamma = np.column_stack([noise.fourier_eval(c, xs) for c in coefs])
    amp = 0.5 * (vd[(t > t0) & (t < t1)].max() - vd[(t > t0) & (t < t1)].min())
    return {"coefs": coefs, "samples": (x_all, g_all), "ratios": ratios, "bias": bias,
            "gamma": gamma, "x": xs, "period": period, "amp": float(amp)}


# ---- the oscillator: .noise at the cycle's bias points ----

def device_noise(r):
    """{device: (total, flicker)} densities (V^2/Hz) over the analysis' frequencies from a noise1
    plot. MOS devices are onoise.m.PATH.MODEL with parts .id, .1overf and the like; resistors are
    onoise_r.PATH with _thermal and _1overf."""
    out = {}
    for name, v in r.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            model = next((i for i, p in enumerate(parts) if p.startswith("msky130")), None)
            if model is None:
                raise BenchError("unreadable noise vector %r" % name)
            dev = "m." + ".".join(parts[:model])
            part = ".".join(parts[model + 1:])
        elif name.startswith("onoise_r"):
            base = name[len("onoise_r"):].lstrip(".")
            part = ""
            for suffix in ("_1overf", "_thermal"):
                if base.endswith(suffix):
                    base, part = base[:-len(suffix)], suffix[1:]
            # a kit resistor is a subcircuit with a body and heads: one device each
            dev = "r." + base
        else:
            raise BenchError("unreadable noise vector %r" % name)
        # ngspice gives each part as a density in V/sqrt(Hz)
        entry = out.setdefault(dev, {})
        if part in entry:
            raise BenchError("noise vector %r appears twice" % name)
        entry[part] = np.asarray(v, dtype=float) ** 2
    devices = {}
    for dev, parts in out.items():
        if "" not in parts:
            raise BenchError("no total for noise source %s" % dev)
        flick = parts.get("1overf", np.zeros_like(parts[""]))
        finite("noise of %s" % dev, parts[""], flick)
        devices[dev] = (parts[""], flick)
    if not devices:
        raise BenchError("the noise analysis listed no device")
    return devices


def osc_noise(env, band, vctrl, bias, f_osc):
    """For every device: the white matrices at f_osc and the flicker matrices (K H H^T, A^2) at
    F_FLICKER, (J, 3, 3) each, from six outputs at each bias point."""
    holds = "".join("Vh%s h%s 0 dc 0\nVs%s h%s %s 0\nH%s o%s 0 Vs%s 1\n"
                    % (tag, tag, tag, tag, node, tag, tag, tag)
                    for tag, node in zip(NODE_TAGS, NODE_NAMES))
    sums = "".join("B%s o%s 0 v = %s\n" % (name, name, " + ".join("v(o%s)" % NODE_TAGS[k]
                                                                   for k in idx))
                   for name, idx in OUTPUTS if len(idx) == 2)
    lines = [bench.head(env, "noise bench: the oscillator's devices at %d bias points"
                        % len(bias)).replace(".option method=trap\n", ""),
             osc_lines(env, band, vctrl), holds, sums,
             "Vdum dum 0 0 ac 1\n",
             "* default solver: KLU breaks .noise\n",
             ".control\nset num_threads=1\nset filetype=binary\n"]
    for j, vals in enumerate(bias):
        lines.append("".join("alter Vh%s dc = %.6g\n" % (tag, v) for tag, v in zip(NODE_TAGS, vals)))
        for name, _ in OUTPUTS:
            lines.append("noise v(o%s) Vdum lin 2 %g %.9g 1\nsetplot noise1\nwrite nz%02d_%s.raw all\n"
                         "destroy all\n" % (name, F_FLICKER, f_osc, j, name))
    lines.append(".endc\n.end\n")
    run("".join(lines), "osc_noise", env["dir"])

    white, flicker = {}, {}
    for j in range(len(bias)):
        per = {}
        for name, idx in OUTPUTS:
            r = read_raw(os.path.join(env["dir"], "nz%02d_%s.raw" % (j, name)))
            f = r.get("frequency")
            if f is None or len(f) != 2 or abs(f[1] / f_osc - 1) > 1e-6:
                raise BenchError("the noise analysis at bias point %d gave no f_osc point" % j)
            per[name] = device_noise(r)
        names = set(per["p"])
        if any(set(per[n]) != names for n, _ in OUTPUTS):
            raise BenchError("the outputs at bias point %d list different devices" % j)
        for dev in names:
            w_single = [per[n][dev][0][1] - per[n][dev][1][1] for n in ("p", "n", "t")]
            w_pairs = {(0, 1): per["pn"][dev][0][1] - per["pn"][dev][1][1],
                       (0, 2): per["pt"][dev][0][1] - per["pt"][dev][1][1],
                       (1, 2): per["nt"][dev][0][1] - per["nt"][dev][1][1]}
            f_single = [per[n][dev][1][0] * F_FLICKER for n in ("p", "n", "t")]
            f_pairs = {(0, 1): per["pn"][dev][1][0] * F_FLICKER,
                       (0, 2): per["pt"][dev][1][0] * F_FLICKER,
                       (1, 2): per["nt"][dev][1][0] * F_FLICKER}
            try:
                white.setdefault(dev, []).append(noise.polarize(w_single, w_pairs))
                flicker.setdefault(dev, []).append(noise.polarize(f_single, f_pairs))
            except noise.NoiseError as e:
                raise BenchError("%s at bias point %d: %s" % (dev, j, e)) from None
    return ({d: np.array(m) for d, m in white.items()},
            {d: np.array(m) for d, m in flicker.items()})


def block_of(dev):
    """The leaf cell that holds a device path such as m.xvco.xcore.xm1."""
    path = dev.split(".", 1)[1]
    for prefix, block in (("xvco.xcore.", "vco_core"), ("xvco.xtank.", "tank_caps"),
                          ("xvco.xcoil.", "coil"), ("xbuf.", "cml_buf"), ("xbias.", "bias")):
        if path.startswith(prefix):
            return block
    raise BenchError("device %s is in no known block" % dev)


# ---- pump and filter resistor ----

def pump_noise(env, code, vctrl, f):
    """The pump's output noise current (A^2/Hz) with up and dn both on, into vctrl held at
    vctrl: (white, flicker) on the frequencies f, and the analysis' frequencies and total density
    up to F_PUMP_TOP."""
    vdd = env["vdd"]
    deck = bench.head(env, "noise bench: pump output noise, up and dn on").replace(
        ".option method=trap\n", "") + (
        "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\n" + bench.bits(code, 6, "icp", vdd) +
        "Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 {vdd}\nVdnb dnb 0 0\n"
        "xbias vdd 0 pd iref ibv ibb ibd bias\nVbv ibv 0 1.0\nVbb ibb 0 1.0\nVbd ibd 0 1.0\n"
        "xcp vdd 0 up upb dn dnb en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl cp\n"
        "Vhc hc 0 %.6g\nVsc hc vctrl 0\nHc oc 0 Vsc 1\nVdum dum 0 0 ac 1\n"
        ".control\nset num_threads=1\nset filetype=binary\n"
        "noise v(oc) Vdum dec 10 %g %g 1\nsetplot noise1\nwrite pump_noise.raw all\n"
        ".endc\n.end\n" % (vctrl, f[0] / 2, F_PUMP_TOP))
    run(deck, "pump_noise", env["dir"])
    path = os.path.join(env["dir"], "pump_noise.raw")
    r = read_raw(path)
    total = sum(t for t, _ in device_noise(r).values())
    return spectrum(path, f) + (r["frequency"], total)


def resistor_noise(env, vctrl, f):
    """The filter resistor's noise current (A^2/Hz) with both ends held at vctrl, on f."""
    deck = bench.head(env, "noise bench: the filter resistor").replace(
        ".option method=trap\n", "") + (
        "xlpf vctrl c1top 0 lpf\nVc1 c1top 0 %.6g\nVhr hr 0 %.6g\nVsr hr vctrl 0\n"
        "Hr or 0 Vsr 1\nVdum dum 0 0 ac 1\n"
        ".control\nset num_threads=1\nset filetype=binary\n"
        "noise v(or) Vdum dec 10 %g %g 1\nsetplot noise1\nwrite lpf_noise.raw all\n"
        ".endc\n.end\n" % (vctrl, vctrl, f[0] / 2, f[-1] * 2))
    run(deck, "lpf_noise", env["dir"])
    total, _ = spectrum(os.path.join(env["dir"], "lpf_noise.raw"), f)
    return total


def port_resistor_noise(env, vctrl, f):
    """The tank's port resistor's noise current (A^2/Hz) with both ends held at vctrl, on f: the
    device as the netlist gives it."""
    with open(env["netlist"]) as fh:
        found = bench.port_resistor(fh.read())
    if not found:
        raise BenchError("the tank has no resistor at its vctrl port")
    deck = bench.head(env, "noise bench: the tank's port resistor").replace(
        ".option method=trap\n", "") + (
        "Vhr hr 0 %.6g\nXr3 hr b 0 %s %s\nVsr b hv 0\nVhv hv 0 %.6g\n"
        "Hr or 0 Vsr 1\nVdum dum 0 0 ac 1\n"
        ".control\nset num_threads=1\nset filetype=binary\n"
        "noise v(or) Vdum dec 10 %g %g 1\nsetplot noise1\nwrite r3_noise.raw all\n"
        ".endc\n.end\n" % (vctrl, found[0], found[1], vctrl, f[0] / 2, f[-1] * 2))
    run(deck, "r3_noise", env["dir"])
    total, _ = spectrum(os.path.join(env["dir"], "r3_noise.raw"), f)
    return total


def spectrum(path, f):
    """(white, flicker) densities of a noise1 plot, summed over its devices, on f (log
    interpolation). white is the total less every flicker part."""
    r = read_raw(path)
    fa = r.get("frequency")
    if fa is None or len(fa) < 2 or fa[0] > f[0] or fa[-1] < f[-1]:
        raise BenchError("%s does not cover %.3g-%.3g Hz" % (path, f[0], f[-1]))
    devices = device_noise(r)
    total = sum(t for t, _ in devices.values())
    flick = sum(fl for _, fl in devices.values())
    white = total - flick
    if np.any(white < -1e-6 * total) or np.any(flick < 0):
        raise BenchError("%s: a negative noise density" % path)
    interp = lambda y: np.exp(np.interp(np.log(f), np.log(fa), np.log(np.maximum(y, 1e-300))))  # noqa: E731
    return interp(np.maximum(white, 0)), interp(flick)


# ---- divider and detector: edge jitter at the switching points ----

def edge_jitter(env, tag, title, circuit, t_stop, t_from, stages):
    """rms jitter (s) of each stage's rising output edge: a transient gives the output's slope at
    vdd/2 and the driving node's value there; .noise with that node held at it gives the output's
    voltage noise, integrated from 10 kHz to 100 GHz. stages: (output, driving node)."""
    vdd = env["vdd"]
    probes = " ".join("v(%s) v(%s)" % st for st in stages)
    deck = bench.head(env, title) + circuit + (
        ".control\nset num_threads=1\nset filetype=binary\n"
        "tran 2p %g 0 5p\nwrite %s.raw %s\n.endc\n.end\n" % (t_stop, tag, probes))
    run(deck, tag, env["dir"])
    w = read_raw(os.path.join(env["dir"], "%s.raw" % tag))
    t = w["time"]
    held, slopes = [], []
    for out, drive in stages:
        v = w["v(%s)" % out]
        idx = np.nonzero((v[:-1] < vdd / 2) & (v[1:] >= vdd / 2) & (t[:-1] > t_from))[0]
        if idx.size == 0:
            raise BenchError("%s: no rising edge of %s after %.3g s" % (tag, out, t_from))
        frac = (vdd / 2 - v[idx]) / (v[idx + 1] - v[idx])
        tc = t[idx] + frac * (t[idx + 1] - t[idx])
        slopes.append(float(np.median((v[idx + 1] - v[idx]) / (t[idx + 1] - t[idx]))))
        held.append(float(np.median(np.interp(tc, t, w["v(%s)" % drive]))))

    lines = [bench.head(env, title + ", .noise at the switching points").replace(
        ".option method=trap\n", ""), circuit, "Vdum dum 0 0 ac 1\n"]
    lines += ["Vhold%d %s 0 dc %.6g\n" % (k, drive, v) for k, ((_, drive), v)
              in enumerate(zip(stages, held))]
    lines.append(".control\nset num_threads=1\n")
    for k, (out, _) in enumerate(stages):
        lines.append("noise v(%s) Vdum dec 10 1e4 1e11 1\nsetplot noise2\nlet s = onoise_total\n"
                     "echo \"edge_noise_%d = $&s\"\ndestroy all\n" % (out, k))
    lines.append(".endc\n.end\n")
    out = values(run("".join(lines), tag + "_noise", env["dir"]),
                       ["edge_noise_%d" % k for k in range(len(stages))])
    sigmas = []
    for k, (name, _) in enumerate(stages):
        sigmas.append(noise.edge_jitter(out["edge_noise_%d" % k] ** 2, slopes[k]))
    return sigmas, slopes, held


def divider_jitter(env):
    """The divider's clk2 and fdiv edges from a 2.4 GHz clock through 1 kOhm, fdiv into a held
    detector."""
    vdd = env["vdd"]
    circuit = ("Vdd vdd 0 {vdd}\n" + bench.bits(bench.P_DIV, 3, "p", vdd) +
               "Bck cks 0 v = {vdd/2}*(1 + tanh(4*sin(2*pi*2.4e9*time)))\nRck cks clk 1k\n"
               "Brb rstb 0 v = %s\n" % bench.smooth_step(1e-9, True) +
               "xdiv vdd 0 clk rstb p2 p1 p0 fdiv clk2 divider\n"
               "Vrf ref 0 0\nVpr prst 0 {vdd}\nxpfd vdd 0 ref fdiv prst up upb dn dnb pe pfd\n")
    return edge_jitter(env, "div_edges", "noise bench: divider edges", circuit, 14e-9, 5e-9,
                       (("clk2", "xdiv.xd2.qo"), ("fdiv", "xdiv.xc0.mb")))


def detector_jitter(env, code, vctrl):
    """The detector's up and dn edges into the pump (detpump, vctrl held), ref and fdiv through
    refbuf, fdiv 50 ps behind."""
    vdd = env["vdd"]
    clock = "{vdd/2}*(1 + tanh(44*sin(2*pi*%g*(time - %.6e))))"
    circuit = ("Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\n" + bench.bits(code, 6, "icp", vdd) +
               "Bref refs 0 v = %s\nxrb vdd 0 refs ref refbuf\n" % (clock % (bench.F_REF, bench.T0)) +
               "Bfb fbs 0 v = %s\nxfb vdd 0 fbs fdiv refbuf\n"
               % (clock % (bench.F_REF, bench.T0 + 50e-12)) +
               "Brst rst 0 v = %s\n" % bench.smooth_step(bench.T0 + 0.5 * bench.T_REF, False) +
               "xbias vdd 0 pd iref ibv ibb ibd bias\nVbv ibv 0 1.0\nVbb ibb 0 1.0\nVbd ibd 0 1.0\n"
               "xdp vdd 0 ref fdiv rst en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump\n"
               "Vc vctrl 0 %.6g\nVc1 c1top 0 %.6g\n" % (vctrl, vctrl))
    t_stop = bench.T0 + 1.35 * bench.T_REF
    return edge_jitter(env, "pfd_edges", "noise bench: detector edges", circuit, t_stop,
                       bench.T0 + 0.9 * bench.T_REF,
                       (("xdp.up", "xdp.xpfd.xoutu.t"), ("xdp.dn", "xdp.xpfd.xoutd.t")))


# ---- the bench ----

def main():
    env = corner_env()
    vdd = env["vdd"]
    clock = time.time()

    def lap(name):
        nonlocal clock
        print_fig("wall_%s_s" % name, time.time() - clock, "%.0f")
        clock = time.time()

    # lock point: the loop bench's, its decks run here
    with contextlib.redirect_stdout(sys.stderr):
        lp = bench.lock_point(env)
    c, band, code = lp["cal"], lp["band"], lp["code"]
    print_fig("band", band, "%d")
    print_fig("code", code, "%d")
    if not c["found"] or not c["in_range"]:
        raise BenchError("calibration failed: band found %d, code in range %d"
                         % (c["found"], c["in_range"]))
    v_mid = cal.TAP_MID * vdd
    v_taps = (cal.TAP_LOW * vdd, cal.TAP_MID * vdd, cal.TAP_HIGH * vdd)
    vs, f = list(lp["vs"]), list(lp["f"])
    coef, span = tuning_fit(vs, f)
    v_lock = lp["fit"][0]
    print_fig("vlock_v", v_lock, "%.4f")
    print_fig("kvco_lock_mhz_v", tuning_k(coef, v_lock) / 1e6, "%.3f")
    step = band_step(c["f_mid"], band)
    print_fig("band_step_mhz", step / 1e6, "%.3f")
    lap("tuning")

    t_div, cport, r3, r, c1, c2 = lp["t_div"], lp["cport"], lp["r3"], lp["r"], lp["c1"], lp["c2"]
    i_up, i_dn, i_eff = lp["i_up"], lp["i_dn"], lp["i_ss"]
    # the loop's gain: the pump's steady charge per unit phase error (doc/notes/model-pump-gain.md)
    ratio = i_eff / (0.5 * (i_up + i_dn))
    t_rst = model_bench.pfd_reset(env)
    for name, value, fmt in (("tdiv_ps", t_div * 1e12, "%.1f"), ("cport_pf", cport * 1e12, "%.4f"),
                             ("r_kohm", r / 1e3, "%.3f"), ("c1_pf", c1 * 1e12, "%.4f"),
                             ("c2_rest_pf", c2 * 1e12, "%.4f"), ("r3_kohm", r3 / 1e3, "%.4f"),
                             ("icp_ss_ua", i_eff * 1e6, "%.3f"),
                             ("pump_ratio", ratio, "%.4f"), ("pfd_reset_ps", t_rst * 1e12, "%.1f")):
        print_fig(name, value, fmt)
    lap("blocks")

    # oscillator: sensitivities and device noise
    f_osc = float(np.polyval(coef, v_lock))
    plan, w = kick_run(env, band, v_lock, f_osc)
    s = sensitivities(plan, w)
    for tag, ratio_k in s["ratios"]:
        print_fig("kick_double_ratio_%s" % tag, ratio_k, "%.4f")
    for k, tag in enumerate(NODE_TAGS):
        g = noise.fourier_eval(s["coefs"][k], np.linspace(0, 2 * np.pi, 181))
        print_fig("gamma_%s_rms_rad_per_pc" % tag, np.sqrt(np.mean(g ** 2)) * 1e-12, "%.5f")
        print_fig("gamma_%s_dc_rad_per_pc" % tag, s["coefs"][k][0] * 1e-12, "%.5f")
    print_fig("osc_amp_v", s["amp"], "%.4f")
    lap("kicks")

    white_m, flicker_m = osc_noise(env, band, v_lock, s["bias"], f_osc)
    white = {d: noise.white_rate(s["gamma"], m) for d, m in white_m.items()}
    flick = {d: noise.flicker_rate(s["gamma"], m) for d, m in flicker_m.items()}
    lap("osc_noise")

    fg = noise.grid()
    blocks = {}
    for d in white:
        b = block_of(d)
        wb, fb = blocks.get(b, (0.0, 0.0))
        blocks[b] = (wb + white[d], fb + flick[d])
    l_osc_parts = {b: noise.osc_sphi(fg, wb, fb) / 2 for b, (wb, fb) in blocks.items()}
    l_osc = sum(l_osc_parts.values())
    f1m = np.argmin(np.abs(fg - 1e6))
    print_fig("osc_free_l_1mhz_dbc", noise.dbc(l_osc[f1m]), "%.2f")
    for b, l in sorted(l_osc_parts.items()):
        print_fig("osc_free_l_1mhz_%s_dbc" % b, noise.dbc(l[f1m]), "%.2f")
    top = sorted(white, key=lambda d: -(white[d] + flick[d] / 1e6))[:5]
    for k, d in enumerate(top):
        print("osc_top%d = %s" % (k + 1, d))

    # pump, filter resistor
    s_pw, s_pf, f_pump, s_pump = pump_noise(env, code, v_lock, fg)
    s_r = resistor_noise(env, v_lock, fg) * r * r
    s_r3 = port_resistor_noise(env, v_lock, fg) * r3 * r3 if r3 > 0 else None
    print_fig("pump_white_pa_rthz", math.sqrt(s_pw[f1m]) * 1e12, "%.3f")
    print_fig("pump_flicker_100khz_pa_rthz", math.sqrt(np.interp(1e5, fg, s_pf)) * 1e12, "%.3f")
    print_fig("lpf_r_nv_rthz", math.sqrt(s_r[f1m]) * 1e9, "%.3f")
    if s_r3 is not None:
        print_fig("tank_r3_nv_rthz", math.sqrt(s_r3[f1m]) * 1e9, "%.3f")
    lap("pump_lpf")

    s_div, slope_div, _ = divider_jitter(env)
    s_pfd, slope_pfd, _ = detector_jitter(env, code, v_lock)
    for name, sig, slope in (("clk2", s_div[0], slope_div[0]), ("fdiv", s_div[1], slope_div[1]),
                             ("up", s_pfd[0], slope_pfd[0]), ("dn", s_pfd[1], slope_pfd[1])):
        print_fig("edge_%s_fs" % name, sig * 1e15, "%.3f")
        print_fig("slope_%s_v_ns" % name, slope / 1e9, "%.3f")
    sigma_div = math.sqrt(sum(x * x for x in s_div))
    sigma_pfd = math.sqrt(sum(x * x for x in s_pfd))
    lap("edges")

    # the loop at every lock point, each with the trim's code on its side of the middle tap (the
    # faster point locks below it, the slower above, a target on the tap counts as above)
    f_tap = float(np.polyval(coef, v_mid))
    points = {}
    for fr in F_REFS:
        tag = ("%.1f" % (fr / 1e6)).replace(".", "p")
        side_code = cal.side_codes(lambda v: float(np.polyval(coef, v)), v_taps, fr, N_DIV)
        for side, (_, _, ok) in side_code.items():
            if not ok:
                raise BenchError("the trim at %.1f MHz gives no code in range on the %s side"
                                 % (fr / 1e6, side))
        centre = ("lock", v_lock, c["side"]) if fr == bench.F_REF else ("tap", v_mid, "high")
        for name, v, side in (centre,
                              ("faster", tuning_v(coef, span, f_tap + SEARCH_ERR * step),
                               cal.SEARCH_ERROR_SIDE["faster"]),
                              ("slower", tuning_v(coef, span, f_tap - SEARCH_ERR * step),
                               cal.SEARCH_ERROR_SIDE["slower"])):
            points["%s_%s" % (tag, name)] = (fr, side_code[side][0], v)

    codes = {}
    parts_at = {}
    rj, rj_rule = {}, {}
    for key, (fr, code_k, v) in points.items():
        if (code_k, round(v, 4)) not in codes:
            codes[(code_k, round(v, 4))] = bench.measure_pump(env, code_k, v)
        up, dn = codes[(code_k, round(v, 4))]
        icp = 0.5 * (up + dn) * ratio
        kv = tuning_k(coef, v)
        if kv >= 0:
            raise BenchError("the tuning does not fall at %.3f V" % v)
        tau = loopmath.sampling_delay(fr, t_div)
        g = loopmath.open_loop(1j * 2 * np.pi * fg, icp, kv, N_DIV, r, c1, c2, tau, r3, cport)
        fc, pm = loopmath.margin(icp, kv, N_DIV, r, c1, c2, tau, r3, cport)
        d = t_rst * fr
        l_in = {"reference": noise.reference_l(fg),
                "pump": noise.pump_gated_sphi(fg, f_pump, s_pump, t_rst, fr, icp) / 2,
                "divider": noise.edge_sphi(fg, sigma_div, fr) / 2,
                "detector": noise.edge_sphi(fg, sigma_pfd, fr) / 2}
        l_vco = {"vco_" + b: l for b, l in l_osc_parts.items()}
        l_vco["lpf_r"] = noise.resistor_sphi(fg, s_r, abs(kv), r, c1, c2, r3, cport) / 2
        if r3 > 0:
            l_vco["tank_r3"] = noise.port_resistor_sphi(fg, s_r3, abs(kv), r, c1, c2, r3,
                                                        cport) / 2
        parts = {}
        for name, l in l_in.items():
            parts[name] = noise.output_l(l, 0.0, N_DIV, g)[0]
        for name, l in l_vco.items():
            parts[name] = noise.output_l(0.0, l, N_DIV, g)[1]
        total = sum(parts.values())
        rj[key] = noise.rj_ps(fg, total, N_DIV * fr)

        # the pump by the plain rule (white times d, flicker times d^2), which takes its whole
        # white density as white past 1/t_on
        rule = noise.output_l(noise.pump_sphi(fg, s_pw, s_pf, d, icp) / 2, 0.0, N_DIV, g)[0]
        rj_rule[key] = noise.rj_ps(fg, total - parts["pump"] + rule, N_DIV * fr)
        print_fig("rj_%s_rule_ps" % key, rj_rule[key], "%.4f")
        parts_at[key] = parts
        print_fig("rj_%s_ps" % key, rj[key], "%.4f")
        print_fig("fc_%s_mhz" % key, fc / 1e6, "%.4f")
        print_fig("pm_%s_deg" % key, pm, "%.2f")
        print_fig("code_%s" % key, code_k, "%d")
        print_fig("v_%s" % key, v, "%.4f")

    print_fig("rj_pump_rule_worst_ps", noise.worst(rj_rule)[1], "%.4f")
    worst, value = noise.worst(rj)
    print("rj_worst_point = %s" % worst)
    fr = points[worst][0]
    for name, l in sorted(parts_at[worst].items()):
        print_fig("rj_%s_ps" % name, noise.rj_ps(fg, l, N_DIV * fr), "%.4f")
    np.savetxt(os.path.join(env["dir"], "phase_noise.txt"),
               np.column_stack([fg] + [parts_at[worst][n] for n in sorted(parts_at[worst])]),
               header="f_hz " + " ".join(sorted(parts_at[worst])) +
               " (L at the output, 1/Hz; lock point %s; f_out %.6g)" % (worst, N_DIV * fr))
    lap("loop")
    use = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print_fig("cpu_s", sum(u.ru_utime + u.ru_stime for u in use), "%.0f")
    print_fig("rj_ps", value, "%.4f")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # BenchError, NoiseError or a bug: the bench fails
        import traceback
        traceback.print_exc()
        print("noise bench: %s" % e, file=sys.stderr)
        sys.exit(1)
