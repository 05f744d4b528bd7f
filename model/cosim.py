"""Build ctrl with the behavioural fcnt (model/ctrl_cosim.sv) into a d_cosim library for ngspice.

    from cosim import build
    library = build("build/model")      # build/model/ctrl_cosim.so

CLI: python3 model/cosim.py DEST_DIR, which `make cosim` runs on build/model.
"""

import glob
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SOURCES = (sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
           + [os.path.join(HERE, "fcnt.sv"), os.path.join(HERE, "ctrl_cosim.sv")])
LIBRARY = "ctrl_cosim.so"

# Verilator starts every signal at 0, so rst_n is low from the start without a falling edge and
# the asynchronous reset would wait for the first rising ref edge, with pd and pfd_rst reading 0
# until then. --x-initial-edge gives that edge at time zero.
VERILATOR_ARGS = ["--x-initial-edge", "--top-module", "ctrl_cosim"]


class CosimError(RuntimeError):
    """The d_cosim library could not be built."""


def command():
    """ngspice's vlnggen script with Verilator's arguments; '--' keeps them from ngspice."""
    return ["ngspice", "vlnggen", "--"] + VERILATOR_ARGS + list(SOURCES)


def build(dest_dir):
    """Build dest_dir/ctrl_cosim.so and return its path. Raises CosimError if a tool is missing,
    vlnggen fails or no library comes out of it."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise CosimError("%s is not on PATH" % tool)
    missing = [path for path in SOURCES if not os.path.isfile(path)]
    if missing:
        raise CosimError("missing source: " + ", ".join(missing))

    dest_dir = os.path.abspath(dest_dir)
    work = os.path.join(dest_dir, "ctrl_cosim.work")
    os.makedirs(work, exist_ok=True)
    library = os.path.join(dest_dir, LIBRARY)

    # vlnggen names its library after the first source ending in .v; with only .sv sources it
    # writes ".so" in its working folder, which we rename
    produced = os.path.join(work, ".so")
    for stale in (library, produced):
        if os.path.exists(stale):
            os.remove(stale)

    # vlnggen ends with ngspice's status 0 even when Verilator or the compiler failed
    proc = subprocess.run(command(), cwd=work, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, "vlnggen.log"), "w") as f:
        f.write(log)
    errors = [line for line in log.splitlines()
              if line.startswith("%Error") or "error:" in line or "No such file" in line]
    if proc.returncode != 0 or errors or not os.path.isfile(produced):
        detail = "; ".join(errors[:5]) or log[-500:]
        raise CosimError("vlnggen failed (exit %d, no library): %s" % (proc.returncode, detail))
    os.replace(produced, library)
    return library


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/cosim.py DEST_DIR", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        library = build(argv[1])
    except CosimError as err:
        print("cosim: %s" % err, file=sys.stderr)
        return 2
    print(library)
    print("build_s = %.1f" % (time.monotonic() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
