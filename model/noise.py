"""LAZOR noise budget: impulse sensitivity, device noise and the loop's transfers, numpy only.

Every spectral density here is one-sided. S_phi is the phase's density in rad^2/Hz and
L(f) = S_phi(f)/2 is the single-sideband phase noise. Every source is turned into L before it is
added to another.

Oscillator (Hajimiri and Lee, with the sensitivity in rad/C instead of Gamma/q_max). A charge q
into node k at phase x of the cycle moves the phase by Gamma_k(x) q. A device whose noise current
flows from node a to node b is seen through Gamma_b(x) - Gamma_a(x); in general, through
h(x) . Gamma(x), where h holds the parts of the device's current that reach each node. With the
device's density S(x) = S_w(x) + K(x)/f,

    S_phi(f) = ( < (Gamma . h_w)^2 > + < Gamma . h_f >^2 / f ) / (2 pi f)^2

where < > is the cycle average, h_w carries the white part and h_f the flicker part (h_f h_f^T
= K(x) H H^T). The white part averages the square and the flicker part squares the average, so a
source across the tank counts through the difference of its two nodes and its dc terms cancel.

Loop. Input-referred sources (reference, pump, detector, divider) reach the output through
N^2 |G/(1+G)|^2, the oscillator's own noise through |1/(1+G)|^2, with G from model/loopmath.py.

    rj = sqrt(2 int L(f) df) / (2 pi f_out)
"""

import math

import numpy as np

K_B = 1.380649e-23
TWO_PI = 2.0 * math.pi
NODES = 3                      # outp, outn and the tail


class NoiseError(ValueError):
    """An input that the budget can't use: missing, not finite, the wrong shape or sign."""


def finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise NoiseError("%s: empty or not a finite number" % name)


# ---- sensitivities from charge kicks ----

def crossings(t, v):
    """Times where v crosses zero, rising and falling, as (times, rising) by linear
    interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise NoiseError("crossings: time and values differ in shape or are too short")
    finite("crossings", t, v)
    s = v >= 0
    idx = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return tc, ~s[idx]


def kick_phase(tc, rising, t_kick):
    """Phase (rad, 0 to 2 pi) of the cycle at t_kick: 0 at the rising crossing before it."""
    r = tc[rising]
    before = r[r <= t_kick]
    after = r[r > t_kick]
    if before.size == 0 or after.size == 0:
        raise NoiseError("kick_phase: the kick at %.4g s has no rising crossing on both sides"
                         % t_kick)
    return TWO_PI * (t_kick - before[-1]) / (after[0] - before[-1])


def kick_shift(tc, rising, t_kick, before, after, settle):
    """The phase shift (rad) that a kick at t_kick leaves. The crossings in the `before` seconds
    ahead of the kick and in the `after` seconds that follow a settling time `settle` are fitted
    with one period, a slow drift of it, an offset of the falling crossings against the rising
    ones, and a delay that steps at the kick. An earlier edge is a phase advance (> 0)."""
    tc = np.asarray(tc, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if tc.shape != rising.shape:
        raise NoiseError("kick_shift: crossings and their kinds differ in length")
    pre = (tc > t_kick - before) & (tc < t_kick)
    post = (tc > t_kick + settle) & (tc < t_kick + settle + after)
    if pre.sum() < 4 or post.sum() < 4:
        raise NoiseError("kick_shift: %d crossings before and %d after the kick at %.4g s"
                         % (pre.sum(), post.sum(), t_kick))
    keep = pre | post
    times = tc[keep]
    half = np.median(np.diff(tc[pre]))
    count = np.rint((times - times[0]) / half)
    a = np.column_stack((np.ones(times.size), count, count ** 2, rising[keep].astype(float),
                         post[keep].astype(float)))
    sol, *_ = np.linalg.lstsq(a, times, rcond=None)
    return -math.pi * sol[4] / sol[1]


def fourier_fit(x, y, harmonics):
    """Least-squares Fourier series of y(x) up to `harmonics`: [a0, a1, b1, a2, b2, ...]."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    finite("fourier_fit", x, y)
    if x.shape != y.shape or x.size < 2 * harmonics + 2:
        raise NoiseError("fourier_fit: %d samples for %d harmonics" % (x.size, harmonics))
    coef, *_ = np.linalg.lstsq(fourier_basis(x, harmonics), y, rcond=None)
    return coef


def fourier_basis(x, harmonics):
    cols = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * x), np.sin(k * x)]
    return np.column_stack(cols)


def fourier_eval(coef, x):
    harmonics = (len(coef) - 1) // 2
    return fourier_basis(np.asarray(x, dtype=float), harmonics) @ np.asarray(coef)


