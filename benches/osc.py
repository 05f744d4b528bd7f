#!/usr/bin/env python3
"""osc: the LAZOR oscillator's tuning over every band and its clock at the converter's load.

A command bench of signoff (bench `osc`): run once per corner from the project's root, with
SIGNOFF_HEADER (models, corner, temperature, .param vdd), SIGNOFF_NETLIST (the leaf cells),
SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_CORNER in the environment.

Circuit: netlist/vco.spice (vco_core, tank_caps, coil) into cml_buf and clk_drv, 0.5 pF on clk_p
and clk_n, 10 fF on div_clk; ideal sinks of 100 uA (ibias_vco) and 50 uA (ibias_buf).

One ngspice session, one transient (trap, at least 50 steps a cycle up to 2.9 GHz):
  * the 32 bands in Gray-code order (one bank bit toggles at a time), each held at vctrl 0.6 V
    while the switch nodes and the varactor gates settle (10 to 80 ns by the toggled bit,
    SETTLE), then
  * f measured over 3 ns at 0.6 V, vctrl ramped up over 24 ns from 0.5 to 1.3 V (0.1 V past
    each end, so that K at the ends is read from cycles on both sides), back to 1.2 V, held
    12 ns, f measured over 3 ns there, and ramped down from 1.3 to 0.5 V and back to 0.6 V; each
    end frequency is corrected by the remaining lag of the varactor gates times the slope there;
  * last, the vctrl port charge: vctrl held at 0.875 V, stepped to 0.925 V, and the charge drawn
    from the vctrl source integrated over whole oscillation periods (R5).
Frequencies come from the differential zero crossings. On a ramp, K_vco at V0 is df/dt over
dvctrl/dt at the time vctrl passes V0: f and df/dt from a cubic fit of the phase (crossing count)
against time over +-0.1 V of vctrl. vctrl is corrected by the lag of the varactor gates (each
group's cycle-mean gate voltage against its value at rest, weighted by the group's share of K).
The groups' lags differ, so that correction leaves a few percent of K that changes sign with the
ramp's direction; f and K are the mean of the up and the down ramp, the static slope.

Prints (name = number): f_low_ghz (band 31 at vctrl 1.2 V), f_high_ghz (band 0 at 0.6 V),
overlap_pct (least overlap of adjacent bands, % of the step between their centres), duty_pct (duty
of clk_p or clk_n farthest from 50 %, over every band's hold windows), edge_ps (worst 20-80 % rise
or fall of clk_p and clk_n there), cport_ff (vctrl port capacitance at 0.9 V, band 16), and per band
f_bNN_v0p6_ghz, f_bNN_v0p9_ghz, f_bNN_v1p2_ghz and kvco_bNN_v{0p6,0p9,1p2}_mhzv.
Also writes tuning.csv (band, vctrl from 0.6 to 1.2 V, f) in the run folder for
doc/plots/plot_tuning.py.
Exits non-zero when the simulation fails or a figure can't be measured.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

VLO, VHI = 0.6, 1.2            # usable vctrl range (the window comparators' thresholds)
KPTS = (0.6, 0.9, 1.2)         # where K_vco is read
OVER = 0.1                     # the ramp runs this far past each end
TMAX = 6.9e-12                 # max time step: 50 steps a cycle up to 2.9 GHz
T0 = 40e-9                     # start-up and settling of the first band
TM = 3e-9                      # frequency window (6 to 8 cycles)
TR = 24e-9                     # vctrl ramp, OVER past one end to OVER past the other
TX = TR * OVER / (VHI - VLO + 2 * OVER)    # an end to the ramp's start, at the ramp's rate
TH = 12e-9                     # hold after the ramp (gate R x Cc about 6 ns)
TE = 50e-12                    # band-bit and step edges
# vctrl at rest before a band bit toggles: a bit edge on a vctrl corner stopped ngspice (timestep
# too small at the MSB)
TB = 2e-9
# band switch settling: the switch nodes (10 kOhm x 85 fF per unit) and the kick that their charge
# gives the varactor gates through the tank's common mode; at least 10 ns
SETTLE = {0: 10e-9, 1: 12e-9, 2: 20e-9, 3: 40e-9, 4: 80e-9}
# share of K over the window from each varactor group (the main group's gate gp, at vss, and the
# staggered group's gp2, on vb), for the lag correction
W_GROUP = (0.75, 0.25)
GATES = ("v(xvco.xtank.gp)", "v(xvco.xtank.gp2)")


def fail(msg):
    print(f"osc: {msg}", file=sys.stderr)
    sys.exit(2)


def gray(i):
    return i ^ (i >> 1)


def volts(v):
    """A voltage as it appears in a figure's name: 0.6 -> 0p6."""
    return str(v).replace(".", "p")


