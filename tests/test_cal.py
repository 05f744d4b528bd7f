import math

import numpy as np
import pytest

import cal
import loopmath as linear  # model/loopmath.py


F_REF = 100e6
N = 24
F_TARGET = N * F_REF


def table(center_band, offset_steps, step=0.008, f_target=F_TARGET):
    """32 band centres at the 0.9 V tap, falling by `step` a band, with the target offset_steps of
    a band step above the centre of center_band."""
    f_center = f_target / (1 + offset_steps * step)
    return np.array([f_center * (1 + (center_band - b) * step) for b in range(32)])


def counter(freqs):
    return lambda band, cycles: cal.count(freqs[band], F_REF, cycles)


# count and target

def test_count_known():
    assert cal.count(2.4e9, F_REF, 128) == 1536
    assert cal.count(2.4e9 * (1 - 1e-4), F_REF, 128) == 1535     # floor, not round
    assert cal.count(1.2e9, F_REF, 32) == 192                     # /2 clock: a factor of 2 shows
    assert cal.target(24, 128) == 1536
    assert cal.target(16, 32) == 256


def test_count_and_target_bad_input_fails():
    with pytest.raises(ValueError):
        cal.count(2.4e9, 0, 128)
    with pytest.raises(ValueError):
        cal.count(-1.0, F_REF, 128)
    with pytest.raises(ValueError):
        cal.target(25, 128)


# band search: the nearest band (R1), from either side

@pytest.mark.parametrize("offset", [0.4, 0.6, 0.9, -0.4, -0.6, -0.9])
def test_search_ends_on_nearest_band(offset):
    for center in (3, 13, 20, 28):
        freqs = table(center, offset)
        band, found, trace = cal.band_search(counter(freqs), N)
        assert found
        nearest = int(np.argmin(np.abs(freqs - F_TARGET)))
        assert band == nearest, (center, offset, band, nearest)


def test_search_trace_order_and_windows():
    freqs = table(13, 0.2)                 # 12 above the target, 13 below and nearer
    band, found, trace = cal.band_search(counter(freqs), N)
    assert [t[0] for t in trace] == [16, 8, 12, 14, 13, 12]
    assert [t[1] for t in trace] == list(cal.SEARCH_CYCLES) + [128]
    assert band == 13 and found


def test_search_one_count_after_the_bits():
    # bit 0's trial is one of the pair, so the timeline's single neighbour count suffices
    for center in range(1, 31):
        for offset in (0.3, -0.3, 0.7, -0.7):
            _, found, trace = cal.band_search(counter(table(center, offset)), N)
            assert found and len(trace) == 6, (center, offset, trace)


def bumped(freqs, band, cycles, bump):
    """A counter that reads `bump` off on one band and window, as fcnt can near the target."""
    def count_at(b, c):
        return cal.count(freqs[b], F_REF, c) + (bump if (b, c) == (band, cycles) else 0)
    return count_at


def test_search_msb_count_one_high_moves_the_pair_down():
    # target 0.1 step above band 4's centre, so band 4 is a hair slow; its 32-cycle count read one
    # high keeps bit 2, every lower bit is then rejected and the pair (4, 5) misses the target
    freqs = table(4, 0.1)
    assert cal.count(freqs[4], F_REF, 32) == cal.target(N, 32) - 1
    band, found, trace = cal.band_search(bumped(freqs, 4, 32, +1), N)
    assert [t[0] for t in trace] == [16, 8, 4, 6, 5, 4, 3]
    assert found and band == 4


def test_search_msb_count_one_low_moves_the_pair_up():
    # target 0.1 step below band 4's centre: band 4 is a hair fast, read one low at bit 2
    freqs = table(4, -0.1)
    assert cal.count(freqs[4], F_REF, 32) == cal.target(N, 32)
    band, found, trace = cal.band_search(bumped(freqs, 4, 32, -1), N)
    assert [t[0] for t in trace] == [16, 8, 4, 2, 3, 4, 5]
    assert found and band == 4


def test_search_pair_missed_twice_fails():
    # both 128-cycle counts of the moved pair still below: no bracket, cal_err
    freqs = table(4, 0.1)
    def count_at(b, c):
        n = cal.count(freqs[b], F_REF, c)
        return n + 1 if (b, c) == (4, 32) else (n - 50 if b == 3 and c == 128 else n)
    band, found, _ = cal.band_search(count_at, N)
    assert not found and band == 3