def linearity(shift_single, shift_double, tol=0.1):
    """Ratio of a doubled kick's shift to the single kick's; it must be 2 within tol."""
    finite("linearity", [shift_single, shift_double])
    if shift_single == 0:
        raise NoiseError("linearity: the single kick left no shift")
    ratio = shift_double / shift_single
    if abs(ratio / 2.0 - 1.0) > tol:
        raise NoiseError("a doubled kick moved the phase %.3f times the single kick's, not 2: "
                         "the kicks are not small" % ratio)
    return ratio


# ---- device noise from .noise at the cycle's bias points ----

PAIRS = ((0, 1), (0, 2), (1, 2))


def polarize(single, pairs):
    """The real matrix M_kl = Re(H_k H_l*) S of one noise source from its density at each node
    alone (single[k]) and at the sum of two nodes (pairs[(k, l)]), at one bias point."""
    single = np.asarray(single, dtype=float)
    finite("polarize", single, list(pairs.values()))
    if single.shape != (NODES,) or set(pairs) != set(PAIRS):
        raise NoiseError("polarize: %d single outputs and pairs %s" % (single.size, sorted(pairs)))
    scale = max(float(single.max()), 1e-300)
    if np.any(single < -1e-9 * scale) or min(pairs.values()) < -1e-9 * scale:
        raise NoiseError("polarize: a negative noise density")
    m = np.diag(single)
    for (k, l) in PAIRS:
        m[k, l] = m[l, k] = 0.5 * (pairs[(k, l)] - single[k] - single[l])
    return m


def white_rate(gamma, m):
    """< Gamma^T M Gamma > over the bias points: (rad/s)^2/Hz. gamma (J, 3) in rad/C, m (J, 3, 3)
    in A^2/Hz."""
    gamma, m = _shapes(gamma, m)
    q = np.einsum("jk,jkl,jl->j", gamma, m, gamma)
    if np.any(q < -1e-9 * max(np.max(np.abs(q)), 1e-300)):
        raise NoiseError("white_rate: a bias point gives a negative density (M is not positive)")
    return float(np.mean(q))


def signed_transfer(m):
    """h with h h^T = M for rank-one M (J, 3, 3), each bias point's sign taken so that the node
    that carries most of the current over the cycle reads positive."""
    m = np.asarray(m, dtype=float)
    diag = np.clip(np.einsum("jkk->jk", m), 0.0, None)
    ref = int(np.argmax(diag.mean(axis=0)))
    h = np.sqrt(diag)
    sign = np.where(m[:, ref, :] < 0, -1.0, 1.0)
    h = h * sign
    return h


def flicker_rate(gamma, m):
    """< Gamma . h >^2 over the bias points: (rad/s)^2 (divided by f, a density). m (J, 3, 3) is
    the flicker coefficient's matrix, K H H^T in A^2."""
    gamma, m = _shapes(gamma, m)
    h = signed_transfer(m)
    return float(np.mean(np.einsum("jk,jk->j", gamma, h)) ** 2)


def _shapes(gamma, m):
    gamma = np.asarray(gamma, dtype=float)
    m = np.asarray(m, dtype=float)
    finite("gamma and M", gamma, m)
    if gamma.ndim != 2 or gamma.shape[1] != NODES or m.shape != (gamma.shape[0], NODES, NODES):
        raise NoiseError("gamma %s and M %s do not match" % (gamma.shape, m.shape))
    return gamma, m


def osc_sphi(f, white, flicker):
    """S_phi (rad^2/Hz) of the free-running oscillator from its white and flicker rates."""
    f = _freqs(f)
    finite("osc_sphi", [white, flicker])
    if white < 0 or flicker < 0:
        raise NoiseError("osc_sphi: a negative rate")
    return (white + flicker / f) / (TWO_PI * f) ** 2


# ---- input-referred sources ----

def pump_sphi(f, s_white, s_flicker, d, icp):
    """Input-referred S_phi (rad^2/Hz at the reference) of the pump's output noise current: the
    white density (A^2/Hz) counts for the on fraction d of each cycle, the flicker density for d^2,
    since it is slow against T_ref and sets every pulse's charge alike."""
    f = _freqs(f)
    s_white = np.broadcast_to(np.asarray(s_white, dtype=float), f.shape)
    s_flicker = np.broadcast_to(np.asarray(s_flicker, dtype=float), f.shape)
    finite("pump_sphi", s_white, s_flicker, [d, icp])
    if not 0 < d < 1 or icp <= 0 or np.any(s_white < 0) or np.any(s_flicker < 0):
        raise NoiseError("pump_sphi: on fraction %g, I_cp %g A or a negative density" % (d, icp))
    return (d * s_white + d * d * s_flicker) * (TWO_PI / icp) ** 2


