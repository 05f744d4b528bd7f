"""Linear model of LAZOR's charge-pump PLL: type II, third order, numpy only.

The loop, with the pump current I_cp, the oscillator gain K_vco (Hz/V, its magnitude: the sign is
handled by crossing the detector into the pump, design review R2), the divider N and the passive
filter (R in series with C1, C2 across both):

    Z(s) = (1 + s R C1) / ( s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)) )

    G(s) = (I_cp / 2 pi) * Z(s) * (2 pi K_vco / s) / N * exp(-s tau)

The oscillator's varactors may sit behind a series resistor R3 with their own capacitance C3 (the
vctrl port): Z(s) is then the pump node's impedance, C2 in parallel with R + 1/(s C1) and with
R3 + 1/(s C3), times the divider 1 / (1 + s R3 C3) to the varactors. With R3 = 0, C3 simply adds
to C2.

tau is the sampling delay of the detector, T_ref/2 + t_div for LAZOR (design review R5); the 130 nm
worked example keeps its continuous form (tau = 0).

    crossover: the exact root of |G(j w)| = 1, by bisection on log w (|G| falls monotonically:
               the zero can lift it by at most one power of w against the two integrators);
    margin:    180 deg + arg G(j w_c), the phase unwrapped along w from far below the zero,
               where the double integrator holds it at -180 deg;
    I_cp:      the pump current for a given exact crossover (|G| is proportional to I_cp);
    settling:  the time after which the output frequency stays within a given error of a step,
               from the loop's state equations integrated with the delay (RK4).
"""

import math

import numpy as np

TWO_PI = 2.0 * math.pi


def filter_impedance(s, r, c1, c2, r3=0.0, c3=0.0):
    """Z(s) from the pump's current to the varactors' control voltage, in ohm: R + 1/(s C1) in
    parallel with 1/(s C2), and R3 in series with C3 beside them (see above)."""
    if r3 <= 0.0:
        c2 = c2 + c3
        tau_z = r * c1                      # the zero, 1/(R C1)
        tau_p = r * c1 * c2 / (c1 + c2)     # the pole, 1/(R C1 C2/(C1+C2)) ~ 1/(R C2)
        return (1.0 + s * tau_z) / (s * (c1 + c2) * (1.0 + s * tau_p))
    y = s * c2 + s * c1 / (1.0 + s * r * c1) + s * c3 / (1.0 + s * r3 * c3)
    return 1.0 / (y * (1.0 + s * r3 * c3))


def open_loop(s, icp, kvco_hz, n, r, c1, c2, tau=0.0, r3=0.0, c3=0.0):
    """G(s), dimensionless: detector (I_cp/2pi per rad), filter, oscillator (2pi K_vco/s), 1/N,
    and the sampling delay exp(-s tau)."""
    kvco = TWO_PI * abs(kvco_hz)        # rad/s per V
    return ((icp / TWO_PI) * filter_impedance(s, r, c1, c2, r3, c3) * (kvco / s) / n
            * np.exp(-s * tau))


def crossover(icp, kvco_hz, n, r, c1, c2, tol=1e-12, r3=0.0, c3=0.0):
    """Unity-gain crossover w_c (rad/s): bisection on log w of |G(j w)| = 1.

    The delay does not change |G|, so it is not an argument here."""
    def mag(w):
        return abs(open_loop(1j * w, icp, kvco_hz, n, r, c1, c2, 0.0, r3, c3))

    lo, hi = 1.0, 1e13                  # 0.16 Hz .. 1.6 THz brackets any loop built here
    if not (mag(lo) > 1.0 > mag(hi)):
        raise ValueError("no unity-gain crossover between 1 rad/s and 1e13 rad/s")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if mag(mid) > 1.0:
            lo = mid
        else:
            hi = mid
        if hi / lo - 1.0 < tol:
            break
    return math.sqrt(lo * hi)


def phase_at(w, icp, kvco_hz, n, r, c1, c2, tau=0.0, points=20000, r3=0.0, c3=0.0):
    """arg G(j w) in radians, unwrapped along a log sweep from w/1e4 up to w.

    Far below the zero the double integrator holds arg G at -pi, which anchors the branch."""
    ws = np.geomspace(w * 1e-4, w, points)
    ph = np.unwrap(np.angle(open_loop(1j * ws, icp, kvco_hz, n, r, c1, c2, tau, r3, c3)))
    ph -= TWO_PI * round((ph[0] + math.pi) / TWO_PI)   # the branch nearest -pi at the start
    return float(ph[-1])


def margin(icp, kvco_hz, n, r, c1, c2, tau=0.0, r3=0.0, c3=0.0):
    """(f_c in Hz, phase margin in degrees) of the open loop, exact crossover."""
    wc = crossover(icp, kvco_hz, n, r, c1, c2, r3=r3, c3=c3)
    pm = 180.0 + math.degrees(phase_at(wc, icp, kvco_hz, n, r, c1, c2, tau, r3=r3, c3=c3))
    return wc / TWO_PI, pm


