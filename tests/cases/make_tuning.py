"""Writes tests/cases/tuning_tt.txt, the logic testbench's oscillator: f by band at vctrl 0.45 to
1.35 V in 50 mV steps, interpolated from the tuning.csv that the osc bench leaves in its run
folder. Usage: python3 tests/cases/make_tuning.py RUN_FOLDER COMMIT > tests/cases/tuning_tt.txt"""

import csv
import os
import sys

import numpy as np

GRID_MV = range(450, 1351, 50)


def read_curves(path):
    curves = {}
    with open(path) as f:
        for row in csv.reader(line for line in f if not line.startswith("#")):
            if len(row) != 3:
                raise ValueError("tuning.csv: bad row %r" % row)
            band, v, f_ghz = int(row[0]), float(row[1]), float(row[2])
            curves.setdefault(band, []).append((v, f_ghz))
    if sorted(curves) != list(range(32)):
        raise ValueError("tuning.csv: bands %s, not 0..31" % sorted(curves))
    return curves


def main():
    folder, commit = sys.argv[1], sys.argv[2]
    path = os.path.join(folder, "tuning.csv")
    with open(path) as f:
        title = f.readline().strip("# \n")
    curves = read_curves(path)
    print("# %s; osc bench run of commit %s, interpolated to a 50 mV grid" % (title, commit))
    print("# written by tests/cases/make_tuning.py: band, vctrl_mv, f_khz")
    for band in range(32):
        points = sorted(curves[band])
        v = np.array([p[0] for p in points])
        f = np.array([p[1] for p in points])
        if v[0] > 0.451 or v[-1] < 1.349:
            raise ValueError("band %d: tuning covers %.3f-%.3f V only" % (band, v[0], v[-1]))
        for mv in GRID_MV:
            print("%d %d %d" % (band, mv, round(float(np.interp(mv / 1000.0, v, f)) * 1e6)))


if __name__ == "__main__":
    main()
