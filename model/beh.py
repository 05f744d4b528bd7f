"""Run LAZOR's behavioural loop (model/loop_beh.sp) with given parameters and read its lock figures.

    from beh import run
    figs = run({"kvco": -52e6, "cin": 0.41e-12}, "build/model/beh_tt")

run() copies model/loop_beh.sp into workdir with the given .param values, compiles model/vco.va
there with OpenVAF (each run its own: nothing is shared or cached between benches), runs
`ngspice -b` in workdir and returns the figures. A failed compile or simulation, an error in the
log, a run that stopped before tstop, or a figure that is missing or not a finite number raises
BehError: a check that can't run fails.

Parameters (SI units; any left out keeps the deck's value, shown in brackets):
    fref        reference frequency, Hz [100e6]
    n           divide ratio, an integer [24]
    icp         pump current, A [224e-6, code 14 of 16 uA]
    r           filter resistor, vctrl to c1top, ohm [30e3]
    c1          filter C1, c1top to ground, F [13e-12]
    c2          filter C2 alone, vctrl to ground, F [0.23e-12]; the vctrl node is c2 + cin
    f0          VCO frequency at v0, Hz [2.39e9: 10 MHz below n*fref]
    kvco        VCO gain at v0, Hz/V, negative [-48e6]: the deck crosses the detector into the
                pump (design review R2), so a positive value is refused
    v0          control voltage of f0, V [0.9]
    k2          VCO curvature, Hz/V^2 [0]: f = f0 + kvco (v - v0) + k2 (v - v0)^2
    cin         VCO control-port capacitance on vctrl, F [0.3e-12]
    vdd         VCO output swing, V [1.8]
    tdiv        divider delay, s [1e-9]
    trst        PFD reset-path delay, s [200e-12]
    tdref       time of the first reference edge, s, 2 ... 12 ns [on the first divider edge,
                tdiv + (n - floor(n/2) - 1)/f0]: another value starts with a phase error
    vctrl0      initial vctrl, V (.ic) [0.9]
    c1top0      initial c1top, V (.ic) [0.9]
    tstop       length of the run, s, at least 1 us [2e-6]
    settle_ppm  settling bound, ppm of n*fref, mapped onto vctrl through the local |K_vco| [100]
    tstep       time step, s [1/(50 n fref): 50 steps a VCO cycle]

Figures returned:
    t_settle_us  the last time |vctrl - vctrl_final| exceeds settle_ppm of n*fref through the
                 local |K_vco| at vctrl_final, us (0 if it never does)
    f_err_ppm    mean output frequency error over the last 0.5 us: the VCO's cycles (its phase
                 over 2 pi) over the exact time, against n*fref, ppm
    f_out_ghz    that mean output frequency, GHz
    vctrl_final  mean vctrl over the last 0.25 us, V
    t_end_us     the time the run reached, us
    t_settle_fdiv_us  the time after which every fdiv period stays within settle_ppm of 1/fref,
                 from the divider's rising edges (as a transistor run is read), us; None if the
                 last period is still outside
    f_err_fdiv_ppm  mean fdiv frequency error over the last 0.5 us: whole fdiv cycles between the
                 first and last edge in the window over the exact time between them, ppm
    locked       1 if settled before the last 0.5 us and |f_err_ppm| <= settle_ppm, else 0

CLI: python3 model/beh.py [--workdir DIR] [name=value ...]; prints the figures as name = value;
exit 0 locked, 1 not locked, 2 a run that failed or could not be read.
"""

import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "loop_beh.sp")
VCO_VA = os.path.join(HERE, "vco.va")

FIGURES = ("t_settle_us", "f_err_ppm", "f_out_ghz", "vctrl_final", "t_end_us")
WINDOW_US = 0.5                      # the f_err window at the end of the run
EDGES = "fdiv_events.txt"            # the divider's events, written by the copy of the deck


class BehError(RuntimeError):
    """The behavioural loop could not be built, run or read."""


def deck_params(text):
    """The .param names of the deck, in order."""
    return re.findall(r"^\.param\s+(\w+)\s*=", text, re.M)


def deck_value(text, name):
    """The value of one .param of the deck as written (a number or a {expression})."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*([^;\n]*?)\s*(;.*)?$", text, re.M)
    return m.group(1) if m else None


def write_deck(params, workdir, osdi):
    """Write loop_beh.sp into workdir with the given parameters; returns its path."""
    text = open(DECK).read()
    known = deck_params(text)
    unknown = sorted(set(params) - set(known))
    if unknown:
        raise ValueError(f"unknown parameters {unknown}; the deck has {known}")
    if "kvco" in params and not float(params["kvco"]) < 0:
        raise ValueError("kvco must be negative: the deck crosses the detector into the pump (R2)")
    if "n" in params and float(params["n"]) != int(params["n"]):
        raise ValueError("n must be an integer")
    for name, value in params.items():
        v = float(value)
        if not math.isfinite(v):
            raise ValueError(f"{name} = {value} is not a finite number")
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)[^;\n]*?(\s*;.*)?$",
                              lambda m: f"{m.group(1)}{v!r}{m.group(2) or ''}", text,
                              count=1, flags=re.M)
        if count != 1:
            raise BehError(f"could not set .param {name}")
    text, count = re.subn(r"^pre_osdi\s+\S+", f"pre_osdi {osdi}", text, flags=re.M)
    if count != 1:
        raise BehError("the deck has no single pre_osdi line")
    text, count = re.subn(r"^(echo \"t_settle_us)", rf"eprint fdiv > {EDGES}\n\1", text,
                          flags=re.M)
    if count != 1:
        raise BehError("the deck has no single t_settle_us line")
    path = os.path.join(workdir, "loop_beh.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def compile_vco(workdir):
    """openvaf model/vco.va into workdir/vco.osdi; returns its path."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise BehError("openvaf not found on PATH")
    osdi = os.path.join(workdir, "vco.osdi")
    p = subprocess.run([openvaf, VCO_VA, "-o", osdi], capture_output=True, text=True)
    if p.returncode != 0 or not os.path.isfile(osdi):
        raise BehError(f"openvaf failed on {VCO_VA}:\n{p.stdout}{p.stderr}")
    return osdi