def test_search_no_band_reaches_target_fails():
    too_slow = table(13, 0.0) * 0.8        # every band below the target
    band, found, _ = cal.band_search(counter(too_slow), N)
    assert not found and band == 0
    too_fast = table(13, 0.0) * 1.3        # every band above it
    band, found, _ = cal.band_search(counter(too_fast), N)
    assert not found and band == 31


# trim: code = clamp(round(TRIM_K N / (2 dcount)), 1, 63) over one tap step, out of range flagged (R3)

def test_trim_known():
    """TRIM_K 45 here, so that the rounding cases stay as written."""
    code, d, ok = cal.trim_code(1000 + 33, 1000, N, 45)
    assert (code, d, ok) == (16, 33, True)                       # 45 * 24 / 66 = 16.36
    code, d, ok = cal.trim_code(1000 + 24, 1000, N, 45)
    assert (code, ok) == (23, True)                               # 22.5 rounds up
    code, _, _ = cal.trim_code(1000 + 32, 1000, N, 45)
    assert code == 17                                             # 16.9
    code, _, _ = cal.trim_code(1000 + 34, 1000, N, 45)
    assert code == 16                                             # 15.9


def test_trim_sign_and_range():
    assert cal.trim_code(1000, 1033, N, 45) == (63, -33, False)      # swapped taps: K_vco > 0
    assert cal.trim_code(1000, 1000, N, 45) == (63, 0, False)        # dcount 0
    assert cal.trim_code(1001, 1000, N, 45) == (63, 1, False)        # 540: clamped
    assert cal.trim_code(5000, 1000, N, 45) == (1, 4000, False)      # 0.14: clamped
    assert cal.trim_code(1000 + 12, 1000, N, 45) == (45, 12, True)   # weak slope: bit 5 set
    code, _, ok = cal.trim_code(1000 + 4, 1000, N, 21)
    assert (code, ok) == (63, True)                              # 63.0, the top code
    code, _, ok = cal.trim_code(1000 + 3, 1000, N, 16)
    assert (code, ok) == (63, False)                             # 64: clamped


def test_lock_side_from_the_last_pair_count():
    """The band's last 128-cycle count at the middle tap: at or above the target, the loop locks
    above the tap and the trim counts at 0.9 and 1.1 V; below it, at 0.7 and 0.9 V."""
    goal = cal.target(N, 128)
    trace = [(4, 128, goal + 3, goal), (5, 128, goal - 9, goal)]
    assert cal.lock_side(4, trace, N) == "high"
    assert cal.lock_side(5, trace, N) == "low"
    assert cal.lock_side(4, [(4, 128, goal, goal)], N) == "high"      # on the target: the tie's band
    # a band counted twice: the later count is the one that the pair was judged on
    assert cal.lock_side(6, [(6, 128, goal + 1, goal), (6, 128, goal - 1, goal)], N) == "low"
    with pytest.raises(ValueError):
        cal.lock_side(7, trace, N)
    assert cal.side_taps("high", (0.7, 0.9, 1.1)) == (0.9, 1.1)
    assert cal.side_taps("low", (0.7, 0.9, 1.1)) == (0.7, 0.9)
    with pytest.raises(ValueError):
        cal.side_taps("middle", (0.7, 0.9, 1.1))


def test_search_side_agrees_with_the_chosen_band():
    """On a table whose target sits 0.3 step either side of band 10's tap, the search ends on
    band 10 and the side follows the target."""
    for offset, side in ((0.3, "low"), (-0.3, "high")):
        freqs = table(10, offset)
        band, found, trace = cal.band_search(counter(freqs), N)
        assert found and band == 10
        assert cal.lock_side(band, trace, N) == side


def test_trim_over_both_steps():
    """Over 0.7-1.1 V the count spans two tap steps: code = round(TRIM_K N / dcount)."""
    assert cal.trim_code(1000 + 66, 1000, N, 45, steps=2) == (16, 66, True)   # 45 * 24 / 66
    assert cal.trim_code(1000 + 48, 1000, N, 45, steps=2) == (23, 48, True)   # 22.5 rounds up
    assert cal.trim_code(1000 + 2, 1000, N, 45, steps=2) == (63, 2, False)    # 540: clamped
    with pytest.raises(ValueError):
        cal.trim_code(1066, 1000, N, 45, steps=3)


