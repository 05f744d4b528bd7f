import importlib.util
import math
import os

import numpy as np
import pytest

from conftest import CASES, RAWS
from spice import BenchError, corner_env, mean_freq, read_raw, rising_edges, run, settle_time, \
    values

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/tmp/h.spice", "SIGNOFF_NETLIST": "/tmp/n.spice",
       "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def sine(f, phase, cycles, per_cycle=200, offset=0.0):
    t = np.arange(int(cycles * per_cycle) + 1) / (f * per_cycle)
    return t, offset + np.sin(2 * np.pi * f * t + phase)


def periods_to_edges(periods, start=10e-9):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# corner_env

def test_corner_env_reads_every_key(monkeypatch):
    for k, v in ENV.items():
        monkeypatch.setenv(k, v)
    env = corner_env()
    assert env == {"corner": "tt", "header": "/tmp/h.spice", "netlist": "/tmp/n.spice",
                   "dir": "/tmp/run", "vdd": 1.8, "temp": 27.0}


@pytest.mark.parametrize("key", sorted(ENV))
def test_corner_env_missing_key_fails(monkeypatch, key):
    for k, v in ENV.items():
        monkeypatch.setenv(k, v)
    monkeypatch.delenv(key)
    with pytest.raises(BenchError, match=key):
        corner_env()


@pytest.mark.parametrize("vdd", ["", "1.8V", "nan"])
def test_corner_env_bad_vdd_fails(monkeypatch, vdd):
    for k, v in ENV.items():
        monkeypatch.setenv(k, v)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(BenchError):
        corner_env()


# run and values, on a real ngspice

def test_run_sine_deck(tmp_path):
    out = run(open(os.path.join(CASES, "sine.sp")).read(), "sine", str(tmp_path))
    # second rising pass through 0.5 V of a 1 GHz sine: 1 ns + 1/12 ns (falling would be 5/12)
    assert values(out, ["trise"])["trise"] == pytest.approx(1e-9 + 1e-9 / 12, abs=0.2e-12)
    assert os.path.isfile(tmp_path / "sine.out")


def test_run_sine_deck_raw(tmp_path):
    run(open(os.path.join(CASES, "sine.sp")).read(), "sine", str(tmp_path))
    w = read_raw(str(tmp_path / "sine.raw"))
    edges = rising_edges(w["time"], w["v(a)"], 0.0)
    np.testing.assert_allclose(edges, [1e-9, 2e-9, 3e-9, 4e-9], atol=0.05e-12)
    assert mean_freq(edges, 0.5e-9, 5e-9) == pytest.approx(1e9, rel=1e-4)


def test_run_error_fails(tmp_path):
    deck = "garbled deck\nV1 a 0 1\nX1 a 0 nosuch\n.control\ntran 5p 1n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="unknown subckt"):
        run(deck, "bad", str(tmp_path))


def test_run_failed_measurement_fails(tmp_path):
    deck = ("failed measurement\nV1 a 0 sin(0 1 1g 0 0 0)\nR1 a 0 1k\n.control\n"
            "tran 5p 2n\nmeas tran tnever when v(a)=2 rise=1\n.endc\n.end\n")
    with pytest.raises(BenchError, match="failed"):
        run(deck, "nomeas", str(tmp_path))


def test_values_reads_each_name():
    out = "Circuit: x\nf_ghz = 2.4\n  Duty =  5.088e+01 \nvpk = 1 at= 2e-9\n"
    assert values(out, ["f_ghz", "duty"]) == {"f_ghz": 2.4, "duty": 50.88}


@pytest.mark.parametrize("out", [
    "f_ghz = 2.4\n",                     # duty missing
    "f_ghz = 2.4\nduty = nan\n",
    "f_ghz = 2.4\nduty = 50 %\n",
    "f_ghz = 2.4\nduty =\n",
    "f_ghz = 2.4\nduty 50\n",
])
def test_values_missing_or_garbled_fails(out):
    with pytest.raises(BenchError, match="duty"):
        values(out, ["f_ghz", "duty"])


def test_values_garbled_number_fails():
    with pytest.raises(ValueError):
        values("duty = 5.0.1\n", ["duty"])


# read_raw, on the cases of tests/cases/make_raw.py

def test_raw_cases_written():
    spec = importlib.util.spec_from_file_location("make_raw", os.path.join(CASES, "make_raw.py"))
    make_raw = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_raw)
    for name, data in make_raw.cases().items():
        with open(os.path.join(RAWS, name), "rb") as f:
            assert f.read() == data, name


def test_read_raw_triangle():
    w = read_raw(os.path.join(RAWS, "triangle.raw"))
    assert sorted(w) == ["time", "v(a)", "v(b)"]
    assert len(w["time"]) == 126
    assert w["time"][-1] == pytest.approx(5e-9, abs=1e-21)
    np.testing.assert_allclose(w["v(b)"], 0.5 * w["v(a)"] + 0.9, atol=1e-15)
    # 1 V peaks at 0.35 ns, so the samples at 0.36 and 0.84 ns are 40 mV inside the peaks
    np.testing.assert_allclose(w["v(a)"][[0, 5, 9, 21]], [-0.4, 0.4, 0.96, -0.96], atol=1e-12)
    np.testing.assert_allclose(rising_edges(w["time"], w["v(a)"], 0.0),
                               [0.1e-9, 1.1e-9, 2.1e-9, 3.1e-9, 4.1e-9], atol=1e-18)


