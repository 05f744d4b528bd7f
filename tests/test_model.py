import importlib.util
import os
import shutil
import subprocess

import numpy as np
import pytest

from spice import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)
cal = mb.cal

V0, VMIN, VMAX = 0.9, 0.6, 1.2


def synthetic_curves(step=20e6, k=-50e6, k3=-20e6):
    """32 bands, band b centred at 2.7 GHz - b * step at 0.9 V, the same cubic in each."""
    v = np.linspace(VMIN, VMAX, 25)
    return {b: (v, 2.7e9 - b * step + k * (v - V0) + k3 * (v - V0) ** 3) for b in range(32)}


def table_m(curves=None, **kw):
    table, _ = mb.fit_table(curves or synthetic_curves(), V0)
    m = dict(table=table, v0=V0, vmin=VMIN, vmax=VMAX, v09=0.9, v07=0.7, v11=1.1,
             i_up={c: c * 16e-6 for c in range(1, 32)}, i_dn={c: c * 16e-6 for c in range(1, 32)},
             pump_ratio=1.0, pump_ratio_ss=1.0, pump_ratio_at=((0.7, 1.0), (0.9, 1.0), (1.1, 1.0)),
             r=24e3, c1=24e-12, c2=0.25e-12, cport=0.8e-12,
             r3=0.0, tdiv=0.65e-9)
    m.update(kw)
    return m


# tuning table: read, fitted, evaluated as model/vco.va does

def test_cubic_fit_exact():
    table, worst_ppm = mb.fit_table(synthetic_curves(), V0)
    assert worst_ppm < 1.0
    f0, k1, k2, k3 = table[13]
    assert f0 == pytest.approx(2.7e9 - 13 * 20e6, abs=2e3)
    assert k1 == pytest.approx(-50e6, rel=1e-3)
    assert k3 == pytest.approx(-20e6, rel=1e-2)


# bands without a ramp: the nearest ramped band's slope through the held frequency

def test_fill_table_keeps_the_held_frequency_and_the_nearest_slope():
    ramped = {12: (2.40e9, -40e6, 5e6, -1e6), 14: (2.36e9, -60e6, -5e6, 2e6)}
    held = {b: 2.7e9 - b * 20e6 for b in range(32)}
    table = mb.fill_table(ramped, held, 0.91, V0)
    assert table[12] == ramped[12] and table[14] == ramped[14]
    for b in (0, 11, 13, 15, 31):
        assert mb.table_f(table[b], 0.91, V0, VMIN, VMAX) == pytest.approx(held[b], abs=1.0)
    assert table[11][1:] == ramped[12][1:]
    assert table[15][1:] == ramped[14][1:]
    # 13 is as near to 12 as to 14: the lower band's slope, whichever order the table has
    assert table[13][1:] == ramped[12][1:]
    assert mb.fill_table(dict(reversed(list(ramped.items()))), held, 0.91, V0)[13] == table[13]
    with pytest.raises(BenchError):
        mb.fill_table({}, held, 0.91, V0)


def test_search_bands_and_their_neighbours():
    # band b at 2.7 GHz - b * 20 MHz: the search keeps the band nearest N f_ref = 24 f_ref
    held = {b: 2.7e9 - b * 20e6 for b in range(32)}
    found, ramped = mb.search_bands(held)
    assert found == {97.5e6: 18, 100e6: 15, 102.5e6: 12}
    assert ramped == list(range(11, 20))
    assert mb.search_bands({b: f + 20e6 * 12 for b, f in held.items()})[1] == list(range(23, 32))
    # bands at 60 MHz steps: the neighbours of each found band, and two after the 100 MHz one
    wide = {b: 3.1e9 - b * 60e6 for b in range(32)}
    found, ramped = mb.search_bands(wide)
    mid = found[100e6]
    assert set(ramped) == {b + d for b in found.values() for d in (-1, 0, 1)} | {mid + 1, mid + 2}
    high = {b: f + 1e9 for b, f in held.items()}
    with pytest.raises(BenchError):
        mb.search_bands(high)


def test_table_tangent_outside_the_range():
    coef = (2.4e9, -50e6, 10e6, -20e6)
    inside = mb.table_f(coef, 1.0, V0, VMIN, VMAX)
    assert inside == pytest.approx(2.4e9 - 5e6 + 0.1e6 - 0.02e6)
    k_end = mb.table_k(coef, VMAX, V0, VMIN, VMAX)
    assert k_end == pytest.approx(-50e6 + 2 * 10e6 * 0.3 - 3 * 20e6 * 0.09)
    f_end = mb.table_f(coef, VMAX, V0, VMIN, VMAX)
    assert mb.table_f(coef, 1.5, V0, VMIN, VMAX) == pytest.approx(f_end + k_end * 0.3)
    assert mb.table_k(coef, 1.5, V0, VMIN, VMAX) == pytest.approx(k_end)


