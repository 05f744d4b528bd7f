import os

import numpy as np
import pytest

from spice import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
import loop as bench  # noqa: E402  (benches/loop.py)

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


# the oscillator runs: schedule, vctrl staircase, rest holds, kick and the read

def evaluate(expr, t):
    """An ngspice B-source expression of time, evaluated with numpy."""
    code = expr.replace("^", "**").replace("tanh", "np.tanh").replace("exp", "np.exp")
    return eval(code, {"np": np, "time": t})


def read_windows(sched):
    return [(s[3], s[4]) for s in sched]


def test_schedule_order_and_margins():
    sched = bench.osc_schedule(4)
    assert len(sched) == 4
    assert sched[0][:2] == (None, None) and sched[0][2] == bench.T_START
    for k, (t_on, t_step, t_off, t_from, t_to) in enumerate(sched):
        assert t_to - t_from == pytest.approx(bench.T_READ)
        assert t_from - t_off >= 5 * bench.W_HOLD - 1e-15
        if k:
            assert t_on - sched[k - 1][4] >= 5 * bench.W_HOLD - 1e-15
            assert t_on < t_step < t_off < t_from
            assert t_off - t_step == pytest.approx(bench.T_HOLD)


def test_staircase_holds_each_point():
    vs = [0.5, 1.3, 0.9, 0.9, 0.6]
    sched = bench.osc_schedule(len(vs))
    expr = bench.staircase(vs[0], [(s[1], v) for s, v in zip(sched[1:], vs[1:])])
    for (t_from, t_to), v in zip(read_windows(sched), vs):
        t = np.linspace(t_from, t_to, 200)
        np.testing.assert_allclose(evaluate(expr, t), v, atol=1e-7)
    mid = sched[1][1]
    assert evaluate(expr, mid) == pytest.approx(0.9, abs=1e-9)       # halfway from 0.5 to 1.3


def test_rest_hold_gate_and_currents():
    sched = bench.osc_schedule(3)
    text = bench.rest_hold("xvco", [(s[0], s[2]) for s in sched], bank="xb%d_x%s")
    gate = text.splitlines()[0].split(" v = ")[1]
    assert evaluate(gate, 1e-9) == pytest.approx(1.0, abs=1e-6)
    for t_on, t_step, t_off, t_from, t_to in sched:
        t = np.linspace(t_from, t_to, 200)
        assert np.max(np.abs(evaluate(gate, t))) < 1e-4
        if t_step is not None:
            assert evaluate(gate, t_step + 1e-9) == pytest.approx(1.0, abs=3e-3)
    # equal currents on both nodes of a pair, out of the node while its mean is above rest
    lines = text.splitlines()
    gp = [l for l in lines if l.startswith("Bhp0 ")][0]
    gn = [l for l in lines if l.startswith("Bhn0 ")][0]
    assert gp.startswith("Bhp0 xvco.xtank.gp 0 i = ") and gn.startswith("Bhn0 xvco.xtank.gn 0 i = ")
    assert gp.split(" i = ")[1] == gn.split(" i = ")[1]
    assert gp.endswith("*v(hold)*(v(hf0) - v(hr0))")
    assert "Bhq0 hq0 0 v = 0.5*(v(xvco.xtank.gp) + v(xvco.xtank.gn))" in text
    assert len([l for l in lines if l.startswith("Bhp")]) == 7
    assert "Bhp6 xvco.xtank.xb4_xp 0 i = " in text and "Bhn6 xvco.xtank.xb4_xn 0 i = " in text


def test_bank_form_schematic_extracted_and_neither(monkeypatch):
    schematic = ".subckt tank_caps outp outn\nxb0 outp outn band0 vdd vss tank_caps_bit n=1\n" \
                ".ends\n.subckt tank_caps_bit outp outn band vdd vss n='1'\n.ends\n"
    extracted = ".subckt tank_caps outp outn\nCw1 xb0_xp vss 1f\nCw2 xb4_xn vss 1f\n.ends\n"
    assert bench.bank_form(schematic) == "xb%d.x%s"
    assert bench.bank_form(extracted) == "xb%d_x%s"
    for text in (".subckt tank_caps outp outn\nXMs0 x0p band0 x0n vss nfet\n.ends\n", ""):
        with pytest.raises(bench.BenchError):
            bench.bank_form(text)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError):
        bench.rest_pairs("xvco")


def test_kick_charge():
    line = bench.kick("outp", "outn")
    assert line.startswith("Bkick outp outn i = ")
    t = np.linspace(0, 1e-9, 20001)
    i = evaluate(line.split(" i = ")[1], t)
    q = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    assert q == pytest.approx(bench.Q_KICK, rel=1e-4)
    assert t[np.argmax(i)] == pytest.approx(bench.T_KICK, abs=1e-13)


def sine_run(sched, vs, freqs, dt=1e-12):
    """A tank signal whose frequency is freqs[k] over read window k, and its held vctrl."""
    t = np.arange(0.0, sched[-1][4] + 1e-9, dt)
    f = np.full_like(t, freqs[0])
    vctrl = np.full_like(t, vs[0])
    for (t_on, t_step, t_off, t_from, t_to), v, fk in zip(sched[1:], vs[1:], freqs[1:]):
        f[t >= t_step] = fk
        vctrl[t >= t_step] = v
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[1:] * dt)))
    return t, np.sin(phase + 0.3), vctrl


