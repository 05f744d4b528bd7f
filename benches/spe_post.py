#!/usr/bin/env python3
"""Static phase error from the spe bench's runs: the zero of the pump's net charge against fdiv's
offset behind ref, read from the deck's log in $SIGNOFF_DIR."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import BenchError, finite  # noqa: E402

RUNS = (2, 3)


def printed(text, name):
    """The one number printed as `name = number`."""
    found = re.findall(r"(?m)^\s*%s\s*=\s*(\S*)\s*$" % name, text)
    if len(found) != 1:
        raise BenchError("%s printed %d times" % (name, len(found)))
    try:
        return float(found[0])
    except ValueError:
        raise BenchError("%s = %r is not a number" % (name, found[0])) from None


def read_points(text):
    """(offsets in ps, charges in fC) of the deck's runs, spe_runs of them, from its spe_dtK_ps
    and spe_qK_fc lines. Each must be printed exactly once, as a number, and no run beyond."""
    runs = printed(text, "spe_runs")
    if runs not in RUNS:
        raise BenchError("spe_runs = %g, not one of %s" % (runs, RUNS))
    runs = int(runs)
    if re.search(r"(?m)^\s*spe_(dt|q)%d_" % (runs + 1), text):
        raise BenchError("a run past spe_runs = %d printed" % runs)
    dts = [printed(text, "spe_dt%d_ps" % k) for k in range(1, runs + 1)]
    qs = [printed(text, "spe_q%d_fc" % k) for k in range(1, runs + 1)]
    finite("spe points", dts, qs)
    return np.array(dts), np.array(qs)


def zero_crossing(dts, qs):
    """The offset at which the charge is zero, by linear interpolation between the two neighbouring
    offsets (in offset order) that bracket it; of several such pairs, the closest pair."""
    dt = np.asarray(dts, dtype=float)
    q = np.asarray(qs, dtype=float)
    if dt.shape != q.shape or dt.ndim != 1 or dt.size < 2:
        raise BenchError("need two or more offsets with a charge each")
    finite("zero_crossing", dt, q)
    order = np.argsort(dt, kind="stable")
    dt, q = dt[order], q[order]
    best = None
    for i in range(dt.size - 1):
        if q[i] == 0.0:
            return float(dt[i])
        width = dt[i + 1] - dt[i]
        if q[i] * q[i + 1] < 0 and width > 0 and (best is None or width < best[0]):
            best = (width, i)
    if q[-1] == 0.0:
        return float(dt[-1])
    if best is None:
        raise BenchError("the charge does not change sign over offsets %s" % np.array2string(dt))
    i = best[1]
    return float(dt[i] - q[i] * (dt[i + 1] - dt[i]) / (q[i + 1] - q[i]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    with open(os.path.join(folder, "run.log")) as f:
        dts, qs = read_points(f.read())
    zero = zero_crossing(dts, qs)
    print("spe_signed_ps = %.3f" % zero)
    print("spe_ps = %.3f" % abs(zero))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print("spe_post: %s" % error, file=sys.stderr)
        sys.exit(1)
