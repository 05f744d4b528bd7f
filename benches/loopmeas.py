"""The loop bench's measurements: phase error at each reference edge and at the first divider edge
after a release, its fall after a phase step, the loop's gain and delay fitted to the error's
response to a step, oscillator cycles in each divider period, supply power, and the lock decision.
Each takes plain arrays of times or samples and raises BenchError where it can't measure."""
import os
import sys

import numpy as np

from spice import BenchError, finite

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import loopmath  # noqa: E402  (model/loopmath.py)


def edge_errors(ref_edges, fdiv_edges, t_from, period):
    """fdiv's nearest rising edge minus each ref rising edge at or after t_from (s).

    Every such ref edge must have an fdiv edge within half a period of it: a missing or doubled
    fdiv edge raises, never gives a number."""
    ref = np.asarray(ref_edges, dtype=float)
    fdiv = np.asarray(fdiv_edges, dtype=float)
    finite("edge_errors", ref, fdiv, [t_from, period])
    ref = ref[ref >= t_from]
    if ref.size == 0 or fdiv.size == 0:
        raise BenchError("no ref or fdiv edges after %.4g s" % t_from)
    out = []
    for t in ref:
        near = fdiv[np.abs(fdiv - t) < 0.5 * period]
        if near.size != 1:
            raise BenchError("%d fdiv edges within half a period of the ref edge at %.4g s"
                             % (near.size, t))
        out.append(near[0] - t)
    return np.array(out)


def first_edge_error(ref_edges, fdiv_edges, t_release, period):
    """The first fdiv rising edge after t_release minus the ref rising edge it is compared with,
    the one within half a period of it (s). An fdiv edge with no ref edge that near, or no edge
    after the release, raises."""
    ref = np.asarray(ref_edges, dtype=float)
    fdiv = np.asarray(fdiv_edges, dtype=float)
    finite("first_edge_error", ref, fdiv, [t_release, period])
    after = fdiv[fdiv > t_release]
    if after.size == 0 or ref.size == 0:
        raise BenchError("no fdiv edge after the release at %.4g s, or no ref edges" % t_release)
    first = after[0]
    near = ref[np.abs(ref - first) < 0.5 * period]
    if near.size != 1:
        raise BenchError("%d ref edges within half a period of the first fdiv edge at %.4g s"
                         % (near.size, first))
    return float(first - near[0])


def step_fall(errors, before, after=10):
    """The fall of the error over the `after` reference edges that follow a step made after
    `before` compared edges: errors[before] - errors[before + after - 1]."""
    e = np.asarray(errors, dtype=float)
    finite("step_fall", e)
    if before < 1 or after < 2:
        raise BenchError("a step needs at least one edge before it and two after")
    if e.size < before + after:
        raise BenchError("%d errors, %d needed for a step after %d" % (e.size, before + after,
                                                                       before))
    return float(e[before] - e[before + after - 1])


def step_pair_response(errors_up, errors_down, k_step, step, after=70):
    """The error's response to a phase step from two runs from one start, with steps of +step and
    -step made just before compared edge k_step: (e_up - e_down) / (2 step) at that edge and the
    `after` - 1 edges that follow, 1 at the first. What the two runs share, the start's own
    settling and the pump's offset, cancels, and so do the even orders of the detector's curve."""
    up = np.asarray(errors_up, dtype=float)
    down = np.asarray(errors_down, dtype=float)
    finite("step_pair_response", up, down, [step])
    if step <= 0:
        raise BenchError("step_pair_response: the step must be positive")
    if k_step < 1 or min(up.size, down.size) < k_step + after:
        raise BenchError("%d and %d errors for a step at edge %d and %d after it"
                         % (up.size, down.size, k_step, after))
    before = np.abs(up[:k_step] - down[:k_step])
    if np.max(before) > 0.01 * step:
        raise BenchError("the two runs part %.3g ps before their steps" % (np.max(before) * 1e12))
    return (up[k_step:k_step + after] - down[k_step:k_step + after]) / (2.0 * step)


GAINS = np.geomspace(0.4, 2.5, 81)           # the loop's gain over the model's, first pass
DELAYS = np.arange(-5e-9, 5.01e-9, 0.25e-9)  # its delay less the model's sampling delay


