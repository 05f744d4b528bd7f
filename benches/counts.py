#!/usr/bin/env python3
"""LAZOR joint counter bench: fcnt's counts on the transistor oscillator against model/cal.py.

    python3 benches/counts.py plan DIR [OSC]     osc bench and vtap_tb at DIR's corner, the band
                                                 search at 100 MHz and the counts that cal gives;
                                                 OSC, a finished osc run's folder at the same
                                                 corner, gives the tuning in place of a new run
    python3 benches/counts.py window DIR NAME    one window on transistors (band, lower or upper:
                                                 the trim's two taps on the plan's side)
    python3 benches/counts.py report DIR         the counts, their differences and verdicts

DIR is a finished loop run's folder (header.spice and cells.spice with every leaf cell), as
make lock-full uses it; everything is written under DIR/counts. make counts runs the three.
"""
import importlib.util
import json
import os
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spice import ROOT, BenchError, finite, run, read_raw, rising_edges  # noqa: E402


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


import loop as loop_bench  # noqa: E402  (benches/loop.py)
model_bench = _load("model_bench", "model.py")
import cal  # noqa: E402  (model/cal.py, on the path through model.py)

F_REF = 100e6
T_REF = 1.0 / F_REF
N_DIV = 24
T0 = 2e-9                      # first ref edge
T_CLKQ = 0.1e-9                # ctrl's flip-flop after the ref edge
CLEAR = 2                      # fcnt_window: cycles of clr after the band or tap change
HOLD = 2                       # and after en falls, before cnt is read

# name: tap code (tap1, tap0), the tap before it as a fraction of vdd, settle, window; the trim's
# pair is the one that the search's counts choose (model/cal.py, trim_pair)
WINDOW_NAMES = ("band", "lower", "upper")
TAP_CODE = {"v07": (0, 1), "v09": (0, 0), "v11": (1, 0)}
TAP_SHARE = {"v07": cal.TAP_LOW, "v09": cal.TAP_MID, "v11": cal.TAP_HIGH}
SIDE_TAPS = {"low": ("v07", "v09"), "high": ("v09", "v11"), "both": ("v07", "v11")}


def tap_keys(side):
    """The tap of each window on this pair: {name: "v07" | "v09" | "v11"}."""
    if side not in SIDE_TAPS:
        raise BenchError("no pair %r (low, high, both)" % (side,))
    lower, upper = SIDE_TAPS[side]
    return {"band": "v09", "lower": lower, "upper": upper}


def windows(side):
    """{name: (tap code, the tap before it, settle, cycles)} for the search's pair."""
    keys = tap_keys(side)
    return {"band": ((0, 0), cal.TAP_MID, 16, cal.NEIGHBOUR_CYCLES),
            "lower": (TAP_CODE[keys["lower"]], cal.TAP_MID, 26, cal.TRIM_CYCLES),
            "upper": (TAP_CODE[keys["upper"]], TAP_SHARE[keys["lower"]], 26, cal.TRIM_CYCLES)}


def print_fig(name, value, fmt="%.6g"):
    print(("%s = " + fmt) % (name, value))


def window_times(settle, window, t0=T0):
    """ctrl's count window (rtl/fcnt_window.sv) after a band or tap change on ref edge 0."""
    if settle < 0 or window <= 0:
        raise BenchError("window_times: settle >= 0 and window > 0 are needed")
    edge = lambda k: t0 + k * T_REF + T_CLKQ  # noqa: E731
    ton = edge(CLEAR + settle)
    toff = ton + window * T_REF
    tread = toff + HOLD * T_REF
    return {"tclr": edge(CLEAR), "ton": ton, "toff": toff, "tread": tread, "tstop": tread + 1e-9}