def test_trim_pair_near_the_middle_tap():
    """The pair of taps: above the target the high pair; below it both steps (0.7-1.1 V) when the
    chosen band's count is less than a quarter of the pair's step short of the target, else the
    low pair."""
    goal = cal.target(N, 128)
    # pair (4, 5) with a step of 40 counts: 9 short is near (36 < 40), 10 is not (40)
    for off, band, pair in ((0, 4, "high"), (9, 4, "high"), (9, 5, "both"), (10, 5, "low"),
                            (1, 5, "both")):
        trace = [(4, 128, goal + off if band == 4 else goal + 40 - off, goal),
                 (5, 128, goal + off - 40 if band == 4 else goal - off, goal)]
        assert cal.trim_pair(band, trace, N) == pair, (off, band)
    # the pair's counts are the last ones of each band: band 5 is 14 short of a step of 58
    trace = [(4, 128, goal + 2, goal), (5, 128, goal - 14, goal), (4, 128, goal + 44, goal)]
    assert cal.trim_pair(5, trace, N) == "both"                   # 56 against 58
    trace = [(4, 128, goal + 2, goal), (5, 128, goal - 15, goal), (4, 128, goal + 43, goal)]
    assert cal.trim_pair(5, trace, N) == "low"                    # 60 against 58
    with pytest.raises(ValueError):
        cal.trim_pair(5, [(5, 128, goal - 2, goal)], N)          # the pair's other band uncounted
    assert cal.side_taps("both", (0.7, 0.9, 1.1)) == (0.7, 1.1)
    assert cal.PAIR_STEPS == {"low": 1, "high": 1, "both": 2}


def test_search_pair_follows_the_target():
    """A target 0.1 step above band 10's tap frequency locks just below the tap: both steps; 0.1
    step below it locks above the tap: the high pair; 0.4 step above it: the low pair."""
    for offset, pair in ((0.1, "both"), (-0.1, "high"), (0.4, "low"), (-0.4, "high")):
        band, found, trace = cal.band_search(counter(table(10, offset)), N)
        assert found and band == 10
        assert cal.trim_pair(band, trace, N) == pair, offset


def test_trim_k_from_exact_crossover():
    k = cal.trim_k_design()
    assert abs(k * cal.TRIM_CENTRE - cal.TRIM_K) <= 0.5
    # the code follows 1/K_vco, so the crossover holds at any gain (unrounded code)
    d = cal.DESIGN
    fcs = []
    for kvco in (40e6, 64e6):
        dcount = kvco * (cal.TAP_HIGH - cal.TAP_LOW) * d["vdd"] / 2 * cal.TRIM_CYCLES / d["f_ref"]
        icp = cal.TRIM_K / cal.TRIM_CENTRE * N / dcount * d["icp_lsb"]
        fcs.append(linear.margin(icp, kvco, N, d["r"], d["c1"], d["c2"], 0.0, d["r3"],
                                 d["c3"])[0])
    assert fcs[0] == pytest.approx(fcs[1], rel=1e-9)
    assert fcs[0] == pytest.approx(2e6, rel=0.015)


def test_side_codes_read_each_pair():
    """A tuning that falls 60 MHz/V below 0.9 V and 40 above: each pair's code comes from its own
    counts, so the low side's (steeper) code is the smallest and the pair over both steps lies
    between the sides'."""
    f_at = lambda v: 2.4e9 - (60e6 * (v - 0.9) if v < 0.9 else 40e6 * (v - 0.9))  # noqa: E731
    codes = cal.side_codes(f_at, (0.7, 0.9, 1.1), F_REF, N)
    for side, (lower, upper) in (("low", (0.7, 0.9)), ("high", (0.9, 1.1)), ("both", (0.7, 1.1))):
        expect = cal.trim_code(cal.count(f_at(lower), F_REF, cal.TRIM_CYCLES),
                               cal.count(f_at(upper), F_REF, cal.TRIM_CYCLES), N,
                               steps=cal.PAIR_STEPS[side])
        assert codes[side] == expect
    assert codes["low"][0] < codes["both"][0] < codes["high"][0]
    assert cal.SEARCH_ERROR_SIDE == {"faster": "low", "slower": "high"}


def test_phase_codes_span_one_count_either_way():
    """A pair 25.6 counts apart: dcount 25, 26 or 27 with the counter's phase, so codes 27, 26 and
    25 at TRIM_K 57 and N = 24; a slope that asks for more than 63 at one phase is out of range."""
    fref = 100e6
    f_at = lambda v: 2.4e9 - 50e6 * (v - 0.9)  # noqa: E731
    codes, ok = cal.phase_codes(f_at, (0.7, 0.9, 1.1), "high", fref, N, 57)
    assert (codes, ok) == ([27, 26, 25], True)
    weak = lambda v: 2.4e9 - 20e6 * (v - 0.9)  # noqa: E731
    codes, ok = cal.phase_codes(weak, (0.7, 0.9, 1.1), "high", fref, N, 57)
    assert (codes, ok) == ([63, 62, 57], False)