def fit_step(t, e, loop, gains=GAINS, delays=DELAYS):
    """The gain and delay of the linear loop `loop` (model/loopmath.py's arguments: icp, kvco_hz,
    n, r, c1, c2, tau, r3, c3) that best fit a normalised step response (t, e), by least
    squares on a grid and then on a grid ten times finer about its best point. Returns
    (gain, delay, rms): I_cp times gain and tau plus delay reproduce the response."""
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    finite("fit_step", t, e)
    if t.size < 10 or t.size != e.size:
        raise BenchError("fit_step: %d times for %d errors, at least 10 needed" % (t.size, e.size))
    lp = dict(loop)
    icp, tau = lp.pop("icp"), lp.pop("tau")

    def best(gs, ds):
        g, d = np.meshgrid(gs, ds)
        g, d = g.ravel(), d.ravel()
        keep = tau + d >= 0
        g, d = g[keep], d[keep]
        sim = loopmath.phase_step_error(t, icp * g, tau=tau + d, **lp)
        sse = np.sum((sim - e) ** 2, axis=1)
        j = int(np.argmin(sse))
        return g[j], d[j], float(np.sqrt(sse[j] / t.size))

    g, d, _ = best(gains, delays)
    ratio = gains[1] / gains[0]
    step = delays[1] - delays[0]
    g, d, rms = best(g * ratio ** np.linspace(-1, 1, 21), d + step * np.linspace(-1, 1, 21))
    edge = (g >= gains[-1] or g <= gains[0] or d >= delays[-1] or d <= delays[0])
    if edge:
        raise BenchError("fit_step: the best fit (gain %.3g, delay %.3g ns) is at the edge of the "
                         "grid" % (g, d * 1e9))
    return float(g), float(d), rms


def cycles_per_period(osc_edges, fdiv_edges):
    """Oscillator rising edges in each fdiv period [fdiv_k, fdiv_k+1)."""
    osc = np.asarray(osc_edges, dtype=float)
    fdiv = np.asarray(fdiv_edges, dtype=float)
    finite("cycles_per_period", osc, fdiv)
    if fdiv.size < 2:
        raise BenchError("fewer than two fdiv edges")
    if osc.size == 0 or osc[0] > fdiv[0] or osc[-1] < fdiv[-1]:
        raise BenchError("the oscillator's edges do not span the fdiv edges")
    return np.diff(np.searchsorted(osc, fdiv))


def mean_power_mw(t, current, vdd, t_from, t_to):
    """Mean power drawn from a supply (mW) over [t_from, t_to]: -vdd times the mean of the source's
    current (ngspice gives a source delivering power a negative current)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.size != i.size or t.size < 2:
        raise BenchError("time and current differ in length or are empty")
    finite("mean_power_mw", t, i, [vdd, t_from, t_to])
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise BenchError("power window %.4g-%.4g s outside the run %.4g-%.4g s"
                         % (t_from, t_to, t[0], t[-1]))
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    ig = np.interp(grid, t, i)
    charge = np.sum(0.5 * (ig[1:] + ig[:-1]) * np.diff(grid))
    return float(-charge / (t_to - t_from) * vdd * 1e3)


def settled(f_err_ppm, pe_high, ppm=10.0):
    """The settling run holds lock: mean frequency within ppm and pe never high in the window."""
    finite("settled", [f_err_ppm, ppm])
    return abs(f_err_ppm) <= ppm and not pe_high


def locked(run_a_settled, counts, n, fall_transistor, fall_model, share=0.5):
    """1 when the settling run held lock, every divider period of the transistor run held n
    oscillator cycles, and its error fell after the step by at least `share` of the model's fall
    (both falls in the step's own direction)."""
    counts = np.asarray(counts)
    finite("locked", counts, [fall_transistor, fall_model, share])
    if counts.size == 0:
        raise BenchError("no divider periods to count")
    if not fall_model > 0:
        raise BenchError("the model's error did not fall after the step (%.4g s)" % fall_model)
    return int(bool(run_a_settled) and bool(np.all(counts == n))
               and fall_transistor >= share * fall_model)