def parse(log):
    """The figures from the ngspice output; every one must be there, once, finite."""
    figs = {}
    for name in FIGURES:
        hits = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(hits) != 1:
            raise BehError(f"{name}: {len(hits)} lines in the ngspice output, not one")
        try:
            value = float(hits[0])
        except ValueError:
            raise BehError(f"{name} = {hits[0]} is not a number") from None
        if not math.isfinite(value):
            raise BehError(f"{name} = {hits[0]} is not finite")
        figs[name] = value
    return figs


def fdiv_edges(path):
    """Rising edges of fdiv (s) from an eprint listing: lines of `time state`, states 0s/1s/Us."""
    if not os.path.isfile(path):
        raise BehError(f"no divider events in {path}")
    edges, last = [], None
    for line in open(path):
        m = re.match(r"^\s*(\d\.\d+e[-+]\d+)\s+([01U])\w*\s*$", line)
        if not m:
            continue
        state = m.group(2)
        if state == "1" and last == "0":
            edges.append(float(m.group(1)))
        last = state
    if len(edges) < 3:
        raise BehError(f"fewer than three fdiv edges in {path}")
    return edges


def fdiv_settle(edges, fref, ppm):
    """Time (s) after which every fdiv period stays within ppm of 1/fref; None if the last is
    outside. The same reading as a transistor run's divider edges."""
    err = [(1.0 / (b - a)) / fref - 1.0 for a, b in zip(edges, edges[1:])]
    out = [i for i, e in enumerate(err) if abs(e) > ppm * 1e-6]
    if not out:
        return edges[0]
    if out[-1] >= len(err) - 1:
        return None
    return edges[out[-1] + 1]


def fdiv_mean_freq(edges, t_from, t_to):
    """Whole fdiv cycles between the first and last edge in [t_from, t_to] over their time."""
    e = [t for t in edges if t_from <= t <= t_to]
    if len(e) < 2:
        raise BehError(f"fewer than two fdiv edges between {t_from:.3g} and {t_to:.3g} s")
    return (len(e) - 1) / (e[-1] - e[0])


def run(params, workdir, timeout=900):
    """Run the behavioural loop with params (see the module's docstring) in workdir.

    Returns a dict of t_settle_us, f_err_ppm, f_out_ghz, vctrl_final, t_end_us, locked (0/1).
    Raises BehError on a run that failed or could not be read, ValueError on a bad parameter."""
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    osdi = compile_vco(workdir)
    deck = write_deck(params, workdir, osdi)

    text = open(deck).read()
    tstop = float(params.get("tstop", deck_value(text, "tstop")))
    settle_ppm = float(params.get("settle_ppm", deck_value(text, "settle_ppm")))
    if tstop < 1e-6:
        raise ValueError("tstop must be at least 1 us (a 0.5 us window and 0.25 us mean)")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BehError("ngspice not found on PATH")
    try:
        p = subprocess.run([ngspice, "-b", deck], capture_output=True, text=True, cwd=workdir,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BehError(f"ngspice ran past {timeout} s on {deck}") from None
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, "loop_beh.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise BehError(f"ngspice exited {p.returncode} on {deck}; see loop_beh.log")
    errors = [l for l in log.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted|failed", l, re.I)]
    if errors:
        raise BehError("ngspice reported:\n" + "\n".join(errors[:10]))

    figs = parse(log)
    if figs["t_end_us"] < tstop * 1e6 * (1 - 1e-9):
        raise BehError(f"the run stopped at {figs['t_end_us']} us, before {tstop * 1e6} us")
    fref = float(params.get("fref", deck_value(text, "fref")))
    edges = fdiv_edges(os.path.join(workdir, EDGES))
    ts = fdiv_settle(edges, fref, settle_ppm)
    figs["t_settle_fdiv_us"] = None if ts is None else ts * 1e6
    f = fdiv_mean_freq(edges, tstop - WINDOW_US * 1e-6, tstop)
    figs["f_err_fdiv_ppm"] = (f / fref - 1.0) * 1e6
    settled = figs["t_settle_us"] < tstop * 1e6 - WINDOW_US
    figs["locked"] = int(settled and abs(figs["f_err_ppm"]) <= settle_ppm)
    return figs


def main(argv):
    workdir = os.path.join(HERE, "..", "build", "model", "beh")
    params = {}
    args = list(argv)
    while args:
        a = args.pop(0)
        if a in ("-w", "--workdir"):
            if not args:
                print("beh: --workdir needs a folder", file=sys.stderr)
                return 2
            workdir = args.pop(0)
        elif a in ("-h", "--help"):
            print(__doc__)
            return 0
        elif "=" in a:
            name, value = a.split("=", 1)
            params[name.strip()] = float(value)
        else:
            print(f"beh: cannot read argument {a!r} (name=value or --workdir DIR)",
                  file=sys.stderr)
            return 2
    try:
        figs = run(params, workdir)
    except (BehError, ValueError) as e:
        print(f"beh: {e}", file=sys.stderr)
        return 2
    for name in FIGURES + ("t_settle_fdiv_us", "f_err_fdiv_ppm", "locked"):
        if figs[name] is None:
            print(f"beh: {name} has no value (not settled within the run)", file=sys.stderr)
        else:
            print(f"{name} = {figs[name]:g}")
    return 0 if figs["locked"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
