"""Cold-start cases of the logic testbench and what model/cal.py says each must end on.

Writes TRIM_K and the design point's pump step and filter, then one line a case: the analog model's settings (reference, N, a scale on the tuning table
that places the target, the oscillator's start, a count read one off, forced trim counts) and the
band, pump code and flags that the calibration arithmetic gives from the same counts. The bench
runs ctrl on each and compares. Usage: python3 tb/expect.py TUNING_TABLE > expected.txt"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import cal  # noqa: E402

GRID_MV = list(range(450, 1351, 50))


def read_table(path):
    table = {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError("tuning table: bad line %r" % line)
            band, mv, khz = (int(x) for x in fields)
            table[(band, mv)] = khz
    if len(table) != 32 * len(GRID_MV):
        raise ValueError("tuning table: %d points, not %d" % (len(table), 32 * len(GRID_MV)))
    return table


class Case:
    def __init__(self, name, table, f_ref=100e6, n=24, scale=1.0, start=20, bump=(-1, 0, 0),
                 force_dcount=-1):
        self.name, self.table, self.f_ref, self.n, self.scale = name, table, f_ref, n, scale
        self.start, self.bump, self.force_dcount = start, bump, force_dcount

    def f(self, band, mv):
        # same operations, in the same order, as the bench's model
        return self.table[(band, mv)] * 1000.0 * self.scale

    def count_at(self, band, cycles):
        c = cal.count(self.f(band, 900), self.f_ref, cycles)
        if (band, cycles) == self.bump[:2]:
            c += self.bump[2]
        return c

    def expect(self):
        """(found, band, code, ok, counts taken) from cal.py; a dead oscillator ends in cal_err."""
        if self.start < 0:
            return 0, 0, 0, 0, 0
        band, found, trace = cal.band_search(self.count_at, self.n)
        if not found:
            return 0, band, 0, 0, len(trace)
        pair = cal.trim_pair(band, trace, self.n)
        lower, upper = cal.side_taps(pair, (700, 900, 1100))
        if self.force_dcount >= 0:
            # the model's forced counts: 1.1 V its own, each tap step down force_dcount more
            base = cal.count(self.f(band, 1100), self.f_ref, cal.TRIM_CYCLES)
            counts = [base + (1100 - mv) // 200 * self.force_dcount for mv in (lower, upper)]
        else:
            counts = [cal.count(self.f(band, mv), self.f_ref, cal.TRIM_CYCLES) for mv in (lower, upper)]
        code, _, ok = cal.trim_code(counts[0], counts[1], self.n, steps=cal.PAIR_STEPS[pair])
        return 1, band, code, int(ok), len(trace)

    def line(self):
        found, band, code, ok, counts = self.expect()
        return "case %s %d %d %.17g %d %d %d %d %d %d %d %d %d %d" % (
            self.name, round(self.f_ref), self.n, self.scale, self.start, self.bump[0],
            self.bump[1], self.bump[2], self.force_dcount, found, band, code, ok, counts)


def placed(table, band, steps, n=24, f_ref=100e6):
    """Scale that puts N f_ref `steps` band steps from band's centre (0.9 V) toward the faster
    neighbour (steps > 0) or the slower one (steps < 0)."""
    f_band = table[(band, 900)] * 1000.0
    f_next = table[(band - 1 if steps > 0 else band + 1, 900)] * 1000.0
    return n * f_ref / (f_band + abs(steps) * (f_next - f_band))


def cases(table):
    out = []
    for center in (13, 4, 27):
        for steps in (0.4, 0.6, 0.9, -0.4, -0.6, -0.9):
            name = "search_b%02d_%s%02d" % (center, "up" if steps > 0 else "down", round(abs(steps) * 10))
            out.append(Case(name, table, scale=placed(table, center, steps)))
    out.append(Case("fref_97p5", table, f_ref=97.5e6))
    out.append(Case("fref_100", table, f_ref=100e6))
    out.append(Case("fref_102p5", table, f_ref=102.5e6))
    out.append(Case("n16", table, n=16, scale=placed(table, 13, 0.3, n=16)))
    out.append(Case("n26", table, n=26))
    out.append(Case("n30", table, n=30, scale=placed(table, 13, -0.3, n=30)))
    fastest = table[(0, 900)] * 1000.0
    slowest = table[(31, 900)] * 1000.0
    out.append(Case("no_band_too_slow", table, scale=2.4e9 / (fastest * 1.02)))
    out.append(Case("no_band_too_fast", table, scale=2.4e9 * 1.02 / slowest))
    nominal = placed(table, 13, 0.3)
    for d in (0, 1, 4000):
        out.append(Case("dcount_%d" % d, table, scale=nominal, force_dcount=d))
    # a target within a quarter of a band step of the middle tap: the trim reads 0.7-1.1 V
    for steps in (0.15, -0.15):
        out.append(Case("trim_near_%s" % ("up" if steps > 0 else "down"), table,
                        scale=placed(table, 13, steps)))
    out.append(Case("fcnt_one_high", table, scale=placed(table, 4, 0.1), bump=(4, 32, 1)))
    out.append(Case("fcnt_one_low", table, scale=placed(table, 4, -0.1), bump=(4, 32, -1)))
    # the first count (bit 4) sees no clock: read as "too slow", it would lose bit 4 of band 22
    out.append(Case("late_start", table, scale=placed(table, 22, 0.3), start=110))
    out.append(Case("no_oscillation", table, scale=nominal, start=-1))
    return out


def main():
    table = read_table(sys.argv[1])
    print("trim_k %d" % cal.TRIM_K)
    d = cal.DESIGN
    print("design %.17g %.17g %.17g %.17g" % (d["icp_lsb"], d["r"], d["c1"], d["c2"]))
    for case in cases(table):
        print(case.line())


if __name__ == "__main__":
    main()
