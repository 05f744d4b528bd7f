import importlib.util
import json
import os

import numpy as np
import pytest

from spice import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("counts_bench", os.path.join(ROOT, "benches", "counts.py"))
cb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cb)

VDD = 1.8
T_REF = 10e-9


def clock(t, f, t0=0.0):
    return VDD / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * f * (t - t0))))


def gate(t, ton, toff):
    return VDD / 2 * (np.tanh((t - ton) / 20e-12) - np.tanh((t - toff) / 20e-12))


# ctrl's window

def test_search_window_on_ref_edges():
    w = cb.window_times(16, 128, t0=2e-9)
    assert w["tclr"] == pytest.approx(2e-9 + 2 * T_REF + 0.1e-9)
    assert w["ton"] - w["tclr"] == pytest.approx(16 * T_REF)
    assert w["toff"] - w["ton"] == pytest.approx(128 * T_REF)
    assert w["tread"] - w["toff"] == pytest.approx(2 * T_REF)
    assert w["tstop"] > w["tread"]


def test_trim_window_starts_28_cycles_after_the_tap_change():
    w = cb.window_times(26, 512, t0=0.0)
    assert w["ton"] == pytest.approx(28 * T_REF + 0.1e-9)
    assert w["toff"] - w["ton"] == pytest.approx(512 * T_REF)


def test_window_without_cycles_fails():
    with pytest.raises(BenchError):
        cb.window_times(16, 0)
    with pytest.raises(BenchError):
        cb.window_times(-1, 128)


def test_trim_windows_step_from_the_tap_before():
    low, high = cb.windows("low"), cb.windows("high")
    assert low["lower"][:2] == ((0, 1), cb.cal.TAP_MID)
    assert low["upper"][:2] == ((0, 0), cb.cal.TAP_LOW)
    assert high["lower"][:2] == ((0, 0), cb.cal.TAP_MID)
    assert high["upper"][:2] == ((1, 0), cb.cal.TAP_MID)
    assert low["band"] == high["band"]
    with pytest.raises(BenchError):
        cb.windows("middle")


# edges in the window and the oscillator's frequency

def test_gated_edges_counts_a_known_window():
    t = np.arange(0, 40e-9, 5e-12)
    # 1.2 GHz, 12 rising edges in a 10 ns window that starts between two edges
    n, ton, toff = cb.gated_edges(t, clock(t, 1.2e9), gate(t, 5.1e-9, 15.1e-9), VDD)
    assert n == 12
    assert ton == pytest.approx(5.1e-9, abs=5e-12) and toff == pytest.approx(15.1e-9, abs=5e-12)
    n2, _, _ = cb.gated_edges(t, clock(t, 2.4e9), gate(t, 5.1e-9, 15.1e-9), VDD)
    assert n2 == 24


def test_gated_edges_refuses_an_inverted_or_missing_enable():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(BenchError):
        cb.gated_edges(t, clock(t, 1.2e9), VDD - gate(t, 5.1e-9, 15.1e-9), VDD)
    with pytest.raises(BenchError):
        cb.gated_edges(t, clock(t, 1.2e9), np.zeros_like(t), VDD)
    bad = clock(t, 1.2e9)
    bad[100] = np.nan
    with pytest.raises(BenchError):
        cb.gated_edges(t, bad, gate(t, 5.1e-9, 15.1e-9), VDD)


def test_mean_frequency_of_a_sine():
    t = np.arange(0, 20e-9, 4e-12)
    f = cb.mean_frequency(t, np.sin(2 * np.pi * 2.41e9 * t + 0.3), 2e-9, 18e-9)
    assert f == pytest.approx(2.41e9, rel=1e-5)
    with pytest.raises(BenchError):
        cb.mean_frequency(t, np.ones_like(t), 2e-9, 18e-9)


# verdicts

