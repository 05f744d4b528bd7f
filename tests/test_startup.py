import math

import numpy as np
import pytest

from spice import BenchError
from startup import (FIRST, TSTOP, NoStart, judge, run_lengths, settled_before_tail,
                     startup_figures)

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


def test_startup_first_run_kept_only_when_settled_before_tail():
    t_end = 350e-9
    assert settled_before_tail(100.0, t_end, T_REF)             # settled at 190 ns, tail from 250
    assert settled_before_tail(160.0, t_end, T_REF)             # exactly at the tail's start
    assert not settled_before_tail(160.01, t_end, T_REF)
    assert not settled_before_tail(230.0, t_end, T_REF)
    assert not settled_before_tail(None, t_end, T_REF)


def test_startup_late_start_gets_the_whole_run():
    """Edges that settle at 300 ns: the first 350 ns run reads a start inside its tail, so the
    bench goes on to TSTOP, which reads the same start as the edges themselves give."""
    e = edges(slow=300)
    first = e[e <= FIRST]
    t_first = startup_figures(first, FIRST, T_REF)[1]
    assert not settled_before_tail(t_first, FIRST, T_REF)
    t_full = startup_figures(e, TSTOP, T_REF)[1]
    assert t_full == pytest.approx((e[300] - T_REF) * 1e9, rel=1e-12)
    assert settled_before_tail(t_full, TSTOP, T_REF)
    assert run_lengths() == [FIRST, TSTOP]


def test_startup_short_tstop_is_one_run(monkeypatch):
    import startup
    monkeypatch.setattr(startup, "TSTOP", 230e-9)
    assert startup.run_lengths() == [230e-9]


def test_startup_judge_keeps_a_settled_first_run():
    e = edges()
    f, t_start, done = judge(e[e <= FIRST], FIRST, T_REF, False)
    assert done and f == pytest.approx(2.4, rel=1e-9)
    assert t_start == pytest.approx((e[20] - T_REF) * 1e9, rel=1e-12)


def test_startup_judge_goes_on_after_a_late_first_run():
    e = edges(slow=300)
    assert judge(e[e <= FIRST], FIRST, T_REF, False)[2] is False
    f, t_start, done = judge(e, TSTOP, T_REF, True)
    assert done and t_start == pytest.approx((e[300] - T_REF) * 1e9, rel=1e-12)


def test_startup_judge_no_start():
    """No edges in the first run's last 100 ns: the whole run follows; in the last run it fails."""
    e = edges()
    late = e[e < 240e-9]
    assert judge(late, FIRST, T_REF, False) == (None, None, False)
    with pytest.raises(NoStart):
        judge(late, FIRST, T_REF, True)


def test_startup_judge_unsettled_last_run_has_no_start_time():
    f, t_start, done = judge(edges(last=1), TSTOP, T_REF, True)
    assert done and t_start is None
