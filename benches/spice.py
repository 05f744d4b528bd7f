"""Small helpers shared by LAZOR's command benches: the corner's environment from signoff, running
ngspice in batch, and reading its binary raw files. A failed run raises; nothing is guessed."""
import os
import re
import shutil
import subprocess

import numpy as np

ROOT = os.getcwd()


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be measured: the bench exits non-zero."""


def finite(name, *arrays):
    """Raise BenchError unless every value of every array is a finite number."""
    for a in arrays:
        if not np.all(np.isfinite(np.asarray(a, dtype=float))):
            raise BenchError("%s: a value is not a finite number" % name)


def corner_env():
    """The corner that signoff runs this bench at, from its environment (all keys required)."""
    need = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
            "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    finite("SIGNOFF_VDD and SIGNOFF_TEMP", [vdd, temp])
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": vdd,
        "temp": temp,
    }


# ---- one simulation ----
#
# Every deck that a bench reads runs in that bench's own run folder: benches share no results.

def _ngspice(deck_text, name, workdir):
    """Run ngspice -b on workdir/name.sp; return (exit code, output)."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    return proc.returncode, proc.stdout + proc.stderr


def _check(out, code, name):
    bad = [l for l in out.splitlines()
           if re.search(r"^\s*Error|error:|Fatal|failed|singular matrix|Timestep too small", l,
                        re.IGNORECASE)
           and "warning" not in l.lower()]
    if code != 0 or bad:
        raise BenchError("ngspice %s failed (exit %d): %s" % (name, code,
                                                             "; ".join(bad[:5]) or out[-500:]))


def run(deck_text, name, workdir):
    """Write deck_text to workdir/name.sp, run ngspice -b on it there and return its output (also
    written to workdir/name.out). Raises BenchError on a non-zero exit, an ngspice error line or
    a failed measurement."""
    workdir = os.path.abspath(workdir)
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on PATH")
    code, out = _ngspice(deck_text, name, workdir)
    with open(os.path.join(workdir, name + ".out"), "w") as f:
        f.write(out)
    _check(out, code, name)
    return out


def values(out, names):
    """Read `name = number` lines that a deck echoed; every name must be there."""
    got = {}
    for line in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            got[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in got]
    if missing:
        raise BenchError("no value printed for: " + ", ".join(missing))
    return {n: got[n.lower()] for n in names}


def read_raw(path):
    """Read an ngspice binary raw file (one real transient plot) into {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise BenchError("%s is not a binary raw file" % path)
    head = data[:head_end].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise BenchError("complex raw files are not read here")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise BenchError("unreadable raw header in %s" % path)
    body = np.frombuffer(data[head_end + len(b"Binary:\n"):], dtype=np.float64)
    if body.size < nvars * npoints:
        raise BenchError("%s is cut short" % path)
    arr = body[: nvars * npoints].reshape(npoints, nvars)
    return {n: arr[:, i] for i, n in enumerate(names)}


def rising_edges(t, v, level):
    """Times at which v crosses level upward, by linear interpolation between time points."""
    finite("rising_edges", t, v, [level])
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settle_time(edges, f_target, ppm):
    """Time after which every period between successive edges stays within ppm of 1/f_target.
    Returns None when the last period is still outside (not settled in the run)."""
    if len(edges) < 3:
        raise BenchError("settle_time: %d edges, at least 3 needed" % len(edges))
    finite("settle_time", edges, [f_target, ppm])
    err = (1.0 / np.diff(edges)) / f_target - 1.0
    out = np.nonzero(np.abs(err) > ppm * 1e-6)[0]
    if out.size == 0:
        return float(edges[0])
    last = out[-1]
    if last >= len(err) - 1:
        return None
    return float(edges[last + 1])


def mean_freq(edges, t_from, t_to):
    """Mean frequency over [t_from, t_to]: whole cycles between the first and last edge in the
    window over the exact time between them, so that it resolves parts per million."""
    finite("mean_freq", edges, [t_from, t_to])
    e = edges[(edges >= t_from) & (edges <= t_to)]
    if len(e) < 2:
        raise BenchError("fewer than two edges between %.3g and %.3g s" % (t_from, t_to))
    return (len(e) - 1) / (e[-1] - e[0])
