import math
import os

import pytest

from conftest import ROOT
from spice import BenchError, run, values

DECK = open(os.path.join(ROOT, "benches", "tank_tb.sp")).read().replace("\n.end\n", "\n")
W = 2 * math.pi * 2.4e9
NAMES = ["q_min", "q_min_code", "q_min_vctrl"]


def tank(c, g):
    """A stand-in tank_caps: c across the port and a conductance g (an expression in the pins'
    voltages) in parallel."""
    return """
.param vdd=1.8
.subckt tank_caps outp outn vctrl band4 band3 band2 band1 band0 vb vdd vss
c1 outp outn %s
b1 outp outn i = v(outp,outn)*(%s)
.ends
.end
""" % (c, g)


def q_of(tmp_path, c, g):
    return values(run(DECK + tank(c, g), "tank", str(tmp_path)), NAMES)


def test_loss_rising_with_band0_and_vctrl(tmp_path):
    got = q_of(tmp_path, "1p", "0.5m + 0.1m*v(band0) + 0.05m*v(vctrl)")
    assert got["q_min"] == pytest.approx(W * 1e-12 / (0.5e-3 + 0.18e-3 + 0.0675e-3), rel=1e-3)
    assert got["q_min_code"] == 1
    assert got["q_min_vctrl"] == pytest.approx(1.35)


def test_loss_falling_with_band0_and_vctrl(tmp_path):
    got = q_of(tmp_path, "1p", "0.8m - 0.1m*v(band0) - 0.05m*v(vctrl)")
    assert got["q_min"] == pytest.approx(W * 1e-12 / (0.8e-3 - 0.0225e-3), rel=1e-3)
    assert got["q_min_code"] == 0
    assert got["q_min_vctrl"] == pytest.approx(0.45)


def test_band4_is_the_high_bit(tmp_path):
    got = q_of(tmp_path, "1p", "0.5m + 0.1m*v(band4)")
    assert got["q_min"] == pytest.approx(W * 1e-12 / (0.5e-3 + 0.18e-3), rel=1e-3)
    assert got["q_min_code"] == 16


def test_twice_the_capacitance_twice_the_q(tmp_path):
    one = q_of(tmp_path, "1p", "0.5m")["q_min"]
    two = q_of(tmp_path, "2p", "0.5m")["q_min"]
    assert one == pytest.approx(W * 1e-12 / 0.5e-3, rel=1e-3)
    assert two == pytest.approx(2 * one, rel=1e-3)


def test_gain_instead_of_loss_gives_no_figure(tmp_path):
    with pytest.raises(BenchError):
        q_of(tmp_path, "1p", "-0.5m + 0.1m*v(band0)")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError):
        values(run(DECK + "\n.param vdd=1.8\n.end\n", "tank", str(tmp_path)), NAMES)
