#!/usr/bin/env python3
"""Generates doc/plots/phase_noise.png: the output phase noise by source at the worst lock point of
a noise bench run (an estimate), from the run's phase_noise.txt.

    python3 doc/plots/plot_phase_noise.py [RUN_DIR] [COMMIT]

RUN_DIR defaults to build/signoff/lazor.sim.noise/spec/noise/ss_hot. The title names the bench,
the corner, the lock point and the commit. Generated file: redraw, don't edit.
"""
import os
import re
import subprocess
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise  # noqa: E402  (model/noise.py)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        ROOT, "build/signoff/lazor.sim.noise/spec/noise/ss_hot")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
        text=True).stdout.strip()
    corner = os.path.basename(os.path.normpath(run))
    path = os.path.join(run, "phase_noise.txt")
    with open(path) as f:
        head = f.readline()
    m = re.match(r"#\s*f_hz (.*) \(L at the output, 1/Hz; lock point (\S+); f_out (\S+)\)", head)
    if not m:
        raise SystemExit("%s: unreadable header %r" % (path, head))
    names, point, f_out = m.group(1).split(), m.group(2), float(m.group(3))
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise SystemExit("%s: %d columns for %d sources" % (path, data.shape[1], len(names)))
    f = data[:, 0]
    total = data[:, 1:].sum(axis=1)
    rj = noise.rj_ps(f, total, f_out)

    fig, ax = plt.subplots(figsize=(7.5, 4.6))
    order = np.argsort([-np.max(data[:, k + 1]) for k in range(len(names))])
    for k in order:
        ax.semilogx(f, noise.dbc(data[:, k + 1]), lw=1.2, label=names[k].replace("_", " "))
    ax.semilogx(f, noise.dbc(total), "k", lw=2.0, label="total (%.3f ps rms)" % rj)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) at clk (dBc/Hz)")
    ax.set_ylim(max(-200, noise.dbc(total).min() - 40), noise.dbc(total).max() + 10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    ax.set_title("LAZOR output phase noise by source (estimate), noise bench, %s, lock point %s, %s"
                 % (corner, point, commit), fontsize=8)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "plots", "phase_noise.png")
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
