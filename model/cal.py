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

Trim: with the band chosen, the counts at two adjacent taps give the oscillator's gain on the side
of the middle tap where the loop will lock. The search's last count of the chosen band says which
side that is: at or above the target, the band is fast at 0.9 V and vctrl must rise to lock, so the
trim counts at the 0.9 V and 1.1 V taps; below it, at the 0.7 V and 0.9 V taps. K_vco is not flat
over 0.6-1.2 V and its peak moves with temperature (0.75 V at ss_hot, 0.90 V at tt), so the slope
between adjacent taps is nearer the slope where the loop locks than the secant over both steps.

    dcount = count(lower tap) - count(upper tap)     (positive: K_vco < 0)
    code   = clamp(round(TRIM_K * N / (2 dcount)), 1, 31)

TRIM_K stays the product over the two tap steps (0.7-1.1 V), as 2 dcount is that span's count, so
that I_cp K_vco / N, and with it the crossover, holds. TRIM_K comes from the exact crossover of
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
# TRIM_CENTRE. K_vco is not flat over the lock window and the pump's charge per unit phase error
# is not flat in vctrl: at ss_hot the loop locks fastest on the low side near K_vco's peak (0.76 V,
# band 3 at 101.3 MHz, where the whole transistor loop crosses over 1.10 times the model's
# figure) and slowest where a search error of 0.6 step on the high side leaves it near 1.10 V
# (about 42 MHz/V against the high pair's 54). The raise puts the transistor loop's fastest point
# and the model's slowest inside 1.5-2.5 MHz; the other corners' spreads are narrower.
TRIM_CENTRE = 1.055
TRIM_K = 57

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


def lock_side(band, trace, n):
    """Which pair of taps the trim counts at: "high" (0.9 and 1.1 V) when the search's last
    128-cycle count of band is at or above the target, the loop then locking above the middle tap;
    "low" (0.7 and 0.9 V) when it is below."""
    for b, cycles, c, goal in reversed(trace):
        if b == band and cycles == NEIGHBOUR_CYCLES:
            return "high" if c >= goal else "low"
    raise ValueError("lock_side: band %d has no %d-cycle count in the trace" % (band, NEIGHBOUR_CYCLES))


def side_taps(side, taps):
    """The (lower, upper) tap voltages that the trim counts at, from taps = (low, mid, high)."""
    if side == "high":
        return taps[1], taps[2]
    if side == "low":
        return taps[0], taps[1]
    raise ValueError("side must be 'low' or 'high', not %r" % (side,))


# where a search error leaves the loop, and so whose pair of taps the trim reads there: the target
# above the band's middle-tap frequency ("faster") locks below the tap, and the other way round
SEARCH_ERROR_SIDE = {"faster": "low", "slower": "high"}


def side_codes(f_at, taps, fref, n, trim_k=TRIM_K):
    """The trim on each side of the middle tap: {side: (code, dcount, in_range)}, from f_at(v), the
    band's frequency at vctrl v, and taps = (low, mid, high)."""
    out = {}
    for side in ("low", "high"):
        lower, upper = side_taps(side, taps)
        out[side] = trim_code(count(f_at(lower), fref, TRIM_CYCLES),
                              count(f_at(upper), fref, TRIM_CYCLES), n, trim_k)
    return out


def trim_code(count_lower, count_upper, n, trim_k=TRIM_K):
    """Pump code from the counts at the lower and the upper of two adjacent taps. Returns (code,
    dcount, in_range): in_range is False when dcount <= 0 or the unclamped code falls outside
    1..31 (cal_err)."""
    dcount = count_lower - count_upper
    if dcount <= 0:
        return CODE_MAX, dcount, False
    # round half up in integers, as the logic does: floor((2 K N + 2 d) / (4 d))
    raw = (2 * trim_k * n + 2 * dcount) // (4 * dcount)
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
