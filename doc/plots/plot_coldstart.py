#!/usr/bin/env python3
"""Draws doc/plots/coldstart_CORNER.png from a model bench run folder: the 100 MHz cold start and
drift (vctrl and c1top, the band and the pump code, lock) and the phase error at the detector
after the release.

    python3 doc/plots/plot_coldstart.py [RUN_DIR] [COMMIT]

RUN_DIR defaults to build/signoff/lazor.sim.model/spec/model/tt, as `signoff sim
signoff/lazor.toml model --corner tt` leaves it; it reads run_100.0/model.raw and the event
listings there. The title names the bench, the corner and the commit. Generated file: redraw,
don't edit.
"""
import importlib.util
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
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        ROOT, "build/signoff/lazor.sim.model/spec/model/tt")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    corner = os.path.basename(os.path.normpath(folder))
    run = os.path.join(folder, "run_100.0")
    w = mb.bench.read_raw(os.path.join(run, "model.raw"))
    ev = {n: mb.read_events(os.path.join(run, "ev_%s.txt" % n)) for n in mb.EVENT_NODES}
    t = w["time"] * 1e6

    fig, ax = plt.subplots(3, 1, figsize=(8, 7.5), sharex=True,
                           gridspec_kw={"height_ratios": [3, 1.4, 2]})
    ax[0].plot(t, w["v(vctrl)"], lw=0.8, label="vctrl")
    ax[0].plot(t, w["v(c1top)"], lw=0.8, label="c1top")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="lower right", fontsize=8)

    band_bits = [ev["band%d" % k] for k in range(5)]
    icp_bits = [ev["icp%d" % k] for k in range(5)]
    times = sorted({x for bits in band_bits + icp_bits for x, _ in bits} | {t[-1] * 1e-6})
    ax[1].step([x * 1e6 for x in times], [mb.word_at(band_bits, x) for x in times], where="post",
               label="band")
    ax[1].step([x * 1e6 for x in times], [mb.word_at(icp_bits, x) for x in times], where="post",
               label="pump code")
    lock = mb.edges_of(ev["lock"])
    for x in lock:
        ax[1].axvline(x * 1e6, color="k", lw=0.6, ls=":")
    ax[1].set_ylabel("code")
    ax[1].legend(loc="upper right", fontsize=8)

    ref = np.array(mb.edges_of(ev["ref"]))
    fdiv = np.array(mb.edges_of(ev["fdiv"]))
    release = [x for x, s in ev["div_rstb"] if s == 1][-1]
    ref = ref[(ref > release + 5e-9) & (ref < fdiv[-1])]
    j = np.clip(np.searchsorted(fdiv, ref), 1, len(fdiv) - 1)
    near = np.where(np.abs(fdiv[j] - ref) < np.abs(fdiv[j - 1] - ref), fdiv[j], fdiv[j - 1])
    ax[2].plot(ref * 1e6, (near - ref) * 1e9, ".", ms=2)
    ax[2].set_ylabel("fdiv - ref (ns)")
    ax[2].set_xlabel("time after power-up (us)")
    for a in ax:
        a.grid(alpha=0.3)
    fig.suptitle("Model bench, %s, commit %s: cold start at 100 MHz (enable at 0.05 us), lock,\n"
                 "then the oscillator drifting through vhi and one band step" % (corner, commit),
                 fontsize=10)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "plots", "coldstart_%s.png" % corner)
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