def test_solve_v_known_and_unreachable():
    coef = (2.4e9, -50e6, 0.0, 0.0)
    assert mb.solve_v(coef, 2.41e9, V0, VMIN, VMAX) == pytest.approx(0.7, abs=1e-9)
    assert mb.solve_v(coef, 2.39e9, V0, VMIN, VMAX) == pytest.approx(1.1, abs=1e-9)
    with pytest.raises(BenchError):
        mb.solve_v(coef, 2.6e9, V0, VMIN, VMAX)


# eprint listings of digital nodes

LISTING = """
**** Results Data ****
Time or Step      lock
0.0000000000e+00    0s
1.5000000000e-06    1s
2.0000000000e-06    0s
2.5000000000e-06    Us
3.0000000000e-06    1s
"""


def test_events_edges_and_states(tmp_path):
    path = tmp_path / "ev.txt"
    path.write_text(LISTING)
    ev = mb.read_events(str(path))
    assert mb.edges_of(ev) == [1.5e-6]
    assert mb.edges_of(ev, rising=False) == [2.0e-6]
    assert mb.state_at(ev, 1.7e-6) == 1
    assert mb.state_at(ev, 2.7e-6) is None
    assert mb.state_at(ev, 3.1e-6) == 1


def test_events_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "ev.txt"
    path.write_text(LISTING + "1.0e-06 x1\n")
    with pytest.raises(BenchError):
        mb.read_events(str(path))
    path.write_text("**** Results Data ****\n")
    with pytest.raises(BenchError):
        mb.read_events(str(path))
    with pytest.raises(BenchError):
        mb.read_events(str(tmp_path / "none.txt"))


def test_bus_value_and_changes():
    bit0 = [(0.0, 1), (2e-6, 0)]
    bit1 = [(0.0, 0), (1e-6, 1)]
    bits = [bit0, bit1]                      # LSB first
    assert mb.word_at(bits, 0.5e-6) == 1
    assert mb.word_at(bits, 1.5e-6) == 3
    assert mb.word_at(bits, 2.5e-6) == 2
    assert mb.word_changes(bits, 0.5e-6) == [(1e-6, 3), (2e-6, 2)]
    assert mb.word_changes(bits, 1.5e-6) == [(2e-6, 2)]


# mean frequency: the slope through every edge, not the two end edges

def test_mean_frequency_ignores_alternating_jitter():
    k = np.arange(100)
    edges = 26e-6 + k / 100.0003e6 + np.where(k % 2, 3e-12, -3.2e-12)
    assert mb.mean_frequency(edges) == pytest.approx(100.0003e6, rel=5e-7)
    endpoints = (len(edges) - 1) / (edges[-1] - edges[0])
    assert abs(endpoints / 100.0003e6 - 1) > 5e-6
    assert mb.mean_frequency(edges[::2]) == pytest.approx(50.00015e6, rel=1e-9)
    with pytest.raises(BenchError):
        mb.mean_frequency(edges[:2])


# bandwidth and margin at the lock points

def test_worst_bandwidth_either_order():
    assert mb.worst_bw([1.9e6, 2.3e6]) == 2.3e6
    assert mb.worst_bw([2.3e6, 1.9e6]) == 2.3e6
    assert mb.worst_bw([1.6e6, 2.3e6]) == 1.6e6
    assert mb.worst_bw([2.3e6, 1.6e6]) == 1.6e6


def test_lock_points_at_a_search_error_of_0p6_step():
    m = table_m(synthetic_curves(k3=0.0))
    pts = dict(mb.lock_points(m, 13, 0.85))
    assert pts["lock"] == 0.85
    # 0.6 of a 20 MHz step at 50 MHz/V: 0.24 V either side of the 0.9 V tap
    assert pts["faster"] == pytest.approx(0.66, abs=1e-6)
    assert pts["slower"] == pytest.approx(1.14, abs=1e-6)
    assert mb.band_step(m, 0, 0.9) == pytest.approx(20e6)
    assert mb.band_step(m, 31, 0.9) == pytest.approx(20e6)


def test_loop_figures_use_local_slope_and_pump_code():
    import loopmath
    m = table_m(synthetic_curves(k=-50e6, k3=-100e6), pump_ratio=0.5, pump_ratio_ss=0.8,
                pump_ratio_at=((0.7, 0.8), (0.9, 0.8), (1.1, 0.8)))
    fc, pm, k = mb.loop_figures(m, 13, 16, 1.1, 100e6)
    assert k == pytest.approx(-50e6 - 3 * 100e6 * 0.04, rel=1e-6)
    want = loopmath.margin(16 * 16e-6 * 0.8, k, 24, 24e3, 24e-12, 1.05e-12,
                           loopmath.sampling_delay(100e6, 0.65e-9))
    assert (fc, pm) == pytest.approx(want, rel=1e-9)
    # the tank's port resistor takes its pole's phase and leaves the crossover
    fc3, pm3, _ = mb.loop_figures(dict(m, r3=2e3), 13, 16, 1.1, 100e6)
    want3 = loopmath.margin(16 * 16e-6 * 0.8, k, 24, 24e3, 24e-12, 0.25e-12,
                            loopmath.sampling_delay(100e6, 0.65e-9), 2e3, 0.8e-12)
    assert (fc3, pm3) == pytest.approx(want3, rel=1e-9)
    assert pm3 < pm - 0.5 and fc3 == pytest.approx(fc, rel=0.03)
    assert mb.loop_figures(m, 13, 8, 1.1, 100e6)[0] < 0.6 * fc
    assert mb.loop_figures(m, 13, 16, 0.9, 100e6)[0] < fc
    rising = table_m(synthetic_curves(k=50e6, k3=0.0))
    with pytest.raises(BenchError):
        mb.loop_figures(rising, 13, 16, 0.9, 100e6)


