import importlib.util
import math
import os

import numpy as np
import pytest

import loopmath  # model/loopmath.py
import noise  # model/noise.py
from noise import NoiseError
from spice import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("noise_bench",
                                               os.path.join(ROOT, "benches", "noise.py"))
noise_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_bench)

KT = noise.K_B * 300.0
TWO_PI = 2 * math.pi


# ---- an ideal differential LC tank ----
# Each node has cn to ground, so the differential capacitance is cn/2. A charge q into outp moves
# v_d = outp - outn by q/cn, and at phase x of v_d = A cos(x) the phase moves by -sin(x) q/(cn A).

def tank_gamma(x, cn, amp):
    g = -np.sin(x) / (cn * amp)
    return np.column_stack((g, -g, np.zeros_like(x)))


def across(density, a, b):
    """M of a noise current from node a to node b at every bias point."""
    h = np.zeros(3)
    h[b], h[a] = 1.0, -1.0
    return density * np.outer(h, h)


def test_resistor_across_tank_matches_leeson():
    cn, amp, r, f0 = 4.4e-12, 1.0, 330.0, 2.4e9
    x = 2 * np.pi * np.arange(32) / 32
    m = np.repeat(across(4 * KT / r, 0, 1)[None], x.size, axis=0)
    white = noise.white_rate(tank_gamma(x, cn, amp), m)
    f = np.array([1e5, 1e6, 1e7])
    ours = noise.osc_sphi(f, white, 0.0) / 2

    # Leeson, phase part: (2 kT / P_s) (f0 / (2 Q f))^2, P_s = A^2 / 2R, Q = w0 R C_d
    q = TWO_PI * f0 * r * cn / 2
    leeson = 2 * KT / (amp ** 2 / (2 * r)) * (f0 / (2 * q * f)) ** 2
    assert ours == pytest.approx(leeson, rel=1e-9)

    # a per-node sum (no cross term) reads 3 dB low
    diag = np.repeat(np.diag(np.diag(m[0]))[None], x.size, axis=0)
    assert noise.white_rate(tank_gamma(x, cn, amp), diag) == pytest.approx(white / 2, rel=1e-9)


def test_flicker_across_tank_cancels_dc_terms():
    cn, amp = 4.4e-12, 1.0
    x = 2 * np.pi * np.arange(16) / 16
    gamma = tank_gamma(x, cn, amp) + 3e10           # the same dc term on both nodes
    m = np.repeat(across(1e-12, 0, 1)[None], x.size, axis=0)
    assert noise.flicker_rate(gamma, m) == pytest.approx(0.0, abs=1e-12 * 3e10 ** 2)


def test_flicker_of_the_tail_is_its_dc_term_squared_either_sign():
    x = 2 * np.pi * np.arange(16) / 16
    g0, g2, k = -3.7e10, 1.7e11, 2e-13
    gamma = tank_gamma(x, 4.4e-12, 1.0)
    gamma[:, 2] = g0 + g2 * np.cos(2 * x)
    for a, b in ((0, 2), (2, 0)):                   # outp to the tail, or the tail to outp
        m = np.repeat(across(k, a, b)[None], x.size, axis=0)
        assert noise.flicker_rate(gamma, m) == pytest.approx(g0 ** 2 * k, rel=1e-9)


def test_polarize_recovers_correlated_sources():
    rng = np.random.default_rng(3)
    hs = rng.normal(size=(4, 3))                     # four uncorrelated generators of a device
    m = sum(np.outer(h, h) for h in hs)
    single = np.diag(m).copy()
    pairs = {(k, l): sum((h[k] + h[l]) ** 2 for h in hs) for k, l in noise.PAIRS}
    assert noise.polarize(single, pairs) == pytest.approx(m, rel=1e-12)


def test_polarize_rejects_negative_and_garbled():
    pairs = {(0, 1): 1.0, (0, 2): 1.0, (1, 2): 1.0}
    with pytest.raises(NoiseError):
        noise.polarize([1.0, -1.0, 1.0], pairs)
    with pytest.raises(NoiseError):
        noise.polarize([1.0, 1.0], pairs)
    with pytest.raises(NoiseError):
        noise.polarize([1.0, 1.0, float("nan")], pairs)
    with pytest.raises(NoiseError):
        noise.polarize([1.0, 1.0, 1.0], {(0, 1): 1.0})