def test_read_points_known_frequencies():
    vs = [0.9, 0.5, 1.3]
    freqs = [2.40e9, 2.45e9, 2.35e9]
    sched = bench.osc_schedule(3)
    t, vd, vctrl = sine_run(sched, vs, freqs)
    np.testing.assert_allclose(bench.read_points(t, vd, vctrl, sched, vs), freqs, rtol=2e-6)
    # the other order of the same points
    t, vd, vctrl = sine_run(sched, vs[::-1], freqs[::-1])
    np.testing.assert_allclose(bench.read_points(t, vd, vctrl, sched, vs[::-1]), freqs[::-1],
                               rtol=2e-6)


def test_read_points_unheld_short_or_garbled_fails():
    vs = [0.9, 0.5]
    sched = bench.osc_schedule(2)
    t, vd, vctrl = sine_run(sched, vs, [2.4e9, 2.45e9])
    with pytest.raises(BenchError):
        bench.read_points(t, vd, vctrl, sched, [0.9, 0.6])          # vctrl elsewhere
    with pytest.raises(BenchError):
        bench.read_points(t, vd, vctrl, sched, vs[:1])              # windows and points differ
    cut = t < sched[-1][3] + 0.5 * bench.T_READ
    with pytest.raises(BenchError):
        bench.read_points(t[cut], vd[cut], vctrl[cut], sched, vs)   # run cut short
    bad = vctrl.copy()
    bad[np.searchsorted(t, 0.5 * (sched[1][3] + sched[1][4]))] = np.nan
    with pytest.raises(BenchError):
        bench.read_points(t, vd, bad, sched, vs)


# port_charge: the charge of a vctrl step over whole periods, less the leak before it

def port_run(q=15.7e-15, leak=2e-9, tau=7.5e-9, t_step=65e-9, t_end=135e-9, dt=2e-12):
    t = np.arange(0.0, t_end + 0.5e-9, dt)
    vd = np.sin(2 * np.pi * 2.4e9 * t + 0.2)
    after = np.clip(t - t_step, 0.0, None)
    # ngspice's sign: a source that delivers charge into vctrl carries a negative current
    i = leak - (t >= t_step) * q / tau * np.exp(-after / tau)
    return t, vd, i, t_step, t_end


def test_port_charge_known():
    t, vd, i, t_step, t_end = port_run()
    assert bench.port_charge(t, vd, i, t_step, t_end) == pytest.approx(15.7e-15, rel=2e-3)
    t, vd, i, t_step, t_end = port_run(q=31.4e-15, leak=-5e-9)
    assert bench.port_charge(t, vd, i, t_step, t_end) == pytest.approx(31.4e-15, rel=2e-3)
    t, vd, i, t_step, t_end = port_run(q=-15.7e-15)
    assert bench.port_charge(t, vd, i, t_step, t_end) == pytest.approx(-15.7e-15, rel=2e-3)


def test_port_charge_short_or_garbled_fails():
    t, vd, i, t_step, t_end = port_run()
    late = t > t_step - 30e-9
    with pytest.raises(BenchError):
        bench.port_charge(t[late], vd[late], i[late], t_step, t_end)
    early = t < t_end - 20e-9
    with pytest.raises(BenchError):
        bench.port_charge(t[early], vd[early], i[early], t_step, t_end)
    i = i.copy()
    i[100] = np.nan
    with pytest.raises(BenchError):
        bench.port_charge(t, vd, i, t_step, t_end)


# run a's early stop: ngspice ends at the first check where fdiv holds STOP_PPM with pe low

def _stop_deck(f, pe_level):
    return ("run a's stop\nBf fdiv 0 v = 0.9 + 0.9*sin(2*pi*%g*time)\nRf fdiv 0 1k\n"
            "Vpe pe 0 %g\n.control\nset num_threads=1\nset filetype=binary\n"
            "stop when time > 2e-6\ntran 100p 3e-6 0 100p\n%swrite a.raw v(fdiv)\n.endc\n.end\n"
            % (f, pe_level, bench.settled_or_resume([2.5e-6], 1.8)))


@pytest.mark.parametrize("f, pe_level, t_end", [
    (1e8, 0.0, 2.0e-6),            # on frequency: stops at the first check
    (1e8 * (1 + 4e-6), 0.0, 2.0e-6),
    (1e8 * (1 + 8e-6), 0.0, 3.0e-6),   # within the lock window's 10 ppm, not the stop's 5
    (1e8 * (1 - 8e-6), 0.0, 3.0e-6),
    (1e8, 1.8, 3.0e-6),            # pe high: never stops early
])
def test_run_a_stops_only_when_settled(tmp_path, f, pe_level, t_end):
    bench.run(_stop_deck(f, pe_level), "a", str(tmp_path))
    t = bench.read_raw(str(tmp_path / "a.raw"))["time"]
    assert t[-1] == pytest.approx(t_end, abs=1e-9)
