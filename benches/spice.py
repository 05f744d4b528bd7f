"""Small helpers shared by LAZOR's command benches: the corner's environment from signoff, running
ngspice in batch, and reading its binary raw files. A failed run raises; nothing is guessed."""
import fcntl
import hashlib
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


# ---- one simulation, run once ----
#
# The loop, noise, spur and model benches share their lock point and the osc sweep, so each deck's
# result is kept under build/spice-cache and a second bench with the same deck copies it (or waits
# on its lock while the first one runs it). The key is what ngspice reads: the deck, the top-level
# lines of the project files that it includes and only the subcircuits that it reaches, so that a
# planted fault's copy reruns only the decks that its patch touches.

CACHE = os.environ.get("LAZOR_SPICE_CACHE") or os.path.join(ROOT, "build", "spice-cache")
_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.IGNORECASE)
_hashes = {}


def _file_hash(path):
    """A file's content hash (pre_osdi, a d_cosim library, ...)."""
    st = os.stat(path)
    memo = (path, st.st_mtime_ns, st.st_size)
    if memo not in _hashes:
        with open(path, "rb") as f:
            _hashes[memo] = hashlib.sha256(f.read()).hexdigest()
    return _hashes[memo]


def _lines(text):
    """SPICE lines with continuations joined and comment lines left out."""
    out = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def _instances(lines):
    """Subcircuit names that the X lines among `lines` instantiate."""
    names = set()
    for line in lines:
        if line[0] in "xX":
            words = [w for w in re.sub(r"\s*=\s*", "=", line).split()[1:]
                     if "=" not in w and w.lower() != "params:"]
            if words:
                names.add(words[-1].lower())
    return names


def _split(lines, source, tops, subckts):
    """Top-level lines into tops (tagged with their source); .subckt blocks into subckts."""
    name, body = None, []
    for line in lines:
        low = line.lower()
        if name is None and low.startswith(".subckt"):
            name, body = low.split()[1], [line]
        elif name is not None:
            body.append(line)
            if low.startswith(".ends"):
                subckts.setdefault(name, []).append("\n".join(body))
                name = None
        else:
            tops.append((source, line))
    if name is not None:
        raise BenchError("%s: .subckt %s has no .ends" % (source, name))


def key_text(deck_text, workdir):
    """The deck as ngspice reads it, for the cache key (see above)."""
    kit = os.path.normpath(os.environ.get("PDK_ROOT") or "/nonexistent-kit") + os.sep
    tops, subckts, seen = [], {}, set()

    def read(text, base, source, depth):
        lines = []
        for line in _lines(text):
            m = _INCLUDE.match(line)
            if not m:
                lines.append(line)
                continue
            path = m.group(1).strip("\"'")
            path = os.path.normpath(path if os.path.isabs(path) else os.path.join(base, path))
            if path.startswith(kit):
                lines.append(line.replace(m.group(1), "kit:" + path))
            elif path not in seen:
                if depth > 8 or not os.path.isfile(path):
                    raise BenchError("included file %s is missing" % path)
                seen.add(path)
                with open(path, errors="replace") as f:
                    read(f.read(), os.path.dirname(path), os.path.basename(path), depth + 1)
        _split(lines, source, tops, subckts)

    read(deck_text, workdir, "deck", 0)
    reached, todo = set(), _instances(line for _, line in tops)
    while todo:
        name = todo.pop()
        if name in reached or name not in subckts:
            continue
        reached.add(name)
        for body in subckts[name]:
            todo |= _instances(body.splitlines()[1:])
    text = "\n".join("%s: %s" % t for t in tops) + "\n" + "\n".join(
        body for name in sorted(reached) for body in subckts[name])

    def sub_path(m):
        path = os.path.normpath(m.group(0))
        if path.startswith(kit) or not os.path.isfile(path):
            return m.group(0)
        return "file:" + _file_hash(path)

    # any other file that the deck names by its full path (pre_osdi, a d_cosim library)
    text = re.sub(r"(?<![\w.:])/[^\s\"'(),;]+", sub_path, text)
    return text.replace(workdir, "$WORKDIR")


def cache_key(deck_text, workdir):
    """The key under which a deck's result is kept."""
    h = hashlib.sha256(key_text(deck_text, os.path.abspath(workdir)).encode())
    # the start-up file names the project's folder, which a planted fault's copy moves
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.path.isfile(init):
        with open(init, errors="replace") as f:
            h.update(f.read().replace(ROOT, "$ROOT").encode())
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on PATH")
    st = os.stat(ngspice)
    h.update(("%s %d %d" % (os.path.realpath(ngspice), st.st_size, int(st.st_mtime))).encode())
    return h.hexdigest()


def _snapshot(workdir):
    return {e.name: (e.stat().st_mtime_ns, e.stat().st_size)
            for e in os.scandir(workdir) if e.is_file()}


def _ngspice(deck_text, name, workdir):
    """Run ngspice -b on workdir/name.sp; return (exit code, output, files it wrote)."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    before = _snapshot(workdir)
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    after = _snapshot(workdir)
    wrote = sorted(n for n, s in after.items() if before.get(n) != s and n != name + ".sp")
    return proc.returncode, proc.stdout + proc.stderr, wrote


def _check(out, code, name):
    bad = [l for l in out.splitlines()
           if re.search(r"^\s*Error|error:|Fatal|failed|singular matrix|Timestep too small", l,
                        re.IGNORECASE)
           and "warning" not in l.lower()]
    if code != 0 or bad:
        raise BenchError("ngspice %s failed (exit %d): %s" % (name, code,
                                                             "; ".join(bad[:5]) or out[-500:]))


def run(deck_text, name, workdir, timeout_steps=None):
    """Write deck_text to workdir/name.sp, run ngspice -b on it (or take the result of the same
    deck run before, see above), return its output. Raises BenchError on a non-zero exit, an
    ngspice error line or a failed measurement."""
    workdir = os.path.abspath(workdir)
    key = cache_key(deck_text, workdir)
    entry = os.path.join(CACHE, key)
    os.makedirs(CACHE, exist_ok=True)
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(os.path.join(entry, "files")):
            with open(os.path.join(entry, "files")) as f:
                wrote = f.read().split()
            for n in wrote:
                shutil.copyfile(os.path.join(entry, n), os.path.join(workdir, n))
            with open(os.path.join(workdir, name + ".sp"), "w") as f:
                f.write(deck_text)
            with open(os.path.join(entry, "output")) as f:
                out = f.read()
            with open(os.path.join(workdir, name + ".out"), "w") as f:
                f.write(out)
            return out
        code, out, wrote = _ngspice(deck_text, name, workdir)
        wrote = [n for n in wrote if n != name + ".out"]
        with open(os.path.join(workdir, name + ".out"), "w") as f:
            f.write(out)
        _check(out, code, name)
        tmp = entry + ".tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        os.makedirs(tmp)
        for n in wrote:
            shutil.copyfile(os.path.join(workdir, n), os.path.join(tmp, n))
        with open(os.path.join(tmp, "output"), "w") as f:
            f.write(out)
        with open(os.path.join(tmp, "files"), "w") as f:
            f.write("\n".join(wrote) + "\n")
        shutil.rmtree(entry, ignore_errors=True)
        os.rename(tmp, entry)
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
