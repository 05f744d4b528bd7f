import math

import numpy as np
import pytest

from spice import BenchError
import loopmath
import loopmeas
import loopstep
import loop as bench  # noqa: E402  (benches/loop.py)

TWO_PI = 2 * math.pi
# a loop of LAZOR's size: pump current, gain, N, R, C1, C2 (the pump's side), sampling delay
LOOP = dict(icp=258e-6, kvco_hz=60e6, n=24, r=28e3, c1=24.5e-12, c2=1.07e-12, tau=5.7e-9)
T_REF = 1 / 101.4e6


def response(loop, gain=1.0, delay=0.0, count=70):
    lp = dict(loop)
    icp, tau = lp.pop("icp"), lp.pop("tau")
    t = np.arange(count) * T_REF
    return t, loopmath.phase_step_error(t, icp * gain, tau=tau + delay, **lp)[0]


# the filter with the tank's series resistor

def test_filter_with_r3_against_the_network():
    s = 1j * TWO_PI * np.array([1e5, 2e6, 5e7])
    r, c1, c2, r3, c3 = 20e3, 40e-12, 0.3e-12, 1.7e3, 0.9e-12
    z_node = 1 / (s * c2 + 1 / (r + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    want = z_node * (1 / (s * c3)) / (r3 + 1 / (s * c3))
    np.testing.assert_allclose(loopmath.filter_impedance(s, r, c1, c2, r3, c3), want, rtol=1e-12)
    # without the resistor the port is part of C2
    np.testing.assert_allclose(loopmath.filter_impedance(s, r, c1, c2, 0.0, c3),
                               loopmath.filter_impedance(s, r, c1, c2 + c3), rtol=1e-12)


def test_r3_pole_takes_its_phase_at_crossover():
    """The port behind R3 is still part of C2 at the crossover; the pole R3 C3 (about 100 MHz)
    takes about atan(w_c R3 C3) of margin."""
    base = loopmath.margin(**dict(LOOP, c2=0.17e-12, c3=0.9e-12))
    fc, pm = loopmath.margin(**dict(LOOP, c2=0.17e-12, r3=1.7e3, c3=0.9e-12))
    lag = math.degrees(math.atan(TWO_PI * fc * 1.7e3 * 0.9e-12))
    assert fc == pytest.approx(base[0], rel=0.02)
    assert base[1] - pm == pytest.approx(lag, rel=0.3)


# the phase error's step response

def test_expm_known():
    a = np.array([[0.0, 1.0], [-4.0, 0.0]])          # a harmonic oscillator, w = 2
    want = np.array([[math.cos(2), math.sin(2) / 2], [-2 * math.sin(2), math.cos(2)]])
    np.testing.assert_allclose(loopmath.expm(a), want, atol=1e-12)
    np.testing.assert_allclose(loopmath.expm(np.zeros((3, 3))), np.eye(3))


def test_step_error_second_order_closed_form():
    """C2 and the delay negligible: E(s)/s = s / (s^2 + 2 zeta wn s + wn^2)."""
    icp, k, n, r, c1 = 200e-6, 50e6, 24, 20e3, 20e-12
    wn = math.sqrt(icp * k / (n * c1))
    zeta = icp * k * r / n / (2 * wn)
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 1e-6, 200)
    want = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    got = loopmath.phase_step_error(t, icp, k, n, r, c1, 1e-17)[0]
    np.testing.assert_allclose(got, want, atol=2e-3)
    assert got[0] == pytest.approx(1.0)


def test_step_error_delay_shifts_the_start():
    t = np.arange(0, 12e-9, 0.5e-9)
    e = loopmath.phase_step_error(t, LOOP["icp"], LOOP["kvco_hz"], LOOP["n"], LOOP["r"],
                                  LOOP["c1"], LOOP["c2"], 6e-9)[0]
    assert np.all(e[t <= 6e-9] == 1.0)
    assert e[-1] < 1.0


def test_step_error_bad_input_fails():
    with pytest.raises(ValueError):
        loopmath.phase_step_error([0, np.nan], 1e-4, 5e7, 24, 2e4, 2e-11, 1e-12)
    with pytest.raises(ValueError):
        loopmath.phase_step_error([0, 1e-9], -1e-4, 5e7, 24, 2e4, 2e-11, 1e-12)


# the fit

def test_fit_finds_gain_and_delay():
    t, e = response(LOOP, gain=1.3, delay=0.6e-9)
    gain, delay, rms = loopmeas.fit_step(t, e, LOOP)
    assert gain == pytest.approx(1.3, rel=0.01)
    assert delay == pytest.approx(0.6e-9, abs=0.1e-9)
    assert rms < 1e-3
    fc, pm = loopmath.margin(LOOP["icp"] * gain, LOOP["kvco_hz"], LOOP["n"], LOOP["r"],
                             LOOP["c1"], LOOP["c2"], LOOP["tau"] + delay)
    want = loopmath.margin(LOOP["icp"] * 1.3, LOOP["kvco_hz"], LOOP["n"], LOOP["r"], LOOP["c1"],
                           LOOP["c2"], LOOP["tau"] + 0.6e-9)
    assert fc == pytest.approx(want[0], rel=0.01)
    assert pm == pytest.approx(want[1], abs=0.3)


def test_fit_sees_a_factor_of_two_either_way():
    for g in (0.5, 2.0):
        t, e = response(LOOP, gain=g)
        assert loopmeas.fit_step(t, e, LOOP)[0] == pytest.approx(g, rel=0.02)


def test_fit_with_r3():
    lp = dict(LOOP, c2=0.3e-12, r3=1.7e3, c3=0.9e-12)
    t, e = response(lp, gain=0.8, delay=-0.5e-9)
    gain, delay, _ = loopmeas.fit_step(t, e, lp)
    assert gain == pytest.approx(0.8, rel=0.01)
    assert delay == pytest.approx(-0.5e-9, abs=0.1e-9)


def test_fit_off_the_grid_or_garbled_fails():
    t, e = response(LOOP, gain=5.0)
    with pytest.raises(BenchError):
        loopmeas.fit_step(t, e, LOOP)
    t, e = response(LOOP)
    e[5] = np.nan
    with pytest.raises(BenchError):
        loopmeas.fit_step(t, e, LOOP)
    with pytest.raises(BenchError):
        loopmeas.fit_step(t[:5], e[:5], LOOP)


# the bench's start point and the tank's resistor

def test_start_point_known_and_far_fails():
    assert bench.start_point((0.7, 0.74), (2.436e9, 2.4336e9), 2.4348e9) == pytest.approx(0.72)
    assert bench.start_point((0.74, 0.7), (2.4336e9, 2.436e9), 2.4348e9) == pytest.approx(0.72)
    with pytest.raises(BenchError):
        bench.start_point((0.7, 0.74), (2.436e9, 2.4336e9), 2.45e9)
    with pytest.raises(BenchError):
        bench.start_point((0.7, 0.74), (2.436e9, 2.436e9), 2.436e9)


TANK = """
.subckt tank_caps outp outn vctrl band4 band3 band2 band1 band0 vb vdd vss
X1 vctrl a_12_34# vss sky130_fd_pr__res_high_po_0p69 l=2
X2 vss gp vss sky130_fd_pr__res_high_po_0p35 l=2
X3 a_12_34# gp a_12_34# a_12_34# sky130_fd_pr__pfet_01v8 l=0.15 w=250
.ends
.subckt other a b
X9 vctrl b vss sky130_fd_pr__res_high_po_0p35 l=5
.ends
"""


def test_port_resistor_found_or_absent():
    assert bench.port_resistor(TANK) == ("sky130_fd_pr__res_high_po_0p69", "l=2")
    assert bench.port_resistor(TANK.replace("X1 vctrl", "X1 vx")) is None
    with pytest.raises(BenchError):
        bench.port_resistor(TANK.replace("X2 vss gp", "X2 vctrl gp"))
    with pytest.raises(BenchError):
        bench.port_resistor(".subckt other a b\n.ends\n")


def test_fastest_code_is_one_count_short():
    import cal
    f_ref = 101.3e6
    count = lambda f: cal.count(f, f_ref, cal.TRIM_CYCLES)  # noqa: E731
    f_low = 2.46e9
    f_high = f_low - 28.5 * 2 * f_ref / cal.TRIM_CYCLES        # 28 counts apart at their floors
    assert count(f_low) - count(f_high) == 28
    code, dcount, ok = loopstep.fastest_code((f_low, f_high), f_ref, "low")
    assert dcount == 27 and ok
    assert code == cal.trim_code(count(f_low), count(f_high) + 1, 24)[0]
    assert code > cal.trim_code(count(f_low), count(f_high), 24)[0]


def test_step_pair_response_cancels_what_the_runs_share():
    t, e = response(LOOP, count=80)
    start = 30e-12 * np.exp(-np.arange(80) / 15.0) + 22e-12        # the start's own settling
    step = 98.7e-12
    up = start.copy()
    down = start.copy()
    up[5:] += step * e[:75]
    down[5:] -= step * e[:75]
    got = loopmeas.step_pair_response(up, down, 5, step, 60)
    np.testing.assert_allclose(got, e[:60], atol=1e-12)
    # steps of another size or sign show
    assert loopmeas.step_pair_response(up, down, 5, 2 * step, 60)[0] == pytest.approx(0.5)
    assert loopmeas.step_pair_response(down, up, 5, step, 60)[0] == pytest.approx(-1.0)


def test_step_pair_response_parted_or_short_fails():
    up = np.zeros(70)
    down = np.zeros(70)
    down[2] = 5e-12                                                   # parted before the step
    with pytest.raises(BenchError):
        loopmeas.step_pair_response(up, down, 5, 98.7e-12, 60)
    with pytest.raises(BenchError):
        loopmeas.step_pair_response(np.zeros(50), np.zeros(50), 5, 98.7e-12, 60)
    with pytest.raises(BenchError):
        loopmeas.step_pair_response(np.zeros(70), np.zeros(70), 5, -1e-12, 60)
