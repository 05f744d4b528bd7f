import math

import numpy as np
import pytest

from spice import BenchError
from spur import between, ripple_phasors, search_trials, spur_dbc, worst_spur, zero_charge

F_REF = 100e6
T_REF = 1 / F_REF


def ripple_harmonics(*args, **kwargs):
    """Amplitudes and drift from ripple_phasors."""
    phasors, drift = ripple_phasors(*args, **kwargs)
    return np.abs(phasors), drift


def time_grid(t_end=120e-9, step=8e-12, seed=1):
    """Uneven time points, as a transient gives them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.0, int(2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def ripple(t, a1=100e-6, a3=30e-6, drift=2e5, hf=25e-3):
    """0.85 V with 100 uV at f_ref, 30 uV at 3 f_ref, a drift of 2 mV a cycle and 25 mV of an
    oscillator near 24 f_ref that is not locked to it."""
    return (0.85 + a1 * np.sin(2 * np.pi * F_REF * t + 0.4) + a3 * np.cos(2 * np.pi * 3 * F_REF * t)
            + drift * t + hf * np.sin(2 * np.pi * 24.013 * F_REF * t + 1.1))


# ripple_harmonics: amplitudes at k f_ref over whole cycles, drift removed

def test_ripple_known_sines():
    t = time_grid()
    amps, drift = ripple_harmonics(t, ripple(t), 13e-9, T_REF, 8)
    assert amps[0] == pytest.approx(100e-6, rel=0.01)
    assert amps[1] < 1e-6
    assert amps[2] == pytest.approx(30e-6, rel=0.02)
    assert drift == pytest.approx(2e5, rel=1e-3)


def test_ripple_window_start_does_not_matter():
    t = time_grid()
    a, _ = ripple_harmonics(t, ripple(t), 13e-9, T_REF, 8)
    b, _ = ripple_harmonics(t, ripple(t), 17.3e-9, T_REF, 8)
    np.testing.assert_allclose(a[[0, 2]], b[[0, 2]], rtol=0.01)


def test_ripple_narrow_pulses_keep_their_area():
    # a 10 mV pulse 50 ps wide every cycle: the Fourier series gives 2 h (w/T) sinc(k w/T)
    starts = np.arange(0, 130e-9, T_REF) + 4e-9
    corner_t = np.concatenate((starts - 1e-15, starts, starts + 50e-12, starts + 50e-12 + 1e-15))
    corner_v = np.concatenate((0 * starts, 10e-3 + 0 * starts, 10e-3 + 0 * starts, 0 * starts))
    order = np.argsort(corner_t)
    t = np.union1d(time_grid(step=20e-12), corner_t)
    v = np.interp(t, corner_t[order], corner_v[order])
    amps, _ = ripple_harmonics(t, v, 12e-9, T_REF, 10)
    for k, a in zip((1, 2, 3), amps):
        want = 2 * 10e-3 * 0.005 * abs(np.sinc(k * 0.005))
        assert a == pytest.approx(want, rel=0.01)


def test_ripple_garbled_input_fails():
    t = time_grid()
    v = ripple(t)
    with pytest.raises(BenchError):
        ripple_harmonics(t, v[:-1], 13e-9, T_REF, 8)                 # lengths differ
    with pytest.raises(BenchError):
        ripple_harmonics(t, v, 13e-9, T_REF, 12)                     # past the end of the run
    with pytest.raises(BenchError):
        ripple_harmonics(t, v, -1e-9, T_REF, 8)                      # before its start
    with pytest.raises(BenchError):
        ripple_harmonics(t, v, 13e-9, T_REF, 1)                      # one cycle
    with pytest.raises(BenchError):
        ripple_harmonics(t, v, 13e-9, 0.0, 8)
    with pytest.raises(BenchError):
        ripple_harmonics(t, v, 13e-9, T_REF, 8, harmonics=(0, 1))
    with pytest.raises(BenchError):
        ripple_harmonics(t[::-1], v, 13e-9, T_REF, 8)                # time backwards
    with pytest.raises(BenchError):
        ripple_harmonics([], [], 13e-9, T_REF, 8)


def test_ripple_nan_fails():
    t = time_grid()
    v = ripple(t)
    v[5000] = math.nan
    with pytest.raises(BenchError):
        ripple_harmonics(t, v, 13e-9, T_REF, 8)


# spur_dbc: narrow-band FM, sideband = |K_vco| V / (2 k f_ref)

def test_spur_known_dbc():
    # 100 uV at 65 MHz/V: 6.5 kHz deviation at 100 MHz, sidebands of 3.25e-5, -89.76 dBc
    assert spur_dbc(-65e6, 100e-6, 1, F_REF) == pytest.approx(-89.762, abs=0.01)
    assert spur_dbc(65e6, 100e-6, 1, F_REF) == pytest.approx(-89.762, abs=0.01)
    assert spur_dbc(-65e6, 100e-6, 2, F_REF) == pytest.approx(-95.782, abs=0.01)
    assert spur_dbc(-65e6, 200e-6, 1, F_REF) == pytest.approx(-83.741, abs=0.01)


def test_spur_from_synthetic_ripple():
    t = time_grid()
    amps, _ = ripple_harmonics(t, ripple(t), 13e-9, T_REF, 8)
    assert spur_dbc(-65e6, amps[0], 1, F_REF) == pytest.approx(-89.762, abs=0.1)
    assert spur_dbc(-65e6, amps[2], 3, F_REF) == pytest.approx(-89.762 - 20 * math.log10(10),
                                                              abs=0.2)


@pytest.mark.parametrize("kvco, amp, k, f_ref", [
    (0.0, 1e-4, 1, F_REF), (-65e6, 0.0, 1, F_REF), (-65e6, -1e-4, 1, F_REF),
    (-65e6, 1e-4, 0, F_REF), (-65e6, 1e-4, 1.5, F_REF), (-65e6, 1e-4, 1, 0.0),
    (math.nan, 1e-4, 1, F_REF), (-65e6, math.nan, 1, F_REF)])
def test_spur_garbled_fails(kvco, amp, k, f_ref):
    with pytest.raises(BenchError):
        spur_dbc(kvco, amp, k, f_ref)


# worst_spur: the highest, whichever order

def test_worst_spur_both_orders():
    assert worst_spur({1: -90.0, 2: -80.0, 3: -100.0}) == (2, -80.0)
    assert worst_spur({1: -80.0, 2: -90.0, 3: -100.0}) == (1, -80.0)
    assert worst_spur({1: -100.0, 2: -90.0, 3: -80.0}) == (3, -80.0)
    assert worst_spur({3: -80.0, 2: -90.0, 1: -100.0}) == (3, -80.0)


def test_worst_spur_garbled_fails():
    with pytest.raises(BenchError):
        worst_spur({})
    with pytest.raises(BenchError):
        worst_spur({1: -90.0, 2: math.nan})


# the zero-charge search: its printed trials, where the secant through them ends, and the
# phasors taken there

def drift_at(x, x0=32.6e-12, gain=-1.9e7):
    return gain * (x - x0)


def search_output(xs):
    return "".join("noise\nsearch spe = %.6E slope = %.6E\n" % (x, drift_at(x)) for x in xs)


def test_search_known():
    xs = [31.9e-12, 33.9e-12]
    trials = search_trials(search_output(xs))
    assert [x for x, _ in trials] == pytest.approx(xs, rel=1e-5)
    assert trials[0][1] > 0 > trials[1][1]
    x, w = zero_charge(trials)
    assert x == pytest.approx(32.6e-12, rel=1e-5)
    assert w == pytest.approx(0.35, abs=1e-4)
    x, w = zero_charge(trials[::-1])
    assert x == pytest.approx(32.6e-12, rel=1e-5)
    assert w == pytest.approx(0.65, abs=1e-4)


def test_search_uses_the_last_two():
    # a first pair far off, then two trials either side of the zero
    trials = search_trials(search_output([20e-12, 40e-12, 31.9e-12, 33.9e-12]))
    assert len(trials) == 4
    x, w = zero_charge(trials)
    assert x == pytest.approx(32.6e-12, rel=1e-5)
    assert w == pytest.approx(0.35, abs=1e-4)
    with pytest.raises(BenchError):
        zero_charge(search_trials(search_output([31.9e-12, 33.9e-12, 50e-12, 60e-12])))


def test_search_zero_outside_within_reach():
    x, w = zero_charge(search_trials(search_output([33.4e-12, 35.4e-12])))
    assert x == pytest.approx(32.6e-12, rel=1e-5)
    assert w == pytest.approx(-0.4, abs=1e-4)


def test_search_zero_out_of_reach_fails():
    with pytest.raises(BenchError):
        zero_charge(search_trials(search_output([34.0e-12, 36.0e-12])))      # 1.4 ps beyond
    with pytest.raises(BenchError):
        zero_charge(search_trials(search_output([25.0e-12, 29.0e-12])))
    with pytest.raises(BenchError):
        zero_charge(search_trials(search_output([20.0e-12, 40.0e-12])))      # 7.4 ps inside


def test_search_garbled_fails():
    with pytest.raises(BenchError):
        zero_charge(search_trials("no trials here\n"))
    with pytest.raises(BenchError):
        zero_charge(search_trials(search_output([31.9e-12])))
    with pytest.raises(BenchError):
        search_trials("search spe = 2E-11 slope = 1.2.3E-5\n")
    with pytest.raises(BenchError):
        search_trials("search spe = nan slope = 1E-5\n")
    with pytest.raises(BenchError):
        zero_charge([(20e-12, 1e-5), (40e-12, 1e-5)])          # no change between trials
    with pytest.raises(BenchError):
        zero_charge([(20e-12, 1e-5), (20e-12, -1e-5)])         # one offset twice


# ripple_phasors and between: a ripple that moves with the offset, taken to the zero

def test_phasors_known():
    t = time_grid()
    c, drift = ripple_phasors(t, ripple(t), 13e-9, T_REF, 8)
    # sin(w t + 0.4) from t0 = 13 ns: the phasor of cos, -90 degrees
    want = 100e-6 * np.exp(1j * (2 * np.pi * F_REF * 13e-9 + 0.4 - np.pi / 2))
    assert abs(c[0] - want) < 1e-6
    assert abs(c[2] - 30e-6 * np.exp(1j * 2 * np.pi * 3 * F_REF * 13e-9)) < 0.6e-6
    assert drift == pytest.approx(2e5, rel=1e-3)


def test_between_takes_the_zero():
    t = time_grid()
    a, _ = ripple_phasors(t, ripple(t, a1=80e-6, a3=10e-6), 13e-9, T_REF, 8)
    b, _ = ripple_phasors(t, ripple(t, a1=120e-6, a3=50e-6), 13e-9, T_REF, 8)
    amps = np.abs(between(a, b, 0.25))
    assert amps[0] == pytest.approx(90e-6, rel=0.01)
    assert amps[2] == pytest.approx(20e-6, rel=0.03)
    amps = np.abs(between(b, a, 0.25))
    assert amps[0] == pytest.approx(110e-6, rel=0.01)
    assert np.abs(between(a, b, 0.0)) == pytest.approx(np.abs(a))
    assert between(1.0, 3.0, -0.5) == pytest.approx(0.0)
