import math

import numpy as np
import pytest

from spice import BenchError
from spe_post import read_points, zero_crossing


def log_text(dts, qs, runs=None):
    lines = ["Circuit: spe", "spe_first_q_fc = -2.31956",
             "qc                  =  5.25e-15 from=  2.55e-08 to=  4.55e-08"]
    for k, (dt, q) in enumerate(zip(dts, qs), start=1):
        lines += ["spe_dt%d_ps = %s" % (k, dt), "spe_q%d_fc = %s" % (k, q),
                  "Reset re-loads circuit spe"]
    lines.append("spe_runs = %d" % (len(dts) if runs is None else runs))
    return "\n".join(lines) + "\n"


# zero_crossing

def test_zero_crossing_linear_known():
    # 0.213 fC a ps falling through zero at 32.7 ps
    dts = np.array([3.3, 43.2, 32.0, 34.0])
    qs = -0.213 * (dts - 32.7)
    assert zero_crossing(dts, qs) == pytest.approx(32.7, abs=1e-9)


def test_zero_crossing_rising_and_negative():
    dts = [-80.0, -20.0, -45.0, -47.0]
    qs = [0.5 * (d + 46.0) for d in dts]
    assert zero_crossing(dts, qs) == pytest.approx(-46.0, abs=1e-9)


def test_zero_crossing_either_order():
    dts = [10.0, 50.0, 30.0, 34.0]
    qs = [4.0, -4.0, 0.5, -0.3]
    want = 30.0 + 4.0 * 0.5 / 0.8
    assert zero_crossing(dts, qs) == pytest.approx(want, abs=1e-9)
    assert zero_crossing(dts[::-1], qs[::-1]) == pytest.approx(want, abs=1e-9)
    # the closest bracketing pair wins over a wider one with another slope
    assert zero_crossing([0.0, 100.0, 30.0, 34.0], [9.0, -1.0, 0.5, -0.3]) == pytest.approx(want)


def test_zero_crossing_exact_zero():
    assert zero_crossing([10.0, 20.0, 30.0], [1.0, 0.0, -1.0]) == 20.0
    assert zero_crossing([10.0, 20.0], [1.0, 0.0]) == 20.0


def test_zero_crossing_no_sign_change_fails():
    with pytest.raises(BenchError):
        zero_crossing([10.0, 50.0, 60.0, 62.0], [4.0, 2.0, 1.0, 0.5])
    with pytest.raises(BenchError):
        zero_crossing([10.0, 50.0], [-4.0, -2.0])


def test_zero_crossing_bad_input_fails():
    with pytest.raises(BenchError):
        zero_crossing([10.0], [1.0])
    with pytest.raises(BenchError):
        zero_crossing([10.0, 20.0], [1.0])
    with pytest.raises(BenchError):
        zero_crossing([10.0, math.nan], [1.0, -1.0])
    with pytest.raises(BenchError):
        zero_crossing([10.0, 20.0], [1.0, math.inf])


# read_points

def test_read_points_known():
    # sample 3 at tt: two runs 0.75 ps apart either side of the zero
    dts, qs = read_points(log_text([95.72, 94.97], [-0.0458161, 0.0408254]))
    np.testing.assert_allclose(dts, [95.72, 94.97])
    np.testing.assert_allclose(qs, [-0.0458161, 0.0408254])
    want = 94.97 + 0.75 * 0.0408254 / 0.0866415
    assert zero_crossing(dts, qs) == pytest.approx(want, abs=1e-6)
    assert want == pytest.approx(95.323, abs=1e-3)


def test_read_points_third_run():
    dts, qs = read_points(log_text([3.27, 43.23, 29.08], [3.96886, 1.41667, -0.483655]))
    assert dts.size == 3
    want = 29.08 + 14.15 * 0.483655 / (0.483655 + 1.41667)
    assert zero_crossing(dts, qs) == pytest.approx(want, abs=1e-6)


def test_read_points_missing_fails():
    with pytest.raises(BenchError):
        read_points(log_text([3.27, 43.23], [3.9, -1.4], runs=3))         # run 3 missing
    with pytest.raises(BenchError):
        read_points(log_text([3.27], [3.9]))                                # one run
    with pytest.raises(BenchError):
        read_points(log_text([3.27, 43.23], [3.9, -1.4]).replace("spe_runs = 2\n", ""))
    with pytest.raises(BenchError):
        read_points("")


def test_read_points_garbled_fails():
    good = log_text([3.27, 43.23, 32.72], [3.9, -1.4, 0.01])
    assert read_points(good)[0].size == 3
    for bad in (good.replace("spe_q3_fc = 0.01", "spe_q3_fc = "),
                good.replace("spe_q3_fc = 0.01", "spe_q3_fc = 1.2.3"),
                good.replace("spe_dt2_ps = 43.23", "spe_dt2_ps = nan"),
                good + "spe_dt3_ps = 35.0\n",
                good.replace("spe_runs = 3", "spe_runs = 2"),               # a run past spe_runs
                good.replace("spe_runs = 3", "spe_runs = 2.5"),
                good.replace("spe_runs = 3", "spe_runs = x"),
                good.replace("spe_q3_fc", "spe_q4_fc")):
        with pytest.raises(BenchError):
            read_points(bad)