def test_verdict_both_signs():
    assert cb.verdict(1537, 1536, 0.0) == (True, True)
    assert cb.verdict(1535, 1536, 0.0) == (True, True)
    assert cb.verdict(1538, 1536, 0.0) == (False, False)
    assert cb.verdict(1534, 1536, 0.0) == (False, False)
    assert cb.verdict(1538, 1536, 1.5) == (False, True)
    assert cb.verdict(1534, 1536, 1.5) == (False, True)
    assert cb.verdict(1540, 1536, 1.5) == (False, False)
    with pytest.raises(BenchError):
        cb.verdict(1536, 1536, -0.1)


def test_band_fit_ppm():
    v = np.linspace(0.6, 1.2, 13)
    coef = (2.4e9, -50e6, 0.0, 0.0)
    f = 2.4e9 - 50e6 * (v - 0.9)
    assert cb.band_fit_ppm((v, f), coef, 0.9, 0.6, 1.2) == pytest.approx(0.0, abs=1e-6)
    f2 = f.copy()
    f2[4] *= 1 + 100e-6
    assert cb.band_fit_ppm((v, f2), coef, 0.9, 0.6, 1.2) == pytest.approx(100.0, rel=1e-3)
    f3 = f.copy()
    f3[9] *= 1 - 40e-6
    f3[2] *= 1 + 25e-6
    assert cb.band_fit_ppm((v, f3), coef, 0.9, 0.6, 1.2) == pytest.approx(40.0, rel=1e-3)


# report

def write_plan(folder, band=13):
    w = {"band": {"f_hz": 2.4e9, "cal_count": 1536, "exact": 1536.2},
         "lower": {"f_hz": 2.41e9, "cal_count": 6169, "exact": 6169.6},
         "upper": {"f_hz": 2.39e9, "cal_count": 6118, "exact": 6118.4}}
    plan = {"band": band, "side": "low", "code": 14, "fit_ppm": 50.0, "windows": w}
    (folder / "plan.json").write_text(json.dumps(plan))


def write_result(folder, name, count, band=13):
    (folder / name).mkdir()
    r = {"band": band, "count": count, "edges": count, "f_hz": 2.4e9, "vctrl_v": 0.9,
         "cpu_s": 1.0}
    (folder / name / "result.json").write_text(json.dumps(r))


def test_report_prints_differences_and_trim(tmp_path, capsys):
    write_plan(tmp_path)
    write_result(tmp_path, "band", 1537)
    write_result(tmp_path, "lower", 6167)
    write_result(tmp_path, "upper", 6118)
    cb.report({"dir": str(tmp_path)})
    out = capsys.readouterr().out
    assert "diff_band = 1\n" in out and "within1_band = 1\n" in out
    assert "diff_lower = -2\n" in out and "within1_lower = 0\n" in out
    # 6169.6 counts at 50 ppm: 0.31 counts of slack, still short of 2
    assert "within_tuning_lower = 0\n" in out
    assert "dcount = 49\n" in out and "cal_dcount = 51\n" in out


def test_report_fails_on_a_missing_window_or_another_band(tmp_path, capsys):
    write_plan(tmp_path)
    write_result(tmp_path, "band", 1536)
    with pytest.raises(BenchError):
        cb.report({"dir": str(tmp_path)})
    assert "count_band = 1536" in capsys.readouterr().out
    write_result(tmp_path, "lower", 6169, band=12)
    write_result(tmp_path, "upper", 6118)
    with pytest.raises(BenchError):
        cb.report({"dir": str(tmp_path)})


def test_report_without_a_plan_fails(tmp_path):
    with pytest.raises(BenchError):
        cb.report({"dir": str(tmp_path)})