def switch_band(bits, prev, band, t):
    """Toggle the bits that differ from prev to band at t; returns the settling time, that of
    the highest bit toggled (none for the first band, which T0 covers)."""
    if prev is None:
        for j in range(5):
            bits[j][0] = (0.0, float((band >> j) & 1))
        return T0
    for j in range(5):
        old, new = (prev >> j) & 1, (band >> j) & 1
        if old != new:
            bits[j] += [(t, old), (t + TE, new)]
    return SETTLE[int(np.log2(band ^ prev))] if band != prev else 0.0


def schedule(order=None, port=True):
    """PWL points of vctrl and of each band bit, and the measurement windows: every band of order
    (default all 32 in Gray-code order) with both ends and both ramps, then the port step."""
    order = [gray(i) for i in range(32)] if order is None else list(order)
    vc = [(0.0, VLO)]
    bits = {k: [(0.0, 0.0)] for k in range(5)}
    win = []                  # (kind, band, t0, t1, v0, v1)
    t = 0.0
    prev = None
    for b in order:
        t += switch_band(bits, prev, b, t)
        ra, rb = VLO - OVER, VHI + OVER
        win.append(("end", b, t, t + TM, VLO, VLO))
        t += TM
        vc += [(t, VLO), (t + TX, ra), (t + TX + TR, rb), (t + 2 * TX + TR, VHI)]
        t += TX
        win.append(("ramp", b, t, t + TR, ra, rb))
        t += TR + TX + TH
        win.append(("end", b, t, t + TM, VHI, VHI))
        t += TM
        vc += [(t, VHI), (t + TX, rb), (t + TX + TR, ra), (t + 2 * TX + TR, VLO)]
        t += TX
        win.append(("ramp", b, t, t + TR, rb, ra))
        t += TR + TX + TB
        prev = b
    if not port:
        vc.append((t, VLO))
        for j in range(5):
            bits[j].append((t, bits[j][-1][1]))
        return vc, bits, win, t
    # vctrl port charge at 0.9 V on the last band (band 16): hold at 0.875, step to 0.925
    t += 1e-9
    vc += [(t, VLO), (t + 20e-9, 0.875)]
    t += 20e-9 + 40e-9
    tstep = t
    vc += [(t, 0.875), (t + 1e-9, 0.925)]
    t += 60e-9
    win.append(("cport", prev, tstep, t, 0.875, 0.925))
    vc.append((t, 0.925))
    for j in range(5):
        bits[j].append((t, bits[j][-1][1]))
    return vc, bits, win, t


def held_schedule(v):
    """Every band in Gray-code order with vctrl held at v: after each toggle the band's settling
    time, then one frequency window. The gates never move, so no lag correction is needed."""
    vc = [(0.0, v)]
    bits = {k: [(0.0, 0.0)] for k in range(5)}
    win = []
    t = 0.0
    prev = None
    for i in range(32):
        b = gray(i)
        t += switch_band(bits, prev, b, t)
        win.append(("held", b, t, t + TM, v, v))
        t += TM
        prev = b
    vc.append((t, v))
    for j in range(5):
        bits[j].append((t, bits[j][-1][1]))
    return vc, bits, win, t


def pwl(points, scale=1.0):
    return "pwl(" + " ".join(f"{tt:.6e} {vv * scale:.6g}" for tt, vv in points) + ")"


class MeasureError(ValueError):
    """A figure can't be measured from the waveform given."""


def finite(*arrays):
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasureError("the waveform holds a value that is not finite")