# ---- sensitivities from kicks on a lossless tank ----

def kicked_tank(kicks, cn=4.4e-12, amp=1.0, f0=2.4e9, t_end=60e-9, dt=2e-12):
    """v_d of a lossless tank and the kicks (t, q) into outp, solved exactly between kicks."""
    w = TWO_PI * f0
    t = np.arange(0, t_end, dt)
    a, phi = amp, 0.0
    v = np.empty_like(t)
    edges = [0.0] + [tk for tk, _ in kicks] + [t_end]
    states = [(a, phi)]
    for tk, q in kicks:
        th = w * tk + phi
        vd, vdot = a * math.cos(th) + q / cn, -a * w * math.sin(th)
        a = math.hypot(vd, vdot / w)
        phi = math.atan2(-vdot / w, vd) - w * tk
        states.append((a, phi))
    for (a, phi), t0, t1 in zip(states, edges[:-1], edges[1:]):
        sel = (t >= t0) & (t < t1)
        v[sel] = a * np.cos(w * t[sel] + phi)
    return t, v


def test_kick_shift_gives_the_tank_sensitivity():
    cn, amp, f0, q = 4.4e-12, 1.0, 2.4e9, 20e-15
    period = 1 / f0
    kicks = [(5e-9 + (6 * i + i / 12) * period, q) for i in range(12)]
    t, v = kicked_tank(kicks, cn, amp, f0, t_end=kicks[-1][0] + 6 * period)
    tc, rising = noise.crossings(t, v)
    xs, gs = [], []
    for tk, qk in kicks:
        xs.append(noise.kick_phase(tc, rising, tk))
        gs.append(noise.kick_shift(tc, rising, tk, 3.5 * period, 3.5 * period, 1.5 * period) / qk)
    coef = noise.fourier_fit(xs, gs, 3)
    # v_d = A cos(x') with x' a quarter cycle behind the rising crossing: -sin(x') = cos(x)
    x = np.linspace(0, 2 * np.pi, 50)
    assert noise.fourier_eval(coef, x) == pytest.approx(-np.sin(x - np.pi / 2) / (cn * amp),
                                                        rel=0.02, abs=0.02 / (cn * amp))


def test_kick_shift_sign_and_drift():
    f0 = 2.4e9
    t = np.arange(0, 20e-9, 1e-12)
    drift = 1e14                                      # a slow chirp: the period drifts
    step = np.where(t > 10e-9, 0.01, 0.0)             # 10 mrad phase advance
    v = np.sin(TWO_PI * f0 * t + 0.5 * drift * t ** 2 + step)
    tc, rising = noise.crossings(t, v)
    d = noise.kick_shift(tc, rising, 10e-9, 3e-9, 3e-9, 0.2e-9)
    assert d == pytest.approx(0.01, rel=0.01)
    assert noise.kick_shift(tc, rising, 10e-9, 3e-9, 3e-9, 0.2e-9) > 0


def test_kick_shift_without_crossings_fails():
    t = np.linspace(0, 1e-9, 100)
    tc, rising = noise.crossings(t, np.sin(TWO_PI * 2.4e9 * t))
    with pytest.raises(NoiseError):
        noise.kick_shift(tc, rising, 0.5e-9, 0.4e-9, 0.4e-9, 0.05e-9)
    with pytest.raises(NoiseError):
        noise.crossings(t, np.full(t.size, float("nan")))


def test_linearity_check():
    assert noise.linearity(1e-3, 2.02e-3) == pytest.approx(2.02)
    with pytest.raises(NoiseError):
        noise.linearity(1e-3, 1.5e-3)
    with pytest.raises(NoiseError):
        noise.linearity(0.0, 1e-3)


# ---- input-referred sources through a known loop ----

ICP, KVCO, N, R, C1 = 200e-6, 50e6, 24, 24e3, 24e-12


