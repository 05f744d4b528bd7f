#!/usr/bin/env python3
"""Draws doc/plots/lock_tt.png, the lock transient of the loop bench at one corner: vctrl of the
whole transistor PLL and of the behavioural loop from the same start, and the transistor loop's
fdiv frequency error (each fdiv period against 1/f_ref).

    python3 doc/plots/plot_lock.py [RUN_DIR] [COMMIT]

RUN_DIR is the loop bench's run folder (default: build/signoff/lazor.sim.loop/spec/loop/tt, as
`signoff sim signoff/lazor.toml loop --corner tt` leaves it); it reads pll.raw and beh/loop_beh.raw
there. The title names the bench, the corner and the commit. Generated file: redraw, don't edit.
"""
import os
import subprocess
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from spice import read_raw, rising_edges  # noqa: E402

F_REF = 100e6


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        ROOT, "build/signoff/lazor.sim.loop/spec/loop/tt")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    corner = os.path.basename(os.path.normpath(run))
    tr = read_raw(os.path.join(run, "pll.raw"))
    be = read_raw(os.path.join(run, "beh", "loop_beh.raw"))
    t = tr["time"]
    edges = rising_edges(t, tr["v(fdiv)"], float(np.max(tr["v(ref)"])) / 2)
    err_ppm = ((1.0 / np.diff(edges)) / F_REF - 1.0) * 1e6

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    a1.plot(t * 1e6, tr["v(vctrl)"], lw=0.6, label="transistor PLL")
    a1.plot(be["time"] * 1e6, be["v(vctrl)"], lw=1.0, label="behavioural loop")
    a1.set_ylabel("vctrl (V)")
    a1.legend(fontsize=8)
    a1.grid(alpha=0.3)
    a2.plot(edges[1:] * 1e6, err_ppm, ".", ms=2)
    a2.set_yscale("symlog", linthresh=10)
    a2.axhspan(-10, 10, color="g", alpha=0.15, label="±10 ppm")
    a2.set_ylabel("fdiv period error (ppm)")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    fig.suptitle("LAZOR lock transient: loop bench, corner %s, commit %s" % (corner, commit),
                 fontsize=10)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "plots", "lock_%s.png" % corner)
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