def read_raw(path):
    """An ngspice binary raw file (one real plot) as {name: array}; fails on anything else."""
    with open(path, "rb") as f:
        data = f.read()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        fail(f"{path} is not a binary raw file")
    lines = head.decode("latin-1").splitlines()
    nvar = npt = None
    names = []
    try:
        for n, line in enumerate(lines):
            if line.startswith("Flags:") and "complex" in line:
                fail(f"{path} is complex")
            if line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npt = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [l.split()[1] for l in lines[n + 1:] if l.strip()]
    except (ValueError, IndexError):
        fail(f"unreadable raw header in {path}")
    if nvar is None or npt is None or len(names) != nvar or npt < 1:
        fail(f"unreadable raw header in {path}")
    if len(body) < nvar * npt * 8:
        fail(f"{path} is cut short")
    arr = np.frombuffer(body[: nvar * npt * 8], dtype="<f8").reshape(npt, nvar)
    return {nm.lower(): arr[:, j] for j, nm in enumerate(names)}


def crossings(t, y, level=0.0, rising=True):
    finite(t, y)
    y = y - level
    if rising:
        i = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        i = np.where((y[:-1] >= 0) & (y[1:] < 0))[0]
    return t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def cyc_mean(t, y, tc):
    """Mean of y over each cycle between consecutive crossing times tc."""
    finite(t, y, tc)
    if len(tc) < 2:
        raise MeasureError("fewer than two crossings: no whole cycle")
    integ = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    it = np.interp(tc, t, integ)
    return np.diff(it) / np.diff(tc)


def gate_lag(means, rests):
    """Lag of the varactor gates behind vctrl (vctrl_eff = vctrl - lag): each group's cycle-mean
    gate voltage less its value at rest (vss, or vb for the staggered group), weighted by W_GROUP."""
    if len(means) != len(W_GROUP) or len(rests) != len(W_GROUP):
        raise MeasureError(f"{len(W_GROUP)} varactor groups expected")
    return sum(w * (m - r) for w, m, r in zip(W_GROUP, means, rests))


def both_ramps(fits, errors):
    """The mean (f, K) of the up and the down ramp for each key; a key with one ramp is an error."""
    out = {}
    for key, pair in fits.items():
        if len(pair) != 2:
            errors.append(f"band {key[0]}: {len(pair)} ramp(s) read at {key[1]} V")
            continue
        finite(np.asarray(pair, dtype=float))
        out[key] = tuple(np.mean(pair, axis=0))
    return out


def window_freq(tc, w0, w1):
    """Whole cycles between the first and last crossing in (w0, w1) over the time between them."""
    finite(tc)
    cw = tc[(tc > w0) & (tc < w1)]
    if len(cw) < 2:
        raise MeasureError(f"fewer than two crossings between {w0:.4g} and {w1:.4g} s")
    return (len(cw) - 1) / (cw[-1] - cw[0])


def kfit(tc, tw, veff, v0, half=0.1):
    """f and K at vctrl_eff = v0 from the cycles within +-half of v0 on a ramp: vctrl_eff against
    the cycle times tw is fitted by a line, the crossing count against time by a cubic."""
    finite(tc, tw, veff)
    s_ = np.abs(veff - v0) <= half + 1e-9
    if s_.sum() < 8:
        raise MeasureError(f"fewer than 8 cycles within {half} V of {v0} V")
    pv = np.polyfit(tw[s_] - tw[s_].mean(), veff[s_], 1)
    tv = tw[s_].mean() + (v0 - pv[1]) / pv[0]
    cc = (tc > tw[s_].min()) & (tc < tw[s_].max())
    pp = np.polyfit(tc[cc] - tv, np.where(cc)[0].astype(float), 3)
    return pp[2], 2 * pp[1] / pv[0]