def second_order(f):
    """|N G/(1+G)|^2 of the loop without C2 and delay: w_n^2 = I_cp K / (N C1),
    2 zeta w_n = w_n^2 R C1."""
    s = 1j * TWO_PI * f
    wn2 = ICP * KVCO / (N * C1)
    h = (wn2 * R * C1 * s + wn2) / (s * s + wn2 * R * C1 * s + wn2)
    return N ** 2 * np.abs(h) ** 2


def test_white_pump_through_loop_matches_closed_form():
    f = np.array([1e4, 3e5, 1e6, 3e6, 1e7])
    s_w, d = 4e-24, 0.034
    g = loopmath.open_loop(1j * TWO_PI * f, ICP, KVCO, N, R, C1, 1e-21, 0.0)
    l_in = noise.pump_sphi(f, s_w, 0.0, d, ICP) / 2
    ours = noise.output_l(l_in, 0.0, N, g)[0]
    closed = d * s_w * (TWO_PI / ICP) ** 2 / 2 * second_order(f)
    assert ours == pytest.approx(closed, rel=1e-6)


def test_pump_flicker_scales_as_d_squared_white_as_d():
    f = np.array([1e4, 1e6])
    flick = noise.pump_sphi(f, 0.0, 1e-22, 0.06, ICP) / noise.pump_sphi(f, 0.0, 1e-22, 0.03, ICP)
    white = noise.pump_sphi(f, 1e-24, 0.0, 0.06, ICP) / noise.pump_sphi(f, 1e-24, 0.0, 0.03, ICP)
    assert flick == pytest.approx(4.0)
    assert white == pytest.approx(2.0)


def test_pump_rejects_bad_inputs():
    with pytest.raises(NoiseError):
        noise.pump_sphi([1e4], 1e-24, 0.0, 1.2, ICP)
    with pytest.raises(NoiseError):
        noise.pump_sphi([1e4], -1e-24, 0.0, 0.03, ICP)
    with pytest.raises(NoiseError):
        noise.pump_sphi([1e4], float("nan"), 0.0, 0.03, ICP)


def test_transfers_at_their_asymptotes():
    g_low = loopmath.open_loop(1j * TWO_PI * 1e3, ICP, KVCO, N, R, C1, 1e-12, 6e-9)
    g_high = loopmath.open_loop(1j * TWO_PI * 10e9, ICP, KVCO, N, R, C1, 1e-12, 6e-9)
    low_in, low_vco = noise.output_l(1.0, 1.0, N, np.array([g_low]))
    high_in, high_vco = noise.output_l(1.0, 1.0, N, np.array([g_high]))
    assert low_in[0] == pytest.approx(N ** 2, rel=1e-3)
    assert low_vco[0] == pytest.approx(0.0, abs=1e-6)
    assert high_in[0] == pytest.approx(0.0, abs=1e-3)
    assert high_vco[0] == pytest.approx(1.0, rel=1e-3)


def test_edge_jitter_variance_comes_back():
    sigma, f_ref = 100e-15, 100e6
    f = np.geomspace(1.0, f_ref / 2, 2001)
    l = noise.edge_sphi(f, sigma, f_ref) / 2
    x, y = np.log(f), l * f
    var = 2 * np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))
    assert var == pytest.approx((TWO_PI * f_ref * sigma) ** 2, rel=1e-3)
    assert noise.edge_jitter(4e-6, 2e10) == pytest.approx(1e-13)
    with pytest.raises(NoiseError):
        noise.edge_jitter(1e-6, 0.0)


def test_resistor_transfer():
    c2 = 1e-12
    f = np.array([1.0, 1e9])
    s = noise.resistor_sphi(f, 1.0, KVCO, R, C1, c2)
    assert s[0] == pytest.approx((C1 / (C1 + c2)) ** 2 * KVCO ** 2, rel=1e-6)
    assert s[1] == pytest.approx((1 / (TWO_PI * 1e9 * R * c2)) ** 2 * (KVCO / 1e9) ** 2, rel=1e-3)


