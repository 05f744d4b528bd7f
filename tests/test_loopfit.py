import importlib.util
import os

import numpy as np
import pytest

from spice import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("loopbench", os.path.join(ROOT, "benches", "loop.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

V = np.array([0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3])


def curve(v, f0=2.4e9, v0=0.84, k=-64e6, k2=-24e6):
    return f0 + k * (v - v0) + k2 * (v - v0) ** 2


# fit_tuning: where the curve crosses the target, and the local quadratic about it

def test_fit_known_quadratic():
    v_lock, f0, k, k2 = bench.fit_tuning(V, curve(V), 2.4e9)
    assert v_lock == pytest.approx(0.84, abs=2e-3)
    assert f0 == pytest.approx(curve(v_lock), rel=1e-9)
    assert k == pytest.approx(-64e6 - 2 * 24e6 * (v_lock - 0.84), rel=1e-6)
    assert k2 == pytest.approx(-24e6, rel=1e-6)
    assert k < 0


def test_fit_points_in_any_order():
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    a = bench.fit_tuning(V, curve(V), 2.4e9)
    b = bench.fit_tuning(V[order], curve(V)[order], 2.4e9)
    np.testing.assert_allclose(a, b, rtol=1e-12)


def test_fit_target_outside_or_rising_curve_fails():
    with pytest.raises(BenchError):
        bench.fit_tuning(V, curve(V), 2.5e9)
    with pytest.raises(BenchError):
        bench.fit_tuning(V, curve(V, k=64e6, k2=0), 2.4e9)      # K_vco > 0: not this oscillator
    f = curve(V)
    f[3] = f[5]
    with pytest.raises(BenchError):
        bench.fit_tuning(V, f, 2.4e9)


def test_sequencer_order():
    """div_rstb rises on a rising ref edge and pfd_rst falls half a period later."""
    text = bench.sequencer()
    assert "Bdrst div_rstb" in text and "Bprst pfd_rst" in text
    t_div = float(text.split("Bdrst")[1].split("time - ")[1].split(")")[0])
    t_pfd = float(text.split("Bprst")[1].split("time - ")[1].split(")")[0])
    assert t_div == pytest.approx(bench.T_REL + bench.T_CLKQ)
    assert t_pfd - t_div == pytest.approx(0.5 * bench.T_REF)
    assert (bench.T_REL - bench.T0) / bench.T_REF == pytest.approx(round((bench.T_REL - bench.T0) / bench.T_REF))
