import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def call_proc(preamble, call, text, tmp_path):
    """Runs the Tcl `preamble` (which sources the procs under test), then `call` on `text` (read
    from a file as $text); returns its result, or raises with Tcl's error when the proc fails."""
    log = tmp_path / "log.txt"
    log.write_text(text)
    script = "%s\nset f [open {%s}]\nset text [read $f]\nclose $f\nputs [%s]\n" % (preamble, log, call)
    path = tmp_path / "call.tcl"
    path.write_text(script)
    proc = subprocess.run(["tclsh", str(path)], capture_output=True, cwd=ROOT)
    if proc.returncode != 0:
        raise RuntimeError(proc.stderr.decode())
    return proc.stdout.decode().strip()
