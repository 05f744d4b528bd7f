import math

import numpy as np
import pytest

from spice import BenchError
from loopmeas import cycles_per_period, edge_errors, first_edge_error, locked, mean_power_mw, \
    settled, step_fall

T_REF = 10e-9                   # 100 MHz reference
T_OSC = T_REF / 24              # 2.4 GHz oscillator, N = 24


def ref_edges(n=40, start=3e-9):
    return start + np.arange(n) * T_REF


# edge_errors: fdiv minus ref, positive when fdiv lags

def test_edge_errors_known():
    ref = ref_edges()
    lag = np.linspace(200e-12, -100e-12, len(ref))
    got = edge_errors(ref, ref + lag, 100e-9, T_REF)
    np.testing.assert_allclose(got, lag[ref >= 100e-9], atol=1e-18)
    assert got[0] > 0 and got[-1] < 0


def test_edge_errors_missing_or_doubled_fdiv_fails():
    ref = ref_edges()
    with pytest.raises(BenchError):
        edge_errors(ref, np.delete(ref + 1e-10, 25), 100e-9, T_REF)
    with pytest.raises(BenchError):
        edge_errors(ref, np.sort(np.append(ref + 1e-10, ref[25] - 2e-10)), 100e-9, T_REF)
    with pytest.raises(BenchError):
        edge_errors(ref, ref, ref[-1] + 1e-9, T_REF)
    with pytest.raises(BenchError):
        edge_errors(ref, [], 0, T_REF)


def test_edge_errors_nan_ref_fails():
    ref = ref_edges()
    fdiv = ref + 1e-10
    ref[25] = math.nan
    with pytest.raises(BenchError):
        edge_errors(ref, fdiv, 100e-9, T_REF)


# step_fall

# first_edge_error: the first fdiv edge after a release against its ref edge

def test_first_edge_error_known_both_signs():
    ref = ref_edges()
    t_rel = ref[3] + 0.1e-9
    fdiv = np.array([ref[4] + 40e-12, ref[5] + 10e-12])
    assert first_edge_error(ref, fdiv, t_rel, T_REF) == pytest.approx(40e-12, abs=1e-18)
    fdiv = np.array([ref[4] - 120e-12, ref[5] - 5e-12])
    assert first_edge_error(ref, fdiv, t_rel, T_REF) == pytest.approx(-120e-12, abs=1e-18)


def test_first_edge_error_takes_the_first_edge_not_the_nearest():
    # an extra fdiv pulse 3 ns after the release is the first edge, far from any ref edge
    ref = ref_edges()
    t_rel = ref[3] + 0.1e-9
    fdiv = np.array([t_rel + 3e-9, ref[4] + 2e-12])
    assert first_edge_error(ref, fdiv, t_rel, T_REF) == pytest.approx(3.1e-9, abs=1e-18)
    # and an edge before the release is not counted
    fdiv = np.array([ref[3] - 0.2e-9, ref[4] + 60e-12])
    assert first_edge_error(ref, fdiv, t_rel, T_REF) == pytest.approx(60e-12, abs=1e-18)


def test_first_edge_error_missing_or_garbled_fails():
    ref = ref_edges()
    t_rel = ref[3] + 0.1e-9
    with pytest.raises(BenchError):
        first_edge_error(ref, [ref[2]], t_rel, T_REF)
    with pytest.raises(BenchError):
        first_edge_error([], [ref[4]], t_rel, T_REF)
    with pytest.raises(BenchError):
        first_edge_error(ref, [ref[4], np.nan], t_rel, T_REF)
    with pytest.raises(BenchError):
        first_edge_error(ref[:4], [ref[3] + 5e-9 + 0.3e-9, ref[3] + 20e-9], t_rel, T_REF)


def test_step_fall_known():
    # 3 edges before the step, then the error falls from 300 ps by 20 ps an edge
    e = [0.0, 0.0, 0.0] + [300e-12 - 20e-12 * k for k in range(12)]
    assert step_fall(e, 3) == pytest.approx(180e-12, abs=1e-18)
    assert step_fall(e, 3, after=4) == pytest.approx(60e-12, abs=1e-18)
    rising = [-x for x in e]
    assert step_fall(rising, 3) == pytest.approx(-180e-12, abs=1e-18)


def test_step_fall_too_few_fails():
    e = list(np.linspace(1e-10, 0, 12))
    with pytest.raises(BenchError):
        step_fall(e, 3)                        # 3 + 10 needed
    with pytest.raises(BenchError):
        step_fall(e, 0, after=5)
    with pytest.raises(BenchError):
        step_fall(e, 3, after=1)


def test_step_fall_nan_fails():
    e = list(np.linspace(1e-10, 0, 15))
    e[12] = math.nan
    with pytest.raises(BenchError):
        step_fall(e, 3)


