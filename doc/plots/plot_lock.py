#!/usr/bin/env python3
"""Draws doc/plots/lock_CORNER.png from a loop bench run folder: run a's lock transient (vctrl and
c1top, and each fdiv period's error) and run b's phase error at each reference edge around the
step, beside the model's from the same start and step.

    python3 doc/plots/plot_lock.py [RUN_DIR] [COMMIT]

RUN_DIR defaults to build/signoff/lazor.sim.loop/spec/loop/tt, as `signoff sim signoff/lazor.toml
loop --corner tt` leaves it; it reads run_a.raw, run_b.raw and model/*_events.txt there. The title
names the bench, the corner and the commit. Generated file: redraw, don't edit.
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
sys.path.insert(0, os.path.join(ROOT, "model"))
from spice import read_raw, rising_edges  # noqa: E402
import loopmeas  # noqa: E402
import beh  # noqa: E402

# benches/loop.py, for the run's timing (model/loopmath.py has the same module name)
import loop  # noqa: E402  (benches/loop.py)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        ROOT, "build/signoff/lazor.sim.loop/spec/loop/tt")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    corner = os.path.basename(os.path.normpath(run))
    a = read_raw(os.path.join(run, "run_a.raw"))
    b = read_raw(os.path.join(run, "run_b.raw"))
    vdd = float(np.max(b["v(ref)"]))
    ta = a["time"]
    fa = rising_edges(ta, a["v(fdiv)"], vdd / 2)
    err_ppm = ((1.0 / np.diff(fa)) / loop.F_REF - 1.0) * 1e6

    tb = b["time"]
    eb = loopmeas.edge_errors(rising_edges(tb, b["v(ref)"], vdd / 2),
                              rising_edges(tb, b["v(fdiv)"], vdd / 2),
                              loop.T_REL + 0.5 * loop.T_REF, loop.T_REF)
    em = loopmeas.edge_errors(beh.rising_events(os.path.join(run, "model", "ref_events.txt")),
                              beh.rising_events(os.path.join(run, "model", "fdiv_events.txt")),
                              loop.T_REL + 0.5 * loop.T_REF, loop.T_REF)
    n = loop.N_PRE + loop.N_AFTER

    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6.4, 7.2))
    a1.plot(ta * 1e6, a["v(vctrl)"], lw=0.6, label="vctrl")
    a1.plot(ta * 1e6, a["v(c1top)"], lw=1.0, label="c1top")
    a1.set_ylabel("run a (V)")
    a1.set_xlabel("time (us)")
    a1.legend(fontsize=8)
    a1.grid(alpha=0.3)
    a2.plot(fa[1:] * 1e6, err_ppm, ".", ms=2)
    a2.set_yscale("symlog", linthresh=10)
    a2.axhspan(-10, 10, color="g", alpha=0.15, label="±10 ppm")
    a2.set_ylabel("run a: fdiv period error (ppm)")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    k = np.arange(1, n + 1)
    a3.plot(k, eb[:n] * 1e12, "o-", ms=3, label="run b, transistors")
    a3.plot(k, em[:n] * 1e12, "s--", ms=3, label="model, same start and step")
    a3.axvline(loop.N_PRE + 0.5, color="k", lw=0.6)
    a3.set_xlabel("reference edge after the release (step of %.0f ps after edge %d)"
                  % (loop.STEP * 1e12, loop.N_PRE))
    a3.set_ylabel("fdiv - ref (ps)")
    a3.legend(fontsize=8)
    a3.grid(alpha=0.3)
    fig.suptitle("LAZOR lock: loop bench runs a and b, corner %s, commit %s" % (corner, commit),
                 fontsize=10)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "plots", "lock_%s.png" % corner)
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
