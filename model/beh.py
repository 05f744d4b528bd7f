"""Run LAZOR's behavioural loop (model/loop_beh.sp) with given parameters and read its edges.

    from beh import run
    out = run({"kvco": -52e6, "cin": 0.76e-12}, "build/model/beh_tt")

run() copies model/loop_beh.sp into workdir with the given .param values, compiles
model/vcodiv.va there with OpenVAF (each run its own: nothing is shared or cached between
benches), runs `ngspice -b` in workdir and returns the edges of ref and fdiv and the end state. A
failed compile or simulation, an error in the log, a run that stopped before tstop, or a figure
that is missing or not a finite number raises BehError: a check that can't run fails.

Parameters (SI units; any left out keeps the deck's value, shown in brackets):
    fref        reference frequency, Hz [100e6]
    n           divide ratio, an integer [24]
    icp         pump current, A [224e-6]
    r, c1       filter resistor (vctrl to c1top) and C1, ohm and F [24e3, 20e-12]
    c2          the vctrl node less the oscillator's port, F [0.1e-12]
    f0, v0      oscillator frequency at control voltage v0, Hz and V [2.39e9, 0.9]
    kvco        oscillator gain at v0, Hz/V, negative [-48e6]: the deck crosses the detector into
                the pump (design review R2), so a positive value is refused
    k2          curvature, Hz/V^2 [0]: f = f0 + kvco (v - v0) + k2 (v - v0)^2
    cin         the oscillator's vctrl port, F [0.76e-12]
    r3          the tank's resistor in series with that port, ohm [0: none]
    vdd         supply and logic swing, V [1.8]
    tdiv        oscillator edge to fdiv edge, s [0.5e-9]
    tfirst      the divider's release to its first fdiv edge, s [0: n/f0 + tdiv]
    trst        detector reset path, s [340e-12]
    t0          first rising ref edge, s, 2 ... 12 ns [3e-9]
    trel        release of the divider, on a rising ref edge, s [33e-9]; the detector follows
                half a reference period later
    tswitch     time of the reference's phase step, in a low half of ref, s [1: none]
    dstep       the step: ref edges come this much earlier after tswitch, s [0]
    vctrl0      initial vctrl, V (.ic) [0.9]
    c1top0      initial c1top, V (.ic) [0.9]
    tstop       length of the run, s [2e-6]
    tmax        largest time step, s [50e-12]

Returned: ref_edges and fdiv_edges (rising edges, s, as the detector sees them), vctrl_end and
c1top_end (V, at tstop), t_end_us.

CLI: python3 model/beh.py [--workdir DIR] [name=value ...]; prints the end state and the edge
counts; exit 0 on a run, 2 on a run that failed or could not be read.
"""

import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "loop_beh.sp")
VA = os.path.join(HERE, "vcodiv.va")

FIGURES = ("vctrl_end", "c1top_end", "t_end_us")
EVENTS = {"ref": "ref_events.txt", "fdiv": "fdiv_events.txt"}


class BehError(RuntimeError):
    """The behavioural loop could not be built, run or read."""


def deck_params(text):
    """The .param names of the deck, in order."""
    return re.findall(r"^\.param\s+(\w+)\s*=", text, re.M)


def deck_value(text, name):
    """The value of one .param of the deck as written (a number or a {expression})."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*([^;\n]*?)\s*(;.*)?$", text, re.M)
    if not m:
        raise BehError(f"the deck has no .param {name}")
    return m.group(1)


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
    path = os.path.join(workdir, "loop_beh.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def compile_va(workdir, source=VA):
    """openvaf on a Verilog-A file into workdir; returns the .osdi path."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise BehError("openvaf not found on PATH")
    osdi = os.path.join(workdir, os.path.splitext(os.path.basename(source))[0] + ".osdi")
    p = subprocess.run([openvaf, source, "-o", osdi], capture_output=True, text=True)
    if p.returncode != 0 or not os.path.isfile(osdi):
        raise BehError(f"openvaf failed on {source}:\n{p.stdout}{p.stderr}")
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


def rising_events(path, least=3):
    """Rising edges (s) from an eprint listing of one digital node: lines of `time state`,
    states 0s, 1s or Us. Fewer than `least` edges, or no listing, raises BehError."""
    if not os.path.isfile(path):
        raise BehError(f"no event listing {path}")
    edges, last = [], None
    for line in open(path):
        m = re.match(r"^\s*(\d\.\d+e[-+]\d+)\s+([01U])\w*\s*$", line)
        if not m:
            # eprint's own header lines; anything else is a listing we can't read
            if re.match(r"^\s*(\*|$|[A-Za-z])", line) and not re.match(r"^\s*[-+.\d]", line):
                continue
            raise BehError(f"unreadable event line in {path}: {line.strip()!r}")
        state = m.group(2)
        if state == "1" and last == "0":
            edges.append(float(m.group(1)))
        last = state
    if len(edges) < least:
        raise BehError(f"fewer than {least} rising edges in {path}")
    return edges


def run(params, workdir, timeout=900):
    """Run the behavioural loop with params (see the module's docstring) in workdir.

    Returns a dict of ref_edges, fdiv_edges, vctrl_end, c1top_end, t_end_us. Raises BehError on
    a run that failed or could not be read, ValueError on a bad parameter."""
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    osdi = compile_va(workdir)
    deck = write_deck(params, workdir, osdi)
    text = open(deck).read()
    tstop = float(params.get("tstop", deck_value(text, "tstop")))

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

    out = parse(log)
    if out["t_end_us"] < tstop * 1e6 * (1 - 1e-9):
        raise BehError(f"the run stopped at {out['t_end_us']} us, before {tstop * 1e6} us")
    for node, name in EVENTS.items():
        out[node + "_edges"] = rising_events(os.path.join(workdir, name))
    return out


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
        out = run(params, workdir)
    except (BehError, ValueError) as e:
        print(f"beh: {e}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {out[name]:g}")
    print(f"ref_edges = {len(out['ref_edges'])}")
    print(f"fdiv_edges = {len(out['fdiv_edges'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