def test_osc_folder_of_another_corner_is_refused(tmp_path):
    mine = tmp_path / "header.spice"
    mine.write_text("* tt\n.temp 27\n")
    other = tmp_path / "osc"
    other.mkdir()
    (other / "header.spice").write_text("* ss_hot\n.temp 125\n")
    with pytest.raises(BenchError):
        cb.osc_tuning({"header": str(mine), "corner": "tt"}, str(other))
    (other / "header.spice").write_text("* tt\n.temp 27\n")
    assert cb.osc_tuning({"header": str(mine), "corner": "tt"}, str(other)).endswith("tuning.csv")


# the count from the bits

def bits_raw(value, t_change=5e-9):
    """cnt lines that hold 0 until t_change, then `value`."""
    t = np.linspace(0, 10e-9, 101)
    w = {"time": t}
    for k in range(14):
        w["v(cnt%d)" % k] = np.where(t < t_change, 0.0, VDD * ((value >> k) & 1))
    return w


def test_count_at_reads_every_bit_in_its_place():
    for value in (1534, 6172, 1, 8192 + 3):
        assert cb.count_at(bits_raw(value), 8e-9, VDD) == value
    assert cb.count_at(bits_raw(1534), 2e-9, VDD) == 0


def test_count_at_fails_on_a_missing_bit_or_time():
    w = bits_raw(1534)
    with pytest.raises(BenchError):
        cb.count_at(w, 11e-9, VDD)
    del w["v(cnt7)"]
    with pytest.raises(BenchError):
        cb.count_at(w, 8e-9, VDD)
    w = bits_raw(1534)
    w["v(cnt3)"][:] = np.nan
    with pytest.raises(BenchError):
        cb.count_at(w, 8e-9, VDD)


def test_trim_decks_carry_their_tap_and_start():
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": 1.8}
    params = {}
    for side in ("low", "high"):
        for name in ("band", "lower", "upper"):
            text, times = cb.deck(env, {"band": 13, "side": side}, name)
            params[(side, name)] = dict(l.split()[1].split("=") for l in text.splitlines()
                                        if l.startswith(".param") and "=" in l and "{" not in l)
    low_lower, low_upper = params[("low", "lower")], params[("low", "upper")]
    assert low_lower["tap0"] == "1" and low_upper["tap0"] == "0" and low_upper["tap1"] == "0"
    assert float(low_lower["vstart"]) == pytest.approx(0.9)
    assert float(low_upper["vstart"]) == pytest.approx(0.7)
    high_lower, high_upper = params[("high", "lower")], params[("high", "upper")]
    assert high_lower["tap0"] == "0" and high_lower["tap1"] == "0" and high_upper["tap1"] == "1"
    assert float(high_lower["vstart"]) == pytest.approx(0.9)
    assert float(high_upper["vstart"]) == pytest.approx(0.9)
    assert float(low_upper["toff"]) - float(low_upper["ton"]) == pytest.approx(5.12e-6)
    band = params[("low", "band")]
    assert float(band["toff"]) - float(band["ton"]) == pytest.approx(1.28e-6)
    assert band["band"] == "13"


def test_read_tuning_gives_every_band(tmp_path):
    path = tmp_path / "tuning.csv"
    lines = ["# osc tuning curves, corner tt: band, vctrl_v, f_ghz"]
    for b in range(32):
        for k in range(9):
            lines.append("%d,%.4f,%.6f" % (b, 1.2 - 0.075 * k, 2.6 - 0.02 * b + 0.05 * k))
    path.write_text("\n".join(lines) + "\n")
    curves = cb.read_tuning(str(path))
    v, f = curves[7]
    assert len(curves) == 32 and list(v) == sorted(v)
    assert f[0] == pytest.approx((2.6 - 0.14 + 0.4) * 1e9) and f[-1] == pytest.approx(2.46e9)
    path.write_text("\n".join(lines[:-9]) + "\n")
    with pytest.raises(BenchError, match="band 31"):
        cb.read_tuning(str(path))
    path.write_text("\n".join(lines + ["3,0.9"]) + "\n")
    with pytest.raises(BenchError, match="unreadable"):
        cb.read_tuning(str(path))