def test_pump_gain_follows_vctrl():
    """Straight lines between the taps, carried on past the end ones, in either order of the
    shares; a single tap or taps out of order fail."""
    m = table_m(pump_ratio_at=((0.7, 0.9), (0.9, 0.8), (1.1, 0.6)))
    assert mb.pump_ratio_at(m, 0.8) == pytest.approx(0.85)
    assert mb.pump_ratio_at(m, 1.0) == pytest.approx(0.7)
    assert mb.pump_ratio_at(m, 1.2) == pytest.approx(0.5)
    assert mb.pump_ratio_at(m, 0.6) == pytest.approx(0.95)
    rising = table_m(pump_ratio_at=((0.7, 0.6), (0.9, 0.8), (1.1, 0.9)))
    assert mb.pump_ratio_at(rising, 1.0) == pytest.approx(0.85)
    # the crossover scales with the share at the lock point
    m = table_m(synthetic_curves(k=-50e6, k3=0.0),
                pump_ratio_at=((0.7, 1.0), (0.9, 1.0), (1.1, 0.5)))
    fc_tap = mb.loop_figures(m, 13, 16, 0.9, 100e6)[0]
    assert mb.loop_figures(m, 13, 16, 1.1, 100e6)[0] < 0.7 * fc_tap
    for bad in (((0.9, 0.8),), ((0.9, 0.8), (0.7, 0.9))):
        with pytest.raises(BenchError):
            mb.pump_ratio_at(table_m(pump_ratio_at=bad), 1.0)


def test_point_codes_take_the_counts_both_ways():
    """Each trim count at its floor or one more: dcount one either side, so three codes, and the
    run's own code joins them at the lock point."""
    m = table_m(synthetic_curves(k=-50e6, k3=0.0))
    fref = 100e6
    f_at = lambda v: mb.table_f(m["table"][13], v, m["v0"], m["vmin"], m["vmax"])  # noqa: E731
    lower = cal.count(f_at(0.9), fref, cal.TRIM_CYCLES)
    upper = cal.count(f_at(1.1), fref, cal.TRIM_CYCLES)
    want = sorted({cal.trim_code(lower + e, upper, 24)[0] for e in (-1, 0, 1)})
    assert len(want) == 3
    assert mb.point_codes(m, 13, fref, "slower", 0, None) == want
    assert mb.point_codes(m, 13, fref, "lock", 40, "high") == sorted(want + [40])


def test_ternary_picks_each_code_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    table = {c: c * 1e-6 + (0.5e-6 if c == 17 else 0.0) for c in range(1, 64)}
    deck = ["ternary check"]
    for c in (0, 1, 16, 17, 32, 63):
        deck.append("Vc%d c%d 0 %g" % (c, c, c + 0.04))
        deck.append("B%d o%d 0 v = %s" % (c, c, mb.ternary("v(c%d)" % c, table)))
    deck += [".control", "op"] + ["print v(o%d)" % c for c in (0, 1, 16, 17, 32, 63)] + \
        [".endc", ".end"]
    path = tmp_path / "t.sp"
    path.write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    got = {int(n): float(v) for n, v in
           __import__("re").findall(r"v\(o(\d+)\)\s*=\s*([-+0-9.eE]+)", out)}
    assert got[0] == 0.0
    assert got[1] == pytest.approx(1e-6)
    assert got[16] == pytest.approx(16e-6)
    assert got[17] == pytest.approx(17.5e-6)
    assert got[32] == pytest.approx(32e-6)
    assert got[63] == pytest.approx(63e-6)


# fcnt's deck: read 5.4 ns after the enable falls, whatever the count

def test_fcnt_deck_read_and_stop_times():
    deck = mb.fcnt_deck(128)
    assert "ncyc=128" in deck and "at=134n" in deck and "tran 16.6p 135n" in deck
    assert "count - 128" in deck
    deck = mb.fcnt_deck(32)
    assert "ncyc=32" in deck and "at=54.01n" in deck and "tran 16.6p 55.01n" in deck
    assert "count - 32" in deck