def duty_edge(t, y, vdd):
    """Duty (%) of a clock between the supply's halves, and its slowest 20-80 % rise and slowest
    80-20 % fall, in that order (s; one left out when the window holds none)."""
    r_ = crossings(t, y, vdd / 2, True)
    f_ = crossings(t, y, vdd / 2, False)
    if len(r_) < 3 or len(f_) < 3:
        raise MeasureError("fewer than three rising or falling crossings")
    per = (r_[-1] - r_[0]) / (len(r_) - 1)
    highs = [f_[f_ > x][0] - x for x in r_[:-1] if (f_ > x).any()]
    duty = 100 * np.mean(highs) / per
    edge = []
    for lo, hi, rising in ((0.2, 0.8, True), (0.8, 0.2, False)):
        a_ = crossings(t, y, lo * vdd, rising)
        z_ = crossings(t, y, hi * vdd, rising)
        dts = [z_[z_ > x][0] - x for x in a_ if (z_ > x).any()]
        dts = [x for x in dts if x < 0.5 * per]
        if dts:
            edge.append(max(dts))
    return duty, edge


def worst_clock(duty, edge):
    """The duty farthest from 50 % and the slowest edge, over every window and node."""
    if not duty or not edge:
        raise MeasureError("no clock duty or edge was measured")
    finite(duty, edge)
    return max(duty, key=lambda x: abs(x - 50)), max(edge)


def static_ends(fend, lagend, kv):
    """Static frequency at each (band, vctrl) end: the measured one moved by the remaining gate
    lag there (a few mV) times the slope."""
    return {key: fend[key] + kv[key][1] * lagend[key] for key in fend}


def band_ranges(fst):
    """Bottom (vctrl at VHI) and top (VLO) of every band, band 0 first."""
    lo = np.array([fst[(b, VHI)] for b in range(32)])
    hi = np.array([fst[(b, VLO)] for b in range(32)])
    finite(lo, hi)
    return lo, hi


def unordered_bands(lo, hi):
    """Indices b whose next band b + 1 does not have a lower centre."""
    ctr = 0.5 * (lo + hi)
    return np.where(ctr[:-1] - ctr[1:] <= 0)[0]


def overlap_pct(lo, hi):
    """Least overlap of adjacent bands, % of the step between their centres; -100 when the
    centres do not step down band by band. Band b covers [lo[b], hi[b]]."""
    finite(lo, hi)
    if len(lo) != len(hi) or len(lo) < 2:
        raise MeasureError("band ends of unequal count, or fewer than two bands")
    ctr = 0.5 * (lo + hi)
    step = ctr[:-1] - ctr[1:]
    ovl = hi[1:] - lo[:-1]
    if (step <= 0).any():
        return -100.0
    return float(np.min(100 * ovl / step))


def port_cap(t, ivc, tc, w0, w1, v0, v1):
    """Capacitance of the vctrl port from a step of its source from v0 to v1 at w0: the charge
    drawn from the source over whole periods after the step, less the leakage of whole periods
    before it, over the step."""
    finite(t, ivc, tc)
    pre = tc[(tc > w0 - 20e-9) & (tc < w0 - 0.5e-9)]
    post = tc[(tc > w0 - 2e-9) & (tc < w1 - 1e-9)]
    if len(pre) < 5 or len(post) < 5:
        raise MeasureError("fewer than five crossings before or after the step")
    integ = np.concatenate(([0.0], np.cumsum(0.5 * (ivc[1:] + ivc[:-1]) * np.diff(t))))
    q = lambda a, z: np.interp(z, t, integ) - np.interp(a, t, integ)
    ileak = q(pre[0], pre[-1]) / (pre[-1] - pre[0])
    dq = -(q(post[0], post[-1]) - ileak * (post[-1] - post[0]))
    return dq / (v1 - v0)


