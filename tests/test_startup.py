import math

import numpy as np
import pytest

from spice import BenchError
from startup import TSTOP, startup_figures

P_DIV2 = 2 / 2.4e9              # div2's period with the oscillator at 2.4 GHz
T_REF = 90e-9


def edges(slow=20, glitch=None, last=None):
    """div2's rising edges from 30 ns to TSTOP: `slow` periods 10 % long, then P_DIV2; the period
    `glitch` is 2 % long and the period `last` from the end 2 % short."""
    n = int((TSTOP - 30e-9) / P_DIV2) - slow // 10
    per = np.full(n, P_DIV2)
    per[:slow] *= 1.1
    if glitch is not None:
        per[glitch] *= 1.02
    if last is not None:
        per[-last] *= 0.98
    return 30e-9 + np.concatenate(([0.0], np.cumsum(per)))


def test_startup_known_edge():
    e = edges()
    f, t_start = startup_figures(e, TSTOP, T_REF)
    assert f == pytest.approx(2.4, rel=1e-9)                # twice div2's rate, GHz
    assert t_start == pytest.approx((e[20] - T_REF) * 1e9, rel=1e-12)


def test_startup_last_bad_period_counts():
    for glitch in (60, 10):
        e = edges(glitch=glitch)
        t_start = startup_figures(e, TSTOP, T_REF)[1]
        assert t_start == pytest.approx((e[max(glitch, 19) + 1] - T_REF) * 1e9, rel=1e-12)


def test_startup_inside_one_percent():
    e = edges(slow=0)
    per = np.diff(e) * (1 + 0.009 * (-1) ** np.arange(len(e) - 1))
    e = e[0] + np.concatenate(([0.0], np.cumsum(per)))
    assert startup_figures(e, TSTOP, T_REF)[1] == pytest.approx((e[0] - T_REF) * 1e9)


def test_startup_not_settled_is_none():
    f, t_start = startup_figures(edges(last=1), TSTOP, T_REF)
    assert t_start is None and f == pytest.approx(2.4, rel=1e-3)


def test_startup_too_few_edges_fails():
    e = edges()
    with pytest.raises(BenchError, match="no start"):
        startup_figures(e[e < TSTOP - 95e-9], TSTOP, T_REF)
    with pytest.raises(BenchError):
        startup_figures(np.array([]), TSTOP, T_REF)


def test_startup_nan_fails():
    e = edges()
    e[100] = math.nan
    with pytest.raises(BenchError):
        startup_figures(e, TSTOP, T_REF)
