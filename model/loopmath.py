"""Linear model of LAZOR's charge-pump PLL: type II, third order, numpy only.

The loop, with the pump current I_cp, the oscillator gain K_vco (Hz/V, its magnitude: the sign is
handled by crossing the detector into the pump, design review R2), the divider N and the passive
filter (R in series with C1, C2 across both):

    Z(s) = (1 + s R C1) / ( s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)) )

    G(s) = (I_cp / 2 pi) * Z(s) * (2 pi K_vco / s) / N * exp(-s tau)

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


def filter_impedance(s, r, c1, c2):
    """Z(s) of the filter seen by the pump: R + 1/(s C1) in parallel with 1/(s C2), in ohm."""
    tau_z = r * c1                      # the zero, 1/(R C1)
    tau_p = r * c1 * c2 / (c1 + c2)     # the pole, 1/(R C1 C2/(C1+C2)) ~ 1/(R C2)
    return (1.0 + s * tau_z) / (s * (c1 + c2) * (1.0 + s * tau_p))


def open_loop(s, icp, kvco_hz, n, r, c1, c2, tau=0.0):
    """G(s), dimensionless: detector (I_cp/2pi per rad), filter, oscillator (2pi K_vco/s), 1/N,
    and the sampling delay exp(-s tau)."""
    kvco = TWO_PI * abs(kvco_hz)        # rad/s per V
    return (icp / TWO_PI) * filter_impedance(s, r, c1, c2) * (kvco / s) / n * np.exp(-s * tau)


def crossover(icp, kvco_hz, n, r, c1, c2, tol=1e-12):
    """Unity-gain crossover w_c (rad/s): bisection on log w of |G(j w)| = 1.

    The delay does not change |G|, so it is not an argument here."""
    def mag(w):
        return abs(open_loop(1j * w, icp, kvco_hz, n, r, c1, c2))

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


def phase_at(w, icp, kvco_hz, n, r, c1, c2, tau=0.0, points=20000):
    """arg G(j w) in radians, unwrapped along a log sweep from w/1e4 up to w.

    Far below the zero the double integrator holds arg G at -pi, which anchors the branch."""
    ws = np.geomspace(w * 1e-4, w, points)
    ph = np.unwrap(np.angle(open_loop(1j * ws, icp, kvco_hz, n, r, c1, c2, tau)))
    ph -= TWO_PI * round((ph[0] + math.pi) / TWO_PI)   # the branch nearest -pi at the start
    return float(ph[-1])


def margin(icp, kvco_hz, n, r, c1, c2, tau=0.0):
    """(f_c in Hz, phase margin in degrees) of the open loop, exact crossover."""
    wc = crossover(icp, kvco_hz, n, r, c1, c2)
    pm = 180.0 + math.degrees(phase_at(wc, icp, kvco_hz, n, r, c1, c2, tau))
    return wc / TWO_PI, pm


def sampling_delay(fref, tdiv):
    """tau = T_ref/2 + t_div (s): the detector's sampling, read as half a reference period, plus
    the divider's delay (design review R5)."""
    return 0.5 / fref + tdiv


def icp_for_crossover(fc_hz, kvco_hz, n, r, c1, c2):
    """The pump current (A) that puts the exact crossover at fc_hz: |G| is proportional to I_cp,
    so I_cp = 1 / |G(j 2 pi f_c)| at I_cp = 1 A. The delay does not enter."""
    return 1.0 / abs(open_loop(1j * TWO_PI * fc_hz, 1.0, kvco_hz, n, r, c1, c2))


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
