import math
import os

import numpy as np
import pytest

from conftest import CASES, RAWS
import osc
from osc import (VHI, VLO, MeasureError, band_ranges, crossings, cyc_mean, duty_edge, gate_lag,
                 kfit, overlap_pct, port_cap, read_raw, static_ends, unordered_bands, window_freq,
                 worst_clock)

VDD = 1.8


def sine(f, phase, cycles, per_cycle=200, offset=0.0, amplitude=1.0):
    t = np.arange(int(cycles * per_cycle) + 1) / (f * per_cycle)
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + phase)


def ramp_crossings(f_of_v, v_start, v_end, t_ramp, phase0=0.3):
    """Rising crossings of an oscillator whose frequency follows f_of_v while its control moves
    linearly from v_start to v_end over t_ramp, the cycle mid-times and the control there."""
    t = np.linspace(0, t_ramp, 400001)
    v = v_start + (v_end - v_start) * t / t_ramp
    f = f_of_v(v)
    phase = phase0 + np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    tc = np.interp(np.arange(1, int(phase[-1])), phase, t)
    tw = 0.5 * (tc[1:] + tc[:-1])
    return tc, tw, v_start + (v_end - v_start) * tw / t_ramp


def clock(period, high, rise, fall, cycles, start=50e-12, dt=0.5e-12, slow=None):
    """Trapezoid clock 0 to VDD: 50 % rising crossing at start + k period, high for `high` between
    the 50 % points, full-swing rise and fall times `rise` and `fall`; cycle `slow` rises twice
    as slowly."""
    t = np.arange(0, cycles * period + start, dt)
    y = np.zeros_like(t)
    for k in range(cycles):
        r = 2 * rise if k == slow else rise
        t_up = start + k * period
        t_dn = t_up + high
        y = np.maximum(y, np.clip(np.minimum((t - t_up) / r + 0.5, (t_dn - t) / fall + 0.5), 0, 1))
    return t, VDD * y


# read_raw (its own, beside spice.read_raw)

def test_read_raw_triangle():
    w = read_raw(os.path.join(RAWS, "triangle.raw"))
    assert sorted(w) == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(w["v(a)"][[0, 5, 9, 21]], [-0.4, 0.4, 0.96, -0.96], atol=1e-12)
    np.testing.assert_allclose(crossings(w["time"], w["v(a)"]), np.arange(5) * 1e-9 + 0.1e-9,
                               atol=1e-18)
    np.testing.assert_allclose(crossings(w["time"], w["v(a)"], rising=False),
                               np.arange(5) * 1e-9 + 0.6e-9, atol=1e-18)


@pytest.mark.parametrize("name", ["cut_short.raw", "wrong_count.raw", "garbled_header.raw",
                                  "ascii.raw", "complex.raw"])
def test_read_raw_bad_file_fails(name):
    with pytest.raises(SystemExit):
        read_raw(os.path.join(RAWS, name))


def test_read_raw_cut_inside_a_value_fails(tmp_path):
    data = open(os.path.join(RAWS, "triangle.raw"), "rb").read()
    (tmp_path / "cut.raw").write_bytes(data[:-3])
    with pytest.raises(SystemExit):
        read_raw(str(tmp_path / "cut.raw"))


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(str(tmp_path / "none.raw"))


def test_read_raw_ngspice_file(tmp_path):
    from spice import run
    run(open(os.path.join(CASES, "sine.sp")).read(), "sine", str(tmp_path))
    w = read_raw(str(tmp_path / "sine.raw"))
    np.testing.assert_allclose(crossings(w["time"], w["v(a)"]), [1e-9, 2e-9, 3e-9, 4e-9],
                               atol=0.05e-12)


# crossings

def test_crossings_rising_and_falling():
    f = 2.4e9
    t, y = sine(f, 0.3, 8, offset=0.9, amplitude=0.6)
    # through 1.2 V: phase pi/6 rising, 5 pi/6 falling
    rise = crossings(t, y, 1.2, True)
    fall = crossings(t, y, 1.2, False)
    np.testing.assert_allclose(rise, (np.arange(8) + (np.pi / 6 - 0.3) / (2 * np.pi)) / f,
                               atol=0.01e-12)
    np.testing.assert_allclose(fall, (np.arange(8) + (5 * np.pi / 6 - 0.3) / (2 * np.pi)) / f,
                               atol=0.01e-12)


