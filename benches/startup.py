#!/usr/bin/env python3
"""LAZOR start-up bench (second review, case 3): bias, oscillator, output chain and the first
divider stage from 0 V.

    python3 benches/startup.py      (signoff command bench `startup`)

The supply ramps from 0 V to vdd in RAMP; the transistor bias cell feeds the oscillator (band 15,
vctrl held at 0.9 V, the middle tap) and cml_buf; clk_drv drives both 0.5 pF loads and div2 from
its div_clk tap. Prints, as `name = number`:
    t_start_ns   time from the supply's 90 % point until div2's output runs at its final period:
                 every later period within 1 % of the mean of the last 100 ns
    f_final_ghz  the oscillator frequency at the end of the run (twice div2's)
    t_run_ns     the run that gave them
The cold-start sequencer gives bias, oscillator and divider 50 reference cycles (0.5 us at
100 MHz; the architecture, section Logic, the cold-start timeline): the own row `startup` holds
t_start_ns to that at every corner. A run that never settles prints no t_start_ns (the row fails).

The start-up ends 150-230 ns after the supply starts at the four corners, so a first run of 350 ns
is kept when div2 settles before its last 100 ns. A later start gets the whole 600 ns run.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import ROOT, BenchError, corner_env, run, read_raw, rising_edges  # noqa: E402

RAMP = 100e-9     # supply ramp, s
TSTOP = 600e-9    # run, s: the row's 500 ns and the final period's 100 ns
FIRST = 350e-9    # first, shorter run, s: kept when it settles before its final 100 ns
STEPS = 50        # time steps a cycle at 2.4 GHz
BAND = 15
TAIL = 100e-9     # the final period is the mean over this end of the run, s


class NoStart(BenchError):
    """div2 gave too few edges at the end of a run to read a final period."""


def startup_figures(edges, t_end, t_ref):
    """f_final_ghz and t_start_ns from div2's rising edges (s): the oscillator runs at twice div2's
    final period, and start-up is from t_ref to the edge after the last period more than 1 % off
    it. t_start_ns is None when the last period is still off."""
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise BenchError("div2's edges hold a value that is not finite")
    tail = edges[edges >= t_end - TAIL]
    if len(tail) < 10:
        raise NoStart("div2 gave %d edges in the last 100 ns: no start" % len(tail))
    p_final = (tail[-1] - tail[0]) / (len(tail) - 1)
    per = np.diff(edges)
    bad = np.nonzero(np.abs(per / p_final - 1.0) > 0.01)[0]
    f_final = 2.0 / p_final / 1e9
    if bad.size and bad[-1] >= len(per) - 1:
        return f_final, None
    t_ok = edges[bad[-1] + 1] if bad.size else edges[0]
    return f_final, (t_ok - t_ref) * 1e9


def settled_before_tail(t_start, t_end, t_ref):
    """True when a run to t_end settled (t_start_ns from t_ref) before its final period's window,
    so that a longer run reads the same start."""
    return t_start is not None and t_ref + t_start * 1e-9 <= t_end - TAIL


def judge(edges, t_end, t_ref, last):
    """f_final_ghz, t_start_ns and whether the run to t_end gives the bench's figures: a run that
    is not the last gives them only when it settled before its final period's window."""
    try:
        f_final, t_start = startup_figures(edges, t_end, t_ref)
    except NoStart:
        if last:
            raise
        return None, None, False
    return f_final, t_start, last or settled_before_tail(t_start, t_end, t_ref)


def run_lengths():
    """The runs to try, shortest first: FIRST, then TSTOP when the first has not settled."""
    return [FIRST, TSTOP] if FIRST < TSTOP else [TSTOP]


def main():
    env = corner_env()
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    inc = "".join(".include %s\n" % os.path.join(ROOT, p)
                  for p in ("netlist/coil.spice", "netlist/vco.spice", "benches/stages.spice"))
    band = "".join("Vb%d b%d 0 %g\n" % (i, i, vdd if (BAND >> i) & 1 else 0.0)
                   for i in reversed(range(5)))
    lengths = run_lengths()
    for tstop in lengths:
        name = "startup_%dns" % round(tstop * 1e9)
        deck = ("startup bench: bias, oscillator, output chain and div2 from 0 V\n"
                ".include %s\n.include %s\n%s.param vdd=%g\n.option method=trap\n"
                % (env["header"], env["netlist"], inc, vdd) +
                "Vdd vdd 0 pwl(0 0 %g {vdd})\n" % RAMP + band +
                "Vpd pd 0 0\nVc vctrl 0 0.9\n"
                "* bias: the pump and divider references are sunk from vdd here (no load needed)\n"
                "xbias vdd 0 pd vdd ibv ibb vdd bias\n"
                "xvco vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pd vco\n"
                "xbuf vdd 0 outp outn ibb bp bn cml_buf\n"
                "xdrv vdd 0 bp bn clk_p clk_n div_clk clk_drv\n"
                "xd2 vdd 0 div_clk q div2\n"
                "xq vdd 0 q fcntin\n"
                "Cp clk_p 0 0.5p\nCn clk_n 0 0.5p\n"
                ".control\nset num_threads=1\nset filetype=binary\nsave v(q) v(vdd)\n"
                "tran %g %g 0 %g uic\nwrite %s.raw v(q) v(vdd)\n.endc\n.end\n"
                % (tstep, tstop, tstep, name))
        run(deck, name, env["dir"])
        w = read_raw(os.path.join(env["dir"], name + ".raw"))
        t, q = w["time"], w["v(q)"]
        f_final, t_start, done = judge(rising_edges(t, q, vdd / 2), tstop, 0.9 * RAMP,
                                       tstop == lengths[-1])
        if done:
            break
    print("f_final_ghz = %.4f" % f_final)
    print("t_run_ns = %.0f" % (tstop * 1e9))
    if t_start is None:
        print("startup bench: div2's period never settled", file=sys.stderr)
        return
    print("t_start_ns = %.2f" % t_start)


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or an unreadable result: the bench fails
        import traceback
        traceback.print_exc()
        print("startup bench: %s" % e, file=sys.stderr)
        sys.exit(1)