def test_reference_assumption():
    assert noise.dbc(noise.reference_l(np.array([1e4])))[0] == pytest.approx(-140.0, abs=0.05)
    assert noise.dbc(noise.reference_l(np.array([1e8])))[0] == pytest.approx(-160.0, abs=0.01)


# ---- integration ----

def test_flat_l_integral_and_jitter():
    f = noise.grid()
    l = np.full(f.size, 1e-13)
    assert noise.integrate(f, l) == pytest.approx(1e-13 * (50e6 - 1e4), rel=1e-6)
    rj = math.sqrt(2 * 1e-13 * (50e6 - 1e4)) / (TWO_PI * 2.4e9) * 1e12
    assert noise.rj_ps(f, l, 2.4e9) == pytest.approx(rj, rel=1e-6)


def test_integrate_rejects_bad_inputs():
    f = noise.grid()
    with pytest.raises(NoiseError):
        noise.integrate(f[f > 2e4], np.full((f > 2e4).sum(), 1e-13))
    l = np.full(f.size, 1e-13)
    l[5] = float("nan")
    with pytest.raises(NoiseError):
        noise.rj_ps(f, l, 2.4e9)
    with pytest.raises(NoiseError):
        noise.integrate(f[::-1], np.full(f.size, 1e-13))
    l[5] = -1e-13
    with pytest.raises(NoiseError):
        noise.integrate(f, l)


def test_worst_in_both_orders():
    assert noise.worst({"a": 0.41, "b": 0.52}) == ("b", 0.52)
    assert noise.worst({"b": 0.52, "a": 0.41}) == ("b", 0.52)
    with pytest.raises(NoiseError):
        noise.worst({})


def test_fourier_fit_recovers_a_series():
    x = np.linspace(0, 2 * np.pi, 10, endpoint=False) + 0.3
    coef = [1.0, 2.0, -0.5, 0.3, 0.7, 0.0, -0.2]
    got = noise.fourier_fit(x, noise.fourier_eval(coef, x), 3)
    assert got == pytest.approx(coef, abs=1e-12)
    with pytest.raises(NoiseError):
        noise.fourier_fit(x[:5], x[:5], 3)


# ---- the bench's reading of ngspice's noise vectors ----

def test_device_noise_squares_and_groups():
    r = {"frequency": np.array([1e3, 2.4e9]),
         "onoise_spectrum": np.array([1.0, 1.0]),
         "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([3e-10, 2e-11]),
         "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([2e-10, 1e-13]),
         "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([1e-11, 1e-11]),
         "onoise_r.xvco.xcoil.r1": np.array([5e-12, 5e-12]),
         "onoise_r.xvco.xcoil.r1_thermal": np.array([5e-12, 5e-12]),
         "onoise_r.xvco.xcoil.r1_1overf": np.array([0.0, 0.0])}
    d = noise_bench.device_noise(r)
    assert set(d) == {"m.xvco.xcore.xm1", "r.xvco.xcoil.r1"}
    total, flick = d["m.xvco.xcore.xm1"]
    assert total == pytest.approx([9e-20, 4e-22])
    assert flick == pytest.approx([4e-20, 1e-26])
    assert noise_bench.block_of("m.xvco.xcore.xm1") == "vco_core"


def test_device_noise_rejects_garbled():
    with pytest.raises(BenchError):
        noise_bench.device_noise({"onoise.m.xvco.xcore.xm1": np.array([1e-9])})
    with pytest.raises(BenchError):
        noise_bench.device_noise({"onoise.m.xa.msky130_fd_pr__nfet_01v8.id": np.array([1e-9])})
    with pytest.raises(BenchError):
        noise_bench.device_noise({"frequency": np.array([1e3])})
    with pytest.raises(BenchError):
        noise_bench.device_noise({"onoise_r.xr1": np.array([float("nan")])})