def simulate(header, netlist, rundir, vdd, vc, bits, tstop, name="osc"):
    """The oscillator deck over the schedule, run in rundir: its waveforms and whether the output
    chain (cml_buf and clk_drv into the converter's load) was in it."""
    root = os.getcwd()
    cells = open(netlist).read().lower()
    chain = ".subckt cml_buf " in cells and ".subckt clk_drv " in cells
    deck = [
        "* osc: LAZOR oscillator over every band (written by benches/osc.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'netlist/coil.spice')}",
        f".include {os.path.join(root, 'netlist/vco.spice')}",
        f"Vvco vdd 0 {vdd}",
        f"Vc vctrl 0 {pwl(vc)}",
        "Vpd pd 0 0",
        "Ib ibias 0 100u",
    ]
    deck += [f"Vb{j} band{j} 0 {pwl(bits[j], vdd)}" for j in range(5)]
    deck += ["Xvco vdd 0 outp outn vctrl band4 band3 band2 band1 band0 ibias pd vco",
             "Ikick outn outp pulse(0 100u 0.1n 10p 10p 90p 1)"]
    if chain:
        deck += [f"Vbuf vddb 0 {vdd}", f"Vdrv vddd 0 {vdd}", "Ibuf ibuf 0 50u",
                 "Xbuf vddb 0 outp outn ibuf bufp bufn cml_buf",
                 "Xdrv vddd 0 bufp bufn clk_p clk_n div_clk clk_drv",
                 "Cldp clk_p 0 0.5p", "Cldn clk_n 0 0.5p", "Cldd div_clk 0 10f"]
    else:
        deck += ["* stand-in for the cml_buf input until it exists", "Clsp outp 0 20f", "Clsn outn 0 20f"]
    saves = "v(outp) v(outn) v(vctrl) i(vc) " + " ".join(GATES)
    if chain:
        saves += " v(clk_p) v(clk_n)"
    raw = os.path.join(rundir, f"{name}.raw")
    deck += [".option method=trap", ".control", "set num_threads=1", f"save {saves}",
             f"tran 1p {tstop:.6e} 0 {TMAX:.3e}", "set filetype=binary", f"write {raw}", ".endc", ".end"]
    if os.path.exists(raw):
        os.remove(raw)
    t_start = time.time()
    # through spice.run, which checks the output for error lines
    try:
        spice.run("\n".join(deck) + "\n", name, rundir)
    except spice.BenchError as e:
        fail(f"{e}; see {rundir}/{name}.out")
    if not os.path.exists(raw):
        fail(f"ngspice wrote no {raw}")
    print(f"osc: ngspice {time.time() - t_start:.0f} s", file=sys.stderr)
    return read_raw(raw), chain


def measure(d, win, vdd, chain):
    """Every window's figures from the waveforms; a window that can't be read goes to errors."""
    t = d["time"]
    vd = d["v(outp)"] - d["v(outn)"]
    vctl = d["v(vctrl)"]
    ivc = d["i(vc)"]
    tc = crossings(t, vd)                       # rising differential zero crossings
    if len(tc) < 100:
        fail("the oscillator did not start")
    fcyc = 1.0 / np.diff(tc)
    tmid = 0.5 * (tc[1:] + tc[:-1])
    lag = gate_lag([cyc_mean(t, d[g], tc) for g in GATES],
                   [d[g][0] for g in GATES])            # vctrl_eff = vctrl - lag

    r = dict(fend={},           # (band, v) -> Hz, as measured
             lagend={},         # (band, v) -> mean gate lag in the window
             kv={},             # (band, V0) -> [(f at V0, K) of each ramp]
             kend={},           # (band, VLO or VHI) -> the same over +-0.25 V
             curves={},         # band -> [(vctrl_eff, f) of each ramp], for plots
             held={},           # band -> Hz, vctrl held
             duty=[], edge=[], cport=None, errors=[])
    errors = r["errors"]
    for kind, b, w0, w1, v0, v1 in win:
        m = (tmid > w0) & (tmid < w1)
        if kind in ("end", "held"):
            if m.sum() < 5:
                errors.append(f"band {b}: no oscillation at vctrl {v0}")
                continue
            if kind == "held":
                r["held"][b] = window_freq(tc, w0, w1)
                continue
            r["fend"][(b, v0)] = window_freq(tc, w0, w1)
            r["lagend"][(b, v0)] = lag[m].mean()
            if chain:
                for node in ("v(clk_p)", "v(clk_n)"):
                    mm = (t > w0) & (t < w1)
                    try:
                        duty_, edge_ = duty_edge(t[mm], d[node][mm], vdd)
                    except MeasureError:
                        errors.append(f"band {b}: no clock on {node} at vctrl {v0}")
                        continue
                    r["duty"].append(duty_)
                    r["edge"] += edge_
        elif kind == "ramp":
            if m.sum() < 20:
                errors.append(f"band {b}: no oscillation on the ramp")
                continue
            veff = np.interp(tmid[m], t, vctl) - lag[m]
            r["curves"].setdefault(b, []).append((veff, fcyc[m]))
            for V0 in KPTS:
                try:
                    r["kv"].setdefault((b, V0), []).append(kfit(tc, tmid[m], veff, V0))
                except MeasureError:
                    errors.append(f"band {b}: too few cycles for K at {V0} V")
            for V0 in (VLO, VHI):                 # slope at the ends, for the lag correction there
                try:
                    r["kend"].setdefault((b, V0), []).append(kfit(tc, tmid[m], veff, V0, 0.25))
                except MeasureError:
                    errors.append(f"band {b}: too few cycles at the {V0} V end")
        elif kind == "cport":
            try:
                r["cport"] = port_cap(t, ivc, tc, w0, w1, v0, v1)
            except MeasureError:
                errors.append("cport: no oscillation around the step")
    r["kv"], r["kend"] = both_ramps(r["kv"], errors), both_ramps(r["kend"], errors)
    fmax = max(list(r["fend"].values()) + list(r["held"].values()), default=0.0)
    if fmax * 50 * TMAX > 1:
        errors.append(f"f = {fmax / 1e9:.3f} GHz: fewer than 50 steps a cycle at TMAX")
    return r