def test_crossings_nan_fails():
    t, y = sine(1e9, 0.0, 3)
    y[100] = math.nan
    with pytest.raises(MeasureError):
        crossings(t, y)


# cyc_mean

def test_cyc_mean_whole_cycles():
    f = 2.4e9
    t, y = sine(f, 0.0, 10, per_cycle=400, offset=0.3, amplitude=0.5)
    tc = crossings(t, y, 0.3)
    np.testing.assert_allclose(cyc_mean(t, y, tc), 0.3, atol=1e-5)
    # a ramp's mean over a cycle is its value at mid-cycle
    np.testing.assert_allclose(cyc_mean(t, 2.0 * t, tc), tc[1:] + tc[:-1], rtol=1e-12)


def test_cyc_mean_garbled_fails():
    t, y = sine(1e9, 0.0, 3)
    with pytest.raises(MeasureError):
        cyc_mean(t, y, np.array([1e-9]))
    y[10] = math.nan
    with pytest.raises(MeasureError):
        cyc_mean(t, y, np.array([1e-9, 2e-9]))


# gate_lag

def test_gate_lag():
    # each group's gate against its own rest (vss or its tap), weighted by its share of K
    rests = [0.0, 0.26]
    assert gate_lag([r + 0.04 for r in rests], rests) == pytest.approx(0.04)
    assert gate_lag([0.04, 0.26], rests) == pytest.approx(osc.W_GROUP[0] * 0.04)
    assert gate_lag([0.0, 0.24], rests) == pytest.approx(-osc.W_GROUP[1] * 0.02)
    assert osc.W_GROUP[0] != osc.W_GROUP[1]
    assert gate_lag(rests, rests) == 0.0
    with pytest.raises(MeasureError):
        gate_lag([0.0, 0.26, 0.5], [0.0, 0.26, 0.5])


# both_ramps

def test_both_ramps_mean_and_missing():
    errors = []
    got = osc.both_ramps({(3, 0.6): [(2.40e9, -50e6), (2.41e9, -54e6)],
                          (3, 0.9): [(2.40e9, -50e6)]}, errors)
    assert got[(3, 0.6)] == pytest.approx((2.405e9, -52e6))
    assert (3, 0.9) not in got and len(errors) == 1
    with pytest.raises(MeasureError):
        osc.both_ramps({(3, 0.6): [(2.40e9, math.nan), (2.41e9, -54e6)]}, [])


# window_freq

def test_window_freq():
    f = 2.4e9
    tc = 0.123e-9 + np.arange(100) / f
    assert window_freq(tc, 5e-9, 20e-9) == pytest.approx(f, rel=1e-12)
    tc[tc > 30e-9] += 0.1e-9                 # a slip outside the window is left out
    assert window_freq(tc, 5e-9, 20e-9) == pytest.approx(f, rel=1e-12)


def test_window_freq_too_few_fails():
    tc = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        window_freq(tc, 2.5e-9, 3.5e-9)
    tc[3] = math.nan
    with pytest.raises(MeasureError):
        window_freq(tc, 0.5e-9, 8.5e-9)


# kfit: f = f0 + K (v - 0.9) + k2 (v - 0.9)^2 over a 30 ns ramp, both directions

F0, K, K2 = 2.4e9, -50e6, 20e6


def tuning(v):
    return F0 + K * (v - 0.9) + K2 * (v - 0.9) ** 2


@pytest.mark.parametrize("v_start, v_end", [(VLO, VHI), (VHI, VLO)])
@pytest.mark.parametrize("v0", [0.6, 0.9, 1.2])
def test_kfit_known_slope(v_start, v_end, v0):
    tc, tw, veff = ramp_crossings(tuning, v_start, v_end, 30e-9)
    f, k = kfit(tc, tw, veff, v0)
    assert f == pytest.approx(tuning(v0), rel=2e-6)
    assert k == pytest.approx(K + 2 * K2 * (v0 - 0.9), rel=2e-3)