# cycles_per_period

def osc_edges(periods=20, slip=None):
    osc = 2.9e-9 + np.arange(24 * periods + 30) * T_OSC
    if slip is not None:
        osc = np.delete(osc, slip)
    return osc


def test_cycles_per_period_known():
    fdiv = ref_edges(20)
    counts = cycles_per_period(osc_edges(), fdiv)
    assert list(counts) == [24] * 19


def test_cycles_per_period_missing_edge():
    fdiv = ref_edges(20)
    osc = osc_edges()
    k = np.searchsorted(osc, fdiv[7]) + 5      # an oscillator edge inside period 7
    counts = cycles_per_period(np.delete(osc, k), fdiv)
    assert list(counts) == [24] * 7 + [23] + [24] * 11


def test_cycles_per_period_short_or_unspanned_fails():
    fdiv = ref_edges(20)
    osc = osc_edges()
    with pytest.raises(BenchError):
        cycles_per_period(osc, fdiv[:1])
    with pytest.raises(BenchError):
        cycles_per_period(osc[osc > fdiv[2]], fdiv)
    with pytest.raises(BenchError):
        cycles_per_period(osc[osc < fdiv[-3]], fdiv)
    with pytest.raises(BenchError):
        cycles_per_period([], fdiv)


def test_cycles_per_period_nan_fails():
    osc = osc_edges()
    osc[100] = math.nan
    with pytest.raises(BenchError):
        cycles_per_period(osc, ref_edges(20))


# mean_power_mw: ngspice gives a source that delivers power a negative current

def test_mean_power_known():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where(t < 50e-9, -10e-3, -20e-3)
    assert mean_power_mw(t, i, 1.8, 60e-9, 90e-9) == pytest.approx(36.0)
    assert mean_power_mw(t, i, 1.8, 10e-9, 40e-9) == pytest.approx(18.0)
    # ends between samples, centred on the step (which the 0.1 ns samples put at 49.95 ns)
    assert mean_power_mw(t, i, 1.8, 40.02e-9, 59.88e-9) == pytest.approx(27.0, rel=1e-9)
    assert mean_power_mw(t, -i, 1.8, 10e-9, 40e-9) == pytest.approx(-18.0)


def test_mean_power_garbled_fails():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, -10e-3)
    with pytest.raises(BenchError):
        mean_power_mw(t, i[:-1], 1.8, 10e-9, 40e-9)
    with pytest.raises(BenchError):
        mean_power_mw(t, i, 1.8, 50e-9, 120e-9)
    with pytest.raises(BenchError):
        mean_power_mw(t, i, 1.8, 40e-9, 10e-9)
    with pytest.raises(BenchError):
        mean_power_mw(t[:1], i[:1], 1.8, 0, 0)


def test_mean_power_nan_fails():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, -10e-3)
    i[300] = math.nan
    with pytest.raises(BenchError):
        mean_power_mw(t, i, 1.8, 10e-9, 40e-9)


# settled and locked

@pytest.mark.parametrize("f_err, pe_high, want", [
    (9.0, False, True), (-9.0, False, True), (11.0, False, False), (-11.0, False, False),
    (0.0, True, False)])
def test_settled(f_err, pe_high, want):
    assert settled(f_err, pe_high) is want


def test_settled_nan_fails():
    with pytest.raises(BenchError):
        settled(math.nan, False)


def test_locked_known():
    counts = [24] * 30
    assert locked(True, counts, 24, 0.6e-9, 1.0e-9) == 1
    assert locked(True, counts, 24, 0.5e-9, 1.0e-9) == 1          # exactly half the model's
    assert locked(True, counts, 24, 0.4e-9, 1.0e-9) == 0
    assert locked(False, counts, 24, 0.6e-9, 1.0e-9) == 0
    assert locked(True, counts, 24, -0.6e-9, 1.0e-9) == 0         # fell the wrong way


@pytest.mark.parametrize("where", [0, -1])
def test_locked_one_wrong_count(where):
    for wrong in (23, 25):
        counts = [24] * 30
        counts[where] = wrong
        assert locked(True, counts, 24, 0.6e-9, 1.0e-9) == 0


def test_locked_garbled_fails():
    with pytest.raises(BenchError):
        locked(True, [], 24, 0.6e-9, 1.0e-9)
    with pytest.raises(BenchError):
        locked(True, [24] * 5, 24, 0.6e-9, -1.0e-9)
    with pytest.raises(BenchError):
        locked(True, [24] * 5, 24, 0.6e-9, math.nan)


def test_locked_nan_fall_fails():
    with pytest.raises(BenchError):
        locked(True, [24] * 5, 24, math.nan, 1.0e-9)