def tuning_points(r, bands):
    """Per band, the static ends and the ramps' cycles between them (vctrl_eff, f), sorted; and
    the static band bottoms (vctrl at VHI) and tops (VLO)."""
    fst = static_ends(r["fend"], r["lagend"], r["kend"])
    out = {}
    for b in bands:
        veff, fc = (np.concatenate(x) for x in zip(*r["curves"][b]))
        inside = (veff > VLO) & (veff < VHI)
        pts = [(VLO, fst[(b, VLO)])] + list(zip(veff[inside], fc[inside])) + [(VHI, fst[(b, VHI)])]
        out[b] = sorted(pts)
    return out


def main():
    env = os.environ
    try:
        header, netlist, rundir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as e:
        fail(f"{e.args[0]} is not set (run through signoff)")

    vc, bits, win, tstop = schedule()
    d, chain = simulate(header, netlist, rundir, vdd, vc, bits, tstop)
    r = measure(d, win, vdd, chain)
    if r["errors"]:
        for e in r["errors"]:
            print(f"osc: {e}", file=sys.stderr)
        fail("a figure can't be measured")
    kv = r["kv"]

    lo, hi = band_ranges(static_ends(r["fend"], r["lagend"], r["kend"]))
    wrong = unordered_bands(lo, hi)
    if wrong.size:
        print("osc: the bands are not monotonic at " + ", ".join(
            f"{b}->{b + 1}" for b in wrong), file=sys.stderr)

    out = [("f_low_ghz", lo[31] / 1e9), ("f_high_ghz", hi[0] / 1e9),
           ("overlap_pct", overlap_pct(lo, hi)), ("cport_ff", r["cport"] * 1e15)]
    if chain:
        dw, ew = worst_clock(r["duty"], r["edge"])
        out += [("duty_pct", dw), ("edge_ps", ew * 1e12)]
    for b in range(32):
        out.append((f"f_b{b:02d}_v{volts(VLO)}_ghz", hi[b] / 1e9))
        out.append((f"f_b{b:02d}_v0p9_ghz", kv[(b, 0.9)][0] / 1e9))
        out.append((f"f_b{b:02d}_v{volts(VHI)}_ghz", lo[b] / 1e9))
        for V0 in KPTS:
            out.append((f"kvco_b{b:02d}_v{volts(V0)}_mhzv", kv[(b, V0)][1] / 1e6))
    for name, val in out:
        print(f"{name} = {val:.6g}")
    # the tuning curves, for doc/plots/plot_tuning.py
    with open(os.path.join(rundir, "tuning.csv"), "w") as f:
        f.write(f"# osc tuning curves, corner {env.get('SIGNOFF_CORNER', '?')}: band, vctrl_v, f_ghz\n")
        for b, pts in tuning_points(r, range(32)).items():
            for v_, f_ in pts:
                f.write(f"{b},{v_:.4f},{f_ / 1e9:.6f}\n")
    if not chain:
        fail("cml_buf or clk_drv is missing: duty_pct and edge_ps unmeasured (tank loaded by 20 fF stand-ins)")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        fail(str(e))