def test_kfit_end_window():
    tc, tw, veff = ramp_crossings(tuning, VHI, VLO, 30e-9)
    f, k = kfit(tc, tw, veff, VLO, 0.25)
    assert f == pytest.approx(tuning(VLO), rel=2e-5)
    assert k == pytest.approx(K + 2 * K2 * (VLO - 0.9), rel=5e-3)


def test_kfit_too_few_cycles_fails():
    tc, tw, veff = ramp_crossings(tuning, VLO, VHI, 30e-9)
    with pytest.raises(MeasureError):
        kfit(tc, tw, veff, 1.6)               # outside the ramp
    short = tw < 1e-9
    with pytest.raises(MeasureError):
        kfit(tc, tw[short], veff[short], 0.47)


def test_kfit_nan_fails():
    tc, tw, veff = ramp_crossings(tuning, VLO, VHI, 30e-9)
    veff[len(veff) // 2] = math.nan
    with pytest.raises(MeasureError):
        kfit(tc, tw, veff, 0.9)


# duty_edge and worst_clock

def test_duty_edge_known_clock():
    # 55 % duty, 40 ps full rise (24 ps 20-80 %), 20 ps full fall (12 ps 80-20 %)
    t, y = clock(400e-12, 220e-12, 40e-12, 20e-12, 10)
    duty, edge = duty_edge(t, y, VDD)
    assert duty == pytest.approx(55.0, abs=0.01)
    assert edge == pytest.approx([24e-12, 12e-12], abs=0.01e-12)


@pytest.mark.parametrize("slow", [1, 8])
def test_duty_edge_slowest_rise(slow):
    t, y = clock(400e-12, 200e-12, 40e-12, 20e-12, 10, slow=slow)
    duty, edge = duty_edge(t, y, VDD)
    assert edge == pytest.approx([48e-12, 12e-12], abs=0.01e-12)


def test_duty_edge_inverted_clock():
    t, y = clock(400e-12, 220e-12, 40e-12, 20e-12, 10)
    duty, edge = duty_edge(t, VDD - y, VDD)
    assert duty == pytest.approx(45.0, abs=0.01)
    assert edge == pytest.approx([12e-12, 24e-12], abs=0.01e-12)


def test_duty_edge_garbled_fails():
    t, y = clock(400e-12, 200e-12, 40e-12, 20e-12, 2)
    with pytest.raises(MeasureError):
        duty_edge(t, y, VDD)                   # two cycles
    with pytest.raises(MeasureError):
        duty_edge(t, np.full_like(t, 0.9), VDD)
    t, y = clock(400e-12, 200e-12, 40e-12, 20e-12, 10)
    y[300] = math.nan
    with pytest.raises(MeasureError):
        duty_edge(t, y, VDD)


@pytest.mark.parametrize("duty, worst", [([49.0, 53.0], 53.0), ([53.0, 49.0], 53.0),
                                         ([47.0, 52.0], 47.0), ([52.0, 47.0], 47.0)])
def test_worst_clock_duty(duty, worst):
    assert worst_clock(duty, [30e-12])[0] == worst


@pytest.mark.parametrize("edge", [[30e-12, 45e-12, 12e-12], [45e-12, 12e-12, 30e-12]])
def test_worst_clock_edge(edge):
    assert worst_clock([50.0], edge)[1] == 45e-12


def test_worst_clock_garbled_fails():
    with pytest.raises(MeasureError):
        worst_clock([], [30e-12])
    with pytest.raises(MeasureError):
        worst_clock([50.0], [])
    with pytest.raises(MeasureError):
        worst_clock([50.0, math.nan], [30e-12])


# the tuning table: band b at vctrl v runs at F0 - b STEP + K (v - 0.9), so every band spans
# -K (VHI - VLO) = 30 MHz, adjacent centres are STEP = 20 MHz apart, and the overlap is
# (30 - 20) / 20 = 50 %

STEP = 20e6


def table():
    return {(b, v): F0 - b * STEP + K * (v - 0.9) for b in range(32) for v in (VLO, VHI)}


def test_static_ends_moves_by_the_lag():
    # measured at vctrl_eff = vctrl - lag, so f moved by -K lag; the static end takes it back
    fst = table()
    lag = {key: 0.004 if key[0] % 2 else -0.003 for key in fst}
    fend = {key: fst[key] - K * lag[key] for key in fst}
    kv = {key: (fst[key], K) for key in fst}
    got = static_ends(fend, lag, kv)
    for key in fst:
        assert got[key] == pytest.approx(fst[key], rel=1e-14)


def test_band_ranges():
    lo, hi = band_ranges(table())
    assert lo[31] == pytest.approx(F0 - 31 * STEP + K * 0.3)       # f_low: band 31 at VHI
    assert hi[0] == pytest.approx(F0 - K * 0.3)                     # f_high: band 0 at VLO
    np.testing.assert_allclose(hi - lo, -K * 0.6)
    np.testing.assert_allclose(np.diff(lo), -STEP)


def test_band_ranges_missing_or_nan_fails():
    fst = table()
    del fst[(17, VLO)]
    with pytest.raises(KeyError):
        band_ranges(fst)
    fst = table()
    fst[(17, VLO)] = math.nan
    with pytest.raises(MeasureError):
        band_ranges(fst)


def test_overlap_pct_closed_form():
    lo, hi = band_ranges(table())
    assert overlap_pct(lo, hi) == pytest.approx(50.0, rel=1e-9)
    assert unordered_bands(lo, hi).size == 0


@pytest.mark.parametrize("narrow", [0, 30])
def test_overlap_pct_least_pair(narrow):
    # band `narrow` spans 20 MHz about the same centre: both its pairs overlap (20/2 + 30/2 - 20)
    # / 20 = 25 %, and the narrowest pair decides whether it comes first or last
    lo, hi = band_ranges(table())
    lo[narrow] += 5e6
    hi[narrow] -= 5e6
    assert overlap_pct(lo, hi) == pytest.approx(25.0, rel=1e-9)


def test_overlap_pct_gap_is_negative():
    lo, hi = band_ranges({(b, v): F0 - b * 50e6 + K * (v - 0.9) for b in range(32)
                          for v in (VLO, VHI)})
    assert overlap_pct(lo, hi) == pytest.approx(100 * (30 - 50) / 50, rel=1e-9)


@pytest.mark.parametrize("b", [3, 29])
def test_overlap_pct_unordered(b):
    lo, hi = band_ranges(table())
    lo[b + 1] += 30e6
    hi[b + 1] += 30e6                           # band b + 1 now above band b
    assert list(unordered_bands(lo, hi)) == [b]
    assert overlap_pct(lo, hi) == -100.0


def test_overlap_pct_garbled_fails():
    lo, hi = band_ranges(table())
    with pytest.raises(MeasureError):
        overlap_pct(lo, hi[:-1])
    with pytest.raises(MeasureError):
        overlap_pct(lo[:1], hi[:1])
    hi[5] = math.nan
    with pytest.raises(MeasureError):
        overlap_pct(lo, hi)


# port_cap: leak of 10 nA throughout, and 0.759 pF x 50 mV drawn from the source (negative
# current) within 1 ns of the step

def port_case(c=0.759e-12, leak=10e-9, w0=60e-9, w1=120e-9):
    t = np.linspace(0, w1, 1200001)
    q = c * 0.05
    pulse = np.where((t > w0) & (t < w0 + 1e-9), 1 - np.cos(2 * np.pi * (t - w0) / 1e-9), 0.0)
    ivc = leak - q * pulse / 1e-9
    tc = 0.07e-9 + np.arange(int(w1 * 2.4e9)) / 2.4e9
    return t, ivc, tc


def test_port_cap_known():
    t, ivc, tc = port_case()
    assert port_cap(t, ivc, tc, 60e-9, 120e-9, 0.875, 0.925) * 1e12 == pytest.approx(0.759,
                                                                                    rel=1e-4)


def test_port_cap_step_down_same_cap():
    t, ivc, tc = port_case()
    ivc = 2 * 10e-9 - ivc                       # mirror about the leak: the charge flows back
    assert port_cap(t, ivc, tc, 60e-9, 120e-9, 0.925, 0.875) * 1e12 == pytest.approx(0.759,
                                                                                    rel=1e-4)


def test_port_cap_too_few_crossings_fails():
    t, ivc, tc = port_case()
    with pytest.raises(MeasureError):
        port_cap(t, ivc, tc[tc > 59e-9], 60e-9, 120e-9, 0.875, 0.925)
    ivc[1000] = math.nan
    with pytest.raises(MeasureError):
        port_cap(t, ivc, tc, 60e-9, 120e-9, 0.875, 0.925)


def test_osc_schedule_windows():
    # every band has two end windows and two ramps, and the port step comes last on band 16
    vc, bits, win, tstop = osc.schedule()
    kinds = [w[0] for w in win]
    assert kinds.count("end") == 64 and kinds.count("ramp") == 64 and kinds[-1] == "cport"
    assert sorted({w[1] for w in win}) == list(range(32)) and win[-1][1] == 16
    assert win[-1][4:] == (0.875, 0.925) and tstop == win[-1][3]


def level_at(points, t):
    """A PWL source's value at t (points as schedule gives them)."""
    ts, vs = zip(*points)
    return float(np.interp(t, ts, vs))


def test_schedule_band_subset():
    # 3 -> 4 toggles bits 0, 1 and 2: the settling is bit 2's; no port step without port
    vc, bits, win, tstop = osc.schedule([3, 4, 12], port=False)
    assert [w[:2] for w in win] == [(k, b) for b in (3, 4, 12)
                                    for k in ("end", "ramp", "end", "ramp")]
    first = [w for w in win if w[0] == "end" and w[4] == VLO]
    t_switch = win[3][3] + osc.TX + osc.TB
    assert first[0][2] == pytest.approx(osc.T0)
    assert first[1][2] == pytest.approx(t_switch + osc.SETTLE[2])
    for b, w in zip((3, 4, 12), first):
        code = sum(int(round(level_at(bits[j], w[2]))) << j for j in range(5))
        assert code == b
    assert level_at(vc, tstop) == VLO and win[-1][3] < tstop


def test_held_schedule_every_band_at_one_voltage():
    vc, bits, win, tstop = osc.held_schedule(0.9)
    assert [w[1] for w in win] == [osc.gray(i) for i in range(32)]
    assert {w[0] for w in win} == {"held"} and {w[4] for w in win} == {0.9}
    assert all(v == 0.9 for _, v in vc)
    # band 24 follows 8 (bit 4): the longest settling before its window
    k = [w[1] for w in win].index(24)
    assert win[k][2] - win[k - 1][3] == pytest.approx(osc.SETTLE[4])
    for w in win:
        code = sum(int(round(level_at(bits[j], w[2]))) << j for j in range(5))
        assert code == w[1]


def test_measure_held_windows():
    # a differential sine at 2.4 GHz, then 2.3 GHz: each held window reads its own frequency
    t = np.arange(0, 60e-9, 1e-12)
    f = np.where(t < 30e-9, 2.4e9, 2.3e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    d = {"time": t, "v(outp)": 0.9 + 0.3 * np.sin(phase), "v(outn)": 0.9 - 0.3 * np.sin(phase),
         "v(vctrl)": np.full_like(t, 0.9), "i(vc)": np.zeros_like(t)}
    d.update({g: np.zeros_like(t) for g in osc.GATES})
    win = [("held", 5, 5e-9, 25e-9, 0.9, 0.9), ("held", 6, 35e-9, 55e-9, 0.9, 0.9)]
    r = osc.measure(d, win, VDD, False)
    assert r["errors"] == []
    assert r["held"][5] == pytest.approx(2.4e9, rel=1e-4)
    assert r["held"][6] == pytest.approx(2.3e9, rel=1e-4)
    r = osc.measure(d, win + [("held", 7, 59.9e-9, 60e-9, 0.9, 0.9)], VDD, False)
    assert r["errors"] and 7 not in r["held"]
