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

Trim: with the band chosen, the counts at two taps give the oscillator's gain where the loop will
lock. The search's 128-cycle counts of the chosen band and its pair say where that is. At or above
the target, the band is fast at 0.9 V and vctrl must rise to lock: the trim counts at the 0.9 V
and 1.1 V taps. Below it, vctrl must fall; when the lock is near the middle tap, within a
NEAR_SHARE-th of the pair's band step,

    near = NEAR_SHARE (target - count(band)) < count(pair's faster) - count(pair's slower)

the trim counts at the 0.7 V and 1.1 V taps, across the middle tap, and else at 0.7 and 0.9 V.
K_vco is not flat over 0.6-1.2 V and its peak moves with temperature (0.75 V at ss_hot, 0.85 V at
tt, 0.95 V at ff_cold and at ss cold). At the cold corners it climbs by a third or more from the
0.7 V tap to the middle one, so the low pair reads a lock just below the middle tap short, and the
pair across the tap reads it nearer; above the tap the high pair spans the cold corners' peak.

    dcount = count(lower tap) - count(upper tap)     (positive: K_vco < 0)
    code   = clamp(round(TRIM_K * N * steps / (2 dcount)), 1, 63)

steps is the pair's span in tap steps (2 for 0.7-1.1 V, 1 for a side pair). TRIM_K stays the
product over the two tap steps (0.7-1.1 V), whose count is 2 dcount of one step, so that
I_cp K_vco / N, and with it the crossover, holds. TRIM_K comes from the exact crossover of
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

CODE_MIN, CODE_MAX = 1, 63
BANDS = 32

# a lock below the middle tap is near it within a quarter of the band step (a band step is about
# 0.2-0.45 V of vctrl at the middle tap over the corners). The side and the share were weighed on
# the model bench's tuning at tt, ss_hot, ff_cold and ss cold (scratch runs on a4174da's cells):
# the bandwidth after trim over the reference sweep and the search error's points spreads 1.688:1
# over the four corners, against 1.821:1 with the side pairs alone, 1.719:1 with a quarter step
# either side of the tap and 1.663:1 with 3/8 below it. 3/8 takes in the loop step bench's lock at
# ss_hot (101.3 MHz, band 3, 4 counts short of the target on a pair's step of 13), where the pair
# across the tap reads K_vco low, because it falls above the tap at ss_hot: code 26 for 24, and
# the whole transistor loop crossed over at 2.605 MHz (`signoff sim` of loop_step on that tree).
NEAR_SHARE = 4

# trim target, the ctrl's TRIM_K register at reset: the design point's exact crossover times
# TRIM_CENTRE. With an off slice's switches held open, the pump keeps 0.86-1.06 of its DC charge at
# every corner and tap (the model bench), so the design point is taken as it is. ss_hot's spread
# (1.40-2.42 MHz in the model) is wider than 1.5-2.5 MHz allows, and its fast end bounds TRIM_K.
TRIM_CENTRE = 1.0
TRIM_K = 45

# The design point that TRIM_K is taken from: the filter and the vctrl node as the model bench
# measured them at tt (R, C1, C2 of the pump's node with the filter's own 0.8 pF, and the
# oscillator's 0.89 pF port behind the tank's 1.47 kOhm port resistor), and the pump's charge per
# unit phase error for one code step into that node in the steady state: 31.42 uA of DC current
# times 0.954 (the model bench at tt in the CI run of d8e61d0, the pump's off slices holding their
# switches open; doc/notes/pump-off-slice-charge.md).
DESIGN = dict(fc_hz=2e6, kvco_hz=48e6, n=24, f_ref=100e6, r=10.007e3, c1=47.01e-12, c2=0.958e-12,
              r3=1.4677e3, c3=0.8905e-12, icp_lsb=29.97e-6, vdd=1.8)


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
    """Which side of the middle tap the loop will lock on: "high" when the search's last
    128-cycle count of band is at or above the target, "low" when it is below."""
    for b, cycles, c, goal in reversed(trace):
        if b == band and cycles == NEIGHBOUR_CYCLES:
            return "high" if c >= goal else "low"
    raise ValueError("lock_side: band %d has no %d-cycle count in the trace" % (band, NEIGHBOUR_CYCLES))


