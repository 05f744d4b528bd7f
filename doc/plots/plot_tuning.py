#!/usr/bin/env python3
"""Tuning curves of the LAZOR oscillator: f against vctrl for all 32 bands, from the osc bench.

usage: python3 doc/plots/plot_tuning.py [TUNING_CSV] [CORNER] [COMMIT]
TUNING_CSV is the tuning.csv that benches/osc.py writes in its run folder; by default the one of
`signoff sim signoff/lazor.toml osc --corner tt`. Writes doc/plots/tuning.png (or tuning_CORNER.png
for another corner); the title names the bench, the corner and the commit (default: HEAD).
Generated file: redraw, don't edit.
"""
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
src = sys.argv[1] if len(sys.argv) > 1 else f"build/signoff/lazor.sim.osc/spec/osc/{corner}/tuning.csv"
here = os.path.dirname(os.path.abspath(__file__))
commit = sys.argv[3] if len(sys.argv) > 3 else subprocess.run(
    ["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True, text=True).stdout.strip()
dst = os.path.join(here, "tuning.png" if corner == "tt" else f"tuning_{corner}.png")

data = np.loadtxt(src, delimiter=",", comments="#")
fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
cmap = plt.get_cmap("viridis")
for b in range(32):
    d = data[data[:, 0] == b]
    ax.plot(d[:, 1], d[:, 2], color=cmap(b / 31), lw=1.0)
    if b % 4 == 0 or b == 31:
        ax.annotate(str(b), (d[0, 1], d[0, 2]), xytext=(-14, -3), textcoords="offset points", fontsize=7)
ax.axhspan(2.34, 2.46, color="0.85", zorder=0, label="2.34-2.46 GHz (N = 24)")
ax.set_xlim(0.45, 1.35)
ax.set_xlabel("vctrl (V), window 0.6-1.2 V (vlo, vhi)")
ax.set_ylabel("frequency (GHz)")
ax.set_title(f"Tuning curves, bands 0 (top) to 31 (bench osc, corner {corner}, commit {commit})",
             fontsize=10)
ax.grid(True, lw=0.3)
ax.legend(loc="upper right", fontsize=8)
fig.tight_layout()
fig.savefig(dst)
print(f"wrote {dst}")