@pytest.mark.parametrize("name", ["cut_short.raw", "wrong_count.raw", "ascii.raw", "complex.raw"])
def test_read_raw_bad_file_fails(name):
    with pytest.raises(BenchError):
        read_raw(os.path.join(RAWS, name))


def test_read_raw_cut_inside_a_value_fails(tmp_path):
    data = open(os.path.join(RAWS, "triangle.raw"), "rb").read()
    (tmp_path / "cut.raw").write_bytes(data[:-3])
    with pytest.raises((BenchError, ValueError)):
        read_raw(str(tmp_path / "cut.raw"))


def test_read_raw_garbled_header_fails():
    with pytest.raises((BenchError, ValueError)):
        read_raw(os.path.join(RAWS, "garbled_header.raw"))


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(str(tmp_path / "none.raw"))


def test_read_raw_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(BenchError):
        read_raw(str(tmp_path / "empty.raw"))


# rising_edges

def test_rising_edges_sine():
    f = 2.4e9
    t, v = sine(f, 0.3, 10)
    # rising through 0.5 V where the phase is pi/6 (falling would be 5 pi/6)
    want = (np.arange(10) + (np.pi / 6 - 0.3) / (2 * np.pi)) / f
    got = rising_edges(t, v, 0.5)
    np.testing.assert_allclose(got, want, atol=0.01e-12)
    assert np.diff(got).mean() == pytest.approx(1 / f, rel=1e-9, abs=0)


def test_rising_edges_level_sign():
    t, v = sine(1e9, 0.0, 3)
    up = rising_edges(t, v, 0.5)
    down = rising_edges(t, v, -0.5)
    np.testing.assert_allclose(up, (np.arange(3) + 1 / 12) * 1e-9, atol=0.01e-12)
    np.testing.assert_allclose(down[:2], (np.arange(1, 3) - 1 / 12) * 1e-9, atol=0.01e-12)


def test_rising_edges_flat_gives_none():
    t = np.linspace(0, 1e-9, 11)
    assert rising_edges(t, np.zeros(11), 0.9).size == 0


def test_rising_edges_nan_fails():
    t, v = sine(1e9, 0.0, 3)
    v[50] = math.nan
    with pytest.raises(BenchError):
        rising_edges(t, v, 0.5)


# settle_time

def test_settle_time_known_edge():
    f = 100e6
    per = np.full(40, 1 / f)
    per[:10] *= 1 + 1e-3                      # 1000 ppm slow, then exact
    e = periods_to_edges(per)
    assert settle_time(e, f, 100) == e[10]


def test_settle_time_last_outside_period_counts():
    f = 100e6
    for late, early in ((20, 5), (5, 20)):
        per = np.full(40, 1 / f)
        per[early] *= 1 + 5e-4               # long period
        per[late] *= 1 - 5e-4                # short period
        e = periods_to_edges(per)
        assert settle_time(e, f, 100) == e[max(late, early) + 1]


def test_settle_time_inside_bound_settled_from_first_edge():
    f = 100e6
    per = np.full(20, 1 / f) * (1 + 0.9e-4 * (-1) ** np.arange(20))
    e = periods_to_edges(per)
    assert settle_time(e, f, 100) == e[0]


def test_settle_time_last_period_outside_is_none():
    f = 100e6
    per = np.full(20, 1 / f)
    per[-1] *= 1 + 2e-4
    assert settle_time(periods_to_edges(per), f, 100) is None


def test_settle_time_wrong_target_is_none():
    e = periods_to_edges(np.full(20, 1 / 100e6))
    assert settle_time(e, 50e6, 100) is None         # a factor of 2 never settles


def test_settle_time_too_few_edges_fails():
    with pytest.raises(BenchError):
        settle_time(np.array([0.0, 1e-8]), 100e6, 100)


def test_settle_time_nan_fails():
    e = periods_to_edges(np.full(20, 1 / 100e6))
    e[15] = math.nan
    with pytest.raises(BenchError):
        settle_time(e, 100e6, 100)


# mean_freq

def test_mean_freq_window():
    f = 2.4e9
    e = 3.3e-9 + np.arange(200) / f
    e[:20] += 50e-12                        # early edges outside the window are left out
    assert mean_freq(e, e[30] - 1e-12, e[150] + 1e-12) == pytest.approx(f, rel=1e-12)


def test_mean_freq_counts_whole_cycles():
    e = np.array([0.0, 1.0, 2.0, 4.0]) * 1e-9
    assert mean_freq(e, 0, 1) == pytest.approx(3 / 4e-9)


def test_mean_freq_too_few_edges_fails():
    e = np.arange(10) * 1e-9
    with pytest.raises(BenchError):
        mean_freq(e, 3.5e-9, 4.5e-9)
    with pytest.raises(BenchError):
        mean_freq(np.array([]), 0, 1)


def test_mean_freq_nan_fails():
    e = np.arange(50) / 1e9
    e[20] = math.nan
    with pytest.raises(BenchError):
        mean_freq(e, 0, 1)
