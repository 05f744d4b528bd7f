import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
for folder in ("benches", "model", "tb"):
    sys.path.insert(0, os.path.join(ROOT, folder))


# The raw-file cases are written by tests/cases/make_raw.py into a fresh folder for each session;
# no waveform file is committed.
import importlib.util  # noqa: E402
import tempfile  # noqa: E402

_spec = importlib.util.spec_from_file_location("make_raw", os.path.join(CASES, "make_raw.py"))
_make_raw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_make_raw)
RAWS = tempfile.mkdtemp(prefix="lazor-raw-cases-")
for _name, _data in _make_raw.cases().items():
    with open(os.path.join(RAWS, _name), "wb") as _f:
        _f.write(_data)

