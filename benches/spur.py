#!/usr/bin/env python3
"""LAZOR spur bench: the reference spur from the locked vctrl ripple and this corner's K_vco."""
import contextlib
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spice import BenchError, finite, corner_env, read_raw, run  # noqa: E402

import loop  # noqa: E402  (benches/loop.py)

HARMONICS = (1, 2, 3)
SAMPLES = 1000                # bins a reference cycle for the Fourier sums
T_REL = loop.T0 + 0.5 * loop.T_REF + loop.T_CLKQ    # detector released on a falling ref edge
SETTLE = 4                    # reference cycles after the release before the measured ones
CYCLES = 4                    # measured reference cycles, two halves for the drift
T_START = loop.T0 + (1 + SETTLE) * loop.T_REF - 2e-9    # 2 ns before a ref edge
T_STOP = T_START + CYCLES * loop.T_REF + 1e-9
T_STEP_MAX = 10e-12           # largest time step of a measured trial
SPE_FIRST = (20e-12, 40e-12)  # the first two trials' offsets of fdiv behind ref
SPE_REACH = 1e-12             # the zero lies this close to the nearer of the last two trials
TRIALS = 4


# ---- measurement ----

def ripple_phasors(t, v, t0, period, cycles, harmonics=HARMONICS, samples=SAMPLES):
    """Complex amplitude (V, peak) of v at each harmonic k/period over `cycles` whole periods from
    t0, phase from t0, and the drift (V/s) taken out first. Returns (phasors, drift)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("ripple_phasors: time and values differ in shape or are empty")
    finite("ripple_phasors", t, v, [t0, period])
    if np.any(np.diff(t) <= 0):
        raise BenchError("ripple_phasors: time does not increase")
    if not period > 0 or int(cycles) != cycles or cycles < 2:
        raise BenchError("ripple_phasors: a positive period and at least two whole cycles needed")
    if any(int(k) != k or k < 1 or 2 * k >= samples for k in harmonics) or not harmonics:
        raise BenchError("ripple_phasors: harmonics must be whole numbers from 1 to samples/2")
    span = cycles * period
    if t0 < t[0] or t0 + span > t[-1]:
        raise BenchError("ripple_phasors: %.4g-%.4g s lies outside the run %.4g-%.4g s"
                         % (t0, t0 + span, t[0], t[-1]))

    # bin means from the running integral, so that a pulse narrower than a bin keeps its area
    q = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    width = period / samples
    edges = t0 + np.arange(cycles * samples + 1) * width
    bins = np.diff(np.interp(edges, t, q)) / width
    x = np.arange(cycles * samples) * width + 0.5 * width

    # drift: the straight line through the cycle means
    means = bins.reshape(cycles, samples).mean(axis=1)
    drift = np.polyfit((np.arange(cycles) + 0.5) * period, means, 1)[0]
    bins = bins - drift * x

    # A Hann window over whole cycles leaves each harmonic exact and rejects what is not one,
    # such as the rest of a transient or an oscillator's own ripple on the node.
    w = 0.5 - 0.5 * np.cos(2 * np.pi * x / span)
    phasors = []
    for k in harmonics:
        c = np.sum(w * bins * np.exp(-2j * np.pi * k * x / period)) / np.sum(w)
        phasors.append(2 * c / np.sinc(k / samples))
    return np.array(phasors), float(drift)


def spur_dbc(kvco, amplitude, k, f_ref):
    """Sideband at k f_ref (dBc) of a ripple of `amplitude` V on vctrl, by narrow-band FM: the peak
    deviation |K_vco| V over the modulating frequency, halved."""
    finite("spur_dbc", [kvco, amplitude, k, f_ref])
    if kvco == 0 or not amplitude > 0 or not f_ref > 0 or int(k) != k or k < 1:
        raise BenchError("spur_dbc: K_vco %g Hz/V, ripple %g V, k %g, f_ref %g Hz give no figure"
                         % (kvco, amplitude, k, f_ref))
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * k * f_ref)))


def worst_spur(spurs):
    """(k, dBc) of the highest spur in {k: dBc}."""
    if not spurs:
        raise BenchError("worst_spur: no spurs")
    finite("worst_spur", list(spurs.values()))
    k = max(spurs, key=lambda key: spurs[key])
    return k, spurs[k]


TRIAL_LINE = re.compile(r"^\s*search\s+spe\s*=\s*(\S+)\s+slope\s*=\s*(\S+)\s*$", re.M)


def search_trials(out):
    """(spe, slope) of every measured trial that the deck printed, in order."""
    trials = []
    for m in TRIAL_LINE.finditer(out):
        try:
            trials.append((float(m.group(1)), float(m.group(2))))
        except ValueError:
            raise BenchError("search line unreadable: %r" % m.group(0)) from None
    if trials:
        finite("search_trials", np.array(trials))
    return trials


def zero_charge(trials, reach=SPE_REACH):
    """The offset where the secant through the last two trials gives no drift, and its place
    between them (0 at the first, 1 at the second). There the pump's net charge a cycle is zero.
    It must lie within `reach` of the nearer of the two offsets."""
    if len(trials) < 2:
        raise BenchError("the zero-charge search gave %d trials, two at least needed" % len(trials))
    (x0, s0), (x1, s1) = trials[-2:]
    if s1 == s0 or x1 == x0:
        raise BenchError("the drift did not change between the last two offsets (%.4g, %.4g s)"
                         % (x0, x1))
    x = x1 - s1 * (x1 - x0) / (s1 - s0)
    if min(abs(x - x0), abs(x - x1)) > reach:
        raise BenchError("the zero-charge offset %.3f ps lies more than %.3g ps from both trials "
                         "(%.3f, %.3f ps)" % (x * 1e12, reach * 1e12, x0 * 1e12, x1 * 1e12))
    return x, (x - x0) / (x1 - x0)


def between(a, b, w):
    """a + w (b - a): the phasors of two trials taken to the zero-charge offset between them."""
    return np.asarray(a) + w * (np.asarray(b) - np.asarray(a))


# ---- decks ----

def ripple_deck(env, code, vlock, cport, r3=0.0):
    """Transistor bias, detector and pump (detpump, as in the pll), filter and taps at the trimmed
    code, with the oscillator's measured port capacitance on vctrl behind the tank's port
    resistor r3 (node vvar), from vctrl = c1top = vlock.
    ref, fdiv and pfd_rst come through refbuf, fdiv `spe` behind ref. Trials at SPE_FIRST, and
    then at the secant's zero while it lies more than SPE_REACH from both of the last two, read
    the drift of the mean vctrl between the two halves of the measured cycles; each trial writes its
    waveform."""
    vdd = env["vdd"]
    half = CYCLES // 2
    t_mid = T_START + half * loop.T_REF
    t_end = T_START + CYCLES * loop.T_REF
    fdiv = "{vdd/2}*(1 + tanh(44*sin(2*pi*%g*(time - %.6e - spe))))" % (loop.F_REF, loop.T0)
    return loop.head(env, "spur bench: detector, pump and filter in lock at icp %d" % code) + (
        "Vdd vdd 0 {vdd}\nVpd pd 0 0\n" + loop.bits(code, 6, "icp", vdd) +
        ".param spe=%g\n" % SPE_FIRST[0] + loop.reference("ref") +
        "Bfbs fbs 0 v = %s\nxfb vdd 0 fbs fdiv refbuf\n" % fdiv +
        "* the pump enabled from the start, the detector released on a falling ref edge\n"
        "Vcpen cp_en 0 {vdd}\nBprst prsts 0 v = %s\nxrst vdd 0 prsts pfd_rst refbuf\n"
        % loop.smooth_step(T_REL, False) +
        "xbias vdd 0 pd iref ibv ibb ibd bias\nVbv ibv 0 1.0\nVbb ibb 0 1.0\n"
        "xdp vdd 0 ref fdiv pfd_rst cp_en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe detpump\n"
        "Vte tap_en 0 0\nVt1 tap1 0 0\nVt0 tap0 0 0\n"
        "xtap vdd 0 tap_en tap1 tap0 ibd vctrl c1top vlo vhi vtap\n"
        "* ctrl's inputs\nCpe pe 0 10f\nCvlo vlo 0 10f\nCvhi vhi 0 10f\n"
        "* the oscillator's port as its measured capacitance. With the oscillator itself here,\n"
        "* its start-up kick moved the pump's charge a cycle for 250-300 ns, longer than a\n"
        "* trial can run (doc/notes/spur-oscillator-on-vctrl.md); behind the tank's port resistor\n" +
        ("R3 vctrl vvar %.6g\nCport vvar 0 %.6g\n" % (r3, cport) if r3 > 0 else
         "V3 vctrl vvar 0\nCport vvar 0 %.6g\n" % cport) +
        ".ic v(vctrl)=%.6g v(c1top)=%.6g\n.option klu\n" % (vlock, vlock) +
        ".control\nset num_threads=1\nset filetype=binary\n"
        "let x = vector(%d)\nlet s = vector(%d)\n" % (TRIALS + 1, TRIALS + 1) +
        "let x[0] = %g\nlet x[1] = %g\nlet k = 0\nlet done = 0\n" % SPE_FIRST +
        "while done = 0\n"
        "  let xk = x[k]\n  alterparam spe = $&xk\n  reset\n"
        "  tran 2p %g 0 %g\n" % (T_STOP, T_STEP_MAX) +
        "  meas tran va avg v(vctrl) from=%g to=%g\n" % (T_START, t_mid) +
        "  meas tran vb avg v(vctrl) from=%g to=%g\n" % (t_mid, t_end) +
        "  let s[k] = (vb - va)/%d\n  let sk = s[k]\n" % half +
        "  echo \"search spe = $&xk slope = $&sk\"\n"
        + "".join("  if k = %d\n    write ripple%d.raw v(vvar)\n  end\n" % (k, k)
                  for k in range(TRIALS)) +
        "  if k >= 1\n"
        "    let x[k+1] = x[k] - s[k]*(x[k] - x[k-1])/(s[k] - s[k-1])\n"
        "    let da = abs(x[k+1] - x[k])\n    let db = abs(x[k+1] - x[k-1])\n"
        "    let near = (da lt db)*da + (da ge db)*db\n"
        "    if near <= %g\n      let done = 1\n    end\n" % SPE_REACH +
        "  end\n"
        "  let k = k + 1\n"
        "  if k >= %d\n    let done = 1\n  end\n" % TRIALS +
        "end\n.endc\n.end\n")


# ---- the bench ----

print_fig = loop.print_fig


def main():
    env = corner_env()
    wall = time.time()

    # the loop bench's lock point, its decks run here
    with contextlib.redirect_stdout(sys.stderr):
        lp = loop.lock_point(env)
    c, band, code = lp["cal"], lp["band"], lp["code"]
    print_fig("band", band, "%d")
    print_fig("code", code, "%d")
    print_fig("cal_found", int(c["found"]), "%d")
    print_fig("cal_code_in_range", int(c["in_range"]), "%d")
    vlock, f0, kvco, k2 = lp["fit"]
    finite("the tuning fit", [vlock, kvco])
    print_fig("vlock_v", vlock, "%.4f")
    print_fig("kvco_mhz_v", kvco / 1e6, "%.3f")
    cport = lp["cport"]
    if not cport > 0:
        raise BenchError("the oscillator's port capacitance is not positive: %g F" % cport)
    print_fig("cport_pf", cport * 1e12, "%.4f")
    print_fig("prep_wall_s", time.time() - wall, "%.0f")
    print_fig("r3_kohm", lp["r3"] / 1e3, "%.4f")
    spur(env, code, vlock, cport, kvco, lp["r3"])


def spur(env, code, vlock, cport, kvco, r3=0.0):
    """The ripple at zero net charge and the worst spur from it."""
    wall = time.time()
    out = run(ripple_deck(env, code, vlock, cport, r3), "ripple", env["dir"])
    trials = search_trials(out)
    for k, (x, s) in enumerate(trials):
        print("trial%d_spe_ps = %.4f" % (k, x * 1e12))
        print("trial%d_drift_uv = %.3f" % (k, s * 1e6))
    spe, weight = zero_charge(trials)
    print_fig("spe_ps", spe * 1e12, "%.3f")
    print_fig("ripple_wall_s", time.time() - wall, "%.0f")

    # The last two trials' phasors taken to the zero. Away from zero charge the ripple grows
    # fast (2.7 times at 5 ps at tt) but stays nearly linear in the offset.
    measured = []
    for k in (len(trials) - 2, len(trials) - 1):
        r = read_raw(os.path.join(env["dir"], "ripple%d.raw" % k))
        measured.append(ripple_phasors(r["time"], r["v(vvar)"], T_START, loop.T_REF, CYCLES))
    amps = np.abs(between(measured[0][0], measured[1][0], weight))
    drift = between(measured[0][1], measured[1][1], weight)
    print_fig("drift_uv", drift * loop.T_REF * 1e6, "%.3f")
    spurs = {}
    for k, a in zip(HARMONICS, amps):
        spurs[k] = spur_dbc(kvco, a, k, loop.F_REF)
        print_fig("v%d_uv" % k, a * 1e6, "%.3f")
        print_fig("spur%d_dbc" % k, spurs[k], "%.2f")
    k, worst = worst_spur(spurs)
    print_fig("spur_k", k, "%d")
    print_fig("spur_dbc", worst, "%.2f")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # BenchError, a failed measurement or a bug: the bench fails
        import traceback
        traceback.print_exc()
        print("spur bench: %s" % e, file=sys.stderr)
        sys.exit(1)