def pump_gated_sphi(f, f_noise, s_noise, t_on, f_ref, icp, images=400):
    """Input-referred S_phi of the pump's output noise current s_noise (A^2/Hz on f_noise, up
    and dn on) that reaches vctrl only in the t_on of each reference cycle: the gate samples
    every band of the noise, folded onto 0 to f_ref/2,

        S_eff(f) = d^2 sum_m S(|f + m f_ref|) sinc^2(pi (f + m f_ref) t_on),   d = t_on f_ref,

    whose limits are pump_sphi's: d S for noise white far past 1/t_on, d^2 S for noise slow
    against T_ref. Past the last frequency of f_noise the density is taken as flat."""
    f = _freqs(f)
    f_noise = _freqs(f_noise)
    s_noise = np.asarray(s_noise, dtype=float)
    finite("pump_gated_sphi", s_noise, [t_on, f_ref, icp])
    d = t_on * f_ref
    if not 0 < d < 1 or icp <= 0 or np.any(s_noise < 0) or s_noise.shape != f_noise.shape:
        raise NoiseError("pump_gated_sphi: on fraction %g, I_cp %g A or a bad density" % (d, icp))
    if np.any(np.diff(f_noise) <= 0) or f_noise[0] > f[0] or f_noise[-1] < f[-1]:
        raise NoiseError("pump_gated_sphi: the density's frequencies do not cover the grid")
    log_s = np.log(np.maximum(s_noise, 1e-300))

    def density(x):
        x = np.clip(np.abs(x), f_noise[0], None)
        return np.exp(np.interp(np.log(x), np.log(f_noise), log_s, right=log_s[-1]))

    total = np.zeros_like(f)
    for m in range(-images, images + 1):
        x = f + m * f_ref
        total += density(x) * np.sinc(x * t_on) ** 2
    # the images past the last: flat at the last density, sinc^2 at its 1/x^2 envelope
    tail = 2 * s_noise[-1] / (np.pi * t_on * f_ref) ** 2 / images
    return d * d * (total + tail) * (TWO_PI / icp) ** 2


def edge_sphi(f, sigma_t, f_ref):
    """Input-referred S_phi of white edge jitter sigma_t (s rms) sampled once a reference cycle:
    the variance (2 pi f_ref sigma_t)^2 spread over 0 to f_ref/2."""
    f = _freqs(f)
    finite("edge_sphi", [sigma_t, f_ref])
    if sigma_t < 0 or f_ref <= 0:
        raise NoiseError("edge_sphi: sigma %g s, f_ref %g Hz" % (sigma_t, f_ref))
    return np.full(f.shape, 2.0 * (TWO_PI * f_ref * sigma_t) ** 2 / f_ref)


def edge_jitter(s_v_total, slope):
    """rms edge jitter (s) of a node whose integrated noise voltage is s_v_total (V^2) and whose
    edge crosses the switching point at slope (V/s)."""
    finite("edge_jitter", [s_v_total, slope])
    if s_v_total < 0 or slope == 0:
        raise NoiseError("edge_jitter: noise %g V^2, slope %g V/s" % (s_v_total, slope))
    return math.sqrt(s_v_total) / abs(slope)


def resistor_sphi(f, s_v, kvco_hz, r, c1, c2, r3=0.0, c3=0.0):
    """Open-loop S_phi of the oscillator from the filter resistor's noise voltage s_v (V^2/Hz, in
    series with R): the divider from R's branch to the pump's node, C2 with the varactors' port
    (R3 and C3) beside it, then R3 and C3 to the varactors, then 2 pi K_vco / s. With no R3 the
    node's voltage is s_v |C1 / (C1 + C2 + s R C1 C2)|^2."""
    f = _freqs(f)
    s_v = np.broadcast_to(np.asarray(s_v, dtype=float), f.shape)
    finite("resistor_sphi", s_v, [kvco_hz, r, c1, c2, r3, c3])
    s = 1j * TWO_PI * f
    z_rest = 1.0 / (s * c2 + (s * c3 / (1.0 + s * r3 * c3) if r3 > 0 else s * c3))
    h = z_rest / (r + 1.0 / (s * c1) + z_rest)
    if r3 > 0:
        h = h / (1.0 + s * r3 * c3)
    return s_v * np.abs(h) ** 2 * (kvco_hz / f) ** 2