def test_tuning_helpers():
    v = np.array([0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])
    f = 2.4e9 - 50e6 * (v - 0.9) - 20e6 * (v - 0.9) ** 2
    coef, span = noise_bench.tuning_fit(v, f)
    assert noise_bench.tuning_v(coef, span, 2.41e9) == pytest.approx(
        0.9 + (-50 + math.sqrt(1700)) / 40, abs=1e-6)
    assert noise_bench.tuning_k(coef, 1.0) == pytest.approx(-54e6, rel=1e-6)
    with pytest.raises(BenchError):
        noise_bench.tuning_v(coef, span, 2.6e9)
    with pytest.raises(BenchError):
        noise_bench.tuning_fit(v, f[::-1])
    assert noise_bench.band_step({12: 2.42e9, 13: 2.40e9, 14: 2.38e9}, 13) == pytest.approx(20e6)
    assert noise_bench.band_step({13: 2.40e9, 14: 2.38e9}, 13) == pytest.approx(20e6)
    with pytest.raises(BenchError):
        noise_bench.band_step({13: 2.40e9}, 13)


def test_gated_pump_has_the_rule_limits():
    t_on, f_ref = 340e-12, 100e6
    d = t_on * f_ref
    fn = np.geomspace(1e3, 1e12, 2000)
    f = np.array([1e4, 1e6, 2e7])
    white = noise.pump_gated_sphi(f, fn, np.full(fn.size, 1e-23), t_on, f_ref, ICP)
    assert white == pytest.approx(noise.pump_sphi(f, 1e-23, 0.0, d, ICP), rel=0.01)
    # slow noise (a 1 MHz pole): the pulses all see one current, so d^2, as flicker
    slow = 1e-21 / (1 + (fn / 1e6) ** 2)
    got = noise.pump_gated_sphi(f[:1], fn, slow, t_on, f_ref, ICP)
    assert got == pytest.approx(noise.pump_sphi(f[:1], 0.0, 1e-21, d, ICP), rel=0.01)
    with pytest.raises(NoiseError):
        noise.pump_gated_sphi(f, fn[fn > 1e5], np.full((fn > 1e5).sum(), 1e-23), t_on, f_ref, ICP)
    with pytest.raises(NoiseError):
        noise.pump_gated_sphi(f, fn, np.full(fn.size, -1e-23), t_on, f_ref, ICP)


def _network_sphi(f, which, r, c1, c2, r3, c3):
    """The varactors' voltage over a unit noise voltage in series with R or with R3, by nodal
    analysis of pump node p, C1's top t and varactor node v (a Norton source across the
    resistor), times (K_vco / f)^2."""
    out = []
    for fk in f:
        s = 1j * TWO_PI * fk
        g, g3 = 1 / r, 1 / r3
        y = np.array([[s * c2 + g + g3, -g, -g3], [-g, g + s * c1, 0], [-g3, 0, g3 + s * c3]])
        i = np.zeros(3, complex)
        if which == "r":        # v_n in series with R from p to t: Norton current g v_n from p to t
            i[0], i[1] = -g, g
        else:                   # in series with R3 from p to v
            i[0], i[2] = -g3, g3
        v = np.linalg.solve(y, i)
        out.append(abs(v[2]) ** 2 * (KVCO / fk) ** 2)
    return np.array(out)


def test_resistor_transfers_with_the_port_resistor():
    f = np.array([1e4, 1e6, 3e7, 1e9])
    r3, c3, c2 = 1.7e3, 0.9e-12, 0.4e-12
    np.testing.assert_allclose(noise.resistor_sphi(f, 1.0, KVCO, R, C1, c2, r3, c3),
                               _network_sphi(f, "r", R, C1, c2, r3, c3), rtol=1e-9)
    np.testing.assert_allclose(noise.port_resistor_sphi(f, 1.0, KVCO, R, C1, c2, r3, c3),
                               _network_sphi(f, "r3", R, C1, c2, r3, c3), rtol=1e-9)
    # without R3 the port is part of C2
    np.testing.assert_allclose(noise.resistor_sphi(f, 1.0, KVCO, R, C1, c2, 0.0, c3),
                               noise.resistor_sphi(f, 1.0, KVCO, R, C1, c2 + c3), rtol=1e-12)
    with pytest.raises(NoiseError):
        noise.port_resistor_sphi(f, 1.0, KVCO, R, C1, c2, 0.0, c3)
