import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
for folder in ("benches", "model"):
    sys.path.insert(0, os.path.join(ROOT, folder))
