"""LAZOR calibration arithmetic: the band search by count and the pump trim that ctrl runs.

The loop bench applies it to the transistor oscillator's frequencies at its corner, the model will
apply it to the behavioural oscillator, and the logic bench checks ctrl against it, so each formula
is written here once.

fcnt counts rising edges of the divide-by-2 clock over a window of reference cycles:

    count  = floor(f_vco / 2 * cycles / f_ref)
    target = N / 2 * cycles                   (the count of a locked oscillator)

Band search: band = 1 switches a bank unit in, so a higher band code is a lower frequency. Bits go
MSB first with vctrl on the 0.9 V tap; a trial bit stays set while the count is still at or above
the target. The search ends on the lowest-frequency band at or above the target. Bit 0's trial is
that band or the next, so one more 128-cycle count gives the pair on both sides of the target,
and the nearer is kept (the design review, R1).

Trim: with the band chosen, the counts at the 0.7 V and 1.1 V taps give the oscillator's gain,

    dcount = count(0.7 V) - count(1.1 V)       (positive: K_vco < 0)
    code   = clamp(round(TRIM_K * N / dcount), 1, 31)

so that I_cp K_vco / N, and with it the crossover, holds. TRIM_K comes from the exact crossover of
model/loopmath.py at the design point (see trim_k_design).
"""

import math

# taps as fractions of vdd: 0.7, 0.9 and 1.1 V at 1.8 V
TAP_LOW = 7.0 / 18.0
TAP_MID = 9.0 / 18.0
TAP_HIGH = 11.0 / 18.0

# reference cycles counted, bits 4..0, then the neighbour and each trim tap
SEARCH_CYCLES = (32, 32, 32, 128, 128)
NEIGHBOUR_CYCLES = 128
TRIM_CYCLES = 512

CODE_MIN, CODE_MAX = 1, 31
BANDS = 32

# trim target, the ctrl's TRIM_K register at reset: the design point's exact crossover raised by
# TRIM_CENTRE. K_vco is not flat over the lock window: at ss_hot a search error of 0.6 step on the
# slower side of the middle tap leaves the loop near 1.09 V, where the slope is 38-45 MHz/V, and on
# the faster side near 0.65 V, where it is 58-65 MHz/V, so the slowest lock point there has 0.63
# of the fastest's crossover. The raise puts that spread in the middle of 1.5-2.5 MHz; the other
# corners' spreads are narrower and sit inside it.
TRIM_CENTRE = 1.09
TRIM_K = 59

# The design point that TRIM_K is taken from: the filter and the vctrl node as the model bench
# measured them at tt (R, C1, C2 of the pump's node with the filter's own 0.8 pF, and the
# oscillator's 0.89 pF port behind the tank's 1.47 kOhm port resistor), and the pump's charge per
# unit phase error for one code step into that node in the steady state: 31.42 uA of DC current
# times 0.796, because the pump gives part of each pulse back as vctrl swings
# (doc/notes/model-pump-gain.md).
DESIGN = dict(fc_hz=2e6, kvco_hz=48e6, n=24, f_ref=100e6, r=10.007e3, c1=47.01e-12, c2=0.958e-12,
              r3=1.4677e3, c3=0.8905e-12, icp_lsb=25.01e-6, vdd=1.8)


def count(f_vco, f_ref, cycles):
    """fcnt's count of the /2 clock over `cycles` reference periods."""
    if f_vco < 0 or f_ref <= 0 or cycles <= 0:
        raise ValueError("count: f_vco >= 0, f_ref > 0 and cycles > 0 are needed")
    return int(math.floor(f_vco / 2.0 * cycles / f_ref))


def target(n, cycles):
    """The count that a locked oscillator gives: N/2 per reference cycle."""
    if n % 2:
        raise ValueError("N must be even (a /2 stage leads the chain)")
    return n // 2 * cycles


def band_search(count_at, n):
    """Binary search by count and the nearest-band step.

    count_at(band, cycles) returns the count of that band at the 0.9 V tap. Returns
    (band, found, trace): found is False when no two adjacent bands bracket the target (ctrl sets
    cal_err), trace lists (band, cycles, count, target) for every count taken, in order."""
    trace = []

    def take(band, cycles):
        c = count_at(band, cycles)
        trace.append((band, cycles, c, target(n, cycles)))
        return c

    band = 0
    for bit, cycles in zip(range(4, -1, -1), SEARCH_CYCLES):
        trial = band | (1 << bit)
        c = take(trial, cycles)
        if c >= target(n, cycles):
            band = trial

    # bit 0's trial, counted over NEIGHBOUR_CYCLES, is band or band + 1: count the other one
    goal = target(n, NEIGHBOUR_CYCLES)
    lo = band
    if lo == BANDS - 1:
        return lo, False, trace
    last_band, last_count = trace[-1][0], trace[-1][2]
    if last_band == lo:
        c_lo, c_hi = last_count, take(lo + 1, NEIGHBOUR_CYCLES)
    else:
        c_lo, c_hi = take(lo, NEIGHBOUR_CYCLES), last_count

    # A 32-cycle count can be one off near the target, and the pair then misses it: move the pair
    # one band (once) and count the new member.
    shifted = False
    while True:
        if c_lo < goal:
            if lo == 0 or shifted:
                return lo, False, trace
            lo, c_hi = lo - 1, c_lo
            c_lo = take(lo, NEIGHBOUR_CYCLES)
        elif c_hi >= goal:
            if lo + 1 == BANDS - 1 or shifted:
                return lo + 1, False, trace
            lo, c_lo = lo + 1, c_hi
            c_hi = take(lo + 1, NEIGHBOUR_CYCLES)
        else:
            break
        shifted = True

    # the nearer of the pair; a tie keeps the faster band
    band = lo + 1 if goal - c_hi < c_lo - goal else lo
    return band, True, trace


def trim_code(count_low, count_high, n, trim_k=TRIM_K):
    """Pump code from the counts at the 0.7 V and 1.1 V taps. Returns (code, dcount, in_range):
    in_range is False when dcount <= 0 or the unclamped code falls outside 1..31 (cal_err)."""
    dcount = count_low - count_high
    if dcount <= 0:
        return CODE_MAX, dcount, False
    # round half up in integers, as the logic does: floor((2 K N + d) / (2 d))
    raw = (2 * trim_k * n + dcount) // (2 * dcount)
    code = min(max(raw, CODE_MIN), CODE_MAX)
    return code, dcount, raw == code


def trim_k_design(design=DESIGN):
    """TRIM_K before TRIM_CENTRE, from the exact crossover of model/loopmath.py at the design point: the
    code that puts f_c at fc_hz, times the dcount that the design gain gives, over N (not
    rounded)."""
    import loopmath  # model/loopmath.py
    d = design
    icp = loopmath.icp_for_crossover(d["fc_hz"], d["kvco_hz"], d["n"], d["r"], d["c1"], d["c2"],
                                     d["r3"], d["c3"])
    dv = (TAP_HIGH - TAP_LOW) * d["vdd"]
    dcount = d["kvco_hz"] * dv / 2.0 * TRIM_CYCLES / d["f_ref"]
    return icp / d["icp_lsb"] * dcount / d["n"]