def gated_edges(t, clk, en, vdd):
    """Rising clk edges while en is high, each edge and level at half the supply: the count that a
    counter with no retiming would take."""
    finite("gated_edges", t, clk, en, [vdd])
    on = rising_edges(t, en, vdd / 2)
    off = rising_edges(t, -en, -vdd / 2)
    if len(on) != 1 or len(off) != 1 or off[0] <= on[0]:
        raise BenchError("en: %d rising and %d falling edges, one window expected"
                         % (len(on), len(off)))
    e = rising_edges(t, clk, vdd / 2)
    return int(np.count_nonzero((e > on[0]) & (e <= off[0]))), float(on[0]), float(off[0])


def count_at(w, t_read, vdd, bits=14):
    """fcnt's count at t_read: each cnt line of the raw file against half the supply."""
    t = w["time"]
    if not t[0] <= t_read <= t[-1]:
        raise BenchError("no time point at %.4g s to read the count" % t_read)
    value = 0
    for k in range(bits):
        name = "v(cnt%d)" % k
        if name not in w:
            raise BenchError("%s is not in the raw file" % name)
        v = float(np.interp(t_read, t, w[name]))
        finite(name, [v])
        value += (v > vdd / 2) << k
    return value


def mean_frequency(t, diff, t_from, t_to):
    """The oscillator's mean frequency between two times, from its rising zero crossings."""
    e = rising_edges(t, diff, 0.0)
    e = e[(e >= t_from) & (e <= t_to)]
    if len(e) < 2:
        raise BenchError("fewer than two oscillator cycles between %.4g and %.4g s" % (t_from, t_to))
    return (len(e) - 1) / (e[-1] - e[0])


def verdict(count, expected, slack):
    """(within +-1, within +-1 plus the tuning's slack) for a count against cal's."""
    if slack < 0:
        raise BenchError("verdict: the slack is negative")
    diff = count - expected
    return abs(diff) <= 1, abs(diff) <= 1 + slack


def band_fit_ppm(curve, coef, v0, vmin, vmax):
    """The worst difference (ppm) of one band's table from its measured points."""
    v, f = curve
    fit = np.array([model_bench.table_f(coef, x, v0, vmin, vmax) for x in v])
    return float(np.max(np.abs(fit / f - 1))) * 1e6


# ---- folders ----

def corner(folder):
    return loop_bench.env_from_folder(folder, "counts")


def child_env(env, name):
    """signoff's variables for a bench run as a child in a folder of its own."""
    d = os.path.join(env["dir"], name)
    os.makedirs(d, exist_ok=True)
    e = dict(os.environ, SIGNOFF_DIR=d, SIGNOFF_CORNER=env["corner"], SIGNOFF_HEADER=env["header"],
             SIGNOFF_NETLIST=env["netlist"], SIGNOFF_VDD="%g" % env["vdd"],
             SIGNOFF_TEMP="%g" % env["temp"])
    return e, d


# ---- plan: the osc bench's tuning, the taps, the band search ----