def sampling_delay(fref, tdiv):
    """tau = T_ref/2 + t_div (s): the detector's sampling, read as half a reference period, plus
    the divider's delay (design review R5)."""
    return 0.5 / fref + tdiv


def icp_for_crossover(fc_hz, kvco_hz, n, r, c1, c2, r3=0.0, c3=0.0):
    """The pump current (A) that puts the exact crossover at fc_hz: |G| is proportional to I_cp,
    so I_cp = 1 / |G(j 2 pi f_c)| at I_cp = 1 A. The delay does not enter."""
    return 1.0 / abs(open_loop(1j * TWO_PI * fc_hz, 1.0, kvco_hz, n, r, c1, c2, 0.0, r3, c3))


def expm(a):
    """exp(a) of a small square matrix: Taylor series after scaling by a power of 2, then
    squaring."""
    a = np.asarray(a, dtype=float)
    norm = np.max(np.sum(np.abs(a), axis=1))
    k = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    x = a / 2.0 ** k
    out, term = np.eye(len(a)), np.eye(len(a))
    for j in range(1, 18):
        term = term @ x / j
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def phase_step_error(t, icp, kvco_hz, n, r, c1, c2, tau=0.0, r3=0.0, c3=0.0, dt=None):
    """The detector's phase error after a unit step of the reference's phase at t = 0 (1 just
    after it, 0 once the loop has pulled in), at the times t (s), for the loop above. icp and tau
    may be arrays of one length, one loop each: returns an array of shape (len(icp), len(t)).

    The filter and the oscillator's phase are integrated exactly over each time step dt with the
    pump's current held, and the current reads the error tau earlier:

        i(t)        = I_cp / 2 pi * e(t - tau),      e = 1 - theta_out / N
        C2 dv/dt    = i - (v - v1) / R - (v - v3) / R3
        C1 dv1/dt   = (v - v1) / R
        C3 dv3/dt   = (v - v3) / R3                  (v3 = v when R3 = 0, C3 then in C2)
        d(theta_out / N)/dt = 2 pi K_vco v3 / N
    """
    t = np.asarray(t, dtype=float)
    icp = np.atleast_1d(np.asarray(icp, dtype=float))
    tau = np.broadcast_to(np.atleast_1d(np.asarray(tau, dtype=float)), icp.shape)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)) or t.min() < 0:
        raise ValueError("phase_step_error: times must be finite and not negative")
    if not (np.all(icp > 0) and np.all(tau >= 0)):
        raise ValueError("phase_step_error: I_cp > 0 and tau >= 0 are needed")
    kvco = TWO_PI * abs(kvco_hz) / n                    # rad/s per V at the detector
    if r3 > 0.0:
        a = np.array([[-1 / (r * c2) - 1 / (r3 * c2), 1 / (r * c2), 1 / (r3 * c2), 0.0],
                      [1 / (r * c1), -1 / (r * c1), 0.0, 0.0],
                      [1 / (r3 * c3), 0.0, -1 / (r3 * c3), 0.0],
                      [0.0, 0.0, kvco, 0.0]])
    else:
        c2 = c2 + c3
        a = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                      [1 / (r * c1), -1 / (r * c1), 0.0],
                      [kvco, 0.0, 0.0]])
    m = len(a)
    if dt is None:
        dt = min(50e-12, max(float(np.max(tau)), 1e-9) / 40.0)
    aug = np.zeros((m + 1, m + 1))
    aug[:m, :m] = a * dt
    aug[0, m] = dt / c2
    e_aug = expm(aug)
    phi, gam = e_aug[:m, :m], e_aug[:m, m]
    steps = int(math.ceil(t.max() / dt)) + 1
    lag = np.rint(tau / dt).astype(int)
    cols = np.arange(icp.size)
    err = np.ones((steps + 1, icp.size))
    z = np.zeros((m, icp.size))
    for k in range(steps):
        back = k - lag
        e_then = np.where(back >= 0, err[np.maximum(back, 0), cols], 0.0)
        z = phi @ z + np.outer(gam, icp / TWO_PI * e_then)
        err[k + 1] = 1.0 - z[m - 1]
    grid = np.arange(steps + 1) * dt
    return np.array([np.interp(t, grid, err[:, j]) for j in range(icp.size)])


def closed_loop(s, icp, kvco_hz, n, r, c1, c2, tau=0.0):
    """H(s) = N G / (1 + G): output phase over reference phase."""
    g = open_loop(s, icp, kvco_hz, n, r, c1, c2, tau)
    return n * g / (1.0 + g)