def trim_pair(band, trace, n):
    """The pair of taps that the trim counts at: "high" (0.9 and 1.1 V) when the lock is above the
    middle tap (lock_side), "both" (0.7 and 1.1 V) when it is below and near it (band short of the
    target by less than a NEAR_SHARE-th of the step to band - 1, the pair's faster band), else
    "low" (0.7 and 0.9 V). Each count is the search's last 128-cycle count of that band."""
    if lock_side(band, trace, n) == "high":
        return "high"
    last = {b: c for b, cycles, c, _ in trace if cycles == NEIGHBOUR_CYCLES}
    if band - 1 not in last:
        raise ValueError("trim_pair: band %d has no %d-cycle count in the trace"
                         % (band - 1, NEIGHBOUR_CYCLES))
    if NEAR_SHARE * (target(n, NEIGHBOUR_CYCLES) - last[band]) < last[band - 1] - last[band]:
        return "both"
    return "low"


def side_taps(pair, taps):
    """The (lower, upper) tap voltages that the trim counts at, from taps = (low, mid, high)."""
    if pair == "high":
        return taps[1], taps[2]
    if pair == "low":
        return taps[0], taps[1]
    if pair == "both":
        return taps[0], taps[2]
    raise ValueError("pair must be 'low', 'high' or 'both', not %r" % (pair,))


# tap steps that each pair spans
PAIR_STEPS = {"low": 1, "high": 1, "both": 2}

# where a search error leaves the loop, and so whose pair of taps the trim reads there: the target
# above the band's middle-tap frequency ("faster") locks below the tap, and the other way round;
# an error of half a band step or more is never near the middle tap
SEARCH_ERROR_SIDE = {"faster": "low", "slower": "high"}


def side_codes(f_at, taps, fref, n, trim_k=TRIM_K):
    """The trim on each pair of taps: {pair: (code, dcount, in_range)} for "low", "high" and
    "both", from f_at(v), the band's frequency at vctrl v, and taps = (low, mid, high)."""
    out = {}
    for pair in ("low", "high", "both"):
        lower, upper = side_taps(pair, taps)
        out[pair] = trim_code(count(f_at(lower), fref, TRIM_CYCLES),
                              count(f_at(upper), fref, TRIM_CYCLES), n, trim_k, PAIR_STEPS[pair])
    return out


def phase_codes(f_at, taps, pair, fref, n, trim_k=TRIM_K):
    """The codes that the trim on `pair` can give once the counter's phase is counted: each
    512-cycle count is its floor or one more, so dcount is one less, the same or one more than
    from the floors. Returns (codes, in_range): codes ordered from the highest to the lowest,
    in_range False when any of them falls outside 1..63."""
    lower, upper = side_taps(pair, taps)
    c_lower = count(f_at(lower), fref, TRIM_CYCLES)
    c_upper = count(f_at(upper), fref, TRIM_CYCLES)
    codes, ok = [], True
    for extra in (-1, 0, 1):
        code, _, good = trim_code(c_lower + extra, c_upper, n, trim_k, PAIR_STEPS[pair])
        codes.append(code)
        ok = ok and good
    return codes, ok


def trim_code(count_lower, count_upper, n, trim_k=TRIM_K, steps=1):
    """Pump code from the counts at the lower and the upper tap of a pair that spans `steps` tap
    steps. Returns (code, dcount, in_range): in_range is False when dcount <= 0 or the unclamped
    code falls outside 1..63 (cal_err)."""
    if steps not in (1, 2):
        raise ValueError("a pair spans 1 or 2 tap steps, not %r" % (steps,))
    dcount = count_lower - count_upper
    if dcount <= 0:
        return CODE_MAX, dcount, False
    # round half up in integers, as the logic does: floor((2 K N steps + 2 d) / (4 d))
    raw = (2 * trim_k * n * steps + 2 * dcount) // (4 * dcount)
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