def osc_tuning(env, osc_dir=None):
    """tuning.csv of the osc bench at this corner: run here, or from a finished run's folder whose
    header is this corner's."""
    if osc_dir:
        header = os.path.join(osc_dir, "header.spice")
        if not os.path.isfile(header) or open(header).read() != open(env["header"]).read():
            raise BenchError("%s is not an osc run at corner %s" % (osc_dir, env["corner"]))
        return os.path.join(osc_dir, "tuning.csv")
    e, d = child_env(env, "osc")
    t = time.time()
    p = subprocess.run([sys.executable, os.path.join(HERE, "osc.py")], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    with open(os.path.join(d, "osc.out"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError("the osc bench failed (exit %d): %s" % (p.returncode, p.stderr[-400:]))
    print_fig("wall_osc_s", time.time() - t, "%.0f")
    return os.path.join(d, "tuning.csv")


def read_tuning(path):
    """The osc bench's tuning.csv (band, vctrl_v, f_ghz) as {band: (v, f in Hz)}, every band."""
    if not os.path.isfile(path):
        raise BenchError("no tuning table %s" % path)
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split(",")
            try:
                if len(parts) != 3:
                    raise ValueError
                rows.append((int(parts[0]), float(parts[1]), float(parts[2]) * 1e9))
            except ValueError:
                raise BenchError("unreadable tuning line: %r" % line.strip()) from None
    curves = {}
    for b in range(cal.BANDS):
        pts = sorted((v, f) for bb, v, f in rows if bb == b)
        if len(pts) < 8:
            raise BenchError("band %d has %d tuning points" % (b, len(pts)))
        v, f = np.array(pts).T
        finite("tuning of band %d" % b, v, f)
        curves[b] = (v, f)
    return curves


def plan(env, osc_dir=None):
    vdd = env["vdd"]
    curves = read_tuning(osc_tuning(env, osc_dir))
    v_all = np.concatenate([v for v, _ in curves.values()])
    m = {"vmin": float(v_all.min()), "vmax": float(v_all.max()), "v0": cal.TAP_MID * vdd}
    m["table"], fit_ppm = model_bench.fit_table(curves, m["v0"])

    taps = model_bench.taps_and_trips(env)
    m.update(v07=taps["v_tap_0p7"], v09=taps["v_tap_0p9"], v11=taps["v_tap_1p1"])

    band, code, ok, v_lock = model_bench.predict(m, F_REF)
    f_at = lambda v: model_bench.table_f(m["table"][band], v, m["v0"], m["vmin"], m["vmax"])  # noqa: E731
    side = cal.trim_pair(band, model_bench.search(m, F_REF)[2], N_DIV)
    out = {"corner": env["corner"], "vdd": vdd, "band": band, "side": side, "code": code,
           "cal_ok": bool(ok),
           "v_lock": v_lock, "fit_ppm_all": fit_ppm,
           "fit_ppm": band_fit_ppm(curves[band], m["table"][band], m["v0"], m["vmin"], m["vmax"]),
           "taps": {k: m[k] for k in ("v07", "v09", "v11")}, "windows": {}}
    keys = tap_keys(side)
    for name, (_, _, _, cycles) in windows(side).items():
        f = f_at(m[keys[name]])
        out["windows"][name] = {"f_hz": f, "cal_count": cal.count(f, F_REF, cycles),
                                "exact": f / 2 * cycles / F_REF}
    with open(os.path.join(env["dir"], "plan.json"), "w") as fp:
        json.dump(out, fp, indent=1)
    print_fig("band", band, "%d")
    print_fig("side_high", int(side == "high"), "%d")
    print_fig("cal_code", code, "%d")
    for k in ("v07", "v09", "v11"):
        print_fig("tap_%s_v" % k, m[k], "%.4f")
    for name, w in out["windows"].items():
        print_fig("cal_count_%s" % name, w["cal_count"], "%d")
    return out


def read_plan(env):
    path = os.path.join(env["dir"], "plan.json")
    if not os.path.isfile(path):
        raise BenchError("no %s: run `counts.py plan` first" % path)
    return json.load(open(path))


# ---- one window on transistors ----

def deck(env, pl, name):
    (tap1, tap0), before, settle, cycles = windows(pl["side"])[name]
    times = window_times(settle, cycles)
    params = dict(band=pl["band"], tap1=tap1, tap0=tap0, vstart=before * env["vdd"], **times)
    text = open(os.path.join(HERE, "counts_tb.sp")).read()
    head = loop_bench.head(env, "counts bench, %s window: band %d, %d cycles"
                           % (name, pl["band"], cycles))
    return head + "".join(".param %s=%.9g\n" % kv for kv in params.items()) + text, times


def window(env, name):
    if name not in WINDOW_NAMES:
        raise BenchError("no window %r (band, lower, upper)" % name)
    pl = read_plan(env)
    vdd = env["vdd"]
    d = os.path.join(env["dir"], name)
    os.makedirs(d, exist_ok=True)
    text, times = deck(env, pl, name)
    t = time.time()
    run(text, "counts_tb", d)
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    w = read_raw(os.path.join(d, "counts.raw"))
    edges, ton, toff = gated_edges(w["time"], w["v(clk2)"], w["v(en)"], vdd)
    f = mean_frequency(w["time"], w["v(outp)"] - w["v(outn)"], ton, toff)
    sel = (w["time"] >= ton) & (w["time"] <= toff)
    res = {"band": pl["band"], "count": count_at(w, times["tread"], vdd),
           "count_at_off": count_at(w, times["toff"], vdd),
           "edges": edges, "f_hz": f, "vctrl_v": float(np.mean(w["v(vctrl)"][sel])),
           "c1top_v": float(np.mean(w["v(c1top)"][sel])), "ton": ton, "toff": toff,
           "points": int(len(w["time"])), "wall_s": time.time() - t,
           "cpu_s": use.ru_utime + use.ru_stime}
    with open(os.path.join(d, "result.json"), "w") as fp:
        json.dump(res, fp, indent=1)
    for k, v in res.items():
        print_fig("%s_%s" % (name, k), v)
    return res


# ---- report ----

def report(env):
    pl = read_plan(env)
    print_fig("band", pl["band"], "%d")
    print_fig("tuning_ppm", pl["fit_ppm"], "%.1f")
    got = {}
    for name in WINDOW_NAMES:
        path = os.path.join(env["dir"], name, "result.json")
        if not os.path.isfile(path):
            print("%s: not run (no %s)" % (name, path))
            continue
        r = json.load(open(path))
        if r["band"] != pl["band"]:
            raise BenchError("the %s window ran on band %d, the search keeps %d"
                             % (name, r["band"], pl["band"]))
        c = pl["windows"][name]
        slack = c["exact"] * pl["fit_ppm"] * 1e-6
        near, within = verdict(r["count"], c["cal_count"], slack)
        got[name] = r["count"]
        print_fig("count_%s" % name, r["count"], "%d")
        print_fig("cal_count_%s" % name, c["cal_count"], "%d")
        print_fig("diff_%s" % name, r["count"] - c["cal_count"], "%d")
        print_fig("edges_%s" % name, r["edges"], "%d")
        print_fig("count_from_f_%s" % name, cal.count(r["f_hz"], F_REF, windows(pl["side"])[name][3]), "%d")
        print_fig("f_%s_ghz" % name, r["f_hz"] / 1e9, "%.6f")
        print_fig("cal_f_%s_ghz" % name, c["f_hz"] / 1e9, "%.6f")
        print_fig("f_%s_ppm" % name, (r["f_hz"] / c["f_hz"] - 1) * 1e6, "%.1f")
        print_fig("vctrl_%s_v" % name, r["vctrl_v"], "%.4f")
        print_fig("slack_%s" % name, slack, "%.2f")
        print_fig("within1_%s" % name, int(near), "%d")
        print_fig("within_tuning_%s" % name, int(within), "%d")
        print_fig("cpu_%s_s" % name, r["cpu_s"], "%.0f")
    if "lower" in got and "upper" in got:
        code, dcount, ok = cal.trim_code(got["lower"], got["upper"], N_DIV,
                                         steps=cal.PAIR_STEPS[pl["side"]])
        print_fig("dcount", dcount, "%d")
        print_fig("code", code, "%d")
        print_fig("cal_dcount", pl["windows"]["lower"]["cal_count"]
                  - pl["windows"]["upper"]["cal_count"], "%d")
        print_fig("cal_code", pl["code"], "%d")
    missing = [n for n in WINDOW_NAMES if n not in got]
    if missing:
        raise BenchError("windows not run: " + ", ".join(missing))


def main():
    if len(sys.argv) in (3, 4) and sys.argv[1] == "plan":
        plan(corner(sys.argv[2]), sys.argv[3] if len(sys.argv) == 4 else None)
    elif len(sys.argv) == 3 and sys.argv[1] == "report":
        report(corner(sys.argv[2]))
    elif len(sys.argv) == 4 and sys.argv[1] == "window":
        window(corner(sys.argv[2]), sys.argv[3])
    else:
        raise SystemExit(__doc__.split("\n\n")[1])


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print("counts: %s" % e, file=sys.stderr)
        sys.exit(1)