def step_response(icp, kvco_hz, n, r, c1, c2, tau=0.0, f_step_hz=1.0, t_stop=None, dt=None):
    """Output frequency error (Hz) after a step of f_step_hz in the target N f_ref, at t = 0.

    The loop's state equations (the filter, the oscillator's phase, the delayed detector),
    linear and continuous as the model above; the delay reads the phase error from a history
    kept at each step (linear interpolation). Returns (t, f_err) arrays, f_err = f_out - f_target.

        i_cp(t)        = I_cp / 2pi * (theta_ref(t - tau) - theta_out(t - tau) / N)
        C2 dv/dt       = i_cp - (v - v1) / R
        C1 dv1/dt      = (v - v1) / R
        dtheta_out/dt  = 2 pi K_vco v,    theta_ref = 2 pi (f_step/N) t
    """
    kvco = abs(kvco_hz)
    fc, _ = margin(icp, kvco, n, r, c1, c2, tau)
    if t_stop is None:
        t_stop = 40.0 / fc
    if dt is None:
        dt = 1.0 / (fc * 2000.0)
        if tau > 0:
            dt = min(dt, tau / 20.0)
    steps = int(math.ceil(t_stop / dt))
    f_ref_step = f_step_hz / n

    err = np.zeros(steps + 1)           # detector phase error history, rad at the reference

    def delayed_err(t, k_now, e_now):
        """Phase error at t - tau from the history (t at or after step k_now)."""
        td = t - tau
        if td <= 0.0:
            return 0.0
        x = td / dt
        k = int(math.floor(x))
        if k >= k_now:                  # inside the current step: between err[k_now] and now
            frac = (td - k_now * dt) / max(t - k_now * dt, 1e-30)
            return err[k_now] + frac * (e_now - err[k_now])
        return err[k] + (x - k) * (err[k + 1] - err[k])

    def deriv(t, k_now, x):
        v, v1, th = x
        e_now = TWO_PI * f_ref_step * t - th / n
        i = icp / TWO_PI * delayed_err(t, k_now, e_now)
        ir = (v - v1) / r
        return (i - ir) / c2, ir / c1, TWO_PI * kvco * v

    x = (0.0, 0.0, 0.0)
    t_out = np.arange(steps + 1) * dt
    f_err = np.zeros(steps + 1)
    f_err[0] = -f_step_hz
    for k in range(steps):
        t = k * dt
        k1 = deriv(t, k, x)
        k2 = deriv(t + dt / 2, k, tuple(a + dt / 2 * b for a, b in zip(x, k1)))
        k3 = deriv(t + dt / 2, k, tuple(a + dt / 2 * b for a, b in zip(x, k2)))
        k4 = deriv(t + dt, k, tuple(a + dt * b for a, b in zip(x, k3)))
        x = tuple(a + dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
                  for a, b1, b2, b3, b4 in zip(x, k1, k2, k3, k4))
        err[k + 1] = TWO_PI * f_ref_step * (t + dt) - x[2] / n
        f_err[k + 1] = kvco * x[0] - f_step_hz
    return t_out, f_err


def settling_time(icp, kvco_hz, n, r, c1, c2, tau=0.0, f_step_hz=10e6, f_tol_hz=240e3,
                  t_stop=None):
    """Time (s) after which |f_out - f_target| stays below f_tol_hz after a step f_step_hz.

    Linear: the pump never saturates and the detector never slips a cycle."""
    t, f_err = step_response(icp, kvco_hz, n, r, c1, c2, tau, f_step_hz, t_stop)
    outside = np.nonzero(np.abs(f_err) >= f_tol_hz)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise ValueError("the step has not settled within the run")
    return float(t[outside[-1] + 1])


def damping(icp, kvco_hz, n, r, c1):
    """The second-order figures of the 130 nm design (C2 left out): w_n (rad/s) and zeta."""
    wn = math.sqrt(icp * TWO_PI * abs(kvco_hz) / (TWO_PI * n * c1))
    return wn, wn / 2.0 * r * c1


if __name__ == "__main__":
    fc, pm = margin(7e-6, 310.8e6, 433, 300e3, 10.613e-12, 663e-15)
    print(f"130 nm worked example: fc = {fc / 1e3:.1f} kHz, pm = {pm:.1f} deg")
    tau = sampling_delay(100e6, 1e-9)
    fc, pm = margin(220e-6, 48e6, 24, 30e3, 13e-12, 0.53e-12, tau=tau)
    print(f"LAZOR first cut, tau = {tau * 1e9:.0f} ns: fc = {fc / 1e6:.3f} MHz, pm = {pm:.1f} deg")
    icp = icp_for_crossover(2e6, 48e6, 24, 30e3, 13e-12, 0.53e-12)
    print(f"LAZOR: I_cp for f_c = 2 MHz at 48 MHz/V: {icp * 1e6:.1f} uA")
    ts = settling_time(224e-6, 48e6, 24, 30e3, 13e-12, 0.53e-12, tau=tau, f_step_hz=10e6,
                       f_tol_hz=100e-6 * 2.4e9)
    print(f"LAZOR: linear settling of a 10 MHz step to 100 ppm: {ts * 1e6:.2f} us")