def port_resistor_sphi(f, s_v, kvco_hz, r, c1, c2, r3, c3):
    """Open-loop S_phi of the oscillator from the noise voltage s_v (V^2/Hz) in series with the
    tank's port resistor R3: it divides between C3 and the rest of the loop, R3 and the pump's
    node (C2 beside R + 1/(s C1))."""
    f = _freqs(f)
    s_v = np.broadcast_to(np.asarray(s_v, dtype=float), f.shape)
    finite("port_resistor_sphi", s_v, [kvco_hz, r, c1, c2, r3, c3])
    if r3 <= 0 or c3 <= 0:
        raise NoiseError("port_resistor_sphi needs R3 > 0 and C3 > 0")
    s = 1j * TWO_PI * f
    z_pump = 1.0 / (s * c2 + s * c1 / (1.0 + s * r * c1))
    h = (1.0 / (s * c3)) / (r3 + 1.0 / (s * c3) + z_pump)
    return s_v * np.abs(h) ** 2 * (kvco_hz / f) ** 2


def reference_l(f, l_10k_dbc=-140.0, floor_dbc=-160.0):
    """The reference's assumed L(f): a crystal oscillator at l_10k_dbc at 10 kHz, falling 20 dB a
    decade, over a floor."""
    f = _freqs(f)
    return 10 ** (l_10k_dbc / 10) * (1e4 / f) ** 2 + 10 ** (floor_dbc / 10)


def _freqs(f):
    f = np.asarray(f, dtype=float)
    finite("frequencies", f)
    if np.any(f <= 0):
        raise NoiseError("frequencies must be positive")
    return f


# ---- the loop ----

def transfers(g):
    """|G/(1+G)|^2 and |1/(1+G)|^2 of the open loop G (complex array)."""
    g = np.asarray(g, dtype=complex)
    finite("transfers", g.real, g.imag)
    return np.abs(g / (1 + g)) ** 2, np.abs(1 / (1 + g)) ** 2


def output_l(l_input, l_vco, n, g):
    """L at the output from input-referred L (reference phase) and the oscillator's own L."""
    low, high = transfers(g)
    if n <= 0:
        raise NoiseError("N must be positive")
    return n * n * low * np.asarray(l_input, dtype=float), high * np.asarray(l_vco, dtype=float)


def integrate(f, l, f_lo=1e4, f_hi=50e6):
    """int L df from f_lo to f_hi (rad^2 / 2)."""
    f = _freqs(f)
    l = np.asarray(l, dtype=float)
    finite("integrate", l)
    if f.shape != l.shape or np.any(np.diff(f) <= 0):
        raise NoiseError("integrate: frequencies must rise and match L")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError("integrate: the grid %.3g-%.3g Hz does not cover %.3g-%.3g Hz"
                         % (f[0], f[-1], f_lo, f_hi))
    if np.any(l < 0):
        raise NoiseError("integrate: a negative L")
    keep = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    f, l = f[keep], l[keep]
    if np.any(l[1:] * l[:-1] == 0):
        raise NoiseError("integrate: L is zero on the grid; a piecewise power law can't be taken")

    # each interval as a power law between its end points, exact for a flat L and for f^-n
    slope = np.log(l[1:] / l[:-1]) / np.log(f[1:] / f[:-1])
    ratio = f[1:] / f[:-1]
    a = slope + 1
    near = np.abs(a) < 1e-9
    part = np.where(near, l[:-1] * f[:-1] * np.log(ratio),
                    l[:-1] * f[:-1] * (ratio ** np.where(near, 1, a) - 1) / np.where(near, 1, a))
    return float(np.sum(part))


def rj_ps(f, l, f_out, f_lo=1e4, f_hi=50e6):
    """Integrated random jitter (ps rms) of L over f_lo to f_hi at the carrier f_out."""
    finite("rj_ps", [f_out])
    if f_out <= 0:
        raise NoiseError("f_out must be positive")
    return math.sqrt(2.0 * integrate(f, l, f_lo, f_hi)) / (TWO_PI * f_out) * 1e12


def grid(f_lo=1e4, f_hi=50e6, per_decade=50):
    decades = math.log10(f_hi / f_lo)
    return np.geomspace(f_lo, f_hi, int(round(decades * per_decade)) + 1)


def worst(figures):
    """(name, value) of the largest figure in {name: value}."""
    if not figures:
        raise NoiseError("worst: no figures")
    finite("worst", list(figures.values()))
    name = max(figures, key=lambda k: figures[k])
    return name, figures[name]


def dbc(l):
    return 10.0 * np.log10(np.asarray(l, dtype=float))
